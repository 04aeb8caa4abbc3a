import argparse
import itertools
import sys
import time
from collections import defaultdict
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

from fithel import schematic, spec
from fithel import template as template_module
from fithel.place import Placer, PlaceError

RAILS = ("VDD", "VSS")


class BruteError(Exception):
    pass


@dataclass(frozen=True)
class Finger:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    width: int


@dataclass
class Count:
    columns: int
    cases: int = 0
    legal: int = 0
    sites: int = None
    placement: tuple = None


@dataclass
class Result:
    cell: str
    counts: list = field(default_factory=list)

    @property
    def cases(self):
        return sum(count.cases for count in self.counts)

    @property
    def legal(self):
        return sum(count.legal for count in self.counts)

    @property
    def best(self):
        return least(self.counts)

    def within(self, column_counts):
        return [count for count in self.counts if count.columns in column_counts]


def least(counts):
    # the fewest sites, and of equal widths the fewest columns
    best = None
    for count in counts:
        if count.sites is None:
            continue
        if best is None or (count.sites, count.columns) < (best.sites, best.columns):
            best = count
    return best


def fold_devices(devices, template):
    # fewest equal fingers within the band
    grid = template.kit_grid
    fingers = []
    for device in devices:
        band = template.band(device.kind)
        total = round(device.width * 1000)
        count = 1
        while count * band < total:
            count += 1
        if count == 1:
            fingers.append(Finger(device.name, device.kind, device.drain, device.gate, device.source, total))
            continue
        width = round(Fraction(total, count * grid)) * grid
        if width > band:
            raise BruteError(f"{device.name}: finger of {width / 1000:.3f} um is wider than the "
                             f"{device.kind.upper()} band of {band / 1000:.3f} um")
        for index in range(count):
            fingers.append(Finger(f"{device.name}.{index}", device.kind, device.drain, device.gate,
                                  device.source, width))
    return fingers


def series_nodes(fingers, ports):
    # diffusions needing no contact
    diffusions = defaultdict(list)
    gates = set()
    for finger in fingers:
        gates.add(finger.gate)
        diffusions[finger.source].append(finger.name)
        diffusions[finger.drain].append(finger.name)
    return {net for net, names in diffusions.items()
            if len(names) == len(set(names)) == 2 and net not in gates
            and net not in RAILS and net not in ports}


def ends(slot):
    finger, flip = slot
    return (finger.drain, finger.source) if flip else (finger.source, finger.drain)


class Rules:
    # the row's spacing rules in gate-grid steps, worked out apart from the placer's model
    def __init__(self, fingers, ports, template):
        step = template.grid_gate
        if template.row_site_width % step:
            raise BruteError(f"site of {template.row_site_width} nm is not a whole number of "
                             f"{step} nm gate steps")

        def steps(length):
            return -(-length // step)

        self.first = steps(template.side_first_gate)
        self.end = steps(template.side_contact + template.device_contact_to_gate)
        self.site = template.row_site_width // step
        self.contacted = steps(template.pitch_contacted)
        self.padded = steps(template.pitch_padded)
        self.broken = steps(template.pitch_broken)
        self.series = series_nodes(fingers, ports)

    def row(self, left, right):
        if left is None and right is None:
            return 0
        if left is None or right is None:
            return self.contacted
        net = ends(left)[1]
        if net != ends(right)[0]:
            return self.broken
        if net in self.series:
            return self.padded
        return self.contacted

    def pitch(self, left, right):
        return max(self.row(left[0], right[0]), self.row(left[1], right[1]))

    def sites(self, last):
        return -(-(last + self.end) // self.site)

    def width(self, columns):
        # the sites of one placement: a list of (P slot, N slot), a slot (finger, flip) or None
        last = self.first + sum(self.pitch(a, b) for a, b in zip(columns, columns[1:]))
        return self.sites(last)


def assignments(tops, bottoms, columns):
    # every placement of P and N fingers in distinct columns that leaves no column empty in both rows
    for places in itertools.permutations(range(columns), tops):
        top = [None] * columns
        for finger, c in enumerate(places):
            top[c] = finger
        empty = [c for c in range(columns) if top[c] is None]
        used = [c for c in range(columns) if top[c] is not None]
        for chosen in itertools.permutations(range(bottoms), len(empty)):
            rest = [finger for finger in range(bottoms) if finger not in chosen]
            for spots in itertools.permutations(used, len(rest)):
                bottom = [None] * columns
                for finger, c in zip(chosen, empty):
                    bottom[c] = finger
                for finger, c in zip(rest, spots):
                    bottom[c] = finger
                yield top, bottom


class Brute:
    def __init__(self, name, devices, ports, template=None):
        self.name = name
        self.template = template or template_module.load()
        self.fingers = fold_devices(devices, self.template)
        if not self.fingers:
            raise BruteError(f"{name}: no devices")
        self.rows = {kind: [f for f in self.fingers if f.kind == kind] for kind in "pn"}
        self.rules = Rules(self.fingers, ports, self.template)
        # a column state is a column's two slots, each a finger and its flip or empty
        top = [None] + [(f, flip) for f in self.rows["p"] for flip in (False, True)]
        bottom = [None] + [(f, flip) for f in self.rows["n"] for flip in (False, True)]
        self.slots = [(a, b) for a in top for b in bottom if a is not None or b is not None]
        self.states = {slots: index for index, slots in enumerate(self.slots)}
        self.pitches = [[self.rules.pitch(a, b) for b in self.slots] for a in self.slots]

    def column_states(self, p, n):
        top = [None] if p is None else [(p, False), (p, True)]
        bottom = [None] if n is None else [(n, False), (n, True)]
        return [self.states[a, b] for a in top for b in bottom]

    def evaluate(self, order):
        # the last gate of every flip of the order, grown column by column from each case's prefix
        states = [self.column_states(p, n) for p, n in order]
        layer = {s: [self.rules.first] for s in states[0]}
        for column in states[1:]:
            grown = {}
            for t in column:
                lasts = []
                for s, prior in layer.items():
                    pitch = self.pitches[s][t]
                    lasts += [x + pitch for x in prior]
                grown[t] = lasts
            layer = grown
        end, site = self.rules.end, self.rules.site
        cases, best = 0, None
        for lasts in layer.values():
            widths = [-(-(x + end) // site) for x in lasts]
            cases += len(widths)
            fewest = min(widths)
            if best is None or fewest < best:
                best = fewest
        return cases, best

    def witness(self, order, sites):
        # one flip of every finger that gives the order its least width
        for flips in itertools.product((False, True), repeat=len(self.fingers)):
            flip = dict(zip((f.name for f in self.fingers), flips))
            columns = [tuple(None if f is None else (f, flip[f.name]) for f in pair) for pair in order]
            if self.rules.width(columns) == sites:
                return tuple(columns)
        raise BruteError(f"{self.name}: no flip of the least order gives {sites} sites")

    def count(self, columns):
        tops, bottoms = self.rows["p"], self.rows["n"]
        flips = 2 ** len(self.fingers)
        result = Count(columns)
        best_order = None
        for top, bottom in assignments(len(tops), len(bottoms), columns):
            order = [(None if p is None else tops[p], None if n is None else bottoms[n])
                     for p, n in zip(top, bottom)]
            if any(p is not None and n is not None and p.gate != n.gate for p, n in order):
                # a column's P and N gates must be one net, whatever the flips
                result.cases += flips
                continue
            cases, sites = self.evaluate(order)
            result.cases += cases
            result.legal += cases
            if result.sites is None or sites < result.sites:
                result.sites, best_order = sites, order
        if best_order is not None:
            result.placement = self.witness(best_order, result.sites)
        return result

    def run(self):
        result = Result(self.name)
        fewest = max(len(self.rows["p"]), len(self.rows["n"]))
        for columns in range(fewest, len(self.fingers) + 1):
            result.counts.append(self.count(columns))
        return result


def describe(placement):
    words = []
    for c, column in enumerate(placement):
        parts = []
        for kind, slot in zip("PN", column):
            if slot is None:
                parts.append(f"{kind} -")
                continue
            left, right = ends(slot)
            parts.append(f"{kind} {slot[0].name} {left}|{slot[0].gate}|{right}")
        words.append(f"column {c}: {', '.join(parts)}")
    return words


def plural(columns):
    return f"{columns} column" if columns == 1 else f"{columns} columns"


def summary(counts):
    best = least(counts)
    first, last = counts[0].columns, counts[-1].columns
    span = plural(first) if first == last else f"{first} to {last} columns"
    figure = f"least {best.sites} sites" if best else "no legal case"
    return (f"{span}: {sum(c.cases for c in counts)} cases "
            f"({sum(c.legal for c in counts)} legal), {figure}")


def compare(result, placer_sites, placer_columns, seconds):
    # the verdict's lines: pass when the least legal width equals the placer's
    best = result.best
    agree = best.sites == placer_sites
    beyond = [count for count in result.counts if count.columns not in placer_columns]
    lines = ["pass" if agree else "fail",
             f"{result.cell}: {result.cases} cases ({result.legal} legal), least {best.sites} sites; "
             f"placer {placer_sites} sites: {'agree' if agree else 'DISAGREE'}",
             f"{result.cell}: enumeration {seconds['brute']:.1f} s, placer {seconds['placer']:.1f} s",
             f"{result.cell}: placer range, {summary(result.within(placer_columns))}",
             f"{result.cell}: beyond, {summary(beyond)}" if beyond else f"{result.cell}: beyond: none"]
    for count in result.counts:
        figure = f"least {count.sites} sites" if count.sites is not None else "no legal case"
        lines.append(f"{plural(count.columns)}: {count.cases} cases ({count.legal} legal), {figure}")
    lines.append(f"least at {plural(best.columns)}:")
    lines += describe(best.placement)
    return agree, lines


def placer_width(name, devices, ports, template):
    placer = Placer(name, devices, ports, template)
    return placer.least_width(), placer.column_counts


def check(name, root, template):
    devices_name, ports, devices = schematic.read_cdl(Path(root) / "cells" / name / f"{name}.cdl")
    if devices_name != name:
        raise BruteError(f"{name}: the CDL holds {devices_name}")
    seconds = {}
    start = time.perf_counter()
    result = Brute(name, devices, ports, template).run()
    seconds["brute"] = time.perf_counter() - start
    start = time.perf_counter()
    sites, column_counts = placer_width(name, devices, ports, template)
    seconds["placer"] = time.perf_counter() - start
    return compare(result, sites, column_counts, seconds)


def write(path, lines):
    partial = path.with_suffix(".partial")
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fithel.brute")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--build", default="build")
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    folder = Path(args.build) / "verdicts"
    folder.mkdir(parents=True, exist_ok=True)
    failed = False
    for name in args.cells:
        path = folder / f"brute.{name}.txt"
        path.unlink(missing_ok=True)
        try:
            template = template_module.load(Path(args.root) / "template" / "fithel11t.toml")
            agree, lines = check(name, args.root, template)
        except (spec.SpecError, PlaceError, BruteError, template_module.TemplateError) as error:
            agree, lines = False, ["fail", f"error: {error}"]
        except Exception as error:
            # a crash is a fail of this cell too, and the other cells still run
            agree, lines = False, ["fail", f"error: {type(error).__name__}: {error}"]
        write(path, lines)
        failed = failed or not agree
        if len(lines) == 2:
            print(f"fithel: brute: {name}: {lines[1]}", file=sys.stderr)
            continue
        for line in lines[1:5]:
            print(f"brute: {line}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
