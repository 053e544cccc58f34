from pathlib import Path

import numpy as np
import pytest

from ocflop import offgrid
from ocflop.kit import load_kit
from ocflop.liberty.read import read_library
from ocflop.liberty.write import write_library
from ocflop import refine
from ocflop.offgrid import Judged, OffgridError, Point, Table

REPORTS = Path(__file__).parent / "cases" / "offgrid"
FOUR_TABLES = REPORTS / "ihp_four_tables.md"
SETUP_RISE = REPORTS / "ihp_setup_rise.md"
LIB = REPORTS / "ihp_4x4.lib"
CELL = "sg13g2_dfrbp_1"
WORST_ROW = "| centre | 1.8852 | 0.26748 | 436.3 | 423.0 | +13.3 |"
WORST_MIDPOINT = "| midpoint of related_pin_transition | 2.5074 | 0.26748 | 504.9 | 484.0 | +20.9 |"
KINDS = ("worst centre", "worst midpoint of constrained_pin_transition", "worst midpoint of related_pin_transition",
         "last interval")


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


EDGE_KINDS = ["worst midpoint of related_pin_transition", "worst midpoint of constrained_pin_transition"]


@pytest.mark.parametrize("kind", EDGE_KINDS)
@pytest.mark.parametrize("difference, passed", [(2.01, False), (-2.01, False), (1.99, True), (-1.99, True)])
def test_limit_at_a_midpoint_of_either_axis(kind, difference, passed):
    # a worst midpoint just past the limit fails the gate whatever the other points give
    table = _small_table()
    points = [Point(table, "worst centre", (0.75, 0.5), 100.0),
              Point(table, kind, (0.255, 1.2) if "related" in kind else (0.5, 0.75), 60.0),
              Point(table, "last interval", (1.1667, 1.7333), 50.0)]
    verdicts, worst, all_passed = offgrid.judge(points, [99.5, 60.0 - difference, 50.5])
    assert [verdict.passed for verdict in verdicts] == [True, passed, True]
    assert all_passed is passed
    assert worst.point.kind == kind and worst.difference == pytest.approx(difference)


def test_points_and_simulated_values_must_pair_up():
    point = Point(_small_table(), "worst centre", (0.75, 0.5), 100.0)
    with pytest.raises(OffgridError, match="1 simulated values for 2 points"):
        offgrid.judge([point, point], [100.0])
    with pytest.raises(OffgridError, match="no points"):
        offgrid.judge([], [])


# point choice


def _points(differences, kind="centre"):
    return [Judged(kind, (0.1 * (n + 1), 0.2), 100.0, 100.0 - d, d) for n, d in enumerate(differences)]


@pytest.mark.parametrize("kind", ["centre", "midpoint of related_pin_transition"])
@pytest.mark.parametrize("differences, expected", [
    ([5.0, 1.0, -0.5], 5.0),
    ([-0.5, 1.0, 5.0], 5.0),
    ([3.0, -4.0, 1.0], -4.0),
    ([1.0, 3.0, -4.0], -4.0),
])
def test_worst_point_keeps_its_sign(kind, differences, expected):
    assert offgrid.worst_point(_points(differences, kind)).difference == expected


VARIABLES = ("related_pin_transition", "constrained_pin_transition")


def _synthetic(function, index_1, index_2):
    """A refined table of function, its report and the Liberty table of its grid."""
    table = refine.TableRefinement("DR-QR", "D setup_rising rise_constraint", list(VARIABLES), index_1, index_2)
    table.values = {key: function(*key) for key in table.keys()}
    refine.refine([table], lambda entries: [function(*key) for _, key, _ in entries], max_points=len(index_1))
    grid = [type("Grid", (), dict(timing_type="setup_rising", quantity="rise_constraint"))()]
    text = "\n".join(refine.report_lines("nokit_dff", [table], grid, "a test"))
    values = np.array([[table.values[(a, b)] for b in table.index_2] for a in table.index_1])
    liberty = Table("nokit_dff", "DR-QR", "setup_rising", "rise_constraint", VARIABLES,
                    np.array(table.index_1), np.array(table.index_2), values)
    return text, {("nokit_dff", "DR-QR"): liberty}


@pytest.mark.parametrize("mirrored", [False, True])
def test_gate_takes_the_worst_midpoint_of_each_axis_in_either_order(mirrored):
    # x^2 bends 1.0 and 0.25 ps on the 0.2 and 0.1 ns intervals of the first axis, y^2 0.36 and
    # 0.09 ps on the 0.12 and 0.06 ns ones of the second; mirrored, the wide interval comes last
    index_1, index_2 = ([0.0, 0.1, 0.3], [0.0, 0.06, 0.18]) if mirrored else ([0.0, 0.2, 0.3], [0.0, 0.12, 0.18])

    def bowl(x, y):
        return 100.0 * x * x + 100.0 * y * y + 30.0 * x + 20.0 * y + 7.0 * x * y

    text, liberty = _synthetic(bowl, index_1, index_2)
    points = _plan(text, liberty)
    assert [point.kind for point in points] == ["worst centre", *EDGE_KINDS, "last interval"]
    centre, along_1, along_2, _ = points
    # the worst of each kind, on the grid line that the report's Worst line names
    assert along_1.key[0] == pytest.approx(0.2 if mirrored else 0.1)
    assert along_2.key[1] == pytest.approx(0.12 if mirrored else 0.06)
    assert centre.key == pytest.approx((0.2, 0.12) if mirrored else (0.1, 0.06))


def test_last_interval_point_on_unequal_axes():
    assert offgrid.last_interval_point([0.01, 0.5, 1.5], [0.02, 0.3, 1.2, 2.0]) == pytest.approx(
        (0.5 + 2 / 3 * 1.0, 1.2 + 2 / 3 * 0.8))


def test_points_of_the_committed_liberty(liberty):
    points = _plan(FOUR_TABLES.read_text(), liberty)
    assert [(point.table.case, point.kind) for point in points] == [
        (case, kind) for case in ("DR-QR", "DR-QF", "DF-QF", "DF-QR") for kind in KINDS]
    assert all(point.key == (1.8852, 0.26748) for point in points[::4])
    # the worst midpoint of each axis, as the report's Worst lines name them
    assert [point.key for point in points if "midpoint" in point.kind] == [
        (0.26748, 1.263), (2.5074, 0.26748), (0.26748, 0.0186), (1.263, 0.26748),
        (0.26748, 0.0186), (2.5074, 0.26748), (0.26748, 0.0186), (2.5074, 0.26748)]

    # IHP puts the constrained pin first: DR-QR rows 1.263 and 2.5074, columns 1.263 and 2.5074
    worst, along_constrained, along_related, last = points[:4]
    assert worst.interpolated == pytest.approx((420.159 + 315.159 + 564.659 + 445.159) / 4)
    # a midpoint on a grid line lies halfway between the two entries of its interval on that line:
    # constrained 0.0186 and 0.51636 at related 1.263, related 0.0186 and 0.51636 at constrained 2.5074
    assert along_constrained.interpolated == pytest.approx((5.6586 + 146.159) / 2)
    assert along_related.interpolated == pytest.approx((564.659 + 445.159) / 2)
    assert last.key == pytest.approx((1.263 + 2 / 3 * 1.2444, 1.263 + 2 / 3 * 1.2444))
    assert last.interpolated == pytest.approx(
        (257.659 + 2 * 378.659 + 2 * 206.659 + 4 * 321.659) / 9)


@pytest.mark.parametrize("named", [(1.8852, 0.26748), (0.88968, 0.26748)])
def test_gate_bisects_the_worst_point_that_the_report_names(liberty, named):
    # a second centre printed as far off as the worst, before it in the table; either may be named
    text = _edit(FOUR_TABLES.read_text(), "| centre | 0.88968 | 0.26748 | 302.8 | 292.0 | +10.8 |",
                 "| centre | 0.88968 | 0.26748 | 302.8 | 289.5 | +13.3 |")
    text = _edit(text, "Worst cell centre +13.3 ps at constrained_pin_transition 1.8852,",
                 f"Worst cell centre +13.3 ps at constrained_pin_transition {named[0]},")
    assert _plan(text, liberty)[0].key == named


def test_left_out_tables_give_no_points(liberty):
    one_table = {key: table for key, table in liberty.items() if key[1] == "DR-QR"}
    points = _plan(SETUP_RISE.read_text(), one_table)
    assert [(point.table.case, point.kind) for point in points] == [("DR-QR", kind) for kind in KINDS]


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
    with pytest.raises(OffgridError, match="stale, its Final grid 4 x 4 is not the centres and midpoints of "
                                           "the Liberty's 5 x 4 grid"):
        _plan(FOUR_TABLES.read_text(), refined)


COMMITTED_ROW = "| centre | 1.8852 | 1.8852 | 291.2 | 293.0 | -1.8 |"
MIDPOINT_ROW = "| midpoint of related_pin_transition | 2.5074 | 1.8852 | 350.2 | 345.5 | +4.7 |"


@pytest.mark.parametrize("committed, row, stale", [
    (COMMITTED_ROW, "| centre | 1.8852 | 1.8852 | 291.8 | 293.0 | -1.2 |", True),
    (COMMITTED_ROW, "| centre | 1.8852 | 1.8852 | 291.7 | 293.0 | -1.3 |", False),
    (COMMITTED_ROW, "| centre | 1.8852 | 1.8852 | 290.6 | 293.0 | -2.4 |", True),
    (COMMITTED_ROW, "| centre | 1.8852 | 1.8852 | 290.7 | 293.0 | -2.3 |", False),
    (MIDPOINT_ROW, "| midpoint of related_pin_transition | 2.5074 | 1.8852 | 350.8 | 345.5 | +5.3 |", True),
    (MIDPOINT_ROW, "| midpoint of related_pin_transition | 2.5074 | 1.8852 | 349.6 | 345.5 | +4.1 |", True),
    (MIDPOINT_ROW, "| midpoint of related_pin_transition | 2.5074 | 1.8852 | 349.7 | 345.5 | +4.2 |", False),
])
def test_report_made_against_other_liberty_values(liberty, committed, row, stale):
    # the Liberty gives 291.2 ps at the centre and 350.2 ps at the midpoint; the two searches may
    # differ by the resolution either way
    text = _edit(FOUR_TABLES.read_text(), committed, row)
    if stale:
        _, _, first, second, interpolated, _, _, _ = (cell.strip() for cell in row.split("|"))
        with pytest.raises(OffgridError, match=rf"stale, interpolated {interpolated} ps at \({first}, {second}\)"):
            _plan(text, liberty)
    else:
        assert len(_plan(text, liberty)) == 16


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


WORST_LINE = "Worst cell centre +13.3 ps at constrained_pin_transition 1.8852, related_pin_transition 0.26748."
WORST_MIDPOINT_LINE = ("Worst midpoint of related_pin_transition +20.9 ps at constrained_pin_transition 2.5074, "
                       "related_pin_transition 0.26748.")


@pytest.mark.parametrize("old, new, message", [
    (WORST_ROW, "| centre | 1.8852 | 0.26748 | 436.3 | n/a | +13.3 |", "'n/a' is not a number"),
    (WORST_ROW, "| centre | 1.8852 | 0.26748 | 436.3 | nan | +13.3 |", "'nan' is not a finite number"),
    (WORST_ROW, "| centre | 1.8852 | 0.26748 | 436.3 | 423.0 |", "5 columns, expected 6"),
    (WORST_ROW, "| centre | 1.8852 | 0.26748 | 436.3 | 423.0 | +13.3 | 0 |", "7 columns, expected 6"),
    (WORST_ROW, "| centre | 1.8852 | 0.26748 | 436.3 | 423.0 | -13.3 |", "is not interpolated - simulated"),
    (WORST_ROW, "| corner | 1.8852 | 0.26748 | 436.3 | 423.0 | +13.3 |", "point 'corner' is neither"),
    (WORST_MIDPOINT, WORST_MIDPOINT.replace("related_pin_transition", "related_pin_slew"),
     "point 'midpoint of related_pin_slew' is neither"),
    (WORST_MIDPOINT, WORST_MIDPOINT.replace("midpoint of related_pin_transition", "centre"),
     "10 centre, 12 midpoint of constrained_pin_transition, 11 midpoint of related_pin_transition rows"),
    (WORST_ROW, "centre | 1.8852 | 0.26748 | 436.3 | 423.0 | +13.3 |", "unexpected line in the Final grid"),
    (WORST_ROW, WORST_ROW + "\nRerun at commit 3107c2a.", "unexpected line in the Final grid"),
    (WORST_ROW, WORST_ROW + "\n\n| centre | 0.1 | 0.1 | 1.0 | 1.0 | +0.0 |", "a second table"),
    ("| interpolated | simulated | difference |", "| interpolated | measured | difference |", "table header"),
    ("| point | constrained_pin_transition |", "| constrained_pin_transition |", "table header"),
    ("| point | constrained_pin_transition |", "| point | constrained_pin_slew |", "the first two columns must be"),
    ("|---|---|---|---|---|---|", "|---|---|---|---|---|", "separator row"),
    ("### Final grid, 4 x 4", "### Final grid, 5 x 5", "rows for a Final grid of 5 x 5"),
    ("### Final grid, 4 x 4", "### Final grid, 4 by 4", "expected '### Final grid, N x M'"),
    ("Worst cell centre +13.3 ps", "Worst cell centre +10.8 ps", r"the table's worst centre is \+13.3 ps"),
    ("related_pin_transition 0.26748.", "related_pin_transition 0.88968.", "the table's worst centre"),
    (WORST_LINE, "Worst cell centre +10.8 ps at constrained_pin_transition 0.88968, related_pin_transition 0.26748.",
     r"the table's worst centre is \+13.3 ps"),
    (WORST_LINE, "Worst cell centre -11.0 ps at constrained_pin_transition 0.26748, related_pin_transition 1.8852.",
     r"the table's worst centre is \+13.3 ps"),
    # the second worst midpoint of the related slew, +19.7 ps, named in place of the worst
    (WORST_MIDPOINT_LINE, "Worst midpoint of related_pin_transition +19.7 ps at constrained_pin_transition "
                          "1.263, related_pin_transition 0.26748.",
     r"the table's worst midpoint of related_pin_transition is \+20.9 ps"),
    # the worst midpoint of the other slew named as this slew's
    (WORST_MIDPOINT_LINE, "Worst midpoint of related_pin_transition -13.6 ps at constrained_pin_transition "
                          "0.26748, related_pin_transition 1.263.",
     r"the table's worst midpoint of related_pin_transition is \+20.9 ps"),
    (WORST_LINE + "\n", "", "needs one 'Worst' line for the cell centres and one for the midpoints"),
    (WORST_MIDPOINT_LINE + "\n", "", "needs one 'Worst' line for the cell centres and one for the midpoints"),
    (WORST_LINE, WORST_LINE + "\n" + WORST_LINE, "a second worst centre"),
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
    text = SETUP_RISE.read_text().replace("Left out of the Liberty: the 4 x 4 grid is +15.8 ps off",
                                          "The 4 x 4 grid is +15.8 ps off")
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
    assert len(report[(CELL, "DR-QR")].centres) == 9 and len(report[(CELL, "DR-QR")].points) == 33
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
    # The fresh searches at the worst centre and the worst midpoints must land within 1 ps of the
    # fixture's. The table is 13 to 21 ps off there, so the gate fails.
    kit = load_kit("ihp-sg13g2")
    header, frame = read_library(LIB)
    others = frame["timing_type"].isin(["setup_rising", "hold_rising"]) \
        & ~((frame["timing_type"] == "setup_rising") & (frame["quantity"] == "rise_constraint"))
    lib = write_library(tmp_path / "setup_rise.lib", kit, kit.nominal_corner, kit.vdd, kit.temp, [CELL],
                        frame[~others], "D setup rise_constraint only")

    lines, worst, passed = offgrid.run_gate("ihp-sg13g2", lib, SETUP_RISE, build=tmp_path / "build", jobs=2)
    print("\n".join(lines))

    rows = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines[2:6]]
    assert [row[2] for row in rows] == list(KINDS)
    assert [row[3] for row in rows[:3]] == ["constrained_pin_transition 1.8852, related_pin_transition 0.26748",
                                            "constrained_pin_transition 0.26748, related_pin_transition 1.263",
                                            "constrained_pin_transition 2.5074, related_pin_transition 0.26748"]
    # the fresh searches land where the fixture's did
    assert [float(row[5]) for row in rows[:3]] == pytest.approx([423.0, 89.5, 484.0], abs=1.0)
    assert [row[7] for row in rows[:3]] == ["fail"] * 3
    assert not passed
    assert worst.point.kind == "worst midpoint of related_pin_transition"
    assert lines[-1].startswith("4 points, worst difference +20.9")


def test_centres_match_as_the_report_prints_them():
    # (0.01 + 0.1325) / 2 is 0.07125000000000001 in floating point
    assert offgrid.printed_point(((0.01 + 0.1325) / 2, 0.5)) == (0.07125, 0.5)
    assert offgrid.printed_point((0.0712501, 0.5)) != (0.07125, 0.5)
