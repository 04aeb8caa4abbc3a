import subprocess
import sys
from pathlib import Path

import pytest

from fithel.spec import SpecError, cell, load, read_toml, sizes

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "specs" / "cells.toml"
SIZES = ROOT / "specs" / "sizes.toml"
# the sizer's gated choices, which make probe builds
PROBE = ROOT / "specs" / "sizes.probe.toml"

# truth tables: inputs, present output, next output
TABLES = {
    "INVX1": """
        A Y Y+
        0 0 1
        0 1 1
        1 0 0
        1 1 0
    """,
    "TH12X1": """
        A B Q Q+
        0 0 0 0
        0 0 1 0
        0 1 0 1
        0 1 1 1
        1 0 0 1
        1 0 1 1
        1 1 0 1
        1 1 1 1
    """,
    "TH22X1": """
        A B Q Q+
        0 0 0 0
        0 0 1 0
        0 1 0 0
        0 1 1 1
        1 0 0 0
        1 0 1 1
        1 1 0 1
        1 1 1 1
    """,
    "TH23X1": """
        A B C Q Q+
        0 0 0 0 0
        0 0 0 1 0
        0 0 1 0 0
        0 0 1 1 1
        0 1 0 0 0
        0 1 0 1 1
        0 1 1 0 1
        0 1 1 1 1
        1 0 0 0 0
        1 0 0 1 1
        1 0 1 0 1
        1 0 1 1 1
        1 1 0 0 1
        1 1 0 1 1
        1 1 1 0 1
        1 1 1 1 1
    """,
    "TH33X1": """
        A B C Q Q+
        0 0 0 0 0
        0 0 0 1 0
        0 0 1 0 0
        0 0 1 1 1
        0 1 0 0 0
        0 1 0 1 1
        0 1 1 0 0
        0 1 1 1 1
        1 0 0 0 0
        1 0 0 1 1
        1 0 1 0 0
        1 0 1 1 1
        1 1 0 0 0
        1 1 0 1 1
        1 1 1 0 1
        1 1 1 1 1
    """,
    "TH22RX1": """
        A B R Q Q+
        0 0 0 0 0
        0 0 0 1 0
        0 0 1 0 0
        0 0 1 1 0
        0 1 0 0 0
        0 1 0 1 1
        0 1 1 0 0
        0 1 1 1 0
        1 0 0 0 0
        1 0 0 1 1
        1 0 1 0 0
        1 0 1 1 0
        1 1 0 0 1
        1 1 0 1 1
        1 1 1 0 0
        1 1 1 1 0
    """,
}


def edit(source, tmp_path, name, old, new):
    text = source.read_text()
    start = text.index(f"[{name}]\n")
    end = text.find("\n[", start)
    end = len(text) if end < 0 else end
    table = text[start:end]
    assert old in table
    path = tmp_path / source.name
    path.write_text(text[:start] + table.replace(old, new, 1) + text[end:])
    return path


def fails(call, *args):
    with pytest.raises(SpecError) as error:
        call(*args)
    return str(error.value)


@pytest.mark.parametrize("name", TABLES)
def test_truth_table(name):
    header, *rows = [line.split() for line in TABLES[name].strip().splitlines()]
    spec = cell(name, CELLS)
    assert tuple(header[:-2]) == spec.inputs
    assert len(rows) == 2 ** (len(spec.inputs) + 1)
    for *inputs, q, next_q in (map(int, row) for row in rows):
        assert spec.next_q(dict(zip(spec.inputs, inputs)), q) == next_q, (inputs, q)


def test_cells():
    cells = load(CELLS)
    assert list(cells) == [
        "INVX1", "TH22X1", "TH23X1", "TH33X1", "TH22RX1", "TH12X1", "BUFX2",
        "TH13X1", "TH34X1", "TH44X1", "TIE", "TAP", "FILL1",
    ]
    assert cells["TH22RX1"].data_inputs == ("A", "B")
    assert cells["BUFX2"].drive == 2 * cells["INVX1"].drive
    for name in ("TIE", "TAP", "FILL1"):
        assert name in fails(cells[name].next_q, {}, 0)


def test_every_cell_with_transistors_has_sizes():
    for name in load(CELLS):
        if name not in ("TAP", "FILL1"):
            sizes(name, SIZES)


def test_missing_file(tmp_path):
    path = tmp_path / "cells.toml"
    assert str(path) in fails(load, path)


def test_garbled_toml(tmp_path):
    path = edit(CELLS, tmp_path, "TH22X1", "m = 2", "m = = 2")
    assert f"{path}: garbled TOML" in fails(load, path)


def test_unknown_cell():
    assert fails(cell, "TH99X1", CELLS) == f"{CELLS}: TH99X1: no such cell"


@pytest.mark.parametrize(
    "old, new, field, problem",
    [
        ("hold = true\n", "", "hold", "missing"),
        ("drive = 1\n", "drive = 1\nspeed = 1\n", "speed", "unknown field"),
        ("m = 2", 'm = "2"', "m", '"2" is not an integer'),
        ('function = "threshold"', 'function = "majority"', "function",
         '"majority" is not one of threshold, inverter, buffer, tie, tap, fill'),
        ("m = 2", "m = -1", "m", "-1 is negative"),
        ('reset = "none"', 'reset = "high"', "reset", '"high" is not one of none, low'),
        ("n = 2", "n = 3", "n", "3 is not the number of data inputs, 2"),
        ("m = 2", "m = 3", "m", "3 is greater than n = 2"),
    ],
)
def test_bad_cell(tmp_path, old, new, field, problem):
    path = edit(CELLS, tmp_path, "TH22X1", old, new)
    assert fails(load, path) == f"{path}: TH22X1: field '{field}': {problem}"


@pytest.mark.parametrize(
    "name, old, new, field, problem",
    [
        ("TH22X1", "keep_n", "keep_n = 0.10", "keep_n", "0.1 is under the least width 0.15 um"),
        ("TH22X1", "set_n", "", "set_n", "missing"),
        ("TH22X1", "set_n", "set_n = 0.0", "set_n", "0.0 is not positive"),
        ("TH22RX1", "reset_n", 'reset_n = "wide"', "reset_n", '"wide" is not a number'),
        ("TH22X1", "keeper", 'keeper = "gate"', "keeper", '"gate" is not one of plain, gated'),
        ("TH22X1", "keeper", "keeper = 1", "keeper", "1 is not one of plain, gated"),
        ("TH22X1", "keeper", "", "keeper", "missing"),
        ("TH22X1", "keeper", 'keeper = "plain"\ngate_n = 0.15', "gate_n", "unknown field"),
        ("TH12X1", "nor_n", 'nor_n = 0.50\nkeeper = "plain"', "keeper", "unknown field"),
    ],
)
def test_bad_sizes(tmp_path, name, old, new, field, problem, source=SIZES):
    # the sizer writes the widths, so the line is found by its key
    (tmp_path / "cells.toml").write_text(CELLS.read_text())
    section = source.read_text().split(f"[{name}]\n", 1)[1]
    line = next(line for line in section.splitlines() if line.split(" = ")[0] == old)
    path = edit(source, tmp_path, name, line + "\n", new + "\n" if new else "")
    assert fails(sizes, name, path) == f"{path}: {name}: field '{field}': {problem}"


@pytest.mark.parametrize("old, new, field, problem", [
    ("gate_n", "", "gate_n", "missing"),
    ("keeper", 'keeper = "plain"', "gate_n", "unknown field"),
    ("gate_n", "gate_n = 0.10", "gate_n", "0.1 is under the least width 0.15 um"),
])
def test_bad_gated_sizes(tmp_path, old, new, field, problem):
    test_bad_sizes(tmp_path, "TH23X1", old, new, field, problem, PROBE)


def test_hold_gates_have_keepers():
    for name, spec in load(CELLS).items():
        if spec.hold:
            table = sizes(name, SIZES)
            assert table["keeper"] in ("plain", "gated"), name
            assert ("gate_n" in table) == (table["keeper"] == "gated"), name
    for name in read_toml(PROBE):
        assert sizes(name, PROBE)["keeper"] == "gated", name


def test_missing_size_table(tmp_path):
    (tmp_path / "cells.toml").write_text(CELLS.read_text())
    path = edit(SIZES, tmp_path, "TH22X1", "[TH22X1]", "[TH22X9]")
    assert fails(sizes, "TH22X1", path) == f"{path}: TH22X1: no size table"


def run(name):
    command = [sys.executable, "-m", "fithel.spec", name]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def test_command_line():
    result = run("TH22X1")
    assert result.returncode == 0
    assert result.stdout.split() == TABLES["TH22X1"].split()


def test_command_line_error():
    result = run("TH99X1")
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr == "fithel: spec: specs/cells.toml: TH99X1: no such cell\n"
