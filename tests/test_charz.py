from pathlib import Path

import pytest

from fithel import charz, spec
from fithel.spice import CORNERS, SpiceError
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


def test_reads_every_point():
    item = bench("TH22X1", "TH22X1.A.1")
    points = charz.read_output(CELLS[item.cell], item, output(item))
    assert len(points) == 49
    value, window = points[(6, 6)]["charge_2"]
    assert value == 1e-10 and window == pytest.approx(1e-9)


def test_failed_measure_fails():
    item = bench("TH22X1", "TH22X1.A.1")
    with pytest.raises(charz.CharzError, match="measure delay_4 missing at point 96.6 ps, 23.4 fF"):
        charz.read_output(CELLS[item.cell], item, output(item, skip=(1, 1, "delay_4")))


def test_garbage_measure_fails():
    item = bench("TH22X1", "TH22X1.A.1")
    garbage = (2, 3, "slew_2", "slew_2              =  failed")
    with pytest.raises(charz.CharzError, match="unparsed measure line"):
        charz.read_output(CELLS[item.cell], item, output(item, replace=garbage))


def test_missing_point_fails():
    item = bench("TH22X1", "TH22X1.A.1")
    text = output(item).replace("point 2507.4p 300f", "point 2507.4p 3000f")
    with pytest.raises(charz.CharzError, match="unknown point"):
        charz.read_output(CELLS[item.cell], item, text)


def test_stage_fails_with_cell_corner_and_arc(tmp_path, monkeypatch):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "TH22X1.spice").write_text(".subckt TH22X1 A B Q VDD VSS\n.ends\n")
    monkeypatch.setattr(charz, "run", lambda deck, folder: "point 18.6p 1f\ndelay_2 = garbage\n")
    results, failures = charz.characterise([CELLS["TH22X1"]], ["ss"], tmp_path, 2)
    assert results == {}
    assert "TH22X1 ss TH22X1.A.1: unparsed measure line: 'delay_2 = garbage'" in failures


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
    values = {f"charge_{rise}": (-20e-15, 2e-9), f"charge_{fall}": (-5e-15, 2e-9)}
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
