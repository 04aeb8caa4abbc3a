import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from fithel import template as template_module
from template.derive import TECH_LEF

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "block"
ROUTED = ROOT / "build" / "block" / "adder.def"
TEMPLATE = template_module.load(ROOT / "template" / "fithel11t.toml")
ORIENTATIONS = ("N", "FS")
KIT_LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / TECH_LEF
PROBE = """module probe_block ();
  wire a, b, c, d, y, z;
  PROBE upright (.A(a), .B(b), .Y(y));
  PROBE flipped (.A(c), .B(d), .Y(z));
endmodule
"""


class BlockError(Exception):
    pass


def read_def(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BlockError(f"{path}: unreadable: {error}") from None
    text = re.sub(r"#[^\n]*", "", text)
    units = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    die = re.search(r"^\s*DIEAREA\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*;", text, re.M)
    section = re.search(r"^\s*COMPONENTS\s+(\d+)\s*;(.*?)^\s*END\s+COMPONENTS\b", text, re.M | re.S)
    for name, found in (("UNITS", units), ("DIEAREA", die), ("COMPONENTS", section)):
        if not found:
            raise BlockError(f"{path}: no {name} statement")
    tracks = {}
    for line in re.findall(r"^\s*TRACKS\b[^;]*;?", text, re.M):
        found = re.fullmatch(r"\s*TRACKS\s+([XY])\s+(-?\d+)\s+DO\s+(\d+)\s+STEP\s+(\d+)\s+LAYER\s+([^;]+);", line)
        if not found:
            raise BlockError(f"{path}: unparsed: {line.strip()}")
        axis, start, count, step = found.group(1), *map(int, found.group(2, 3, 4))
        for layer in found.group(5).split():
            tracks.setdefault((layer, axis), []).append((start, count, step))
    components = []
    statements = [s.strip() for s in section.group(2).split(";") if s.strip()]
    for statement in statements:
        found = re.fullmatch(r"-\s+(\S+)\s+(\S+)\s+.*?\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)(?:\s+\+.*)?",
                             statement, re.S)
        if not found:
            raise BlockError(f"{path}: unparsed component: {' '.join(statement.split())}")
        name, master, x, y, orientation = found.groups()
        components.append((name, master, int(x), int(y), orientation))
    if len(components) != int(section.group(1)):
        raise BlockError(f"{path}: COMPONENTS {section.group(1)} lists {len(components)}")
    return int(units.group(1)), tuple(map(int, die.groups())), tracks, components


def read_points(path):
    points = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#") or words[0] == "pin":
            continue
        if len(words) < 2 or not words[1].isdigit() or int(words[1]) != len(words) - 2:
            raise BlockError(f"{path}: unparsed: {line}")
        try:
            points[words[0]] = [tuple(round(float(value) * 1000) for value in word.split("/", 1)) for word in words[2:]]
        except ValueError:
            raise BlockError(f"{path}: unparsed: {line}") from None
        if any(len(point) != 2 for point in points[words[0]]):
            raise BlockError(f"{path}: unparsed: {line}")
    return points


def read_macro(path):
    text = Path(path).read_text()
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.M)
    if not size:
        raise BlockError(f"{path}: no SIZE")
    pins = {}
    for name, body in re.findall(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        if re.search(r"\bUSE\s+(POWER|GROUND)\b", body):
            continue
        rects = []
        for layer, shapes in re.findall(r"LAYER\s+(\S+)\s*;(.*?)(?=LAYER|END)", body, re.S):
            if layer == "Metal1":
                rects += [tuple(round(float(v) * 1000) for v in rect)
                          for rect in re.findall(r"RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", shapes)]
        pins[name] = rects
    return tuple(round(float(v) * 1000) for v in size.groups()), pins


def crossings(width, rects):
    columns = [TEMPLATE.metal2_track(j) for j in range(width // TEMPLATE.row_metal2_pitch + 1)]
    rows = [TEMPLATE.track(k) for k in TEMPLATE.signal_tracks()]
    return sorted({(x, y) for x in columns for y in rows for left, bottom, right, top in rects
                   if 0 < x < width and left <= x <= right and bottom <= y <= top})


def access_points(master, cells):
    folder = Path(cells) / master
    lef = folder / f"{master}.lef"
    if not lef.is_file():
        raise BlockError(f"{master}: no {lef}")
    (width, height), pins = read_macro(lef)
    report = folder / f"{master}.pins.txt"
    if report.is_file():
        points = read_points(report)
        if set(points) != set(pins):
            raise BlockError(f"{report}: pins {sorted(points)}, LEF {sorted(pins)}")
    else:
        points = {pin: crossings(width, rects) for pin, rects in pins.items()}
    for pin, found in points.items():
        if not found:
            raise BlockError(f"{master}: pin {pin} has no access point")
    return (width, height), points


def on_track(value, patterns):
    return any(0 <= value - start <= (count - 1) * step and (value - start) % step == 0
               for start, count, step in patterns)


def misses(def_path, cells=ROOT / "cells"):
    units, die, tracks, components = read_def(def_path)
    if units != 1000:
        raise BlockError(f"{def_path}: {units} units a micron, the access points are in nm")
    columns = tracks.get(("Metal2", "X"))
    if not columns:
        raise BlockError(f"{def_path}: no Metal2 TRACKS X")
    masters = {}
    found = []
    checked = 0
    for name, master, x, y, orientation in components:
        if master not in masters:
            masters[master] = access_points(master, cells)
        (width, height), points = masters[master]
        if orientation not in ORIENTATIONS:
            raise BlockError(f"{name}: orientation {orientation}, only {' and '.join(ORIENTATIONS)} are read")
        if not (die[0] <= x and x + width <= die[2] and die[1] <= y and y + height <= die[3]):
            raise BlockError(f"{name}: outside the die")
        for pin, where in sorted(points.items()):
            for px, py in where:
                placed = (x + px, y + (py if orientation == "N" else height - py))
                checked += 1
                if not on_track(placed[0], columns):
                    found.append(f"{name}/{pin} at {placed[0] / units}/{placed[1] / units}")
    return checked, found


def test_routed_block():
    checked, found = misses(ROUTED)
    assert checked > 0
    assert found == []


def test_tracks_of_synthetic_block():
    # INVX1 upright holds 4 points, TH22X1 flipped 6
    checked, found = misses(CASES / "ongrid.def")
    assert checked == 4 + 6
    assert found == []


def test_flipped_instance_off_grid():
    # TH22X1 at x = 1.98 um, 0.06 um right of its sites; FS puts A's 2.52 um at 9.24 + 4.62 - 2.52
    checked, found = misses(CASES / "offgrid.def")
    assert found == ["flipped/A at 2.7/11.34", "flipped/A at 3.18/11.34", "flipped/B at 2.22/12.18",
                     "flipped/B at 2.7/12.18", "flipped/Q at 4.14/12.18", "flipped/Q at 4.62/12.18"]


def test_one_grid_step_off(tmp_path):
    text = (CASES / "ongrid.def").read_text().replace("( 960 4620 ) N", "( 965 4620 ) N")
    (tmp_path / "shifted.def").write_text(text)
    checked, found = misses(tmp_path / "shifted.def")
    assert found == ["upright/A at 1.205/7.14", "upright/A at 1.685/7.14", "upright/Y at 1.685/7.56",
                     "upright/Y at 2.165/7.56"]


def test_points_past_the_last_track(tmp_path):
    # the rightmost point, TH22X1's Q at 1.92 + 2.64 um, lies on Metal2 track 9 of 0 to 14
    text = (CASES / "ongrid.def").read_text().replace("DO 15 STEP 480 LAYER Metal2", "DO 9 STEP 480 LAYER Metal2")
    (tmp_path / "short.def").write_text(text)
    checked, found = misses(tmp_path / "short.def")
    assert found == ["flipped/Q at 4.56/12.18"]


def test_last_track_holds(tmp_path):
    text = (CASES / "ongrid.def").read_text().replace("DO 15 STEP 480 LAYER Metal2", "DO 10 STEP 480 LAYER Metal2")
    (tmp_path / "last.def").write_text(text)
    assert misses(tmp_path / "last.def")[1] == []


@pytest.mark.parametrize("orientation", ["S", "FN", "W", "E", "FW", "FE"])
def test_other_orientation_fails(tmp_path, orientation):
    text = (CASES / "ongrid.def").read_text().replace("( 960 4620 ) N", f"( 960 4620 ) {orientation}")
    (tmp_path / "turned.def").write_text(text)
    with pytest.raises(BlockError, match="orientation"):
        misses(tmp_path / "turned.def")


def test_garbled_def_fails():
    with pytest.raises(BlockError, match="unparsed component"):
        misses(CASES / "garbled.def")


@pytest.mark.parametrize("section", ["UNITS", "DIEAREA", "COMPONENTS"])
def test_missing_section_fails(tmp_path, section):
    text = (CASES / "ongrid.def").read_text()
    text = re.sub(rf"^{section}\b.*?(END {section}\n|;\n)", "", text, flags=re.M | re.S)
    (tmp_path / "partial.def").write_text(text)
    with pytest.raises(BlockError, match=section):
        misses(tmp_path / "partial.def")


def test_count_mismatch_fails(tmp_path):
    text = (CASES / "ongrid.def").read_text().replace("COMPONENTS 2 ;", "COMPONENTS 3 ;")
    (tmp_path / "count.def").write_text(text)
    with pytest.raises(BlockError, match="lists 2"):
        misses(tmp_path / "count.def")


def test_garbled_tracks_fail(tmp_path):
    text = (CASES / "ongrid.def").read_text().replace("DO 15 STEP 480", "DO fifteen STEP 480")
    (tmp_path / "tracks.def").write_text(text)
    with pytest.raises(BlockError, match="unparsed: TRACKS"):
        misses(tmp_path / "tracks.def")


def test_missing_def_fails(tmp_path):
    with pytest.raises(BlockError, match="unreadable"):
        misses(tmp_path / "absent.def")


def test_unknown_master_fails(tmp_path):
    text = (CASES / "ongrid.def").read_text().replace(" INVX1 ", " NOSUCH1 ")
    (tmp_path / "unknown.def").write_text(text)
    with pytest.raises(BlockError, match="NOSUCH1"):
        misses(tmp_path / "unknown.def")


def test_lef_crossings_hold_the_report(tmp_path):
    # a cell without a pin-access report falls back to its pin shapes' track crossings,
    # which include every point of the report
    for master in ("INVX1", "TH12X1", "TH22X1", "TH23X1", "TH33X1"):
        (width, _), pins = read_macro(ROOT / "cells" / master / f"{master}.lef")
        report = read_points(ROOT / "cells" / master / f"{master}.pins.txt")
        for pin, points in report.items():
            assert set(points) <= set(crossings(width, pins[pin])), (master, pin)


def test_fallback_to_lef(tmp_path):
    for master in ("INVX1", "TH22X1"):
        (tmp_path / master).mkdir()
        shutil.copy(ROOT / "cells" / master / f"{master}.lef", tmp_path / master)
    checked, found = misses(CASES / "offgrid.def", cells=tmp_path)
    assert checked > 4 + 6
    assert found and all(miss.startswith("flipped/") for miss in found)


def test_garbled_report_fails(tmp_path):
    (tmp_path / "INVX1").mkdir()
    shutil.copy(ROOT / "cells" / "INVX1" / "INVX1.lef", tmp_path / "INVX1")
    (tmp_path / "INVX1" / "INVX1.pins.txt").write_text("pin count points\nA 2 0.24/2.1\nY 2 0.72/2.52 1.2/2.52\n")
    with pytest.raises(BlockError, match="unparsed: A 2"):
        access_points("INVX1", tmp_path)


def access_share(tmp_path, pin_access=True):
    (tmp_path / "probe.v").write_text(PROBE)
    script = tmp_path / "probe.tcl"
    script.write_text("\n".join([
        f"read_lef {KIT_LEF}",
        f"read_lef {ROOT / 'lef' / 'fithel11t.lef'}",
        f"read_lef {CASES / 'probe.lef'}",
        "read_verilog probe.v",
        "link_design probe_block",
        "initialize_floorplan -site Fithel11T -die_area {0 0 9.6 18.48} -core_area {0.96 4.62 8.64 13.86}",
        "make_tracks Metal1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42",
        "make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42",
        "place_inst -name upright -location {2.88 4.62} -orientation R0 -status PLACED",
        "place_inst -name flipped -location {2.88 9.24} -orientation MX -status PLACED",
        "pin_access" if pin_access else "",
        f"source {ROOT / 'demo' / 'access.tcl'}",
        "puts \"share [access_share [ord::get_db_block]]\"",
    ]) + "\n")
    result = subprocess.run(["openroad", "-exit", "-no_init", str(script)], cwd=tmp_path,
                            capture_output=True, text=True)
    return result.returncode, re.findall(r"^share (\d+) (\d+)$", result.stdout, re.M), result.stdout + result.stderr


def test_access_share_of_probe(tmp_path):
    # PROBE's A is one Via1 pad, 1 point; Y two pads, 2 points; B spans two Metal2 tracks, 3
    # points with the half track; each counts in its upright and its flipped pattern
    status, shares, log = access_share(tmp_path)
    assert status == 0, log
    assert shares == [("4", "6")]


def test_access_share_without_pin_access(tmp_path):
    status, shares, log = access_share(tmp_path, pin_access=False)
    assert status != 0 and shares == []
    assert "no pin access" in log


def merge_module():
    found = importlib.util.spec_from_file_location("merge", ROOT / "demo" / "merge.py")
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


def test_merge_places_drawn_cells(tmp_path):
    output = tmp_path / "synthetic.gds"
    assert merge_module().main(["--def", str(CASES / "ongrid.def"), "--output", str(output), "--no-fill"]) == 0
    layout = db.Layout()
    layout.read(str(output))
    placed = {layout.cell(instance.cell_index).name: str(instance.trans)
              for instance in layout.top_cell().each_inst()}
    # FS mirrors about the x axis, so TH22X1's origin sits at the row's top edge
    assert placed == {"INVX1": "r0 960,4620", "TH22X1": "m0 1920,13860"}


def test_merge_without_a_cell_gds_fails(tmp_path, capsys):
    output = tmp_path / "synthetic.gds"
    status = merge_module().main(["--def", str(CASES / "ongrid.def"), "--output", str(output), "--no-fill",
                                  "--gds", str(ROOT / "build" / "gds" / "INVX1.gds")])
    assert status == 1 and not output.exists()
    assert "TH22X1: no GDS" in capsys.readouterr().err


def test_merge_fills_every_density_layer(tmp_path):
    output = tmp_path / "synthetic.gds"
    assert merge_module().main(["--def", str(CASES / "ongrid.def"), "--output", str(output)]) == 0
    layout = db.Layout()
    layout.read(str(output))
    top = layout.top_cell()
    filled = {(layout.get_info(index).layer, layout.get_info(index).datatype) for index in layout.layer_indexes()
              if not top.begin_shapes_rec(index).at_end()}
    assert {(1, 22), (5, 22), (8, 22), (10, 22), (30, 22), (50, 22), (67, 22), (126, 22), (134, 22)} <= filled
    assert (39, 0) not in filled


def test_instance_past_the_die_fails(tmp_path):
    # TH22X1 is 2.88 um wide: at x = 27.84 um it ends on the die edge, at 28.32 one site past it
    text = (CASES / "ongrid.def").read_text()
    (tmp_path / "edge.def").write_text(text.replace("( 1920 9240 ) FS", "( 27840 9240 ) FS"))
    (tmp_path / "past.def").write_text(text.replace("( 1920 9240 ) FS", "( 28320 9240 ) FS"))
    misses(tmp_path / "edge.def")
    with pytest.raises(BlockError, match="outside the die"):
        misses(tmp_path / "past.def")
