import itertools
from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from fithel.geometry import RAILS, Box, gate_box, square

SEED = 1
DETERMINISTIC_LIMIT = 120.0
REACH = 5
# a net's window reaches this many Metal2 pitches past its outermost terminals
WINDOW = 2
FLOOR_LIMIT = 2.0
# a least-wire solve that stops FEASIBLE is solved once more, with floors for single nets found
# at this longer limit and for every pair of nets, under this many times its limit
RETRY_FLOOR_LIMIT = 20.0
PAIR_LIMIT = 4.0
RETRY = 5
# a gate pad sits centred on its gate or one gate-grid step to either side on a GatPoly jog
SHIFTS = (0, -1, 1)


class RouteError(Exception):
    def __init__(self, message, status="", deterministic_time=0.0, solves=()):
        super().__init__(message)
        self.status = status
        self.deterministic_time = deterministic_time
        self.solves = list(solves)


@dataclass
class Routing:
    nodes: dict = field(default_factory=dict)
    horizontal: dict = field(default_factory=dict)
    vertical: dict = field(default_factory=dict)
    pads: dict = field(default_factory=dict)
    pins: dict = field(default_factory=dict)
    step: int = 0
    status: str = ""
    deterministic_time: float = 0.0
    wire: int = 0
    solves: list = field(default_factory=list)


class Grid:
    def __init__(self, template, width):
        self.template = template
        self.step = template.grid_contact
        self.half = template.device_metal1_width // 2
        # wires on the tracks are drawn as tall as a Via1 landing, so a via fits anywhere on them
        self.tall = template.row_landing_height // 2
        keepout = template.side_metal1 + self.half
        self.columns = [i for i in range(width // self.step + 1)
                        if i * self.step - keepout >= 0 and i * self.step + keepout <= width]

    def x(self, i):
        return i * self.step

    def node_box(self, i, k):
        x, y = self.x(i), self.template.track(k)
        return Box(x - self.half, y - self.tall, x + self.half, y + self.tall)

    def vertical_box(self, i, k):
        x = self.x(i)
        return Box(x - self.half, self.template.track(k), x + self.half, self.template.track(k + 1))


@dataclass
class Frame:
    # what every model of one cell's route shares: its grid, terminals and windows
    name: str
    template: object
    devices: object
    grid: Grid
    columns: list
    tracks: range
    following: dict
    preceding: dict
    strips: dict
    pad_columns: dict
    pin_nets: list
    nets: list
    window: dict = field(default_factory=dict)
    legal: list = field(default_factory=list)
    column_index: dict = field(default_factory=dict)
    pad_options: dict = field(default_factory=dict)
    pad_conflicts: list = field(default_factory=list)

    @property
    def top(self):
        return self.tracks[-1]


@dataclass
class Variables:
    model: cp_model.CpModel
    nets: list
    use: dict = field(default_factory=dict)
    horizontal: dict = field(default_factory=dict)
    vertical: dict = field(default_factory=dict)
    pads: dict = field(default_factory=dict)
    pins: dict = field(default_factory=dict)
    pin_start: dict = field(default_factory=dict)
    forced: dict = field(default_factory=dict)
    wire: dict = field(default_factory=dict)

    def nodes_at(self, i, k, table=None, skip=None):
        table = self.use if table is None else table
        return [table[m, i, k] for m in self.nets if m != skip and (m, i, k) in table]


def solve(model, limit):
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = SEED
    solver.parameters.max_deterministic_time = limit
    solver.parameters.linearization_level = 2
    status = solver.status_name(solver.solve(model))
    return solver, status


def frame(name, placement, devices, template, shifts=SHIFTS):
    grid = Grid(template, devices.width)
    # nodes on the gate grid, at the strips, and at the first and last legal column
    strip_columns = {s.x // grid.step for s in devices.strips}
    coarse = template.grid_gate // grid.step
    columns = [i for i in grid.columns
               if i % coarse == 0 or i in strip_columns or i in (grid.columns[0], grid.columns[-1])]
    following = {columns[a]: columns[a + 1] for a in range(len(columns) - 1)}
    preceding = {after: before for before, after in following.items()}

    # terminals of each net
    strips = {}
    for strip in devices.strips:
        strips.setdefault(strip.net, []).append(strip)
    pad_columns = {}
    for c, net in enumerate(devices.gate_nets):
        pad_columns.setdefault(net, []).append(c)
    pin_nets = [p for p in placement.ports if p not in RAILS]
    nets = sorted(n for n in set(strips) | set(pad_columns) | set(pin_nets) if n not in RAILS)
    result = Frame(name, template, devices, grid, columns, template.signal_tracks(), following, preceding,
                   strips, pad_columns, pin_nets, nets)
    if not nets:
        return result

    # each net keeps to a window around its terminals
    margin = WINDOW * template.row_metal2_pitch
    for n in nets:
        xs = [s.x for s in strips.get(n, [])] + [devices.gates[c] for c in pad_columns.get(n, [])]
        low, high = (min(xs) - margin, max(xs) + margin) if xs else (0, devices.width)
        result.window[n] = {i for i in columns if low <= grid.x(i) <= high}
    reach = template.device_pad_contact_to_activ
    result.legal = [k for k in result.tracks if template.track(k) - reach >= devices.n_top
                    and template.track(k) + reach <= devices.p_bottom]
    result.column_index = {grid.x(i): i for i in columns}
    pad_options(result, shifts)
    return result


def pad_options(f, shifts):
    # the tracks and contact columns where each gate's pad keeps Gat.b to the other gates, Gat.d
    # and Cnt.e to the diffusion and Gat.b / 2 to the cell's sides; Cnt.d is the pad's own size
    t, devices, grid = f.template, f.devices, f.grid
    stripes = [gate_box(t, x) for x in devices.gates]
    contact_to_activ = t.device_pad_contact_to_activ - t.device_contact // 2
    for c, x in enumerate(devices.gates):
        options = []
        for shift in shifts:
            j = f.column_index.get(x + shift * t.grid_gate)
            if j is None or j not in f.following or j not in f.preceding:
                continue
            for k in f.legal:
                pad = square(grid.x(j), t.track(k), t.device_pad)
                contact = square(grid.x(j), t.track(k), t.device_contact)
                # a distance of 0 is an overlap, so each test below also refuses shapes that meet
                if (pad.left < t.side_gatpoly or pad.right > devices.width - t.side_gatpoly
                        or any(pad.distance(box) < t.device_gate_to_activ
                               or contact.distance(box) < contact_to_activ for box in devices.activ)
                        or any(pad.distance(stripe) < t.device_gatpoly_space
                               for other, stripe in enumerate(stripes) if other != c)):
                    continue
                options.append((k, j))
        f.pad_options[c] = options
    # pads of two gates closer than Gat.b
    for c, d in itertools.combinations(range(len(devices.gates)), 2):
        for k, j in f.pad_options[c]:
            for l, m in f.pad_options[d]:
                first = square(grid.x(j), t.track(k), t.device_pad)
                if first.distance(square(grid.x(m), t.track(l), t.device_pad)) < t.device_gatpoly_space:
                    f.pad_conflicts.append(((c, k, j), (d, l, m)))


def grid_nodes(f, v):
    model = v.model
    for n in v.nets:
        for i in f.columns:
            if i in f.window[n]:
                for k in f.tracks:
                    v.use[n, i, k] = model.new_bool_var(f"u_{n}_{i}_{k}")
    for n in v.nets:
        for i in f.columns:
            if i not in f.window[n]:
                continue
            j = f.following.get(i)
            for k in f.tracks:
                if j in f.window[n]:
                    e = model.new_bool_var(f"h_{n}_{i}_{k}")
                    v.horizontal[n, i, k] = e
                    model.add_implication(e, v.use[n, i, k])
                    model.add_implication(e, v.use[n, j, k])
                if k < f.top:
                    e = model.new_bool_var(f"v_{n}_{i}_{k}")
                    v.vertical[n, i, k] = e
                    model.add_implication(e, v.use[n, i, k])
                    model.add_implication(e, v.use[n, i, k + 1])
    for i in f.columns:
        for k in f.tracks:
            model.add_at_most_one(v.nodes_at(i, k))
            if k < f.top:
                model.add_at_most_one(v.nodes_at(i, k, v.vertical))


def fixed_shapes(f, v):
    # strips and rails: other nets keep M1.b from them, and a strip's own nodes are used
    t, grid, model, space = f.template, f.grid, v.model, f.template.device_metal1_space
    fixed = [(s.net, s.box) for s in f.devices.strips]
    rail = t.row_rail_width // 2
    fixed.append(("VSS", Box(0, -rail, f.devices.width, rail)))
    fixed.append(("VDD", Box(0, t.row_height - rail, f.devices.width, t.row_height + rail)))
    for owner, box in fixed:
        strip_tracks = {k for k in f.tracks
                        if box.overlaps(Box(box.left, t.track(k) - grid.tall, box.right, t.track(k) + grid.tall))}
        for i in f.columns:
            for k in f.tracks:
                node = grid.node_box(i, k)
                distance = node.distance(box)
                if node.touches(box):
                    for var in v.nodes_at(i, k, skip=owner):
                        model.add(var == 0)
                    if owner in v.nets and box.overlaps(node) and box.left <= node.left and box.right >= node.right:
                        v.forced.setdefault(owner, set()).add((i, k))
                elif distance < space:
                    for n in v.nets:
                        if (n != owner or k not in strip_tracks) and (n, i, k) in v.use:
                            model.add(v.use[n, i, k] == 0)
                if k < f.top:
                    edge = grid.vertical_box(i, k)
                    if edge.touches(box) or edge.distance(box) < space:
                        for n in v.nets:
                            if (n != owner or not edge.touches(box)) and (n, i, k) in v.vertical:
                                model.add(v.vertical[n, i, k] == 0)
    for n, cells in v.forced.items():
        for i, k in cells:
            model.add(v.use[n, i, k] == 1)
        for i, k in cells:
            if (i, k + 1) in cells:
                model.add(v.vertical[n, i, k] == 1)


def spacing(f, v):
    # spacing and notch rules between grid elements
    model = v.model
    for index, i in enumerate(f.columns):
        near = [j for j in f.columns[index + 1:] if j - i <= REACH]
        for k in f.tracks:
            for n in v.nets:
                if (n, i, k) not in v.use:
                    continue
                for j in near:
                    others = v.nodes_at(j, k, skip=n)
                    if others:
                        model.add(v.use[n, i, k] + sum(others) <= 1)
                if (n, i, k) in v.horizontal:
                    after = f.following[i]
                    model.add_bool_or([~v.use[n, i, k], ~v.use[n, after, k], v.horizontal[n, i, k]])
                    # a used node, a gap, then the same net again within reach is a notch
                    for j in near[1:]:
                        if (n, j, k) in v.use:
                            model.add_bool_or([~v.use[n, i, k], v.use[n, after, k], ~v.use[n, j, k]])
            if k < f.top:
                for n in v.nets:
                    if (n, i, k) not in v.vertical:
                        continue
                    for j in near:
                        others = v.nodes_at(j, k, v.vertical, skip=n)
                        if others:
                            model.add(v.vertical[n, i, k] + sum(others) <= 1)
                        if j - i >= 3 and (n, j, k) in v.vertical:
                            model.add(v.vertical[n, i, k] + v.vertical[n, j, k] <= 1)


def gate_pads(f, v):
    # one pad per gate column: a contact on a track clear of Activ, inside a Metal1 run of three nodes
    if not f.legal:
        raise RouteError(f"{f.name}: route: no track for gate contacts between the rows")
    for c, x in enumerate(f.devices.gates):
        net = f.devices.gate_nets[c]
        if net not in v.nets:
            continue
        i = f.column_index.get(x)
        if i not in f.following or i not in f.preceding:
            raise RouteError(f"{f.name}: route: gate column {c} is off the routing grid")
        choices = []
        for k, j in f.pad_options[c]:
            before, after = f.preceding[j], f.following[j]
            if not all((net, b, k) in v.use for b in (before, j, after)):
                continue
            p = v.model.new_bool_var(f"pad_{c}_{k}" if j == i else f"pad_{c}_{k}_{j}")
            v.pads[c, k, j] = p
            choices.append(p)
            v.model.add_bool_and([v.use[net, before, k], v.use[net, j, k], v.use[net, after, k],
                                  v.horizontal[net, before, k], v.horizontal[net, j, k]]).only_enforce_if(p)
        if not choices:
            raise RouteError(f"{f.name}: route: no room for the pad of gate column {c}")
        v.model.add_exactly_one(choices)
    for first, second in f.pad_conflicts:
        if first in v.pads and second in v.pads:
            v.model.add_bool_or([~v.pads[first], ~v.pads[second]])


def metal2_tracks(f):
    t = f.template
    landing = t.device_via1 // 2 + t.device_via1_endcap
    tracks = []
    j = 0
    while t.metal2_track(j) + landing + t.side_metal1 <= f.devices.width:
        if t.metal2_track(j) - landing >= t.side_metal1:
            tracks.append(j)
        j += 1
    return tracks


def pins(f, v):
    # one Metal1 run per pin over two neighbouring Metal2 tracks, wide enough for a Via1
    t, grid, model = f.template, f.grid, v.model
    metal2 = metal2_tracks(f)
    for n in f.pin_nets:
        if n not in v.nets:
            continue
        options = []
        for k in f.tracks:
            for first in metal2:
                last = first + 1
                if last not in metal2:
                    continue
                lows = [b for b in f.columns if grid.x(b) <= t.metal2_track(first) - grid.step]
                highs = [b for b in f.columns if grid.x(b) >= t.metal2_track(last) + grid.step]
                if not lows or not highs:
                    continue
                low, high = lows[-1], highs[0]
                span = [b for b in f.columns if low <= b <= high]
                if not all(b in f.window[n] for b in span):
                    continue
                q = model.new_bool_var(f"pin_{n}_{k}_{first}_{last}")
                v.pins[n, k, first, last] = q
                v.pin_start[n, k, first, last] = low
                options.append(q)
                model.add_bool_and([v.use[n, b, k] for b in span]).only_enforce_if(q)
                model.add_bool_and([v.horizontal[n, b, k] for b in span[:-1]]).only_enforce_if(q)
        if not options:
            raise RouteError(f"{f.name}: route: no room for pin {n}")
        model.add_exactly_one(options)


def incidence(f, v):
    # a used node carries one of its net's edges
    for (n, i, k), var in v.use.items():
        incident = [v.horizontal.get((n, i, k)), v.horizontal.get((n, f.preceding.get(i), k)),
                    v.vertical.get((n, i, k)), v.vertical.get((n, i, k - 1))]
        v.model.add_bool_or([e for e in incident if e is not None]).only_enforce_if(var)


def terminals(f, v, n):
    # each terminal is a list of (node, literal) choices; a strip's node is fixed
    result = []
    for strip in f.strips.get(n, []):
        cells = sorted(cell for cell in v.forced.get(n, set())
                       if f.grid.x(cell[0]) == strip.x and cell[1] in strip.tracks)
        if not cells:
            raise RouteError(f"{f.name}: route: strip of {n} at x={strip.x} reaches no track")
        result.append([(cells[0], None)])
    for c in f.pad_columns.get(n, []):
        result.append([((j, k), p) for (d, k, j), p in v.pads.items() if d == c])
    pin_terminal = [((v.pin_start[key], key[1]), q) for key, q in v.pins.items() if key[0] == n]
    if pin_terminal:
        result.append(pin_terminal)
    return result


def flows(f, v):
    # connectivity: a Boolean flow from the root terminal to each other terminal; one integer
    # flow a net was tried and proved far slower, since its relaxation is weaker
    model = v.model
    for n in v.nets:
        root, *sinks = terminals(f, v, n)
        arcs = []
        for (m, i, k), e in v.horizontal.items():
            if m == n:
                arcs += [((i, k), (f.following[i], k), e), ((f.following[i], k), (i, k), e)]
        for (m, i, k), e in v.vertical.items():
            if m == n:
                arcs += [((i, k), (i, k + 1), e), ((i, k + 1), (i, k), e)]
        for index, sink in enumerate(sinks):
            balance = {}
            for start, end, e in arcs:
                flow = model.new_bool_var(f"f_{n}_{index}_{start}_{end}")
                model.add_implication(flow, e)
                balance.setdefault(start, []).append(-flow)
                balance.setdefault(end, []).append(flow)
            value = {}
            for sign, group in ((-1, root), (1, sink)):
                for cell, literal in group:
                    value.setdefault(cell, []).append(sign * (1 if literal is None else literal))
            for cell in set(balance) | set(value):
                model.add(sum(balance.get(cell, [])) == sum(value.get(cell, [])))


def objective(f, v):
    # least wire; pins take the shortest legal run
    vertical = f.template.row_metal1_pitch // f.grid.step
    for n in v.nets:
        v.wire[n] = (sum(e * (f.following[i] - i) for (m, i, k), e in v.horizontal.items() if m == n)
                     + sum(e for (m, i, k), e in v.vertical.items() if m == n) * vertical)
    v.model.minimize(sum(v.wire.values()))


def formulate(f, nets):
    v = Variables(cp_model.CpModel(), list(nets))
    for part in (grid_nodes, fixed_shapes, spacing, gate_pads, pins, incidence, flows, objective):
        part(f, v)
    return v


def route(name, placement, devices, template, limit=DETERMINISTIC_LIMIT, shifts=SHIFTS):
    f = frame(name, placement, devices, template, shifts)
    if not f.nets:
        return Routing(step=f.grid.step, status="OPTIMAL")
    solves = []

    def run(model, stage, limit):
        solver, status = solve(model, limit)
        solves.append((stage, status, solver.deterministic_time))
        return solver, status

    def spent():
        return sum(time for _, _, time in solves)

    # any route at all first, which settles most orders that can't be routed in a few seconds
    v = formulate(f, f.nets)
    v.model.clear_objective()
    solver, status = run(v.model, "any route", limit)
    if status not in ("OPTIMAL", "FEASIBLE"):
        raise RouteError(f"{name}: route: no route found, {status}", status, spent(), solves=solves)
    first = read(solver, status, f, v)
    floors = net_floors(f, run, f.nets, FLOOR_LIMIT, {})

    def least(stage, pairs, hint, limit):
        v = formulate(f, f.nets)
        for n, floor in floors.items():
            v.model.add(v.wire[n] >= floor)
        for (a, b), floor in pairs.items():
            v.model.add(v.wire[a] + v.wire[b] >= floor)
        _hint(f, v, hint)
        solver, status = run(v.model, stage, limit)
        return solver, status, v

    solver, status, v = least("least wire", {}, first, limit)
    if status == "FEASIBLE":
        # the joint bound is weak where nets crowd each other, and floors of pairs lift it
        found = read(solver, status, f, v)
        net_floors(f, run, [n for n in f.nets if n not in floors], RETRY_FLOOR_LIMIT, floors, ", longer")
        pairs = pair_floors(f, run, floors)
        solver, status, v = least("least wire again", pairs, found, RETRY * limit)
    if status != "OPTIMAL":
        raise RouteError(f"{name}: route: least-wire solve ended {status}, not OPTIMAL", status, spent(),
                         solves=solves)
    result = read(solver, status, f, v)
    result.deterministic_time = spent()
    result.solves = solves
    return result


def net_floors(f, run, nets, limit, floors, stage=""):
    # each net alone: its least wire is a floor in the joint solve; one not proved in its
    # short limit gives no floor
    for n in nets:
        v = formulate(f, [n])
        solver, status = run(v.model, f"net {n} alone{stage}", limit)
        if status == "OPTIMAL":
            floors[n] = round(solver.objective_value)
    return floors


def pair_floors(f, run, floors):
    pairs = {}
    for a, b in itertools.combinations(f.nets, 2):
        v = formulate(f, [a, b])
        v.model.add(v.wire[a] >= floors.get(a, 0))
        v.model.add(v.wire[b] >= floors.get(b, 0))
        solver, status = run(v.model, f"nets {a} and {b}", PAIR_LIMIT)
        if status == "OPTIMAL":
            pairs[a, b] = round(solver.objective_value)
    return pairs


def _hint(f, v, routing):
    for (n, i, k), var in v.use.items():
        v.model.add_hint(var, routing.nodes.get((i, k)) == n)
    for (n, i, k), var in v.horizontal.items():
        v.model.add_hint(var, routing.horizontal.get((i, f.following[i], k)) == n)
    for (n, i, k), var in v.vertical.items():
        v.model.add_hint(var, routing.vertical.get((i, k)) == n)
    for (c, k, j), var in v.pads.items():
        v.model.add_hint(var, routing.pads.get(c) == (k, j))


def read(solver, status, f, v):
    # the solution back as nodes, edges, pads and pins
    result = Routing(step=f.grid.step, status=status, deterministic_time=solver.deterministic_time,
                     wire=int(solver.objective_value))
    for key, var in v.use.items():
        if solver.value(var):
            result.nodes[key[1:]] = key[0]
    for key, var in v.horizontal.items():
        if solver.value(var):
            result.horizontal[(key[1], f.following[key[1]], key[2])] = key[0]
    for key, var in v.vertical.items():
        if solver.value(var):
            result.vertical[key[1:]] = key[0]
    for (c, k, j), var in v.pads.items():
        if solver.value(var):
            result.pads[c] = (k, j)
    for (n, k, first, last), var in v.pins.items():
        if solver.value(var):
            result.pins.setdefault(n, []).append((k, first, last))
    return result
