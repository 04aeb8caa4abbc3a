import ast
import itertools
import shutil
from pathlib import Path

import pytest

from fithel import brute, schematic, template
from fithel.brute import Brute, BruteError, Count, Rules, assignments, compare, least
from patching import apply_patch, copy_sources, run

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "brute"
TEMPLATE = template.load()


def read(path):
    name, ports, devices = schematic.read_cdl(path)
    return name, devices, ports


def cell(name):
    return read(ROOT / "cells" / name / f"{name}.cdl")


def case(name):
    return read(CASES / f"{name}.cdl")


def device(name, drain, gate, source, kind, width=0.5):
    model = schematic.PMOS if kind == "p" else schematic.NMOS
    return schematic.Device(name, drain, gate, source, model, width, 0.13)


def test_inverter_by_hand():
    # one column: first gate at 0.60 um, end keep-out 0.555 um on the gate grid is 0.60 um,
    # 1.20 um is 2.5 sites of 0.48 um, so 3 sites; two columns add a contacted pitch of
    # 0.60 um beside the empty slots, 1.80 um is 3.75 sites, so 4
    result = Brute(*cell("INVX1"), TEMPLATE).run()
    assert [(c.columns, c.sites) for c in result.counts] == [(1, 3), (2, 4)]
    assert result.best.sites == 3 and result.best.columns == 1


def test_inverter_count_by_hand():
    # 1 column: 1 pairing x 4 flips; 2 columns: P left or right, N in the other, x 4 flips
    result = Brute(*cell("INVX1"), TEMPLATE).run()
    assert [(c.cases, c.legal) for c in result.counts] == [(4, 4), (8, 8)]


def test_nand_by_hand():
    # two paired columns: the P row shares Y or VDD, both contacted, 5 steps of 0.12 um;
    # the N row shares mid, two terminals and no port, padded, 4 steps; the gap is the
    # larger, 5; 5 + 5 + 5 = 15 steps is 3.75 sites, so 4; three columns need at least
    # 5 + 4 + 4 + 5 = 18 steps, 4.5 sites, so 5
    result = Brute(*case("NAND2X1"), TEMPLATE).run()
    assert result.best.sites == 4 and result.best.columns == 2
    assert [c.sites for c in result.counts] == [4, 5, 6]


def test_nand_count_by_hand():
    # orders x flips, 16 flips each; 2 columns: 2 x 2 pairings, 2 legal (gates match);
    # 3 columns: 6 P orders, the N finger in the empty column (2) and the other under a
    # P finger (2), 24, of which 12 pair equal gates; 4 columns: 12 P orders, N fills the
    # two empty columns in 2 ways, 24, all legal
    result = Brute(*case("NAND2X1"), TEMPLATE).run()
    assert [(c.columns, c.cases, c.legal) for c in result.counts] == [
        (2, 64, 32), (3, 384, 192), (4, 384, 384)]
    assert (result.cases, result.legal) == (832, 608)


def test_least_beyond_the_fewest_columns():
    # 3 columns: MP0 shares no net with MP1 or MP2, a broken 10 steps, and MN0 under MP1
    # or MP2 leaves an empty N slot beside it, so their padded gap grows to contacted 5:
    # 5 + 10 + 5 + 5 = 25 steps, 6.25 sites, 7; 4 columns with MN0 alone between MP0 and
    # MP1: 5 + 5 + 5 + 4 + 5 = 24 steps, exactly 6 sites
    result = Brute(*case("SPLIT"), TEMPLATE).run()
    assert [(c.columns, c.sites) for c in result.counts] == [(3, 7), (4, 6)]
    assert result.best.columns == 4 and result.best.sites == 6
    sites, _ = brute.placer_width(*case("SPLIT"), TEMPLATE)
    assert sites == 6


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_of_unequal_widths_in_both_orders(order):
    counts = [Count(4, 10, 5, 7), Count(5, 10, 5, 6)]
    counts = [counts[i] for i in order]
    assert least(counts).sites == 6 and least(counts).columns == 5


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_least_of_equal_widths_takes_fewer_columns(order):
    counts = [Count(3, 1, 0, None), Count(4, 10, 5, 6), Count(5, 10, 5, 6)]
    counts = [counts[i] for i in order]
    assert least(counts).columns == 4


def test_no_legal_case_has_no_least():
    assert least([Count(3, 8, 0, None)]) is None


def test_row_pitches_from_template():
    # unflipped, a finger's source is on its left
    fingers = [device("MP0", "Y", "A", "mid", "p"), device("MP1", "mid", "B", "VDD", "p"),
               device("MN0", "Y", "A", "VSS", "n"), device("MN1", "Y", "B", "VSS", "n"),
               device("MN2", "Y", "C", "x", "n"), device("MN3", "x", "C", "VSS", "n"),
               device("MN4", "Y", "x", "VSS", "n")]
    ports = ["A", "B", "C", "Y", "VDD", "VSS"]
    rules = Rules(fingers, ports, TEMPLATE)
    mp0, mp1, mn0, mn1, mn2, mn3, _ = fingers
    assert (rules.contacted, rules.padded, rules.broken) == (5, 4, 10)
    # mid: two terminals and no port, padded; x: three terminals, contacted
    assert rules.row((mp0, True), (mp1, True)) == 4
    assert rules.row((mn2, True), (mn3, True)) == 5
    assert Rules(fingers, ports + ["mid"], TEMPLATE).row((mp0, True), (mp1, True)) == 5
    # VSS is a rail
    assert rules.row((mn0, True), (mn1, False)) == 5
    assert rules.row((mp0, False), (mp1, False)) == 10
    assert rules.row((mp0, False), None) == rules.row(None, (mp0, False)) == 5
    assert rules.row(None, None) == 0
    assert rules.pitch(((mp0, True), (mn2, True)), ((mp1, True), (mn3, True))) == 5
    assert rules.pitch(((mp0, True), None), ((mp1, True), None)) == 4
    assert rules.pitch(((mp0, False), (mn2, True)), ((mp1, False), (mn3, True))) == 10


def test_fold_into_equal_fingers():
    # bands of 0.98 um N and 1.58 um P; 1.48 um of NMOS is two fingers of 0.74 um, 3.20 um of
    # PMOS three of 1.0667 um, 1.065 um on the 5 nm grid; 0.98 um fits its band whole
    devices = [device("MN0", "Y", "A", "VSS", "n", 1.48), device("MP0", "Y", "A", "VDD", "p", 3.2),
               device("MN1", "Y", "B", "VSS", "n", 0.98)]
    fingers = brute.fold_devices(devices, TEMPLATE)
    assert [(f.name, f.kind, f.width) for f in fingers] == [
        ("MN0.0", "n", 740), ("MN0.1", "n", 740),
        ("MP0.0", "p", 1065), ("MP0.1", "p", 1065), ("MP0.2", "p", 1065), ("MN1", "n", 980)]
    assert [(f.drain, f.gate, f.source) for f in fingers] == (
        [("Y", "A", "VSS")] * 2 + [("Y", "A", "VDD")] * 3 + [("Y", "B", "VSS")])


def test_finger_wider_than_its_band_is_refused():
    # on a 0.2 um grid, 1.90 um of NMOS is two fingers of 0.95 um, rounded to 1.00 um, past the 0.98 um band
    values = {**TEMPLATE.values, "kit": {"grid": 200}}
    with pytest.raises(BruteError, match="MN0: finger of 1.000 um is wider than the N band of 0.980 um"):
        brute.fold_devices([device("MN0", "Y", "A", "VSS", "n", 1.9)], template.Template(values, TEMPLATE.layers))


def test_series_node_needs_no_contact():
    # mid joins two fingers' diffusions and nothing else; x has three terminals, Y and VSS are ports
    fingers = [device("MN0", "Y", "A", "mid", "n"), device("MN1", "mid", "B", "VSS", "n"),
               device("MN2", "Y", "C", "x", "n"), device("MN3", "x", "C", "VSS", "n"),
               device("MN4", "Y", "x", "VSS", "n")]
    ports = ["A", "B", "C", "Y", "VDD", "VSS"]
    assert brute.series_nodes(fingers, ports) == {"mid"}
    assert brute.series_nodes(fingers, ports + ["mid"]) == set()


def test_rail_and_gate_need_a_contact():
    # VSS joins two diffusions only and is no port here, but it is a rail; n1 has two terminals,
    # one of them a gate
    fingers = [device("MN0", "Y", "A", "VSS", "n"), device("MN1", "VSS", "B", "n1", "n"),
               device("MN2", "Z", "n1", "W", "n")]
    assert brute.series_nodes(fingers, ["A", "B"]) == set()


def test_rules_are_the_brute_forces_own():
    # the brute force may ask the placer for its answer, but folds and judges contacts by itself
    names = set()
    for node in ast.walk(ast.parse(Path(brute.__file__).read_text())):
        if isinstance(node, ast.ImportFrom):
            names |= {f"{node.module}.{alias.name}" for alias in node.names}
        elif isinstance(node, ast.Import):
            names |= {alias.name for alias in node.names}
    placer = {name for name in names if name == "fithel.place" or name.startswith("fithel.place.")}
    assert placer <= {"fithel.place.Placer", "fithel.place.PlaceError"}
    assert not {name for name in names if name == "fithel.geometry" or name.startswith("fithel.geometry.")}


def test_sites_just_past_a_site():
    rules = Rules(cell("INVX1")[1], cell("INVX1")[2], TEMPLATE)
    assert (rules.first, rules.end, rules.site) == (5, 5, 4)
    assert rules.sites(7) == 3
    assert rules.sites(8) == 4


def test_site_off_the_gate_grid_is_refused():
    values = {**TEMPLATE.values, "row": {**TEMPLATE.values["row"], "site_width": 500}}
    with pytest.raises(BruteError, match="not a whole number"):
        Brute(*cell("INVX1"), template.Template(values, TEMPLATE.layers))


def test_assignments_by_hand():
    # 2 P and 2 N fingers in 3 columns: 6 P orders, each with 4 N placements that fill the empty column
    found = list(assignments(2, 2, 3))
    assert len(found) == 24
    assert len({(tuple(t), tuple(b)) for t, b in found}) == 24
    assert all(t[c] is not None or b[c] is not None for t, b in found for c in range(3))
    assert list(assignments(2, 2, 1)) == []


def test_every_case_against_a_plain_sum():
    # the column-by-column evaluation against one width a case, for every case of TH12X1
    name, devices, ports = cell("TH12X1")
    enumerator = Brute(name, devices, ports, TEMPLATE)
    tops, bottoms = enumerator.rows["p"], enumerator.rows["n"]
    checked = 0
    for columns in range(3, 7):
        for top, bottom in assignments(3, 3, columns):
            order = [(None if p is None else tops[p], None if n is None else bottoms[n])
                     for p, n in zip(top, bottom)]
            if any(p and n and p.gate != n.gate for p, n in order):
                continue
            widths = []
            for flips in itertools.product((False, True), repeat=6):
                flip = dict(zip((f.name for f in enumerator.fingers), flips))
                widths.append(enumerator.rules.width(
                    [tuple(None if f is None else (f, flip[f.name]) for f in pair) for pair in order]))
            assert enumerator.evaluate(order) == (64, min(widths))
            checked += 64
    assert checked == 74112


def test_inverter_agrees_with_placer():
    result = Brute(*cell("INVX1"), TEMPLATE).run()
    assert brute.placer_width(*cell("INVX1"), TEMPLATE) == (3, [1, 2])
    assert result.best.sites == 3


def test_th12_agrees_with_placer():
    result = Brute(*cell("TH12X1"), TEMPLATE).run()
    sites, _ = brute.placer_width(*cell("TH12X1"), TEMPLATE)
    assert result.best.sites == sites == 5
    assert (result.cases, result.legal) == (145152, 74112)


def test_th22_agrees_with_placer():
    # about 4 s on one core; cases: 4 P and 4 N fingers in 4 to 8 columns, no column empty in both rows,
    # 576 + 11520 + 51840 + 80640 + 40320 = 184896 orders x 256 flips; legal: the 4 gate
    # pairs, k of them shared, in 8 - k columns: 24 + 480 + 4320 + 20160 + 40320 = 65304 orders
    enumerator = Brute(*cell("TH22X1"), TEMPLATE)
    result = enumerator.run()
    sites, column_counts = brute.placer_width(*cell("TH22X1"), TEMPLATE)
    assert result.best.sites == sites == 6
    assert (result.cases, result.legal) == (184896 * 256, 65304 * 256)
    assert column_counts == [4, 5, 6]
    placement = result.best.placement
    assert enumerator.rules.width(list(placement)) == 6
    assert sorted(slot[0].name for column in placement for slot in column if slot) == sorted(
        f.name for f in enumerator.fingers)


def test_no_devices_is_refused():
    with pytest.raises(BruteError, match="no devices"):
        Brute("EMPTY", [], ["VDD", "VSS"], TEMPLATE)


def test_compare_with_a_wrong_placer_figure():
    result = Brute(*cell("INVX1"), TEMPLATE).run()
    seconds = {"brute": 0.0, "placer": 0.0}
    agree, lines = compare(result, 3, [1, 2], seconds)
    assert agree and lines[0] == "pass"
    assert lines[1] == "INVX1: 12 cases (12 legal), least 3 sites; placer 3 sites: agree"
    agree, lines = compare(result, 4, [1, 2], seconds)
    assert not agree and lines[0] == "fail"
    assert lines[1].endswith("placer 4 sites: DISAGREE")


def root_with(tmp_path, cells):
    root = tmp_path / "root"
    (root / "template").mkdir(parents=True)
    shutil.copy(ROOT / "template" / "fithel11t.toml", root / "template")
    for name, source in cells.items():
        (root / "cells" / name).mkdir(parents=True)
        shutil.copy(source, root / "cells" / name / f"{name}.cdl")
    return root


def verdict(build, name):
    return (build / "verdicts" / f"brute.{name}.txt").read_text().splitlines()


def test_cli_agree(tmp_path, capsys):
    build = tmp_path / "build"
    (build / "verdicts").mkdir(parents=True)
    (build / "verdicts" / "brute.INVX1.txt").write_text("fail\n")
    assert brute.main(["INVX1", "--build", str(build), "--root", str(ROOT)]) == 0
    lines = verdict(build, "INVX1")
    assert lines[0] == "pass"
    assert lines[1] == "INVX1: 12 cases (12 legal), least 3 sites; placer 3 sites: agree"
    assert "brute: INVX1: 12 cases (12 legal), least 3 sites; placer 3 sites: agree" in capsys.readouterr().out


def test_cli_disagree(tmp_path, monkeypatch, capsys):
    placer_width = brute.placer_width

    def wrong(*arguments):
        sites, column_counts = placer_width(*arguments)
        return sites + 1, column_counts

    monkeypatch.setattr(brute, "placer_width", wrong)
    build = tmp_path / "build"
    (build / "verdicts").mkdir(parents=True)
    (build / "verdicts" / "brute.INVX1.txt").write_text("pass\n")
    assert brute.main(["INVX1", "--build", str(build), "--root", str(ROOT)]) == 1
    lines = verdict(build, "INVX1")
    assert lines[0] == "fail"
    assert lines[1].endswith("least 3 sites; placer 4 sites: DISAGREE")
    assert "DISAGREE" in capsys.readouterr().out


def test_cli_garbled_cdl_fails(tmp_path, capsys):
    root = root_with(tmp_path, {"GARBLED": CASES / "garbled.cdl", "NAND2X1": CASES / "NAND2X1.cdl"})
    build = tmp_path / "build"
    assert brute.main(["GARBLED", "NAND2X1", "--build", str(build), "--root", str(root)]) == 1
    lines = verdict(build, "GARBLED")
    assert lines[0] == "fail" and "garbled device line" in lines[1]
    assert verdict(build, "NAND2X1")[0] == "pass"
    assert "GARBLED" in capsys.readouterr().err


def test_cli_missing_cdl_fails(tmp_path):
    root = root_with(tmp_path, {})
    build = tmp_path / "build"
    (build / "verdicts").mkdir(parents=True)
    (build / "verdicts" / "brute.INVX1.txt").write_text("pass\n")
    assert brute.main(["INVX1", "--build", str(build), "--root", str(root)]) == 1
    assert verdict(build, "INVX1")[0] == "fail"


def test_cli_wrong_cell_in_cdl_fails(tmp_path):
    root = root_with(tmp_path, {"INVX1": CASES / "NAND2X1.cdl"})
    build = tmp_path / "build"
    assert brute.main(["INVX1", "--build", str(build), "--root", str(root)]) == 1
    lines = verdict(build, "INVX1")
    assert lines[0] == "fail" and "holds NAND2X1" in lines[1]


def test_cli_missing_template_fails(tmp_path):
    build = tmp_path / "build"
    assert brute.main(["INVX1", "--build", str(build), "--root", str(tmp_path)]) == 1
    assert verdict(build, "INVX1")[0] == "fail"


def test_placer_contact_fault_disagrees(tmp_path):
    # the patched placer spaces TH22X1's series nodes at the contacted pitch and proves 7 sites
    patch = CASES / "contact_rule.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    folder = apply_patch(copy_sources(tmp_path), patch)
    result = run(folder, "fithel.brute", "TH22X1", "--build", "build")
    assert result.returncode == 1, result.stdout + result.stderr
    lines = verdict(folder / "build", "TH22X1")
    assert lines[0] == "fail"
    assert lines[1].endswith("least 6 sites; placer 7 sites: DISAGREE")
