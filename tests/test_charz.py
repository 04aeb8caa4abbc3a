import random
import re
from pathlib import Path

import pytest

from fithel import charz, spec
from fithel.spice import CORNERS, Measure, SpiceError
from fithel.views import liberty

ROOT = Path(__file__).resolve().parents[1]
CELLS = spec.load(ROOT / "specs" / "cells.toml")
LOGIC = ["INVX1", "TH12X1", "TH22X1", "TH23X1", "TH33X1", "TH22RX1"]


def bench(name, title):
    return next(bench for bench in charz.benches(CELLS[name]) if bench.name == title)


def sides(name, pin, level):
    cell = CELLS[name]
    return [state.text(cell, pin) for state in charz.side_states(cell, pin, level)]


# benches

def test_committed_benches_equal_their_generator():
    written = {}
    for name in LOGIC:
        for item in charz.benches(CELLS[name]):
            written[f"{item.name}.sp"] = charz.deck(CELLS[name], item)
    committed = {path.name: path.read_text() for path in (ROOT / "bench" / "charz").glob("*.sp")}
    assert sorted(committed) == sorted(written)
    for name, text in written.items():
        assert committed[name] == text, name


def test_every_other_side_state_of_two_of_three():
    assert sides("TH23X1", "A", 1) == ["B=0 C=1 Q=0", "B=1 C=0 Q=0"]
    assert sides("TH23X1", "A", 0) == ["B=0 C=0 Q=1"]
    assert [item.name for item in charz.benches(CELLS["TH23X1"]) if item.pin == "A"] == \
        ["TH23X1.A.1", "TH23X1.A.2", "TH23X1.A.quiet"]


def test_reset_arcs():
    assert sides("TH22RX1", "R", 1) == ["A=0 B=1 Q=1", "A=1 B=0 Q=1", "A=1 B=1 Q=1"]
    assert sides("TH22RX1", "R", 0) == ["A=1 B=1 Q=0"]
    # the data arcs only move Q with R at 0
    assert sides("TH22RX1", "A", 1) == ["B=1 R=0 Q=0"]
    assert sides("TH22RX1", "A", 0) == ["B=0 R=0 Q=1"]


def test_reset_held_high_leaves_no_data_arc():
    cell = CELLS["TH22RX1"]
    for state in charz.settled_states(cell):
        if dict(zip(cell.inputs, state.values))["R"] == 1:
            assert state.q == 0
            for pin in ("A", "B"):
                values = dict(zip(cell.inputs, state.values))
                values[pin] = 1 - values[pin]
                assert cell.next_q(values, state.q) == 0


def test_inverter_is_negative_and_has_no_quiet_state():
    assert sides("INVX1", "A", 1) == ["Y=1"]
    assert charz.quiet_state(CELLS["INVX1"], "A") is None
    events = bench("INVX1", "INVX1.A.1").events
    assert [(event.level, event.before, event.after) for event in events] == [(1, 1, 0), (0, 0, 1)]


def test_each_measured_edge_moves_q_as_the_model():
    for name in LOGIC:
        for item in charz.benches(CELLS[name]):
            for event in item.events:
                if item.kind == "arc" and event.measured:
                    assert event.before != event.after, (item.name, event)
                if item.kind == "quiet" and event.measured:
                    assert event.before == event.after, (item.name, event)


def test_leakage_visits_each_held_state_apart():
    item = bench("TH22X1", "TH22X1.leakage")
    cell = CELLS["TH22X1"]
    assert [state.when(cell) for state in item.states] == \
        ["!A&!B&!Q", "!A&B&!Q", "!A&B&Q", "A&!B&!Q", "A&!B&Q", "A&B&Q"]


def test_ramp_spans_its_slew_over_sixty_percent():
    text = charz.deck(CELLS["INVX1"], bench("INVX1", "INVX1.A.1"))
    assert ".param ramp={slew/0.6}" in text
    assert "foreach slew 18.6p 96.6p 174p 329.4p 640.8p 1263p 2507.4p" in text
    assert "foreach load 1f 23.4f 39f 64.8f 108f 180f 300f" in text


# reading ngspice

def output(item, skip=None, replace=None):
    lines = []
    for slew, load in charz.expected_points(item):
        lines.append(f"point {charz._slew_text(liberty.SLEWS[slew])} "
                     f"{charz._load_text(liberty.LOADS[load] if load is not None else charz.QUIET_LOAD)}")
        for name in charz.measure_names(CELLS[item.cell], item):
            if (slew, load, name) == skip:
                continue
            line = f"{name:<20}=  1.000000e-10"
            if name.startswith(("charge", "input")):
                line += " from=  1.00000e-09 to=  2.00000e-09"
            if (slew, load, name) == (replace or (None,))[:3]:
                line = replace[3]
            lines.append(line)
    return "\n".join(lines) + "\n"


def read(item, text, corner="tt"):
    return charz.read_output(CELLS[item.cell], item, CORNERS[corner], text)


def test_reads_every_point():
    item = bench("TH22X1", "TH22X1.A.1")
    points = read(item, output(item))
    assert len(points) == 49
    charge = points[(6, 6)]["charge_2"]
    assert charge.value == 1e-10 and charge.window == pytest.approx(1e-9)


def test_failed_measure_fails():
    item = bench("TH22X1", "TH22X1.A.1")
    with pytest.raises(charz.CharzError, match="^TH22X1 tt TH22X1.A.1: point 96.6 ps, 23.4 fF: .*missing.*delay_4"):
        read(item, output(item, skip=(1, 1, "delay_4")))


def test_garbage_measure_fails():
    item = bench("TH22X1", "TH22X1.A.1")
    garbage = (2, 3, "slew_2", "slew_2              =  failed")
    with pytest.raises(charz.CharzError, match="^TH22X1 tt TH22X1.A.1: point 174 ps, 64.8 fF: .*slew_2.*'failed'"):
        read(item, output(item, replace=garbage))


def test_missing_point_fails():
    item = bench("TH22X1", "TH22X1.A.1")
    text = output(item).replace("point 2507.4p 300f", "point 2507.4p 3000f")
    with pytest.raises(charz.CharzError, match="^TH22X1 tt TH22X1.A.1: unknown point: 'point 2507.4p 3000f'$"):
        read(item, text)
    with pytest.raises(charz.CharzError, match="^TH22X1 tt TH22X1.A.1: no results at point 2507.4 ps, 300 fF$"):
        read(item, output(item).split("point 2507.4p 300f")[0])


def test_point_printed_twice_fails():
    item = bench("TH22X1", "TH22X1.A.1")
    text = output(item)
    last = text[text.index("point 2507.4p 300f"):]
    with pytest.raises(charz.CharzError, match="^TH22X1 tt TH22X1.A.1: .*point 2507.4p 300f.* printed twice"):
        read(item, text + last)


def test_quiet_point_at_another_load_fails():
    item = bench("TH22X1", "TH22X1.A.quiet")
    assert len(read(item, output(item))) == 7
    text = output(item).replace("point 96.6p 1f", "point 96.6p 23.4f")
    with pytest.raises(charz.CharzError, match="^TH22X1 tt TH22X1.A.quiet: unknown point: 'point 96.6p 23.4f'$"):
        read(item, text)


def test_charge_without_its_window_fails():
    item = bench("INVX1", "INVX1.A.1")
    bare = (0, 0, "charge_1", "charge_1            =  -1.000000e-14")
    with pytest.raises(charz.CharzError, match="^INVX1 tt INVX1.A.1: point 18.6 ps, 1 fF: "
                                               "measure charge_1 has no from and to$"):
        read(item, output(item, replace=bare))


def test_stage_fails_with_cell_corner_and_arc(tmp_path, monkeypatch):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "TH22X1.spice").write_text(".subckt TH22X1 A B Q VDD VSS\n.ends\n")
    monkeypatch.setattr(charz, "run", lambda deck, folder: "point 18.6p 1f\ndelay_2 = garbage\n")
    results, failures = charz.characterise([CELLS["TH22X1"]], ["ss"], tmp_path, 2)
    assert results == {}
    found = [failure for failure in failures if failure.startswith("TH22X1 ss TH22X1.A.1: point 18.6 ps, 1 fF: ")]
    assert len(found) == 1 and "delay_2" in found[0] and "'garbage'" in found[0], failures
    assert "TH22X1 ss TH22X1.leakage: state A=0 B=0 Q=0: no operating point" in failures


def test_ngspice_error_fails_the_stage(tmp_path, monkeypatch):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "INVX1.spice").write_text(".subckt INVX1 A Y VDD VSS\n.ends\n")

    def run(deck, folder):
        raise SpiceError(folder, "ngspice: Error: measure  delay_1  (TRIG) : out of interval")

    monkeypatch.setattr(charz, "run", run)
    _, failures = charz.characterise([CELLS["INVX1"]], ["tt"], tmp_path, 1)
    assert any(failure.startswith("INVX1 tt INVX1.A.1: ") and "delay_1" in failure for failure in failures)


def test_missing_netlist_fails_the_stage(tmp_path):
    results, failures = charz.characterise([CELLS["TH22RX1"]], ["tt"], tmp_path, 1)
    assert results == {}
    assert failures == [f"TH22RX1 tt: {tmp_path / 'extracted' / 'TH22RX1.spice'}: netlist missing"]


def test_netlist_ports_in_another_order_fail(tmp_path):
    netlist = tmp_path / "TH22X1.spice"
    netlist.write_text(".subckt TH22X1 B A Q VDD VSS\n.ends\n")
    with pytest.raises(charz.CharzError, match="ports B A Q VDD VSS, the benches need A B Q VDD VSS"):
        charz.check_ports(CELLS["TH22X1"], netlist)


# the slowest side state

def test_slowest_side_state_either_order():
    fast, slow = charz.Measured("B=1 C=0", 1e-10, 5e-11, 1e-15), charz.Measured("B=0 C=1", 2e-10, 4e-11, 2e-15)
    assert charz.slowest([fast, slow]) is slow
    assert charz.slowest([slow, fast]) is slow
    with pytest.raises(charz.CharzError):
        charz.slowest([])


# energy

def test_energy_removes_the_load_on_a_rising_output_only():
    cell = CELLS["TH22X1"]
    item = bench("TH22X1", "TH22X1.A.1")
    rise = next(number for number, event in enumerate(item.events, 1) if event.measured and event.after)
    fall = next(number for number, event in enumerate(item.events, 1) if event.measured and not event.after)
    corner = CORNERS["tt"]
    leakage = {state: 1e-9 for state in charz.settled_states(cell)}
    values = {f"charge_{rise}": Measure(-20e-15, 1e-9, 3e-9), f"charge_{fall}": Measure(-5e-15, 1e-9, 3e-9)}
    load = 10e-15
    assert charz._energy(cell, item, rise, values, corner, leakage, load) == \
        pytest.approx(20e-15 * 1.2 - 2e-18 - load * 1.44)
    assert charz._energy(cell, item, fall, values, corner, leakage, load) == pytest.approx(5e-15 * 1.2 - 2e-18)


def test_area_from_the_lef(tmp_path):
    path = tmp_path / "cell.lef"
    path.write_text("MACRO X\n  SIZE 3.36 BY 4.62 ;\nEND X\n")
    assert charz.area(path) == pytest.approx(15.5232)
    path.write_text("MACRO X\nEND X\n")
    with pytest.raises(charz.CharzError, match="no SIZE"):
        charz.area(path)


def test_cells_keep_the_specification_order(tmp_path, monkeypatch):
    seen = []

    def characterise(cells, corners, build, jobs):
        seen.append([cell.name for cell in cells])
        return {}, ["stop here"]

    monkeypatch.setattr(charz, "characterise", characterise)
    monkeypatch.setattr(charz, "area", lambda path: 1.0)
    for order in (["TH22X1", "INVX1", "TAP"], ["TAP", "INVX1", "TH22X1"]):
        assert charz.main([*order, "--build", str(tmp_path)]) == 1
    assert seen == [["INVX1", "TH22X1"], ["INVX1", "TH22X1"]]


# where each measurement lands

def replay(cell, item):
    # the state after each event, by the specification's model
    values = dict.fromkeys(cell.inputs, 0)
    q = cell.next_q(values, 0)
    found = []
    for event in item.events:
        values[event.pin] = event.level
        q = cell.next_q(values, q)
        found.append((tuple(values.values()), q))
    return found


def when(cell, values, q):
    output = cell.outputs[0]
    terms = [pin if value else f"!{pin}" for pin, value in zip(cell.inputs, values)]
    return "&".join(terms + [output if q else f"!{output}"])


def leakage_names(cell):
    return [f"v({cell.outputs[0].lower()})", "vdd#branch"] + [f"v{pin.lower()}#branch" for pin in cell.inputs]


def synthetic(name, corner, seed=1):
    # unequal values for every state, edge and point, with the supply delivering the charge
    cell, rng = CELLS[name], random.Random(seed)
    results = {}
    for item in charz.benches(cell):
        if item.kind == "leakage":
            results[item] = {number: {**{name: rng.uniform(-5e-12, 5e-12) for name in leakage_names(cell)},
                                      "vdd#branch": -rng.uniform(10e-12, 100e-12),
                                      f"v({cell.outputs[0].lower()})": state.q * corner.vdd}
                             for number, state in enumerate(item.states, start=1)}
            continue
        points = {}
        for point in charz.expected_points(item):
            values = {}
            for number, event in enumerate(item.events, start=1):
                if not event.measured:
                    continue
                start = rng.uniform(1e-9, 5e-9)
                values[f"charge_{number}"] = Measure(-rng.uniform(1e-15, 20e-15), start, start + rng.uniform(1e-9, 2e-9))
                values[f"input_{number}"] = Measure(rng.choice((1, -1)) * rng.uniform(1e-15, 4e-15))
                values[f"level_{number}"] = Measure(event.after * corner.vdd)
                if item.kind == "arc":
                    values[f"delay_{number}"] = Measure(rng.uniform(50e-12, 500e-12))
                    values[f"slew_{number}"] = Measure(rng.uniform(20e-12, 400e-12))
            points[point] = values
        results[item] = points
    return results


def leakage_of(cell, results, corner):
    # supply current and the current of each input held at VDD, as power delivered into the cell
    item = next(item for item in results if item.kind == "leakage")
    found = {}
    for number, state in enumerate(item.states, start=1):
        values = results[item][number]
        power = -values["vdd#branch"] * corner.vdd
        for pin, level in zip(cell.inputs, state.values):
            if level:
                power -= values[f"v{pin.lower()}#branch"] * corner.vdd
        found[(state.values, state.q)] = power
    return found


def expected(name, corner, results):
    # by pin: each output edge's tables, the sides that set them, and the input's capacitances and energies
    cell = CELLS[name]
    leakage = leakage_of(cell, results, corner)
    found = {}
    for pin in cell.inputs:
        edges = {"rise": {}, "fall": {}}
        capacitance = {"rise": [], "fall": []}
        quiet = {"rise": None, "fall": None}
        for item, points in results.items():
            if item.pin != pin:
                continue
            after = replay(cell, item)
            for number, event in enumerate(item.events, start=1):
                if not event.measured:
                    continue
                input_edge = "rise" if event.level else "fall"
                rose = after[number - 1][1] > (after[number - 2][1] if number > 1 else cell.next_q(
                    dict.fromkeys(cell.inputs, 0), 0))
                held = leakage[after[number - 1]]

                def energy(values, load):
                    charge = values[f"charge_{number}"]
                    return (-charge.value * corner.vdd - held * charge.window
                            - (load * corner.vdd ** 2 if rose else 0))

                if item.kind == "quiet":
                    quiet[input_edge] = [energy(points[(slew, None)], 0) for slew in range(len(liberty.SLEWS))]
                    continue
                capacitance[input_edge].append(abs(points[charz.POINT][f"input_{number}"].value) / corner.vdd)
                side = item.sides[0 if event.level else 1]
                output = "rise" if after[number - 1][1] else "fall"
                for (slew, load), values in points.items():
                    candidate = (values[f"delay_{number}"].value, values[f"slew_{number}"].value,
                                 energy(values, liberty.LOADS[load]), side)
                    best = edges[output].get((slew, load))
                    if best is None or candidate[0] > best[0]:
                        edges[output][(slew, load)] = candidate
        tables = {output: {kind: [[by_point[(slew, load)][index] for load in range(len(liberty.LOADS))]
                                  for slew in range(len(liberty.SLEWS))]
                           for index, kind in enumerate(("delay", "slew", "energy"))}
                  for output, by_point in edges.items()}
        sides = {output: sorted({value[3] for value in by_point.values()}) for output, by_point in edges.items()}
        found[pin] = {"tables": tables, "sides": sides, "capacitance": {edge: max(values) for edge, values in
                                                                        capacitance.items()}, "quiet": quiet}
    return found, leakage


def assembled(name, corner_name="tt"):
    corner = CORNERS[corner_name]
    results = synthetic(name, corner)
    library_cell, sides = charz.assemble(CELLS[name], 1.0, corner, results)
    wanted, leakage = expected(name, corner, results)
    return library_cell, sides, wanted, leakage, results


def near(value):
    # femtofarads and femtojoules sit far below pytest's default absolute tolerance of 1e-12
    return pytest.approx(value, rel=1e-9, abs=0)


def flat(table):
    return [value for row in table for value in row]


TABLES = (("cell_rise", "rise", "delay"), ("rise_transition", "rise", "slew"), ("cell_fall", "fall", "delay"),
          ("fall_transition", "fall", "slew"), ("rise_power", "rise", "energy"), ("fall_power", "fall", "energy"))


@pytest.mark.parametrize("name", ["INVX1", "TH22RX1"])
def test_assemble_places_each_capacitance(name):
    library_cell, _, wanted, _, _ = assembled(name)
    assert [pin.name for pin in library_cell.inputs] == list(CELLS[name].inputs)
    for pin in library_cell.inputs:
        rise, fall = wanted[pin.name]["capacitance"]["rise"], wanted[pin.name]["capacitance"]["fall"]
        assert rise != near(fall)
        assert (pin.rise_capacitance, pin.fall_capacitance) == (near(rise), near(fall)), pin.name


def test_inverter_capacitance_by_hand():
    # the rising input's charge at the grid's second point sets the rise capacitance, the falling one's the fall
    library_cell, _, _, _, results = assembled("INVX1")
    points = results[bench("INVX1", "INVX1.A.1")][charz.POINT]
    assert library_cell.inputs[0].rise_capacitance == near(abs(points["input_1"].value) / 1.2)
    assert library_cell.inputs[0].fall_capacitance == near(abs(points["input_2"].value) / 1.2)


@pytest.mark.parametrize("name", ["INVX1", "TH22RX1"])
def test_assemble_places_each_table(name):
    library_cell, sides, wanted, _, _ = assembled(name)
    senses = {"INVX1": {"A": "negative_unate"},
              "TH22RX1": {"A": "positive_unate", "B": "positive_unate", "R": "negative_unate"}}[name]
    assert {arc.pin: arc.sense for arc in library_cell.arcs} == senses
    for arc in library_cell.arcs:
        for table, output, kind in TABLES:
            found = getattr(getattr(arc, output), kind)
            other = wanted[arc.pin]["tables"]["fall" if output == "rise" else "rise"][kind]
            assert flat(found) == near(flat(wanted[arc.pin]["tables"][output][kind])), (arc.pin, table)
            assert all(value != near(unwanted) for value, unwanted in zip(flat(found), flat(other))), (arc.pin, table)
        for output in ("rise", "fall"):
            assert sides[(arc.pin, output)] == wanted[arc.pin]["sides"][output]


def test_inverter_tables_by_hand():
    # A rising moves Y down (event 1), A falling moves Y up (event 2)
    library_cell, _, _, _, results = assembled("INVX1")
    points = results[bench("INVX1", "INVX1.A.1")]
    arc = library_cell.arcs[0]
    for (slew, load), values in points.items():
        assert arc.fall.delay[slew][load] == values["delay_1"].value
        assert arc.fall.slew[slew][load] == values["slew_1"].value
        assert arc.rise.delay[slew][load] == values["delay_2"].value
        assert arc.rise.slew[slew][load] == values["slew_2"].value


@pytest.mark.parametrize("name", ["INVX1", "TH22RX1"])
def test_assemble_places_each_input_energy(name):
    library_cell, _, wanted, _, _ = assembled(name)
    for pin in library_cell.inputs:
        quiet = wanted[pin.name]["quiet"]
        if CELLS[name].hold:
            assert pin.rise_energy == near(quiet["rise"]) and pin.fall_energy == near(quiet["fall"])
            assert all(rise != near(fall) for rise, fall in zip(pin.rise_energy, pin.fall_energy))
        else:
            assert pin.rise_energy is None and pin.fall_energy is None


@pytest.mark.parametrize("name", ["INVX1", "TH22RX1"])
def test_assemble_places_each_leakage_state(name):
    cell = CELLS[name]
    library_cell, _, _, leakage, _ = assembled(name)
    wanted = {when(cell, values, q): power for (values, q), power in leakage.items()}
    assert len(set(wanted.values())) == len(wanted) == len(charz.settled_states(cell))
    assert {item.when: item.power for item in library_cell.leakage} == near(wanted)
    assert all(power > 0 for power in wanted.values())


# leakage

def leakage_text(cell, item, rows, skip=None, replace=None):
    lines = ["Circuit: leakage", "Doing analysis at TEMP = 25.000000"]
    for number, values in enumerate(rows, start=1):
        if number == skip:
            continue
        lines.append(f"state {number}")
        lines.append("No. of Data Rows : 1")
        for name, value in zip(leakage_names(cell), values):
            changed = replace is not None and (number, name) == replace[:2]
            lines.append(replace[2] if changed else f"{name} = {value:.6e}")
    return "\n".join(lines) + "\n"


INVERTER_LEAKAGE = [(1.2, -30e-12, 2e-12), (0.0, -50e-12, -10e-12)]


def test_reads_each_leakage_state():
    cell = CELLS["INVX1"]
    item = bench("INVX1", "INVX1.leakage")
    assert [state.text(cell) for state in item.states] == ["A=0 Y=1", "A=1 Y=0"]
    states = charz.read_leakage(cell, item, CORNERS["tt"], leakage_text(cell, item, INVERTER_LEAKAGE))
    assert states == {1: {"v(y)": 1.2, "vdd#branch": -30e-12, "va#branch": 2e-12},
                      2: {"v(y)": 0.0, "vdd#branch": -50e-12, "va#branch": -10e-12}}


def test_leakage_power_of_each_state():
    # the supply's current, and an input's only while it is held at VDD
    cell = CELLS["INVX1"]
    item = bench("INVX1", "INVX1.leakage")
    states = charz.read_leakage(cell, item, CORNERS["tt"], leakage_text(cell, item, INVERTER_LEAKAGE))
    power = charz._leakage_power(cell, item, states, CORNERS["tt"])
    assert power == {item.states[0]: pytest.approx(30e-12 * 1.2), item.states[1]: pytest.approx(60e-12 * 1.2)}
    power = charz._leakage_power(cell, item, states, CORNERS["ss"])
    assert power == {item.states[0]: pytest.approx(30e-12 * 1.08), item.states[1]: pytest.approx(60e-12 * 1.08)}


def test_leakage_power_of_each_reset_state():
    cell = CELLS["TH22RX1"]
    item = bench("TH22RX1", "TH22RX1.leakage")
    states = {number: {"v(q)": state.q * 1.2, "vdd#branch": -(10 + number) * 1e-12,
                       "va#branch": -1e-12, "vb#branch": -2e-12, "vr#branch": -4e-12}
              for number, state in enumerate(item.states, start=1)}
    power = charz._leakage_power(cell, item, states, CORNERS["tt"])
    for number, state in enumerate(item.states, start=1):
        inputs = sum(current for current, level in zip((1e-12, 2e-12, 4e-12), state.values) if level)
        assert power[state] == pytest.approx(((10 + number) * 1e-12 + inputs) * 1.2), state.text(cell)


def test_missing_leakage_state_fails():
    cell = CELLS["TH22RX1"]
    item = bench("TH22RX1", "TH22RX1.leakage")
    rows = [(0.0, -1e-11, 0.0, 0.0, 0.0)] * len(item.states)
    assert charz.read_leakage(cell, item, CORNERS["ss"], leakage_text(cell, item, rows))
    with pytest.raises(charz.CharzError, match=f"^TH22RX1 ss TH22RX1.leakage: state {item.states[2].text(cell)}: "
                                               "no operating point$"):
        charz.read_leakage(cell, item, CORNERS["ss"], leakage_text(cell, item, rows, skip=3))


def test_unparsed_leakage_line_fails():
    cell = CELLS["TH22RX1"]
    item = bench("TH22RX1", "TH22RX1.leakage")
    rows = [(0.0, -1e-11, 0.0, 0.0, 0.0)] * len(item.states)
    text = leakage_text(cell, item, rows, replace=(2, "vdd#branch", "vdd#branch = garbage"))
    with pytest.raises(charz.CharzError, match=f"^TH22RX1 tt TH22RX1.leakage: state {item.states[1].text(cell)}: "
                                               ".*vdd#branch.*'garbage'"):
        charz.read_leakage(cell, item, CORNERS["tt"], text)
    text = leakage_text(cell, item, rows, replace=(4, "vr#branch", "vr#branch = 1.0 2.0"))
    with pytest.raises(charz.CharzError, match=f"^TH22RX1 tt TH22RX1.leakage: state {item.states[3].text(cell)}: "
                                               ".*vr#branch = 1.0 2.0"):
        charz.read_leakage(cell, item, CORNERS["tt"], text)


def test_leakage_state_out_of_range_fails():
    cell = CELLS["INVX1"]
    item = bench("INVX1", "INVX1.leakage")
    text = leakage_text(cell, item, INVERTER_LEAKAGE) + "state 3\n"
    with pytest.raises(charz.CharzError, match="^INVX1 tt INVX1.leakage: unexpected state line: 'state 3'$"):
        charz.read_leakage(cell, item, CORNERS["tt"], text)


# the settled output

def levels_output(item, levels):
    lines = []
    for slew, load in charz.expected_points(item):
        lines.append(f"point {charz._slew_text(liberty.SLEWS[slew])} {charz._load_text(liberty.LOADS[load])}")
        for name in charz.measure_names(CELLS[item.cell], item):
            value = levels.get(name, 1e-10)
            line = f"{name:<20}=  {value:.6e}"
            if name.startswith(("charge", "input")):
                line += " from=  1.00000e-09 to=  2.00000e-09"
            lines.append(line)
    return "\n".join(lines) + "\n"


# Y falls on event 1 and rises on event 2; the band is 2 % of 1.2 V, 24 mV
@pytest.mark.parametrize("levels, passes", [
    ({"level_1": 0.0239, "level_2": 1.2 - 0.0239}, True),
    ({"level_1": 0.0241, "level_2": 1.2}, False),
    ({"level_1": -0.0241, "level_2": 1.2}, False),
    ({"level_1": 0.0, "level_2": 1.2 - 0.0241}, False),
    ({"level_1": 0.0, "level_2": 1.2 + 0.0241}, False),
])
def test_settled_output_band(tmp_path, monkeypatch, levels, passes):
    cell = CELLS["INVX1"]
    item = bench("INVX1", "INVX1.A.1")
    monkeypatch.setattr(charz, "run", lambda deck, folder: levels_output(item, levels))
    if passes:
        points = charz.simulate(cell, item, CORNERS["tt"], tmp_path / "INVX1.spice", tmp_path / "run")
        assert len(points) == 49
    else:
        with pytest.raises(charz.CharzError, match=r"^INVX1 tt INVX1.A.1: Y ends at -?\d\.\d+ V after event \d "
                                                   r"at point 18.6 ps, 1 fF, not within 2 % of"):
            charz.simulate(cell, item, CORNERS["tt"], tmp_path / "INVX1.spice", tmp_path / "run")


@pytest.mark.parametrize("level, passes", [(1.2 - 0.0239, True), (1.2 - 0.0241, False), (1.2 + 0.0241, False)])
def test_settled_leakage_band(tmp_path, monkeypatch, level, passes):
    cell = CELLS["INVX1"]
    item = bench("INVX1", "INVX1.leakage")
    rows = [(level, -30e-12, 2e-12), (0.0, -50e-12, -10e-12)]
    monkeypatch.setattr(charz, "run", lambda deck, folder: leakage_text(cell, item, rows))
    if passes:
        assert charz.simulate(cell, item, CORNERS["tt"], tmp_path / "INVX1.spice", tmp_path / "run")[1]["v(y)"] == level
    else:
        with pytest.raises(charz.CharzError, match=r"^INVX1 tt INVX1.leakage: Y settles at 1\.\d+ V in state A=0 Y=1$"):
            charz.simulate(cell, item, CORNERS["tt"], tmp_path / "INVX1.spice", tmp_path / "run")


# rise and fall energy apart, against a hand calculation

# zero-bias junction and overlap figures of the kit's sg13_lv_nmos and sg13_lv_pmos model cards (tt, and
# pre_layout=0 as the extracted netlist sets it): cjorbot in F/m2, cjorsti and cjorgat in F/m, lov and toxovo in m
EPSILON_OXIDE = 3.9 * 8.854e-12
NMOS = {"cjorbot": 0.00097636, "cjorsti": 2.5279e-11, "cjorgat": 3e-11, "lov": 2.9423e-08 - 9e-09,
        "toxovo": 2.2404e-09}
PMOS = {"lov": 2.5254e-08 - 8.85e-09, "toxovo": 1.9704e-09}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def value(text):
    found = re.fullmatch(r"([-+0-9.eE]+)([fpnu]?)", text)
    if not found:
        raise ValueError(f"unparsed value {text!r}")
    return float(found.group(1)) * SCALE.get(found.group(2), 1)


def rising_capacitance(text, node):
    # the capacitance that the supply charges through the PMOS as the node rises: wires and the NMOS drain
    # junction to VSS, and wires and both gate overlaps to the falling input; a capacitance to VDD takes
    # no charge from VDD on this edge
    total = 0.0
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        if words[0].startswith("C"):
            if len(words) != 4:
                raise ValueError(f"unparsed line {line!r}")
            if node in words[1:3] and "VDD" not in words[1:3]:
                total += value(words[3])
        elif words[0].startswith("X"):
            # Magic may write either diffusion of a device first, so the node may be either
            drain, source, model = words[1], words[3], words[5]
            sizes = dict(word.split("=", 1) for word in words[6:])
            width = value(sizes["w"])
            card = NMOS if model == "sg13_lv_nmos" else PMOS
            for terminal, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                if terminal != node:
                    continue
                total += EPSILON_OXIDE * card["lov"] * width / card["toxovo"]
                if model == "sg13_lv_nmos":
                    total += (NMOS["cjorbot"] * value(sizes[area]) + NMOS["cjorsti"] * value(sizes[perimeter])
                              + NMOS["cjorgat"] * width)
        else:
            raise ValueError(f"unparsed line {line!r}")
    return total


def test_rising_capacitance_of_either_diffusion():
    # the same inverter with its PMOS written source first gives the same figure
    drain_first = "X1 Y A VDD VDD sg13_lv_pmos ad=0.43p pd=3u as=0.43p ps=3u w=1.12u l=0.13u\n"
    source_first = "X1 VDD A Y VDD sg13_lv_pmos ad=0.43p pd=3u as=0.43p ps=3u w=1.12u l=0.13u\n"
    nmos = "X0 Y A VSS VSS sg13_lv_nmos ad=0.28p pd=2.25u as=0.28p ps=2.25u w=0.74u l=0.13u\n"
    overlap = EPSILON_OXIDE * PMOS["lov"] * 1.12e-6 / PMOS["toxovo"]
    assert rising_capacitance(drain_first, "Y") == pytest.approx(overlap, rel=1e-12)
    assert rising_capacitance(source_first, "Y") == pytest.approx(overlap, rel=1e-12)
    junction = 0.00097636 * 0.28e-12 + 2.5279e-11 * 2.25e-6 + 3e-11 * 0.74e-6
    gate = EPSILON_OXIDE * NMOS["lov"] * 0.74e-6 / NMOS["toxovo"]
    assert rising_capacitance(nmos + source_first + "Cw0 Y VDD 1f\nCw1 VSS Y 2f\n", "Y") == \
        pytest.approx(overlap + junction + gate + 2e-15, rel=1e-12)


def test_rising_capacitance_fails_on_a_garbled_line():
    with pytest.raises(ValueError, match="unparsed"):
        rising_capacitance(".subckt INVX1 A Y VDD VSS\nCw0 Y VSS\n.ends\n", "Y")
    with pytest.raises(ValueError, match="unparsed value"):
        rising_capacitance("Cw0 Y VSS 1.2x\n", "Y")


def test_inverter_energy_apart_by_hand():
    # at the sharpest slew and least load, the rising edge carries at least the node's own C V^2, and the
    # PMOS channel charge drawn from VDD as A falls, which the hand figure leaves out, keeps it under 3x;
    # the falling edge carries none of it
    netlist, library = ROOT / "build" / "extracted" / "INVX1.spice", ROOT / "build" / "lib" / "fithel_tt_1p20V_25C.lib"
    for path in (netlist, library):
        if not path.is_file():
            pytest.fail(f"{path}: missing; the characterisation runs before the tests")
    hand = rising_capacitance(netlist.read_text(), "Y") * 1.2 ** 2
    tables = liberty.read(library)["INVX1"]["Y"]["A"]
    rise, fall = tables["rise_power"].values[0][0], tables["fall_power"].values[0][0]
    assert hand <= rise <= 3 * hand, (rise, hand)
    assert fall < 0.5 * hand, (fall, hand)


@pytest.mark.parametrize("name", LOGIC)
def test_each_side_state_is_swept_once(name):
    # one bench an edge's side state, so a state that one edge has more of than the other runs alone
    cell = CELLS[name]
    for pin in cell.inputs:
        arcs = [item for item in charz.benches(cell) if item.kind == "arc" and item.pin == pin]
        for level, position in ((1, 0), (0, 1)):
            swept = [item.sides[position] for item in arcs if item.sides[position] is not None]
            assert sorted(swept) == sorted(sides(name, pin, level)), (pin, level)
            measured = [event for item in arcs for event in item.events
                        if event.measured and event.pin == pin and event.level == level]
            assert len(measured) == len(swept), (pin, level)


def test_side_states_of_unequal_count():
    # R rises from the three states with Q = 1 and falls from one; TH23X1's A rises from two and falls from one
    assert (len(sides("TH22RX1", "R", 1)), len(sides("TH22RX1", "R", 0))) == (3, 1)
    assert (len(sides("TH23X1", "A", 1)), len(sides("TH23X1", "A", 0))) == (2, 1)
    resets = [item for item in charz.benches(CELLS["TH22RX1"]) if item.kind == "arc" and item.pin == "R"]
    assert [item.sides[1] is None for item in resets] == [False, True, True]
