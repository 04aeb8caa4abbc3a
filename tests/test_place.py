import copy
import dataclasses
from pathlib import Path

import pytest

from ortools.sat.python import cp_model

from fithel import geometry, route, schematic, spec, template
from fithel.place import Placer, PlaceError, alternation, fold, least_columns, place, solve

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = template.load()


def generated(name):
    cell = spec.cell(name)
    devices = schematic.devices(cell, spec.sizes(name))
    return name, devices, schematic.ports(cell)


def folded_cell():
    name, ports, devices = schematic.read_cdl(ROOT / "tests" / "cases" / "TH44X1_folded.cdl")
    return name, devices, ports


@pytest.fixture(scope="module")
def folded_placement():
    return place(*folded_cell(), TEMPLATE)


def layout_of(placement):
    # the devices of each column, fingers named by their device
    def base(slot):
        return slot.device.name.split(".")[0] if slot else None
    return tuple((base(placement.rows["p"][c]), base(placement.rows["n"][c]))
                 for c in range(placement.columns))


def test_inverter_fits_three_sites():
    placement = place(*generated("INVX1"), TEMPLATE)
    assert placement.sites == 3
    assert placement.status == "OPTIMAL"
    assert TEMPLATE.grid_gate == 120
    assert all(x % TEMPLATE.grid_gate == 0 for x in placement.gates)


def test_threshold_gate_fits_six_sites():
    placement = place(*generated("TH22X1"), TEMPLATE)
    assert placement.sites == 6
    assert placement.status == "OPTIMAL"


def test_limit_too_small_to_prove():
    with pytest.raises(PlaceError, match="not OPTIMAL"):
        place(*generated("TH22X1"), TEMPLATE, limit=1e-9)


def test_same_inputs_same_placement():
    # CP-SAT's deterministic time was seen to differ in its last bit between solves of one model, so the
    # times are compared as the reports print them, to the millisecond
    def printed(placement):
        times = [round(solve.deterministic_time, 3) for solve in placement.solves]
        return (dataclasses.replace(placement, deterministic_time=round(placement.deterministic_time, 3), solves=[]),
                [dataclasses.replace(solve, deterministic_time=time) for solve, time in zip(placement.solves, times)])
    assert printed(place(*generated("TH22X1"), TEMPLATE)) == printed(place(*generated("TH22X1"), TEMPLATE))


def test_bands_from_template():
    # row edges and the gate-pad tracks kept clear, by hand from the template's values in um
    assert TEMPLATE.band("n") == round((1.46 - 0.48) * 1000)
    assert TEMPLATE.band("p") == round((4.32 - 2.74) * 1000)


@pytest.mark.parametrize("width, kind, fingers, each", [
    (0.98, "n", 1, 0.98), (0.985, "n", 2, 0.49), (1.48, "n", 2, 0.74), (2.24, "p", 2, 1.12),
    (2.40, "p", 2, 1.20), (1.58, "p", 1, 1.58), (3.20, "p", 3, 1.065),
])
def test_fold(width, kind, fingers, each):
    model = schematic.NMOS if kind == "n" else schematic.PMOS
    device = schematic.Device("M0", "Y", "A", "VSS" if kind == "n" else "VDD", model, width, 0.13)
    result = fold([device], TEMPLATE)
    assert len(result) == fingers
    assert all(f.width == pytest.approx(each) for f in result)
    assert all(round(f.width * 1000) <= TEMPLATE.band(kind) for f in result)
    assert all((f.drain, f.gate, f.source) == ("Y", "A", device.source) for f in result)


def test_finger_wider_than_band_is_refused(folded_placement):
    placement = copy.deepcopy(folded_placement)
    finger = next(slot for slot in placement.rows["p"] if slot and slot.device.name.startswith("MPR0"))
    wide = type(finger)(schematic.Device("MPR0", finger.device.drain, finger.device.gate, finger.device.source,
                                         schematic.PMOS, 2.4, 0.13), finger.flip)
    placement.rows["p"][placement.rows["p"].index(finger)] = wide
    with pytest.raises(geometry.GeometryError, match="wider than the P band of 1580 nm"):
        geometry.build(placement, TEMPLATE)


def test_fingers_keep_their_order(folded_placement):
    placement = folded_placement
    columns = {slot.device.name: c for row in placement.rows.values() for c, slot in enumerate(row) if slot}
    for device in ("MPR0", "MPR1", "MPR2", "MPR3"):
        assert columns[f"{device}.0"] < columns[f"{device}.1"]


def test_two_cuts_give_two_other_orders():
    # design review R2: a cut removes a class, not one of its copies
    name, devices, ports = folded_cell()
    placer = Placer(name, devices, ports, TEMPLATE)
    sites = placer.least_width()
    cuts, layouts = [], []
    for _ in range(3):
        placement = placer.place(sites, cuts)
        assert placement is not None and placement.sites == sites
        cuts.append(placement.order)
        layouts.append(layout_of(placement))
    assert len(set(layouts)) == 3
    for layout in layouts:
        assert tuple(reversed(layout)) not in layouts or layout == tuple(reversed(layout))


def test_classes_of_the_c_element(monkeypatch):
    # four columns of fixed P and N pairs give 4! orders, half of them mirror images; the border rule,
    # which removes some of them, is left out here and tested on its own below
    monkeypatch.setattr(Placer, "boundary", lambda *arguments: None)
    name, devices, ports = generated("TH22X1")
    placer = Placer(name, devices, ports, TEMPLATE)
    placer.column_counts = [4]
    cuts, layouts = [], []
    while (placement := placer.place(12, cuts)) is not None:
        cuts.append(placement.order)
        layouts.append(layout_of(placement))
    assert len(layouts) == 12
    assert len(set(layouts)) == 12
    assert not any(tuple(reversed(layout)) in layouts for layout in layouts)


def test_unpaired_columns():
    name, devices, ports = generated("TH23X1")
    assert sum(d.kind == "p" for d in devices) == 5
    assert sum(d.kind == "n" for d in devices) == 7
    assert least_columns(devices) == 7
    placement = place(name, devices, ports, TEMPLATE)
    assert placement.columns == 7
    assert sum(slot is None for slot in placement.rows["p"]) == 2
    assert all(slot is not None for slot in placement.rows["n"])
    for p, n in zip(placement.rows["p"], placement.rows["n"]):
        if p and n:
            assert p.device.gate == n.device.gate


def span_of(placer, at, solver, columns):
    # the summed column span of every net that two fingers or more touch, read from the solution
    total = 0
    for net in {n for f in placer.fingers for n in (f.drain, f.source, f.gate)} - set(geometry.RAILS):
        touching = [f for f in placer.fingers if net in (f.drain, f.source, f.gate)]
        if len(touching) < 2:
            continue
        found = [c for f in touching for c in range(columns) if solver.value(at[f.name][c])]
        total += max(found) - min(found)
    return total


@pytest.mark.parametrize("name, sites", [("TH22X1", 6), ("TH22RX1", 10)])
def test_span_objective_is_the_summed_span(name, sites):
    from fithel import place as place_module
    placer = Placer(*generated(name), TEMPLATE)
    columns = placer.column_counts[0]
    model, _, (at, _, _, span, _) = placer.model(columns, sites)
    solver, status = place_module.solve(model, placer.limit, cores=True)
    assert status == "OPTIMAL"
    assert round(solver.objective_value) == span_of(placer, at, solver, columns) > 0


def test_gated_th23_span_settles():
    # design review K1: the span solve of the gated TH23X1 at 10 columns ended FEASIBLE with a minimum and a
    # maximum of columns a net; with a Boolean a gap and unsatisfiable cores it proves its optimum
    cell = spec.cell("TH23X1")
    sizes = {**spec.sizes("TH23X1"), "keeper": "gated", "gate_n": spec.LEAST_WIDTH, "set_n": 0.50, "reset_p": 1.50}
    placer = Placer("TH23X1", schematic.devices(cell, sizes), schematic.ports(cell), TEMPLATE)
    assert placer.least_width() == 15
    placement = placer.place(15)
    span = next(solve for solve in placer.solves if solve.stage == "place: span")
    assert (placement.columns, span.columns, span.status) == (10, 10, "OPTIMAL")
    assert span.deterministic_time < placer.limit


def border(placement):
    # the signal nets of the strips, P left to right and then N right to left, read from the drawn shapes
    shapes = geometry.build(placement, TEMPLATE)
    top = sorted((s.x, s.net) for s in shapes.strips if s.row == "p")
    bottom = sorted(((s.x, s.net) for s in shapes.strips if s.row == "n"), reverse=True)
    return [net for _, net in top + bottom if net not in geometry.RAILS], shapes


def alternates(nets):
    for a in set(nets):
        for b in set(nets) - {a}:
            runs = [n for n in nets if n in (a, b)]
            runs = [n for i, n in enumerate(runs) if i == 0 or n != runs[i - 1]]
            if len(runs) >= 4:
                return True
    return False


@pytest.mark.parametrize("sequence, allowed", [
    ("abab", False), ("baba", False), ("abba", True), ("aabb", True), ("baab", True), ("aba", True),
    ("bab", True), ("ab", True), ("aabbaab", False), ("abbaab", False), ("bbaab", True), ("abbba", True)])
def test_alternation(sequence, allowed):
    model = cp_model.CpModel()
    first = [int(letter == "a") for letter in sequence]
    second = [int(letter == "b") for letter in sequence]
    alternation(model, [model.new_constant(value) for value in first],
                [model.new_constant(value) for value in second], "test")
    _, status = solve(model, 10)
    assert status == ("OPTIMAL" if allowed else "INFEASIBLE")


def test_border_keeps_no_alternating_order(monkeypatch):
    # every class of the four-column TH22X1 in 8 sites that the border rule removes alternates and can't be
    # routed, and every class it keeps does not alternate; 8 sites hold 10 classes, of which the rule keeps 4
    name, devices, ports = generated("TH22X1")

    def classes(placer):
        placer.column_counts = [4]
        cuts, found = [], {}
        while (placement := placer.place(8, cuts)) is not None:
            cuts.append(placement.order)
            found[placement.order] = placement
        return found

    kept = classes(Placer(name, devices, ports, TEMPLATE))
    with monkeypatch.context() as patch:
        patch.setattr(Placer, "boundary", lambda *arguments: None)
        every = classes(Placer(name, devices, ports, TEMPLATE))
    removed = [placement for order, placement in every.items() if order not in kept]
    assert (len(kept), len(every)) == (4, 10) and set(kept) < set(every)
    for placement in kept.values():
        assert not alternates(border(placement)[0])
    for placement in removed:
        nets, shapes = border(placement)
        assert alternates(nets)
        with pytest.raises(route.RouteError) as error:
            route.route(name, placement, shapes, TEMPLATE, limit=60)
        assert error.value.status == "INFEASIBLE"


def test_border_removes_the_orders_of_th23_that_did_not_route():
    # the three orders of TH23X1 in 11 sites that the router proved INFEASIBLE before the rule
    name, devices, ports = generated("TH23X1")
    orders = [
        {"MNK": 5, "MNO": 6, "MNS0": 4, "MNS1": 1, "MNS2": 0, "MNS3": 3, "MNS4": 2,
         "MPK": 5, "MPO": 6, "MPR0": 4, "MPR1": 3, "MPR2": 2},
        {"MNK": 5, "MNO": 6, "MNS0": 4, "MNS1": 0, "MNS2": 1, "MNS3": 3, "MNS4": 2,
         "MPK": 5, "MPO": 6, "MPR0": 4, "MPR1": 3, "MPR2": 2},
        {"MNK": 5, "MNO": 6, "MNS0": 4, "MNS1": 3, "MNS2": 0, "MNS3": 2, "MNS4": 1,
         "MPK": 5, "MPO": 6, "MPR0": 4, "MPR1": 2, "MPR2": 1}]
    placer = Placer(name, devices, ports, TEMPLATE)
    for order in orders:
        model, _, (at, _, _, _, _) = placer.model(7, 11)
        for finger, column in order.items():
            model.add(at[finger][column] == 1)
        _, status = solve(model, placer.limit)
        assert status == "INFEASIBLE"
    placement = placer.place(11)
    assert dict(placement.order.slots) not in orders
    assert not alternates(border(placement)[0])
