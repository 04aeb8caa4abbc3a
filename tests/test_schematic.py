import re
from pathlib import Path

import pytest

from fithel import schematic, spec
from fithel.spec import SpecError

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "specs" / "cells.toml"
SIZES = ROOT / "specs" / "sizes.toml"
PROBE = ROOT / "specs" / "sizes.probe.toml"


def cell(name):
    return spec.cell(name, path=CELLS)


def sizes(name):
    return spec.sizes(name, path=SIZES)


def read(tmp_path, name, table=None):
    path = tmp_path / f"{name}.cdl"
    path.write_text(schematic.cdl(cell(name), table or sizes(name)))
    return schematic.read_cdl(path)


def stacks(devices, model, start, end):
    # gate sequences of every series path from start to end through devices of one model
    found = []

    def walk(net, gates, seen):
        if net == end:
            found.append(tuple(gates))
            return
        for device in devices:
            if device.model != model or device in seen:
                continue
            for here, there in ((device.drain, device.source), (device.source, device.drain)):
                if here == net:
                    walk(there, gates + [device.gate], seen | {device})

    walk(start, [], frozenset())
    return sorted(found)


def test_c_element_devices(tmp_path):
    name, pins, devices = read(tmp_path, "TH22X1")
    assert name == "TH22X1"
    assert pins == ["A", "B", "Q", "VDD", "VSS"]
    assert len(devices) == 8
    assert {device.model for device in devices} == {"sg13_lv_nmos", "sg13_lv_pmos"}
    assert sum(device.model == "sg13_lv_nmos" for device in devices) == 4


def test_no_multiplier():
    text = schematic.cdl(cell("TH22X1"), sizes("TH22X1"))
    assert not re.search(r"\bm=", text, re.IGNORECASE)


def test_c_element_widths(tmp_path):
    _, _, devices = read(tmp_path, "TH22X1")
    table = sizes("TH22X1")
    expected = {"MNS0": "set_n", "MNS1": "set_n", "MPR0": "reset_p", "MPR1": "reset_p",
                "MNO": "out_n", "MPO": "out_p", "MNK": "keep_n", "MPK": "keep_p"}
    assert {device.name: device.width for device in devices} == {
        device: table[key] for device, key in expected.items()}
    assert {device.length for device in devices} == {table["length"]}


def test_c_element_stacks(tmp_path):
    _, _, devices = read(tmp_path, "TH22X1")
    # set and reset stacks take A and B in one order, so that the P and N columns pair
    assert stacks(devices, "sg13_lv_nmos", "inner", "VSS") == [("A", "B"), ("Q",)]
    assert stacks(devices, "sg13_lv_pmos", "inner", "VDD") == [("A", "B"), ("Q",)]
    assert stacks(devices, "sg13_lv_nmos", "Q", "VSS") == [("inner",)]
    assert stacks(devices, "sg13_lv_pmos", "Q", "VDD") == [("inner",)]


def test_bulk_ties():
    text = schematic.cdl(cell("TH22X1"), sizes("TH22X1"))
    for line in text.splitlines()[1:-1]:
        words = line.split()
        assert words[4] == {"sg13_lv_nmos": "VSS", "sg13_lv_pmos": "VDD"}[words[5]], line


def test_inverter(tmp_path):
    name, pins, devices = read(tmp_path, "INVX1")
    assert (name, pins) == ("INVX1", ["A", "Y", "VDD", "VSS"])
    assert len(devices) == 2
    assert stacks(devices, "sg13_lv_nmos", "Y", "VSS") == [("A",)]
    assert stacks(devices, "sg13_lv_pmos", "Y", "VDD") == [("A",)]


def keeper(devices):
    # MNK's terminals, and each keeper gate's name, terminals and width
    found = {device.name: device for device in devices}
    gates = [(device.name, device.drain, device.gate, device.source, device.model, device.width)
             for device in devices if schematic.role(device.name) == "keeper gate"]
    mnk = found["MNK"]
    return (mnk.drain, mnk.gate, mnk.source), gates


@pytest.mark.parametrize("name", ["TH23X1", "TH33X1"])
def test_gated_keeper(tmp_path, name):
    table = spec.sizes(name, path=PROBE)
    assert table["keeper"] == "gated"
    _, _, devices = read(tmp_path, name, table)
    assert keeper(devices) == (("inner", "Q", "keep"), [
        (f"MNG{index}", "keep", pin, "VSS", schematic.NMOS, 0.15)
        for index, pin in enumerate(cell(name).data_inputs)])
    # keep joins MNK to the keeper gates and nothing else
    touching = {device.name for device in devices if "keep" in (device.drain, device.source)}
    assert touching == {"MNK", "MNG0", "MNG1", "MNG2"}


@pytest.mark.parametrize("name", ["TH22X1", "TH22RX1"])
def test_plain_keeper(tmp_path, name):
    assert sizes(name)["keeper"] == "plain"
    _, _, devices = read(tmp_path, name)
    assert keeper(devices) == (("inner", "Q", "VSS"), [])
    assert "keep" not in {net for device in devices for net in (device.drain, device.gate, device.source)}


def test_keeper_follows_the_sizes(tmp_path):
    # the same cell gated by its size table alone, whatever its name
    table = {**sizes("TH22X1"), "keeper": "gated", "gate_n": 0.15}
    _, _, devices = read(tmp_path, "TH22X1", table)
    assert keeper(devices) == (("inner", "Q", "keep"), [
        ("MNG0", "keep", "A", "VSS", schematic.NMOS, 0.15),
        ("MNG1", "keep", "B", "VSS", schematic.NMOS, 0.15)])
    assert len(devices) == 10


@pytest.mark.parametrize("name, changes", [
    ("INVX1", {}),
    ("TH22X1", {}),
    # widths on the kit's 5 nm grid, as the sizer may write them
    ("TH22X1", {"set_n": 0.505, "keep_p": 0.155}),
], ids=["INVX1", "TH22X1", "TH22X1 on 5 nm"])
def test_round_trip(tmp_path, name, changes):
    table = {**sizes(name), **changes}
    assert read(tmp_path, name, table) == (name, schematic.ports(cell(name)),
                                           schematic.devices(cell(name), table))


@pytest.mark.parametrize("name", ["INVX1", "TH22X1"])
def test_committed_cdl(name):
    committed = ROOT / "cells" / name / f"{name}.cdl"
    assert schematic.cdl(cell(name), sizes(name)) == committed.read_text()


GOOD = """.SUBCKT INVX1 A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
"""


@pytest.mark.parametrize("text, message", [
    ("* INVX1, empty\n", ": no .SUBCKT"),
    (GOOD.replace(".ENDS", "R0 Y VSS 1k\n.ENDS"), ":4: unparsed line"),
    (GOOD.replace("w=0.74u", "w=garbage"), ":2: garbled device line"),
    (GOOD.replace("sg13_lv_pmos", "nokit"), ":3: unknown device nokit"),
    (GOOD.replace(".ENDS\n", ""), ": no .ENDS"),
    (GOOD + ".SUBCKT INVX2 A Y VDD VSS\n.ENDS\n", ":5: text after .ENDS"),
    (GOOD.replace(".ENDS", ".SUBCKT INVX2 A Y VDD VSS"), ":4: unparsed line"),
], ids=["no subckt", "unparsed", "garbled width", "unknown model", "no ends", "after ends", "nested"])
def test_bad_cdl(tmp_path, text, message):
    path = tmp_path / "INVX1.cdl"
    path.write_text(text)
    with pytest.raises(SpecError, match=re.escape(f"{path}{message}")):
        schematic.read_cdl(path)


def test_missing_cdl(tmp_path):
    path = tmp_path / "INVX1.cdl"
    with pytest.raises(SpecError, match=re.escape(f"{path}: ")):
        schematic.read_cdl(path)


def test_cdl_not_text(tmp_path):
    path = tmp_path / "INVX1.cdl"
    path.write_bytes(b".SUBCKT INVX1 A Y VDD VSS\n\xff\xfe\x00garbled\n")
    with pytest.raises(SpecError, match=re.escape(f"{path}")):
        schematic.read_cdl(path)
