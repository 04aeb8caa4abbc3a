import subprocess
import sys
from pathlib import Path

import pytest

from fithel import stage

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("used, text", [
    (5.9, "stage tests: 12 s wall, 5.90 core-minutes against its line of 6"),
    (6.1, "stage tests: 12 s wall, 6.10 core-minutes against its line of 6, over by 0.10: a listed miss"),
])
def test_report_beside_the_line(used, text):
    assert stage.report("tests", 12.0, used, 6) == text


def test_stage_without_a_line():
    assert stage.report("brute", 4.0, 0.1, None) == "stage brute: 4 s wall, 0.10 core-minutes, no line of its own"


def test_lines_of_the_architecture():
    assert stage.lines() == {"build": 12, "size": 6, "sequences": 30, "charz": 20, "tests": 6, "block": 10,
                             "signoff": 24}


def command(tmp_path, lines, *words):
    return subprocess.run([sys.executable, "-m", "fithel.stage", "--lines", str(lines), "tests", "--", *words],
                          cwd=ROOT, capture_output=True, text=True)


def test_children_are_counted_and_the_status_kept(tmp_path):
    lines = tmp_path / "stages.toml"
    lines.write_text("tests = 6\n")
    # two children of a child, a second of CPU each
    work = "import time; start = time.process_time()\nwhile time.process_time() - start < 1: pass"
    script = f"import subprocess, sys; [subprocess.run([sys.executable, '-c', {work!r}]) for _ in range(2)]; sys.exit(3)"
    result = command(tmp_path, lines, sys.executable, "-c", script)
    assert result.returncode == 3
    used = float(result.stdout.split(", ")[1].split()[0])
    assert 0.03 <= used <= 0.06


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("tests = \n", "stages.toml"),
    ("tests = 0\n", "tests: no positive count"),
    ("tests = \"six\"\n", "tests: no positive count"),
])
def test_missing_or_garbled_lines_fail(tmp_path, text, message):
    lines = tmp_path / "stages.toml"
    if text is not None:
        lines.write_text(text)
    result = command(tmp_path, lines, "true")
    assert result.returncode == 2
    assert message in result.stderr
