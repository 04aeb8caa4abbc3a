import os
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from fithel import pins
from fithel import template as template_module
from template.derive import TECH_LEF

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = template_module.load(ROOT / "template" / "fithel11t.toml")
KIT_LEF = Path(os.environ.get("PDK_ROOT", "")) / TECH_LEF
PAD = pins.via_pad(KIT_LEF)
SPACE = TEMPLATE.device_metal1_space
WIDTH = 2880
Y = TEMPLATE.track(5)
X1, X2, X3 = (TEMPLATE.metal2_track(j) for j in (1, 2, 3))


def run(left, right, y=Y):
    return (left + PAD.left, y + PAD.bottom, right + PAD.right, y + PAD.top)


def draw(path, shapes, width=WIDTH, rail=TEMPLATE.row_rail_width // 2):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("SYNTHETIC")
    metal = layout.layer(*TEMPLATE.layers["metal1"])
    text = layout.layer(*TEMPLATE.layers["metal1_text"])
    cell.shapes(layout.layer(*TEMPLATE.layers["boundary"])).insert(db.Box(0, 0, width, TEMPLATE.row_height))
    rails = [("VSS", (0, -rail, width, rail)), ("VDD", (0, TEMPLATE.row_height - rail, width, TEMPLATE.row_height + rail))]
    for net, rect in rails + shapes:
        box = db.Box(*rect)
        cell.shapes(metal).insert(box)
        if net:
            cell.shapes(text).insert(db.Text(net, db.Trans(box.center().x, box.center().y)))
    layout.write(str(path))
    return path


def measure(path, names=("A",)):
    return pins.measure(path, TEMPLATE, PAD, list(names))


def test_kit_pad():
    assert PAD == db.Box(-145, -105, 145, 105)


def test_inverter_by_hand():
    # pad 290 x 210 around each point. A is the run (95,2415;920,2625) on track 6: x 240 gives pad
    # edges 95 and 385, flush with its left end; x 720 gives 575 and 865, 55 inside its right end;
    # x 1200 gives 1055, past 920. Y's run on track 7 is (520,2835;1345,3045): x 240 starts at 95,
    # before 520; x 720 gives 575 and 865; x 1200 gives 1055 and 1345, flush with its right end.
    # Y's other Metal1 are 160 wide strips and wires and the bar (820,1575;1040,1785), narrower than a pad.
    # nearest other Metal1: Y's run lies 2835 - 2625 = 210 above A's pads, Y's wire 1120 - 865 = 255
    # right of A at x 720, the VDD strip 3255 - 3045 = 210 above Y at x 720, all past M1.b = 180.
    points = pins.measure(ROOT / "build" / "gds" / "INVX1.gds", TEMPLATE, PAD, ["A", "Y"])
    assert points == {"A": [(240, 2520), (720, 2520)], "Y": [(720, 2940), (1200, 2940)]}


def test_two_pads_long(tmp_path):
    path = draw(tmp_path / "cell.gds", [("A", run(X1, X2))])
    assert measure(path) == {"A": [(X1, Y), (X2, Y)]}


@pytest.mark.parametrize("left, right", [(5, 0), (0, -5)])
def test_five_nm_short(tmp_path, left, right):
    rect = list(run(X1, X2))
    rect[0] += left
    rect[2] += right
    path = draw(tmp_path / "cell.gds", [("A", tuple(rect))])
    points = measure(path)
    assert points == {"A": [(X2, Y)] if left else [(X1, Y)]}
    assert pins.finding("A", points["A"]) == "A has 1 access point, fewer than 2"


def test_three_tracks(tmp_path):
    path = draw(tmp_path / "cell.gds", [("A", run(X1, X3))])
    points = measure(path)
    assert points == {"A": [(X1, Y), (X2, Y), (X3, Y)]}
    assert pins.finding("A", points["A"]) == "A has 3 access points"


def test_one_metal2_track_counts_once(tmp_path):
    upper = TEMPLATE.track(6)
    path = draw(tmp_path / "cell.gds", [("A", (X1 + PAD.left, Y + PAD.bottom, X1 + PAD.right, upper + PAD.top))])
    points = measure(path)
    assert points == {"A": [(X1, Y), (X1, upper)]}
    assert pins.finding("A", points["A"]) == "A has 1 access point, fewer than 2"


@pytest.mark.parametrize("closer, expected", [(0, [(X1, Y), (X2, Y)]), (5, [(X1, Y)])])
def test_other_net_beside(tmp_path, closer, expected):
    left = X2 + PAD.right + SPACE - closer
    path = draw(tmp_path / "cell.gds", [("A", run(X1, X2)), ("B", (left, Y + PAD.bottom, left + 400, Y + PAD.top))])
    assert measure(path) == {"A": expected}


# 108, 144 is 180 nm corner to corner and 105, 140 is 175 nm, both closer than M1.b on either axis alone
@pytest.mark.parametrize("dx, dy, expected", [(108, 144, [(X1, Y), (X2, Y)]), (105, 140, [(X2, Y)])])
def test_other_net_at_corner(tmp_path, dx, dy, expected):
    right, bottom = X1 + PAD.left - dx, Y + PAD.top + dy
    path = draw(tmp_path / "cell.gds", [("A", run(X1, X2)), (None, (right - 300, bottom, right, bottom + 300))])
    assert measure(path) == {"A": expected}


@pytest.mark.parametrize("wider, expected", [(0, [(X1, 420), (X2, 420)]), (5, [])])
def test_rail_beside(tmp_path, wider, expected):
    rail = TEMPLATE.row_rail_width // 2 + wider
    path = draw(tmp_path / "cell.gds", [("A", run(X1, X2, y=TEMPLATE.track(1)))], rail=rail)
    assert measure(path) == {"A": expected}


def test_narrow_bar(tmp_path):
    half = TEMPLATE.device_metal1_width // 2
    bar = (X1 - half, TEMPLATE.track(4) + PAD.bottom, X1 + half, TEMPLATE.track(6) + PAD.top)
    path = draw(tmp_path / "cell.gds", [("A", bar)])
    assert measure(path) == {"A": []}


def test_label_off_metal(tmp_path):
    path = draw(tmp_path / "cell.gds", [("A", run(X1, X2))])
    layout = db.Layout()
    layout.read(str(path))
    text = layout.layer(*TEMPLATE.layers["metal1_text"])
    layout.top_cell().shapes(text).insert(db.Text("A", db.Trans(X3, Y)))
    layout.write(str(path))
    with pytest.raises(pins.PinError, match="label A at 1.68/2.1 lies on no Metal1"):
        measure(path)


def test_unlabelled_pin(tmp_path):
    path = draw(tmp_path / "cell.gds", [("A", run(X1, X2))])
    with pytest.raises(pins.PinError, match="pin B has no label"):
        measure(path, ["A", "B"])


def copy_build(tmp_path, names=("INVX1",)):
    build = tmp_path / "build"
    for name in names:
        (build / "gds").mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / "build" / "gds" / f"{name}.gds", build / "gds")
    return build


def shift_pin(path, pin, shift):
    # move the pin's run as drawn: its Metal1 and Metal1.pin rectangle and its label
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    layers = {key: layout.find_layer(*TEMPLATE.layers[key]) for key in ("metal1", "metal1_pin", "metal1_text")}
    label = next(s for s in top.shapes(layers["metal1_text"]).each() if s.text.string == pin)
    box = next(s.box for s in top.shapes(layers["metal1_pin"]).each() if s.box.contains(label.text.trans.disp))
    moved = 0
    for key in ("metal1", "metal1_pin"):
        for shape in list(top.shapes(layers[key]).each()):
            if shape.is_box() and shape.box == box:
                shape.box = box.moved(db.Vector(shift, 0))
                moved += 1
    label.text = db.Text(pin, label.text.trans.disp.x + shift, label.text.trans.disp.y)
    assert moved == 2
    layout.write(str(path))


def verdict(build, name):
    return (build / "verdicts" / f"pins.{name}.txt").read_text().splitlines()


@pytest.mark.parametrize("pin, shift", [("A", 60), ("Y", -60)])
def test_shifted_pin(tmp_path, capsys, pin, shift):
    build = copy_build(tmp_path)
    shift_pin(build / "gds" / "INVX1.gds", pin, shift)
    points = pins.measure(build / "gds" / "INVX1.gds", TEMPLATE, PAD, [pin])
    assert pins.count(points[pin]) == 1
    assert pins.main(["INVX1", "--build", str(build), "--root", str(ROOT)]) == 1
    assert verdict(build, "INVX1")[0] == "fail"
    assert f"{pin} has 1 access point, fewer than 2" in verdict(build, "INVX1")
    assert f"pins: INVX1: {pin} has 1 access point, fewer than 2" in capsys.readouterr().out


def test_pass(tmp_path, capsys):
    build = copy_build(tmp_path)
    (build / "verdicts").mkdir()
    (build / "verdicts" / "pins.INVX1.txt").write_text("fail\nstale\n")
    assert pins.main(["INVX1", "--build", str(build), "--root", str(ROOT)]) == 0
    assert verdict(build, "INVX1") == ["pass", "A has 2 access points", "Y has 2 access points"]
    report = (build / "cells" / "INVX1" / "INVX1.pins.txt").read_text().splitlines()
    assert report[0].startswith("# generated by fithel/pins.py")
    assert report[2:] == ["A     2      0.24/2.52 0.72/2.52", "Y     2      0.72/2.94 1.2/2.94"]
    out = capsys.readouterr().out.splitlines()
    assert out[-2:] == ["pins: INVX1: pass",
                        "pins: 2 of 2 signal pins have two or more access points (100 %), target 90 %"]


def test_fail_leaves_other_cells(tmp_path, capsys):
    build = copy_build(tmp_path)
    assert pins.main(["TH22X1", "INVX1", "--build", str(build), "--root", str(ROOT)]) == 1
    assert verdict(build, "TH22X1")[0] == "fail"
    assert verdict(build, "INVX1")[0] == "pass"
    assert capsys.readouterr().out.splitlines()[-1].startswith("pins: 2 of 5 signal pins")


@pytest.mark.parametrize("content, reason", [(None, "missing"), (b"not a GDS stream", "unreadable")])
def test_bad_gds(tmp_path, content, reason):
    build = copy_build(tmp_path)
    path = build / "gds" / "INVX1.gds"
    if content is None:
        path.unlink()
    else:
        path.write_bytes(content)
    assert pins.main(["INVX1", "--build", str(build), "--root", str(ROOT)]) == 1
    lines = verdict(build, "INVX1")
    assert lines[0] == "fail" and reason in lines[1]
    assert not (build / "cells" / "INVX1" / "INVX1.pins.txt").exists()


KIT_TEXT = KIT_LEF.read_text()
XX_RECT = "Via1_XX DEFAULT\n  RESISTANCE  20.00 ;\n  LAYER Metal1 ;\n      RECT -0.145 -0.105 0.145 0.105 ;"


@pytest.mark.parametrize("text, reason", [
    (None, "unreadable"),
    (KIT_TEXT.replace("Via1_XX DEFAULT", "Via1_XZ DEFAULT").replace("END Via1_XX\n", "END Via1_XZ\n"),
     "no VIA Via1_XX"),
    (KIT_TEXT.replace(XX_RECT, XX_RECT.replace(" 0.105 ;", " ;")), "not one RECT with four numbers"),
    (KIT_TEXT.replace(XX_RECT, XX_RECT.replace("-0.105", "-0.1O5")), "is not four numbers"),
])
def test_bad_tech_lef(tmp_path, monkeypatch, text, reason):
    assert KIT_TEXT.count(XX_RECT) == 1
    kit = tmp_path / "kit"
    if text is not None:
        (kit / TECH_LEF).parent.mkdir(parents=True)
        (kit / TECH_LEF).write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(kit))
    with pytest.raises(pins.PinError, match=reason):
        pins.kit_pad()
    build = copy_build(tmp_path)
    assert pins.main(["INVX1", "--build", str(build), "--root", str(ROOT)]) == 1
    assert verdict(build, "INVX1")[0] == "fail"


def test_no_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    build = copy_build(tmp_path)
    assert pins.main(["INVX1", "--build", str(build), "--root", str(ROOT)]) == 1
    assert verdict(build, "INVX1") == ["fail", "cannot measure: PDK_ROOT is not set"]


@pytest.mark.parametrize("counts", [[3, 1, 2], [2, 1, 3]])
def test_share_unequal(counts):
    assert pins.share(counts) == "pins: 2 of 3 signal pins have two or more access points (66 %), target 90 %"


def test_share_rounds_down():
    # 26 of 29 is 89.7 %, which must not read as the 90 % target
    assert "(89 %)" in pins.share([2] * 26 + [1] * 3)
    assert "(90 %)" in pins.share([2] * 9 + [0])
