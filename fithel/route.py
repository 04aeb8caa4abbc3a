import itertools
from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from fithel.geometry import RAILS, Box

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


def solve(model, limit):
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = SEED
    solver.parameters.max_deterministic_time = limit
    solver.parameters.linearization_level = 2
    status = solver.status_name(solver.solve(model))
    return solver, status


def route(name, placement, devices, template, limit=DETERMINISTIC_LIMIT):
    grid = Grid(template, devices.width)
    # nodes on the gate grid, at the strips, and at the first and last legal column
    strip_columns = {s.x // grid.step for s in devices.strips}
    coarse = template.grid_gate // grid.step
    columns = [i for i in grid.columns
               if i % coarse == 0 or i in strip_columns or i in (grid.columns[0], grid.columns[-1])]
    space = template.device_metal1_space
    tracks = template.signal_tracks()
    top = tracks[-1]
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
    if not nets:
        return Routing(step=grid.step, status="OPTIMAL")

    # each net keeps to a window around its terminals
    margin = WINDOW * template.row_metal2_pitch
    window = {}
    for n in nets:
        xs = [s.x for s in strips.get(n, [])] + [devices.gates[c] for c in pad_columns.get(n, [])]
        low, high = (min(xs) - margin, max(xs) + margin) if xs else (0, devices.width)
        window[n] = {i for i in columns if low <= grid.x(i) <= high}

    def formulate(nets):
        model = cp_model.CpModel()
        use = {(n, i, k): model.new_bool_var(f"u_{n}_{i}_{k}") for n in nets for i in columns
               if i in window[n] for k in tracks}
        horizontal = {}
        vertical = {}
        for n in nets:
            for i in columns:
                if i not in window[n]:
                    continue
                j = following.get(i)
                for k in tracks:
                    if j in window[n]:
                        e = model.new_bool_var(f"h_{n}_{i}_{k}")
                        horizontal[n, i, k] = e
                        model.add_implication(e, use[n, i, k])
                        model.add_implication(e, use[n, j, k])
                    if k < top:
                        e = model.new_bool_var(f"v_{n}_{i}_{k}")
                        vertical[n, i, k] = e
                        model.add_implication(e, use[n, i, k])
                        model.add_implication(e, use[n, i, k + 1])

        def nodes_at(i, k, table=use, skip=None):
            return [table[m, i, k] for m in nets if m != skip and (m, i, k) in table]

        for i in columns:
            for k in tracks:
                model.add_at_most_one(nodes_at(i, k))
                if k < top:
                    model.add_at_most_one(nodes_at(i, k, vertical))

        # fixed shapes: strips and rails
        fixed = [(s.net, s.box) for s in devices.strips]
        rail = template.row_rail_width // 2
        fixed.append(("VSS", Box(0, -rail, devices.width, rail)))
        fixed.append(("VDD", Box(0, template.row_height - rail, devices.width, template.row_height + rail)))
        forced = {}
        for owner, box in fixed:
            strip_tracks = {k for k in tracks
                            if box.overlaps(Box(box.left, template.track(k) - grid.tall,
                                                box.right, template.track(k) + grid.tall))}
            for i in columns:
                for k in tracks:
                    node = grid.node_box(i, k)
                    distance = node.distance(box)
                    if node.touches(box):
                        for var in nodes_at(i, k, skip=owner):
                            model.add(var == 0)
                        if owner in nets and box.overlaps(node) and box.left <= node.left and box.right >= node.right:
                            forced.setdefault(owner, set()).add((i, k))
                    elif distance < space:
                        for n in nets:
                            if (n != owner or k not in strip_tracks) and (n, i, k) in use:
                                model.add(use[n, i, k] == 0)
                    if k < top:
                        edge = grid.vertical_box(i, k)
                        if edge.touches(box) or edge.distance(box) < space:
                            for n in nets:
                                if (n != owner or not edge.touches(box)) and (n, i, k) in vertical:
                                    model.add(vertical[n, i, k] == 0)
        for n, cells in forced.items():
            for i, k in cells:
                model.add(use[n, i, k] == 1)
            for i, k in cells:
                if (i, k + 1) in cells:
                    model.add(vertical[n, i, k] == 1)

        # spacing and notch rules between grid elements
        for index, i in enumerate(columns):
            near = [j for j in columns[index + 1:] if j - i <= REACH]
            for k in tracks:
                for n in nets:
                    if (n, i, k) not in use:
                        continue
                    for j in near:
                        others = nodes_at(j, k, skip=n)
                        if others:
                            model.add(use[n, i, k] + sum(others) <= 1)
                    if (n, i, k) in horizontal:
                        after = following[i]
                        model.add_bool_or([~use[n, i, k], ~use[n, after, k], horizontal[n, i, k]])
                        # a used node, a gap, then the same net again within reach is a notch
                        for j in near[1:]:
                            if (n, j, k) in use:
                                model.add_bool_or([~use[n, i, k], use[n, after, k], ~use[n, j, k]])
                if k < top:
                    for n in nets:
                        if (n, i, k) not in vertical:
                            continue
                        for j in near:
                            others = nodes_at(j, k, vertical, skip=n)
                            if others:
                                model.add(vertical[n, i, k] + sum(others) <= 1)
                            if j - i >= 3 and (n, j, k) in vertical:
                                model.add(vertical[n, i, k] + vertical[n, j, k] <= 1)

        # gate pads: one per gate column on a track clear of Activ
        reach = template.device_pad_contact_to_activ
        legal = [k for k in tracks
                 if template.track(k) - reach >= devices.n_top and template.track(k) + reach <= devices.p_bottom]
        if not legal:
            raise RouteError(f"{name}: route: no track for gate contacts between the rows")
        pads = {}
        column_index = {grid.x(i): i for i in columns}
        for c, x in enumerate(devices.gates):
            net = devices.gate_nets[c]
            if net not in nets:
                continue
            i = column_index.get(x)
            if i not in following or i not in preceding:
                raise RouteError(f"{name}: route: gate column {c} is off the routing grid")
            before, after = preceding[i], following[i]
            choices = []
            for k in legal:
                p = model.new_bool_var(f"pad_{c}_{k}")
                pads[c, k] = p
                choices.append(p)
                model.add_bool_and([use[net, before, k], use[net, i, k], use[net, after, k],
                                    horizontal[net, before, k], horizontal[net, i, k]]).only_enforce_if(p)
            model.add_exactly_one(choices)
    
        # pins: one Metal1 run per pin over two neighbouring Metal2 tracks, wide enough for a Via1
        pins = {}
        pin_start = {}
        landing = template.device_via1 // 2 + template.device_via1_endcap
        metal2 = []
        j = 0
        while template.metal2_track(j) + landing + template.side_metal1 <= devices.width:
            if template.metal2_track(j) - landing >= template.side_metal1:
                metal2.append(j)
            j += 1
        for n in pin_nets:
            if n not in nets:
                continue
            options = []
            for k in tracks:
                for first in metal2:
                    last = first + 1
                    if last not in metal2:
                        continue
                    lows = [b for b in columns if grid.x(b) <= template.metal2_track(first) - grid.step]
                    highs = [b for b in columns if grid.x(b) >= template.metal2_track(last) + grid.step]
                    if not lows or not highs:
                        continue
                    low, high = lows[-1], highs[0]
                    span = [b for b in columns if low <= b <= high]
                    if not all(b in window[n] for b in span):
                        continue
                    q = model.new_bool_var(f"pin_{n}_{k}_{first}_{last}")
                    pins[n, k, first, last] = q
                    pin_start[n, k, first, last] = low
                    options.append(q)
                    model.add_bool_and([use[n, b, k] for b in span]).only_enforce_if(q)
                    model.add_bool_and([horizontal[n, b, k] for b in span[:-1]]).only_enforce_if(q)
            if not options:
                raise RouteError(f"{name}: route: no room for pin {n}")
            model.add_exactly_one(options)

        # a used node carries one of its net's edges
        for (n, i, k), var in use.items():
            incident = [horizontal.get((n, i, k)), horizontal.get((n, preceding.get(i), k)),
                        vertical.get((n, i, k)), vertical.get((n, i, k - 1))]
            model.add_bool_or([e for e in incident if e is not None]).only_enforce_if(var)

        # connectivity: a Boolean flow from the root terminal to each other terminal; one integer
        # flow a net was tried and proved far slower, since its relaxation is weaker
        for n in nets:
            terminals = []
            for strip in strips.get(n, []):
                cells = sorted(cell for cell in forced.get(n, set())
                               if grid.x(cell[0]) == strip.x and cell[1] in strip.tracks)
                if not cells:
                    raise RouteError(f"{name}: route: strip of {n} at x={strip.x} reaches no track")
                terminals.append([(cells[0], None)])
            for c in pad_columns.get(n, []):
                i = column_index[devices.gates[c]]
                terminals.append([((i, k), pads[c, k]) for k in legal])
            pin_terminal = [((pin_start[key], key[1]), q) for key, q in pins.items() if key[0] == n]
            if pin_terminal:
                terminals.append(pin_terminal)
            root, sinks = terminals[0], terminals[1:]
            arcs = []
            for (m, i, k), e in horizontal.items():
                if m == n:
                    arcs += [((i, k), (following[i], k), e), ((following[i], k), (i, k), e)]
            for (m, i, k), e in vertical.items():
                if m == n:
                    arcs += [((i, k), (i, k + 1), e), ((i, k + 1), (i, k), e)]
            for index, sink in enumerate(sinks):
                balance = {}
                for start, end, e in arcs:
                    f = model.new_bool_var(f"f_{n}_{index}_{start}_{end}")
                    model.add_implication(f, e)
                    balance.setdefault(start, []).append(-f)
                    balance.setdefault(end, []).append(f)
                value = {}
                for sign, group in ((-1, root), (1, sink)):
                    for cell, literal in group:
                        value.setdefault(cell, []).append(sign * (1 if literal is None else literal))
                for cell in set(balance) | set(value):
                    model.add(sum(balance.get(cell, [])) == sum(value.get(cell, [])))

        # least wire; pins take the shortest legal run
        wire = {n: sum(e * (following[i] - i) for (m, i, k), e in horizontal.items() if m == n)
                + sum(e for (m, i, k), e in vertical.items() if m == n) * (template.row_metal1_pitch // grid.step)
                for n in nets}
        model.minimize(sum(wire.values()))
        return model, wire, (use, horizontal, vertical, pads, pins)

    solves = []

    def run(model, stage, limit):
        solver, status = solve(model, limit)
        solves.append((stage, status, solver.deterministic_time))
        return solver, status

    def spent():
        return sum(time for _, _, time in solves)

    # any route at all first, which settles most orders that can't be routed in a few seconds
    model, wire, variables = formulate(nets)
    model.clear_objective()
    solver, status = run(model, "any route", limit)
    if status not in ("OPTIMAL", "FEASIBLE"):
        raise RouteError(f"{name}: route: no route found, {status}", status, spent(), solves=solves)
    first = _result(solver, status, grid, *variables, following)

    # each net alone: its least wire is a floor in the joint solve; one not proved in its
    # short limit gives no floor
    floors = {}
    for n in nets:
        model, wire, _ = formulate([n])
        solver, status = run(model, f"net {n} alone", FLOOR_LIMIT)
        if status == "OPTIMAL":
            floors[n] = round(solver.objective_value)

    def least(stage, pairs, hint, limit):
        model, wire, variables = formulate(nets)
        for n, floor in floors.items():
            model.add(wire[n] >= floor)
        for (a, b), floor in pairs.items():
            model.add(wire[a] + wire[b] >= floor)
        _hint(model, hint, variables, following)
        solver, status = run(model, stage, limit)
        return solver, status, variables

    solver, status, variables = least("least wire", {}, first, limit)
    if status == "FEASIBLE":
        # the joint bound is weak where nets crowd each other, and floors of pairs lift it
        found = _result(solver, status, grid, *variables, following)
        for n in nets:
            if n not in floors:
                model, wire, _ = formulate([n])
                solver, status = run(model, f"net {n} alone, longer", RETRY_FLOOR_LIMIT)
                if status == "OPTIMAL":
                    floors[n] = round(solver.objective_value)
        pairs = {}
        for a, b in itertools.combinations(nets, 2):
            model, wire, _ = formulate([a, b])
            model.add(wire[a] >= floors.get(a, 0))
            model.add(wire[b] >= floors.get(b, 0))
            solver, status = run(model, f"nets {a} and {b}", PAIR_LIMIT)
            if status == "OPTIMAL":
                pairs[a, b] = round(solver.objective_value)
        solver, status, variables = least("least wire again", pairs, found, RETRY * limit)
    if status != "OPTIMAL":
        raise RouteError(f"{name}: route: least-wire solve ended {status}, not OPTIMAL", status, spent(),
                         solves=solves)
    result = _result(solver, status, grid, *variables, following)
    result.deterministic_time = spent()
    result.solves = solves
    return result


def _hint(model, routing, variables, following):
    use, horizontal, vertical, _, _ = variables
    for (n, i, k), var in use.items():
        model.add_hint(var, routing.nodes.get((i, k)) == n)
    for (n, i, k), var in horizontal.items():
        model.add_hint(var, routing.horizontal.get((i, following[i], k)) == n)
    for (n, i, k), var in vertical.items():
        model.add_hint(var, routing.vertical.get((i, k)) == n)


def _result(solver, status, grid, use, horizontal, vertical, pads, pins, following):
    result = Routing(step=grid.step, status=status, deterministic_time=solver.deterministic_time,
                     wire=int(solver.objective_value))
    for key, var in use.items():
        if solver.value(var):
            result.nodes[key[1:]] = key[0]
    for key, var in horizontal.items():
        if solver.value(var):
            result.horizontal[(key[1], following[key[1]], key[2])] = key[0]
    for key, var in vertical.items():
        if solver.value(var):
            result.vertical[key[1:]] = key[0]
    for (c, k), var in pads.items():
        if solver.value(var):
            result.pads[c] = k
    for (n, k, first, last), var in pins.items():
        if solver.value(var):
            result.pins.setdefault(n, []).append((k, first, last))
    return result
