from dataclasses import dataclass, field
from pathlib import Path

from fithel import geometry, place, route, spec

BUDGETS = Path(__file__).resolve().parent.parent / "specs" / "budgets.toml"
# orders tried at one width before the cell is widened by a site, and the widenings allowed
CLASSES = 4
WIDER = 2


class SearchError(Exception):
    pass


@dataclass
class Layout:
    placement: object
    shapes: object
    routing: object
    least: int
    lines: list = field(default_factory=list)
    total: float = 0.0


def budget(name, path=BUDGETS):
    value = spec.read_toml(path).get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise SearchError(f"{path}: {name}: no positive solve budget")
    return float(value)


def check_budget(name, total, path=BUDGETS):
    allowed = budget(name, path)
    if total > allowed:
        raise SearchError(f"{name}: search: {total:.3f} deterministic s of solves, over the budget of {allowed:g}")


def search(name, devices, ports, template, report=print, classes=CLASSES, wider=WIDER):
    placer = place.Placer(name, devices, ports, template)
    lines = []
    seen = 0
    total = 0.0

    def log(line):
        lines.append(line)
        report(line)

    def log_placer():
        nonlocal seen, total
        for solve in placer.solves[seen:]:
            log(solve.line(name))
            total += solve.deterministic_time
        seen = len(placer.solves)

    def log_router(where, solves):
        for stage, status, time in solves:
            log(f"{name}: route: {stage}, {where}: {status} in {time:.3f} deterministic s")

    least = placer.least_width()
    log_placer()
    hint = None
    for sites in range(least, least + wider + 1):
        cuts = []
        for _ in range(classes):
            placement = placer.place(sites, cuts)
            log_placer()
            if placement is None:
                log(f"{name}: no order left in {sites} sites")
                break
            shapes = geometry.build(placement, template)
            where = f"{placement.columns} columns, {sites} sites"
            try:
                routing = route.route(name, placement, shapes, template, hint=hint)
            except route.RouteError as error:
                if not error.status:
                    raise
                log_router(where, error.solves)
                total += error.deterministic_time
                log(f"{name}: route, {where}: {error.status} in "
                    f"{error.deterministic_time:.3f} deterministic s")
                if error.routing is not None:
                    hint = error.routing
                cuts.append(placement.order)
                continue
            log_router(where, routing.solves)
            total += routing.deterministic_time
            log(f"{name}: route, {where}: {routing.status} in "
                f"{routing.deterministic_time:.3f} deterministic s, wire {routing.wire}")
            log(f"{name}: {sites} sites, least placeable {least}, {total:.3f} deterministic s in all")
            return Layout(placement, shapes, routing, least, lines, total)
    raise route.RouteError(f"{name}: route: no order routed in {least} to {least + wider} sites, "
                           f"{classes} orders a width", "INFEASIBLE", total)
