from pathlib import Path

import pytest

from fithel import geometry, schematic, template
from fithel.geometry import RAILS
from fithel.place import place
from fithel.route import RouteError, route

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


def test_too_narrow_to_route():
    name, placement, shapes, loaded = placed("TH22X1")
    assert placement.sites == 6
    with pytest.raises(RouteError) as error:
        route(name, placement, shapes, loaded)
    assert error.value.status == "INFEASIBLE"


def test_limit_reached(inverter):
    name, placement, shapes, loaded = inverter
    with pytest.raises(RouteError) as error:
        route(name, placement, shapes, loaded, limit=1e-9)
    assert error.value.status == "UNKNOWN"


def test_limit_reached_with_a_route():
    # at 1.5 deterministic seconds, and 7.5 for the second solve with floors of pairs, the solver
    # holds a route of TH22X1 but has not proved it least
    loaded = template.load()
    name, ports, devices = schematic.read_cdl(ROOT / "cells" / "TH22X1" / "TH22X1.cdl")
    placement = place(name, devices, ports, loaded, wider=1)
    with pytest.raises(RouteError) as error:
        route(name, placement, geometry.build(placement, loaded), loaded, limit=1.5)
    assert error.value.status == "FEASIBLE"
    stages = [stage for stage, _, _ in error.value.solves]
    assert stages[-1] == "least wire again" and "nets A and B" in stages
