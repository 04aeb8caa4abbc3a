import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from fithel import build
from fithel.spec import SpecError

ROOT = Path(__file__).resolve().parents[1]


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
