import dataclasses
import itertools
import sys
from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from fithel import template as template_module
from fithel.geometry import RAILS, needs_contact, terminal_counts

SEED = 1
DETERMINISTIC_LIMIT = 20.0
# column counts tried above the least, since an unpaired finger can save a diffusion break
EXTRA_COLUMNS = 2


class PlaceError(Exception):
    pass


@dataclass(frozen=True)
class Slot:
    device: object
    flip: bool

    @property
    def left(self):
        return self.device.drain if self.flip else self.device.source

    @property
    def right(self):
        return self.device.source if self.flip else self.device.drain


@dataclass
class Solve:
    stage: str
    sites: int
    columns: int
    status: str
    deterministic_time: float

    def line(self, name):
        return (f"{name}: {self.stage}, {self.columns} columns, {self.sites} sites: {self.status} "
                f"in {self.deterministic_time:.3f} deterministic s")


@dataclass(frozen=True)
class Order:
    # the column of every finger: one class of placements, which a cut removes
    columns: int
    slots: tuple


@dataclass
class Placement:
    cell: str
    ports: list
    sites: int
    gates: list
    rows: dict
    status: str
    deterministic_time: float
    order: Order = None
    solves: list = field(default_factory=list)

    @property
    def columns(self):
        return len(self.gates)


def fold(devices, template):
    # a device taller than its band becomes equal fingers on the kit grid that share source and drain
    grid = template.kit_grid
    fingers = []
    for device in devices:
        width = round(device.width * 1000)
        count = -(-width // template.band(device.kind))
        if count == 1:
            fingers.append(device)
            continue
        finger = round(width / count / grid) * grid
        for index in range(count):
            fingers.append(dataclasses.replace(device, name=f"{device.name}.{index}",
                                               width=finger / 1000))
    for finger in fingers:
        if round(finger.width * 1000) > template.band(finger.kind):
            raise PlaceError(f"{finger.name}: place: finger of {finger.width:.3f} um is wider "
                             f"than the {finger.kind.upper()} band of {template.band(finger.kind) / 1000:.3f} um")
    return fingers


def pitch_units(template, shared_net, counts, ports):
    step = template.grid_gate
    if shared_net is None:
        return template.pitch_broken // step
    if not needs_contact(shared_net, counts, ports):
        return template.pitch_padded // step
    return template.pitch_contacted // step


def least_columns(fingers):
    # every P and N finger with the same gate net may share a column
    pairs = 0
    for net in {f.gate for f in fingers}:
        pairs += min(sum(f.gate == net and f.kind == kind for f in fingers) for kind in "pn")
    return len(fingers) - pairs


def alternation(model, first, second, label):
    # refuse a, b, a, b and b, a, b, a along a list of literals a position, which is the same as
    # refusing them in cyclic order; each scan keeps three states: a seen, then b, then a again
    for one, other, name in ((first, second, "ab"), (second, first, "ba")):
        seen = after = again = None
        for index, (a, b) in enumerate(zip(one, other)):
            if again is not None:
                model.add_bool_or([~again, ~b])
            state = [model.new_bool_var(f"{word}_{name}_{label}_{index}") for word in ("seen", "after", "again")]
            model.add_implication(a, state[0])
            if seen is not None:
                model.add_implication(seen, state[0])
                model.add_bool_or([~seen, ~b, state[1]])
            if after is not None:
                model.add_implication(after, state[1])
                model.add_bool_or([~after, ~a, state[2]])
            if again is not None:
                model.add_implication(again, state[2])
            seen, after, again = state


def solve(model, limit, cores=False):
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = SEED
    solver.parameters.max_deterministic_time = limit
    # a sum of Booleans is bounded best by unsatisfiable cores, as a weighted MaxSAT
    solver.parameters.optimize_with_core = cores
    status = solver.solve(model)
    return solver, solver.status_name(status)


class Placer:
    def __init__(self, name, devices, ports, template=None, limit=DETERMINISTIC_LIMIT):
        self.name = name
        self.ports = list(ports)
        self.template = template or template_module.load()
        self.limit = limit
        self.fingers = fold(devices, self.template)
        self.rows = {kind: [f for f in self.fingers if f.kind == kind] for kind in "pn"}
        self.counts = terminal_counts(self.fingers)
        self.least = least_columns(self.fingers)
        most = min(self.least + EXTRA_COLUMNS, len(self.fingers))
        self.column_counts = list(range(self.least, most + 1))
        # fingers with the same nets and size are one class, kept in a fixed order
        self.classes = {}
        for kind, members in self.rows.items():
            keys = []
            for finger in members:
                key = (finger.gate, frozenset((finger.drain, finger.source)), finger.width)
                if key not in keys:
                    keys.append(key)
                self.classes[finger.name] = keys.index(key) + 1
        self.n_classes = max([self.classes[f.name] for f in self.rows["n"]], default=0)
        self.solves = []

    def model(self, columns, sites=None, cuts=()):
        template = self.template
        step = template.grid_gate
        model = cp_model.CpModel()
        at = {}
        for kind, members in self.rows.items():
            for finger in members:
                at[finger.name] = [model.new_bool_var(f"at_{finger.name}_{c}") for c in range(columns)]
                model.add_exactly_one(at[finger.name])
            for c in range(columns):
                model.add_at_most_one(at[f.name][c] for f in members)
        flip = {f.name: model.new_bool_var(f"flip_{f.name}") for f in self.fingers}
        column = {f.name: sum(c * at[f.name][c] for c in range(columns)) for f in self.fingers}
        empty = {}
        for kind, members in self.rows.items():
            for c in range(columns):
                empty[kind, c] = model.new_bool_var(f"empty_{kind}_{c}")
                model.add(empty[kind, c] + sum(at[f.name][c] for f in members) == 1)
        for c in range(columns):
            model.add_bool_or([~empty["p", c], ~empty["n", c]])
        # a column's P and N share one vertical gate
        for p in self.rows["p"]:
            for n in self.rows["n"]:
                if p.gate != n.gate:
                    for c in range(columns):
                        model.add_bool_or([~at[p.name][c], ~at[n.name][c]])
        # one assignment a layout: a class in fixed order, the mirror image ruled out
        for members in self.rows.values():
            for a, b in zip(members, members[1:]):
                if self.classes[a.name] == self.classes[b.name]:
                    model.add(column[a.name] < column[b.name])
        code = [sum(self.weight(f) * at[f.name][c] for f in self.fingers) for c in range(columns)]
        equal = None
        for c in range(columns // 2):
            mirror = columns - 1 - c
            constraint = model.add(code[c] <= code[mirror])
            if equal is not None:
                constraint.only_enforce_if(equal)
            same = model.new_bool_var(f"same_{c}")
            model.add(code[c] == code[mirror]).only_enforce_if(same)
            model.add(code[c] != code[mirror]).only_enforce_if(~same)
            if equal is None:
                equal = same
            else:
                both = model.new_bool_var(f"equal_{c}")
                model.add_bool_and([equal, same]).only_enforce_if(both)
                model.add_bool_or([~equal, ~same]).only_enforce_if(~both)
                equal = both
        for cut in cuts:
            model.add_bool_or([~at[name][c] for name, c in cut])

        # gate positions and the pitch each neighbour pair needs
        largest = max(template.pitch_broken // step, 1)
        contacted = template.pitch_contacted // step
        bound = 4 * columns * largest + 100
        x = [model.new_int_var(0, bound, f"x_{c}") for c in range(columns)]
        model.add(x[0] >= template.side_first_gate // step)
        need = [model.new_int_var(0, largest, f"need_{c}") for c in range(columns - 1)]
        spare = [model.new_bool_var(f"spare_{c}") for c in range(columns - 1)]
        for c in range(columns - 1):
            model.add(x[c + 1] - x[c] >= need[c] + spare[c])
            for kind, members in self.rows.items():
                for a in members:
                    # a diffusion that ends beside a column with no finger in this row
                    model.add(need[c] >= contacted).only_enforce_if([at[a.name][c], empty[kind, c + 1]])
                    model.add(need[c] >= contacted).only_enforce_if([empty[kind, c], at[a.name][c + 1]])
                    for b in members:
                        if a is b:
                            continue
                        for flip_a in (False, True):
                            for flip_b in (False, True):
                                right = Slot(a, flip_a).right
                                left = Slot(b, flip_b).left
                                shared = right if right == left else None
                                units = pitch_units(template, shared, self.counts, self.ports)
                                condition = [at[a.name][c], at[b.name][c + 1],
                                             flip[a.name] if flip_a else ~flip[a.name],
                                             flip[b.name] if flip_b else ~flip[b.name]]
                                model.add(need[c] >= units).only_enforce_if(condition)
        site_units = template.row_site_width // step
        end_units = -(-(template.side_contact + template.device_contact_to_gate) // step)
        width = model.new_int_var(1, bound // site_units + 2, "sites")
        model.add(site_units * width >= x[columns - 1] + end_units)
        if sites is None:
            model.minimize(width)
            return model, width, None

        self.boundary(model, columns, at, flip)

        # at a set width: least summed span of the nets; then the most shared diffusion, since
        # every break adds contact strips that the Metal1 routes must pass, the fewest crossed
        # columns, one spare grid step in as many gaps as fit, and packed to the left
        model.add(width == sites)
        spans = []
        nets = sorted({n for f in self.fingers for n in (f.drain, f.source, f.gate)} - set(RAILS))
        for net in nets:
            touching = [f for f in self.fingers if net in (f.drain, f.source, f.gate)]
            if len(touching) < 2:
                continue
            # the span as the gaps between columns that have the net on both sides: each gap is
            # a Boolean, which bounds the sum far better than a minimum and a maximum of columns
            left = [model.new_bool_var(f"left_{net}_{c}") for c in range(columns)]
            right = [model.new_bool_var(f"right_{net}_{c}") for c in range(columns)]
            for c in range(columns):
                for f in touching:
                    model.add_implication(at[f.name][c], left[c])
                    model.add_implication(at[f.name][c], right[c])
                if c:
                    model.add_implication(left[c - 1], left[c])
                    model.add_implication(right[c], right[c - 1])
            gaps = [model.new_bool_var(f"gap_{net}_{c}") for c in range(columns - 1)]
            for c in range(columns - 1):
                model.add_bool_or([~left[c], ~right[c + 1], gaps[c]])
            spans.append(sum(gaps))
        # a net that a column's P and N fingers share sits on the same side of both, so that
        # the Metal1 joining them does not wall off the other nets of the cell
        crossed = [model.new_bool_var(f"crossed_{c}") for c in range(columns)]
        for p in self.rows["p"]:
            for n in self.rows["n"]:
                if p.gate != n.gate:
                    continue
                for flip_p in (False, True):
                    for flip_n in (False, True):
                        top, bottom = Slot(p, flip_p), Slot(n, flip_n)
                        if not ({top.left, bottom.right} - set(RAILS) and top.left == bottom.right
                                or {top.right, bottom.left} - set(RAILS) and top.right == bottom.left):
                            continue
                        for c in range(columns):
                            model.add_bool_or([~at[p.name][c], ~at[n.name][c],
                                               ~flip[p.name] if flip_p else flip[p.name],
                                               ~flip[n.name] if flip_n else flip[n.name], crossed[c]])
        span = sum(spans)
        model.minimize(span)
        return model, width, (at, flip, x, span,
                              sum(need) * 1000000 + sum(crossed) * 100000 - sum(spare) * 1000 + sum(x))

    def boundary(self, model, columns, at, flip):
        # a contact strip of a signal net reaches from its row's rail side to the gate tracks, with no
        # Metal1 track left past it, so the strips lie on the border of one plane: P strips left to
        # right along the top, N strips right to left along the bottom. Two nets whose strips
        # alternate a, b, a, b around that border cross on any single layer, so the router can't
        # join them, and such a placement is ruled out here rather than proved unroutable there
        sides = {}
        for kind, members in self.rows.items():
            for f in members:
                for c in range(columns):
                    unflipped = model.new_bool_var(f"unflipped_{f.name}_{c}")
                    flipped = model.new_bool_var(f"flipped_{f.name}_{c}")
                    model.add_bool_and([at[f.name][c], ~flip[f.name]]).only_enforce_if(unflipped)
                    model.add_bool_and([at[f.name][c], flip[f.name]]).only_enforce_if(flipped)
                    model.add_bool_or([~at[f.name][c], flip[f.name], unflipped])
                    model.add_bool_or([~at[f.name][c], ~flip[f.name], flipped])
                    # the net on each side of the finger: an unflipped finger has its source on the left
                    sides[f.name, c] = {"left": {f.source: unflipped, f.drain: flipped},
                                        "right": {f.drain: unflipped, f.source: flipped}}
        diffusions = [n for f in self.fingers for n in (f.drain, f.source)]
        nets = sorted(set(diffusions) - set(RAILS))
        border = {n: [] for n in nets}
        ends = [(c, side) for c in range(columns) for side in ("left", "right")]
        for kind, order in (("p", ends), ("n", ends[::-1])):
            for c, side in order:
                for n in nets:
                    literals = [sides[f.name, c][side][n] for f in self.rows[kind] if n in sides[f.name, c][side]]
                    border[n].append(self.strip(model, kind, c, side, n, literals, sides, columns))
        candidates = [n for n in nets if diffusions.count(n) >= 2]
        for a, b in itertools.combinations(candidates, 2):
            alternation(model, border[a], border[b], f"{a}_{b}")

    def strip(self, model, kind, c, side, net, literals, sides, columns):
        # a strip of the net at this end, unless the neighbour shares an uncontacted diffusion
        touch = model.new_bool_var(f"touch_{kind}_{c}_{side}_{net}")
        model.add(touch == sum(literals))
        if needs_contact(net, self.counts, self.ports):
            return touch
        other = c + 1 if side == "right" else c - 1
        facing = "left" if side == "right" else "right"
        shared = [sides[f.name, other][facing][net] for f in self.rows[kind]
                  if 0 <= other < columns and net in sides[f.name, other][facing]]
        if not shared:
            return touch
        strip = model.new_bool_var(f"strip_{kind}_{c}_{side}_{net}")
        model.add_bool_or([~touch, *shared, strip])
        return strip

    def weight(self, finger):
        # a column's code: its P class and its N class, zero where the slot is empty
        if finger.kind == "p":
            return self.classes[finger.name] * (self.n_classes + 1)
        return self.classes[finger.name]

    def least_width(self):
        best = None
        for columns in self.column_counts:
            model, width, _ = self.model(columns)
            solver, status = solve(model, self.limit)
            sites = solver.value(width) if status == "OPTIMAL" else 0
            self.solves.append(Solve("place: width", sites, columns, status, solver.deterministic_time))
            if status == "INFEASIBLE":
                continue
            if status != "OPTIMAL":
                raise PlaceError(f"{self.name}: place: width solve at {columns} columns ended {status}, not OPTIMAL")
            best = sites if best is None else min(best, sites)
        if best is None:
            raise PlaceError(f"{self.name}: place: no column count gives a placement")
        return best

    def place(self, sites, cuts=()):
        # least-span placement in the given width, other than the cut orders
        for columns in self.column_counts:
            own = [cut.slots for cut in cuts if cut.columns == columns]
            model, _, (at, flip, x, span, packing) = self.model(columns, sites, own)
            solver, status = solve(model, self.limit, cores=True)
            self.solves.append(Solve("place: span", sites, columns, status, solver.deterministic_time))
            if status == "INFEASIBLE":
                continue
            if status != "OPTIMAL":
                raise PlaceError(f"{self.name}: place: span solve at {columns} columns ended {status}, not OPTIMAL")
            # then spare steps and packing at that span, solved apart because the sum is hard to prove
            model.add(span == round(solver.objective_value))
            model.minimize(packing)
            for variable in [*x, *flip.values(), *(v for row in at.values() for v in row)]:
                model.add_hint(variable, solver.value(variable))
            solver, status = solve(model, self.limit, cores=True)
            self.solves.append(Solve("place: packing", sites, columns, status, solver.deterministic_time))
            if status != "OPTIMAL":
                raise PlaceError(f"{self.name}: place: packing solve at {columns} columns ended {status}, not OPTIMAL")
            rows = {kind: [None] * columns for kind in self.rows}
            order = []
            for kind, members in self.rows.items():
                for finger in members:
                    c = next(c for c in range(columns) if solver.value(at[finger.name][c]))
                    rows[kind][c] = Slot(finger, bool(solver.value(flip[finger.name])))
                    order.append((finger.name, c))
            step = self.template.grid_gate
            gates = [solver.value(x[c]) * step for c in range(columns)]
            return Placement(self.name, self.ports, sites, gates, rows, status, solver.deterministic_time,
                             Order(columns, tuple(sorted(order))), list(self.solves))
        return None


def place(name, devices, ports, template=None, limit=DETERMINISTIC_LIMIT, wider=0):
    placer = Placer(name, devices, ports, template, limit)
    sites = placer.least_width() + wider
    placement = placer.place(sites)
    if placement is None:
        raise PlaceError(f"{name}: place: no placement in {sites} sites")
    return placement


def main(argv):
    from fithel import schematic
    for cdl in argv[1:]:
        try:
            name, ports, found = schematic.read_cdl(cdl)
            result = place(name, found, ports)
        except (PlaceError, schematic.spec.SpecError) as error:
            print(f"fithel: {error}", file=sys.stderr)
            return 1
        for solve_line in result.solves:
            print(solve_line.line(name))
        for c, x in enumerate(result.gates):
            words = [f"  x={x / 1000:.2f}"]
            for kind in "pn":
                slot = result.rows[kind][c]
                words.append(f"{kind.upper()} {slot.device.name} {slot.left}|{slot.device.gate}|{slot.right}"
                             if slot else f"{kind.upper()} -")
            print("  ".join(words))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
