import dataclasses
from pathlib import Path

import pytest

from fithel import size, spec
from fithel.views import liberty
from fithel.size import (BISECTIONS, CYCLES, HIGHEST, MARGIN, MARGIN_TOLERANCE, RAIL_BAND, REFERENCE,
                         SUPPLIES, TEMPERATURES, TYPICAL_SUPPLY, Candidate, Point, SizeError)

ROOT = Path(__file__).resolve().parents[1]
CORNER = ("fs", 1.08, -40.0)
OTHER_CORNER = ("ss", 1.32, 125.0)
REASON = "Q does not toggle at 250 MHz"


def candidate(set_n=0.74, reset_p=2.00, share=0.25, toggle=1.25e9, power=16e-6, reason="", gate="TH22X1"):
    supply = CORNER[1]
    margin = share * supply
    return Candidate(gate, Point(set_n, reset_p), {CORNER: (margin, margin + 0.1, supply)}, toggle, power,
                     reason=reason)


def cell(name):
    return spec.cell(name, path=size.CELLS)


# candidate admission

@pytest.mark.parametrize("offset, admitted", [(1e-4, True), (-1e-4, False)])
def test_margin_limit_is_a_share_of_the_supply(offset, admitted):
    supply = 1.32
    margin = MARGIN * supply + offset
    result = Candidate("TH22X1", Point(0.74, 2.00), {("tt", supply, 25.0): (margin, 1.0, supply)}, 1e9, 1e-5)
    assert result.admitted is admitted


def test_margin_at_a_lower_supply_admits_the_same_volts():
    margin = 0.12
    low = Candidate("TH22X1", Point(0.74, 2.00), {("tt", 1.08, 25.0): (margin, 1.0, 1.08)}, 1e9, 1e-5)
    high = Candidate("TH22X1", Point(0.74, 2.00), {("tt", 1.32, 25.0): (margin, 1.0, 1.32)}, 1e9, 1e-5)
    assert low.admitted and not high.admitted


@pytest.mark.parametrize("reset, set_", [(0.20, 0.30), (0.30, 0.20)])
def test_worst_takes_the_least_fight(reset, set_):
    result = Candidate("TH22X1", Point(0.74, 2.00), {CORNER: (reset, set_, 1.08)})
    assert result.worst == (pytest.approx(0.20 / 1.08), CORNER)


@pytest.mark.parametrize("first, second", [(CORNER, OTHER_CORNER), (OTHER_CORNER, CORNER)])
def test_worst_takes_the_least_corner(first, second):
    shares = {CORNER: 0.15, OTHER_CORNER: 0.25}
    margins = {key: (shares[key] * key[1], 1.0, key[1]) for key in (first, second)}
    result = Candidate("TH22X1", Point(0.74, 2.00), margins)
    assert result.worst == (pytest.approx(0.15), CORNER)


def test_reason_is_not_admitted():
    assert candidate().admitted
    assert not candidate(reason=REASON).admitted


def test_no_toggle_is_not_admitted():
    assert not candidate(toggle=None).admitted


def test_no_margins_is_not_admitted():
    result = Candidate("TH22X1", Point(0.74, 2.00), {}, 1e9, 1e-5)
    assert result.worst == (None, None)
    assert not result.admitted


# best pick

@pytest.mark.parametrize("order", [1, -1])
def test_best_takes_the_higher_merit(order):
    low, high = candidate(0.50, 1.00, toggle=1.0e9), candidate(0.96, 3.00, toggle=1.1e9)
    assert size.best([low, high][::order]) is high


@pytest.mark.parametrize("order", [1, -1])
def test_best_never_takes_an_unadmitted_candidate(order):
    admitted = candidate(0.96, 3.00, toggle=1.0e9)
    refused = candidate(0.50, 1.00, toggle=2.0e9, share=MARGIN - 0.01)
    assert size.best([admitted, refused][::order]) is admitted


def test_best_of_none_admitted_is_none():
    assert size.best([candidate(share=0.05), candidate(reason=REASON)]) is None
    assert size.best([]) is None


@pytest.mark.parametrize("order", [1, -1])
def test_best_breaks_equal_merit_to_smaller_stacks(order):
    small, large = candidate(0.50, 1.25), candidate(0.74, 1.50)
    assert size.best([small, large][::order]) is small


# toggle bisection

def counted(threshold):
    calls = []

    def passes(frequency):
        calls.append(frequency)
        return frequency <= threshold
    return passes, calls


@pytest.mark.parametrize("threshold", [0.3e9, 1.0e9, 3.0e9])
def test_bisect_stays_below_the_threshold(threshold):
    passes, calls = counted(threshold)
    result = size.bisect(passes)
    resolution = (HIGHEST / REFERENCE) ** (1 / 2 ** BISECTIONS)
    assert len(calls) == 2 + BISECTIONS
    assert result <= threshold
    assert threshold / result <= resolution * (1 + 1e-12)


def test_bisect_failing_low_gives_none():
    passes, calls = counted(REFERENCE / 2)
    assert size.bisect(passes) is None
    assert calls == [REFERENCE]


def test_bisect_passing_high_raises():
    passes, _ = counted(HIGHEST * 2)
    with pytest.raises(SizeError, match="input ramps"):
        size.bisect(passes)


# keeper fights

def points():
    return [(supply, temperature) for temperature in TEMPERATURES for supply in SUPPLIES]


def fight_block(point, values):
    lines = ["Doing analysis at TEMP = 25.000000 and TNOM = 27.000000", "No. of Data Rows : 1",
             f"point {point[0]:g} {point[1]:g}"]
    lines += [f"v({name}) = {value}" for name, value in values.items()]
    return lines


def fight_values(sets=(0.10,), vm=0.55, inner=0.75):
    values = {"vm": f"{vm:.6e}", "xreset.inner": f"{inner:.6e}"}
    values.update({f"xset{index}.inner": f"{value:.6e}" for index, value in enumerate(sets)})
    return values


def fight_output(blocks):
    return "\n".join(line for point, values in blocks for line in fight_block(point, values)) + "\nngspice-45 done\n"


def test_read_fights_margins_and_signs():
    blocks = [(point, fight_values()) for point in points()]
    blocks[0] = (points()[0], fight_values(sets=(0.70,), inner=0.40))
    found = size.read_fights(fight_output(blocks), cell("TH22X1"))
    assert set(found) == set(points())
    assert found[points()[0]] == (pytest.approx(0.40 - 0.55), pytest.approx(0.55 - 0.70))
    assert found[points()[1]] == (pytest.approx(0.75 - 0.55), pytest.approx(0.55 - 0.10))


@pytest.mark.parametrize("sets", [(0.10, 0.30, 0.20), (0.30, 0.20, 0.10)])
def test_read_fights_takes_the_worst_set_copy(sets):
    blocks = [(point, fight_values(sets=sets)) for point in points()]
    found = size.read_fights(fight_output(blocks), cell("TH23X1"))
    assert all(set_ == pytest.approx(0.55 - 0.30) for _, set_ in found.values())


def test_read_fights_missing_point_raises():
    blocks = [(point, fight_values()) for point in points()[1:]]
    with pytest.raises(SizeError, match="no fight printed"):
        size.read_fights(fight_output(blocks), cell("TH22X1"))


def test_read_fights_missing_vector_raises():
    blocks = [(point, fight_values()) for point in points()]
    del blocks[2][1]["xset0.inner"]
    with pytest.raises(SizeError, match=r"point \(1.08, 125.0\): .* missing, the first v\(xset0.inner\)$"):
        size.read_fights(fight_output(blocks), cell("TH22X1"))


def test_read_fights_point_printed_twice_raises():
    blocks = [(point, fight_values()) for point in points()] + [(points()[0], fight_values())]
    with pytest.raises(SizeError, match="printed twice"):
        size.read_fights(fight_output(blocks), cell("TH22X1"))


@pytest.mark.parametrize("garbled", ["point 1.08", "point 1.08 cold"])
def test_read_fights_garbled_point_line_raises(garbled):
    output = fight_output([(point, fight_values()) for point in points()])
    output = output.replace("point 1.08 -40", garbled)
    with pytest.raises(SizeError, match="unparsed line"):
        size.read_fights(output, cell("TH22X1"))


@pytest.mark.parametrize("value", ["1e999", "-1e999", "nan"])
def test_read_fights_non_finite_value_raises(value):
    blocks = [(point, fight_values()) for point in points()]
    blocks[1][1]["vm"] = value
    with pytest.raises(SizeError):
        size.read_fights(fight_output(blocks), cell("TH22X1"))


def test_read_fights_garbled_value_raises():
    blocks = [(point, fight_values()) for point in points()]
    blocks[1][1]["vm"] = "0.5.5"
    with pytest.raises(SizeError):
        size.read_fights(fight_output(blocks), cell("TH22X1"))


# toggle measures

def measures_output(values):
    return "\n".join(f"{name:<20}=  {value} at=  1.191000e-09" for name, value in values.items()) + "\n"


def clean_halves():
    return {f"half{index}": (TYPICAL_SUPPLY if index % 2 == 0 else 0.0) for index in range(2 * CYCLES)}


def test_read_measures_reads_every_name():
    values = {name: f"{value:.6e}" for name, value in clean_halves().items()} | {"charge": "-1.80441e-13"}
    found = size.read_measures(measures_output(values), size.HALVES + ["charge"])
    assert found["charge"] == pytest.approx(-1.80441e-13)
    assert found["half0"] == pytest.approx(TYPICAL_SUPPLY)


def test_read_measures_missing_measure_raises():
    values = {name: f"{value:.6e}" for name, value in clean_halves().items()}
    with pytest.raises(SizeError, match="measures missing, the first charge$"):
        size.read_measures(measures_output(values), size.HALVES + ["charge"])


def test_read_measures_failed_measure_raises():
    output = measures_output({"rise": "4.406286e-09"}) + "fall = failed\n"
    with pytest.raises(SizeError, match="measure fall"):
        size.read_measures(output, ["rise", "fall"])


def test_read_measures_non_finite_raises():
    with pytest.raises(SizeError, match="not finite"):
        size.read_measures(measures_output({"charge": "1e999"}), ["charge"])


def test_read_measures_garbled_value_raises():
    with pytest.raises(SizeError):
        size.read_measures(measures_output({"charge": "1.2.3"}), ["charge"])


def test_toggles_clean_halves_pass():
    assert size.toggles(clean_halves())


@pytest.mark.parametrize("index", [0, 6])
@pytest.mark.parametrize("offset, passes", [(-1e-4, False), (1e-4, True)])
def test_toggles_high_half_band(index, offset, passes):
    measures = clean_halves()
    measures[f"half{index}"] = (1 - RAIL_BAND) * TYPICAL_SUPPLY + offset
    assert size.toggles(measures) is passes


@pytest.mark.parametrize("index", [1, 7])
@pytest.mark.parametrize("offset, passes", [(1e-4, False), (-1e-4, True)])
def test_toggles_low_half_band(index, offset, passes):
    measures = clean_halves()
    measures[f"half{index}"] = RAIL_BAND * TYPICAL_SUPPLY + offset
    assert size.toggles(measures) is passes


# report read back

def swept():
    chosen = candidate(0.74, 1.25)
    others = [candidate(0.50, 1.25, toggle=1.0e9), candidate(0.96, 1.25, toggle=1.1e9),
              candidate(0.74, 1.00, toggle=1.5e9, share=0.05), candidate(0.74, 1.50, toggle=None, reason=REASON),
              candidate(0.30, 1.00, toggle=0.5e9)]
    refused = candidate(0.30, 1.00, share=0.05, gate="TH23X1")
    beside = [candidate(0.50, 1.00, share=0.04, gate="TH23X1"), candidate(0.30, 1.25, share=0.04, gate="TH23X1")]
    results = {"TH22X1": [chosen, *others], "TH23X1": [refused, *beside]}
    return results, {"TH22X1": chosen, "TH23X1": None}


def write_report(folder, edit=lambda text: text):
    results, chosen = swept()
    path = Path(folder) / "sizes.report.md"
    path.write_text(edit(size.report(results, chosen, [], 10, 60.0, 5.0)))
    return path


def test_report_reads_back(tmp_path):
    found = size.read_report(write_report(tmp_path))
    results, _ = swept()
    rows = {row.point: row for row in found["TH22X1"]}
    assert set(rows) == {Point(0.74, 1.25), *Point(0.74, 1.25).neighbours()}
    assert [row.role for row in found["TH22X1"]].count("chosen") == 1
    assert rows[Point(0.74, 1.25)].role == "chosen"
    for made in results["TH22X1"][:5]:
        row = rows[made.point]
        assert (row.toggle is None) is (made.toggle is None)
        if made.toggle is not None:
            assert row.toggle == pytest.approx(made.toggle, rel=1e-3)
        assert row.power == pytest.approx(made.power, rel=1e-3)
        assert row.share == pytest.approx(made.worst[0], abs=5e-4)
        assert row.admitted is made.admitted
    refused = next(row for row in found["TH23X1"] if row.role == "chosen")
    assert (refused.point, refused.admitted) == (Point(0.30, 1.00), False)
    assert {row.point for row in found["TH23X1"]} == {Point(0.30, 1.00), Point(0.50, 1.00), Point(0.30, 1.25)}


CHOSEN_ROW = "| 0.74 | 1.25 | plain | chosen | 1.250 |"


@pytest.mark.parametrize("old, new, message", [
    (CHOSEN_ROW, "| 0.74 | 1.25 | plain | chosen | fast |", "unparsed row"),
    (CHOSEN_ROW, "| 0.70 | 1.25 | plain | chosen | 1.250 |", "not on the grid"),
    (CHOSEN_ROW, "| 0.74 | 1.25 | plain | neighbour | 1.250 |", "not one chosen point"),
    (CHOSEN_ROW, "| 0.74 | 1.25 | sealed | chosen | 1.250 |", "keeper 'sealed'"),
    ("| 0.50 | 1.25 | plain | neighbour |", "| 0.50 | 1.25 | plain | chosen |", "not one chosen point"),
])
def test_report_garbled_table_raises(tmp_path, old, new, message):
    path = write_report(tmp_path, lambda text: text.replace(old, new, 1))
    assert new in path.read_text()
    with pytest.raises(SizeError, match=message):
        size.read_report(path)


def test_report_row_without_leading_bar_raises(tmp_path):
    old = "| 0.50 | 1.25 | plain | neighbour |"
    path = write_report(tmp_path, lambda text: text.replace(old, old[2:], 1))
    with pytest.raises(SizeError):
        size.read_report(path)


GATES = [gate.name for gate in size.gates()]


def committed_lines():
    return size.REPORT.read_text().splitlines()


def write_lines(folder, lines):
    path = Path(folder) / "sizes.report.md"
    path.write_text("\n".join(lines) + "\n")
    return path


def table_rows(lines, gate):
    # the generator writes the chosen row first and its neighbours after it
    head = lines.index(size.ROW_HEAD, lines.index(f"## {gate}"))
    return list(range(head + 2, lines.index("", head)))


def row_label(line):
    set_n, reset_p, keeper = line.split("|")[1:4]
    gated = ", gated keeper" if keeper.strip() == "gated" else ""
    return f"set_n {set_n.strip()}, reset_p {reset_p.strip()}{gated}"


def grid_key(point):
    return point.set_n, point.reset_p


def test_committed_report_lists_every_neighbour(tmp_path):
    found = size.read_report(write_lines(tmp_path, committed_lines()))
    assert set(found) == set(GATES)
    for gate in GATES:
        [chosen] = [row.point for row in found[gate] if row.role == "chosen"]
        points = sorted((row.point for row in found[gate]), key=grid_key)
        assert points == sorted([chosen, *chosen.neighbours()], key=grid_key), gate


@pytest.mark.parametrize("set_n, reset_p, count", [(0.96, 1.50, 3), (0.74, 1.00, 3), (0.30, 1.00, 2),
                                                   (0.96, 3.00, 2), (0.50, 2.00, 4)])
def test_report_at_the_grid_edge_needs_only_the_neighbours_inside(tmp_path, set_n, reset_p, count):
    results = {"TH22X1": [candidate(point.set_n, point.reset_p) for point in size.grid()]}
    pick = next(made for made in results["TH22X1"] if made.point == Point(set_n, reset_p))
    path = tmp_path / "sizes.report.md"
    path.write_text(size.report(results, {"TH22X1": pick}, [], 10, 60.0, 5.0))
    rows = size.read_report(path)["TH22X1"]
    assert len(rows) == 1 + count
    assert {row.point for row in rows} == {pick.point, *pick.point.neighbours()}


@pytest.mark.parametrize("gate", GATES)
def test_report_without_a_neighbour_raises(tmp_path, gate):
    lines = committed_lines()
    chosen, *_, last = table_rows(lines, gate)
    path = write_lines(tmp_path, lines[:last] + lines[last + 1:])
    with pytest.raises(SizeError, match=f"{gate}: {row_label(lines[chosen])} lacks its neighbour "
                                        f"{row_label(lines[last])}$"):
        size.read_report(path)


@pytest.mark.parametrize("gate", GATES)
def test_report_with_a_neighbour_twice_raises(tmp_path, gate):
    lines = committed_lines()
    _, first, *_ = table_rows(lines, gate)
    path = write_lines(tmp_path, lines[:first + 1] + lines[first:])
    with pytest.raises(SizeError, match=f"{gate}: {row_label(lines[first])} is listed twice$"):
        size.read_report(path)


def test_report_with_the_chosen_point_as_its_own_neighbour_raises(tmp_path):
    lines = committed_lines()
    chosen = table_rows(lines, "TH22X1")[0]
    again = lines[chosen].replace("| chosen |", "| neighbour |")
    path = write_lines(tmp_path, lines[:chosen + 1] + [again] + lines[chosen + 1:])
    with pytest.raises(SizeError, match=f"TH22X1: {row_label(lines[chosen])} is listed twice$"):
        size.read_report(path)


# two steps along one axis, and one step along each
@pytest.mark.parametrize("set_n, reset_p", [(0.74, 2.50), (0.96, 1.25)])
def test_report_with_a_row_that_is_no_neighbour_raises(tmp_path, set_n, reset_p):
    lines = committed_lines()
    chosen, *_, last = table_rows(lines, "TH22X1")
    extra = f"| {set_n:.2f} | {reset_p:.2f} |" + lines[last].split("|", 3)[3]
    path = write_lines(tmp_path, lines[:last + 1] + [extra] + lines[last + 1:])
    with pytest.raises(SizeError, match=f"TH22X1: {row_label(extra)} is no neighbour of "
                                        f"{row_label(lines[chosen])}$"):
        size.read_report(path)


def test_report_missing_file_raises(tmp_path):
    with pytest.raises(SizeError, match="cannot read"):
        size.read_report(tmp_path / "absent.md")


# report against rerun

def reported_and_rerun(tmp_path):
    results, _ = swept()
    rows = size.read_report(write_report(tmp_path))["TH22X1"]
    made = {candidate.point: candidate for candidate in results["TH22X1"]}
    return rows, {row.point: dataclasses.replace(made[row.point]) for row in rows}


def test_compare_report_same_rerun_passes(tmp_path):
    rows, rerun = reported_and_rerun(tmp_path)
    assert size.compare_report(rows, rerun) == []


@pytest.mark.parametrize("quantity", ["toggle", "power"])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("offset, passes", [(1e-3, False), (-1e-3, True)])
def test_compare_report_tolerance(tmp_path, quantity, sign, offset, passes):
    rows, rerun = reported_and_rerun(tmp_path)
    chosen = rerun[Point(0.74, 1.25)]
    factor = 1 + sign * (size.FREQUENCY_TOLERANCE if quantity == "toggle" else size.POWER_TOLERANCE) \
        + sign * offset
    setattr(chosen, quantity, getattr(chosen, quantity) * factor)
    problems = size.compare_report(rows, rerun)
    assert (problems == []) is passes
    assert all(quantity in problem for problem in problems)


def test_compare_report_admitted_flip_fails(tmp_path):
    rows, rerun = reported_and_rerun(tmp_path)
    rerun[Point(0.50, 1.25)].reason = REASON
    assert size.compare_report(rows, rerun) == [
        "set_n 0.50, reset_p 1.25: admitted no, the report says yes"]


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("offset, passes", [(2e-4, False), (-2e-4, True)])
def test_compare_report_margin_tolerance(tmp_path, sign, offset, passes):
    rows, rerun = reported_and_rerun(tmp_path)
    chosen = rerun[Point(0.74, 1.25)]
    margin = (0.25 + sign * (MARGIN_TOLERANCE + offset)) * CORNER[1]
    chosen.margins = {CORNER: (margin, margin + 0.1, CORNER[1])}
    problems = size.compare_report(rows, rerun)
    assert (problems == []) is passes
    assert all("worst margin" in problem for problem in problems)


def test_compare_report_better_neighbour_fails(tmp_path):
    rows, rerun = reported_and_rerun(tmp_path)
    rerun[Point(0.96, 1.25)].toggle = 1.3e9
    problems = size.compare_report(rows, rerun)
    assert "the rerun picks set_n 0.96, reset_p 1.25, the report set_n 0.74, reset_p 1.25" in problems


# simulation

def test_measure_provisional_fails_and_sized_passes(tmp_path):
    provisional = size.measure(cell("TH22X1"), Point(0.50, 1.00), tmp_path / "provisional")
    share, corner = provisional.worst
    assert share < 0 and corner == CORNER
    assert provisional.margins[CORNER][0] < 0
    assert not provisional.admitted
    assert provisional.runs == len(size.PROCESSES) + 3 + BISECTIONS
    sized = size.measure(cell("TH22X1"), Point(0.96, 1.50), tmp_path / "sized")
    assert sized.admitted
    assert sized.worst[0] >= MARGIN


def test_benches_match_their_generator(tmp_path):
    written = size.write_benches(tmp_path)
    committed = sorted((ROOT / "bench" / "size").glob("*.sp"))
    assert [path.name for path in sorted(written)] == [path.name for path in committed]
    for path in committed:
        assert (tmp_path / path.name).read_text() == path.read_text(), path.name


# gated keeper

GATED = Point(0.50, 1.50, "gated")
HOLD_SUPPLY = size.HOLD_CORNER.vdd


def gated(charge=0.35, move=0.01, hold=0.01, toggle=1.0e9, point=GATED):
    # a gated candidate that clears both fights, with one corner of charge sharing and one hold state
    supply = CORNER[1]
    return Candidate("TH23X1", point, {CORNER: (0.45 * supply, 0.30 * supply, supply)}, toggle, 1e-5,
                     charges={CORNER: (charge * supply, move * supply, supply)},
                     holds={(("A",), 1): (hold * HOLD_SUPPLY, HOLD_SUPPLY)})


def test_gated_point_sizes_and_neighbours_keep_the_keeper():
    sizes = GATED.sizes(cell("TH23X1"))
    assert sizes["keeper"] == "gated" and sizes["gate_n"] == spec.LEAST_WIDTH
    assert "gate_n" not in Point(0.50, 1.50).sizes(cell("TH23X1"))
    assert Point(0.50, 1.50).sizes(cell("TH22X1"))["keeper"] == "plain"
    assert {point.keeper for point in GATED.neighbours()} == {"gated"}


@pytest.mark.parametrize("offset, admitted", [(1e-4, True), (-1e-4, False)])
def test_charge_margin_limit(offset, admitted):
    result = gated()
    supply = CORNER[1]
    result.charges = {CORNER: (MARGIN * supply + offset, 0.01, supply)}
    assert result.admitted is admitted
    assert result.refusal == (None if admitted else "charge sharing")


@pytest.mark.parametrize("offset, admitted", [(-1e-4, True), (1e-4, False)])
def test_charge_q_move_limit(offset, admitted):
    result = gated()
    supply = CORNER[1]
    result.charges = {CORNER: (0.35 * supply, RAIL_BAND * supply + offset, supply)}
    assert result.admitted is admitted


@pytest.mark.parametrize("offset, admitted", [(-1e-4, True), (1e-4, False)])
def test_hold_limit(offset, admitted):
    result = gated()
    result.holds[("B",), 0] = (size.HOLD_LIMIT * HOLD_SUPPLY + offset, HOLD_SUPPLY)
    assert result.admitted is admitted
    assert result.refusal == (None if admitted else "hold")


@pytest.mark.parametrize("first, second", [(CORNER, OTHER_CORNER), (OTHER_CORNER, CORNER)])
def test_charge_takes_the_least_corner(first, second):
    shares = {CORNER: 0.15, OTHER_CORNER: 0.25}
    result = gated()
    result.charges = {key: (shares[key] * key[1], 0.0, key[1]) for key in (first, second)}
    assert result.charge == (pytest.approx(0.15), CORNER)


def test_gated_without_charge_sharing_or_hold_is_not_admitted():
    assert gated().admitted
    assert not dataclasses.replace(gated(), charges={}).admitted
    assert not dataclasses.replace(gated(), holds={}).admitted


def test_plain_is_judged_by_its_fights_alone():
    plain = gated(charge=-0.5, move=1.0, hold=1.0, point=Point(0.50, 1.50))
    assert plain.admitted
    assert candidate().charges == {} and candidate().admitted


# the plain keeper wins whenever it is admitted, whichever merit is higher and in either order
@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("plain_toggle, gated_toggle", [(1.0e9, 1.5e9), (1.5e9, 1.0e9)])
@pytest.mark.parametrize("plain_share, winner", [(0.25, "plain"), (MARGIN - 0.01, "gated")])
def test_select_prefers_an_admitted_plain_keeper(order, plain_toggle, gated_toggle, plain_share, winner):
    plain = candidate(0.74, 1.50, share=plain_share, toggle=plain_toggle, gate="TH23X1")
    other = gated(toggle=gated_toggle, point=Point(0.74, 1.50, "gated"))
    pick = size.select([plain, other][::order])
    assert pick is (plain if winner == "plain" else other)


def test_select_takes_the_gated_keeper_over_a_wide_plain_one():
    wide, other = candidate(0.74, 2.00, gate="TH23X1"), gated()
    assert size.select([wide, other]) is other
    assert size.select([wide]) is None


def test_holds_chosen_compares_keeper_and_gate(tmp_path):
    (tmp_path / "cells.toml").write_text(size.CELLS.read_text())
    chosen = {gate.name: Candidate(gate.name, GATED if gate.name == "TH23X1" else Point(0.74, 1.50))
              for gate in size.gates()}
    plain = {gate.name: [Candidate(gate.name, Point(0.74, 1.50))] for gate in size.gates()}
    (tmp_path / "sizes.toml").write_text(size.sizes_text(chosen, plain))
    (tmp_path / "sizes.probe.toml").write_text(size.probe_text(chosen))
    path, probe = tmp_path / "sizes.toml", tmp_path / "sizes.probe.toml"
    assert spec.sizes("TH23X1", path=probe)["gate_n"] == pytest.approx(spec.LEAST_WIDTH)
    assert size.holds_chosen(cell("TH23X1"), GATED, probe)
    assert not size.holds_chosen(cell("TH23X1"), Point(0.50, 1.50), probe)
    assert not size.holds_chosen(cell("TH23X1"), Point(0.74, 1.50, "gated"), probe)
    assert size.holds_chosen(cell("TH22X1"), Point(0.74, 1.50), path)
    assert not size.holds_chosen(cell("TH22X1"), Point(0.74, 1.50, "gated"), path)


def test_a_gated_choice_is_not_drawn(tmp_path):
    # the library keeps the safest plain point and the probe file holds the gated choice alone
    safe, risky = candidate(0.50, 1.50, share=0.05, gate="TH23X1"), candidate(0.50, 1.25, share=-0.1, gate="TH23X1")
    choice = gated()
    assert size.drawn(choice) is None and size.drawn(safe) is safe
    for order in (1, -1):
        assert size.written(choice, [choice, safe, risky][::order]) is safe
    (tmp_path / "cells.toml").write_text(size.CELLS.read_text())
    chosen = {gate.name: None for gate in size.gates()} | {"TH23X1": choice, "TH22X1": candidate()}
    (tmp_path / "sizes.probe.toml").write_text(size.probe_text(chosen))
    assert list(spec.read_toml(tmp_path / "sizes.probe.toml")) == ["TH23X1"]
    assert size.holds_chosen(cell("TH23X1"), GATED, tmp_path / "sizes.probe.toml")


# charge-sharing and hold walks

@pytest.mark.parametrize("gate, walk", [("TH23X1", "A+ B+ B- C+ A-"), ("TH33X1", "A+ B+ C+ B- A-"),
                                        ("TH22X1", "A+ B+ A-"), ("TH22RX1", "A+ B+ A-"),
                                        ("TH34X1", "A+ B+ C+ B- C- D+ A-"), ("TH44X1", "A+ B+ C+ D+ B- C- A-")])
def test_charge_events(gate, walk):
    assert size.walk(size.charge_events(cell(gate))) == walk


def test_charge_events_refuse_a_gate_that_does_not_hold():
    with pytest.raises(SizeError, match="TH22X1: Q is 0 after A\\+ B\\+ A-"):
        size.charge_events(dataclasses.replace(cell("TH22X1"), hold=False))


@pytest.mark.parametrize("gate, count", [("TH22X1", 4), ("TH23X1", 6), ("TH33X1", 12), ("TH34X1", 20),
                                         ("TH44X1", 28), ("TH22RX1", 4)])
def test_hold_states_cover_every_vector_both_ways(gate, count):
    states = size.hold_states(cell(gate))
    assert len(states) == count
    assert len({(high, q) for high, q, _ in states}) == count


# charge-sharing and hold output

def charge_block(point, threshold="5.5e-01", inner="1.2e-01", q_low=None):
    return [f"Doing analysis at TEMP = {point[1]:f} and TNOM = 27.000000", f"point {point[0]:g} {point[1]:g}",
            f"threshold           =  {threshold}",
            f"inner_high          =  {inner} at=  1.017e-08",
            f"q_low               =  {q_low or point[0] - 0.004} at=  1.021e-08"]


def charge_output(blocks):
    return "\n".join(line for block in blocks for line in block) + "\nngspice-45 done\n"


def test_read_charges_margins():
    blocks = [charge_block(point) for point in points()]
    blocks[0] = charge_block(points()[0], inner="3.0e-01", q_low="1.0")
    found = size.read_charges(charge_output(blocks))
    assert set(found) == set(points())
    assert found[points()[0]] == (pytest.approx(0.55 - 0.30), pytest.approx(points()[0][0] - 1.0))
    assert found[points()[1]] == (pytest.approx(0.55 - 0.12), pytest.approx(0.004))


def test_read_charges_missing_point_raises():
    with pytest.raises(SizeError, match="no charge sharing printed"):
        size.read_charges(charge_output([charge_block(point) for point in points()[1:]]))


def test_read_charges_missing_measure_raises():
    blocks = [charge_block(point) for point in points()]
    del blocks[2][3]
    with pytest.raises(SizeError, match=r"point \(1.08, 125.0\): .* missing, the first inner_high$"):
        size.read_charges(charge_output(blocks))


def test_read_charges_point_printed_twice_raises():
    blocks = [charge_block(point) for point in points()] + [charge_block(points()[0])]
    with pytest.raises(SizeError, match="printed twice"):
        size.read_charges(charge_output(blocks))


def test_read_charges_measure_printed_twice_raises():
    blocks = [charge_block(point) for point in points()]
    blocks[1].append(blocks[1][3])
    with pytest.raises(SizeError, match="printed twice"):
        size.read_charges(charge_output(blocks))


@pytest.mark.parametrize("value", ["1e999", "nan", "0.1.2", "failed"])
def test_read_charges_non_finite_or_garbled_raises(value):
    blocks = [charge_block(point) for point in points()]
    blocks[3] = charge_block(points()[3], inner=value)
    with pytest.raises(SizeError):
        size.read_charges(charge_output(blocks))


def test_read_charges_garbled_point_line_raises():
    output = charge_output([charge_block(point) for point in points()]).replace("point 1.08 -40", "point 1.08")
    with pytest.raises(SizeError, match="unparsed line"):
        size.read_charges(output)


def hold_output(cell, moves):
    lines = []
    for index, (_, q, _) in enumerate(size.hold_states(cell)):
        value = HOLD_SUPPLY - moves.get(index, 0.001) if q else moves.get(index, 0.001)
        lines.append(f"hold{index}               =  {value:.6e} at=  1.07e-08")
    return "\n".join(lines) + "\n"


def test_read_holds_moves_from_each_rail():
    gate = cell("TH23X1")
    found = size.read_holds(hold_output(gate, {0: 0.05, 1: 0.02}), gate)
    (first, q_first, _), (second, q_second, _) = size.hold_states(gate)[:2]
    assert (q_first, q_second) == (1, 0)
    assert found[first, 1] == (pytest.approx(0.05), HOLD_SUPPLY)
    assert found[second, 0] == (pytest.approx(0.02), HOLD_SUPPLY)
    assert len(found) == 6


def test_read_holds_missing_state_raises():
    gate = cell("TH23X1")
    output = "\n".join(hold_output(gate, {}).splitlines()[:-1])
    with pytest.raises(SizeError, match="TH23X1: .* missing, the first hold5$"):
        size.read_holds(output, gate)


@pytest.mark.parametrize("value", ["1e999", "nan", "1.0.8"])
def test_read_holds_non_finite_or_garbled_raises(value):
    gate = cell("TH23X1")
    output = hold_output(gate, {}).replace("hold2               =  1.079000e+00", f"hold2 = {value}")
    assert f"hold2 = {value}" in output
    with pytest.raises(SizeError):
        size.read_holds(output, gate)


def test_read_holds_state_printed_twice_raises():
    gate = cell("TH23X1")
    output = hold_output(gate, {}) + "hold0 = 1.0\n"
    with pytest.raises(SizeError, match="printed twice"):
        size.read_holds(output, gate)


# report of a gated keeper

def swept_gated():
    # TH23X1 has no plain candidate admitted, so its gated grid was swept and chosen
    plain = [candidate(point.set_n, point.reset_p, share=-0.1, gate="TH23X1") for point in size.grid()]
    keeper = [gated(toggle=1.0e9 + 1e7 * index, point=point) for index, point in enumerate(size.grid("gated"))]
    pick = keeper[9]
    return {"TH23X1": plain + keeper}, {"TH23X1": size.select(plain + keeper)}, pick


def test_report_of_an_undrawn_gated_choice(tmp_path):
    # the chosen table holds the safest plain point, which the check reruns, and the text names the gated one
    results, chosen, pick = swept_gated()
    chosen["TH23X1"] = pick
    path = tmp_path / "sizes.report.md"
    text = size.report(results, chosen, [], 10, 60.0, 5.0)
    path.write_text(text)
    row = next(row for row in size.read_report(path)["TH23X1"] if row.role == "chosen")
    assert row.point.keeper == "plain" and not row.admitted
    assert "The library does not draw a gated keeper yet" in text
    assert f"The chosen gated point is set_n {pick.point.set_n:.2f} um" in text


def test_report_gated_keeper_reads_back(tmp_path, monkeypatch):
    # once the library draws the gated keeper, its point is the chosen table
    monkeypatch.setattr(size, "DRAWN_KEEPERS", spec.KEEPERS)
    results, chosen, pick = swept_gated()
    path = tmp_path / "sizes.report.md"
    chosen["TH23X1"] = pick
    text = size.report(results, chosen, [], 10, 60.0, 5.0)
    path.write_text(text)
    rows = size.read_report(path)["TH23X1"]
    assert {row.point for row in rows} == {pick.point, *pick.point.neighbours()}
    row = next(row for row in rows if row.role == "chosen")
    assert row.point == pick.point and row.admitted
    assert row.charge == pytest.approx(0.35, abs=5e-4)
    assert row.charge_move == pytest.approx(0.01, abs=5e-5)
    assert row.hold == pytest.approx(0.01, abs=5e-5)
    assert "Keeper: gated, since none of the 12 plain candidates" in text
    assert "The charge-sharing walk is A+ B+ B- C+ A-." in text
    swept = [line for line in text.splitlines() if line.startswith(("| plain |", "| gated |"))]
    assert len(swept) == 48


def test_compare_report_reruns_the_gated_margins(tmp_path, monkeypatch):
    monkeypatch.setattr(size, "DRAWN_KEEPERS", spec.KEEPERS)
    results, chosen, pick = swept_gated()
    chosen["TH23X1"] = size.select(results["TH23X1"])
    path = tmp_path / "sizes.report.md"
    path.write_text(size.report(results, chosen, [], 10, 60.0, 5.0))
    rows = size.read_report(path)["TH23X1"]
    made = {made.point: made for made in results["TH23X1"]}
    rerun = {row.point: dataclasses.replace(made[row.point], charges=dict(made[row.point].charges),
                                            holds=dict(made[row.point].holds)) for row in rows}
    assert size.compare_report(rows, rerun) == []
    chosen_point = next(row.point for row in rows if row.role == "chosen")
    supply = CORNER[1]
    rerun[chosen_point].charges[CORNER] = ((0.35 + MARGIN_TOLERANCE + 2e-4) * supply, 0.01 * supply, supply)
    rerun[chosen_point].holds[("A",), 1] = ((0.01 + MARGIN_TOLERANCE + 2e-4) * HOLD_SUPPLY, HOLD_SUPPLY)
    problems = size.compare_report(rows, rerun)
    assert [problem.split(": ")[1].split(" ")[0] for problem in problems] == ["charge", "hold"]
    rerun[chosen_point].charges, rerun[chosen_point].holds = {}, {}
    assert any("charge margin - % VDD" in problem for problem in size.compare_report(rows, rerun))


# kit views

INVERTER = """* made-up kit
.SUBCKT sg13g2_inv_1 A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u
.ENDS
"""


def write_kit(folder, text):
    path = Path(folder) / "cdl" / "sg13g2_stdcell.cdl"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return folder


def test_kit_subcircuits_reads_devices(tmp_path):
    found = size.kit_subcircuits(["sg13g2_inv_1"], root=write_kit(tmp_path, INVERTER))
    assert found["sg13g2_inv_1"] == (".subckt sg13g2_inv_1 A Y VDD VSS\n"
                                     "XMN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n"
                                     "XMP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n"
                                     ".ends\n")


def test_kit_subcircuits_unparsed_line_raises(tmp_path):
    text = INVERTER.replace("l=0.13u\nMP0", "l=0.13u\n+ ad=0.1p\nMP0")
    with pytest.raises(SizeError, match="sg13g2_inv_1: unparsed line '\\+ ad=0.1p'"):
        size.kit_subcircuits(["sg13g2_inv_1"], root=write_kit(tmp_path, text))


def test_kit_subcircuits_missing_subcircuit_raises(tmp_path):
    with pytest.raises(SizeError, match="no subcircuit sg13g2_nand2_1"):
        size.kit_subcircuits(["sg13g2_inv_1", "sg13g2_nand2_1"], root=write_kit(tmp_path, INVERTER))


def test_kit_subcircuits_unended_subcircuit_raises(tmp_path):
    with pytest.raises(SizeError, match="no subcircuit sg13g2_inv_1"):
        size.kit_subcircuits(["sg13g2_inv_1"], root=write_kit(tmp_path, INVERTER.replace(".ENDS\n", "")))


def test_kit_subcircuits_missing_file_raises(tmp_path):
    with pytest.raises(SizeError, match="cannot read"):
        size.kit_subcircuits(["sg13g2_inv_1"], root=tmp_path)


LEF = """MACRO sg13g2_inv_1
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
END sg13g2_inv_1
MACRO sg13g2_fill_1
  CLASS CORE ;
END sg13g2_fill_1
MACRO sg13g2_nand2_1
  SIZE 1.92 BY 3.78 ;
END sg13g2_nand2_1
"""


def test_lef_area_reads_size(tmp_path):
    path = tmp_path / "kit.lef"
    path.write_text(LEF)
    assert size.lef_area(path, "sg13g2_inv_1") == pytest.approx(1.44 * 3.78)


def test_lef_area_missing_macro_raises(tmp_path):
    path = tmp_path / "kit.lef"
    path.write_text(LEF)
    with pytest.raises(SizeError, match="no SIZE for sg13g2_inv_16"):
        size.lef_area(path, "sg13g2_inv_16")


def test_lef_area_missing_file_raises(tmp_path):
    with pytest.raises(SizeError, match="cannot read"):
        size.lef_area(tmp_path / "absent.lef", "sg13g2_inv_1")


def test_lef_area_macro_without_size_raises(tmp_path):
    path = tmp_path / "kit.lef"
    path.write_text(LEF)
    with pytest.raises(SizeError, match="no SIZE for sg13g2_fill_1"):
        size.lef_area(path, "sg13g2_fill_1")


# the point written

@pytest.mark.parametrize("set_n, reset_p, fits", [(0.98, 1.58, True), (0.985, 1.58, False), (0.98, 1.585, False)])
def test_drawable_stops_at_the_bands(set_n, reset_p, fits):
    assert size.drawable(Point(set_n, reset_p)) is fits


@pytest.mark.parametrize("order", [1, -1])
def test_choose_skips_a_better_wide_candidate(order):
    narrow, wide = candidate(0.74, 1.50, toggle=1.0e9), candidate(0.74, 2.00, toggle=1.4e9)
    assert size.best([narrow, wide][::order]) is wide
    assert size.choose([narrow, wide][::order]) is narrow


def fights(set_n, reset_p, reset, set_, toggle):
    supply = CORNER[1]
    return Candidate("TH23X1", Point(set_n, reset_p), {CORNER: (reset * supply, set_ * supply, supply)}, toggle, 1e-5)


# the safer second one has the lower merit in both cases; in the first both fail the reset by the
# same share and only the second clears the set fight
@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("riskier, safer", [
    ((0.30, 1.50, -0.1, 0.05, 1.0e9), (0.50, 1.50, -0.1, 0.3, 0.9e9)),
    ((0.74, 1.25, -0.2, 0.3, 1.2e9), (0.74, 1.50, -0.1, 0.3, 0.9e9)),
])
def test_safest(order, riskier, safer):
    pair = [fights(*riskier), fights(*safer)]
    assert size.safest(pair[::order]) is pair[1]


def test_read_fights_vector_printed_twice_raises():
    text = fight_output([(point, fight_values()) for point in points()])
    text = text.replace("v(vm) =", "v(vm) = 0.55\nv(vm) =", 1)
    with pytest.raises(SizeError, match="printed twice"):
        size.read_fights(text, cell("TH22X1"))


def test_read_measures_measure_printed_twice_raises():
    with pytest.raises(SizeError, match="printed twice"):
        size.read_measures("charge = 1e-12\ncharge = 2e-12\n", ["charge"])


# cross-checks

def timed(toggle, rise=400e-12, fall=350e-12):
    result = candidate(0.74, 1.50, toggle=toggle)
    result.rise, result.fall = rise, fall
    return result


@pytest.mark.parametrize("ratio, passes", [(1.249, True), (1.251, False), (0.751, True), (0.749, False),
                                           (2.0, False), (0.5, False)])
def test_toggle_cross_band(ratio, passes):
    predicted = 1 / (2 * 400e-12)
    assert size.toggle_cross(timed(ratio * predicted))[0] is passes


def test_toggle_cross_takes_the_slower_delay():
    # the fall is slower here, so the prediction comes from it and not from the rise
    assert size.toggle_cross(timed(1 / (2 * 500e-12), rise=300e-12, fall=500e-12))[0]
    assert not size.toggle_cross(timed(1 / (2 * 500e-12), rise=300e-12, fall=300e-12))[0]


@pytest.mark.parametrize("ratio, passes", [(1.249, True), (1.251, False), (0.751, True), (0.749, False),
                                           (2.0, False), (0.5, False), (-1.0, False)])
def test_power_cross_band(ratio, passes):
    base = timed(1e9)
    step = ratio * size.LOAD * TYPICAL_SUPPLY ** 2 * REFERENCE
    assert size.power_cross(base, base.power + step)[0] is passes


# cross-check against the Liberty (figure toggle)

def typical_library(tmp_path, rise_delay=190e-12, fall_delay=220e-12, slew=100e-12):
    def edge(delay):
        return liberty.Edge([[delay] * 7 for _ in range(7)], [[slew] * 7 for _ in range(7)],
                            [[1e-15] * 7 for _ in range(7)])

    cells = spec.load(ROOT / "specs" / "cells.toml")
    pins = cells["TH22X1"].inputs
    cell = liberty.Cell("TH22X1", 15.5232, "logic", [liberty.Input(pin, 3e-15, 3e-15) for pin in pins], "Q",
                        [liberty.Arc(pin, "positive_unate", edge(rise_delay), edge(fall_delay)) for pin in pins],
                        [liberty.Leakage("!A&!B&!Q", 100e-12)])
    path = tmp_path / "fithel_tt_1p20V_25C.lib"
    liberty.write(path, liberty.Corner("tt", "fithel_tt_1p20V_25C", "tt", 1.2, 25), [cell], cells)
    return path


def stage_time(delay=220e-12, slew=100e-12):
    # half the full input ramp, the delay, and 0.4 / 0.6 of Q's slew, by hand
    return 96.6e-12 / 0.6 / 2 + delay + 0.4 / 0.6 * slew


@pytest.mark.parametrize("ratio, passes", [(1.249, True), (1.251, False), (0.751, True), (0.749, False),
                                           (2.0, False), (0.5, False)])
def test_liberty_cross_band(ratio, passes, tmp_path):
    path = typical_library(tmp_path)
    toggle = ratio / (2 * stage_time())
    verdict, line = size.liberty_cross(candidate(0.74, 1.50, toggle=toggle), path)
    assert verdict is passes, line


def test_liberty_cross_takes_the_slower_edge_either_way(tmp_path):
    fall_slower = typical_library(tmp_path / "fall", rise_delay=190e-12, fall_delay=300e-12)
    rise_slower = typical_library(tmp_path / "rise", rise_delay=300e-12, fall_delay=190e-12)
    toggle = 1 / (2 * stage_time(300e-12))
    for path, edge in ((fall_slower, "cell_fall"), (rise_slower, "cell_rise")):
        verdict, line = size.liberty_cross(candidate(0.74, 1.50, toggle=toggle), path)
        assert verdict and f"{edge} of the tt Liberty" in line, line


def test_liberty_cross_fails_without_the_liberty(tmp_path):
    verdict, line = size.liberty_cross(candidate(0.74, 1.50, toggle=1e9), tmp_path / "none.lib")
    assert not verdict and "cannot read the Liberty" in line


def test_liberty_cross_fails_on_a_garbled_liberty(tmp_path):
    path = typical_library(tmp_path)
    path.write_text(path.read_text().replace("cell_fall (TIMING_DELAY_7x7)", "cell_fall (TIMING_DELAY_7x7) }"))
    verdict, line = size.liberty_cross(candidate(0.74, 1.50, toggle=1e9), path)
    assert not verdict and "cannot read the Liberty" in line


# the sweep reads no Liberty; the check recomputes the report's line against it

SCHEMATIC_LINE = ("cross-check TH22X1: toggle 1.250 GHz against 1 / (2 x 400.0 ps) = 1.250 GHz, +0.0 %, "
                  "band 25 %: pass")


def no_liberty(monkeypatch):
    def read(path):
        raise AssertionError(f"read {path}")
    monkeypatch.setattr(liberty, "read", read)


def test_sweep_cross_checks_read_no_liberty(tmp_path, monkeypatch):
    no_liberty(monkeypatch)
    row = next(row for row in size.read_report()["TH22X1"] if row.role == "chosen")
    made = Candidate("TH22X1", row.point, toggle=row.toggle, power=row.power)
    made.rise = made.fall = 1 / (2 * row.toggle)
    build = tmp_path / "build"
    passed, lines = size.cross_checks(cell("TH22X1"), made, build / "size" / "cross")
    assert passed, lines
    assert len(lines) == 2 and not any("Liberty" in line for line in lines)
    assert not (build / "lib").exists()


def test_sweep_writes_the_report_without_the_liberty_line(tmp_path, monkeypatch):
    no_liberty(monkeypatch)
    monkeypatch.setattr(size, "sweep", lambda work, workers, build, cells=size.CELLS:
                        [candidate(point.set_n, point.reset_p, gate=name) for name, point in work])
    monkeypatch.setattr(size, "write_benches", lambda: [])
    monkeypatch.setattr(size, "comparison", lambda chosen, folder: [])
    monkeypatch.setattr(size, "cross_checks", lambda gate, made, folder: (True, [SCHEMATIC_LINE]))
    for name in ("REPORT", "SIZES", "PROBE_SIZES"):
        monkeypatch.setattr(size, name, tmp_path / name.lower())
    assert size.main(["sweep", "--jobs", "1", "--build", str(tmp_path / "build")]) == 0
    text = (tmp_path / "report").read_text()
    assert f"- {SCHEMATIC_LINE}" in text.splitlines()
    assert size.liberty_line(text.splitlines(), "report") == (None, None)
    assert "`python -m fithel.size liberty` writes it" in text


def committed_report(folder, lines):
    results, chosen = swept()
    path = Path(folder) / "sizes.report.md"
    path.write_text(size.report(results, chosen, size.cross_section([SCHEMATIC_LINE, *lines]), 10, 60.0, 5.0))
    return path


@pytest.mark.parametrize("ratio, passes", [(1.249, True), (1.251, False), (0.751, True), (0.749, False)])
def test_liberty_check_band(tmp_path, ratio, passes):
    library = typical_library(tmp_path)
    made = candidate(0.74, 1.25, toggle=ratio / (2 * stage_time()))
    report = committed_report(tmp_path, [size.liberty_cross(made, library)[1]])
    passed, lines = size.liberty_check(made, report, library)
    assert passed is passes, lines


def test_liberty_check_fails_without_the_liberty(tmp_path):
    made = candidate(0.74, 1.25)
    report = committed_report(tmp_path, [size.liberty_cross(made, typical_library(tmp_path))[1]])
    passed, lines = size.liberty_check(made, report, tmp_path / "absent.lib")
    assert not passed and "cannot read the Liberty" in lines[0], lines


def test_liberty_check_fails_without_the_report(tmp_path):
    passed, lines = size.liberty_check(candidate(0.74, 1.25), tmp_path / "absent.md", typical_library(tmp_path))
    assert not passed and "cannot read" in lines[-1], lines


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("offset, passes", [(1e-3, False), (-1e-3, True)])
def test_liberty_check_toggle_against_the_report(tmp_path, sign, offset, passes):
    library = typical_library(tmp_path)
    report = committed_report(tmp_path, [size.liberty_cross(candidate(toggle=1.25e9), library)[1]])
    rerun = candidate(toggle=1.25e9 * (1 + sign * (size.FREQUENCY_TOLERANCE + offset)))
    passed, lines = size.liberty_check(rerun, report, library)
    assert passed is passes, lines
    assert passes or "toggle" in lines[1]


# 3.7 ps on the stage of 367 ps is 1 % of its rate
@pytest.mark.parametrize("shift, passes", [(3.0e-12, True), (4.5e-12, False), (-3.0e-12, True), (-4.5e-12, False)])
def test_liberty_check_rate_against_the_report(tmp_path, shift, passes):
    made = candidate(toggle=1.25e9)
    report = committed_report(tmp_path, [size.liberty_cross(made, typical_library(tmp_path / "committed"))[1]])
    library = typical_library(tmp_path / "rerun", fall_delay=220e-12 + shift)
    passed, lines = size.liberty_check(made, report, library)
    assert passed is passes, lines
    assert passes or "Liberty rate" in lines[1]


@pytest.mark.parametrize("edit, message", [
    (lambda line: [], "has no line against the tt Liberty"),
    (lambda line: [line, line], "2 lines against the tt Liberty"),
    (lambda line: [line.replace(" GHz from", " GHz, from")], "unparsed line"),
    (lambda line: [line.replace(": pass", ": fail")], "verdict pass, the report says fail"),
    (lambda line: [line.replace("band 25 %", "band 30 %")], "band 25, the report says 30"),
])
def test_liberty_check_against_a_wrong_report_line(tmp_path, edit, message):
    library = typical_library(tmp_path)
    made = candidate(toggle=1.25e9)
    report = committed_report(tmp_path, edit(size.liberty_cross(made, library)[1]))
    passed, lines = size.liberty_check(made, report, library)
    assert not passed and any(message in line for line in lines), lines


def test_record_liberty_writes_and_replaces_one_line(tmp_path):
    report = committed_report(tmp_path, [])
    verdict, line = size.record_liberty(report, typical_library(tmp_path / "first"))
    lines = report.read_text().splitlines()
    assert verdict and lines[-2:] == [f"- {SCHEMATIC_LINE}", f"- {line}"]
    assert line.startswith("cross-check TH22X1: toggle 1.250 GHz against")
    verdict, again = size.record_liberty(report, typical_library(tmp_path / "second", fall_delay=300e-12))
    assert verdict and again != line
    assert report.read_text().splitlines() == lines[:-1] + [f"- {again}"]
    assert size.liberty_check(candidate(toggle=1.25e9), report, tmp_path / "second" / "fithel_tt_1p20V_25C.lib")[0]


def test_record_liberty_without_the_liberty_leaves_the_report(tmp_path):
    report = committed_report(tmp_path, [])
    before = report.read_text()
    with pytest.raises(SizeError, match="cannot read the Liberty"):
        size.record_liberty(report, tmp_path / "absent.lib")
    assert report.read_text() == before


def test_record_liberty_needs_the_cross_checks_section(tmp_path):
    with pytest.raises(SizeError, match="no '## Cross-checks' section"):
        size.record_liberty(write_report(tmp_path), typical_library(tmp_path))


@pytest.mark.parametrize("present, status", [(True, 0), (False, 1)])
def test_liberty_action_reads_the_build(tmp_path, monkeypatch, present, status):
    report = committed_report(tmp_path, [])
    monkeypatch.setattr(size, "REPORT", report)
    if present:
        typical_library(tmp_path / "build" / "lib")
    assert size.main(["liberty", "--build", str(tmp_path / "build")]) == status
    assert (size.liberty_line(report.read_text().splitlines(), report)[0] is not None) is present


def rerun_library(tmp_path, monkeypatch):
    # a report and sizes of every gate with a hold state, and a rerun that repeats them without ngspice
    results = {name: [candidate(point.set_n, point.reset_p, gate=name) for point in size.grid()] for name in GATES}
    chosen = {name: size.select(made) for name, made in results.items()}
    report, sizes = tmp_path / "sizes.report.md", tmp_path / "sizes.toml"
    (tmp_path / "cells.toml").write_text(size.CELLS.read_text())
    report.write_text(size.report(results, chosen, size.cross_section([SCHEMATIC_LINE]), 10, 60.0, 5.0))
    sizes.write_text(size.sizes_text(chosen, results))
    made = {(made.gate, made.point): made for group in results.values() for made in group}
    monkeypatch.setattr(size, "sweep", lambda work, workers, build, cells=size.CELLS:
                        [dataclasses.replace(made[job]) for job in work])
    monkeypatch.setattr(size, "cross_checks", lambda gate, rerun, folder: (True, [SCHEMATIC_LINE]))
    return report, sizes


def test_check_passes_with_the_recorded_line(tmp_path, monkeypatch):
    report, sizes = rerun_library(tmp_path, monkeypatch)
    build = tmp_path / "build"
    assert size.record_liberty(report, typical_library(build / "lib"))[0]
    passed, lines = size.check(1, build, report_path=report, sizes_path=sizes)
    assert passed, lines


def test_check_fails_without_the_liberty(tmp_path, monkeypatch):
    report, sizes = rerun_library(tmp_path, monkeypatch)
    assert size.record_liberty(report, typical_library(tmp_path / "elsewhere"))[0]
    passed, lines = size.check(1, tmp_path / "build", report_path=report, sizes_path=sizes)
    assert not passed and any("cannot read the Liberty" in line for line in lines), lines


def test_check_fails_without_the_recorded_line(tmp_path, monkeypatch):
    report, sizes = rerun_library(tmp_path, monkeypatch)
    build = tmp_path / "build"
    typical_library(build / "lib")
    passed, lines = size.check(1, build, report_path=report, sizes_path=sizes)
    assert not passed and any("has no line against the tt Liberty" in line for line in lines), lines
