import argparse
import os
import re
import sys
import time
from collections import deque
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from fithel import sequences, spec
from fithel.spice import CORNERS, MODELS, OutputError, SpiceError, measures, printed, run, sections
from fithel.usage import core_minutes
from fithel.views import liberty, verilog

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench" / "charz"
SUPPLIES = ("VDD", "VSS")
CORE_MINUTES_BUDGET = 20
LIBRARIES = {"tt": "fithel_tt_1p20V_25C", "ss": "fithel_ss_1p08V_125C"}

# the ramp of a straight input runs from 0 to 100 % in its 20 to 80 % slew over 0.6
SPAN_OF_SLEW = 0.6
# side inputs switch at the grid's fastest slew
FAST = 18.6e-12
LEAD = 0.5e-9
# time for Q to settle after its edge: 1 ns and 20 ps a femtofarad of load
SETTLE = 1e-9
SETTLE_PER_FARAD = 20e-12 / 1e-15
# a bench steps at most 5 ps, since Q switches fast even on a slow input ramp; 10 ps widened the slew at
# 640.8 ps and 1 fF by 1.5 %, and a step of a tenth of the ramp by a factor of 2
MAX_STEP = 5e-12
QUIET_LOAD = 1e-15
# the settled states' leakage comes from one operating point each, with Q and the inner node set to the
# state by .nodeset, since floating stack nodes take far longer than any transient to reach their level
INNER = "inner"
# Q must end each span within this share of VDD of its rail
SETTLED = 0.02
# the point at which pin capacitance is read, and at which the Verilog delays are read
POINT = (1, 1)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
POINT_LINE = re.compile(r"^point (\S+) (\S+)$")
STATE_LINE = re.compile(r"^state (\d+)$")


class CharzError(Exception):
    pass


@dataclass(frozen=True)
class State:
    values: tuple[int, ...]
    q: int

    def text(self, cell, skip=None):
        words = [f"{pin}={value}" for pin, value in zip(cell.inputs, self.values) if pin != skip]
        return " ".join(words + [f"{cell.outputs[0]}={self.q}"])

    def when(self, cell):
        terms = [pin if value else f"!{pin}" for pin, value in zip(cell.inputs, self.values)]
        output = cell.outputs[0]
        return "&".join(terms + [output if self.q else f"!{output}"])


@dataclass(frozen=True)
class Event:
    pin: str
    level: int
    measured: bool
    before: int
    after: int

    def span(self):
        return "ramp" if self.measured else "fast", "settle" if self.before != self.after else "lead"


@dataclass(frozen=True)
class Bench:
    cell: str
    name: str
    kind: str
    pin: str | None
    events: tuple[Event, ...]
    sides: tuple[str, ...]
    states: tuple[State, ...] = ()


def settled_states(cell):
    found = []
    for values in _vectors(cell):
        for q in (0, 1):
            state = State(values, q)
            if _next(cell, state.values, q) == q and state not in found:
                found.append(state)
    return found


def _vectors(cell):
    count = len(cell.inputs)
    return [tuple((number >> (count - 1 - index)) & 1 for index in range(count)) for number in range(2 ** count)]


def _next(cell, values, q):
    return cell.next_q(dict(zip(cell.inputs, values)), q)


def null(cell):
    values = (0,) * len(cell.inputs)
    return State(values, _next(cell, values, 0))


def path(cell, start, target):
    # the fewest single-input changes from start to target, each followed by Q as the model gives it
    seen = {start: None}
    queue = deque([start])
    while queue:
        state = queue.popleft()
        if state == target:
            break
        for index in range(len(cell.inputs)):
            values = list(state.values)
            values[index] = 1 - values[index]
            following = State(tuple(values), _next(cell, tuple(values), state.q))
            if following not in seen:
                seen[following] = (state, index)
                queue.append(following)
    if target not in seen:
        raise CharzError(f"{cell.name}: no path from {start.text(cell)} to {target.text(cell)}")
    steps = []
    state = target
    while seen[state] is not None:
        state, index = seen[state]
        steps.append(index)
    return steps[::-1]


def side_states(cell, pin, level):
    # settled states from which this edge of pin moves Q
    index = cell.inputs.index(pin)
    found = []
    for state in settled_states(cell):
        if state.values[index] == 1 - level:
            values = list(state.values)
            values[index] = level
            if _next(cell, tuple(values), state.q) != state.q:
                found.append(state)
    return found


def quiet_state(cell, pin):
    # the first settled state from which pin rises and falls back with Q held
    index = cell.inputs.index(pin)
    for state in settled_states(cell):
        values = list(state.values)
        values[index] = 1
        if state.values[index] == 0 and _next(cell, tuple(values), state.q) == state.q:
            return state
    return None


def _walk(cell, state, target, events):
    for index in path(cell, state, target):
        values = list(state.values)
        values[index] = 1 - values[index]
        following = State(tuple(values), _next(cell, tuple(values), state.q))
        events.append(Event(cell.inputs[index], values[index], False, state.q, following.q))
        state = following
    return state


def _toggle(cell, state, pin, level, events, measured):
    values = list(state.values)
    values[cell.inputs.index(pin)] = level
    following = State(tuple(values), _next(cell, tuple(values), state.q))
    events.append(Event(pin, level, measured, state.q, following.q))
    return following


def benches(cell):
    if cell.function not in verilog.LOGIC or len(cell.outputs) != 1:
        raise CharzError(f"{cell.name}: {cell.function} cells are not characterised")
    found = []
    for pin in cell.inputs:
        rises, falls = side_states(cell, pin, 1), side_states(cell, pin, 0)
        if not rises or not falls:
            raise CharzError(f"{cell.name}: {pin} moves {cell.outputs[0]} on one edge only")
        # each side state is swept once: a bench takes the next rising and the next falling side state,
        # and once one edge runs out of them, the benches after carry the other edge alone
        for number in range(max(len(rises), len(falls))):
            events, sides = [], [None, None]
            state = null(cell)
            for level, states in ((1, rises), (0, falls)):
                if number < len(states):
                    state = _walk(cell, state, states[number], events)
                    state = _toggle(cell, state, pin, level, events, True)
                    sides[1 - level] = states[number].text(cell, pin)
            found.append(Bench(cell.name, f"{cell.name}.{pin}.{number + 1}", "arc", pin, tuple(events),
                               tuple(sides)))
        quiet = quiet_state(cell, pin)
        if quiet is not None:
            # toggle twice and keep the second pair: the first leaves a floating stack node at another
            # level than it found it, so its energy is not that of a closed cycle
            events = []
            state = _walk(cell, null(cell), quiet, events)
            for _ in range(2):
                state = _toggle(cell, state, pin, 1, events, True)
                state = _toggle(cell, state, pin, 0, events, True)
            found.append(Bench(cell.name, f"{cell.name}.{pin}.quiet", "quiet", pin, tuple(events),
                               (quiet.text(cell, pin),) * 2))
    found.append(Bench(cell.name, f"{cell.name}.leakage", "leakage", None, (), (),
                       tuple(settled_states(cell))))
    return found


def _spice(value):
    return f"{value:.6g}"


def _slew_text(value):
    return f"{value * 1e12:g}p"


def _load_text(value):
    return f"{value * 1e15:g}f"


def leakage_deck(cell, bench):
    pins = [pin.lower() for pin in cell.inputs]
    output = cell.outputs[0].lower()
    lines = [f"* {bench.name}: generated by fithel/charz.py (make charz); do not edit",
             ".include corner.sp",
             ".include cell.sp",
             f".param {' '.join(f'{pin}=0' for pin in pins)} {output}=0",
             "vdd vdd 0 {vdd}", "vss vss 0 0"]
    lines += [f"v{pin} {pin} 0 {{{pin}*vdd}}" for pin in pins]
    lines.append(f"xcell {' '.join(pins)} {output} vdd vss {cell.name}")
    if cell.hold:
        lines.append(f".nodeset v({output})={{{output}*vdd}} v(xcell.{INNER})={{(1-{output})*vdd}}")
    lines.append(".control")
    for number, state in enumerate(bench.states, start=1):
        levels = list(zip(pins, state.values)) + [(output, state.q)]
        lines += [f"alterparam {name}={value}" for name, value in levels]
        lines += ["reset", f'echo "state {number}"', "op",
                  f"print v({output}) vdd#branch {' '.join(f'v{pin}#branch' for pin in pins)}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _where(cell, corner, bench):
    return f"{cell.name} {corner.name} {bench.name}"


def read_leakage(cell, bench, corner, text):
    names = [f"v({cell.outputs[0].lower()})", "vdd#branch"] + [f"v{pin.lower()}#branch" for pin in cell.inputs]
    where = _where(cell, corner, bench)
    try:
        found = sections(text, STATE_LINE)
    except OutputError as error:
        raise CharzError(f"{where}: {error}") from None
    numbers = {}
    for (number,), section in found.items():
        if int(number) in numbers or not 1 <= int(number) <= len(bench.states):
            raise CharzError(f"{where}: unexpected state line: 'state {number}'")
        numbers[int(number)] = section
    states = {}
    for number, state in enumerate(bench.states, start=1):
        if number not in numbers:
            raise CharzError(f"{where}: state {state.text(cell)}: no operating point")
        try:
            states[number] = printed(numbers[number], names)
        except OutputError as error:
            raise CharzError(f"{where}: state {state.text(cell)}: {error}") from None
    return states


def deck(cell, bench):
    if bench.kind == "leakage":
        return leakage_deck(cell, bench)
    pins = [pin.lower() for pin in cell.inputs]
    output = cell.outputs[0].lower()
    lines = [f"* {bench.name}: generated by fithel/charz.py (make charz); do not edit",
             ".include corner.sp",
             ".include cell.sp",
             f".param slew={_slew_text(liberty.SLEWS[0])} load="
             f"{_load_text(QUIET_LOAD if bench.kind != 'arc' else liberty.LOADS[0])}",
             f".param ramp={{slew/{SPAN_OF_SLEW}}} fast={{{_spice(FAST)}/{SPAN_OF_SLEW}}} "
             f"settle={{{_spice(SETTLE)}+load*{_spice(SETTLE_PER_FARAD)}}} lead={_spice(LEAD)}"]
    previous = "lead"
    for number, event in enumerate(bench.events, start=1):
        ramp, rest = event.span()
        lines.append(f".param t{number}={{{previous}}} span{number}={{{ramp}+{rest}}}")
        previous = f"t{number}+span{number}"
    lines.append(f".param stop={{{previous}+lead}}")
    lines += ["vdd vdd 0 {vdd}", "vss vss 0 0"]
    for pin, name in zip(cell.inputs, pins):
        points = ["0 0"]
        level = 0
        for number, event in enumerate(bench.events, start=1):
            if event.pin == pin:
                ramp, _ = event.span()
                points.append(f"{{t{number}}} {'{vdd}' if level else 0}")
                points.append(f"{{t{number}+{ramp}}} {'{vdd}' if event.level else 0}")
                level = event.level
        lines.append(f"v{name} {name} 0 pwl({' '.join(points)})")
    lines += [f"xcell {' '.join(pins)} {output} vdd vss {cell.name}",
              f"cload {output} vss {{load}}",
              f".tran 1p {{stop}} 0 {_spice(MAX_STEP)}"]
    lines += _measures(cell, bench)
    lines += [".control"]
    if bench.kind == "arc":
        lines += [f"foreach slew {' '.join(_slew_text(value) for value in liberty.SLEWS)}",
                  f"  foreach load {' '.join(_load_text(value) for value in liberty.LOADS)}",
                  "    alterparam slew=$slew", "    alterparam load=$load", "    reset",
                  '    echo "point $slew $load"', "    run", "  end", "end"]
    else:
        lines += [f"foreach slew {' '.join(_slew_text(value) for value in liberty.SLEWS)}",
                  "  alterparam slew=$slew", "  reset", f'  echo "point $slew {_load_text(QUIET_LOAD)}"',
                  "  run", "end"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _measures(cell, bench):
    output = cell.outputs[0].lower()
    lines = []
    for number, event in enumerate(bench.events, start=1):
        if not event.measured:
            continue
        start, end = f"t{number}", f"t{number}+span{number}"
        pin = event.pin.lower()
        lines += [f".meas tran charge_{number} integ i(vdd) from={{{start}}} to={{{end}}}",
                  f".meas tran input_{number} integ i(v{pin}) from={{{start}}} to={{{end}}}",
                  f".meas tran level_{number} find v({output}) at={{{end}}}"]
        if bench.kind == "quiet":
            continue
        edge = "rise" if event.level else "fall"
        out = "rise" if event.after else "fall"
        low, high = ("0.2", "0.8") if event.after else ("0.8", "0.2")
        lines += [f".meas tran delay_{number} trig v({pin}) val={{vdd/2}} {edge}=1 td={{{start}}} "
                  f"targ v({output}) val={{vdd/2}} {out}=1 td={{{start}}}",
                  f".meas tran slew_{number} trig v({output}) val={{{low}*vdd}} {out}=1 td={{{start}}} "
                  f"targ v({output}) val={{{high}*vdd}} {out}=1 td={{{start}}}"]
    return lines


def write_benches(cells, folder=BENCH):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in cells:
        for bench in benches(cell):
            path = folder / f"{bench.name}.sp"
            path.write_text(deck(cell, bench))
            written.append(path)
    return written


def corner_file(corner):
    return "\n".join([f".lib {MODELS} {corner.section}", f".temp {corner.temperature:g}",
                      f".param vdd={corner.vdd:g}"]) + "\n"


def expected_points(bench):
    if bench.kind == "arc":
        return [(slew, load) for slew in range(len(liberty.SLEWS)) for load in range(len(liberty.LOADS))]
    return [(slew, None) for slew in range(len(liberty.SLEWS))]


def measure_names(cell, bench):
    names = []
    for number, event in enumerate(bench.events, start=1):
        if not event.measured:
            continue
        names += [f"charge_{number}", f"input_{number}", f"level_{number}"]
        if bench.kind == "arc":
            names += [f"delay_{number}", f"slew_{number}"]
    return names


def read_output(cell, bench, corner, text):
    slews = {_slew_text(value): index for index, value in enumerate(liberty.SLEWS)}
    loads = {_load_text(value): index for index, value in enumerate(liberty.LOADS)}
    wanted = expected_points(bench)
    names = measure_names(cell, bench)
    where = _where(cell, corner, bench)
    try:
        found = sections(text, POINT_LINE)
    except OutputError as error:
        raise CharzError(f"{where}: {error}") from None
    points = {}
    for (slew_text, load_text), section in found.items():
        slew = slews.get(slew_text)
        if bench.kind == "arc":
            load = loads.get(load_text)
            known = slew is not None and load is not None
        else:
            load = None
            known = slew is not None and load_text == _load_text(QUIET_LOAD)
        if not known:
            raise CharzError(f"{where}: unknown point: 'point {slew_text} {load_text}'")
        point = (slew, load)
        try:
            values = measures(section, names)
        except OutputError as error:
            raise CharzError(f"{where}: point {_describe(point)}: {error}") from None
        for name, measure in values.items():
            if name.startswith("charge") and measure.window is None:
                raise CharzError(f"{where}: point {_describe(point)}: measure {name} has no from and to")
        points[point] = values
    for point in wanted:
        if point not in points:
            raise CharzError(f"{where}: no results at point {_describe(point)}")
    extra = sorted(set(points) - set(wanted), key=str)
    if extra:
        raise CharzError(f"{where}: unexpected point {_describe(extra[0])}")
    return points


def _describe(point):
    slew, load = point
    text = f"{liberty.SLEWS[slew] * 1e12:g} ps"
    return text if load is None else f"{text}, {liberty.LOADS[load] * 1e15:g} fF"


def simulate(cell, bench, corner, netlist, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.sp").write_text(corner_file(corner).replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "")))
    (folder / "cell.sp").write_text(f".include {Path(netlist).resolve()}\n")
    text = run(deck(cell, bench), folder)
    output = cell.outputs[0]
    where = _where(cell, corner, bench)
    if bench.kind == "leakage":
        states = read_leakage(cell, bench, corner, text)
        for number, state in enumerate(bench.states, start=1):
            level = states[number][f"v({output.lower()})"]
            if abs(level - state.q * corner.vdd) > SETTLED * corner.vdd:
                raise CharzError(f"{where}: {output} settles at {level:.3f} V in state {state.text(cell)}")
        return states
    points = read_output(cell, bench, corner, text)
    for point, values in points.items():
        for number, event in enumerate(bench.events, start=1):
            if not event.measured:
                continue
            level = values[f"level_{number}"].value
            rail = event.after * corner.vdd
            if abs(level - rail) > SETTLED * corner.vdd:
                raise CharzError(f"{where}: {output} ends at {level:.3f} V after event {number} at point "
                                 f"{_describe(point)}, not within {SETTLED * 100:g} % of {rail:.2f} V")
    return points


@dataclass
class Measured:
    side: str
    delay: float
    slew: float
    energy: float


def slowest(candidates):
    # the side state whose delay is the greatest; the first listed wins a tie
    if not candidates:
        raise CharzError("no side state measured")
    return max(candidates, key=lambda candidate: candidate.delay)


def _leakage_power(cell, bench, states, corner):
    # the power that the supply and the inputs held at VDD deliver, since gate leakage from an input
    # can flow back into the supply
    found = {}
    for number, state in enumerate(bench.states, start=1):
        values = states[number]
        power = -values["vdd#branch"] * corner.vdd
        for pin, level in zip(cell.inputs, state.values):
            power -= values[f"v{pin.lower()}#branch"] * level * corner.vdd
        found[state] = power
    return found


def _state_after(cell, bench, number):
    state = null(cell)
    for event in bench.events[:number]:
        values = list(state.values)
        values[cell.inputs.index(event.pin)] = event.level
        state = State(tuple(values), _next(cell, tuple(values), state.q))
    return state


def _energy(cell, bench, number, values, corner, leakage, load):
    charge = values[f"charge_{number}"]
    event = bench.events[number - 1]
    energy = -charge.value * corner.vdd - leakage[_state_after(cell, bench, number)] * charge.window
    if event.after > event.before:
        energy -= load * corner.vdd ** 2
    return energy


def assemble(cell, area, corner, results):
    leakage_bench = next(bench for bench in results if bench.kind == "leakage")
    leakage = _leakage_power(cell, leakage_bench, results[leakage_bench], corner)
    inputs, arcs, sides = [], [], {}
    for pin in cell.inputs:
        edges = {"rise": {}, "fall": {}}
        capacitance = {1: [], 0: []}
        quiet = None
        for bench, points in results.items():
            if bench.pin != pin:
                continue
            if bench.kind == "quiet":
                quiet = bench, points
                continue
            for number, event in enumerate(bench.events, start=1):
                if not event.measured:
                    continue
                side = bench.sides[0 if event.level else 1]
                output = "rise" if event.after else "fall"
                capacitance[event.level].append(abs(points[POINT][f"input_{number}"].value) / corner.vdd)
                for (slew, load), values in points.items():
                    energy = _energy(cell, bench, number, values, corner, leakage, liberty.LOADS[load])
                    edges[output].setdefault((slew, load), []).append(
                        Measured(side, values[f"delay_{number}"].value, values[f"slew_{number}"].value, energy))
        tables = {}
        for output, by_point in edges.items():
            chosen = {point: slowest(candidates) for point, candidates in by_point.items()}
            tables[output] = liberty.Edge(*[[[getattr(chosen[(slew, load)], name)
                                               for load in range(len(liberty.LOADS))]
                                              for slew in range(len(liberty.SLEWS))]
                                             for name in ("delay", "slew", "energy")])
            sides[(pin, output)] = sorted({measured.side for measured in chosen.values()})
        rising_input_moves = next(event for bench in results if bench.pin == pin and bench.kind == "arc"
                                  for event in bench.events if event.measured and event.pin == pin and event.level)
        sense = "positive_unate" if rising_input_moves.after else "negative_unate"
        arcs.append(liberty.Arc(pin, sense, tables["rise"], tables["fall"]))
        energies = {1: None, 0: None}
        if quiet is not None:
            bench, points = quiet
            # the last rise and fall win
            for number, event in enumerate(bench.events, start=1):
                if event.measured:
                    energies[event.level] = [_energy(cell, bench, number, points[(slew, None)], corner, leakage,
                                                     QUIET_LOAD) for slew in range(len(liberty.SLEWS))]
        inputs.append(liberty.Input(pin, max(capacitance[1]), max(capacitance[0]), energies[1], energies[0]))
    leakages = [liberty.Leakage(state.when(cell), power) for state, power in leakage.items()]
    return liberty.Cell(cell.name, area, "logic", inputs, cell.outputs[0], arcs, leakages), sides


def area(lef_path):
    try:
        text = Path(lef_path).read_text()
    except OSError as error:
        raise CharzError(f"{lef_path}: cannot read: {error.strerror}") from None
    found = re.search(rf"^\s*SIZE ({NUMBER}) BY ({NUMBER}) ;", text, re.MULTILINE)
    if not found:
        raise CharzError(f"{lef_path}: no SIZE")
    return round(float(found.group(1)) * float(found.group(2)), 6)


def liberty_corner(name):
    corner = CORNERS[name]
    return liberty.Corner(name, LIBRARIES[name], name, corner.vdd, corner.temperature)


def check_ports(cell, netlist):
    try:
        names = sequences.ports(Path(netlist), cell.name)
    except sequences.SequenceError as error:
        raise CharzError(str(error)) from None
    wanted = [*cell.inputs, *cell.outputs, *SUPPLIES]
    if names != wanted:
        raise CharzError(f"{netlist}: ports {' '.join(names)}, the benches need {' '.join(wanted)}")


def _job(cell, bench, corner, netlist, folder):
    try:
        return simulate(cell, bench, corner, netlist, folder), None
    except CharzError as error:
        return None, str(error)
    except (SpiceError, OSError) as error:
        return None, f"{_where(cell, corner, bench)}: {error}"


def characterise(cells, corners, build, jobs):
    build = Path(build)
    work, failures = [], []
    for cell in cells:
        netlist = build / "extracted" / f"{cell.name}.spice"
        for name in corners:
            try:
                check_ports(cell, netlist)
            except CharzError as error:
                failures.append(f"{cell.name} {name}: {error}")
                continue
            for bench in benches(cell):
                work.append((cell, bench, CORNERS[name], netlist, build / "charz" / name / bench.name))
    # the longest benches first, so that no core waits on one at the end
    points = len(liberty.SLEWS) * len(liberty.LOADS)
    work.sort(key=lambda item: (-len(item[1].events) * (points if item[1].kind == "arc" else 1), item[1].name))
    results = {}
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        for item, (points, error) in zip(work, pool.map(lambda item: _job(*item), work)):
            if error:
                failures.append(error)
            else:
                cell, bench, corner = item[:3]
                results.setdefault((cell.name, corner.name), {})[bench] = points
    return results, failures


def report(sides_by_corner, cells, libraries):
    lines = ["# Characterisation", "",
             "Generated by `fithel/charz.py` (`make charz`) with the Liberty files beside it; do not edit.", "",
             "Each table of an arc keeps, at every point of the grid, the slowest of the side states that move the "
             "output on that edge. The side states that set each table are listed with the delay and slew at "
             f"{liberty.SLEWS[POINT[0]] * 1e12:g} ps and {liberty.LOADS[POINT[1]] * 1e15:g} fF, the point at which "
             "the Verilog delays are read.", ""]
    for name in LIBRARIES:
        if name not in sides_by_corner:
            continue
        corner = CORNERS[name]
        lines += [f"## {name}, {corner.vdd:.2f} V, {corner.temperature:g} C", "",
                  "| cell | input | output edge | side states | delay (ps) | slew (ps) |", "|---|---|---|---|---|---|"]
        for cell in cells:
            library_cell = libraries[name][cell.name]
            for arc in library_cell.arcs:
                for output, edge in (("rise", arc.rise), ("fall", arc.fall)):
                    sides = "; ".join(sides_by_corner[name][cell.name][(arc.pin, output)])
                    slew, load = POINT
                    lines.append(f"| {cell.name} | {arc.pin} | {output} | {sides} | "
                                 f"{edge.delay[slew][load] * 1e12:.1f} | {edge.slew[slew][load] * 1e12:.1f} |")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    start = time.monotonic()
    parser = argparse.ArgumentParser(prog="fithel.charz")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", action="append", choices=sorted(LIBRARIES))
    parser.add_argument("--build", type=Path, default=ROOT / "build")
    parser.add_argument("--spec", type=Path, default=ROOT / "specs" / "cells.toml")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--write-benches", action="store_true",
                        help="write the benches of the cells into bench/charz and run nothing")
    args = parser.parse_args(argv)
    corners = args.corner or list(LIBRARIES)
    try:
        specs = spec.load(args.spec)
        missing = [name for name in args.cells if name not in specs]
        if missing:
            raise CharzError(f"{args.spec}: {missing[0]}: no such cell")
        # the library lists its cells in the order of the specification, whatever order they are given in
        chosen = [cell for name, cell in specs.items() if name in args.cells]
        logic = [cell for cell in chosen if cell.function in verilog.LOGIC]
        if args.write_benches:
            for path in write_benches(logic):
                print(f"wrote {path.relative_to(ROOT)}")
            return 0
        areas = {cell.name: area(args.build / "cells" / cell.name / f"{cell.name}.lef") for cell in chosen}
    except (CharzError, spec.SpecError) as error:
        print(f"fithel: charz: {error}", file=sys.stderr)
        return 1
    results, failures = characterise(logic, corners, args.build, args.jobs)
    for failure in failures:
        print(f"fithel: charz: {failure}", file=sys.stderr)
    if failures:
        print(f"charz: failed in {time.monotonic() - start:.1f} s wall, {core_minutes():.1f} core-minutes")
        return 1
    libraries, sides = {}, {}
    try:
        for name in corners:
            corner = CORNERS[name]
            cells = []
            for cell in chosen:
                if cell.function in verilog.LOGIC:
                    library_cell, cell_sides = assemble(cell, areas[cell.name], corner, results[(cell.name, name)])
                    sides.setdefault(name, {})[cell.name] = cell_sides
                else:
                    library_cell = liberty.Cell(cell.name, areas[cell.name], cell.function)
                cells.append(library_cell)
            libraries[name] = {library_cell.name: library_cell for library_cell in cells}
            path = args.build / "lib" / f"{LIBRARIES[name]}.lib"
            liberty.write(path, liberty_corner(name), cells, specs)
            print(f"charz: wrote {path}")
        if "tt" in corners:
            typical = args.build / "lib" / f"{LIBRARIES['tt']}.lib"
            for cell in logic:
                delays = liberty.delays_at(typical, cell.name, liberty.SLEWS[POINT[0]], liberty.LOADS[POINT[1]])
                verilog.write_cell(cell, args.build / "cells" / cell.name / f"{cell.name}.v", delays)
        (args.build / "lib" / "charz.report.md").write_text(report(sides, logic, libraries))
    except (CharzError, liberty.LibertyError, verilog.VerilogError, OSError) as error:
        print(f"fithel: charz: {error}", file=sys.stderr)
        return 1
    points = sum(len(points) for by_bench in results.values() for points in by_bench.values())
    benches_run = sum(len(by_bench) for by_bench in results.values())
    print(f"charz: {benches_run} benches, {points} points in {time.monotonic() - start:.1f} s wall, "
          f"{core_minutes():.1f} core-minutes (budget {CORE_MINUTES_BUDGET})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
