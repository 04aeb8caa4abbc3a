import shutil
from pathlib import Path

import klayout.db as db
import pytest

from fithel import check, draw, geometry, place, route, schematic
from fithel import template as template_module
from fithel.geometry import Box

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = template_module.load(ROOT / "template" / "fithel11t.toml")
HEIGHT = 4620


def canvas():
    return draw.Canvas("CHECK", TEMPLATE)


def boxes(path, layer):
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*TEMPLATE.layers[layer])
    return sorted((s.box.left, s.box.bottom, s.box.right, s.box.top)
                  for s in layout.top_cell().shapes(index).each())


def labels(path):
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*TEMPLATE.layers["metal1_text"])
    return sorted((s.text.string, s.text.trans.disp.x, s.text.trans.disp.y)
                  for s in layout.top_cell().shapes(index).each())


def test_box_off_grid():
    with pytest.raises(draw.DrawError, match="metal1 edge at 161 nm is off the 5 nm grid"):
        canvas().box("metal1", Box(0, 0, 161, 210))
    with pytest.raises(draw.DrawError, match="cont edge at -79 nm"):
        canvas().box("cont", Box(-79, -80, 80, 80))


def test_box_on_grid():
    drawing = canvas()
    drawing.box("metal1", Box(0, -135, 165, 210))
    [shape] = drawing.cell.shapes(drawing.layers["metal1"]).each()
    assert shape.box == db.Box(0, -135, 165, 210)


@pytest.mark.parametrize("box", [Box(0, 0, 0, 210), Box(0, 210, 160, 210), Box(160, 0, 0, 210)])
def test_empty_box(box):
    drawing = canvas()
    with pytest.raises(draw.DrawError, match="empty metal1 box"):
        drawing.box("metal1", box)
    assert drawing.cell.shapes(drawing.layers["metal1"]).is_empty()


def test_area_under_rule():
    # 0.16 x 0.55 um = 0.088 um2, under M1.d = 0.09 um2
    drawing = canvas()
    drawing.box("metal1", Box(0, 0, 160, 550))
    with pytest.raises(draw.DrawError, match="Metal1 piece .* is under M1.d"):
        draw.check_area(drawing, TEMPLATE)


def test_area_over_rule():
    # 0.16 x 0.57 um = 0.0912 um2
    drawing = canvas()
    drawing.box("metal1", Box(0, 0, 160, 570))
    draw.check_area(drawing, TEMPLATE)


def test_area_of_merged_piece():
    # two halves that touch count as one piece
    drawing = canvas()
    drawing.box("metal1", Box(0, 0, 160, 300))
    drawing.box("metal1", Box(0, 300, 160, 600))
    draw.check_area(drawing, TEMPLATE)


@pytest.fixture(params=[("TAP", 960), ("FILL1", 480)], ids=["TAP", "FILL1"])
def drawn(request, tmp_path):
    name, width = request.param
    path = tmp_path / f"{name}.gds"
    if name == "TAP":
        draw.tap_cell(name, TEMPLATE, path)
    else:
        draw.fill_cell(name, TEMPLATE, path)
    return width, path


def test_boundary(drawn):
    width, path = drawn
    assert boxes(path, "boundary") == [(0, 0, width, HEIGHT)]
    assert not list(path.parent.glob("*.partial*"))


def test_rails(drawn):
    width, path = drawn
    half = TEMPLATE.row_rail_width // 2
    rails = [(0, -half, width, half), (0, HEIGHT - half, width, HEIGHT + half)]
    assert boxes(path, "metal1_pin") == rails
    assert set(rails) <= set(boxes(path, "metal1"))
    assert labels(path) == [("VDD", width // 2, HEIGHT), ("VSS", width // 2, 0)]


def test_every_shape_on_grid(drawn):
    _, path = drawn
    layout = db.Layout()
    layout.read(str(path))
    grid = TEMPLATE.kit_grid
    assert grid == 5
    count = 0
    for index in layout.layer_indexes():
        for shape in layout.top_cell().shapes(index).each():
            if shape.is_text():
                points = [shape.text.trans.disp]
            else:
                points = list(shape.polygon.each_point_hull())
            for point in points:
                assert point.x % grid == 0 and point.y % grid == 0, (layout.get_info(index), shape)
            count += 1
    assert count > 0


def test_tap_ties_line_up(tmp_path):
    path = tmp_path / "TAP.gds"
    draw.tap_cell("TAP", TEMPLATE, path)
    ties = [box for box in boxes(path, "cont") if box[3] < HEIGHT // 2]
    centres = [((left + right) // 2, (bottom + top) // 2) for left, bottom, right, top in ties]
    assert centres == [(TEMPLATE.metal2_track(0), 0), (TEMPLATE.metal2_track(1), 0)]
    assert centres == [(240, 0), (720, 0)]
    # the row below is flipped about y = 0, and a tap there may also be mirrored in x
    assert sorted((left, -top, right, -bottom) for left, bottom, right, top in ties) == ties
    assert sorted((960 - right, bottom, 960 - left, top) for left, bottom, right, top in ties) == ties


def test_tap_keeps_psd_along_its_top_edge(tmp_path):
    # values of the kit's rules in nm: pSD.a 310, pSD.d1 30, and the 75 nm pSD overhang of every cell
    path = tmp_path / "TAP.gds"
    draw.tap_cell("TAP", TEMPLATE, path)
    top = [box for box in boxes(path, "psd") if box[3] == HEIGHT]
    assert top == [(-75, HEIGHT - 310, 960 + 75, HEIGHT)]
    ties = [box for box in boxes(path, "activ") if box[1] > HEIGHT // 2]
    assert len(ties) == 1
    assert HEIGHT - 310 - ties[0][3] == 30


@pytest.mark.parametrize("shift", [-1, 1])
def test_shifted_pad_is_drawn_and_read_back(tmp_path, shift):
    # INVX1 routed with its pad held one gate-grid step to one side, drawn, then read by the checker
    name, ports, devices = schematic.read_cdl(ROOT / "cells" / "INVX1" / "INVX1.cdl")
    placement = place.place(name, devices, ports, TEMPLATE)
    shapes = geometry.build(placement, TEMPLATE)
    routing = route.route(name, placement, shapes, TEMPLATE, shifts=(shift,))
    build = tmp_path / "build"
    draw.logic_cell(name, shapes, routing, TEMPLATE, build / "gds" / "INVX1.gds")
    (build / "cells" / name).mkdir(parents=True)
    shutil.copy(ROOT / "cells" / name / "INVX1.cdl", build / "cells" / name)
    x = shapes.gates[0] + shift * TEMPLATE.grid_gate
    [(k, _)] = routing.pads.values()
    y = TEMPLATE.track(k)
    pads = [box for box in boxes(build / "gds" / "INVX1.gds", "gatpoly") if box[3] - box[1] == 300]
    assert pads == [(x - 150, y - 150, x + 150, y + 150)]
    assert (x - 80, y - 80, x + 80, y + 80) in boxes(build / "gds" / "INVX1.gds", "cont")
    assert check.check(name, build, TEMPLATE) == []
