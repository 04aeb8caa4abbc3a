from pathlib import Path
from types import SimpleNamespace

import pytest

from fithel import geometry, schematic, template
from fithel.geometry import RAILS
from fithel.place import place
from fithel.geometry import Box
from fithel.route import RouteError, frame, route

ROOT = Path(__file__).resolve().parents[1]


def placed(name):
    loaded = template.load()
    name, ports, devices = schematic.read_cdl(ROOT / "cells" / name / f"{name}.cdl")
    placement = place(name, devices, ports, loaded)
    return name, placement, geometry.build(placement, loaded), loaded


@pytest.fixture(scope="module")
def inverter():
    return placed("INVX1")


def test_inverter_routes(inverter):
    name, placement, shapes, loaded = inverter
    routing = route(name, placement, shapes, loaded)
    assert routing.status == "OPTIMAL"
    pin_nets = [port for port in placement.ports if port not in RAILS]
    assert sorted(routing.pins) == sorted(pin_nets)
    for net in pin_nets:
        [(_, first, last)] = routing.pins[net]
        assert last == first + 1
    assert route(name, placement, shapes, loaded) == routing


@pytest.fixture(scope="module")
def least_th22():
    return placed("TH22X1")


def test_least_width_routes_with_shifted_pads(least_th22):
    name, placement, shapes, loaded = least_th22
    assert placement.sites == 6
    routing = route(name, placement, shapes, loaded)
    assert routing.status == "OPTIMAL"
    centres = [x // routing.step for x in shapes.gates]
    assert any(column != centres[c] for c, (_, column) in routing.pads.items())
    text = (ROOT / "cells" / "TH22X1" / "TH22X1.lef").read_text()
    assert "SIZE 2.88 BY 4.62 ;" in text


def test_least_width_with_centred_pads_is_infeasible(least_th22):
    name, placement, shapes, loaded = least_th22
    with pytest.raises(RouteError) as error:
        route(name, placement, shapes, loaded, shifts=(0,))
    assert error.value.status == "INFEASIBLE"


@pytest.mark.parametrize("shift", [-1, 1])
def test_pad_held_to_one_side(inverter, shift):
    name, placement, shapes, loaded = inverter
    routing = route(name, placement, shapes, loaded, shifts=(shift,))
    [(k, column)] = routing.pads.values()
    assert column * routing.step == shapes.gates[0] + shift * loaded.grid_gate
    assert k in loaded.middle_pad_tracks


def devices_at(gates, width, activ=()):
    loaded = template.load()
    devices = geometry.Devices(width, list(activ), list(gates), [], ["A"] * len(gates),
                               loaded.nmos_activ_top_max, loaded.pmos_activ_bottom_min)
    return loaded, devices


def options(gates, width=4800, activ=(), shifts=(0, -1, 1)):
    loaded, devices = devices_at(gates, width, activ)
    placement = SimpleNamespace(ports=["A"])
    return loaded, frame("PADS", placement, devices, loaded, shifts)


def offsets(f, c):
    return sorted({column * f.grid.step - f.devices.gates[c] for _, column in f.pad_options[c]})


def test_pad_keeps_gat_b_to_the_next_gate():
    # a pad shifted right ends 120 + 150 nm past its gate, and the next gate's edge is 65 nm short of
    # its centre, so the shift needs a pitch of 270 + 180 + 65 = 515 nm
    _, f = options([1200, 1200 + 515])
    assert offsets(f, 0) == [-120, 0, 120]
    _, f = options([1200, 1200 + 510])
    assert offsets(f, 0) == [-120, 0]


def test_pads_of_two_gates_keep_gat_b():
    # both pads shifted towards each other at a 720 nm pitch leave 720 - 540 = 180 nm; at 600, 60 nm
    loaded, f = options([1200, 1920])
    assert not [pair for pair in f.pad_conflicts if pair[0][2] != pair[1][2]]
    loaded, f = options([1200, 1800])
    step = f.grid.step
    toward = [(a, b) for a, b in f.pad_conflicts if a[2] * step == 1320 and b[2] * step == 1680]
    # tracks 4 and 6 are 840 - 300 = 540 nm apart, tracks 4 and 5 only 120 nm, which with 60 nm
    # across is 134 nm
    tracks = {(a[1], b[1]) for a, b in toward}
    assert (4, 5) in tracks and (5, 5) in tracks and (4, 6) not in tracks


def test_pad_keeps_cnt_e_and_gat_d_to_activ():
    # a contact centred 220 nm above Activ keeps Cnt.e (140 nm from its edge) and its pad Gat.d (70 nm);
    # 215 nm breaks both, since the pad's rule and the contact's meet at the same height
    loaded, _ = devices_at([1200], 4800)
    low = loaded.track(4) - 220
    _, f = options([1200], activ=[Box(0, 300, 4800, low)])
    assert any(k == 4 for k, _ in f.pad_options[0])
    _, f = options([1200], activ=[Box(0, 300, 4800, low + 5)])
    assert not any(k == 4 for k, _ in f.pad_options[0])


def test_pad_keeps_half_gat_b_to_the_cell_side():
    # the first gate 360 nm in: a pad shifted left reaches 360 - 270 = 90 nm, Gat.b / 2, from the edge
    _, f = options([360])
    assert offsets(f, 0) == [-120, 0, 120]
    _, f = options([360], width=360 + 270 + 85)
    assert offsets(f, 0) == [-120, 0]


def test_limit_reached(inverter):
    name, placement, shapes, loaded = inverter
    with pytest.raises(RouteError) as error:
        route(name, placement, shapes, loaded, limit=1e-9)
    assert error.value.status == "UNKNOWN"


def test_limit_reached_with_a_route():
    # at 1.5 deterministic seconds, and 7.5 for the second solve with floors of pairs, the solver
    # holds a route of TH22X1 with centred pads but has not proved it least
    loaded = template.load()
    name, ports, devices = schematic.read_cdl(ROOT / "cells" / "TH22X1" / "TH22X1.cdl")
    placement = place(name, devices, ports, loaded, wider=1)
    with pytest.raises(RouteError) as error:
        route(name, placement, geometry.build(placement, loaded), loaded, limit=1.5, shifts=(0,))
    assert error.value.status == "FEASIBLE"
    stages = [stage for stage, _, _ in error.value.solves]
    assert stages[-1] == "least wire again" and "nets A and B" in stages
