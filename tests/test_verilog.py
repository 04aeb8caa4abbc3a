import itertools
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from fithel import spec
from fithel.views import verilog

ROOT = Path(__file__).resolve().parents[1]
CELLS = spec.load(ROOT / "specs" / "cells.toml")
LOGIC = ["INVX1", "TH12X1", "TH22X1", "TH23X1", "TH33X1", "TH22RX1"]


def model(tmp_path, name, old=None, new=None):
    text = verilog.render(CELLS[name])
    if old is not None:
        assert text.count(old) == 1, (old, text)
        text = text.replace(old, new)
    path = tmp_path / f"{name}.v"
    path.write_text(text)
    return path


def table_rows(text):
    body = text.split("table\n", 1)[1].split("endtable", 1)[0]
    rows = []
    for line in body.splitlines():
        if line.strip() and not line.strip().startswith("//"):
            fields = line.replace(";", "").split(":")
            rows.append(["".join(field.split()) for field in fields])
    return rows


@pytest.mark.parametrize("name", LOGIC)
def test_cell_passes(name, tmp_path):
    path = tmp_path / "cells" / f"{name}.v"
    verilog.write_cell(CELLS[name], path)
    assert not list(path.parent.glob("*.partial"))
    assert verilog.check(CELLS[name], path, tmp_path / "verilog") == []


def test_ports_and_no_supplies():
    text = verilog.render(CELLS["TH22RX1"])
    assert "module TH22RX1 (A, B, R, Q);" in text
    assert text.startswith("`timescale 1ns/1ps\n")
    assert "primitive TH22RX1_table (next, A, B, R, state);" in text
    for word in ("VDD", "VSS", "specify", "initial"):
        assert word not in text


DELAYS = {"A": (52.34e-12, 61e-12), "B": (1e-10, 2e-10), "R": (30e-12, 44.449e-12)}
SPECIFY = ("\n  specify\n"
           "    (A => Q) = (0.0523, 0.0610);\n"
           "    (B => Q) = (0.1000, 0.2000);\n"
           "    (R => Q) = (0.0300, 0.0444);\n"
           "  endspecify\n")


def test_specify_paths():
    text = verilog.render(CELLS["TH22RX1"], DELAYS)
    assert SPECIFY + "endmodule\n" in text
    assert text.replace(SPECIFY, "") == verilog.render(CELLS["TH22RX1"])


def test_specify_missing_pin_fails():
    delays = {pin: DELAYS[pin] for pin in ("A", "B")}
    with pytest.raises(verilog.VerilogError, match="TH22RX1: no delay for R"):
        verilog.render(CELLS["TH22RX1"], delays)


@pytest.mark.parametrize("name", ["INVX1", "TH22RX1"])
def test_cell_with_delays_passes(name, tmp_path):
    delays = {pin: DELAYS[pin] for pin in CELLS[name].inputs}
    path = tmp_path / "cells" / f"{name}.v"
    verilog.write_cell(CELLS[name], path, delays)
    assert "specify" in path.read_text()
    assert verilog.check(CELLS[name], path, tmp_path / "verilog") == []


@pytest.mark.parametrize("name", [name for name, cell in CELLS.items() if cell.function in verilog.LOGIC])
def test_rows_settle_every_binary_case(name):
    cell = CELLS[name]
    rows = table_rows(verilog.render(cell))
    for bits in itertools.product("01", repeat=len(cell.inputs)):
        for state in ("0", "1") if cell.hold else ("",):
            key = "".join(bits) + state
            outputs = {row[-1] for row in rows
                       if all(want in ("?", got) for want, got in zip("".join(row[:-1]), key))}
            values = dict(zip(cell.inputs, map(int, bits)))
            assert outputs == {str(cell.next_q(values, int(state or 0)))}, (key, outputs)


def test_reset_dominates_unknown_data():
    rows = table_rows(verilog.render(CELLS["TH22RX1"]))
    assert ["??1?", "0"] in rows


def test_render_is_deterministic():
    code = ("from fithel import spec; from fithel.views import verilog; "
            "print(verilog.render(spec.cell('TH23X1')), end='')")
    other = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, check=True,
                           env={**os.environ, "PYTHONHASHSEED": "1"})
    again = spec.cell("TH23X1", ROOT / "specs" / "cells.toml")
    assert other.stdout == verilog.render(CELLS["TH23X1"]) == verilog.render(again)


def test_reset_that_holds_fails(tmp_path):
    path = model(tmp_path, "TH22RX1", "? ? 1 ?     : 0 ;", "? ? 1 0     : 0 ;\n       ? ? 1 1     : 1 ;")
    problems = verilog.check(CELLS["TH22RX1"], path, tmp_path / "verilog")
    assert any("R=1 from Q=1: Q=1, model gives 0" in line for line in problems), problems


def test_rise_on_one_input_fails(tmp_path):
    path = model(tmp_path, "TH22X1", "? 0 0     : 0 ;", "1 0 0     : 1 ;")
    problems = verilog.check(CELLS["TH22X1"], path, tmp_path / "verilog")
    assert problems == ["case 2: A=1 B=0 from Q=0: Q=1, model gives 0"]


def test_static_row_changed_fails(tmp_path):
    path = model(tmp_path, "TH12X1", "0 0 : 0 ;", "0 0 : 1 ;")
    assert verilog.check(CELLS["TH12X1"], path, tmp_path / "verilog") == ["case 0: A=0 B=0: Q=1, model gives 0"]


def test_known_start_fails(tmp_path):
    path = model(tmp_path, "TH22X1", "  reg state;", "  reg state = 0;")
    problems = verilog.check(CELLS["TH22X1"], path, tmp_path / "verilog")
    assert problems == ["start: Q is 0 0 before a vector sets it, not x x"]


def test_hold_from_unknown_state_fails(tmp_path):
    path = model(tmp_path, "TH22X1", "0 ? 0     : 0 ;", "0 ? ?     : 0 ;")
    problems = verilog.check(CELLS["TH22X1"], path, tmp_path / "verilog")
    assert "start: Q is x 0 before a vector sets it, not x x" in problems


def test_compile_error_fails(tmp_path):
    path = model(tmp_path, "TH22X1", "endprimitive", "")
    problems = verilog.check(CELLS["TH22X1"], path, tmp_path / "verilog")
    assert len(problems) == 1 and problems[0].startswith("iverilog exited with"), problems


def test_missing_timescale_fails(tmp_path):
    path = model(tmp_path, "INVX1", "`timescale 1ns/1ps\n", "")
    problems = verilog.check(CELLS["INVX1"], path, tmp_path / "verilog")
    assert problems and problems[0].startswith("iverilog: warning: Some modules have no timescale"), problems


def test_wrong_module_name_fails(tmp_path):
    path = model(tmp_path, "INVX1", "module INVX1", "module INVX2")
    assert verilog.check(CELLS["INVX1"], path, tmp_path / "verilog")


def test_missing_model_file_fails(tmp_path):
    assert verilog.check(CELLS["INVX1"], tmp_path / "none.v", tmp_path / "verilog")


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    path = model(tmp_path, "INVX1")
    monkeypatch.setenv("PATH", "")
    assert verilog.check(CELLS["INVX1"], path, tmp_path / "verilog") == ["iverilog is not on PATH"]


def planted_bench(monkeypatch, old, new):
    original = verilog.bench

    def bench(cell, table):
        text = original(cell, table)
        assert text.count(old) == 1
        return text.replace(old, new)

    monkeypatch.setattr(verilog, "bench", bench)


def test_missing_result_line_fails(tmp_path, monkeypatch):
    planted_bench(monkeypatch, '$display("result 1 - %b", Y);', ";")
    problems = verilog.check(CELLS["INVX1"], model(tmp_path, "INVX1"), tmp_path / "verilog")
    assert problems == ["1 result lines for 2 cases", "case 1: A=1: no result"]


def test_every_line_but_last_fails(tmp_path, monkeypatch):
    planted_bench(monkeypatch, '$display("result 15 %b %b", before, Q);', ";")
    problems = verilog.check(CELLS["TH22RX1"], model(tmp_path, "TH22RX1"), tmp_path / "verilog")
    assert problems[0] == "15 result lines for 16 cases"


def test_garbled_result_line_fails(tmp_path, monkeypatch):
    planted_bench(monkeypatch, '$display("result 1 - %b", Y);', '$display("result 1 - %b?", Y);')
    problems = verilog.check(CELLS["INVX1"], model(tmp_path, "INVX1"), tmp_path / "verilog")
    assert "vvp: unexpected line: result 1 - 0?" in problems
    assert "1 result lines for 2 cases" in problems


def test_repeated_result_line_fails(tmp_path, monkeypatch):
    planted_bench(monkeypatch, '$display("result 1 - %b", Y);', '$display("result 0 - %b", Y);')
    problems = verilog.check(CELLS["INVX1"], model(tmp_path, "INVX1"), tmp_path / "verilog")
    assert "1 result lines for 2 cases" in problems


def test_simulator_crash_fails(tmp_path, monkeypatch):
    planted_bench(monkeypatch, "  end\nendmodule", '    $fatal(1, "stop");\n  end\nendmodule')
    problems = verilog.check(CELLS["INVX1"], model(tmp_path, "INVX1"), tmp_path / "verilog")
    assert len(problems) == 1 and re.match(r"vvp exited with 1: .*stop", problems[0]), problems


def test_cell_without_logic_fails(tmp_path):
    with pytest.raises(verilog.VerilogError):
        verilog.render(CELLS["TIE"])
    assert verilog.check(CELLS["TAP"], tmp_path / "TAP.v", tmp_path / "verilog")


def test_command_line(tmp_path, capsys):
    assert verilog.main(["INVX1", "TH22RX1", "--build", str(tmp_path)]) == 0
    assert (tmp_path / "cells" / "TH22RX1" / "TH22RX1.v").read_text() == verilog.render(CELLS["TH22RX1"])
    assert (tmp_path / "verilog" / "TH22RX1" / "bench.v").exists()
    assert capsys.readouterr().out == "verilog: INVX1: pass\nverilog: TH22RX1: pass\n"
    assert verilog.main(["INVX1", "FILL1", "--build", str(tmp_path)]) == 1
    assert "verilog: FILL1: fail\n" in capsys.readouterr().out
