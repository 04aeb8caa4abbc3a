import itertools
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db
import pytest

from fithel import build, draw
from fithel.spec import SpecError

ROOT = Path(__file__).resolve().parents[1]
THREE_CELLS = ("INVX1", "TAP", "FILL1")


def run(*arguments, environment=None):
    return subprocess.run([sys.executable, *arguments], cwd=ROOT, capture_output=True, text=True,
                          env=environment)


def without_kit():
    environment = dict(os.environ)
    environment.pop("PDK_ROOT", None)
    return environment


def test_derive_needs_kit_root(tmp_path):
    # name an output in tmp_path so that a derive gone wrong cannot overwrite the committed template
    output = tmp_path / "t.toml"
    result = run("template/derive.py", str(output), environment=without_kit())
    assert result.returncode == 1
    assert result.stderr == "fithel: template: PDK_ROOT is not set\n"
    assert not output.exists()


def test_unknown_cell(tmp_path):
    folder = tmp_path / "tmp_build"
    result = run("-m", "fithel.build", "NOSUCHCELL", "--build", str(folder))
    assert result.returncode == 1
    [line] = result.stderr.splitlines()
    assert line.startswith("fithel:")
    assert "NOSUCHCELL" in line
    assert not (folder / "cells" / "NOSUCHCELL").exists()
    assert not list(folder.rglob("*.partial*"))


def test_garbled_spec(tmp_path):
    root = tmp_path / "root"
    for folder in ("specs", "template"):
        shutil.copytree(ROOT / folder, root / folder, ignore=shutil.ignore_patterns("__pycache__"))
    cells = root / "specs" / "cells.toml"
    cells.write_text(cells.read_text().replace("m = 1", "m = = 1", 1))
    build_dir = tmp_path / "tmp_build"
    with pytest.raises(SpecError, match="garbled"):
        build.build("INVX1", root, build_dir, print)
    assert not list(build_dir.rglob("*"))


@pytest.mark.parametrize("kit", [None, "nokit"])
def test_build_needs_kit(tmp_path, kit):
    environment = without_kit()
    if kit:
        environment["PDK_ROOT"] = str(tmp_path / kit)
    folder = tmp_path / "tmp_build"
    result = run("-m", "fithel.build", "INVX1", "--build", str(folder), environment=environment)
    assert result.returncode == 1
    [line] = result.stderr.splitlines()
    assert line.startswith("fithel: template: ")
    assert not folder.exists()


def test_inverter_views(tmp_path):
    folder = tmp_path / "tmp_build"
    result = run("-m", "fithel.build", "INVX1", "--build", str(folder))
    assert result.returncode == 0, result.stderr
    gds = folder / "gds" / "INVX1.gds"
    layout = db.Layout()
    layout.read(str(gds))
    assert layout.top_cell().name == "INVX1"
    for suffix in ("cdl", "lef"):
        built = folder / "cells" / "INVX1" / f"INVX1.{suffix}"
        assert built.read_text() == (ROOT / "cells" / "INVX1" / f"INVX1.{suffix}").read_text()
    assert (folder / "lef" / "fithel11t.lef").read_text() == (ROOT / "lef" / "fithel11t.lef").read_text()


def test_stale_template(tmp_path):
    (tmp_path / "template").mkdir()
    text = (ROOT / "template" / "fithel11t.toml").read_text()
    (tmp_path / "template" / "fithel11t.toml").write_text(text.replace("height = 4.620", "height = 4.200"))
    with pytest.raises(build.template_module.TemplateError, match="differs from the kit's rules"):
        build.check_template(tmp_path)
    (tmp_path / "template" / "fithel11t.toml").write_text(text)
    build.check_template(tmp_path)


def test_gds_without_timestamps(tmp_path):
    template = build.template_module.load(ROOT / "template" / "fithel11t.toml")
    for turn in range(2):
        if turn:
            # wait over a second: the writer stamps time(2), whose coarse clock lags time.time() by up to a tick
            time.sleep(1.1)
        draw.fill_cell("FILL1", template, tmp_path / f"FILL1.{turn}.gds")
        draw.Canvas("STAMPED", template).layout.write(str(tmp_path / f"STAMPED.{turn}.gds"))
    assert (tmp_path / "FILL1.0.gds").read_bytes() == (tmp_path / "FILL1.1.gds").read_bytes()
    # the default writer stamps the time, so its two files differ only if the writes were a second apart
    assert (tmp_path / "STAMPED.0.gds").read_bytes() != (tmp_path / "STAMPED.1.gds").read_bytes()


def build_three_cells(folder, jobs, check=True):
    result = run("-m", "fithel.build", *THREE_CELLS, "--build", str(folder), "--jobs", str(jobs))
    if check:
        assert result.returncode == 0, result.stderr
    return result


def files(folder):
    return {str(path.relative_to(folder)): path.read_bytes() for path in folder.rglob("*") if path.is_file()}


def report(stdout):
    *lines, summary = stdout.splitlines()
    budget = build.CORE_MINUTES_BUDGET
    assert re.fullmatch(rf"build: 3 cells in \d+\.\d s wall, \d+\.\d core-minutes \(budget {budget}\)", summary)
    return [re.sub(r"built in \d+\.\d s$", "built", line) for line in lines]


def cell_order(lines):
    return [name for name, _ in itertools.groupby(line.split(":")[0] for line in lines)]


def test_parallel_build_matches_serial(tmp_path):
    serial = build_three_cells(tmp_path / "serial", 1)
    parallel = build_three_cells(tmp_path / "parallel", 3)
    built = files(tmp_path / "serial")
    views = [f"gds/{name}.gds" for name in THREE_CELLS]
    views += [f"cells/{name}/{name}.{suffix}" for name in THREE_CELLS for suffix in ("cdl", "lef")]
    views += ["cells/INVX1/INVX1.solves"]
    assert sorted(built) == sorted(views + ["lef/fithel11t.lef"])
    assert files(tmp_path / "parallel") == built
    assert cell_order(report(serial.stdout)) == list(THREE_CELLS)
    # cells built side by side print their lines as they come, so only each cell's own lines keep their order
    assert by_cell(report(parallel.stdout)) == by_cell(report(serial.stdout))


def by_cell(lines):
    return {name: [line for line in lines if line.split(":")[0] == name] for name in THREE_CELLS}


def test_each_stage_prints_a_line(tmp_path):
    result = run("-m", "fithel.build", "INVX1", "--build", str(tmp_path / "tmp_build"))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    stages = [line.split(":")[1].split()[0] for line in lines[:-1]]
    assert stages == ["schematic", "place", "route", "draw", "views", "built"]
    assert re.fullmatch(r"INVX1: place: 3 sites, 1 column, least placeable 3, OPTIMAL in \d+\.\d{3} deterministic s",
                        lines[1])
    assert re.fullmatch(r"INVX1: route: 3 sites, OPTIMAL in \d+\.\d{3} deterministic s, wire \d+, "
                        r"\d+\.\d{3} deterministic s of solves in all \(budget 2\)", lines[2])
    assert lines[3:5] == ["INVX1: draw: 3 sites, INVX1.gds written", "INVX1: views: INVX1.cdl, INVX1.lef"]


@pytest.mark.parametrize("jobs", [1, 3])
def test_failing_cell(tmp_path, jobs):
    folder = tmp_path / "tmp_build"
    # a file where the folder of TAP's views goes makes TAP fail
    (folder / "cells").mkdir(parents=True)
    (folder / "cells" / "TAP").write_text("")
    result = build_three_cells(folder, jobs, check=False)
    assert result.returncode == 1
    [line] = result.stderr.splitlines()
    assert line.startswith("fithel:")
    assert "TAP" in line
    assert sorted(set(cell_order(report(result.stdout)))) == ["FILL1", "INVX1"]
    assert sorted(path.name for path in (folder / "gds").iterdir()) == ["FILL1.gds", "INVX1.gds"]
    assert not list(folder.rglob("*.partial*"))


def test_lines_are_printed_as_stages_end(tmp_path, monkeypatch, capsys):
    # the route line must be out before drawing starts, not held until the cell is built
    seen = []
    drawing = draw.logic_cell

    def logic_cell(*arguments):
        seen.append(capsys.readouterr().out)
        return drawing(*arguments)
    monkeypatch.setattr(draw, "logic_cell", logic_cell)
    assert build.build_cell("INVX1", tmp_path / "tmp_build") is None
    [printed] = seen
    assert printed.splitlines()[-1].startswith("INVX1: route: 3 sites, OPTIMAL")
