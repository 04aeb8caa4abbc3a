import random
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from fithel import check
from fithel import template as template_module

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = template_module.load(ROOT / "template" / "fithel11t.toml")
LOGIC = ("INVX1", "TH12X1", "TH22X1", "TH23X1", "TH33X1", "TH22RX1")
# INVX1: pin A on track 6, pin Y on track 7, the Y wire at x = 900 and its NMOS drain strip
PIN_A = (95, 2415, 865, 2625)
Y_WIRE = (820, 1260, 980, 1680)
Y_STRIP = (820, 315, 980, 1365)
VSS_RAIL = (0, -135, 1440, 135)
# INVX1's gate pad on track 6 and its contact
PAD = (330, 2370, 630, 2670)
PAD_CONTACT = (400, 2440, 560, 2600)


def prepare(tmp_path, cell):
    # copy the built views; a missing build file raises here, so the test fails rather than skips
    build = tmp_path / "build"
    (build / "gds").mkdir(parents=True)
    (build / "cells" / cell).mkdir(parents=True)
    shutil.copy(ROOT / "build" / "gds" / f"{cell}.gds", build / "gds")
    shutil.copy(ROOT / "build" / "cells" / cell / f"{cell}.cdl", build / "cells" / cell)
    return build


def edit(build, cell, change):
    path = build / "gds" / f"{cell}.gds"
    layout = db.Layout()
    layout.read(str(path))
    change(layout, layout.top_cell())
    layout.write(str(path))


def add_box(box, layer="metal1"):
    return lambda layout, top: top.shapes(layout.layer(*TEMPLATE.layers[layer])).insert(db.Box(*box))


def move_box(box, layers, dx, dy=0):
    def change(layout, top):
        for layer in layers:
            shapes = top.shapes(layout.layer(*TEMPLATE.layers[layer]))
            [shape] = [s for s in shapes.each() if s.is_box() and s.box == db.Box(*box)]
            shape.box = shape.box.moved(dx, dy)
    return change


def replace_box(box, *pieces):
    def change(layout, top):
        shapes = top.shapes(layout.layer(*TEMPLATE.layers["metal1"]))
        [shape] = [s for s in shapes.each() if s.is_box() and s.box == db.Box(*box)]
        shapes.erase(shape)
        for piece in pieces:
            shapes.insert(db.Box(*piece))
    return change


def add_label(text, x, y):
    return lambda layout, top: top.shapes(layout.layer(*TEMPLATE.layers["metal1_text"])).insert(
        db.Text(text, db.Trans(x, y)))


def rename_label(old, new):
    def change(layout, top):
        shapes = top.shapes(layout.layer(*TEMPLATE.layers["metal1_text"]))
        [shape] = [s for s in shapes.each() if s.text.string == old]
        shapes.replace(shape, db.Text(new, shape.text.trans))
    return change


def findings(tmp_path, cell, *changes):
    build = prepare(tmp_path, cell)
    for change in changes:
        edit(build, cell, change)
    return check.check(cell, build, TEMPLATE)


def edit_schematic(tmp_path, cell, old, new):
    build = prepare(tmp_path, cell)
    path = build / "cells" / cell / f"{cell}.cdl"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return build


def verdict(build, cell):
    check.run(cell, build, ROOT)
    return (build / "verdicts" / f"check.{cell}.txt").read_text().splitlines()


@pytest.mark.parametrize("cell", LOGIC)
def test_built_cell_passes(tmp_path, cell):
    assert findings(tmp_path, cell) == []


def test_short_between_pins(tmp_path):
    # a vertical wire on the contact grid from track 6 to track 7 joins A and Y
    found = findings(tmp_path, "INVX1", add_box((580, 2520, 740, 2940)))
    assert "short: A and Y are joined" in found
    assert "short: the layout has 3 nets where the schematic has 4" in found
    assert not any(f.startswith("off grid") for f in found)


def test_short_between_internal_and_output(tmp_path):
    # a track 6 wire from the end of TH22X1's inner wire at x = 2280 to Q's at x = 2640
    found = findings(tmp_path, "TH22X1", add_box((2200, 2415, 2720, 2625)))
    assert found == ["short: the layout has 7 nets where the schematic has 8",
                     "short: inner (D of MNS0, D of MPR0, G of MNO, G of MPO, D of MNK, D of MPK) and Q (D of MNO, "
                     "D of MPO, G of MNK, G of MPK) are joined in the layout"]


def test_short_between_internal_nets(tmp_path):
    # a track 6 wire from the end of TH22RX1's rn wire at x = 1200 to the inner wire at x = 1560
    found = findings(tmp_path, "TH22RX1", add_box((1120, 2415, 1640, 2625)))
    assert found == ["short: the layout has 10 nets where the schematic has 11",
                     "short: inner (D of MNS0, D of MPR0, D of MPRR, G of MNO, G of MPO, D of MNK, D of MPK) and rn "
                     "(G of MNSR, G of MPRR, D of MNRN, D of MPRN) are joined in the layout"]


def test_open_by_removed_wire(tmp_path):
    found = findings(tmp_path, "INVX1", replace_box(Y_WIRE))
    assert found == ["open: the layout has 5 nets where the schematic has 4",
                     "open: Y is in two pieces in the layout: D of MN0 apart from D of MP0"]


def test_open_by_split_wire(tmp_path):
    # the inner wire of TH22X1 from track 5 to track 6 at x = 1680, cut in two
    wire = (1600, 2100, 1760, 2520)
    found = findings(tmp_path, "TH22X1", replace_box(wire, (1600, 2100, 1760, 2280), (1600, 2340, 1760, 2520)))
    assert "open: the layout has 9 nets where the schematic has 8" in found


def test_label_on_two_pieces(tmp_path):
    # a pin of its own on track 9, labelled A again
    found = findings(tmp_path, "INVX1", add_box((95, 3675, 385, 3885)), add_box((95, 3675, 385, 3885), "metal1_pin"),
                     add_label("A", 240, 3780))
    assert "open: A is on 2 unconnected pieces" in found


def test_two_labels_on_one_piece(tmp_path):
    found = findings(tmp_path, "INVX1", add_label("Y", 600, 2520))
    assert "short: A and Y are joined" in found


def test_swapped_labels(tmp_path):
    found = findings(tmp_path, "INVX1", rename_label("A", "T"), rename_label("Y", "A"), rename_label("T", "Y"))
    assert found == ["pin mismatch: label A lies on schematic net Y", "pin mismatch: label Y lies on schematic net A"]


def test_missing_and_unknown_label(tmp_path):
    found = findings(tmp_path, "INVX1", rename_label("Y", "Z"))
    assert "label Z names no port of the schematic" in found
    assert "open: port Y has no label" in found


@pytest.mark.parametrize("box, layers, dx, dy, expected", [
    (Y_WIRE, ["metal1"], 5, 0, "off grid: Metal1 (825,1260;985,1680) is no rail, wire or contact strip"),
    (Y_WIRE, ["metal1"], 0, 5, "off grid: Metal1 (820,1265;980,1685) is no rail, wire or contact strip"),
    (Y_STRIP, ["metal1"], 0, -5, "off grid: Metal1 (820,310;980,1360) is no rail, wire or contact strip"),
    (PIN_A, ["metal1", "metal1_pin"], 5, 0, "off grid: Metal1.pin (100,2415;870,2625) is neither a rail nor a pin"),
    (PIN_A, ["metal1", "metal1_pin"], 60, 0, "off grid: Metal1.pin (155,2415;925,2625) is neither a rail nor a pin"),
    (PIN_A, ["metal1", "metal1_pin"], 0, -5, "off grid: Metal1.pin (95,2410;865,2620) is neither a rail nor a pin"),
    (VSS_RAIL, ["metal1", "metal1_pin"], 5, 0, "off grid: Metal1.pin (5,-135;1445,135) is neither a rail nor a pin"),
])
def test_shape_off_template(tmp_path, box, layers, dx, dy, expected):
    found = findings(tmp_path, "INVX1", move_box(box, layers, dx, dy))
    assert any(f.startswith(expected) for f in found), found


@pytest.mark.parametrize("dx, dy, expected", [
    (120, 0, []),
    (240, 0, []),
    (-120, 0, ["off grid: GatPoly pad (210,2370;510,2670) is not on one gate within one gate-grid step of its centre"]),
    (60, 0, ["off grid: GatPoly (390,2370;690,2670) is neither a gate nor a pad of the template"]),
    (0, 5, ["off grid: GatPoly (330,2375;630,2675) is neither a gate nor a pad of the template"]),
])
def test_gate_pad_read_back(tmp_path, dx, dy, expected):
    # INVX1's pad, one gate-grid step left of its gate, and its contact moved together: centred and one
    # step right are pads of the template, two steps left is not
    found = findings(tmp_path, "INVX1", move_box(PAD, ["gatpoly"], dx, dy), move_box(PAD_CONTACT, ["cont"], dx, dy))
    assert [line for line in found if "GatPoly" in line] == expected
    if not expected:
        assert found == []


def test_gate_pad_without_its_contact(tmp_path):
    found = findings(tmp_path, "INVX1", move_box(PAD_CONTACT, ["cont"], 120))
    assert "off grid: GatPoly (330,2370;630,2670) is neither a gate nor a pad of the template" in found


def test_pin_moved_without_its_metal(tmp_path):
    found = findings(tmp_path, "INVX1", move_box(PIN_A, ["metal1_pin"], 60))
    assert "off grid: Metal1.pin (155,2415;925,2625) is neither a rail nor a pin of the template" in found
    assert "off grid: Metal1 (95,2415;865,2625) is no rail, wire or contact strip of the template" in found


def test_shape_off_kit_grid(tmp_path):
    found = findings(tmp_path, "INVX1", move_box(Y_WIRE, ["metal1"], 3))
    assert "off grid: 8/0 (823,1260;983,1680) has an edge off the 5 nm grid" in [f.replace("box ", "") for f in found]


def split_nmos(layout, top):
    # cut the NMOS Activ of INVX1 (y 480 to 1220) into two fingers of 350 nm, one contact row on each
    shapes = top.shapes(layout.layer(*TEMPLATE.layers["activ"]))
    for shape in [s for s in shapes.each() if s.box.bottom == 480]:
        box = shape.box
        shapes.erase(shape)
        shapes.insert(db.Box(box.left, 480, box.right, 830))
        shapes.insert(db.Box(box.left, 870, box.right, 1220))


@pytest.mark.parametrize("width", ["0.700", "0.740", "0.300"])
def test_fingers_combine(tmp_path, width):
    # sizes are for the kit's LVS: two fingers of 0.35 um stand for MN0 whatever its width
    build = edit_schematic(tmp_path, "INVX1", "w=0.740u", f"w={width}u")
    edit(build, "INVX1", split_nmos)
    assert check.check("INVX1", build, TEMPLATE) == []


def test_activ_outside_both_devices(tmp_path):
    # NWell without pSD lies between the cell top and the NWell top
    found = findings(tmp_path, "INVX1", add_box((300, 4630, 600, 4750), "activ"))
    assert found == ["device mismatch: Activ (300,4630;600,4750) is neither NMOS nor PMOS"]


@pytest.mark.parametrize("old, new", [("w=0.740u", "w=0.500u"), ("w=1.120u", "w=2.000u"),
                                      ("w=0.740u l=0.130u", "w=0.740u l=0.150u")])
def test_sizes_are_not_compared(tmp_path, old, new):
    build = edit_schematic(tmp_path, "INVX1", old, new)
    assert check.check("INVX1", build, TEMPLATE) == []


def test_missing_device(tmp_path):
    build = edit_schematic(tmp_path, "TH22X1", "MNK inner Q VSS VSS sg13_lv_nmos w=0.150u l=0.130u\n", "")
    found = check.check("TH22X1", build, TEMPLATE)
    assert len(found) == 1 and found[0].startswith("device mismatch: layout NMOS at ("), found
    assert found[0].endswith(") has no schematic match")
    assert verdict(build, "TH22X1")[0] == "fail"


def test_extra_device(tmp_path):
    build = edit_schematic(tmp_path, "TH22X1", "MNK inner Q VSS VSS sg13_lv_nmos w=0.150u l=0.130u\n",
                           "MNK inner Q VSS VSS sg13_lv_nmos w=0.150u l=0.130u\n"
                           "MNX inner A VSS VSS sg13_lv_nmos w=0.150u l=0.130u\n")
    assert check.check("TH22X1", build, TEMPLATE) == ["device mismatch: MNX has no layout match"]


def test_bulk_off_its_rail(tmp_path):
    # bulk is not extracted, so a schematic bulk off the rule's rail must not match
    build = edit_schematic(tmp_path, "INVX1", "MP0 Y A VDD VDD", "MP0 Y A VDD Y")
    assert check.check("INVX1", build, TEMPLATE) == [
        "bulk: MP0 has its bulk on Y, where the layout ties the bulk of a PMOS to VDD"]


def test_model_is_not_compared(tmp_path):
    # the kind of device is for the kit's LVS; its polarity is placement, and stays compared
    build = edit_schematic(tmp_path, "INVX1", "sg13_lv_pmos", "sg13_hv_pmos")
    assert check.check("INVX1", build, TEMPLATE) == []


def test_wrong_polarity(tmp_path):
    build = edit_schematic(tmp_path, "INVX1", "sg13_lv_pmos", "sg13_lv_nmos")
    found = check.check("INVX1", build, TEMPLATE)
    assert found == ["bulk: MP0 has its bulk on VDD, where the layout ties the bulk of an NMOS to VSS",
                     "device mismatch: MP0 is drawn otherwise, as the layout PMOS at (0.6, 3.76)"]


def test_model_of_no_polarity(tmp_path):
    build = edit_schematic(tmp_path, "INVX1", "sg13_lv_pmos", "sg13_lv_res")
    found = check.check("INVX1", build, TEMPLATE)
    assert "device mismatch: MP0 is a sg13_lv_res, neither an NMOS nor a PMOS" in found


def test_missing_gds(tmp_path):
    build = prepare(tmp_path, "INVX1")
    (build / "gds" / "INVX1.gds").unlink()
    lines = verdict(build, "INVX1")
    assert lines[0] == "fail"
    assert lines[1].startswith("error: ") and lines[1].endswith("INVX1.gds: no such file")


def test_missing_schematic(tmp_path):
    build = prepare(tmp_path, "INVX1")
    (build / "cells" / "INVX1" / "INVX1.cdl").unlink()
    assert verdict(build, "INVX1")[:2] == ["fail", f"error: {build}/cells/INVX1/INVX1.cdl: no such file"]


def test_garbled_gds(tmp_path):
    build = prepare(tmp_path, "INVX1")
    (build / "gds" / "INVX1.gds").write_bytes(random.Random(1).randbytes(4096))
    lines = verdict(build, "INVX1")
    assert lines[0] == "fail" and "unreadable" in lines[1]


def test_empty_top_cell(tmp_path):
    build = prepare(tmp_path, "INVX1")
    layout = db.Layout()
    layout.create_cell("INVX1")
    layout.write(str(build / "gds" / "INVX1.gds"))
    assert verdict(build, "INVX1")[:2] == ["fail", f"error: {build}/gds/INVX1.gds: top cell INVX1 is empty"]


def test_other_top_cell(tmp_path):
    build = prepare(tmp_path, "INVX1")
    edit(build, "INVX1", lambda layout, top: setattr(top, "name", "INVX2"))
    expected = f"error: {build}/gds/INVX1.gds: top cells ['INVX2'], expected ['INVX1']"
    assert verdict(build, "INVX1")[:2] == ["fail", expected]


@pytest.mark.parametrize("text", ["hello world\n", "Q1 a b c npn\n", ".SUBCKT INVX1 A Y VDD VSS\n.ENDS\n"])
def test_garbled_schematic(tmp_path, text):
    build = prepare(tmp_path, "INVX1")
    (build / "cells" / "INVX1" / "INVX1.cdl").write_text(text)
    lines = verdict(build, "INVX1")
    assert lines[0] == "fail" and lines[1].startswith("error: ")


def test_loads_no_solver_module():
    code = "import sys, fithel.check; print(*sorted(m for m in sys.modules if m.startswith('fithel')))"
    result = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, check=True)
    loaded = set(result.stdout.split())
    assert loaded & {"fithel.place", "fithel.route", "fithel.search", "fithel.build", "fithel.draw",
                     "fithel.geometry"} == set()
    assert "fithel.check" in loaded


def command(build, *cells):
    return subprocess.run([sys.executable, "-m", "fithel.check", *cells, "--build", str(build), "--root", str(ROOT)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_pass_and_fail(tmp_path):
    build = prepare(tmp_path, "INVX1")
    result = command(build, "INVX1")
    assert (result.returncode, result.stdout) == (0, "check: INVX1: pass\n")
    assert (build / "verdicts" / "check.INVX1.txt").read_text() == "pass\n"
    edit(build, "INVX1", add_box((580, 2520, 740, 2940)))
    result = command(build, "INVX1")
    lines = (build / "verdicts" / "check.INVX1.txt").read_text().splitlines()
    assert result.returncode == 1
    assert lines[0] == "fail" and "short: A and Y are joined" in lines
    assert result.stdout.splitlines() == [f"check: INVX1: {line}" for line in lines]


def test_command_fails_on_any_cell(tmp_path):
    # INVX1 is built in tmp_path, TH22X1 is not; the verdict left from an earlier run goes first
    build = prepare(tmp_path, "INVX1")
    (build / "verdicts").mkdir()
    (build / "verdicts" / "check.TH22X1.txt").write_text("pass\n")
    result = command(build, "INVX1", "TH22X1")
    assert result.returncode == 1
    assert (build / "verdicts" / "check.INVX1.txt").read_text() == "pass\n"
    assert (build / "verdicts" / "check.TH22X1.txt").read_text().splitlines()[0] == "fail"


def test_command_without_template(tmp_path):
    build = prepare(tmp_path, "INVX1")
    result = subprocess.run([sys.executable, "-m", "fithel.check", "INVX1", "--build", str(build),
                             "--root", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout.startswith("check: INVX1: fail\ncheck: INVX1: error: ")


def inverter(*devices):
    return [check.Device(name, kind, gate, source, drain) for name, kind, gate, source, drain in devices]


SCHEMATIC = inverter(("MN0", "NMOS", "A", "VSS", "Y"), ("MP0", "PMOS", "A", "VDD", "Y"))
PORTS = {"A": "A", "Y": "Y", "VDD": "VDD", "VSS": "VSS"}
LABELS = {1: "A", 2: "Y", 3: "VDD", 4: "VSS"}


def test_match_counts_parallel_fingers_once():
    drawn = inverter(("n1", "NMOS", 1, 4, 2), ("n2", "NMOS", 1, 2, 4), ("p", "PMOS", 1, 3, 2))
    assert check.match(drawn, SCHEMATIC, LABELS, PORTS) == LABELS


@pytest.mark.parametrize("labels", [{1: "Y", 2: "A", 3: "VDD", 4: "VSS"}, {1: "A", 2: "A", 3: "VDD", 4: "VSS"},
                                    {1: "A", 2: "Y", 3: "VDD", 4: "VSS", 5: "VSS"}])
def test_match_refuses_labels_that_do_not_fit(labels):
    drawn = inverter(("n", "NMOS", 1, 4, 2), ("p", "PMOS", 1, 3, 2))
    assert check.match(drawn, SCHEMATIC, labels, PORTS) is None


def test_match_maps_unlabelled_nets():
    schematic = inverter(("MN0", "NMOS", "A", "VSS", "X"), ("MN1", "NMOS", "B", "X", "Y"))
    drawn = inverter(("n1", "NMOS", 1, 9, 2), ("n0", "NMOS", 5, 4, 9))
    ports = {"A": "A", "B": "B", "Y": "Y", "VSS": "VSS"}
    assert check.match(drawn, schematic, {5: "A", 1: "B", 2: "Y", 4: "VSS"}, ports)[9] == "X"


def test_two_shorts_are_counted_but_not_named(tmp_path):
    # rn to inner on track 6, and inner to Q on track 4
    found = findings(tmp_path, "TH22RX1", add_box((1120, 2415, 1640, 2625)), add_box((4120, 1575, 4640, 1785)))
    assert found[0] == "short: the layout has 9 nets where the schematic has 11"
    assert found[1:] == ["mismatch: no assignment of the layout's unlabelled nets to the schematic's makes the "
                         "devices agree"]
