import argparse
import itertools
import math
import multiprocessing
import os
import re
import resource
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from fithel import schematic, spec, spice
from fithel import template as template_module
from fithel.spice import CORNERS, MODELS, SpiceError, run
from fithel.views import liberty

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench" / "size"
SIZES = ROOT / "specs" / "sizes.toml"
PROBE_SIZES = ROOT / "specs" / "sizes.probe.toml"
REPORT = ROOT / "specs" / "sizes.report.md"
CELLS = ROOT / "specs" / "cells.toml"

# widths a device of each stack, in um
SET_WIDTHS = (0.30, 0.50, 0.74, 0.96)
RESET_WIDTHS = (1.00, 1.25, 1.50, 2.00, 2.50, 3.00)

# the keepers of the cells that the library draws: the build's search found no route for a gated
# TH23X1 or TH33X1 (part:gated-layout in signoff/pending), so a gated choice goes to make probe through
# specs/sizes.probe.toml and specs/sizes.toml keeps the safest plain point
DRAWN_KEEPERS = ("plain",)

# the output inverter at sg13g2_inv_1's sizes and the keeper at the least size
FIXED = {"out_n": 0.74, "out_p": 1.12, "keep_n": 0.15, "keep_p": 0.15, "length": 0.13}

# the widths before the sizer, kept for the comparison
PROVISIONAL = {"TH22X1": (0.50, 1.00), "TH23X1": (0.50, 1.50), "TH33X1": (0.50, 1.50),
               "TH22RX1": (0.50, 1.00), "TH34X1": (0.50, 1.50), "TH44X1": (0.50, 1.50)}

# cells without a hold state are not swept and keep these widths
STATIC = {
    "INVX1": {"n": 0.74, "p": 1.12, "length": 0.13},
    "TH12X1": {"nor_n": 0.50, "nor_p": 1.00, "out_n": 0.74, "out_p": 1.12, "length": 0.13},
    "BUFX2": {"first_n": 0.74, "first_p": 1.12, "n": 1.48, "p": 2.24, "length": 0.13},
    "TH13X1": {"nor_n": 0.50, "nor_p": 1.50, "out_n": 0.74, "out_p": 1.12, "length": 0.13},
    "TIE": {"n": 0.30, "p": 0.30, "length": 0.13},
}

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES = (1.08, 1.32)
TEMPERATURES = (-40.0, 125.0)
# the fight must leave the inner node this share of VDD past the output inverter's threshold
MARGIN = 0.10

TYPICAL_SUPPLY = 1.20
TYPICAL_TEMPERATURE = 25.0
# the kit Liberty's second slew and load points; its slews are 20 % to 80 %
SLEW = 96.6e-12
RAMP = SLEW / 0.6
LOAD = 23.4e-15
RAIL_BAND = 0.10
CYCLES = 4
# one DATA and NULL cycle every two sequence steps of 2 ns
REFERENCE = 250e6
# above this rate the input ramps no longer reach their rails
HIGHEST = 1 / (2 * RAMP)
BISECTIONS = 10

# the sizer check's tolerances against the report
FREQUENCY_TOLERANCE = 0.01
POWER_TOLERANCE = 0.01
MARGIN_TOLERANCE = 0.002
# the cross-checks at the chosen TH22X1, each within a band that a factor of 2 either way passes well outside
CROSS_GATE = "TH22X1"
CROSS_BAND = 0.25
TYPICAL_LIBRARY = "fithel_tt_1p20V_25C"

HALVES = [f"half{index}" for index in range(2 * CYCLES)]

# the input steps of the charge-sharing and hold benches, each long enough for Q to settle at every
# corner; a time step of at most 20 ps put the inner node's peak within 1 mV of a 10 ps step's in 60 %
# of the time
EVENT_STEP = 2e-9
CHARGE_STEP = 20e-12
CHARGES = ["threshold", "inner_high", "q_low"]
# a held Q moves less than this share of VDD over the hold at ss, as the specification's hold_droop
HOLD_CORNER = CORNERS["ss"]
HOLD_TIME = 100e-6
HOLD_STEP = 1e-6
HOLD_LIMIT = 0.10

# the echo that opens each supply and temperature of a corner deck's output
POINT = re.compile(r"^point\b(.*)$")


class SizeError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    set_n: float
    reset_p: float
    keeper: str = "plain"

    def sizes(self, cell):
        result = {"keeper": self.keeper, "set_n": self.set_n, "reset_p": self.reset_p, **FIXED}
        if self.keeper == "gated":
            length = result.pop("length")
            result |= {"gate_n": spec.LEAST_WIDTH, "length": length}
        if cell.reset == "low":
            # the foot NMOS is in series with the set stack and the PMOS on rn beside the reset stack
            result["reset_n"] = self.set_n
            result["reset_pr"] = self.reset_p
        return result

    def neighbours(self):
        found = []
        for axis, values in (("set_n", SET_WIDTHS), ("reset_p", RESET_WIDTHS)):
            index = values.index(getattr(self, axis))
            for step in (-1, 1):
                if 0 <= index + step < len(values):
                    other = dict(set_n=self.set_n, reset_p=self.reset_p, keeper=self.keeper)
                    other[axis] = values[index + step]
                    found.append(Point(**other))
        return found


@dataclass
class Candidate:
    gate: str
    point: Point
    margins: dict = field(default_factory=dict)
    toggle: float | None = None
    power: float | None = None
    rise: float | None = None
    fall: float | None = None
    reason: str = ""
    runs: int = 0
    cpu: float = 0.0
    # gated keeper only: by corner, the inner node's margin below the threshold and Q's move from
    # VDD during the charge sharing, with the corner's VDD; by hold state, Q's move from its rail and VDD
    charges: dict = field(default_factory=dict)
    holds: dict = field(default_factory=dict)

    @property
    def worst(self):
        # the least margin over corners and both fights, as a share of each corner's VDD
        return min(((min(reset, set_) / supply, key) for key, (reset, set_, supply) in self.margins.items()),
                   default=(None, None))

    def fight(self, index):
        # the least margin of one fight, 0 reset and 1 set, over corners
        return min(((values[index] / values[2], key) for key, values in self.margins.items()), default=(None, None))

    @property
    def charge(self):
        return min(((margin / supply, key) for key, (margin, _, supply) in self.charges.items()),
                   default=(None, None))

    @property
    def charge_move(self):
        return max(((move / supply, key) for key, (_, move, supply) in self.charges.items()),
                   default=(None, None))

    @property
    def hold(self):
        return max(((move / supply, state) for state, (move, supply) in self.holds.items()),
                   default=(None, None))

    @property
    def refusal(self):
        # why the candidate is not admitted, or None; a plain keeper is judged by its fights alone
        share, _ = self.worst
        if self.reason:
            return self.reason
        if share is None or share < MARGIN:
            return "margin"
        if self.merit is None:
            return "no toggle rate"
        if self.point.keeper == "plain":
            return None
        charge, move, hold = self.charge[0], self.charge_move[0], self.hold[0]
        if charge is None or charge < MARGIN or move is None or move > RAIL_BAND:
            return "charge sharing"
        if hold is None or hold >= HOLD_LIMIT:
            return "hold"
        return None

    @property
    def admitted(self):
        return self.refusal is None

    @property
    def merit(self):
        if self.toggle is None or not self.power:
            return None
        return self.toggle / self.power

    @property
    def predicted(self):
        # a half period must cover the slower of the two completions
        if self.rise is None or self.fall is None:
            return None
        return 1 / (2 * max(self.rise, self.fall))


def gates(path=CELLS):
    return [cell for cell in spec.load(path).values() if cell.function == "threshold" and cell.hold]


def grid(keeper="plain"):
    return [Point(set_n, reset_p, keeper) for set_n in SET_WIDTHS for reset_p in RESET_WIDTHS]


def _ports(cell, levels, q):
    return " ".join([levels[pin] for pin in cell.inputs] + [q, "vdd", "0"])


def set_states(cell):
    return [combination for combination in itertools.combinations(cell.data_inputs, cell.m)]


def fight_bench(cell):
    lines = [f"* {cell.name} keeper fights: each stack on against the keeper, Q held at its old level",
             "vdd vdd 0 1.2",
             "* reset stack on, Q held at 1"]
    low = {pin: "0" for pin in cell.inputs}
    lines.append(f"xreset {_ports(cell, low, 'vdd')} {cell.name}")
    for index, combination in enumerate(set_states(cell)):
        levels = {pin: ("vdd" if pin in combination else "0") for pin in cell.inputs}
        lines.append(f"* set by {' '.join(combination)}, Q held at 0")
        lines.append(f"xset{index} {_ports(cell, levels, '0')} {cell.name}")
    return "\n".join(lines + _threshold()) + "\n"


def _threshold():
    return ["* output inverter with its input on its output, at its threshold",
            f"xthreshold_n vm vm 0 0 {schematic.NMOS} w={FIXED['out_n']:.3f}u l={FIXED['length']:.3f}u",
            f"xthreshold_p vm vm vdd vdd {schematic.PMOS} w={FIXED['out_p']:.3f}u l={FIXED['length']:.3f}u"]


def toggle_bench(cell):
    lines = [f"* {cell.name} toggle: every data input rises and falls together, R held at 0",
             "vdd vdd 0 {supply}",
             "vin in 0 pulse(0 {supply} 0 {ramp} {ramp} {width} {period})"]
    levels = {pin: ("0" if pin == spec.RESET_PIN else "in") for pin in cell.inputs}
    lines += [f"xcell {_ports(cell, levels, 'q')} {cell.name}",
              "cload q 0 {load}"]
    return "\n".join(lines) + "\n"


def walk(events):
    return " ".join(f"{pin}{'+' if level else '-'}" for pin, level in events)


def charge_events(cell):
    # the reset stack's inner nodes charge to VDD at NULL; data input 0, whose reset PMOS touches the
    # inner node, rises first so that they stay charged, and its fall, with the last data input at 1,
    # dumps them all onto the inner node while Q must hold 1
    data = cell.data_inputs
    if len(data) < 2:
        raise SizeError(f"{cell.name}: charge sharing needs two data inputs")
    events = [(pin, 1) for pin in data[:cell.m]]
    events += [(pin, 0) for pin in data[1:cell.m] if pin != data[-1]]
    if data[-1] not in data[:cell.m]:
        events.append((data[-1], 1))
    events.append((data[0], 0))
    levels, q = {pin: 0 for pin in cell.inputs}, 0
    for index, (pin, level) in enumerate(events):
        levels[pin] = level
        q = cell.next_q(levels, q)
        if index >= cell.m - 1 and q != 1:
            raise SizeError(f"{cell.name}: Q is 0 after {walk(events[:index + 1])}; the charge-sharing bench "
                            f"needs Q set to 1 and held through the last event")
    if sum(levels[pin] for pin in data) >= cell.m:
        raise SizeError(f"{cell.name}: {walk(events)} ends with the threshold met, so Q does not hold")
    return events


def hold_states(cell):
    # every vector with at least one and fewer than m data inputs at 1, with Q at 1 and at 0; Q = 1 is
    # set by every data input and kept by lowering the others, Q = 0 by raising the vector from NULL
    states = []
    for count in range(1, cell.m):
        for high in itertools.combinations(cell.data_inputs, count):
            for q in (1, 0):
                if q:
                    steps = [[(pin, 1) for pin in cell.data_inputs],
                             [(pin, 0) for pin in cell.data_inputs if pin not in high]]
                else:
                    steps = [[(pin, 1) for pin in high]]
                levels, state = {pin: 0 for pin in cell.inputs}, 0
                for step in steps:
                    levels.update(step)
                    state = cell.next_q(levels, state)
                if state != q or cell.next_q(levels, 1 - q) != 1 - q:
                    raise SizeError(f"{cell.name}: {' '.join(high)} at 1 with Q = {q} is no hold state")
                states.append((high, q, steps))
    return states


def _pwl(changes):
    # one 0/1 control from its changes by step; step k starts at (k + 1) x EVENT_STEP and takes RAMP
    points, level = [(0.0, 0)], 0
    for step, new in changes:
        start = (step + 1) * EVENT_STEP
        points += [(start, level), (start + RAMP, new)]
        level = new
    return "pwl(" + " ".join(f"{time:.4e} {value}" for time, value in points) + ")"


def _drive(cell, steps, suffix=""):
    # each data input is a B-source of its control times v(vdd), so that one bench serves every supply
    # that the deck alters; R stays at 0
    lines, nodes = [], {pin: "0" for pin in cell.inputs}
    for pin in cell.data_inputs:
        changes = [(index, level) for index, step in enumerate(steps) for name, level in step if name == pin]
        if not changes:
            continue
        node = f"{pin.lower()}{suffix}"
        lines += [f"vctl_{node} ctl_{node} 0 {_pwl(changes)}",
                  f"b{node} {node} 0 v=v(vdd)*v(ctl_{node})"]
        nodes[pin] = node
    return lines, nodes


def charge_bench(cell):
    events = charge_events(cell)
    lines, nodes = _drive(cell, [[event] for event in events])
    return "\n".join([f"* {cell.name} charge sharing: {walk(events)}, Q held at 1 through the last",
                      "vdd vdd 0 1.2",
                      *lines,
                      f"xcell {_ports(cell, nodes, 'q')} {cell.name}",
                      *_threshold()]) + "\n"


def hold_bench(cell):
    lines = [f"* {cell.name} hold: one instance a hold state, each set through its inputs", "vdd vdd 0 1.2"]
    for index, (high, q, steps) in enumerate(hold_states(cell)):
        drive, nodes = _drive(cell, steps, str(index))
        lines += [f"* {' '.join(high)} at 1, Q = {q}", *drive,
                  f"xhold{index} {_ports(cell, nodes, f'q{index}')} {cell.name}"]
    return "\n".join(lines) + "\n"


def write_benches(folder=BENCH, cells=CELLS):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in gates(cells):
        for kind, text in (("fight", fight_bench(cell)), ("toggle", toggle_bench(cell)),
                           ("charge", charge_bench(cell)), ("hold", hold_bench(cell))):
            path = folder / f"{cell.name}.{kind}.sp"
            path.write_text("* generated by fithel/size.py (make size)\n" + text)
            written.append(path)
    return written


def _library(process):
    return f".lib {MODELS} mos_{process}"


def corner_deck(title, process, bench, body):
    # one ngspice run a process, looping over the supplies and temperatures of the admission
    return "\n".join([
        title,
        _library(process),
        ".include cell.spice",
        f".include {bench}",
        ".control",
        f"foreach temperature {' '.join(f'{value:g}' for value in TEMPERATURES)}",
        "  option temp=$temperature",
        f"  foreach supply {' '.join(f'{value:g}' for value in SUPPLIES)}",
        "    alter vdd dc=$supply",
        *[f"    {line}" for line in body],
        "  end",
        "end",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def fight_deck(cell, process):
    nodes = ["v(vm)", "v(xreset.inner)"] + [f"v(xset{index}.inner)" for index in range(len(set_states(cell)))]
    return corner_deck(f"* {cell.name} fights at {process}", process, BENCH / f"{cell.name}.fight.sp",
                       ["op", "echo point $supply $temperature", f"print {' '.join(nodes)}"])


def read_points(output, what):
    # the output of a deck that loops over supplies and temperatures, split at the echo of each point
    try:
        found = spice.sections(output, POINT)
    except spice.OutputError as error:
        raise SizeError(str(error)) from None
    blocks = {}
    for (rest,), text in found.items():
        try:
            point = tuple(spice.number(word, "point") for word in rest.split())
        except spice.OutputError:
            point = ()
        if len(point) != 2:
            raise SizeError(f"unparsed line {'point' + rest!r}")
        if point in blocks:
            raise SizeError(f"point {point} printed twice")
        blocks[point] = text
    expected = {(supply, temperature) for supply in SUPPLIES for temperature in TEMPERATURES}
    if set(blocks) != expected:
        missing = sorted(expected - set(blocks))
        raise SizeError(f"no {what} printed for {missing}" if missing else "unexpected points")
    return blocks


def read_fights(output, cell):
    wanted = ["v(vm)", "v(xreset.inner)"] + [f"v(xset{index}.inner)" for index in range(len(set_states(cell)))]
    found = {}
    for point, text in read_points(output, "fight").items():
        try:
            values = spice.printed(text, wanted)
        except spice.OutputError as error:
            raise SizeError(f"point {point}: {error}") from None
        threshold = values["v(vm)"]
        found[point] = (values["v(xreset.inner)"] - threshold, threshold - max(values[name] for name in wanted[2:]))
    return found


def charge_deck(cell, process):
    # the judged event is the last one; its window runs from its start to the end of its step
    count = len(charge_events(cell))
    start, end = count * EVENT_STEP, (count + 1) * EVENT_STEP
    return corner_deck(f"* {cell.name} charge sharing at {process}", process, BENCH / f"{cell.name}.charge.sp", [
        f"tran {EVENT_STEP / 400:.4e} {end:.4e} 0 {CHARGE_STEP:.4e}",
        "echo point $supply $temperature",
        f"meas tran threshold find v(vm) at={start:.4e}",
        f"meas tran inner_high max v(xcell.inner) from={start:.4e} to={end:.4e}",
        f"meas tran q_low min v(q) from={start:.4e} to={end:.4e}"])


def read_charges(output):
    # by supply and temperature, the inner node's margin below the threshold and Q's move from VDD
    found = {}
    for point, text in read_points(output, "charge sharing").items():
        try:
            values = read_measures(text, CHARGES)
        except SizeError as error:
            raise SizeError(f"point {point}: {error}") from None
        found[point] = (values["threshold"] - values["inner_high"], point[0] - values["q_low"])
    return found


def hold_deck(cell):
    corner = HOLD_CORNER
    states = hold_states(cell)
    # the hold starts one step after the last setting step starts
    start = (max(len(steps) for _, _, steps in states) + 1) * EVENT_STEP
    end = start + HOLD_TIME
    measures = [f"meas tran hold{index} {'min' if q else 'max'} v(q{index}) from={start:.4e} to={end:.4e}"
                for index, (_, q, _) in enumerate(states)]
    return "\n".join([
        f"* {cell.name} hold at {corner.describe()}",
        corner.models,
        f".temp {corner.temperature:g}",
        ".include cell.spice",
        f".include {BENCH / f'{cell.name}.hold.sp'}",
        ".control",
        f"alter vdd dc={corner.vdd:g}",
        # the edges are breakpoints of the controls, so a long step is safe once they have passed
        f"tran {EVENT_STEP / 200:.4e} {end:.4e} 0 {HOLD_STEP:.4e}",
        *measures,
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def read_holds(output, cell):
    # by hold state, Q's move from its rail over the hold
    states = hold_states(cell)
    try:
        values = read_measures(output, [f"hold{index}" for index in range(len(states))])
    except SizeError as error:
        raise SizeError(f"{cell.name}: {error}") from None
    supply = HOLD_CORNER.vdd
    return {(high, q): (supply - values[f"hold{index}"] if q else values[f"hold{index}"], supply)
            for index, (high, q, _) in enumerate(states)}


def toggle_deck(cell, frequency, load=LOAD, supply=TYPICAL_SUPPLY, delays=False):
    period = 1 / frequency
    half = period / 2
    width = half - RAMP
    if width < 0:
        raise SizeError(f"{frequency / 1e9:.3f} GHz: a half period is shorter than the input ramp")
    measures = []
    for index in range(2 * CYCLES):
        kind = "max" if index % 2 == 0 else "min"
        measures.append(f"meas tran half{index} {kind} v(q) from={index * half:.6e} to={(index + 1) * half:.6e}")
    measures.append(f"meas tran charge integ i(vdd) from={period:.6e} to={CYCLES * period:.6e}")
    if delays:
        # ngspice prints an error line for a crossing that never comes, so only the reference run asks
        measures += [f"meas tran rise when v(q)={(1 - RAIL_BAND) * supply:.4f} rise=2",
                     f"meas tran fall when v(q)={RAIL_BAND * supply:.4f} fall=2"]
    return "\n".join([
        f"* {cell.name} toggle at {frequency / 1e9:.4f} GHz",
        _library("tt"),
        f".temp {TYPICAL_TEMPERATURE:g}",
        f".param supply={supply:.3f} ramp={RAMP:.4e} width={width:.6e} period={period:.6e} load={load:.4e}",
        ".include cell.spice",
        f".include {BENCH / f'{cell.name}.toggle.sp'}",
        ".control",
        f"tran {period / 400:.4e} {CYCLES * period:.6e} 0 {period / 200:.4e}",
        *measures,
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def read_measures(output, names):
    try:
        return {name: found.value for name, found in spice.measures(output, names).items()}
    except spice.OutputError as error:
        raise SizeError(str(error)) from None


def toggles(measures, supply=TYPICAL_SUPPLY):
    # each half period must bring Q within the rail band before the inputs turn
    for index in range(2 * CYCLES):
        if f"half{index}" not in measures:
            raise SizeError(f"measure half{index} missing")
        value = measures[f"half{index}"]
        if index % 2 == 0 and value < (1 - RAIL_BAND) * supply:
            return False
        if index % 2 == 1 and value > RAIL_BAND * supply:
            return False
    return True


def bisect(passes, low=REFERENCE, high=HIGHEST, count=BISECTIONS):
    # fixed count on a log scale; the result is the highest rate seen to pass
    if not passes(low):
        return None
    if passes(high):
        raise SizeError(f"toggles at {high / 1e9:.3f} GHz, where the input ramps bound the bench")
    for _ in range(count):
        middle = math.sqrt(low * high)
        if passes(middle):
            low = middle
        else:
            high = middle
    return low


class Runner:

    def __init__(self, folder):
        self.folder = Path(folder)
        self.runs = 0

    def __call__(self, deck):
        self.runs += 1
        return run(deck, self.folder)


def measure(cell, point, folder, load=LOAD):
    runner = Runner(folder)
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    candidate = Candidate(cell.name, point)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cell.spice").write_text(schematic.spice(cell, point.sizes(cell)))

    for process in PROCESSES:
        for (supply, temperature), (reset, set_) in read_fights(runner(fight_deck(cell, process)), cell).items():
            candidate.margins[process, supply, temperature] = (reset, set_, supply)
    if point.keeper == "gated":
        for process in PROCESSES:
            for (supply, temperature), (margin, move) in read_charges(runner(charge_deck(cell, process))).items():
                candidate.charges[process, supply, temperature] = (margin, move, supply)
        candidate.holds = read_holds(runner(hold_deck(cell)), cell)

    def passes(frequency):
        return toggles(read_measures(runner(toggle_deck(cell, frequency, load)), HALVES))

    period = 1 / REFERENCE
    reference = read_measures(runner(toggle_deck(cell, REFERENCE, load)), HALVES + ["charge"])
    candidate.power = -reference["charge"] * TYPICAL_SUPPLY / ((CYCLES - 1) * period)
    if candidate.power <= 0:
        raise SizeError(f"{cell.name} {point}: supply power {candidate.power:.3e} W is not positive")
    if toggles(reference):
        delays = read_measures(runner(toggle_deck(cell, REFERENCE, load, delays=True)), ["rise", "fall"])
        candidate.rise = delays["rise"] - period
        candidate.fall = delays["fall"] - 1.5 * period
        candidate.toggle = bisect(lambda frequency: frequency == REFERENCE or passes(frequency))
    else:
        candidate.reason = f"Q does not toggle at {REFERENCE / 1e6:.0f} MHz"
    candidate.runs = runner.runs
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    candidate.cpu = (end.ru_utime + end.ru_stime) - (start.ru_utime + start.ru_stime)
    return candidate


def fits(point, template=None):
    # only stacks of one finger a device are chosen, since the build's search routes no cell with a
    # wider reset stack (figure:keeper-margin in signoff/pending)
    template = template or template_module.load()
    return (round(point.set_n * 1000) <= template.band("n")
            and round(point.reset_p * 1000) <= template.band("p"))


def drawable(point, template=None):
    return fits(point, template) and point.keeper in DRAWN_KEEPERS


def choose(candidates, template=None):
    return best([candidate for candidate in candidates if fits(candidate.point, template)])


def select(candidates, template=None):
    # the plain keeper first; a gated one only where no plain candidate that fits one finger a device
    # is admitted
    for keeper in spec.KEEPERS:
        pick = choose([candidate for candidate in candidates if candidate.point.keeper == keeper], template)
        if pick is not None:
            return pick
    return None


def best(candidates):
    # the highest merit, then the smaller stacks, then grid order
    admitted = [candidate for candidate in candidates if candidate.admitted]
    if not admitted:
        return None
    return max(admitted, key=lambda c: (c.merit, -(c.point.set_n + c.point.reset_p), -c.point.set_n))


def safest(candidates):
    # for a gate with none admitted: the largest worst margin to 0.1 % of VDD, then the other fight
    # past the margin, then the highest merit; the reset margin does not depend on the set width,
    # so many points tie on the worst margin alone
    def key(candidate):
        if not candidate.margins:
            return (-math.inf, False, -math.inf)
        fights = [min(values[index] / values[2] for values in candidate.margins.values()) for index in (0, 1)]
        merit = -math.inf if candidate.merit is None else candidate.merit
        return (round(min(fights), 3), max(fights) >= MARGIN, merit)
    return max(candidates, key=key)


def drawn(pick):
    # the chosen point where the library draws its keeper, or None
    return pick if pick is not None and pick.point.keeper in DRAWN_KEEPERS else None


def written(pick, candidates):
    # the point that specs/sizes.toml holds: the chosen one where it is drawn, or the safest that is
    return drawn(pick) or safest([candidate for candidate in candidates if drawable(candidate.point)])


_worker = {}


def _start(folders):
    _worker["folder"] = folders.get()


def _task(job):
    name, point, cells = job
    cell = spec.cell(name, path=cells)
    try:
        return measure(cell, point, _worker["folder"])
    except (SizeError, SpiceError) as error:
        raise SizeError(f"{name} at {_label(point)}: {error}") from None


def sweep(jobs, workers, build, cells=CELLS):
    manager = multiprocessing.Manager()
    folders = manager.Queue()
    for index in range(workers):
        folder = Path(build) / "size" / f"worker{index}"
        folder.mkdir(parents=True, exist_ok=True)
        folders.put(str(folder))
    with multiprocessing.Pool(workers, initializer=_start, initargs=(folders,)) as pool:
        return pool.map(_task, [(name, point, cells) for name, point in jobs], chunksize=1)


def _band(kind):
    return f"{template_module.load().band(kind) / 1000:.2f}"


def _value(number, scale, digits):
    return "-" if number is None else f"{number * scale:.{digits}f}"


def corner_name(key):
    process, supply, temperature = key
    return f"{process} {supply:.2f} V {temperature:g} C"


ROW_HEAD = ("| set_n (um) | reset_p (um) | keeper | point | toggle (GHz) | power (uW) | merit (GHz/mW) "
            "| worst margin (% VDD) | worst corner | charge margin (% VDD) | charge Q move (% VDD) "
            "| hold move (% VDD) | admitted |")
SWEPT_HEAD = ("| keeper | set_n (um) | reset_p (um) | reset margin (% VDD) | set margin (% VDD) "
              "| charge margin (% VDD) | charge Q move (% VDD) | hold move (% VDD) | merit (GHz/mW) | admitted |")


def _admitted(candidate):
    return "yes" if candidate.admitted else f"no: {candidate.refusal}"


def row(candidate, role):
    share, key = candidate.worst
    return (f"| {candidate.point.set_n:.2f} | {candidate.point.reset_p:.2f} | {candidate.point.keeper} | {role} "
            f"| {_value(candidate.toggle, 1e-9, 3)} | {_value(candidate.power, 1e6, 3)} "
            f"| {_value(candidate.merit, 1e-12, 1)} | {_value(share, 100, 1)} "
            f"| {corner_name(key) if key else '-'} | {_value(candidate.charge[0], 100, 1)} "
            f"| {_value(candidate.charge_move[0], 100, 2)} | {_value(candidate.hold[0], 100, 2)} "
            f"| {_admitted(candidate)} |")


def swept_row(candidate):
    return (f"| {candidate.point.keeper} | {candidate.point.set_n:.2f} | {candidate.point.reset_p:.2f} "
            f"| {_value(candidate.fight(0)[0], 100, 1)} | {_value(candidate.fight(1)[0], 100, 1)} "
            f"| {_value(candidate.charge[0], 100, 1)} | {_value(candidate.charge_move[0], 100, 2)} "
            f"| {_value(candidate.hold[0], 100, 2)} | {_value(candidate.merit, 1e-12, 1)} | {_admitted(candidate)} |")


def keeper_reason(pick, candidates):
    # which keeper the gate got and why, from the plain candidates that fit one finger a device
    plain = [candidate for candidate in candidates if candidate.point.keeper == "plain" and drawable(candidate.point)]
    admitted = sum(candidate.admitted for candidate in plain)
    if pick is not None and pick.point.keeper == "plain":
        return (f"Keeper: plain, since {admitted} of the {len(plain)} plain candidates that fit one finger a "
                f"device are admitted.")
    safe = safest(plain) if plain else None
    because = (f"none of the {len(plain)} plain candidates that fit one finger a device is admitted (the safest, "
               f"set_n {safe.point.set_n:.2f} um, reset_p {safe.point.reset_p:.2f} um, has a worst margin of "
               f"{_value(safe.worst[0], 100, 1)} % VDD at {corner_name(safe.worst[1])})" if safe and safe.margins
               else "no plain candidate that fits one finger a device was swept")
    if pick is not None and drawn(pick):
        return f"Keeper: gated, since {because}, so the gate was swept again with the gated keeper."
    if pick is not None:
        return (f"Keeper: gated, since {because}, so the gate was swept again with the gated keeper. The chosen "
                f"gated point is set_n {pick.point.set_n:.2f} um, reset_p {pick.point.reset_p:.2f} um (merit "
                f"{_value(pick.merit, 1e-12, 1)} GHz/mW, worst margin {_value(pick.worst[0], 100, 1)} %, charge "
                f"margin {_value(pick.charge[0], 100, 1)} %, hold move {_value(pick.hold[0], 100, 2)} % of VDD). "
                f"The library does not draw a gated keeper yet, since the build's search routes no gated cell, so "
                f"`specs/sizes.toml` holds the safest plain candidate below, the gate is a listed miss, and "
                f"`make probe` builds the gated point from `specs/sizes.probe.toml`.")
    return (f"No candidate of either keeper that fits one finger a device is admitted: {because}. "
            f"`specs/sizes.toml` holds the safest candidate of either keeper, and the gate is a listed miss.")


def report(results, chosen, comparison, runs, cpu, wall, cells=CELLS):
    lines = [
        "# Sizer sweep",
        "",
        "Generated by `fithel/size.py` with `specs/sizes.toml`: `make size` writes all but the line against the "
        "tt Liberty under Cross-checks, which `python -m fithel.size liberty` writes; do not edit.",
        "",
        f"Each threshold gate with a hold state is simulated on its schematic with the kit's models for every "
        f"set-stack width in {', '.join(f'{value:.2f}' for value in SET_WIDTHS)} um and every reset-stack width "
        f"in {', '.join(f'{value:.2f}' for value in RESET_WIDTHS)} um a device. The output inverter is at "
        f"sg13g2_inv_1's sizes ({FIXED['out_n']:.2f}/{FIXED['out_p']:.2f} um) and the keeper at "
        f"{FIXED['keep_n']:.2f}/{FIXED['keep_p']:.2f} um, all {FIXED['length']:.2f} um long. TH22RX1's foot NMOS "
        f"takes the set width and its PMOS on rn the reset width. A plain keeper's NMOS has its source on VSS; a "
        f"gated keeper's reaches VSS through one NMOS of {spec.LEAST_WIDTH:.2f} um a data input, in parallel, so "
        f"that it lets go of the inner node when every input is 0.",
        "",
        f"Every gate is swept with the plain keeper. Where no plain candidate that fits one finger of its "
        f"diffusion band ({_band('n')} um NMOS, {_band('p')} um PMOS) is admitted, the gate is swept again with the "
        f"gated keeper, since the build's search routes no cell with a wider stack. The chosen point is the "
        f"admitted one of the highest merit that fits one finger a device, with the plain keeper where there is "
        f"one and with the gated keeper otherwise. The library draws only the keepers in "
        f"{', '.join(DRAWN_KEEPERS)}, since the build's search routes no gated cell yet; where the chosen point "
        f"has another keeper, `specs/sizes.toml` holds the safest candidate that is drawn and "
        f"`specs/sizes.probe.toml` the chosen point, which `make probe` builds.",
        "",
        f"A candidate is admitted when, at each of {', '.join(PROCESSES)}, {' and '.join(f'{v:.2f}' for v in SUPPLIES)} V "
        f"and {' and '.join(f'{t:g}' for t in TEMPERATURES)} C, the inner node of each stack on against the keeper, with "
        f"Q held at its old level, lies at least {MARGIN * 100:.0f} % of VDD past the output inverter's threshold; "
        f"the worst margin is the least of both fights over the corners. A gated keeper does not fight the reset "
        f"stack, so its reset margin is that of the inner node pulled up unopposed. A plain candidate is judged by "
        f"the fights alone. A gated candidate must also pass two benches:",
        "",
        "| bench | corners | event | limit |",
        "|---|---|---|---|",
        f"| `bench/size/GATE.charge.sp` | the {len(PROCESSES) * len(SUPPLIES) * len(TEMPERATURES)} above | from "
        f"NULL, with the reset stack's inner nodes at VDD, the data inputs walk so that Q is set to 1, then the "
        f"first data input, whose reset PMOS touches the inner node, falls while the last stays at 1 | over "
        f"{EVENT_STEP * 1e9:g} ns from the start of that fall, the inner node stays {MARGIN * 100:.0f} % of VDD "
        f"below the threshold (charge margin) and Q within {RAIL_BAND * 100:.0f} % of VDD (charge Q move) |",
        f"| `bench/size/GATE.hold.sp` | {HOLD_CORNER.describe()} | every hold state, Q = 1 and Q = 0, set "
        f"through the inputs | Q moves less than {HOLD_LIMIT * 100:.0f} % of VDD from its rail over "
        f"{HOLD_TIME * 1e6:g} us (hold move) |",
        "",
        f"The toggle rate is the highest at which Q comes within {RAIL_BAND * 100:.0f} % of its rails in every half "
        f"period of {CYCLES} cycles, all data inputs together, found by {BISECTIONS} bisections between "
        f"{REFERENCE / 1e6:.0f} MHz and {HIGHEST / 1e9:.2f} GHz. Power is the supply's average over cycles 2 to "
        f"{CYCLES} at {REFERENCE / 1e6:.0f} MHz. Both are at tt, {TYPICAL_SUPPLY:.2f} V, {TYPICAL_TEMPERATURE:g} C, "
        f"with inputs of {SLEW * 1e12:.1f} ps slew and a {LOAD * 1e15:.1f} fF load. The merit is the toggle rate "
        f"over the power.",
        "",
        "| gate | keeper | set_n (um) | reset_p (um) | toggle (GHz) | power (uW) | merit (GHz/mW) "
        "| worst margin (% VDD) | charge margin (% VDD) | hold move (% VDD) | admitted "
        "| provisional set_n, reset_p (um) | provisional merit (GHz/mW) | provisional worst margin (% VDD) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for name, candidates in results.items():
        pick = written(chosen[name], candidates)
        old = next((c for c in candidates if name in PROVISIONAL and c.point == Point(*PROVISIONAL[name])), None)
        before = ("| - | - | - |" if old is None else
                  f"| {old.point.set_n:.2f}, {old.point.reset_p:.2f} | {_value(old.merit, 1e-12, 1)} "
                  f"| {_value(old.worst[0], 100, 1)} |")
        lines.append(f"| {name} | {pick.point.keeper} | {pick.point.set_n:.2f} | {pick.point.reset_p:.2f} "
                     f"| {_value(pick.toggle, 1e-9, 3)} | {_value(pick.power, 1e6, 3)} "
                     f"| {_value(pick.merit, 1e-12, 1)} | {_value(pick.worst[0], 100, 1)} "
                     f"| {_value(pick.charge[0], 100, 1)} | {_value(pick.hold[0], 100, 2)} "
                     f"| {'yes' if drawn(chosen[name]) else 'no'} {before}")
    gated = [candidate for candidates in results.values() for candidate in candidates
             if candidate.point.keeper == "gated"]
    lines += ["", f"The sweep made {runs} ngspice runs in {cpu / 60:.1f} CPU-minutes ({wall:.0f} s wall), of which "
                  f"the gated candidates took {sum(c.runs for c in gated)} runs and "
                  f"{sum(c.cpu for c in gated) / 60:.1f} CPU-minutes. The provisional widths are judged with the "
                  f"plain keeper. `make size-check` reruns the chosen point and its neighbours, with the chosen "
                  f"keeper only.",
              "",
              "Each gate's section ends with every candidate swept, each margin at its worst corner. The charge and "
              "hold columns are empty for the plain keeper, whose candidates do not run those benches."]
    for name, candidates in results.items():
        pick = chosen[name]
        lines += ["", f"## {name}", "", keeper_reason(pick, candidates), ""]
        for keeper in spec.KEEPERS:
            wide = best([candidate for candidate in candidates if candidate.point.keeper == keeper])
            if wide is not None and not fits(wide.point):
                lines += [f"With the {keeper} keeper, the best admitted point on the whole grid is set_n "
                          f"{wide.point.set_n:.2f} um, reset_p {wide.point.reset_p:.2f} um (merit "
                          f"{_value(wide.merit, 1e-12, 1)} GHz/mW, worst margin {_value(wide.worst[0], 100, 1)} % "
                          f"VDD), whose reset stack is wider than the PMOS band.", ""]
        pick = written(pick, candidates)
        if pick.point.keeper == "gated":
            lines += [f"The charge-sharing walk is {walk(charge_events(spec.cell(name, path=cells)))}.", ""]
        lines += [ROW_HEAD, "|---" * ROW_HEAD.count(" | ") + "|---|", row(pick, "chosen")]
        lines += [row(other, "neighbour") for other in _neighbours(pick, candidates)]
        if pick.charges:
            lines += ["", "| corner | reset margin (mV) | set margin (mV) | charge margin (mV) | charge Q move (mV) |",
                      "|---|---|---|---|---|"]
        else:
            lines += ["", "| corner | reset margin (mV) | set margin (mV) |", "|---|---|---|"]
        for key, (reset, set_, _) in sorted(pick.margins.items()):
            charge = ""
            if key in pick.charges:
                charge = f" {pick.charges[key][0] * 1e3:.0f} | {pick.charges[key][1] * 1e3:.1f} |"
            lines.append(f"| {corner_name(key)} | {reset * 1e3:.0f} | {set_ * 1e3:.0f} |{charge}")
        if pick.holds:
            lines += ["", f"| data inputs at 1 | Q | hold move at {HOLD_CORNER.name} (mV) |", "|---|---|---|"]
            lines += [f"| {' '.join(high)} | {q} | {move * 1e3:.2f} |" for (high, q), (move, _) in pick.holds.items()]
        lines += ["", SWEPT_HEAD, "|---" * SWEPT_HEAD.count(" | ") + "|---|"]
        order = sorted(candidates, key=lambda c: (spec.KEEPERS.index(c.point.keeper), c.point.set_n, c.point.reset_p))
        lines += [swept_row(candidate) for candidate in order]
    lines += comparison
    return "\n".join(lines) + "\n"


def _neighbours(pick, candidates):
    wanted = pick.point.neighbours()
    return [candidate for candidate in candidates if candidate.point in wanted]


def _toml(value):
    return f'"{value}"' if isinstance(value, str) else f"{value:.2f}"


def _table(name, sizes):
    return [f"[{name}]", *(f"{key} = {_toml(value)}" for key, value in sizes.items()), ""]


def probe_text(chosen, cells=CELLS):
    lines = ["# generated by fithel/size.py (make size): the chosen points whose keeper the library does not draw",
             "# yet, which make probe builds; widths in um", ""]
    for name, cell in spec.load(cells).items():
        pick = chosen.get(name)
        if pick is not None and not drawn(pick):
            lines += _table(name, pick.point.sizes(cell))
    return "\n".join(lines)


def sizes_text(chosen, results, cells=CELLS):
    lines = ["# generated by fithel/size.py (make size) from the sweep in specs/sizes.report.md; widths in um",
             ""]
    for name, cell in spec.load(cells).items():
        if cell.function in ("tap", "fill"):
            continue
        if name in STATIC:
            table = STATIC[name]
        else:
            table = written(chosen.get(name), results[name]).point.sizes(cell)
        lines += _table(name, table)
    return "\n".join(lines)


KIT = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell"
COMPARED = (("TH12X1", "sg13g2_or2_1"), ("TH13X1", "sg13g2_or3_1"))


def kit_subcircuits(names, root=None):
    # the kit's schematic netlist, without layout parameters, as the project's cells are compared
    root = Path(root or os.path.expandvars(KIT))
    path = root / "cdl" / "sg13g2_stdcell.cdl"
    try:
        text = path.read_text()
    except OSError as error:
        raise SizeError(f"{path}: cannot read: {error.strerror}") from None
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].upper() == ".SUBCKT":
            current = words[1] if words[1] in names else None
            if current:
                found[current] = [f".subckt {' '.join(words[1:])}"]
        elif current and words[0].upper() == ".ENDS":
            found[current].append(".ends")
            current = None
        elif current and words[0].upper().startswith("M"):
            kept = [word for word in words if word.lower() not in ("m=1",)]
            found[current].append("X" + " ".join(kept))
        elif current:
            raise SizeError(f"{path}: {current}: unparsed line {line.strip()!r}")
    missing = [name for name in names if name not in found or found[name][-1] != ".ends"]
    if missing:
        raise SizeError(f"{path}: no subcircuit {missing[0]}")
    return {name: "\n".join(lines) + "\n" for name, lines in found.items()}


def kit_area(name, root=None):
    root = Path(root or os.path.expandvars(KIT))
    return lef_area(root / "lef" / "sg13g2_stdcell.lef", name)


def lef_area(path, name):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SizeError(f"{path}: cannot read: {error.strerror}") from None
    macro = re.search(rf"^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$", text, re.DOTALL | re.MULTILINE)
    match = macro and re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", macro.group(1))
    if not match:
        raise SizeError(f"{path}: no SIZE for {name}")
    return float(match.group(1)) * float(match.group(2))


C_ELEMENT = """.subckt kit_c_element A B Q VDD VSS
xboth both A B VDD VSS sg13g2_nand2_1
xeither held A B Q VDD VSS sg13g2_o21ai_1
xout Q both held VDD VSS sg13g2_nand2_1
.ends
"""


def compare_deck(name, ports, hold, netlist):
    # A switches last in each cycle: the other inputs rise before it and, in a gate that holds, fall before it
    period = 1 / REFERENCE
    supply = TYPICAL_SUPPLY
    lines = [f"* {name}: A to Q",
             _library("tt"),
             f".temp {TYPICAL_TEMPERATURE:g}",
             netlist,
             f"vdd vdd 0 {supply:.3f}",
             f"va a 0 pulse(0 {supply:.3f} {period / 4:.6e} {RAMP:.4e} {RAMP:.4e} {period / 2 - RAMP:.6e} {period:.6e})"]
    if hold:
        lines.append(f"vother other 0 pulse(0 {supply:.3f} 0 {RAMP:.4e} {RAMP:.4e} {period / 2 - RAMP:.6e} {period:.6e})")
    nodes = {"VDD": "vdd", "VSS": "0"}
    inputs = [port for port in ports if port not in ("VDD", "VSS", "Q", "X", "Y")]
    for port in inputs:
        nodes[port] = "a" if port == inputs[0] else ("other" if hold else "0")
    for port in ports:
        nodes.setdefault(port, "q")
    lines += [f"xcell {' '.join(nodes[port] for port in ports)} {name}",
              f"cload q 0 {LOAD:.4e}",
              ".control",
              f"tran {period / 2000:.4e} {CYCLES * period:.6e} 0 {period / 1000:.4e}",
              f"meas tran rise trig v(a) val={supply / 2:.3f} rise=2 targ v(q) val={supply / 2:.3f} rise=2",
              f"meas tran fall trig v(a) val={supply / 2:.3f} fall=2 targ v(q) val={supply / 2:.3f} fall=2",
              f"meas tran charge integ i(vdd) from={period:.6e} to={CYCLES * period:.6e}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def compare_one(label, name, ports, hold, netlist, area, folder):
    try:
        measures = read_measures(run(compare_deck(name, ports, hold, netlist), folder), ["rise", "fall", "charge"])
    except SizeError as error:
        raise SizeError(f"{label}: {error}") from None
    energy = -measures["charge"] * TYPICAL_SUPPLY / (CYCLES - 1)
    for key in ("rise", "fall"):
        if measures[key] <= 0:
            raise SizeError(f"{label}: {key} delay {measures[key]:.3e} s is not positive")
    if energy <= 0:
        raise SizeError(f"{label}: energy {energy:.3e} J is not positive")
    area_text = area if isinstance(area, str) else f"{area:.2f}"
    return f"| {label} | {measures['rise'] * 1e12:.1f} | {measures['fall'] * 1e12:.1f} | {energy * 1e15:.1f} | {area_text} |"


def comparison(chosen, folder, cells=CELLS):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    library = spec.load(cells)
    kit = kit_subcircuits(["sg13g2_or2_1", "sg13g2_or3_1", "sg13g2_nand2_1", "sg13g2_o21ai_1"])
    rows = []

    def ours(name, sizes):
        cell = library[name]
        lef = ROOT / "cells" / name / f"{name}.lef"
        area = lef_area(lef, name) if lef.exists() else "not built"
        return cell, schematic.spice(cell, sizes), area

    head = ["| cell | A to Q rise (ps) | A to Q fall (ps) | energy a cycle (fJ) | area (um2) |", "|---|---|---|---|---|"]
    rows += ["", "## Against the kit", "",
             f"The same bench drives each cell at tt, {TYPICAL_SUPPLY:.2f} V, {TYPICAL_TEMPERATURE:g} C with "
             f"{SLEW * 1e12:.1f} ps inputs, a {LOAD * 1e15:.1f} fF load and a DATA and NULL cycle at "
             f"{REFERENCE / 1e6:.0f} MHz, on the schematics of both. A switches last; the other inputs "
             f"are held at 0 in the OR gates and lead A in the gates that hold. Energy is the supply's over one "
             f"cycle. The areas are those of the LEF views. TH22X1 has none here, since the sweep runs before the "
             f"cells are built with its widths; the README's cell table gives it.", ""]
    rows += head
    cell = library["TH22X1"]
    netlist = schematic.spice(cell, chosen["TH22X1"].point.sizes(cell))
    rows.append(compare_one("TH22X1, sized", "TH22X1", schematic.ports(cell), True, netlist, "-", folder))
    netlist = schematic.spice(cell, Point(*PROVISIONAL["TH22X1"]).sizes(cell))
    rows.append(compare_one("TH22X1, provisional", "TH22X1", schematic.ports(cell), True, netlist, "-", folder))
    netlist = kit["sg13g2_nand2_1"] + kit["sg13g2_o21ai_1"] + C_ELEMENT
    area = 2 * kit_area("sg13g2_nand2_1") + kit_area("sg13g2_o21ai_1")
    rows.append(compare_one("nand2_1, o21ai_1, nand2_1", "kit_c_element", ["A", "B", "Q", "VDD", "VSS"], True,
                            netlist, area, folder))
    for name, other in COMPARED:
        cell, netlist, area = ours(name, STATIC[name])
        rows.append(compare_one(name, name, schematic.ports(cell), False, netlist, area, folder))
        ports = kit[other].splitlines()[0].split()[2:]
        rows.append(compare_one(other, other, ports, False, kit[other], kit_area(other), folder))
    return rows


def toggle_cross(candidate):
    # the toggle rate against 1 / (2 x the slower completion delay)
    error = candidate.toggle / candidate.predicted - 1
    verdict = abs(error) <= CROSS_BAND
    return verdict, (f"cross-check {candidate.gate}: toggle {candidate.toggle / 1e9:.3f} GHz against "
                     f"1 / (2 x {max(candidate.rise, candidate.fall) * 1e12:.1f} ps) = "
                     f"{candidate.predicted / 1e9:.3f} GHz, {100 * error:+.1f} %, band {100 * CROSS_BAND:.0f} %: "
                     f"{'pass' if verdict else 'fail'}")


def power_cross(candidate, heavy):
    # the power added by a second load of LOAD against its C V^2 f; the heavier load also lengthens
    # the keeper fight, so the step lies somewhat above C V^2 f
    expected = LOAD * TYPICAL_SUPPLY ** 2 * REFERENCE
    step = heavy - candidate.power
    error = step / expected - 1
    verdict = abs(error) <= CROSS_BAND
    return verdict, (f"cross-check {candidate.gate}: {LOAD * 1e15:.1f} fF more load adds {step * 1e6:.3f} uW "
                     f"against C V^2 f = {expected * 1e6:.3f} uW, {100 * error:+.1f} %, "
                     f"band {100 * CROSS_BAND:.0f} %: {'pass' if verdict else 'fail'}")


def liberty_stage(tables):
    # the time from an input's start to Q within 10 % of its rail, from the Liberty at the sizer's slew
    # and load: half the input's full ramp, the delay at 50 %, and Q's linear edge from 50 to 90 %,
    # which is 0.4 / 0.6 of its 20 to 80 % slew; the slowest input and edge count
    slew_index, load_index = liberty.SLEWS.index(SLEW), liberty.LOADS.index(LOAD)
    stages = []
    for pin, table in tables.items():
        for delay, transition in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
            if delay not in table or transition not in table:
                raise SizeError(f"Liberty: {pin}: no {delay if delay not in table else transition}")
            stages.append((SLEW / 0.6 / 2 + table[delay].values[slew_index][load_index]
                           + 0.4 / 0.6 * table[transition].values[slew_index][load_index], pin, delay))
    if not stages:
        raise SizeError("Liberty: no arc")
    return max(stages)


def liberty_cross(candidate, path):
    # the sizer's toggle rate, on the schematic, against 1 / (2 x stage delay) of the extracted cell's
    # Liberty (figure toggle)
    if candidate.toggle is None:
        return False, f"cross-check {candidate.gate}: no toggle rate to compare with the Liberty"
    try:
        tables = liberty.read(path)[candidate.gate]
    except liberty.LibertyError as error:
        return False, f"cross-check {candidate.gate}: cannot read the Liberty: {error}"
    except KeyError:
        return False, f"cross-check {candidate.gate}: {path} has no cell {candidate.gate}"
    if len(tables) != 1:
        return False, f"cross-check {candidate.gate}: {len(tables)} outputs in {path}"
    try:
        stage, pin, edge = liberty_stage(next(iter(tables.values())))
    except SizeError as error:
        return False, f"cross-check {candidate.gate}: {path}: {error}"
    predicted = 1 / (2 * stage)
    error = candidate.toggle / predicted - 1
    verdict = abs(error) <= CROSS_BAND
    return verdict, (f"cross-check {candidate.gate}: toggle {candidate.toggle / 1e9:.3f} GHz against "
                     f"1 / (2 x {stage * 1e12:.1f} ps) = {predicted / 1e9:.3f} GHz from {pin} {edge} of the tt "
                     f"Liberty, {100 * error:+.1f} %, band {100 * CROSS_BAND:.0f} %: "
                     f"{'pass' if verdict else 'fail'}")


def cross_checks(cell, candidate, folder):
    # on the schematic alone, since the Liberty is characterised from the sizes that the sweep chooses
    if candidate.toggle is None or candidate.predicted is None:
        return False, [f"cross-check {candidate.gate}: no toggle rate or delays to cross-check"]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cell.spice").write_text(schematic.spice(cell, candidate.point.sizes(cell)))
    try:
        heavy = read_measures(run(toggle_deck(cell, REFERENCE, 2 * LOAD), folder), ["charge"])
    except SizeError as error:
        raise SizeError(f"cross-check {candidate.gate}: {error}") from None
    power = -heavy["charge"] * TYPICAL_SUPPLY / ((CYCLES - 1) / REFERENCE)
    results = [toggle_cross(candidate), power_cross(candidate, power)]
    return all(verdict for verdict, _ in results), [line for _, line in results]


def library_path(build):
    return Path(build) / "lib" / f"{TYPICAL_LIBRARY}.lib"


CROSS_HEAD = "## Cross-checks"
LIBERTY_LINE = re.compile(rf"^- cross-check {CROSS_GATE}: toggle (?P<toggle>[0-9.]+) GHz against "
                          r"1 / \(2 x [0-9.]+ ps\) = (?P<rate>[0-9.]+) GHz from \w+ cell_(rise|fall) of the tt "
                          r"Liberty, [-+0-9.]+ %, band (?P<band>[0-9]+) %: (?P<verdict>pass|fail)$")


def cross_section(lines):
    return ["", CROSS_HEAD, "",
            f"Each line below is at {CROSS_GATE}'s chosen point. The sweep writes those on the schematic. The line "
            f"against the tt Liberty comes after characterisation, since that Liberty is made from the sizes that "
            f"the sweep chooses: `python -m fithel.size liberty` writes it from the toggle rate of {CROSS_GATE}'s "
            f"chosen row and `build/lib/{TYPICAL_LIBRARY}.lib`. `make size-check` recomputes it from its rerun and "
            f"the Liberty of its own build, and fails where either rate differs from this line's by more than "
            f"{FREQUENCY_TOLERANCE * 100:g} % or the band or verdict differs.",
            ""] + [f"- {line}" for line in lines]


def liberty_line(lines, path):
    # the index and match of the report's one line against the tt Liberty, or None where it has none
    found = [index for index, line in enumerate(lines) if line.startswith("- cross-check") and "Liberty" in line]
    if len(found) > 1:
        raise SizeError(f"{path}: {len(found)} lines against the tt Liberty")
    if not found:
        return None, None
    match = LIBERTY_LINE.match(lines[found[0]])
    if not match:
        raise SizeError(f"{path}:{found[0] + 1}: unparsed line {lines[found[0]]!r}")
    return found[0], match


def liberty_check(candidate, report_path, library):
    # the Liberty cross-check of the rerun, against the line that the report holds
    verdict, line = liberty_cross(candidate, library)
    rerun = LIBERTY_LINE.match(f"- {line}")
    if rerun is None:
        return False, [line]
    try:
        text = Path(report_path).read_text()
    except OSError as error:
        return False, [line, f"cross-check {CROSS_GATE}: {report_path}: cannot read: {error.strerror}"]
    try:
        _, committed = liberty_line(text.splitlines(), report_path)
    except SizeError as error:
        return False, [line, f"cross-check {CROSS_GATE}: {error}"]
    if committed is None:
        return False, [line, f"cross-check {CROSS_GATE}: {report_path} has no line against the tt Liberty"]
    problems = [f"{name} {float(rerun[key]):.3f} GHz, the report says {committed[key]}"
                for key, name in (("toggle", "toggle"), ("rate", "Liberty rate"))
                if not _close(float(rerun[key]), float(committed[key]), FREQUENCY_TOLERANCE)]
    problems += [f"{name} {rerun[key]}, the report says {committed[key]}"
                 for key, name in (("band", "band"), ("verdict", "verdict")) if rerun[key] != committed[key]]
    return verdict and not problems, [line] + [f"  {problem}" for problem in problems]


def record_liberty(report_path, library):
    # write the report's line against the tt Liberty from the toggle rate of the chosen row
    reported = read_report(report_path)
    if CROSS_GATE not in reported:
        raise SizeError(f"{report_path}: no candidate table for {CROSS_GATE}")
    row = next(row for row in reported[CROSS_GATE] if row.role == "chosen")
    verdict, line = liberty_cross(Candidate(CROSS_GATE, row.point, toggle=row.toggle), library)
    if not LIBERTY_LINE.match(f"- {line}"):
        raise SizeError(line)
    lines = Path(report_path).read_text().splitlines()
    index, _ = liberty_line(lines, report_path)
    if index is None:
        if CROSS_HEAD not in lines:
            raise SizeError(f"{report_path}: no {CROSS_HEAD!r} section")
        head = lines.index(CROSS_HEAD)
        end = next((number for number in range(head + 1, len(lines)) if lines[number].startswith("## ")),
                   len(lines))
        while not lines[end - 1].strip():
            end -= 1
        lines.insert(end, f"- {line}")
    else:
        lines[index] = f"- {line}"
    Path(report_path).write_text("\n".join(lines) + "\n")
    return verdict, line


REPORTED = re.compile(r"^\| ([0-9.]+) \| ([0-9.]+) \| (\w+) \| (chosen|neighbour) \| ([-0-9.]+) \| ([-0-9.]+) "
                      r"\| ([-0-9.]+) \| ([-0-9.]+) \| ([^|]+) \| ([-0-9.]+) \| ([-0-9.]+) \| ([-0-9.]+) "
                      r"\| (yes|no[^|]*) \|$")


@dataclass
class Reported:
    point: Point
    role: str
    toggle: float | None
    power: float | None
    share: float | None
    admitted: bool
    charge: float | None = None
    charge_move: float | None = None
    hold: float | None = None


def _number(text, scale):
    if text == "-":
        return None
    try:
        return float(text) / scale
    except ValueError:
        raise SizeError(f"{text!r} is no number") from None


def read_report(path=REPORT):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SizeError(f"{path}: cannot read: {error.strerror}") from None
    found, gate, table = {}, None, False
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("## "):
            gate = line[3:].strip()
            table = False
            continue
        if line == ROW_HEAD:
            if gate is None or gate in found:
                raise SizeError(f"{path}:{number}: a candidate table outside a gate's section, or a second one")
            found[gate] = []
            table = True
            continue
        if table and line.startswith("|---"):
            continue
        if table and line.strip():
            match = REPORTED.match(line)
            if not match:
                raise SizeError(f"{path}:{number}: unparsed row {line!r}")
            set_n, reset_p, keeper, role, toggle, power, _, share, _, charge, move, hold, admitted = match.groups()
            point = Point(float(set_n), float(reset_p), keeper)
            if point.set_n not in SET_WIDTHS or point.reset_p not in RESET_WIDTHS:
                raise SizeError(f"{path}:{number}: {set_n}, {reset_p} is not on the grid")
            if keeper not in spec.KEEPERS:
                raise SizeError(f"{path}:{number}: keeper {keeper!r} is not one of {', '.join(spec.KEEPERS)}")
            try:
                found[gate].append(Reported(point, role, _number(toggle, 1e-9), _number(power, 1e6),
                                            _number(share, 100), admitted == "yes", _number(charge, 100),
                                            _number(move, 100), _number(hold, 100)))
            except SizeError as error:
                raise SizeError(f"{path}:{number}: {error}") from None
            continue
        table = False
    for gate, rows in found.items():
        if [row.role for row in rows].count("chosen") != 1:
            raise SizeError(f"{path}: {gate}: {len(rows)} rows, not one chosen point")
        _complete(path, gate, rows)
    return found


def _label(point):
    keeper = ", gated keeper" if point.keeper == "gated" else ""
    return f"set_n {point.set_n:.2f}, reset_p {point.reset_p:.2f}{keeper}"


def _complete(path, gate, rows):
    # the check reruns only the rows listed, so the chosen point must come with each of its neighbours once
    chosen = next(row.point for row in rows if row.role == "chosen")
    wanted = [chosen, *chosen.neighbours()]
    listed = [row.point for row in rows]
    for point in listed:
        if point not in wanted:
            raise SizeError(f"{path}: {gate}: {_label(point)} is no neighbour of {_label(chosen)}")
        if listed.count(point) > 1:
            raise SizeError(f"{path}: {gate}: {_label(point)} is listed twice")
    for point in wanted:
        if point not in listed:
            raise SizeError(f"{path}: {gate}: {_label(chosen)} lacks its neighbour {_label(point)}")


def _close(a, b, tolerance):
    if a is None or b is None:
        return a is None and b is None
    return abs(a - b) <= tolerance * abs(b)


def compare_report(reported, rerun):
    # the rerun of each reported row against the row, and the chosen point against its rerun neighbours
    problems = []
    for row in reported:
        if row.point not in rerun:
            raise SizeError(f"{_label(row.point)} was not rerun")
        candidate = rerun[row.point]
        label = _label(row.point)
        share = candidate.worst[0]
        if candidate.admitted != row.admitted:
            problems.append(f"{label}: admitted {'yes' if candidate.admitted else 'no'}, the report says "
                            f"{'yes' if row.admitted else 'no'}")
        if not _close(candidate.toggle, row.toggle, FREQUENCY_TOLERANCE):
            problems.append(f"{label}: toggle {_value(candidate.toggle, 1e-9, 3)} GHz, the report says "
                            f"{_value(row.toggle, 1e-9, 3)}")
        if not _close(candidate.power, row.power, POWER_TOLERANCE):
            problems.append(f"{label}: power {_value(candidate.power, 1e6, 3)} uW, the report says "
                            f"{_value(row.power, 1e6, 3)}")
        if row.share is None or share is None or abs(share - row.share) > MARGIN_TOLERANCE:
            problems.append(f"{label}: worst margin {_value(share, 100, 1)} % VDD, the report says "
                            f"{_value(row.share, 100, 1)}")
        # a plain keeper has none of these, in the report and in the rerun
        for name, value, old in (("charge margin", candidate.charge[0], row.charge),
                                 ("charge Q move", candidate.charge_move[0], row.charge_move),
                                 ("hold move", candidate.hold[0], row.hold)):
            if (value is None) != (old is None) or (value is not None and abs(value - old) > MARGIN_TOLERANCE):
                problems.append(f"{label}: {name} {_value(value, 100, 2)} % VDD, the report says "
                                f"{_value(old, 100, 2)}")
    chosen = next(row.point for row in reported if row.role == "chosen")
    pick = written(select(list(rerun.values())), list(rerun.values()))
    if pick is None or pick.point != chosen:
        problems.append(f"the rerun picks {'nothing' if pick is None else _label(pick.point)}, the report "
                        f"{_label(chosen)}")
    return problems


def holds_chosen(cell, point, path=SIZES):
    # the keeper and every size of the point, against the table written for the cell
    def rounded(sizes):
        return {key: value if isinstance(value, str) else round(value, 3) for key, value in sizes.items()}
    return rounded(point.sizes(cell)) == rounded(spec.sizes(cell.name, path=path))


def check(jobs, build, cells=CELLS, report_path=REPORT, sizes_path=SIZES):
    reported = read_report(report_path)
    library = {cell.name: cell for cell in gates(cells)}
    missing = sorted(set(library) - set(reported))
    if missing:
        raise SizeError(f"{report_path}: no candidate table for {missing[0]}")
    work = [(name, row.point) for name in library for row in reported[name]]
    start = time.time()
    results = sweep(work, jobs, build, cells)
    rerun = {}
    for (name, point), candidate in zip(work, results):
        rerun.setdefault(name, {})[point] = candidate
    lines, passed = [], True
    for name, cell in library.items():
        problems = compare_report(reported[name], rerun[name])
        chosen = next(row.point for row in reported[name] if row.role == "chosen")
        if not holds_chosen(cell, chosen, sizes_path):
            problems.append(f"{sizes_path} does not hold the chosen keeper and widths")
        passed &= not problems
        lines.append(f"{name}: {len(reported[name])} points rerun: {'pass' if not problems else 'fail'}")
        lines += [f"  {problem}" for problem in problems]
    cell = library[CROSS_GATE]
    chosen = next(row.point for row in reported[CROSS_GATE] if row.role == "chosen")
    ok, cross = cross_checks(cell, rerun[CROSS_GATE][chosen], Path(build) / "size" / "cross")
    recorded, against = liberty_check(rerun[CROSS_GATE][chosen], report_path, library_path(build))
    passed &= ok and recorded
    lines += cross + against
    cpu = sum(candidate.cpu for group in rerun.values() for candidate in group.values())
    runs = sum(candidate.runs for group in rerun.values() for candidate in group.values())
    lines.append(f"size check: {runs} runs, {cpu / 60:.1f} core-minutes against 6, {time.time() - start:.0f} s wall")
    return passed, lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fithel.size")
    parser.add_argument("action", choices=("sweep", "check", "liberty", "benches"))
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--build", default=str(ROOT / "build"))
    args = parser.parse_args(argv)
    build = Path(args.build)
    try:
        if args.action == "benches":
            for path in write_benches():
                print(path.relative_to(ROOT))
            return 0
        if args.action == "liberty":
            verdict, line = record_liberty(REPORT, library_path(build))
            print(line)
            print(f"wrote the line into {REPORT}")
            return 0 if verdict else 1
        if args.action == "check":
            verdicts = build / "verdicts"
            verdicts.mkdir(parents=True, exist_ok=True)
            path = verdicts / "size.txt"
            path.unlink(missing_ok=True)
            try:
                passed, lines = check(args.jobs, build)
            except (SizeError, SpiceError, spec.SpecError) as error:
                passed, lines = False, [f"cannot run: {error}"]
            path.write_text("\n".join(["pass" if passed else "fail", *lines]) + "\n")
            print("\n".join(lines))
            print(f"size: {'pass' if passed else 'fail'}")
            return 0 if passed else 1
        write_benches()
        start = time.time()
        library = gates()
        work = [(cell.name, point) for cell in library for point in grid()]
        found = sweep(work, args.jobs, build)
        results = {cell.name: [c for c in found if c.gate == cell.name] for cell in library}
        # the gated keeper only for the gates that no plain candidate of one finger a device serves
        work = [(name, point) for name, candidates in results.items() if choose(candidates) is None
                for point in grid("gated")]
        if work:
            found += sweep(work, args.jobs, build)
            results = {cell.name: [c for c in found if c.gate == cell.name] for cell in library}
        chosen = {name: select(candidates) for name, candidates in results.items()}
        wall = time.time() - start
        runs = sum(candidate.runs for candidate in found)
        cpu = sum(candidate.cpu for candidate in found)
        rows = comparison(chosen, build / "size" / "compare") if chosen.get("TH22X1") else []
        passed, cross = cross_checks(spec.cell(CROSS_GATE, path=CELLS), chosen[CROSS_GATE],
                                     build / "size" / "cross") if chosen.get(CROSS_GATE) else \
            (False, [f"cross-check: {CROSS_GATE} has no admitted point, so the cross-checks did not run"])
        rows += cross_section(cross)
        REPORT.write_text(report(results, chosen, rows, runs, cpu, wall))
        SIZES.write_text(sizes_text(chosen, results))
        PROBE_SIZES.write_text(probe_text(chosen))
        for name, pick in chosen.items():
            if pick is None:
                print(f"{name}: no candidate admitted, a listed miss")
            elif not drawn(pick):
                print(f"{name}: {pick.point.keeper} keeper, set_n {pick.point.set_n:.2f} um, "
                      f"reset_p {pick.point.reset_p:.2f} um, not drawn: a listed miss, built by make probe")
            else:
                print(f"{name}: {pick.point.keeper} keeper, set_n {pick.point.set_n:.2f} um, "
                      f"reset_p {pick.point.reset_p:.2f} um")
        print("\n".join(cross))
        print("the line against the tt Liberty is left for python -m fithel.size liberty, after make charz")
        print(f"size: {runs} runs, {cpu / 60:.1f} CPU-minutes, {wall:.0f} s wall")
        return 0 if passed else 1
    except (SizeError, SpiceError, spec.SpecError) as error:
        print(f"fithel: size: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
