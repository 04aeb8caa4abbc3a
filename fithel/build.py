import argparse
import os
import shutil
import sys
import time
from pathlib import Path

from fithel import draw, geometry, place, route, schematic, spec
from fithel import template as template_module
from fithel.views import lef
from template import derive

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("INVX1", "TH22X1", "TAP", "FILL1")
WIDER = 2
ERRORS = (spec.SpecError, template_module.TemplateError, place.PlaceError, route.RouteError,
          draw.DrawError, lef.LefError, OSError)


def build(name, root, build_dir, report):
    template = template_module.load(root / "template" / "fithel11t.toml")
    cell = spec.cell(name, path=root / "specs" / "cells.toml")
    views = build_dir / "cells" / name
    cdl = schematic.write(name, root, views)
    gds = build_dir / "gds" / f"{name}.gds"
    if cell.function == "tap":
        draw.tap_cell(name, template, gds)
        report(f"{name}: {template.tap_sites} sites, drawn")
    elif cell.function == "fill":
        draw.fill_cell(name, template, gds)
        report(f"{name}: 1 site, drawn")
    else:
        _, ports, devices = schematic.read_cdl(cdl)
        # a route proved infeasible sends the placer one site wider, up to WIDER times
        for wider in range(WIDER + 1):
            placement = place.place(name, devices, ports, template, wider=wider)
            report(f"{name}: place {placement.sites} sites, width solve {placement.status} in "
                   f"{placement.deterministic_time:.3f}, span solve {placement.span_status} in "
                   f"{placement.span_time:.3f} deterministic s")
            shapes = geometry.build(placement, template)
            try:
                routing = route.route(name, placement, shapes, template)
                break
            except route.RouteError as error:
                if error.status != "INFEASIBLE" or wider == WIDER:
                    raise
                report(f"{name}: route INFEASIBLE in {placement.sites} sites, proved in "
                       f"{error.deterministic_time:.3f} deterministic s")
        report(f"{name}: route wire {routing.wire}, pins {sum(map(len, routing.pins.values()))}, "
               f"{routing.status} in {routing.deterministic_time:.3f} deterministic s")
        draw.logic_cell(name, shapes, routing, template, gds)
    lef.write_cell(name, gds, template, views / f"{name}.lef", cell)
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fithel.build")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--build", default=str(ROOT / "build"))
    args = parser.parse_args(argv)
    build_dir = Path(args.build)
    try:
        check_template(ROOT)
        template = template_module.load(ROOT / "template" / "fithel11t.toml")
        for name in args.cells:
            spec.cell(name, path=ROOT / "specs" / "cells.toml")
        lef.write_site(template, build_dir / "lef" / "fithel11t.lef")
        for name in args.cells:
            start = time.monotonic()
            try:
                build(name, ROOT, build_dir, print)
            except ERRORS:
                # leave no half-built cell behind
                shutil.rmtree(build_dir / "cells" / name, ignore_errors=True)
                (build_dir / "gds" / f"{name}.gds").unlink(missing_ok=True)
                raise
            print(f"{name}: built in {time.monotonic() - start:.1f} s")
    except ERRORS as error:
        print(f"fithel: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
