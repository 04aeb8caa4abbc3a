import argparse
import itertools
import sys
from dataclasses import dataclass
from pathlib import Path

from fithel import schematic, spec

RAILS = {"VDD": 1, "VSS": 0}
HOLD_NODE = "inner"
# a cell settles in about as many rounds as it has stages of gates; anything left moving after
# this many rounds oscillates
ROUNDS = 64


@dataclass(frozen=True)
class Settled:
    values: dict
    shorted: frozenset
    floating: frozenset
    changing: frozenset


def strong(device):
    # only a keeper at the least width is weak; a keeper gate is as narrow but no keeper, and
    # widths come back from the CDL with three decimals, so compare them at that precision
    return schematic.role(device.name) != "keeper" or round(device.width, 3) > spec.LEAST_WIDTH


def conducts(device, values):
    gate = values.get(device.gate)
    if gate is None:
        return None
    return gate == (1 if device.kind == "n" else 0)


def joined(devices, states, definite, strong_only):
    neighbours = {}
    for device, state in zip(devices, states):
        if state is False or (definite and state is None) or (strong_only and not strong(device)):
            continue
        neighbours.setdefault(device.drain, []).append(device.source)
        neighbours.setdefault(device.source, []).append(device.drain)
    return neighbours


def reach(neighbours, fixed):
    # paths end at a fixed node, they do not pass through it
    found = {}
    for source, value in fixed.items():
        stack = list(neighbours.get(source, []))
        while stack:
            node = stack.pop()
            if node in fixed or value in found.setdefault(node, set()):
                continue
            found[node].add(value)
            stack.extend(neighbours.get(node, []))
    return found


def charges(nodes, neighbours, fixed, values):
    # nodes that may be joined share their charge, which is known only when they all agree
    result = {}
    for node in nodes:
        if node in result:
            continue
        group, stack = set(), [node]
        while stack:
            here = stack.pop()
            if here in group or here in fixed:
                continue
            group.add(here)
            stack.extend(neighbours.get(here, []))
        held = {values[member] for member in group}
        result.update(dict.fromkeys(group, held.pop() if len(held) == 1 else None))
    return result


def level(definite, possible, otherwise):
    # definite paths decide, a possible path that disagrees leaves the node unknown, and with no
    # path at all the node takes the value of the level beneath
    if len(definite) == 2:
        return None
    if definite:
        return next(iter(definite)) if possible == definite else None
    if not possible:
        return otherwise
    return otherwise if possible == {otherwise} else None


def step(devices, fixed, nodes, values):
    # paths to the rails by strength
    states = [conducts(device, values) for device in devices]
    strong_on = reach(joined(devices, states, True, True), fixed)
    strong_maybe = reach(joined(devices, states, False, True), fixed)
    any_on = reach(joined(devices, states, True, False), fixed)
    maybe = joined(devices, states, False, False)
    any_maybe = reach(maybe, fixed)
    charge = charges(nodes, maybe, fixed, values)

    # strong paths first, then weak ones, then charge
    result, shorted, floating = dict(fixed), set(), set()
    for node in nodes:
        definite = strong_on.get(node, set())
        weak = level(any_on.get(node, set()), any_maybe.get(node, set()), charge[node])
        result[node] = level(definite, strong_maybe.get(node, set()), weak)
        if len(definite) == 2 or (not definite and len(any_on.get(node, ())) == 2):
            shorted.add(node)
        if not any_maybe.get(node):
            floating.add(node)
    return result, shorted, floating


def settle(devices, fixed, start):
    nodes = {net for device in devices for net in (device.drain, device.gate, device.source)}
    nodes = sorted((nodes | set(start)) - set(fixed))
    values = {**{node: start.get(node) for node in nodes}, **fixed}
    # keep the shorts of every round: a fight ends as an unknown node, which hides its cause
    shorted, changing = set(), set()
    for number in range(ROUNDS):
        result, fights, floating = step(devices, fixed, nodes, values)
        shorted |= fights
        if result == values:
            return Settled(values, frozenset(shorted), frozenset(floating), frozenset())
        if number >= ROUNDS // 2:
            changing |= {node for node in nodes if result[node] != values[node]}
        values = result
    return Settled(values, frozenset(shorted), frozenset(floating), frozenset(changing))


def verdict(cell, devices, inputs, present):
    output = cell.outputs[0]
    start = {output: present}
    if cell.hold:
        start[HOLD_NODE] = 1 - present
    # gate nodes outside the hold loop, such as the reset inverter's output, start at the level the
    # inputs give them with the loop held; left unknown, they would upset the held state through
    # the loop before they settle, which a real cell never sees; stack nodes still start unknown
    held = settle(devices, {**RAILS, **inputs, **start}, {})
    for node in {device.gate for device in devices} - set(RAILS) - set(inputs) - set(start):
        if held.values.get(node) is not None:
            start[node] = held.values[node]
    settled = settle(devices, {**RAILS, **inputs}, start)
    if settled.changing:
        return [f"no fixed point within {ROUNDS} rounds, {' '.join(sorted(settled.changing))} "
                f"still changing"]

    problems = []
    seen, expected = settled.values[output], cell.next_q(inputs, present)
    if seen is None:
        problems.append(f"{output} unknown, expected {expected}")
    elif seen != expected:
        problems.append(f"{output} settles at {seen}, expected {expected}")
    problems += [f"{node} shorted" for node in sorted(settled.shorted)]
    watched = ({device.gate for device in devices} | {output}) - set(RAILS) - set(inputs)
    for node in sorted(watched):
        if node != output and node not in settled.shorted and settled.values[node] is None:
            problems.append(f"{node} unknown")
        if node in settled.floating:
            problems.append(f"{node} floats")
    return problems


def evaluate(cell, devices):
    if not cell.outputs:
        raise spec.SpecError(f"{cell.name}: no output to check")
    failures = []
    for bits in itertools.product((0, 1), repeat=len(cell.inputs)):
        inputs = dict(zip(cell.inputs, bits))
        for present in (0, 1):
            problems = verdict(cell, devices, inputs, present)
            if problems:
                vector = " ".join(f"{pin}={bit}" for pin, bit in inputs.items())
                failures.append(f"{vector}, {cell.outputs[0]} was {present}: {'; '.join(problems)}")
    return failures


def check(cell, path):
    name, pins, devices = schematic.read_cdl(path)
    if name != cell.name:
        raise spec.SpecError(f"{path}: subcircuit {name}, not {cell.name}")
    if pins != schematic.ports(cell):
        raise spec.SpecError(f"{path}: pins {' '.join(pins)}, not {' '.join(schematic.ports(cell))}")
    for device in devices:
        try:
            schematic.role(device.name)
        except spec.SpecError as error:
            raise spec.SpecError(f"{path}: {error}") from None
    failures = evaluate(cell, devices)
    if failures:
        raise spec.SpecError("\n".join(f"{path}: {line}" for line in failures))
    return 2 ** (len(cell.inputs) + 1)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m fithel.switch",
        description="Check netlists switch by switch against the reference model of their cells.")
    parser.add_argument("netlists", nargs="+", help="CDL files named after their cells, such as TH22X1.cdl")
    args = parser.parse_args(argv)
    cells = schematic.ROOT / "specs" / "cells.toml"
    failed = False
    for path in args.netlists:
        name = Path(path).stem
        try:
            cases = check(spec.cell(name, path=cells), path)
        except spec.SpecError as error:
            failed = True
            for line in str(error).splitlines():
                print(f"fithel: switch: {line}", file=sys.stderr)
            print(f"{name}: fail")
            continue
        print(f"{name}: pass, {cases} cases")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
