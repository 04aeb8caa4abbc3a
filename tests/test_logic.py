import shutil
import subprocess
from pathlib import Path

from fithel import logic, spec, walks

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "cells" / "TH22X1" / "TH22X1.v"


def copy(tmp_path, old, new):
    text = MODEL.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "cells" / "TH22X1" / "TH22X1.v"
    path.parent.mkdir(parents=True)
    path.write_text(text.replace(old, new))
    return path.parent.parent


def run(tmp_path, models=ROOT / "cells"):
    build = tmp_path / "build"
    status = logic.main(["TH22X1", "--build", str(build), "--models", str(models)])
    return status, (build / "verdicts" / "logic.TH22X1.txt").read_text().splitlines()


def test_passes(tmp_path):
    status, lines = run(tmp_path)
    assert lines == ["pass", "70 walks each with its reset, 820 of 820 steps judged, 0 mismatches"]
    assert status == 0


def test_changed_row_names_the_path(tmp_path):
    status, lines = run(tmp_path, copy(tmp_path, "? 1 1     : 1 ;", "? 1 1     : x ;"))
    assert status == 1
    assert lines[0] == "fail"
    assert lines[1].startswith("70 walks each with its reset, 820 of 820 steps judged, ")
    assert "settle, A up, B up, A down: expected 1, seen x" in lines


def test_hold_at_null_fails(tmp_path):
    status, lines = run(tmp_path, copy(tmp_path, "0 0 ?     : 0 ;", "0 0 0     : 0 ;\n       0 0 1     : 1 ;"))
    assert status == 1
    assert lines[0] == "fail"
    assert "settle: expected 0, seen x" in lines
    assert "settle, A up, B up, A down, B down: expected 0, seen 1" in lines
    assert any(line.endswith(", reset: expected 0, seen 1") for line in lines)


def test_sequential_table_fails_on_inputs_that_switch_together(tmp_path):
    # the library's earlier model: a sequential table drives Q straight, so a rise and a fall that
    # arrive together are taken one at a time
    path = tmp_path / "cells" / "TH22X1" / "TH22X1.v"
    path.parent.mkdir(parents=True)
    shutil.copy(ROOT / "tests" / "cases" / "logic" / "TH22X1.v", path)
    status, lines = run(tmp_path, tmp_path / "cells")
    assert status == 1
    assert lines[1] == "70 walks each with its reset, 820 of 820 steps judged, 2 mismatches"
    assert all("A up+B down" in line or "A down+B up" in line for line in lines[2:]), lines


def test_missing_model_fails(tmp_path):
    status, lines = run(tmp_path, tmp_path / "cells")
    assert status == 1
    assert lines == ["fail", "70 walks each with its reset, 0 of 820 steps judged, 0 mismatches",
                     f"cannot run: {tmp_path / 'cells' / 'TH22X1' / 'TH22X1.v'}: no Verilog model"]


def test_compile_error_fails(tmp_path):
    status, lines = run(tmp_path, copy(tmp_path, "endtable", "endtabel"))
    assert status == 1
    assert lines[:2] == ["fail", "70 walks each with its reset, 0 of 820 steps judged, 0 mismatches"]
    assert lines[2].startswith("cannot run: iverilog: ") and lines[2].endswith("syntax error")


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    status, lines = run(tmp_path)
    assert status == 1
    assert lines[2] == "cannot run: iverilog is not on PATH"


def test_short_or_garbled_results_fail():
    cell = spec.cell("TH22X1", ROOT / "specs" / "cells.toml")
    steps = logic.plan(cell, walks.tree(cell))
    seen = [str(step.expected) for step in steps]
    for results, problem in ((seen[:-1], "819 results for 820 steps"),
                             (seen[:5] + ["1 extra"] + seen[6:], "step 5: unparsed result '1 extra'")):
        verdict = logic.Verdict(planned=len(steps))
        logic.judge(steps, results, verdict)
        assert not verdict.passed
        assert problem in verdict.problems


def test_table_that_never_settles_times_out(tmp_path, monkeypatch):
    # with Q at 1 the changed row gives 0 and the row of both inputs high gives 1 again, within one time step
    monkeypatch.setattr(logic, "TIMEOUT", 5)
    status, lines = run(tmp_path, copy(tmp_path, "1 ? 1     : 1 ;", "1 ? 1     : 0 ;"))
    assert status == 1
    assert lines[2] == "cannot run: vvp ran past 5 s"
    assert not subprocess.run(["pgrep", "-f", str(tmp_path)], capture_output=True).stdout


def test_relative_build_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    status = logic.main(["TH22X1", "--build", "build", "--models", str(ROOT / "cells")])
    assert status == 0
    assert (tmp_path / "build" / "verdicts" / "logic.TH22X1.txt").read_text().startswith("pass\n")
