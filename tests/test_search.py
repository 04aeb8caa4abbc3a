import shutil
from pathlib import Path

import pytest

from fithel import build, route, schematic, search, spec, template
from fithel.search import SearchError
from fithel.spec import SpecError

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = template.load()


def generated(name):
    cell = spec.cell(name)
    return name, schematic.devices(cell, spec.sizes(name)), schematic.ports(cell)


def budgets(tmp_path, text):
    path = tmp_path / "budgets.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("total, passes", [(12.0, True), (11.999, True), (12.001, False)])
def test_budget_limit(tmp_path, total, passes):
    path = budgets(tmp_path, "TH22X1 = 12\n")
    if passes:
        search.check_budget("TH22X1", total, path)
    else:
        with pytest.raises(SearchError, match="over the budget of 12"):
            search.check_budget("TH22X1", total, path)


@pytest.mark.parametrize("text, message", [
    ("INVX1 = 1\n", "no positive solve budget"),
    ("TH22X1 = 0\n", "no positive solve budget"),
    ("TH22X1 = -3\n", "no positive solve budget"),
    ("TH22X1 = true\n", "no positive solve budget"),
    ("TH22X1 = \"12\"\n", "no positive solve budget"),
])
def test_budget_refused(tmp_path, text, message):
    with pytest.raises(SearchError, match=message):
        search.budget("TH22X1", budgets(tmp_path, text))


def test_budget_file_garbled(tmp_path):
    with pytest.raises(SpecError, match="garbled TOML"):
        search.budget("TH22X1", budgets(tmp_path, "TH22X1 = = 12\n"))


def test_budget_file_missing(tmp_path):
    with pytest.raises(SpecError, match="cannot read: No such file"):
        search.budget("TH22X1", tmp_path / "budgets.toml")


def test_every_library_cell_has_a_budget():
    for name in build.CELLS:
        if spec.cell(name).function not in ("tap", "fill"):
            assert search.budget(name) > 0


def test_build_fails_over_budget(tmp_path):
    root = tmp_path / "root"
    for folder in ("specs", "template"):
        shutil.copytree(ROOT / folder, root / folder, ignore=shutil.ignore_patterns("__pycache__"))
    (root / "specs" / "budgets.toml").write_text("INVX1 = 0.001\n")
    with pytest.raises(SearchError, match="INVX1: search: .* over the budget of 0.001"):
        build.build("INVX1", root, tmp_path / "tmp_build", print)


class Router:
    # stands in for the router: refuses the first orders it is given, then routes
    def __init__(self, refusals):
        self.refusals = refusals
        self.orders = []

    def __call__(self, name, placement, shapes, template, **options):
        self.orders.append((placement.sites, placement.order))
        if len(self.orders) <= self.refusals:
            raise route.RouteError(f"{name}: route: refused", "INFEASIBLE", 1.5)
        return route.Routing(status="OPTIMAL", deterministic_time=2.0, wire=10)


@pytest.mark.parametrize("refusals, sites", [(0, 6), (1, 6), (2, 7)])
def test_cut_then_widen(monkeypatch, refusals, sites):
    # the C-element has two orders in its least width of 6 sites, so a third refusal widens it
    router = Router(refusals)
    monkeypatch.setattr(route, "route", router)
    lines = []
    layout = search.search(*generated("TH22X1"), TEMPLATE, lines.append)
    assert layout.least == 6
    assert layout.placement.sites == sites
    assert len(router.orders) == refusals + 1
    six = [order for width, order in router.orders if width == 6]
    assert len(set(six)) == len(six)
    # the search reports each order it cuts, and logs every solve
    assert len(lines) == refusals
    assert all(line.startswith("TH22X1: cut: order ") and line.endswith(", INFEASIBLE in 1.500 deterministic s")
               for line in lines)
    assert layout.lines[-1].startswith(f"TH22X1: {sites} sites, least placeable 6")
    # the placer's solves take well under a deterministic second here
    assert 1.5 * refusals + 2.0 <= layout.total < 1.5 * refusals + 3.0


def test_no_order_routes(monkeypatch):
    monkeypatch.setattr(route, "route", Router(1000))
    with pytest.raises(route.RouteError, match="no order routed in 6 to 7 sites"):
        search.search(*generated("TH22X1"), TEMPLATE, print, classes=2, wider=1)


def test_router_error_without_status_stops(monkeypatch):
    def broken(name, *arguments, **options):
        raise route.RouteError(f"{name}: route: no room for pin A")
    monkeypatch.setattr(route, "route", broken)
    with pytest.raises(route.RouteError, match="no room for pin A"):
        search.search(*generated("TH22X1"), TEMPLATE, print)


@pytest.mark.parametrize("status", ["UNKNOWN", "FEASIBLE", "MODEL_INVALID"])
def test_only_infeasible_cuts(monkeypatch, status):
    orders = []

    def stopped(name, placement, shapes, template, **options):
        orders.append(placement.order)
        raise route.RouteError(f"{name}: route: stopped", status, 7.25)
    monkeypatch.setattr(route, "route", stopped)
    with pytest.raises(SearchError) as caught:
        search.search(*generated("TH22X1"), TEMPLATE, print)
    assert len(orders) == 1
    message = str(caught.value)
    assert message.startswith(f"TH22X1: search: the route of order {search.order_text(orders[0])} in 4 columns, 6 "
                              f"sites ended {status} in 7.250 deterministic s")


def test_small_limit_fails_the_search():
    with pytest.raises(SearchError, match=r"in 4 columns, 6 sites ended UNKNOWN in 0\.00\d deterministic s"):
        search.search(*generated("TH22X1"), TEMPLATE, print, limit=0.001)


def test_small_limit_fails_the_build(tmp_path):
    root = tmp_path / "root"
    for folder in ("specs", "template"):
        shutil.copytree(ROOT / folder, root / folder, ignore=shutil.ignore_patterns("__pycache__"))
    budgets = root / "specs" / "budgets.toml"
    text = budgets.read_text()
    assert "\n[route]\n" in text
    budgets.write_text(text.replace("\n[route]\n", "\n[route]\nTH22X1 = 0.001\n"))
    with pytest.raises(SearchError, match="TH22X1: search: .* ended UNKNOWN"):
        build.build("TH22X1", root, tmp_path / "tmp_build", print)


@pytest.mark.parametrize("text, limit", [("TH22X1 = 60\n", route.DETERMINISTIC_LIMIT),
                                         ("[route]\nTH23X1 = 300\n", route.DETERMINISTIC_LIMIT),
                                         ("[route]\nTH22X1 = 0.5\n", 0.5), ("[route]\nTH22X1 = 300\n", 300.0)])
def test_route_limit(tmp_path, text, limit):
    assert search.route_limit("TH22X1", budgets(tmp_path, text)) == limit


@pytest.mark.parametrize("text, message", [
    ("route = 3\n", "route: not a table of limits"),
    ("[route]\nTH22X1 = 0\n", "route: TH22X1: no positive limit"),
    ("[route]\nTH22X1 = -1\n", "route: TH22X1: no positive limit"),
    ("[route]\nTH22X1 = true\n", "route: TH22X1: no positive limit"),
    ("[route]\nTH22X1 = \"60\"\n", "route: TH22X1: no positive limit"),
])
def test_route_limit_refused(tmp_path, text, message):
    with pytest.raises(SearchError, match=message):
        search.route_limit("TH22X1", budgets(tmp_path, text))


@pytest.mark.parametrize("budget, routed", [(3.5, True), (2.95, False)])
def test_search_stops_past_its_budget(monkeypatch, budget, routed):
    # two refusals of 1.5 deterministic s each and the placer's tenth or two pass a budget of 2.95 but not
    # one of 3.5, which the search checks after every solve but the last route
    router = Router(2)
    monkeypatch.setattr(route, "route", router)
    if routed:
        search.search(*generated("TH22X1"), TEMPLATE, print, budget=budget)
        assert len(router.orders) == 3
        return
    with pytest.raises(SearchError, match=r"TH22X1: search: 3\.\d+ deterministic s of solves, over the budget of "
                                          r"2\.95, least placeable 6 sites; the last solve: TH22X1: route, 4 "
                                          r"columns, 6 sites: INFEASIBLE"):
        search.search(*generated("TH22X1"), TEMPLATE, print, budget=budget)
    assert len(router.orders) == 2
