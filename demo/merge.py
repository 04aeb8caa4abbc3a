import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
# the script runs as demo/merge.py, which puts demo/ and not the project root on the path
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from template.derive import TECH_LEF  # noqa: E402

KIT = "ihp-sg13g2"
TECH = Path(KIT) / "libs.tech" / "klayout" / "tech"
EDGE_SEAL = (39, 0)
# the kit's filler scripts fill only inside the holes of an EdgeSeal ring, so the block gets
# a ring this far outside its die for the fill and loses it afterwards
RING = 5.0


class MergeError(Exception):
    pass


def kit_root():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise MergeError("PDK_ROOT is not set")
    return Path(kit)


def cells_of(def_path):
    cells = set()
    inside = False
    for line in Path(def_path).read_text().splitlines():
        words = line.split()
        if words[:1] == ["COMPONENTS"]:
            inside = True
        elif words[:2] == ["END", "COMPONENTS"]:
            return cells
        elif inside and words[:1] == ["-"] and len(words) >= 3:
            cells.add(words[2])
    raise MergeError(f"{def_path}: no COMPONENTS section")


def shapes(layout, cell):
    if cell is None:
        return None
    counts = []
    for index in layout.layer_indexes():
        if not cell.shapes(index).is_empty():
            info = layout.get_info(index)
            counts.append((info.layer, info.datatype, cell.shapes(index).size()))
    return sorted(counts)


def merge(def_path, lefs, gds_files, layer_map):
    for path in [def_path, *lefs, *gds_files, layer_map]:
        if not Path(path).is_file():
            raise MergeError(f"{path}: missing")
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(layer_map)
    config.lef_files = [str(path) for path in lefs]
    config.read_lef_with_def = False
    config.macro_layout_files = [str(path) for path in gds_files]
    config.produce_cell_outlines = False
    layout = db.Layout()
    layout.read(str(def_path), options)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MergeError(f"{def_path}: {len(tops)} top cells")
    top = tops[0]
    drawn = {Path(path).stem: path for path in gds_files}
    for name in sorted(cells_of(def_path)):
        if name not in drawn:
            raise MergeError(f"{name}: no GDS among the cells given")
        source = db.Layout()
        source.read(str(drawn[name]))
        cell = layout.cell(name)
        if cell is None or shapes(layout, cell) != shapes(source, source.cell(name)):
            raise MergeError(f"{name}: the merged cell is not the one drawn in {drawn[name]}")
    return layout, top


def fill(layout, top, work):
    kit = kit_root()
    script = kit / TECH / "scripts" / "filler.py"
    if not script.is_file():
        raise MergeError(f"{script}: missing")
    seal = layout.layer(*EDGE_SEAL)
    if not top.begin_shapes_rec(seal).at_end():
        raise MergeError("the block already has EdgeSeal shapes")
    # the die, whose outline the DEF reader draws
    die = top.bbox()
    ring = db.Region(die.enlarged(int(round(RING / layout.dbu)))) - db.Region(die)
    top.shapes(seal).insert(ring)
    unfilled = Path(work) / "unfilled.gds"
    filled = Path(work) / "filled.gds"
    layout.write(str(unfilled))
    top.shapes(seal).clear()
    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(kit))
    result = subprocess.run(
        ["klayout", "-n", "sg13g2", "-zz", "-r", str(script), "-rd", f"output_file={filled}", str(unfilled)],
        env=environment, capture_output=True, text=True)
    if result.returncode != 0 or not filled.is_file():
        raise MergeError(f"kit filler failed ({result.returncode}): {result.stdout[-2000:]}{result.stderr[-2000:]}")
    output = db.Layout()
    output.read(str(filled))
    if [cell.name for cell in output.top_cells()] != [top.name]:
        raise MergeError(f"kit filler left top cells {[cell.name for cell in output.top_cells()]}")
    output.clear_layer(output.layer(*EDGE_SEAL))
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(prog="merge")
    parser.add_argument("--def", dest="def_path", default="build/block/adder.def")
    parser.add_argument("--output", default="build/block/adder.gds")
    parser.add_argument("--lef", nargs="+")
    parser.add_argument("--gds", nargs="+")
    parser.add_argument("--no-fill", action="store_true")
    args = parser.parse_args(argv)
    try:
        kit = kit_root()
        lefs = args.lef or [kit / TECH_LEF, ROOT / "lef" / "fithel11t.lef", *sorted(ROOT.glob("cells/*/*.lef"))]
        gds_files = args.gds or sorted(ROOT.glob("build/gds/*.gds"))
        layout, top = merge(args.def_path, lefs, gds_files, kit / TECH / "sg13g2.map")
        if not args.no_fill:
            with tempfile.TemporaryDirectory() as work:
                layout = fill(layout, top, work)
        Path(args.output).parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        layout.write(args.output, options)
    except (MergeError, OSError, RuntimeError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    print(f"merge: {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
