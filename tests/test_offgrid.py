from pathlib import Path

import numpy as np
import pytest

from ocflop import offgrid
from ocflop.kit import load_kit
from ocflop.liberty.read import read_library
from ocflop.liberty.write import write_library
from ocflop.offgrid import Centre, OffgridError, Point, Table

REPORTS = Path(__file__).parent / "cases" / "offgrid"
FOUR_TABLES = REPORTS / "ihp_four_tables.md"
SETUP_RISE = REPORTS / "ihp_setup_rise.md"
LIB = REPORTS / "ihp_4x4.lib"
CELL = "sg13g2_dfrbp_1"
WORST_ROW = "| 1.8852 | 0.26748 | 436.3 | 423.2 | +13.1 |"


@pytest.fixture(scope="module")
def liberty():
    header, frame = offgrid.read_liberty(LIB)
    return offgrid.constraint_tables(header, frame, {CELL: ("D", "CLK")})


def _plan(text, liberty):
    return offgrid.plan_points(offgrid.parse_report(text), liberty)


def _edit(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


def _section_removed(text, heading):
    start = text.index(heading)
    end = text.find("\n## ", start + 1)
    return text[:start] + ("" if end < 0 else text[end + 1:])


def _small_table():
    index_1 = np.array([0.01, 0.5, 1.5])
    index_2 = np.array([0.02, 0.3, 1.2, 2.0])
    values = np.arange(12.0).reshape(3, 4) * 10.0
    return Table("nokit_dff", "DR-QR", "setup_rising", "rise_constraint",
                 ("related_pin_transition", "constrained_pin_transition"), index_1, index_2, values)


# verdicts


@pytest.mark.parametrize("difference, passed", [
    (2.01, False), (-2.01, False), (1.99, True), (-1.99, True), (2.0, True), (-2.0, True), (0.0, True),
])
def test_limit_is_two_ps_either_side(difference, passed):
    point = Point(_small_table(), "worst centre", (0.75, 0.5), 100.0)
    verdicts, worst, all_passed = offgrid.judge([point], [100.0 - difference])
    assert verdicts[0].difference == pytest.approx(difference)
    assert verdicts[0].passed is passed
    assert all_passed is passed
    assert worst is verdicts[0]


def test_one_failing_point_fails_the_gate_and_is_named():
    table = _small_table()
    points = [Point(table, "worst centre", (0.75, 0.5), 100.0),
              Point(table, "last interval", (1.1667, 1.7333), 50.0)]
    verdicts, worst, passed = offgrid.judge(points, [99.0, 52.5])
    assert [verdict.passed for verdict in verdicts] == [True, False]
    assert not passed
    assert worst.point.kind == "last interval" and worst.difference == pytest.approx(-2.5)

    lines = offgrid.format_lines(verdicts, worst, passed)
    assert lines[2].endswith("| +1.00 | pass |")
    assert lines[3].endswith("| -2.50 | fail |")
    assert lines[-1] == ("2 points, worst difference -2.50 ps in nokit_dff DR-QR setup_rising rise_constraint "
                         "at the last interval (related_pin_transition 1.1667, constrained_pin_transition "
                         "1.7333): failed, 1 off by more than 2 ps.")


@pytest.mark.parametrize("simulated, kind, difference", [
    ([99.0, 52.5], "last interval", -2.5),
    ([97.5, 49.0], "worst centre", +2.5),
    ([101.0, 47.0], "last interval", +3.0),
    ([96.0, 51.0], "worst centre", +4.0),
])
def test_summary_names_the_worst_point_in_either_order(simulated, kind, difference):
    table = _small_table()
    points = [Point(table, "worst centre", (0.75, 0.5), 100.0),
              Point(table, "last interval", (1.1667, 1.7333), 50.0)]
    verdicts, worst, _ = offgrid.judge(points, simulated)
    assert (worst.point.kind, worst.difference) == (kind, pytest.approx(difference))
    where = "related_pin_transition 0.75, constrained_pin_transition 0.5" if kind == "worst centre" else \
        "related_pin_transition 1.1667, constrained_pin_transition 1.7333"
    summary = offgrid.format_lines(verdicts, worst, False)[-1]
    assert f"worst difference {difference:+.2f} ps" in summary and f"at the {kind} ({where})" in summary


def test_points_and_simulated_values_must_pair_up():
    point = Point(_small_table(), "worst centre", (0.75, 0.5), 100.0)
    with pytest.raises(OffgridError, match="1 simulated values for 2 points"):
        offgrid.judge([point, point], [100.0])
    with pytest.raises(OffgridError, match="no points"):
        offgrid.judge([], [])


# point choice


def _centres(differences):
    return [Centre((0.1 * (n + 1), 0.2), 100.0, 100.0 - d, d) for n, d in enumerate(differences)]


@pytest.mark.parametrize("differences, expected", [
    ([5.0, 1.0, -0.5], 5.0),
    ([-0.5, 1.0, 5.0], 5.0),
    ([3.0, -4.0, 1.0], -4.0),
    ([1.0, 3.0, -4.0], -4.0),
])
def test_worst_centre_keeps_its_sign(differences, expected):
    assert offgrid.worst_centre(_centres(differences)).difference == expected


def test_last_interval_point_on_unequal_axes():
    assert offgrid.last_interval_point([0.01, 0.5, 1.5], [0.02, 0.3, 1.2, 2.0]) == pytest.approx(
        (0.5 + 2 / 3 * 1.0, 1.2 + 2 / 3 * 0.8))


def test_points_of_the_committed_liberty(liberty):
    points = _plan(FOUR_TABLES.read_text(), liberty)
    kinds = ("worst centre", "last interval")
    assert [(point.table.case, point.kind) for point in points] == [
        (case, kind) for case in ("DR-QR", "DR-QF", "DF-QF", "DF-QR") for kind in kinds]
    assert all(point.key == (1.8852, 0.26748) for point in points[::2])

    # IHP puts the constrained pin first: DR-QR rows 1.263 and 2.5074, columns 1.263 and 2.5074
    worst, last = points[:2]
    assert worst.interpolated == pytest.approx((420.159 + 315.159 + 564.659 + 445.159) / 4)
    assert last.key == pytest.approx((1.263 + 2 / 3 * 1.2444, 1.263 + 2 / 3 * 1.2444))
    assert last.interpolated == pytest.approx(
        (257.659 + 2 * 378.659 + 2 * 206.659 + 4 * 321.659) / 9)


def test_left_out_tables_give_no_points(liberty):
    one_table = {key: table for key, table in liberty.items() if key[1] == "DR-QR"}
    points = _plan(SETUP_RISE.read_text(), one_table)
    assert [(point.table.case, point.kind) for point in points] == [
        ("DR-QR", "worst centre"), ("DR-QR", "last interval")]


# report against Liberty


def test_missing_report():
    with pytest.raises(OffgridError, match="No such file"):
        offgrid.read_report(REPORTS / "absent.md")


def test_liberty_table_without_a_report_section(liberty):
    text = _section_removed(FOUR_TABLES.read_text(), "## DF-QR: hold_rising fall_constraint")
    with pytest.raises(OffgridError, match="DF-QR hold_rising fall_constraint: the report has no section"):
        _plan(text, liberty)


def test_report_of_another_cell(liberty):
    text = FOUR_TABLES.read_text().replace(CELL, "sg13g2_dfrbp_2")
    with pytest.raises(OffgridError, match="stale, the Liberty has no such table"):
        _plan(text, liberty)


def test_left_out_table_that_the_liberty_holds(liberty):
    with pytest.raises(OffgridError, match="DR-QF: marked 'Left out of the Liberty:' but the Liberty has"):
        _plan(SETUP_RISE.read_text(), liberty)


def test_report_section_of_a_table_the_liberty_lacks(liberty):
    one_table = {key: table for key, table in liberty.items() if key[1] == "DR-QR"}
    with pytest.raises(OffgridError, match="DR-QF: stale, the Liberty has no such table"):
        _plan(FOUR_TABLES.read_text(), one_table)


def test_centres_off_the_liberty_grid(liberty):
    text = FOUR_TABLES.read_text().replace("0.26748", "0.26749")
    with pytest.raises(OffgridError, match="DR-QR: stale, its Final grid 4 x 4 is not the centres"):
        _plan(text, liberty)


def test_liberty_grid_refined_after_the_report(liberty):
    # a fifth row of the constrained pin at 0.88968, the report still on the 4 x 4 grid
    table = liberty[(CELL, "DR-QR")]
    index_1 = np.sort(np.append(table.index_1, 0.88968))
    values = np.array([[table.at((x1, x2)) for x2 in table.index_2] for x1 in index_1])
    refined = dict(liberty)
    refined[(CELL, "DR-QR")] = Table(CELL, "DR-QR", table.timing_type, table.quantity, table.variables,
                                     index_1, table.index_2, values)
    with pytest.raises(OffgridError, match="stale, its Final grid 4 x 4 is not the centres of the "
                                           "Liberty's 5 x 4 grid"):
        _plan(FOUR_TABLES.read_text(), refined)


COMMITTED_ROW = "| 1.8852 | 1.8852 | 291.2 | 292.8 | -1.6 |"


@pytest.mark.parametrize("row, stale", [
    ("| 1.8852 | 1.8852 | 291.8 | 292.8 | -1.0 |", True),
    ("| 1.8852 | 1.8852 | 291.7 | 292.8 | -1.1 |", False),
    ("| 1.8852 | 1.8852 | 290.6 | 292.8 | -2.2 |", True),
    ("| 1.8852 | 1.8852 | 290.7 | 292.8 | -2.1 |", False),
])
def test_report_made_against_other_liberty_values(liberty, row, stale):
    # the Liberty gives 291.2 ps there; the two searches may differ by the resolution either way
    text = _edit(FOUR_TABLES.read_text(), COMMITTED_ROW, row)
    if stale:
        interpolated = row.split("|")[3].strip()
        with pytest.raises(OffgridError, match=rf"stale, interpolated {interpolated} ps at \(1.8852, 1.8852\)"):
            _plan(text, liberty)
    else:
        assert len(_plan(text, liberty)) == 8


def test_liberty_that_orders_its_variables_otherwise_than_the_kit(liberty):
    # the searches take their slews from the kit's template, so the Liberty must order them alike
    kit = load_kit("ihp-sg13g2")
    pins = {CELL: ("D", "CLK")}
    offgrid.check_variables(kit, liberty, pins)
    table = liberty[(CELL, "DF-QR")]
    swapped = dict(liberty)
    swapped[(CELL, "DF-QR")] = Table(CELL, "DF-QR", table.timing_type, table.quantity, table.variables[::-1],
                                     table.index_2, table.index_1, table.values.T)
    with pytest.raises(OffgridError, match="DF-QR hold_rising fall_constraint: the Liberty orders its variables"):
        offgrid.check_variables(kit, swapped, pins)


def test_variables_in_the_other_order(liberty):
    table = liberty[(CELL, "DR-QR")]
    swapped = dict(liberty)
    swapped[(CELL, "DR-QR")] = Table(CELL, "DR-QR", table.timing_type, table.quantity, table.variables[::-1],
                                     table.index_2, table.index_1, table.values.T)
    with pytest.raises(OffgridError, match="DR-QR: stale, columns"):
        _plan(FOUR_TABLES.read_text(), swapped)


# garbled reports


@pytest.mark.parametrize("old, new, message", [
    (WORST_ROW, "| 1.8852 | 0.26748 | 436.3 | n/a | +13.1 |", "'n/a' is not a number"),
    (WORST_ROW, "| 1.8852 | 0.26748 | 436.3 | nan | +13.1 |", "'nan' is not a finite number"),
    (WORST_ROW, "| 1.8852 | 0.26748 | 436.3 | 423.2 |", "4 columns, expected 5"),
    (WORST_ROW, "| 1.8852 | 0.26748 | 436.3 | 423.2 | +13.1 | 0 |", "6 columns, expected 5"),
    (WORST_ROW, "| 1.8852 | 0.26748 | 436.3 | 423.2 | -13.1 |", "is not interpolated - simulated"),
    (WORST_ROW, "1.8852 | 0.26748 | 436.3 | 423.2 | +13.1 |", "unexpected line in the Final grid"),
    (WORST_ROW, WORST_ROW + "\nRerun at commit 3107c2a.", "unexpected line in the Final grid"),
    (WORST_ROW, WORST_ROW + "\n\n| 0.1 | 0.1 | 1.0 | 1.0 | +0.0 |", "a second table"),
    ("| interpolated | simulated | difference |", "| interpolated | measured | difference |", "table header"),
    ("| constrained_pin_transition |", "| constrained_pin_slew |", "the first two columns must be"),
    ("|---|---|---|---|---|", "|---|---|---|---|", "separator row"),
    ("### Final grid, 4 x 4", "### Final grid, 5 x 5", "9 rows for a Final grid of 5 x 5"),
    ("### Final grid, 4 x 4", "### Final grid, 4 by 4", "expected '### Final grid, N x M'"),
    ("Worst cell centre +13.1 ps", "Worst cell centre +10.9 ps", r"the table's worst centre is \+13.1 ps"),
    ("related_pin_transition 0.26748.", "related_pin_transition 0.88968.", "the table's worst centre"),
    ("Worst cell centre +13.1 ps at constrained_pin_transition 1.8852, related_pin_transition 0.26748.",
     "Worst cell centre +10.9 ps at constrained_pin_transition 0.88968, related_pin_transition 0.26748.",
     r"the table's worst centre is \+13.1 ps"),
    ("Worst cell centre +13.1 ps at constrained_pin_transition 1.8852, related_pin_transition 0.26748.",
     "Worst cell centre -10.9 ps at constrained_pin_transition 0.26748, related_pin_transition 1.8852.",
     r"the table's worst centre is \+13.1 ps"),
    ("Worst cell centre +13.1 ps at constrained_pin_transition 1.8852, related_pin_transition 0.26748.\n",
     "", "exactly one 'Worst cell centre' line"),
    ("# Constraint grids of", "# Constraint midpoints of", "expected '# Constraint grids of CELL'"),
    ("## DR-QR: setup_rising rise_constraint", "## DR-QF: setup_rising rise_constraint",
     "DR-QF is not a search case of setup_rising rise_constraint"),
    ("## DR-QR: setup_rising rise_constraint", "## DR-QR setup_rising rise_constraint",
     "expected '## CASE: timing_type quantity'"),
    ("## DR-QF: hold_rising rise_constraint", "## DR-QR: setup_rising rise_constraint", "appears twice"),
    ("\n### Final grid, 4 x 4\n", "\nLeft out of the Liberty: too coarse.\n\n### Final grid, 4 x 4\n",
     "has both a Final grid and"),
])
def test_garbled_report(old, new, message):
    with pytest.raises(OffgridError, match=message):
        offgrid.parse_report(_edit(FOUR_TABLES.read_text(), old, new))


def test_section_with_neither_grid_nor_left_out_line():
    text = SETUP_RISE.read_text().replace("Left out of the Liberty: the 4 x 4 grid is +16.6 ps off",
                                          "The 4 x 4 grid is +16.6 ps off")
    with pytest.raises(OffgridError, match="DR-QF: has neither a Final grid nor"):
        offgrid.parse_report(text)


def test_empty_report():
    with pytest.raises(OffgridError, match="no '# Constraint grids of CELL' heading"):
        offgrid.parse_report("\n\n")


def test_rounds_and_free_text_are_read_past():
    text = _edit(FOUR_TABLES.read_text(), "### Final grid, 4 x 4",
                 "### Round 1, 3 x 3\n\nThe first round.\n\n| a | b |\n|---|---|\n| x | y |\n\n"
                 "### Final grid, 4 x 4")
    report = offgrid.parse_report(text)
    assert len(report[(CELL, "DR-QR")].centres) == 9
    assert report[(CELL, "DR-QR")].size == (4, 4)


# inputs of the gate


def test_missing_report_fails_the_gate(tmp_path):
    with pytest.raises(OffgridError, match="No such file"):
        offgrid.run_gate("ihp-sg13g2", LIB, tmp_path / "absent.md", build=tmp_path, jobs=2)


def test_missing_liberty_fails_the_gate(tmp_path):
    with pytest.raises(OffgridError, match="No such file"):
        offgrid.run_gate("ihp-sg13g2", tmp_path / "absent.lib", FOUR_TABLES, build=tmp_path, jobs=2)


def test_garbled_liberty_fails_the_gate(tmp_path):
    cut = tmp_path / "cut.lib"
    text = LIB.read_text()
    cut.write_text(text[:len(text) // 2])
    with pytest.raises(OffgridError, match="cannot parse Liberty"):
        offgrid.run_gate("ihp-sg13g2", cut, FOUR_TABLES, build=tmp_path, jobs=2)


def test_liberty_of_the_other_kit_fails_the_gate(tmp_path):
    with pytest.raises(OffgridError, match="was not built for sky130"):
        offgrid.run_gate("sky130", LIB, FOUR_TABLES, build=tmp_path, jobs=2)


def _all_left_out():
    text = ["# Constraint grids of sg13g2_dfrbp_1", ""]
    for case, spec in offgrid.arcs.CASES.items():
        text += [f"## {case}: {spec['timing_type']} {spec['quantity']}", "",
                 "Left out of the Liberty: worst cell centre +3.2 ps with 9 x 9 points.", ""]
    return "\n".join(text)


def test_liberty_without_constraint_tables_needs_a_report_that_leaves_them_out(tmp_path):
    header, frame = read_library(LIB)
    none = offgrid.constraint_tables(header, frame[frame["timing_type"] == "rising_edge"], {CELL: ("D", "CLK")})
    assert none == {}
    with pytest.raises(OffgridError, match="stale, the Liberty has no such table"):
        _plan(FOUR_TABLES.read_text(), none)
    assert _plan(_all_left_out(), none) == []


def test_gate_with_every_table_left_out_has_nothing_to_judge(tmp_path):
    kit = load_kit("ihp-sg13g2")
    _, frame = read_library(LIB)
    lib = write_library(tmp_path / "no_constraints.lib", kit, kit.nominal_corner, kit.vdd, kit.temp, [CELL],
                        frame[~frame["timing_type"].isin(["setup_rising", "hold_rising"])], "no D tables")
    report = tmp_path / "report.md"
    report.write_text(_all_left_out())
    lines, worst, passed = offgrid.run_gate("ihp-sg13g2", lib, report, build=tmp_path / "build", jobs=2)
    assert passed and worst is None
    assert lines == [f"No constraint table to judge: the report leaves out every table "
                     f"({', '.join(CELL + ' ' + case for case in offgrid.arcs.CASES)}), and the Liberty has none."]
    assert not (tmp_path / "build").exists()
    # one table written back into the Liberty fails the gate as stale
    with pytest.raises(OffgridError, match="has the table"):
        offgrid.run_gate("ihp-sg13g2", LIB, report, build=tmp_path / "build", jobs=2)


def test_constraint_table_on_another_pin():
    header, frame = read_library(LIB)
    with pytest.raises(OffgridError, match="only the unconditional D from CLK"):
        offgrid.constraint_tables(header, frame.replace({"pin": {"D": "SCD"}}), {CELL: ("D", "CLK")})


def test_constraint_table_under_a_when_refused():
    # the gate's searches hold no side pin, so a conditional D table cannot be judged by them
    header, frame = read_library(LIB)
    setup = (frame["timing_type"] == "setup_rising") & (frame["quantity"] == "rise_constraint")
    conditional = frame.copy()
    conditional.loc[setup, "when"] = "!SCE"
    with pytest.raises(OffgridError, match=r'when "!SCE" rise_constraint: only the unconditional D from CLK'):
        offgrid.constraint_tables(header, conditional, {CELL: ("D", "CLK")})


# ngspice


@pytest.mark.spice
def test_gate_on_the_ihp_setup_rise_table(tmp_path):
    # The fixture's simulated values are those of an older run; the fresh search at the worst centre
    # must land within 1 ps of it. The table is 13 ps off there, so the gate fails.
    kit = load_kit("ihp-sg13g2")
    header, frame = read_library(LIB)
    others = frame["timing_type"].isin(["setup_rising", "hold_rising"]) \
        & ~((frame["timing_type"] == "setup_rising") & (frame["quantity"] == "rise_constraint"))
    lib = write_library(tmp_path / "setup_rise.lib", kit, kit.nominal_corner, kit.vdd, kit.temp, [CELL],
                        frame[~others], "D setup rise_constraint only")

    lines, worst, passed = offgrid.run_gate("ihp-sg13g2", lib, SETUP_RISE, build=tmp_path / "build", jobs=2)
    print("\n".join(lines))

    rows = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines[2:4]]
    assert [row[2] for row in rows] == ["worst centre", "last interval"]
    assert rows[0][3] == "constrained_pin_transition 1.8852, related_pin_transition 0.26748"
    assert float(rows[0][5]) == pytest.approx(423.2, abs=1.0)
    assert rows[0][7] == "fail"
    assert not passed
    assert abs(worst.difference) > offgrid.LIMIT_PS
    assert lines[-1].startswith("2 points, worst difference")


def test_centres_match_as_the_report_prints_them():
    # (0.01 + 0.1325) / 2 is 0.07125000000000001 in floating point
    assert offgrid._printed(((0.01 + 0.1325) / 2, 0.5)) == (0.07125, 0.5)
    assert offgrid._printed((0.0712501, 0.5)) != (0.07125, 0.5)
