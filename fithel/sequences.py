import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from fithel import spec, spice
from fithel.spice import CORNERS, SpiceError, run

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = ("VDD", "VSS")

STEP = 2e-9
RAMP = 50e-12
LOAD = 5e-15
MAX_STEP = 10e-12
HELD_BAND = 0.20
END_BAND = 0.10
WAVEFORM = "wave.txt"

# judged events, after the DATA and NULL cycle that every run starts with
EVENTS = {
    "INVX1": ("A up", "A down"),
    "TH22X1": ("A up", "B up", "A down", "B down", "B up", "A up", "B down", "A down"),
    # A, nearest the inner node, first and C late, so that the inner node shares its charge
    # with the stack nodes left low by the cycle
    "TH33X1": ("A up", "B up", "C up", "A down", "B down", "C down"),
    # C first, alone, which opens nothing to the inner node; A and later B rise alone onto set nodes
    # left low, and A and B fall with Q at 1 onto reset nodes left high, so that the inner node
    # shares its charge with both
    "TH23X1": ("C up", "B up", "A up", "A down", "B down", "C down",
               "A up", "B up", "A down", "B down",
               "C up", "A up", "B up", "C down", "A down", "B down",
               "B up", "B down"),
    "TH12X1": ("A up", "A down", "B up", "B down", "B up", "A up", "B down", "A down"),
    # R asserted and released with Q set by both inputs, held at 1 by one, held at 0 by one and at
    # NULL, and a data input falling while R holds Q at 0
    "TH22RX1": ("A up", "B up", "R up", "R down", "A down", "R up", "R down", "A up",
                "B down", "R up", "A down", "R down", "A up", "B up", "B down", "A down",
                "R up", "R down"),
}


class SequenceError(Exception):
    pass


class Transition:
    # what Q must do over a step, from the reference model's value before it and after it
    @property
    def changes(self) -> bool:
        return self.before != self.after

    @property
    def expected(self) -> str:
        if not self.changes:
            return f"hold {self.after}"
        return "rise" if self.after else "fall"


@dataclass(frozen=True)
class Step(Transition):
    kind: str
    pin: str | None
    level: int | None
    before: int
    after: int

    @property
    def event(self) -> str:
        if self.pin is None:
            return "none"
        return f"{self.pin} {'up' if self.level else 'down'}"


@dataclass
class Result:
    step: Step
    passed: bool
    seen: str
    crossings: list[float] = field(default_factory=list)

    def line(self) -> str:
        verdict = "pass" if self.passed else "fail"
        return f"{self.step.kind:<7}{self.step.event:<8}{self.step.expected:<8}{verdict}  {self.seen}"


@dataclass
class Verdict:
    passed: bool
    lines: list[str]
    results: list[Result] = field(default_factory=list)

    def text(self) -> str:
        return "\n".join(["pass" if self.passed else "fail", *self.lines]) + "\n"


def steps(cell: spec.Cell) -> list[Step]:
    if cell.name not in EVENTS:
        raise SequenceError(f"{cell.name}: no event list")
    if len(cell.outputs) != 1:
        raise SequenceError(f"{cell.name}: {len(cell.outputs)} outputs, the sequences drive one")
    values = {pin: 0 for pin in cell.inputs}
    q = cell.next_q(values, 0)
    plan = [Step("settle", None, None, q, q)]
    cycle = [f"{pin} up" for pin in cell.data_inputs] + [f"{pin} down" for pin in cell.data_inputs]
    for kind, events in (("cycle", cycle), ("event", EVENTS[cell.name])):
        for event in events:
            pin, edge = event.split()
            if pin not in cell.inputs or edge not in ("up", "down"):
                raise SequenceError(f"{cell.name}: bad event {event!r}")
            level = 1 if edge == "up" else 0
            if values[pin] == level:
                raise SequenceError(f"{cell.name}: event {event!r} changes nothing")
            values[pin] = level
            after = cell.next_q(values, q)
            plan.append(Step(kind, pin, level, q, after))
            q = after
    return plan


def ports(netlist: Path, name: str) -> list[str]:
    try:
        text = netlist.read_text()
    except FileNotFoundError:
        raise SequenceError(f"{netlist}: netlist missing") from None
    except OSError as error:
        raise SequenceError(f"{netlist}: cannot read: {error.strerror}") from None
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise SequenceError(f"{netlist}: no subcircuit {name}")


def _picoseconds(seconds):
    return f"{seconds * 1e12:.0f}p"


def deck(cell: spec.Cell, netlist: Path, corner, plan: list[Step]) -> str:
    names = ports(netlist, cell.name)
    wanted = [*cell.inputs, *cell.outputs, *SUPPLIES]
    if sorted(names) != sorted(wanted):
        raise SequenceError(f"{netlist}: ports {' '.join(names)}, the spec needs {' '.join(wanted)}")
    output = cell.outputs[0].lower()
    stop = len(plan) * STEP
    lines = corner.head(f"{cell.name} sequence", netlist)
    for pin in cell.inputs:
        points = ["0 0"]
        for index, step in enumerate(plan):
            if step.pin == pin:
                start = index * STEP
                points.append(f"{_picoseconds(start)} {(1 - step.level) * corner.vdd:.3f}")
                points.append(f"{_picoseconds(start + RAMP)} {step.level * corner.vdd:.3f}")
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl({' '.join(points)})")
    lines += [
        f"xcell {' '.join(name.lower() for name in names)} {cell.name}",
        f"cload {output} vss {LOAD * 1e15:g}f",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {_picoseconds(stop)} 0 {_picoseconds(MAX_STEP)}",
        f"wrdata {WAVEFORM} v({output})",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_waveform(path: Path, output: str, stop: float) -> tuple[list[float], list[float]]:
    # a coarse waveform could step over a short pulse
    times, columns = spice.columns(path, [f"v({output.lower()})"], stop, 2 * MAX_STEP)
    return times, columns[0]


def value_at(times, values, moment):
    for index in range(1, len(times)):
        if times[index] >= moment:
            t0, t1 = times[index - 1], times[index]
            v0, v1 = values[index - 1], values[index]
            return v0 + (v1 - v0) * (moment - t0) / (t1 - t0)
    return values[-1]


def judge_step(step: Step, start: float, times, values, vdd: float) -> Result:
    end = start + STEP
    window = [(t, v) for t, v in zip(times, values) if start <= t <= end]
    final = value_at(times, values, end)
    rail = step.after * vdd
    off_end = abs(final - rail)
    end_ok = off_end <= END_BAND * vdd
    end_text = f"end {final:.3f} V ({100 * off_end / vdd:.1f} % off)"
    if not step.changes:
        worst = max(abs(v - rail) for _, v in window)
        passed = worst <= HELD_BAND * vdd and end_ok
        return Result(step, passed, f"at worst {100 * worst / vdd:.1f} % of VDD off the rail, {end_text}")
    half = vdd / 2
    crossings = []
    for (t0, v0), (t1, v1) in zip(window, window[1:]):
        if (v0 > half) != (v1 > half):
            crossings.append(t0 + (t1 - t0) * (half - v0) / (v1 - v0) - start)
    passed = len(crossings) == 1 and end_ok
    at = ", ".join(f"{crossing * 1e12:.1f}" for crossing in crossings)
    crossed = f"{len(crossings)} {'crossing' if len(crossings) == 1 else 'crossings'} of 50 %"
    if crossings:
        crossed += f" at {at} ps after the event"
    return Result(step, passed, f"{crossed}, {end_text}", crossings)


def judge(path: Path, output: str, plan: list[Step], vdd: float) -> Verdict:
    try:
        times, values = read_waveform(path, output, len(plan) * STEP)
    except spice.OutputError as error:
        return Verdict(False, [f"waveform {error}"])
    results = [judge_step(step, index * STEP, times, values, vdd) for index, step in enumerate(plan)]
    return Verdict(all(result.passed for result in results), [result.line() for result in results], results)


def sequence(name: str, corner_name: str, build: Path,
             cells: Path = ROOT / "specs" / "cells.toml") -> Verdict:
    corner = CORNERS[corner_name]
    try:
        cell = spec.cell(name, path=cells)
    except spec.SpecError as error:
        raise SequenceError(str(error)) from None
    plan = steps(cell)
    folder = build / "sequences" / f"{name}.{corner.name}"
    text = deck(cell, build / "extracted" / f"{name}.spice", corner, plan)
    (folder / WAVEFORM).unlink(missing_ok=True)
    run(text, folder)
    verdict = judge(folder / WAVEFORM, cell.outputs[0], plan, corner.vdd)
    # keep the waveform of a failing run only
    if verdict.passed:
        (folder / WAVEFORM).unlink()
    return verdict


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fithel.sequences")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", required=True, choices=sorted(CORNERS))
    parser.add_argument("--build", default=str(ROOT / "build"))
    args = parser.parse_args(argv)
    build = Path(args.build)
    verdicts = build / "verdicts"
    verdicts.mkdir(parents=True, exist_ok=True)
    status = 0
    for name in args.cells:
        path = verdicts / f"sequences.{name}.{args.corner}.txt"
        path.unlink(missing_ok=True)
        try:
            verdict = sequence(name, args.corner, build)
        except (SequenceError, SpiceError, OSError) as error:
            verdict = Verdict(False, [f"cannot run: {error}"])
            print(f"fithel: sequences {name} {args.corner}: {error}", file=sys.stderr)
            status = 1
        path.write_text(verdict.text())
        print(f"{name} {args.corner}: {'pass' if verdict.passed else 'fail'}")
    return status


if __name__ == "__main__":
    sys.exit(main())
