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
    placing: float = 0.0


def budget(name, path=BUDGETS):
    value = spec.read_toml(path).get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise SearchError(f"{path}: {name}: no positive solve budget")
    return float(value)


def route_limit(name, path=BUDGETS):
    # a cell's own limit for each routing solve, where the router's default does not serve it
    table = spec.read_toml(path).get("route", {})
    if not isinstance(table, dict):
        raise SearchError(f"{path}: route: not a table of limits")
    value = table.get(name, route.DETERMINISTIC_LIMIT)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise SearchError(f"{path}: route: {name}: no positive limit")
    return float(value)


def check_budget(name, total, path=BUDGETS):
    allowed = budget(name, path)
    if total > allowed:
        raise SearchError(f"{name}: search: {total:.3f} deterministic s of solves, over the budget of {allowed:g}")


def order_text(order):
    return " ".join(f"{finger}:{column}" for finger, column in order.slots)


def search(name, devices, ports, template, report=print, classes=CLASSES, wider=WIDER,
           limit=route.DETERMINISTIC_LIMIT, budget=None):
    placer = place.Placer(name, devices, ports, template)
    lines = []
    seen = 0
    total = 0.0
    placing = 0.0

    def log_placer():
        nonlocal seen, total, placing
        for solve in placer.solves[seen:]:
            lines.append(solve.line(name))
            total += solve.deterministic_time
            placing += solve.deterministic_time
        seen = len(placer.solves)

    def log_router(where, solves):
        for stage, status, time in solves:
            lines.append(f"{name}: route: {stage}, {where}: {status} in {time:.3f} deterministic s")

    def spend():
        # stop once the solves pass the budget, since the build fails the cell then anyway
        if budget is not None and total > budget:
            raise SearchError(f"{name}: search: {total:.3f} deterministic s of solves, over the budget of "
                              f"{budget:g}, least placeable {least} sites; the last solve: {lines[-1]}")

    least = placer.least_width()
    log_placer()
    spend()
    for sites in range(least, least + wider + 1):
        cuts = []
        for _ in range(classes):
            placement = placer.place(sites, cuts)
            log_placer()
            spend()
            if placement is None:
                lines.append(f"{name}: no order left in {sites} sites")
                break
            shapes = geometry.build(placement, template)
            where = f"{placement.columns} columns, {sites} sites"
            try:
                routing = route.route(name, placement, shapes, template, limit=limit)
            except route.RouteError as error:
                if not error.status:
                    raise
                log_router(where, error.solves)
                total += error.deterministic_time
                lines.append(f"{name}: route, {where}: {error.status} in {error.deterministic_time:.3f} deterministic s")
                spend()
                # only a proof that the order can't be routed may cut it; a limit reached proves nothing
                if error.status != "INFEASIBLE":
                    raise SearchError(f"{name}: search: the route of order {order_text(placement.order)} in {where} "
                                      f"ended {error.status} in {error.deterministic_time:.3f} deterministic s, "
                                      "and only INFEASIBLE cuts an order") from None
                cuts.append(placement.order)
                line = (f"{name}: cut: order {order_text(placement.order)} in {where}, INFEASIBLE in "
                        f"{error.deterministic_time:.3f} deterministic s")
                lines.append(line)
                report(line)
                continue
            log_router(where, routing.solves)
            total += routing.deterministic_time
            lines.append(f"{name}: route, {where}: {routing.status} in "
                         f"{routing.deterministic_time:.3f} deterministic s, wire {routing.wire}")
            lines.append(f"{name}: {sites} sites, least placeable {least}, {total:.3f} deterministic s in all")
            return Layout(placement, shapes, routing, least, lines, total, placing)
    raise route.RouteError(f"{name}: route: no order routed in {least} to {least + wider} sites, "
                           f"{classes} orders a width", "INFEASIBLE", total)
