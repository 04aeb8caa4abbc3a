import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from fithel import schematic, sequences, spec
from fithel.sequences import RAMP, STEP, Step, judge
from fithel.spice import CORNERS, SpiceError, run

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
VDD = 1.2
SAMPLE = 10e-12

HOLD_0 = [Step("settle", None, None, 0, 0), Step("event", "A", 1, 0, 0)]
HOLD_1 = [Step("settle", None, None, 1, 1), Step("event", "A", 0, 1, 1)]
RISE = [Step("settle", None, None, 0, 0), Step("event", "B", 1, 0, 1)]


def write_wave(path, plan, shape, output="q"):
    count = round(len(plan) * STEP / SAMPLE)
    lines = [f" time            v({output})"]
    for index in range(count + 1):
        time = index * SAMPLE
        step = min(int(index * SAMPLE / STEP + 1e-9), len(plan) - 1)
        lines.append(f" {time:.8e}  {shape(step, time - step * STEP):.8e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def flat(plan):
    return lambda step, time: plan[step].after * VDD


def pulse(plan, peak, start=500e-12, width=100e-12):
    def shape(step, time):
        if step == len(plan) - 1 and start <= time <= start + width:
            return peak * VDD
        return plan[step].after * VDD
    return shape


def edges(times):
    def shape(step, time):
        if step == 0:
            return 0.0
        level = 0
        for edge in times:
            if time >= edge:
                level = 1 - level
        return level * VDD
    return shape


def test_clean_hold_passes(tmp_path):
    verdict = judge(write_wave(tmp_path / "wave.txt", HOLD_0, flat(HOLD_0)), "Q", HOLD_0, VDD)
    assert verdict.passed
    assert verdict.text().startswith("pass\n")
    assert len(verdict.lines) == 2


@pytest.mark.parametrize("plan, peak, passed", [
    (HOLD_0, 0.25, False),
    (HOLD_0, 0.15, True),
    (HOLD_1, 0.75, False),
    (HOLD_1, 0.85, True),
])
def test_pulse_in_held_step(tmp_path, plan, peak, passed):
    # the pulse returns to the rail, so only the 20 % band can catch it
    wave = write_wave(tmp_path / "wave.txt", plan, pulse(plan, peak))
    verdict = judge(wave, "Q", plan, VDD)
    assert verdict.passed is passed
    assert verdict.results[-1].passed is passed


def test_one_crossing_passes(tmp_path):
    wave = write_wave(tmp_path / "wave.txt", RISE, edges([100e-12]))
    verdict = judge(wave, "Q", RISE, VDD)
    assert verdict.passed
    assert verdict.results[1].crossings == [pytest.approx(100e-12, abs=SAMPLE)]


def test_three_crossings_fail(tmp_path):
    wave = write_wave(tmp_path / "wave.txt", RISE, edges([100e-12, 300e-12, 500e-12]))
    verdict = judge(wave, "Q", RISE, VDD)
    assert not verdict.passed
    assert len(verdict.results[1].crossings) == 3
    assert "3 crossings" in verdict.lines[1]


@pytest.mark.parametrize("plan, final, passed", [
    (HOLD_0, 0.11, False),
    (HOLD_0, 0.09, True),
    (HOLD_1, 0.89, False),
    (HOLD_1, 0.91, True),
    (RISE, 0.89, False),
    (RISE, 0.91, True),
])
def test_end_value(tmp_path, plan, final, passed):
    clean = edges([100e-12]) if plan is RISE else flat(plan)

    def shape(step, time):
        if step == len(plan) - 1 and time >= STEP / 2:
            return final * VDD
        return clean(step, time)

    verdict = judge(write_wave(tmp_path / "wave.txt", plan, shape), "Q", plan, VDD)
    assert verdict.passed is passed


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[:5] + [" 4.0e-11  0.0  0.0"] + lines[6:], "unparsed"),
    (lambda lines: lines[:5] + [" 4.0e-11  zero"] + lines[6:], "unparsed"),
    (lambda lines: lines[:5] + [""] + lines[6:], "unparsed"),
    (lambda lines: [" time v(y)"] + lines[1:], "header"),
    (lambda lines: lines[1:], "header"),
    (lambda lines: lines[:-150], "short"),
    (lambda lines: lines[:5] + lines[7:], "gap"),
    (lambda lines: [], "header"),
])
def test_garbled_or_short_waveform_fails(tmp_path, damage, message):
    wave = write_wave(tmp_path / "wave.txt", HOLD_0, flat(HOLD_0))
    lines = wave.read_text().splitlines()
    wave.write_text("\n".join(damage(lines)) + "\n")
    verdict = judge(wave, "Q", HOLD_0, VDD)
    assert not verdict.passed
    [line] = verdict.lines
    assert message in line


def test_missing_waveform_fails(tmp_path):
    verdict = judge(tmp_path / "wave.txt", "Q", HOLD_0, VDD)
    assert not verdict.passed
    assert "missing" in verdict.lines[0]


def test_sequence_of_th22():
    cell = spec.cell("TH22X1", path=ROOT / "specs" / "cells.toml")
    plan = sequences.steps(cell)
    assert [(step.kind, step.event, step.expected) for step in plan] == [
        ("settle", "none", "hold 0"),
        ("cycle", "A up", "hold 0"), ("cycle", "B up", "rise"),
        ("cycle", "A down", "hold 1"), ("cycle", "B down", "fall"),
        ("event", "A up", "hold 0"), ("event", "B up", "rise"),
        ("event", "A down", "hold 1"), ("event", "B down", "fall"),
        ("event", "B up", "hold 0"), ("event", "A up", "rise"),
        ("event", "B down", "hold 1"), ("event", "A down", "fall"),
    ]


@pytest.fixture(scope="module")
def netlists():
    if not all((EXTRACTED / f"{name}.spice").exists() for name in ("INVX1", "TH22X1")):
        subprocess.run(["signoff", "extract", "signoff/fithel.toml", "INVX1", "TH22X1"], cwd=ROOT,
                       check=True, capture_output=True)
    return EXTRACTED


def build_with(folder, netlists, *names):
    (folder / "extracted").mkdir(parents=True)
    for name in names:
        shutil.copy(netlists / f"{name}.spice", folder / "extracted")
    return folder


def sequences_command(build, *cells, corner="tt"):
    return subprocess.run([sys.executable, "-m", "fithel.sequences", *cells, "--corner", corner,
                           "--build", str(build)], cwd=ROOT, capture_output=True, text=True)


def verdict_lines(build, name, corner="tt"):
    return (build / "verdicts" / f"sequences.{name}.{corner}.txt").read_text().splitlines()


def test_extracted_cells_pass(tmp_path, netlists):
    build = build_with(tmp_path / "build", netlists, "INVX1", "TH22X1")
    result = sequences_command(build, "INVX1", "TH22X1")
    assert result.returncode == 0, result.stderr
    for name, steps in (("INVX1", 5), ("TH22X1", 13)):
        lines = verdict_lines(build, name)
        assert lines[0] == "pass", "\n".join(lines)
        assert len(lines) == 1 + steps
        # a passing run keeps no waveform
        assert not (build / "sequences" / f"{name}.tt" / "wave.txt").exists()


def test_th22_without_keeper_fails(tmp_path, netlists):
    build = build_with(tmp_path / "build", netlists)
    text = (netlists / "TH22X1.spice").read_text()
    lines, cut = [], 0
    for line in text.splitlines():
        words = line.split()
        # the keeper pair: 0.15 um devices whose gate is Q
        if words and words[0].startswith("X") and words[2] == "Q" and "w=0.15u" in words:
            words[2] = "keeper_gate"
            line = " ".join(words)
            cut += 1
        if words and words[0] == ".ends":
            lines.append("Rkeeper keeper_gate VSS 1G")
        lines.append(line)
    assert cut == 2
    (build / "extracted" / "TH22X1.spice").write_text("\n".join(lines) + "\n")

    result = sequences_command(build, "TH22X1")
    assert result.returncode == 0, result.stderr
    lines = verdict_lines(build, "TH22X1")
    assert lines[0] == "fail"
    assert (build / "sequences" / "TH22X1.tt" / "wave.txt").exists()
    failed = [line.split()[:4] for line in lines[1:] if " fail " in line]
    # the keeper now pulls the inner node high whatever Q is, so Q=1 is lost once the set stack opens
    assert ["event", "A", "down", "hold"] in failed
    assert ["event", "B", "down", "hold"] in failed


def test_missing_netlist_exits_1(tmp_path):
    build = tmp_path / "build"
    result = sequences_command(build, "TH22X1")
    assert result.returncode == 1
    lines = verdict_lines(build, "TH22X1")
    assert lines[0] == "fail"
    assert "missing" in lines[1]
    assert "TH22X1" in result.stderr


def test_cell_without_event_list_exits_1(tmp_path):
    build = tmp_path / "build"
    result = sequences_command(build, "TH44X1")
    assert result.returncode == 1
    assert verdict_lines(build, "TH44X1") == ["fail", "cannot run: TH44X1: no event list"]
    assert "TH44X1: no event list" in result.stderr


def test_ngspice_error_raises(tmp_path):
    deck = "* broken\nxcell a b q vdd vss NOSUCHCELL\n.end\n"
    with pytest.raises(SpiceError, match="unknown subckt") as error:
        run(deck, tmp_path / "run")
    assert error.value.folder == tmp_path / "run"


def on_current(tmp_path, corner):
    deck = "\n".join([
        "* on current of one nmos",
        corner.models,
        f".temp {corner.temperature:g}",
        f"vd d 0 {corner.vdd}",
        f"vg g 0 {corner.vdd}",
        "xn d g 0 0 sg13_lv_nmos w=0.74u l=0.13u",
        ".control",
        "op",
        "print -i(vd)",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"
    output = run(deck, tmp_path / "on_current")
    [value] = re.findall(r"^-i\(vd\)\s*=\s*(\S+)$", output, re.MULTILINE)
    return float(value)


def test_inverter_fall_time(tmp_path, netlists):
    corner = CORNERS["tt"]
    build = build_with(tmp_path / "build", netlists, "INVX1")
    cell = spec.cell("INVX1", path=ROOT / "specs" / "cells.toml")
    plan = sequences.steps(cell)
    wave = build / "run" / "wave.txt"
    run(sequences.deck(cell, build / "extracted" / "INVX1.spice", corner, plan), wave.parent)
    verdict = judge(wave, "Y", plan, corner.vdd)
    assert verdict.passed
    [index] = [index for index, result in enumerate(verdict.results)
               if result.step.kind == "event" and result.step.level == 1]
    step = verdict.results[index]
    assert step.step.expected == "fall"
    [crossing] = step.crossings
    delay = crossing - RAMP / 2

    # hand estimate, from the input midpoint: the load is 5 fF plus about 2.5 fF of the cell's own
    # (0.5 fF of wiring to the rails, 0.17 fF from A to Y and about 0.6 fF of gate-drain overlap,
    # both doubled by the Miller effect, and about 0.6 fF of drain junctions), so
    # C x VDD / (2 x I_on) = 7.5 fF x 1.2 V / (2 x 290 uA) = 15.5 ps for a step input; the 50 ps ramp
    # adds as sqrt(t_step^2 + (t_ramp / 2)^2) = 29 ps. The simulator gives about 33 ps.
    current = on_current(tmp_path, corner)
    assert 200e-6 < current < 400e-6
    estimate = math.hypot(7.5e-15 * corner.vdd / (2 * current), RAMP / 2)
    assert 0.7 < delay / estimate < 1.4, f"fall {delay * 1e12:.1f} ps, estimate {estimate * 1e12:.1f} ps"

    # the edge is a fall: Y is high just before the crossing and low just after
    times, values = sequences.read_waveform(wave, "Y", 5 * STEP)
    moment = index * STEP + crossing
    before = sequences.value_at(times, values, moment - 20e-12)
    after = sequences.value_at(times, values, moment + 20e-12)
    assert before > corner.vdd / 2 > after


def build_with_schematic(folder, name):
    netlist = folder / "extracted" / f"{name}.spice"
    netlist.parent.mkdir(parents=True)
    netlist.write_text(schematic.spice(spec.cell(name), spec.sizes(name)))
    return folder


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_th33_schematic_holds_through_charge_sharing(tmp_path, corner):
    # the schematic at the sizer's widths, so that the case runs without an extraction
    verdict = sequences.sequence("TH33X1", corner, build_with_schematic(tmp_path, "TH33X1"))
    held = [result for result in verdict.results if result.step.kind == "event" and not result.step.changes]
    assert [result.step.event for result in held][:2] == ["A up", "B up"]
    assert verdict.passed, verdict.text()


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("name", ["TH23X1", "TH12X1"])
def test_schematic_passes_every_step(tmp_path, name, corner):
    verdict = sequences.sequence(name, corner, build_with_schematic(tmp_path, name))
    assert verdict.passed, verdict.text()
