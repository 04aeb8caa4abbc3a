import sys
from dataclasses import dataclass

from ortools.sat.python import cp_model

from fithel import template as template_module
from fithel.geometry import RAILS, needs_contact, terminal_counts

SEED = 1
DETERMINISTIC_LIMIT = 20.0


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
class Placement:
    cell: str
    ports: list
    sites: int
    gates: list
    rows: dict
    status: str
    deterministic_time: float
    span_status: str = ""
    span_time: float = 0.0


def pitch_units(template, shared_net, counts, ports):
    step = template.grid_gate
    if shared_net is None:
        return template.pitch_broken // step
    if not needs_contact(shared_net, counts, ports):
        return template.pitch_padded // step
    return template.pitch_contacted // step


def solve(model, limit):
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = SEED
    solver.parameters.max_deterministic_time = limit
    status = solver.solve(model)
    return solver, solver.status_name(status)


def place(name, devices, ports, template=None, limit=DETERMINISTIC_LIMIT, wider=0):
    template = template or template_module.load()
    rows = {"p": [d for d in devices if d.kind == "p"], "n": [d for d in devices if d.kind == "n"]}
    if len(rows["p"]) != len(rows["n"]):
        raise PlaceError(f"{name}: place: the rows hold {len(rows['p'])} PMOS and "
                         f"{len(rows['n'])} NMOS; this placer pairs every column")
    columns = len(rows["p"])
    counts = terminal_counts(devices)
    rails = RAILS
    step = template.grid_gate
    model = cp_model.CpModel()
    column, flip, at = {}, {}, {}
    for kind, members in rows.items():
        for device in members:
            column[device.name] = model.new_int_var(0, columns - 1, f"column_{device.name}")
            flip[device.name] = model.new_bool_var(f"flip_{device.name}")
            for c in range(columns):
                at[device.name, c] = model.new_bool_var(f"at_{device.name}_{c}")
                model.add(column[device.name] == c).only_enforce_if(at[device.name, c])
                model.add(column[device.name] != c).only_enforce_if(~at[device.name, c])
        model.add_all_different(column[d.name] for d in members)
    # a column's P and N share one vertical gate
    for p in rows["p"]:
        for n in rows["n"]:
            if p.gate != n.gate:
                model.add(column[p.name] != column[n.name])

    largest = max(template.pitch_broken // step, 1)
    x = [model.new_int_var(0, 4 * columns * largest + 100, f"x_{c}") for c in range(columns)]
    model.add(x[0] >= template.side_first_gate // step)
    need = [model.new_int_var(0, largest, f"need_{c}") for c in range(columns - 1)]
    spare = [model.new_bool_var(f"spare_{c}") for c in range(columns - 1)]
    for c in range(columns - 1):
        model.add(x[c + 1] - x[c] >= need[c] + spare[c])
        for kind, members in rows.items():
            for a in members:
                for b in members:
                    if a is b:
                        continue
                    for flip_a in (False, True):
                        for flip_b in (False, True):
                            right = Slot(a, flip_a).right
                            left = Slot(b, flip_b).left
                            shared = right if right == left else None
                            units = pitch_units(template, shared, counts, ports)
                            condition = [at[a.name, c], at[b.name, c + 1],
                                         flip[a.name] if flip_a else ~flip[a.name],
                                         flip[b.name] if flip_b else ~flip[b.name]]
                            model.add(need[c] >= units).only_enforce_if(condition)
    site_units = template.row_site_width // step
    end_units = -(-(template.side_contact + template.device_contact_to_gate) // step)
    most_sites = (4 * columns * largest + 100) // site_units + 2
    sites = model.new_int_var(1, most_sites, "sites")
    model.add(site_units * sites >= x[columns - 1] + end_units)
    model.minimize(sites)
    solver, status = solve(model, limit)
    if status != "OPTIMAL":
        raise PlaceError(f"{name}: place: width solve ended {status}, not OPTIMAL")
    width_time = solver.deterministic_time
    best = solver.value(sites)

    # second solve: the width plus any widening the router asked for, least summed span of the
    # nets, then one spare grid step in as many gaps as fit, then packed to the left
    model.clear_objective()
    best += wider
    model.add(sites == best)
    spans = []
    nets = sorted({net for d in devices for net in (d.drain, d.source, d.gate)} - set(rails))
    for net in nets:
        touching = [d for d in devices if net in (d.drain, d.source, d.gate)]
        if len(touching) < 2:
            continue
        low = model.new_int_var(0, columns - 1, f"low_{net}")
        high = model.new_int_var(0, columns - 1, f"high_{net}")
        model.add_min_equality(low, [column[d.name] for d in touching])
        model.add_max_equality(high, [column[d.name] for d in touching])
        spans.append(high - low)
    model.minimize(sum(spans) * 100000 - sum(spare) * 1000 + sum(x))
    solver, span_status = solve(model, limit)
    if span_status != "OPTIMAL":
        raise PlaceError(f"{name}: place: span solve ended {span_status}, not OPTIMAL")

    gates = [solver.value(x[c]) * step for c in range(columns)]
    placed = {kind: [None] * columns for kind in rows}
    for kind, members in rows.items():
        for device in members:
            placed[kind][solver.value(column[device.name])] = Slot(device, bool(solver.value(flip[device.name])))
    return Placement(name, list(ports), best, gates, placed, status, width_time, span_status,
                     solver.deterministic_time)


def main(argv):
    from fithel import schematic
    for cdl in argv[1:]:
        try:
            name, ports, found = schematic.read_cdl(cdl)
            result = place(name, found, ports)
        except (PlaceError, schematic.spec.SpecError) as error:
            print(f"fithel: {error}", file=sys.stderr)
            return 1
        print(f"{name}: {result.sites} sites, {result.status} in {result.deterministic_time:.3f}")
        for c, x in enumerate(result.gates):
            p, n = result.rows["p"][c], result.rows["n"][c]
            print(f"  x={x / 1000:.2f} P {p.device.name} {p.left}|{p.device.gate}|{p.right}"
                  f"  N {n.device.name} {n.left}|{n.device.gate}|{n.right}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
