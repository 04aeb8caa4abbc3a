import re
from pathlib import Path

import pytest

from fithel import schematic, spec, switch
from fithel.schematic import NMOS, PMOS, Device
from fithel.spec import SpecError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "switch"
BUILT = ["INVX1", "TH12X1", "TH13X1", "TH22X1", "TH22RX1", "TH23X1", "TH33X1", "TH34X1", "TH44X1"]


def cell(name):
    return spec.cell(name, path=ROOT / "specs" / "cells.toml")


def sizes(name):
    return spec.sizes(name, path=ROOT / "specs" / "sizes.toml")


def chosen(name):
    # the sizer's choice, from the probe's table where the library does not draw it yet
    probe = ROOT / "specs" / "sizes.probe.toml"
    return spec.sizes(name, path=probe) if name in spec.read_toml(probe) else sizes(name)


def generate(folder, name):
    path = folder / f"{name}.cdl"
    path.write_text(schematic.cdl(cell(name), sizes(name)))
    return path


def failures(name, case):
    with pytest.raises(SpecError) as raised:
        switch.check(cell(name), CASES / case)
    prefix = f"{CASES / case}: "
    lines = str(raised.value).splitlines()
    assert all(line.startswith(prefix) for line in lines)
    return [line.removeprefix(prefix) for line in lines]


@pytest.mark.parametrize("name", BUILT)
def test_generated_cells_match(tmp_path, name):
    assert switch.check(cell(name), generate(tmp_path, name)) == 2 ** (len(cell(name).inputs) + 1)


def pair(down_width, up_width):
    # both devices on, their gates tied to the rails; keepers, so that their strength goes by width
    return [Device("MNK", "Y", "VDD", "VSS", NMOS, down_width, 0.13),
            Device("MPK", "Y", "VSS", "VDD", PMOS, up_width, 0.13)]


@pytest.mark.parametrize("order", [1, -1], ids=["n first", "p first"])
@pytest.mark.parametrize("down, up, value, shorted", [
    (0.50, 0.15, 0, set()),
    (0.15, 0.50, 1, set()),
    (0.50, 0.50, None, {"Y"}),
    (0.15, 0.15, None, {"Y"}),
], ids=["strong down", "strong up", "both strong", "both weak"])
def test_strengths(order, down, up, value, shorted):
    # start Y at the value that should lose
    settled = switch.settle(pair(down, up)[::order], switch.RAILS, {"Y": 0 if value == 1 else 1})
    assert (settled.values["Y"], settled.shorted) == (value, shorted)


def test_unknown_gate_against_a_strong_path():
    # a strong pull-down on, a pull-up whose gate G nothing drives
    devices = [Device("MNO", "Y", "VDD", "VSS", NMOS, 0.50, 0.13),
               Device("MPO", "Y", "G", "VDD", PMOS, 0.50, 0.13)]
    settled = switch.settle(devices, switch.RAILS, {"Y": 0})
    assert (settled.values["Y"], settled.shorted) == (None, set())
    assert settled.floating == {"G"}


def described(cell, device):
    # the role of a device from its terminals alone
    if cell.function == "inverter":
        return "inverter"
    if device.gate == spec.RESET_PIN:
        return "reset inverter"
    if device.gate == "rn":
        return "reset foot" if device.kind == "n" else "reset pull-up"
    if device.gate == cell.outputs[0]:
        return "keeper"
    if device.gate == "inner":
        return "output"
    if device.drain == "keep":
        return "keeper gate"
    if not cell.hold:
        return "nor"
    return "set" if device.kind == "n" else "reset"


def test_roles():
    seen = set()
    for name, found in spec.load(ROOT / "specs" / "cells.toml").items():
        table = {} if found.function in ("tap", "fill") else chosen(name)
        # BUFX2 and TIE have no schematic yet, so they have no device names to check
        try:
            devices = schematic.devices(found, table)
        except SpecError as error:
            assert "no schematic" in str(error)
            continue
        for device in devices:
            assert schematic.role(device.name) == described(found, device), (name, device.name)
            seen.add(schematic.role(device.name))
    assert seen == set(schematic.ROLES.values()) | set(schematic.STACKS.values())


@pytest.mark.parametrize("name", ["MX3", "MNS", "MNK0", "MNG", "MN1", "mnk", "MNKX"])
def test_unknown_device_name(name):
    with pytest.raises(SpecError, match=re.escape(f"{name}: no device of that name")):
        schematic.role(name)


def test_unknown_device_name_in_a_netlist(tmp_path):
    path = tmp_path / "TH22X1.cdl"
    path.write_text((CASES / "TH22X1_strong_keeper.cdl").read_text().replace("MNK inner", "MX3 inner"))
    with pytest.raises(SpecError, match="MX3: no device of that name"):
        switch.check(cell("TH22X1"), path)


@pytest.mark.parametrize("name, width, expected", [
    ("MNK", 0.15, False),
    ("MPK", 0.15, False),
    ("MNK", 0.151, True),
    ("MPK", 0.50, True),
    ("MNG0", 0.15, True),
    ("MNRN", 0.15, True),
    ("MPRN", 0.15, True),
])
def test_strength_by_role(name, width, expected):
    model, rail = (NMOS, "VSS") if name.startswith("MN") else (PMOS, "VDD")
    assert switch.strong(Device(name, "Y", "G", rail, model, width, 0.13)) is expected


@pytest.mark.parametrize("name", ["TH22X1", "TH23X1", "TH33X1"])
@pytest.mark.parametrize("keeper", ["plain", "gated"])
def test_both_keepers_match(name, keeper):
    table = {**sizes(name), "keeper": keeper}
    table.pop("gate_n", None)
    if keeper == "gated":
        table["gate_n"] = 0.15
    devices = schematic.devices(cell(name), table)
    assert any(schematic.role(device.name) == "keeper gate" for device in devices) == (keeper == "gated")
    assert switch.evaluate(cell(name), devices) == []


def test_keeper_gate_on_q_is_missed():
    # a miss: with MNG0 on Q the keeper holds inner low whenever Q is 1, as a plain keeper does,
    # and so fights the reset stack when every input is 0; the strong stack wins that fight at
    # switch level, so only a simulation of the reset shows the margin lost
    assert switch.check(cell("TH23X1"), CASES / "TH23X1_keeper_gate_on_Q.cdl") == 16


@pytest.mark.parametrize("name, case, lines", [
    ("TH23X1", "TH23X1_no_keeper_gates.cdl", [
        "A=0 B=0 C=1, Q was 1: Q unknown, expected 1; inner unknown",
        "A=0 B=1 C=0, Q was 1: Q unknown, expected 1; inner unknown",
        "A=1 B=0 C=0, Q was 1: Q unknown, expected 1; inner unknown"]),
    ("TH33X1", "TH33X1_no_keeper_gate_A.cdl", [
        "A=1 B=0 C=0, Q was 1: Q unknown, expected 1; inner unknown"]),
], ids=["TH23X1 no gates", "TH33X1 no gate on A"])
def test_open_keeper_gate(name, case, lines):
    # inner shares its charge with the undriven keep node and goes unknown; an unknown Q leaves
    # MPK a possible path from VDD, so inner is not reported as floating
    assert failures(name, case) == lines


def test_stacks_overpower_the_keeper(tmp_path):
    # the set and the reset stack each overpower the minimum keeper, which alone holds inner
    devices = schematic.read_cdl(generate(tmp_path, "TH22X1"))[2]
    for inputs, present, inner in [({"A": 1, "B": 1}, 0, 0), ({"A": 0, "B": 0}, 1, 1),
                                   ({"A": 1, "B": 0}, 0, 1), ({"A": 1, "B": 0}, 1, 0)]:
        settled = switch.settle(devices, {**switch.RAILS, **inputs}, {"Q": present, "inner": 1 - present})
        assert (settled.values["inner"], settled.values["Q"]) == (inner, 1 - inner)
        assert not settled.shorted and not settled.changing


def test_strong_keeper_fights_both_ways():
    assert failures("TH22X1", "TH22X1_strong_keeper.cdl") == [
        "A=0 B=0, Q was 1: Q unknown, expected 0; inner shorted; reset1 shorted",
        "A=1 B=1, Q was 0: Q unknown, expected 1; inner shorted; set1 shorted"]


@pytest.mark.parametrize("name, case, lines", [
    ("TH23X1", "TH23X1_no_bc_branch.cdl", ["A=0 B=1 C=1, Q was 0: Q settles at 0, expected 1"]),
    ("TH34X1", "TH34X1_no_parallel_d.cdl", ["A=1 B=1 C=0 D=1, Q was 0: Q settles at 0, expected 1"]),
    ("TH33X1", "TH33X1_wrong_gate.cdl", ["A=1 B=1 C=0, Q was 0: Q settles at 1, expected 0"]),
    ("TH22X1", "TH22X1_no_reset.cdl", ["A=0 B=0, Q was 1: Q settles at 1, expected 0"]),
], ids=["TH23X1 no BC", "TH34X1 no parallel D", "TH33X1 wrong gate", "TH22X1 no reset"])
def test_planted_logic(name, case, lines):
    assert failures(name, case) == lines


def test_missing_keeper_floats():
    lines = failures("TH22X1", "TH22X1_no_keeper.cdl")
    assert [line.split(":")[0] for line in lines] == [
        "A=0 B=1, Q was 0", "A=0 B=1, Q was 1", "A=1 B=0, Q was 0", "A=1 B=0, Q was 1"]
    assert all(line.endswith("inner unknown; inner floats") for line in lines)


def test_missing_output_inverter():
    lines = failures("TH12X1", "TH12X1_no_output.cdl")
    assert len(lines) == 8
    assert all(line.endswith("Q floats") for line in lines)
    assert "A=0 B=0, Q was 1: Q settles at 1, expected 0; Q floats" in lines


def test_ring_has_no_fixed_point():
    lines = failures("TH22X1", "TH22X1_output_rails_swapped.cdl")
    rings = [line for line in lines if "no fixed point" in line]
    assert [line.split(":")[0] for line in rings] == [
        "A=0 B=1, Q was 0", "A=0 B=1, Q was 1", "A=1 B=0, Q was 0", "A=1 B=0, Q was 1"]
    assert all(re.search(r"\bQ inner\b", line) for line in rings)


@pytest.mark.parametrize("name, case, message", [
    ("TH22X1", "TH22X1_unparsed.cdl", ":7: unparsed line"),
    ("TH22X1", "TH22X1_rails_swapped_in_pins.cdl", ": pins A B Q VSS VDD, not A B Q VDD VSS"),
    ("TH23X1", "TH22X1_no_reset.cdl", ": subcircuit TH22X1, not TH23X1"),
], ids=["unparsed", "pins", "other cell"])
def test_refused(name, case, message):
    with pytest.raises(SpecError, match=re.escape(f"{CASES / case}{message}")):
        switch.check(cell(name), CASES / case)


def test_missing_file(tmp_path):
    with pytest.raises(SpecError, match=re.escape(f"{tmp_path / 'TH22X1.cdl'}: ")):
        switch.check(cell("TH22X1"), tmp_path / "TH22X1.cdl")


def test_command(tmp_path, capsys):
    good = [str(generate(tmp_path, name)) for name in ("INVX1", "TH22X1")]
    assert switch.main(good) == 0
    assert capsys.readouterr().out == "INVX1: pass, 4 cases\nTH22X1: pass, 8 cases\n"

    planted = tmp_path / "planted"
    planted.mkdir()
    (planted / "TH22X1.cdl").write_text((CASES / "TH22X1_no_reset.cdl").read_text())
    assert switch.main([good[0], str(planted / "TH22X1.cdl"), str(tmp_path / "TH44X1.cdl")]) == 1
    output = capsys.readouterr()
    assert output.out == "INVX1: pass, 4 cases\nTH22X1: fail\nTH44X1: fail\n"
    assert "A=0 B=0, Q was 1: Q settles at 1, expected 0" in output.err


def test_reset_without_its_pull_up():
    # with A = B = 0 the reset stack still raises the inner node; in the held states it can't
    assert failures("TH22RX1", "TH22RX1_no_reset_pullup.cdl") == [
        "A=0 B=1 R=1, Q was 1: Q settles at 1, expected 0",
        "A=1 B=0 R=1, Q was 1: Q settles at 1, expected 0",
        "A=1 B=1 R=1, Q was 1: Q settles at 1, expected 0"]


def test_reset_foot_on_the_wrong_sense():
    found = failures("TH22RX1", "TH22RX1_foot_on_R.cdl")
    assert any(line.startswith("A=1 B=1 R=0, Q was 0: Q settles at 0, expected 1") for line in found)
