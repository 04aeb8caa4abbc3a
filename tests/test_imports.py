import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# refuse klayout and the build inside the child, as a machine without them would
BLOCKED = """
import importlib.abc, sys
class Refuse(importlib.abc.MetaPathFinder):
    def find_spec(self, name, path, target=None):
        if name.split(".")[0] in ("klayout", "pya") or name == "fithel.build":
            raise ImportError(f"{name} refused")
sys.meta_path.insert(0, Refuse())
"""


def imports(module):
    return subprocess.run([sys.executable, "-c", BLOCKED + f"import {module}"], cwd=ROOT,
                          capture_output=True, text=True)


def test_charz_needs_neither_klayout_nor_the_build():
    done = imports("fithel.charz")
    assert done.returncode == 0, done.stderr


def test_liberty_reader_needs_neither_klayout_nor_the_build():
    done = imports("fithel.views.liberty")
    assert done.returncode == 0, done.stderr


def test_the_blocker_refuses_klayout():
    done = imports("fithel.views.lef")
    assert done.returncode != 0 and "klayout refused" in done.stderr
