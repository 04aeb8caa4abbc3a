import random
import re
from pathlib import Path

import klayout.db as db
import pytest

from fithel import build, spec
from fithel import template as template_module
from fithel.views.lef import LefError, write_cell

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = template_module.load(ROOT / "template" / "fithel11t.toml")
INVERTER = spec.cell("INVX1", path=ROOT / "specs" / "cells.toml")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build.build("INVX1", ROOT, tmp_path_factory.mktemp("build"), print)


def nanometres(text):
    return round(float(text) * 1000)


def pins(text):
    rects, owner = {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            owner = words[1]
        elif words[:1] == ["OBS"]:
            owner = None
        elif words[:1] == ["RECT"]:
            rects.setdefault(owner, []).append(tuple(nanometres(word) for word in words[1:5]))
    return rects


def size(text):
    width, height = re.search(r"^  SIZE (\S+) BY (\S+) ;$", text, re.MULTILINE).groups()
    return nanometres(width), nanometres(height)


def test_matches_committed(built, tmp_path):
    path = tmp_path / "INVX1.lef"
    write_cell("INVX1", built, TEMPLATE, path, INVERTER)
    assert path.read_text() == (ROOT / "cells" / "INVX1" / "INVX1.lef").read_text()
    assert not list(tmp_path.glob("*.partial"))


@pytest.mark.parametrize("name", ["INVX1", "TH22X1", "TAP", "FILL1"])
def test_rects_inside_cell(name):
    text = (ROOT / "cells" / name / f"{name}.lef").read_text()
    width, height = size(text)
    assert width % 480 == 0 and width > 0
    assert height == 4620
    # the rails reach half their width past the boundary
    reach = TEMPLATE.row_rail_width // 2
    rects = [rect for group in pins(text).values() for rect in group]
    assert rects
    for left, bottom, right, top in rects:
        assert 0 <= left < right <= width, (name, left, right)
        assert -reach <= bottom < top <= height + reach, (name, bottom, top)


def test_inverter_pins(built, tmp_path):
    path = tmp_path / "INVX1.lef"
    write_cell("INVX1", built, TEMPLATE, path, INVERTER)
    assert set(pins(path.read_text())) == {"A", "Y", "VDD", "VSS"}


def test_input_pin_spans_two_metal2_tracks():
    # Metal2 tracks at 0.24 and 0.72 um; a Via1 landing reaches V1.a / 2 + V1.c1 = 0.145 um
    # past the track and is V1.a + 2 V1.c = 0.21 um tall
    text = (ROOT / "cells" / "INVX1" / "INVX1.lef").read_text()
    landings = [(left, bottom, right, top) for left, bottom, right, top in pins(text)["A"]
                if left <= 240 - 145 and right >= 720 + 145 and top - bottom >= 210]
    assert landings, pins(text)["A"]


def edit(built, tmp_path, change):
    layout = db.Layout()
    layout.read(str(built))
    top = layout.top_cell()
    layers = {key: layout.layer(*pair) for key, pair in TEMPLATE.layers.items()}
    change(layout, top, layers)
    path = tmp_path / "INVX1.gds"
    layout.write(str(path))
    return path


def second_label_on_input(layout, top, layers):
    top.shapes(layers["metal1_text"]).insert(db.Text("Y", db.Trans(200, 2520)))


def without_output_label(layout, top, layers):
    texts = top.shapes(layers["metal1_text"])
    [label] = [shape for shape in texts.each() if shape.text.string == "Y"]
    texts.erase(label)


def extra_label_on_metal(layout, top, layers):
    top.shapes(layers["metal1"]).insert(db.Box(1200, 3300, 1360, 3900))
    top.shapes(layers["metal1_text"]).insert(db.Text("Z", db.Trans(1280, 3600)))


def extra_label_off_metal(layout, top, layers):
    top.shapes(layers["metal1_text"]).insert(db.Text("Z", db.Trans(1280, 3600)))


def boundary_moved_right(layout, top, layers):
    top.shapes(layers["boundary"]).clear()
    top.shapes(layers["boundary"]).insert(db.Box(480, 0, 1920, 4620))


def boundary_moved_down(layout, top, layers):
    top.shapes(layers["boundary"]).clear()
    top.shapes(layers["boundary"]).insert(db.Box(0, -4620, 1440, 0))


def renamed(layout, top, layers):
    top.name = "INVX2"


def second_top_cell(layout, top, layers):
    stray = layout.create_cell("STRAY")
    stray.shapes(layers["metal1"]).insert(db.Box(0, 0, 160, 600))


@pytest.mark.parametrize("change, message", [
    (second_label_on_input, r"one Metal1 piece carries labels \['A', 'Y'\]"),
    (without_output_label, "pin Y has no labelled Metal1"),
    (extra_label_on_metal, r"labels \['Z'\] are not pins of the cell"),
    (extra_label_off_metal, "Z"),
    (boundary_moved_right, "boundary does not start at the origin"),
    (boundary_moved_down, "boundary does not start at the origin"),
    (renamed, "top cell INVX2, not INVX1"),
    (second_top_cell, "top cell"),
])
def test_edited_gds(built, tmp_path, change, message):
    gds = edit(built, tmp_path, change)
    lef = tmp_path / "INVX1.lef"
    with pytest.raises(LefError, match=message):
        write_cell("INVX1", gds, TEMPLATE, lef, INVERTER)
    assert not lef.exists()


def test_random_bytes(tmp_path):
    gds = tmp_path / "INVX1.gds"
    gds.write_bytes(random.Random(0).randbytes(4096))
    with pytest.raises(LefError, match=re.escape(f"{gds}: unreadable")):
        write_cell("INVX1", gds, TEMPLATE, tmp_path / "INVX1.lef", INVERTER)
    assert not (tmp_path / "INVX1.lef").exists()


def test_missing_file(tmp_path):
    gds = tmp_path / "INVX1.gds"
    with pytest.raises(LefError, match=re.escape(f"{gds}: unreadable")):
        write_cell("INVX1", gds, TEMPLATE, tmp_path / "INVX1.lef", INVERTER)
    assert not (tmp_path / "INVX1.lef").exists()
