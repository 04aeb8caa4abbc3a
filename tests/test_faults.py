import shutil
from pathlib import Path

import klayout.db as db
import pytest

from fithel import template as template_module
from patching import apply_patch, copy_sources, run

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"


def patched_copy(folder, patch):
    return apply_patch(copy_sources(folder), FAULTS / patch)


def metal1_pieces(gds):
    if not Path(gds).is_file():
        pytest.fail(f"{gds}: missing; the build runs before the tests")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cells()[0]
    metal = layout.find_layer(8, 0)
    return list(db.Region(top.begin_shapes_rec(metal)).merged().each())


def close_pairs(pieces, space):
    pairs = []
    for a in range(len(pieces)):
        for b in range(a + 1, len(pieces)):
            near = db.Region(pieces[a]).separation_check(db.Region(pieces[b]), space)
            if not near.is_empty():
                pairs.append((a, b))
    return pairs


def test_patches_say_they_are_test_bugs():
    patches = sorted(FAULTS.glob("*.patch"))
    assert [p.name for p in patches] == ["charz_capacitance_swap.patch", "charz_leakage_sign.patch",
                                         "charz_table_swap.patch", "pin_shift.patch", "router_spacing.patch"]
    for patch in patches:
        assert patch.read_text().startswith("Deliberate test bug"), patch.name


CHARZ_FAULTS = [
    ("charz_capacitance_swap.patch", "test_assemble_places_each_capacitance"),
    ("charz_table_swap.patch", "test_assemble_places_each_table"),
    ("charz_leakage_sign.patch", "test_assemble_places_each_leakage_state"),
]


@pytest.mark.parametrize("patch, test", CHARZ_FAULTS)
def test_charz_fault_fails_its_test(tmp_path, patch, test):
    # the clean copy passes the named test, the patched copy fails it
    for folder, patched in ((tmp_path / "clean", False), (tmp_path / "patched", True)):
        copy_sources(folder)
        if patched:
            apply_patch(folder, FAULTS / patch)
        (folder / "tests").mkdir()
        shutil.copy(ROOT / "tests" / "test_charz.py", folder / "tests")
        result = run(folder, "pytest", "-q", "-p", "no:cacheprovider", f"tests/test_charz.py::{test}")
        assert (result.returncode != 0) == patched, result.stdout[-2000:] + result.stderr[-2000:]
        if patched:
            summary = result.stdout.strip().splitlines()[-1]
            assert " failed" in summary and "error" not in summary, summary


def test_pin_shift_acts_on_a_pin_with_two_points():
    report = (ROOT / "cells" / "INVX1" / "INVX1.pins.txt").read_text().splitlines()
    rows = {line.split()[0]: line.split() for line in report[2:]}
    assert rows["A"][1] == "2"
    assert len(rows["A"][2:]) == 2


def test_pin_shift_fails_the_pin_count(tmp_path):
    folder = patched_copy(tmp_path, "pin_shift.patch")
    build = run(folder, "fithel.build", "INVX1", "--jobs", "1", "--build", "build")
    assert build.returncode == 0, build.stderr
    pins = run(folder, "fithel.pins", "INVX1", "--build", "build", "--root", ".")
    assert pins.returncode == 1
    assert "pins: INVX1: A has 1 access point" in pins.stdout


def test_router_spacing_binds_in_the_clean_route():
    space = template_module.load().device_metal1_space
    assert close_pairs(metal1_pieces(ROOT / "build" / "gds" / "INVX1.gds"), space) == []


def test_router_spacing_fault_uses_the_freed_pair_without_a_short(tmp_path):
    folder = patched_copy(tmp_path, "router_spacing.patch")
    build = run(folder, "fithel.build", "INVX1", "--jobs", "1", "--build", "build")
    assert build.returncode == 0, build.stderr
    template = template_module.load()
    pieces = metal1_pieces(folder / "build" / "gds" / "INVX1.gds")
    pairs = close_pairs(pieces, template.device_metal1_space)
    assert pairs, "the patched route keeps M1.b everywhere"
    # separate merged pieces never touch, and the checker sees no short or open
    for a, b in pairs:
        assert not db.Region(pieces[a]).interacting(db.Region(pieces[b])).count()
        gap = db.Region(pieces[a]).separation_check(db.Region(pieces[b]), template.device_metal1_space)
        assert min(edge_pair.distance() for edge_pair in gap.each()) == 80
    check = run(folder, "fithel.check", "INVX1", "--build", "build", "--root", ".")
    assert check.returncode == 0, check.stdout
