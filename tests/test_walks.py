import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from fithel import schematic, spec, walks
from fithel.sequences import STEP, judge_step
from fithel.spice import OutputError
from fithel.walks import FORK_BAND, Move, Outcome, Run, WalkError, compare, read_columns, read_states

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "specs" / "cells.toml"
EXTRACTED = ROOT / "build" / "extracted"
VDD = 1.2
SAMPLE = 10e-12


def cell(name):
    return spec.cell(name, path=CELLS)


def test_tree_of_th22():
    tree = walks.tree(cell("TH22X1"))
    assert tree.walks == 2 ** 6
    kinds = [node.move.kind for node in tree.nodes]
    assert kinds.count("settle") == 1 and kinds.count("cycle") == 4
    # 2 + 4 + ... + 64 single flips after the cycle, and the together steps from the 6 reachable states
    assert kinds.count("event") == 126
    assert kinds.count("together") == 6
    start = tree.nodes[tree.start]
    assert start.values == (0, 0) and start.move.after == 0
    for node in tree.nodes[1:]:
        parent = tree.nodes[node.parent]
        assert node.move.before == parent.move.after
        values = dict(zip(("A", "B"), node.values))
        assert node.move.after == cell("TH22X1").next_q(values, parent.move.after)


def test_every_state_is_reached_and_left_together():
    tree = walks.tree(cell("TH33X1"))
    states = {node.state for node in tree.nodes[tree.start:]}
    # NULL and the 6 vectors of one or two inputs hold either Q, all three inputs give 1
    assert len(states) == 14
    for node in tree.nodes:
        if node.move.kind == "together":
            assert len(node.move.flips) >= 2


def test_walks_past_six_extend_to_unreached_states():
    tree = walks.tree(cell("TH44X1"))
    deepest = tree.nodes[tree.start].depth + walks.DEPTH
    extended = [node for node in tree.nodes if node.move.kind == "event" and node.depth > deepest]
    # Q = 1 with one input left high takes four rises and three falls
    assert extended and all(len(node.move.flips) == 1 for node in extended)


@pytest.mark.parametrize("depth", [0, 7])
def test_walk_length_out_of_range_is_refused(depth):
    with pytest.raises(WalkError, match=f"walks of {depth} events"):
        walks.tree(cell("TH22X1"), depth)


def ramp(before, after, start=100e-12, width=100e-12):
    def level(time):
        if time <= start:
            return before
        if time >= start + width:
            return after
        return before + (after - before) * (time - start) / width
    return level


def waveform(shape, length=STEP):
    times = [index * SAMPLE for index in range(round(length / SAMPLE) + 1)]
    return times, [shape(time) for time in times]


@pytest.mark.parametrize("off, passed", [(0.099, True), (0.101, False)])
def test_rise_short_of_its_rail(off, passed):
    move = Move("event", (("B", 1),), 0, 1)
    times, values = waveform(ramp(0, (1 - off) * VDD))
    assert judge_step(move, 0.0, times, values, VDD).passed is passed


@pytest.mark.parametrize("peak, passed", [(0.199, True), (0.201, False)])
def test_pulse_in_a_held_step(peak, passed):
    move = Move("event", (("A", 0),), 1, 1)

    def shape(time):
        return VDD * (1 - peak) if 500e-12 <= time <= 600e-12 else VDD
    times, values = waveform(shape)
    assert judge_step(move, 0.0, times, values, VDD).passed is passed


def write_columns(path, times, columns, names):
    lines = [" ".join(["time", *names])]
    lines += [" ".join(f"{value:.8e}" for value in (time, *row)) for time, *row in zip(times, *columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_columns_read_back(tmp_path):
    times, values = waveform(ramp(0, VDD))
    path = write_columns(tmp_path / "q.txt", times, [values, values[::-1]], ["v(q_0)", "v(q_1)"])
    read_times, columns = read_columns(path, ["v(q_0)", "v(q_1)"], STEP)
    assert read_times == pytest.approx(times) and columns[1] == pytest.approx(values[::-1])


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[:1] + lines[2:], "does not start at 0 s"),
    (lambda lines: lines[:-20], "short of 2.000 ns"),
    (lambda lines: lines[:5] + [lines[5].rsplit(" ", 1)[0]] + lines[6:], "line 6: unparsed"),
    (lambda lines: lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:], "line 6: unparsed"),
    (lambda lines: ["time v(q_0)"] + lines[1:], "header"),
    (lambda lines: lines[:5] + lines[7:], "line 6: gap of 30 ps"),
    (lambda lines: [], "header"),
])
def test_garbled_columns_fail(tmp_path, damage, message):
    times, values = waveform(ramp(0, VDD))
    path = write_columns(tmp_path / "q.txt", times, [values, values], ["v(q_0)", "v(q_1)"])
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    with pytest.raises(OutputError, match=message):
        read_columns(path, ["v(q_0)", "v(q_1)"], STEP)


def test_missing_columns_fail(tmp_path):
    with pytest.raises(OutputError, match="missing"):
        read_columns(tmp_path / "q.txt", ["v(q_0)"], STEP)


PRINTED = "v(q_0)[last] = 1.200000e+00\nv(x0.inner)[last] = 3.206178e-08\n"


def test_end_states_read_back():
    assert read_states(PRINTED, ["v(q_0)", "v(x0.inner)"]) == {"v(q_0)": 1.2, "v(x0.inner)": 3.206178e-08}


@pytest.mark.parametrize("text, message", [
    ("v(q_0)[last] = 1.200000e+00\n", "1 of 2 values missing, the first v\\(x0.inner\\)"),
    (PRINTED + "v(q_0)[last] = 1.1\n", "printed twice"),
    (PRINTED.replace("3.206178e-08", "3.2x"), "unparsed value"),
    (PRINTED.replace("3.206178e-08", "nan"), "not finite"),
    ("", "2 of 2 values missing"),
])
def test_garbled_end_states_fail(text, message):
    with pytest.raises(WalkError, match=message):
        read_states(text, ["v(q_0)", "v(x0.inner)"])


def schematic_netlist(path):
    # the schematic with one wiring capacitance, in the form signoff's extraction writes
    text = schematic.spice(cell("TH22X1"), spec.sizes("TH22X1", ROOT / "specs" / "sizes.toml"))
    path.write_text(text.replace(".ends", "Cw0 A inner 1.2e-16\n.ends"))
    return path


def test_netlist_nodes(tmp_path):
    ports, inside = walks.netlist_nodes(schematic_netlist(tmp_path / "TH22X1.spice"), "TH22X1")
    assert ports == ["A", "B", "Q", "VDD", "VSS"]
    assert inside == ["inner", "set1", "reset1"]


@pytest.mark.parametrize("old, new, message", [
    ("XMNO Q inner VSS VSS sg13_lv_nmos w=0.740u l=0.130u", "LMNO Q inner 1n", "line 6: unparsed"),
    ("Cw0 A inner 1.2e-16", "Cw0 A inner", "line 10: unparsed"),
    (".ends", "", "has no .ends"),
    (".subckt TH22X1", ".subckt TH22", "no subcircuit TH22X1"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    path = schematic_netlist(tmp_path / "TH22X1.spice")
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(WalkError, match=message):
        walks.netlist_nodes(path, "TH22X1")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(WalkError, match="netlist missing"):
        walks.netlist_nodes(tmp_path / "TH22X1.spice", "TH22X1")


def whole_and_forked(tree, index, shift=0.0, at=None):
    # a whole run made of the ideal steps, and forked outcomes that end each step shifted by a share of VDD
    path = tree.path(index)
    record = Run("TH22X1", "tt")
    times, values = [], []
    for position, node in enumerate(path):
        level = ramp(node.move.before * VDD, node.move.after * VDD)
        step_times, step_values = waveform(level)
        if position:
            step_times, step_values = step_times[1:], step_values[1:]
        times += [position * STEP + time for time in step_times]
        values += step_values
        result = judge_step(node.move, 0.0, *waveform(level), VDD)
        end = node.move.after * VDD + (shift * VDD if at in (None, position) else 0.0)
        record.outcomes[node.index] = Outcome(node, result, end)
    return record, times, values


@pytest.mark.parametrize("shift, count", [(0.0099, 0), (0.0101, 1)])
def test_fork_against_whole(shift, count):
    tree = walks.tree(cell("TH22X1"))
    index = walks.sample(tree)[0]
    record, times, values = whole_and_forked(tree, index, shift, at=3)
    problems, worst, _ = compare(tree, record, index, times, [values], VDD)
    assert len(problems) == count
    assert worst == pytest.approx(shift, abs=1e-6)


def test_fork_with_another_verdict_fails():
    tree = walks.tree(cell("TH22X1"))
    index = walks.sample(tree)[0]
    record, times, values = whole_and_forked(tree, index)
    node = tree.path(index)[4]
    outcome = record.outcomes[node.index]
    outcome.result.passed = False
    problems, _, _ = compare(tree, record, index, times, [values], VDD)
    assert problems == [f"step 4 {node.move.event}: pass whole, fail forked"]


def test_fork_keeps_the_worst_difference_in_either_order():
    tree = walks.tree(cell("TH22X1"))
    index = walks.sample(tree)[0]
    path = tree.path(index)
    for first, second in ((0.002, 0.005), (0.005, 0.002)):
        record, times, values = whole_and_forked(tree, index)
        record.outcomes[path[2].index].end += first * VDD
        record.outcomes[path[6].index].end += second * VDD
        _, worst, _ = compare(tree, record, index, times, [values], VDD)
        assert worst == pytest.approx(0.005)


@pytest.fixture(scope="module")
def netlist():
    if not (EXTRACTED / "TH22X1.spice").exists():
        subprocess.run(["signoff", "extract", "signoff/fithel.toml", "TH22X1"], cwd=ROOT, check=True,
                       capture_output=True)
    return EXTRACTED / "TH22X1.spice"


def walks_command(build, *cells):
    return subprocess.run([sys.executable, "-m", "fithel.walks", *cells, "--corner", "tt", "--build", str(build),
                           "--jobs", "2"], cwd=ROOT, capture_output=True, text=True)


def test_extracted_th22_passes_and_keeps_no_waveform(tmp_path, netlist):
    build = tmp_path / "build"
    (build / "extracted").mkdir(parents=True)
    shutil.copy(netlist, build / "extracted")
    result = walks_command(build, "TH22X1")
    assert result.returncode == 0, result.stderr
    lines = (build / "verdicts" / "walks.TH22X1.tt.txt").read_text().splitlines()
    assert lines[0] == "pass"
    assert lines[1].startswith("64 walks of 6 events, 137 steps, 0 failed")
    assert sum(line.startswith("fork pass") for line in lines) == 5
    assert len(lines) == 2 + 5 + 137
    assert not list((build / "walks").rglob("*.txt"))


def test_missing_netlist_fails_the_walks(tmp_path):
    result = walks_command(tmp_path / "build", "TH22X1")
    assert result.returncode == 1
    lines = (tmp_path / "build" / "verdicts" / "walks.TH22X1.tt.txt").read_text().splitlines()
    assert lines[0] == "fail" and "netlist missing" in lines[1]


def test_fork_keeps_the_worst_inner_node_in_either_order():
    tree = walks.tree(cell("TH22X1"))
    index = walks.sample(tree)[0]
    path = tree.path(index)
    for first, second in ((0.3, 0.7), (0.7, 0.3)):
        record, times, values = whole_and_forked(tree, index)
        inner = [0.5 * VDD] * len(times)
        for node in path:
            record.outcomes[node.index].inside = [0.5 * VDD]
        record.outcomes[path[2].index].inside = [first * VDD]
        record.outcomes[path[6].index].inside = [second * VDD]
        problems, worst, nodes = compare(tree, record, index, times, [values, inner], VDD)
        # the inner nodes are a figure of the fork, and only Q is held to its band
        assert problems == [] and worst == 0.0
        assert nodes == pytest.approx(0.2)
