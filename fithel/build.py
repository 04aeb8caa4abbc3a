import argparse
import multiprocessing
import os
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from concurrent.futures.process import BrokenProcessPool
from pathlib import Path

from fithel import draw, geometry, place, route, schematic, search, spec, switch
from fithel import template as template_module
from fithel.usage import core_minutes
from fithel.views import lef
from template import derive

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("TH23X1", "TH22RX1", "TH33X1", "TH22X1", "TH12X1", "INVX1", "TAP", "FILL1")
CORE_MINUTES_BUDGET = 12
ERRORS = (spec.SpecError, template_module.TemplateError, place.PlaceError, route.RouteError,
          geometry.GeometryError, search.SearchError, draw.DrawError, lef.LefError, OSError)


def build(name, root, build_dir, report, sizes=None):
    template = template_module.load(root / "template" / "fithel11t.toml")
    cell = spec.cell(name, path=root / "specs" / "cells.toml")
    views = build_dir / "cells" / name
    cdl = schematic.write(name, root, views, sizes)
    gds = build_dir / "gds" / f"{name}.gds"
    if cell.function == "tap":
        draw.tap_cell(name, template, gds)
        report(f"{name}: draw: {template.tap_sites} sites, {gds.name} written")
    elif cell.function == "fill":
        draw.fill_cell(name, template, gds)
        report(f"{name}: draw: 1 site, {gds.name} written")
    else:
        switch.check(cell, cdl)
        report(f"{name}: schematic: matches the reference model in every state")
        _, ports, devices = schematic.read_cdl(cdl)
        budgets = root / "specs" / "budgets.toml"
        layout = search.search(name, devices, ports, template, report, limit=search.route_limit(name, budgets),
                               budget=search.budget(name, budgets))
        (views / f"{name}.solves").write_text("\n".join(layout.lines) + "\n")
        search.check_budget(name, layout.total, budgets)
        placement, routing = layout.placement, layout.routing
        columns = f"{placement.columns} column" + ("s" if placement.columns > 1 else "")
        report(f"{name}: place: {placement.sites} sites, {columns}, least placeable {layout.least}, "
               f"{placement.status} in {layout.placing:.3f} deterministic s")
        report(f"{name}: route: {placement.sites} sites, {routing.status} in {routing.deterministic_time:.3f} "
               f"deterministic s, wire {routing.wire}, {layout.total:.3f} deterministic s of solves in all "
               f"(budget {search.budget(name, budgets):g})")
        draw.logic_cell(name, layout.shapes, routing, template, gds)
        report(f"{name}: draw: {placement.sites} sites, {gds.name} written")
    lef.write_cell(name, gds, template, views / f"{name}.lef", cell)
    report(f"{name}: views: {', '.join(path.name for path in sorted(views.iterdir()) if path.suffix != '.solves')}")
    return gds


def check_template(root):
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise template_module.TemplateError("template: PDK_ROOT is not set")
    try:
        text = derive.render(*derive.derive(kit))
    except derive.DeriveError as error:
        raise template_module.TemplateError(f"template: {error}") from None
    committed = root / "template" / "fithel11t.toml"
    if not committed.is_file() or committed.read_text() != text:
        raise template_module.TemplateError(f"template: {committed} differs from the kit's rules: run make template")


def remove_cell(name, build_dir):
    shutil.rmtree(build_dir / "cells" / name, ignore_errors=True)
    (build_dir / "gds" / f"{name}.gds").unlink(missing_ok=True)


def say(line):
    # each stage is printed as it ends, so that a long build shows its progress; a line is one write, which
    # the workers' shared standard output keeps whole
    print(line, flush=True)


def build_cell(name, build_dir, sizes=None):
    start = time.monotonic()
    try:
        build(name, ROOT, build_dir, say, sizes)
    except ERRORS as error:
        # leave no half-built cell behind
        remove_cell(name, build_dir)
        return str(error)
    say(f"{name}: built in {time.monotonic() - start:.1f} s")
    return None


def build_cells(names, build_dir, jobs, sizes=None):
    if jobs == 1:
        for name in names:
            yield build_cell(name, build_dir, sizes)
        return
    # spawn the workers, never fork them: numpy's BLAS threads already run here and a fork copies their locks
    context = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(jobs, mp_context=context) as pool:
        futures = [pool.submit(build_cell, name, build_dir, sizes) for name in names]
        for name, future in zip(names, futures):
            try:
                yield future.result()
            except BrokenProcessPool:
                remove_cell(name, build_dir)
                yield f"{name}: the process building the cell ended abruptly"


def job_count(text):
    jobs = int(text)
    if jobs < 1:
        raise argparse.ArgumentTypeError(f"{text}: give one job or more")
    return jobs


def main(argv=None):
    start = time.monotonic()
    parser = argparse.ArgumentParser(prog="fithel.build")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--build", default=str(ROOT / "build"))
    parser.add_argument("--jobs", type=job_count, default=os.cpu_count() or 1)
    # make probe builds the sizer's choices that the library does not draw yet from their own table
    parser.add_argument("--sizes", type=Path, default=ROOT / "specs" / "sizes.toml")
    args = parser.parse_args(argv)
    build_dir = Path(args.build)
    # build a name given twice once, as two workers would write the same files
    names = list(dict.fromkeys(args.cells))
    try:
        check_template(ROOT)
        template = template_module.load(ROOT / "template" / "fithel11t.toml")
        for name in names:
            spec.cell(name, path=ROOT / "specs" / "cells.toml")
        lef.write_site(template, build_dir / "lef" / "fithel11t.lef")
    except ERRORS as error:
        print(f"fithel: {error}", file=sys.stderr)
        return 1
    failed = False
    for error in build_cells(names, build_dir, min(args.jobs, len(names)), args.sizes.resolve()):
        if error is not None:
            print(f"fithel: {error}", file=sys.stderr, flush=True)
            failed = True
    cells = "cell" if len(names) == 1 else "cells"
    print(f"build: {len(names)} {cells} in {time.monotonic() - start:.1f} s wall, "
          f"{core_minutes():.1f} core-minutes (budget {CORE_MINUTES_BUDGET})")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
