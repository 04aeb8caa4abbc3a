import argparse
import itertools
import os
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from fithel import sequences, spec, spice
from fithel.sequences import LOAD, MAX_STEP, RAMP, STEP, SequenceError, judge_step
from fithel.spice import CORNERS, SpiceError, run
from fithel.usage import core_minutes

ROOT = Path(__file__).resolve().parent.parent
DEPTH = 6
# steps that share one ngspice process, so that the kit's models load once for many steps
BATCH = 64
# a forked step's Q may differ from the same step run whole from NULL by this share of VDD
FORK_BAND = 0.01
GOLDEN = (5 ** 0.5 - 1) / 2
QFILE = "q.txt"


class WalkError(Exception):
    pass


@dataclass(frozen=True)
class Move(sequences.Transition):
    kind: str
    flips: tuple[tuple[str, int], ...]
    before: int
    after: int

    @property
    def event(self) -> str:
        if not self.flips:
            return "none"
        return "+".join(f"{pin} {'up' if level else 'down'}" for pin, level in self.flips)


@dataclass(frozen=True)
class Node:
    index: int
    parent: int | None
    move: Move
    values: tuple[int, ...]
    depth: int

    @property
    def state(self):
        return self.values, self.move.after


@dataclass
class Tree:
    cell: spec.Cell
    nodes: list[Node]
    # the node after the DATA and NULL cycle, where every walk starts
    start: int
    walks: int

    def path(self, index):
        chain = []
        while index is not None:
            chain.append(self.nodes[index])
            index = self.nodes[index].parent
        return chain[::-1]

    def levels(self):
        result = {}
        for node in self.nodes:
            result.setdefault(node.depth, []).append(node)
        return [result[depth] for depth in sorted(result)]


def tree(cell: spec.Cell, depth: int = DEPTH) -> Tree:
    if len(cell.outputs) != 1:
        raise WalkError(f"{cell.name}: {len(cell.outputs)} outputs, the walks drive one")
    if depth < 1 or depth > DEPTH:
        raise WalkError(f"{cell.name}: walks of {depth} events; the walks run 1 to {DEPTH}")
    pins = cell.inputs
    nodes = []

    def add(parent, kind, flips, values):
        before = nodes[parent].move.after if parent is not None else cell.next_q(dict(zip(pins, values)), 0)
        after = cell.next_q(dict(zip(pins, values)), before)
        level = nodes[parent].depth + 1 if parent is not None else 0
        nodes.append(Node(len(nodes), parent, Move(kind, flips, before, after), tuple(values), level))
        return len(nodes) - 1

    def flipped(values, changes):
        result = list(values)
        for pin, level in changes:
            result[pins.index(pin)] = level
        return tuple(result)

    # settle at NULL, then one DATA and NULL cycle
    here = add(None, "settle", (), (0,) * len(pins))
    for level in (1, 0):
        for pin in cell.data_inputs:
            here = add(here, "cycle", ((pin, level),), flipped(nodes[here].values, ((pin, level),)))
    start = here

    # every walk of single flips from the start
    frontier = [start]
    for _ in range(depth):
        following = []
        for parent in frontier:
            for pin in pins:
                change = ((pin, 1 - nodes[parent].values[pins.index(pin)]),)
                following.append(add(parent, "event", change, flipped(nodes[parent].values, change)))
        frontier = following
    walks = len(frontier)

    # every state reachable by single flips, each at the first node that reaches it; a state that
    # the walks do not reach is reached along its shortest path, extended past the walks
    first = {}
    for node in nodes[start:]:
        first.setdefault(node.state, node.index)
    seen = {nodes[start].state: start}
    queue = [start]
    while queue:
        index = queue.pop(0)
        values, q = nodes[index].state
        for pin in pins:
            change = ((pin, 1 - values[pins.index(pin)]),)
            target = flipped(values, change)
            state = (target, cell.next_q(dict(zip(pins, target)), q))
            if state in seen:
                continue
            if state not in first:
                first[state] = add(index, "event", change, target)
            seen[state] = first[state]
            queue.append(first[state])

    # every step to each input vector that differs in two inputs or more
    for state in sorted(seen):
        parent = seen[state]
        values = nodes[parent].values
        for target in itertools.product((0, 1), repeat=len(pins)):
            changes = tuple((pin, level) for pin, level, old in zip(pins, target, values) if level != old)
            if len(changes) >= 2:
                add(parent, "together", changes, target)
    return Tree(cell, nodes, start, walks)


def netlist_nodes(netlist: Path, name: str):
    # the subcircuit's ports and every node inside it, each of which a forked step sets by .ic
    try:
        text = Path(netlist).read_text()
    except FileNotFoundError:
        raise WalkError(f"{netlist}: netlist missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WalkError(f"{netlist}: cannot read: {error}") from None
    ports, inside, body = None, [], False
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == name:
            ports, body = words[2:], True
            continue
        if not body:
            continue
        if head == ".ends":
            break
        if head[0] == "x":
            nodes = [word for word in words[1:] if "=" not in word][:-1]
        elif head[0] in "cr" and len(words) == 4:
            nodes = words[1:3]
        else:
            raise WalkError(f"{netlist}: line {number}: unparsed: {line.strip()!r}")
        if not nodes:
            raise WalkError(f"{netlist}: line {number}: no nodes: {line.strip()!r}")
        inside += [node for node in nodes if node not in ports and node not in inside]
    if ports is None:
        raise WalkError(f"{netlist}: no subcircuit {name}")
    if not body or head != ".ends":
        raise WalkError(f"{netlist}: subcircuit {name} has no .ends")
    return ports, inside


def state_vectors(cell, inside, copy):
    # the vectors that carry one copy's state, by the node's name inside the cell: Q and every inner node
    output = cell.outputs[0].lower()
    return [(output, f"v({output}_{copy})")] + [(node.lower(), f"v(x{copy}.{node.lower()})") for node in inside]


def batch_deck(cell, netlist, corner, ports, inside, batch, states):
    wanted = [*cell.inputs, *cell.outputs, *sequences.SUPPLIES]
    if sorted(ports) != sorted(wanted):
        raise WalkError(f"{netlist}: ports {' '.join(ports)}, the spec needs {' '.join(wanted)}")
    output = cell.outputs[0].lower()
    lines = corner.head(f"{cell.name} walk steps", netlist)
    conditions = []
    for copy, (node, before) in enumerate(batch):
        for pin, old, new in zip(cell.inputs, before, node.values):
            net = f"{pin.lower()}_{copy}"
            if old == new:
                lines.append(f"v{net} {net} 0 {new * corner.vdd:.3f}")
            else:
                lines.append(f"v{net} {net} 0 pwl(0 {old * corner.vdd:.3f} "
                             f"{RAMP * 1e12:.0f}p {new * corner.vdd:.3f})")
        nets = [port.lower() if port in sequences.SUPPLIES else f"{port.lower()}_{copy}" for port in ports]
        lines.append(f"x{copy} {' '.join(nets)} {cell.name}")
        lines.append(f"cload{copy} {output}_{copy} vss {LOAD * 1e15:g}f")
        if node.parent is not None:
            state = states[node.parent]
            conditions += [f"{vector}={state[local]:.6e}" for local, vector in state_vectors(cell, inside, copy)]
    for start in range(0, len(conditions), 8):
        lines.append(".ic " + " ".join(conditions[start:start + 8]))
    vectors = [vector for copy in range(len(batch)) for _, vector in state_vectors(cell, inside, copy)]
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {STEP * 1e12:.0f}p 0 {MAX_STEP * 1e12:.0f}p",
        f"wrdata {QFILE} " + " ".join(f"v({output}_{copy})" for copy in range(len(batch))),
        "let last = length(time) - 1",
    ]
    for start in range(0, len(vectors), 16):
        lines.append("print " + " ".join(f"{vector}[last]" for vector in vectors[start:start + 16]))
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_columns(path, names, stop):
    # the time and one column of Q a copy; a coarse waveform could step over a short pulse
    return spice.columns(path, names, stop, 2 * MAX_STEP)


def read_states(output, vectors):
    # the end value of every state vector, printed once each by ngspice
    try:
        return spice.printed(output, vectors)
    except spice.OutputError as error:
        raise WalkError(f"end state: {error}") from None


@dataclass
class Outcome:
    node: Node
    result: sequences.Result
    end: float
    inside: list = field(default_factory=list)


@dataclass
class Run:
    cell: str
    corner: str
    outcomes: dict = field(default_factory=dict)
    seconds: float = 0.0
    processes: int = 0
    lines: list = field(default_factory=list)
    passed: bool = True

    @property
    def cost(self):
        return self.seconds / max(len(self.outcomes), 1)


def run_batch(cell, netlist, corner, ports, inside, nodes, tree, states, folder):
    batch = []
    for node in nodes:
        before = tree.nodes[node.parent].values if node.parent is not None else node.values
        batch.append((node, before))
    text = batch_deck(cell, netlist, corner, ports, inside, batch, states)
    output_name = cell.outputs[0].lower()
    (folder / QFILE).unlink(missing_ok=True)
    start = time.monotonic()
    printed = run(text, folder)
    seconds = time.monotonic() - start
    names = [f"v({output_name}_{copy})" for copy in range(len(batch))]
    times, columns = read_columns(folder / QFILE, names, STEP)
    vectors = {copy: state_vectors(cell, inside, copy) for copy in range(len(batch))}
    ends = read_states(printed, [vector for pairs in vectors.values() for _, vector in pairs])
    outcomes, found = [], {}
    for copy, (node, _) in enumerate(batch):
        result = judge_step(node.move, 0.0, times, columns[copy], corner.vdd)
        found[node.index] = {local: ends[vector] for local, vector in vectors[copy]}
        inside = [ends[vector] for _, vector in vectors[copy][1:]]
        outcomes.append(Outcome(node, result, sequences.value_at(times, columns[copy], STEP), inside))
        # keep the waveform of a failing step only
        if not result.passed:
            wave = [f"time v({output_name})"]
            wave += [f"{t:.8e} {v:.8e}" for t, v in zip(times, columns[copy])]
            (folder / f"failed.{node.index}.txt").write_text("\n".join(wave) + "\n")
    (folder / QFILE).unlink()
    return outcomes, found, seconds


def describe(tree, index):
    if index <= tree.start:
        node = tree.nodes[index]
        return node.move.kind if node.move.kind == "settle" else f"cycle {node.move.event}"
    return ", ".join(node.move.event for node in tree.path(index)[tree.start + 1:])


def walk(cell, corner, netlist, ports, inside, folder, pool, batch=BATCH):
    tree_ = tree(cell)
    record = Run(cell.name, corner.name)
    states = {}
    shutil.rmtree(folder, ignore_errors=True)
    for depth, level in enumerate(tree_.levels()):
        chunks = [level[start:start + batch] for start in range(0, len(level), batch)]
        jobs = [pool.submit(run_batch, cell, netlist, corner, ports, inside, chunk, tree_, states,
                            folder / f"level{depth}.batch{number}")
                for number, chunk in enumerate(chunks)]
        for job in jobs:
            outcomes, found, seconds = job.result()
            states.update(found)
            record.seconds += seconds
            record.processes += 1
            for outcome in outcomes:
                record.outcomes[outcome.node.index] = outcome
    for node in tree_.nodes:
        outcome = record.outcomes[node.index]
        record.passed &= outcome.result.passed
        record.lines.append(f"{describe(tree_, node.index):<60} {outcome.result.line()}")
    return tree_, record


def sample(tree):
    # a fixed sample: four full walks spread over the tree by the golden ratio, so that they differ
    # in every event, and the last together step
    full = [node.index for node in tree.nodes if node.move.kind == "event"
            and node.depth == tree.nodes[tree.start].depth + DEPTH]
    together = [node.index for node in tree.nodes if node.move.kind == "together"]
    chosen = [full[int(len(full) * ((k * GOLDEN) % 1))] for k in range(1, 5)] + together[-1:]
    return sorted(set(chosen), key=chosen.index)


def whole_deck(cell, netlist, corner, ports, inside, path):
    output = cell.outputs[0].lower()
    stop = len(path) * STEP
    lines = corner.head(f"{cell.name} walk run whole", netlist)
    for pin in cell.inputs:
        points = ["0 0"]
        for index, node in enumerate(path):
            for flipped, level in node.move.flips:
                if flipped == pin:
                    start = index * STEP
                    points.append(f"{start * 1e12:.0f}p {(1 - level) * corner.vdd:.3f}")
                    points.append(f"{(start + RAMP) * 1e12:.0f}p {level * corner.vdd:.3f}")
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl({' '.join(points)})")
    lines += [
        f"xcell {' '.join(port.lower() for port in ports)} {cell.name}",
        f"cload {output} vss {LOAD * 1e15:g}f",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {stop * 1e12:.0f}p 0 {MAX_STEP * 1e12:.0f}p",
        f"wrdata {QFILE} v({output}) " + " ".join(f"v(xcell.{node.lower()})" for node in inside),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def compare(tree, record, index, times, columns, vdd):
    # the same walk run whole from NULL: each step's verdict, and Q at its end within FORK_BAND; the
    # first column is Q and the others the nodes inside the cell, in the order of the record's states
    problems, worst, inner = [], 0.0, 0.0
    for position, node in enumerate(tree.path(index)):
        whole = judge_step(node.move, position * STEP, times, columns[0], vdd)
        end = sequences.value_at(times, columns[0], (position + 1) * STEP)
        forked = record.outcomes[node.index]
        difference = abs(end - forked.end) / vdd
        worst = max(worst, difference)
        for column, value in zip(columns[1:], forked.inside):
            inner = max(inner, abs(sequences.value_at(times, column, (position + 1) * STEP) - value) / vdd)
        if whole.passed != forked.result.passed:
            problems.append(f"step {position} {node.move.event}: {'pass' if whole.passed else 'fail'} whole, "
                            f"{'pass' if forked.result.passed else 'fail'} forked")
        if difference > FORK_BAND:
            problems.append(f"step {position} {node.move.event}: Q ends {end:.4f} V whole, {forked.end:.4f} V "
                            f"forked, {100 * difference:.2f} % of VDD apart")
    return problems, worst, inner


def fork_sample(tree, record, cell, corner, netlist, ports, inside, folder):
    lines, passed, worst, inner = [], True, 0.0, 0.0
    names = [f"v({cell.outputs[0].lower()})"] + [f"v(xcell.{node.lower()})" for node in inside]
    for index in sample(tree):
        path = tree.path(index)
        here = folder / f"whole.{index}"
        (here / QFILE).unlink(missing_ok=True)
        run(whole_deck(cell, netlist, corner, ports, inside, path), here)
        times, columns = read_columns(here / QFILE, names, len(path) * STEP)
        problems, difference, nodes = compare(tree, record, index, times, columns, corner.vdd)
        worst, inner = max(worst, difference), max(inner, nodes)
        passed &= not problems
        lines.append(f"fork {'pass' if not problems else 'fail'}  {describe(tree, index)}: {len(path)} steps, "
                     f"Q at most {100 * difference:.3f} % and the inner nodes {100 * nodes:.3f} % of VDD apart")
        lines += [f"  {problem}" for problem in problems]
        (here / QFILE).unlink()
    return passed, worst, inner, lines


def check(name, corner_name, build, pool, cells=ROOT / "specs" / "cells.toml"):
    corner = CORNERS[corner_name]
    cell = spec.cell(name, path=cells)
    netlist = build / "extracted" / f"{name}.spice"
    folder = build / "walks" / f"{name}.{corner.name}"
    ports, inside = netlist_nodes(netlist, name)
    tree_, record = walk(cell, corner, netlist, ports, inside, folder, pool)
    passed, worst, inner, fork_lines = fork_sample(tree_, record, cell, corner, netlist, ports, inside, folder)
    failed = sum(not outcome.result.passed for outcome in record.outcomes.values())
    summary = (f"{tree_.walks} walks of {DEPTH} events, {len(tree_.nodes)} steps, {failed} failed, "
               f"{record.processes} ngspice runs, {1000 * record.cost:.1f} ms a step; "
               f"fork sample of {len(sample(tree_))} walks, Q at most {100 * worst:.3f} % and the inner nodes "
               f"{100 * inner:.3f} % of VDD from the whole runs")
    record.passed &= passed
    return record, [summary, *fork_lines, *record.lines]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fithel.walks")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", action="append", required=True, choices=sorted(CORNERS))
    parser.add_argument("--build", default=str(ROOT / "build"))
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    build = Path(args.build)
    verdicts = build / "verdicts"
    verdicts.mkdir(parents=True, exist_ok=True)
    start, used = time.monotonic(), core_minutes()
    tasks = []
    for name in args.cells:
        try:
            size = len(tree(spec.cell(name, path=ROOT / "specs" / "cells.toml")).nodes)
        except (spec.SpecError, WalkError):
            size = 0
        tasks += [(size, name, corner) for corner in args.corner]
    # the largest trees start first, since each runs its levels in turn
    tasks.sort(key=lambda task: -task[0])
    status = 0
    with ThreadPoolExecutor(max_workers=max(args.jobs, 1)) as pool, \
            ThreadPoolExecutor(max_workers=len(tasks)) as drivers:
        running = [(name, corner, drivers.submit(check, name, corner, build, pool)) for _, name, corner in tasks]
        for name, corner, job in running:
            path = verdicts / f"walks.{name}.{corner}.txt"
            path.unlink(missing_ok=True)
            try:
                record, lines = job.result()
                passed = record.passed
                figure = f"{len(record.outcomes)} steps, {1000 * record.cost:.1f} ms a step"
            except (spec.SpecError, WalkError, spice.OutputError, SequenceError, SpiceError, OSError) as error:
                passed, lines, figure = False, [f"cannot run: {error}"], "cannot run"
                print(f"fithel: walks {name} {corner}: {error}", file=sys.stderr)
            status |= not passed
            path.write_text("\n".join(["pass" if passed else "fail", *lines]) + "\n")
            print(f"{name} {corner}: {'pass' if passed else 'fail'}, {figure}")
    print(f"walks: {time.monotonic() - start:.1f} s wall, {core_minutes() - used:.1f} core-minutes")
    return int(status)


if __name__ == "__main__":
    sys.exit(main())
