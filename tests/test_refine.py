import math
import types

import pytest

from ocflop import refine

VARIABLES = ["related_pin_transition", "constrained_pin_transition"]
KIT_GRID = [0.0186, 0.51636, 1.263, 2.5074]


def _table(function, index_1=KIT_GRID, index_2=KIT_GRID):
    table = refine.TableRefinement("DR-QR", "D setup_rising rise_constraint", VARIABLES, list(index_1),
                                   list(index_2))
    table.values = {key: function(*key) for key in table.keys()}
    return table


def _run(table, function, **limits):
    asked = []

    def simulate(entries):
        asked.extend(entries)
        return [function(*key) for _, key, _ in entries]

    refine.refine([table], simulate, **limits)
    return asked


# centres and interpolation

def _bilinear(x, y):
    # no two corners equal, and interpolation at a centre is exact
    return 100.0 + 200.0 * x + 50.0 * y + 80.0 * x * y


def test_bilinear_table_is_done_after_one_round():
    table = _table(_bilinear, [0.1, 0.5, 1.3], [0.02, 0.4, 1.0])
    asked = _run(table, _bilinear)
    assert table.done and table.left_out is None
    assert len(table.rounds) == 1 and table.index_1 == [0.1, 0.5, 1.3]
    points = sorted((round(key[0], 9), round(key[1], 9)) for _, key, _ in asked)
    centres = [(0.3, 0.21), (0.3, 0.7), (0.9, 0.21), (0.9, 0.7)]
    # the midpoints of both intervals of each axis on the three grid lines of the other
    along_1 = [(x, y) for x in (0.3, 0.9) for y in (0.02, 0.4, 1.0)]
    along_2 = [(x, y) for y in (0.21, 0.7) for x in (0.1, 0.5, 1.3)]
    assert points == sorted(centres + along_1 + along_2)
    # the last cell of both axes: 100 + 180 + 35 + 50.4
    last = next(row for row in table.rounds[0].rows if row.get("cell") == (1, 1))
    assert last["interpolated"] == pytest.approx(365.4)
    for _, key, prediction in asked:
        assert prediction == pytest.approx(_bilinear(*key))


def test_centres_follow_the_axes_of_the_template():
    # a table that bends along the first axis only, read in both axis orders
    def bend(x, y):
        return 40.0 * x * x + 3.0 * y

    index_1, index_2 = [0.0, 1.0, 2.0], [0.0, 1.0]
    values = {key: bend(*key) for key in [(a, b) for a in index_1 for b in index_2]}
    values.update({row["key"]: bend(*row["key"]) for row in refine.judged_points(index_1, index_2)})
    rows = refine.judge_rows(index_1, index_2, values)
    # interpolation of 40 x^2 over a unit interval lies 10 ps high at its centre and on both of its
    # grid lines, and exactly on the lines across it
    assert [(row["axis"], round(row["difference"], 9)) for row in rows] == \
        [(0, 10.0), (0, 10.0), (1, 10.0), (1, 10.0), (1, 10.0), (1, 10.0), (2, 0.0), (2, 0.0), (2, 0.0)]
    swapped = {(b, a): value for (a, b), value in values.items()}
    rows = refine.judge_rows(index_2, index_1, swapped)
    assert [(row["axis"], round(row["difference"], 9)) for row in rows] == \
        [(0, 10.0), (0, 10.0), (1, 0.0), (1, 0.0), (1, 0.0), (2, 10.0), (2, 10.0), (2, 10.0), (2, 10.0)]


# the bound and the split

@pytest.mark.parametrize("where", [(0.5, 0.5), (0.5, 0.0), (1.0, 0.5)])
@pytest.mark.parametrize("difference, misses", [(2.01, True), (-2.01, True), (1.99, False), (-1.99, False),
                                                (2.0, False)])
def test_bound_on_both_sides(where, difference, misses):
    # one judged point, the centre or a midpoint on a grid line of either axis, lies `difference`
    # below interpolation of a flat cell
    def shaped(x, y):
        return 0.0

    table = _table(shaped, [0.0, 1.0], [0.0, 1.0])
    found = {row["key"]: 0.0 for row in refine.judged_points(table.index_1, table.index_2)}
    found[where] = -difference
    table.take(found)
    assert table.done != misses
    assert len(table.index_1) * len(table.index_2) == (6 if misses else 4)


def test_one_axis_when_it_is_enough():
    def bend(x, y):
        return 40.0 * x * x + 3.0 * y

    table = _table(bend, [0.0, 1.0, 2.0], [0.0, 1.0])
    _run(table, bend)
    # only the first axis bends, so the second keeps its two points; the midpoints of the first
    # axis's intervals miss and name it, and the centres between them wait for their split
    assert table.index_2 == [0.0, 1.0]
    assert table.rounds[0].added_1 == [0.5, 1.5] and table.rounds[0].added_2 == []
    first = table.rounds[0]
    assert {key: axes for key, axes in first.axes.items()} == {
        (0.5, 0.0): (1,), (0.5, 1.0): (1,), (1.5, 0.0): (1,), (1.5, 1.0): (1,), (0.5, 0.5): (), (1.5, 0.5): ()}


def test_second_axis_alone_when_it_bends():
    def bend(x, y):
        return 3.0 * x + 40.0 * y * y

    table = _table(bend, [0.0, 1.0], [0.0, 1.0, 2.0])
    _run(table, bend)
    assert table.index_1 == [0.0, 1.0] and table.rounds[0].added_2 == [0.5, 1.5]


def test_a_cell_whose_edges_miss_on_both_axes_splits_both_at_once():
    def bend(x, y):
        return 40.0 * x * x + 30.0 * y * y

    table = _table(bend, [0.0, 1.0], [0.0, 1.0])
    _run(table, bend)
    assert (table.rounds[0].added_1, table.rounds[0].added_2) == ([0.5], [0.5])
    assert table.done and table.left_out is None
    assert abs(table.worst()["difference"]) <= refine.BOUND_PS


def test_grows_to_the_bound_within_nine_points():
    def curved(x, y):
        return 200.0 * math.sqrt(x + 0.05) + 20.0 * x * y + 10.0 * y * y

    table = _table(curved)
    _run(table, curved)
    assert table.done and table.left_out is None
    assert len(table.index_1) <= 9 and len(table.index_2) <= 9
    assert abs(table.worst()["difference"]) <= refine.BOUND_PS
    # every centre and midpoint of the final grid was simulated, and the grid holds the kit's points
    final = table.rounds[-1]
    rows_1, rows_2 = len(table.index_1), len(table.index_2)
    assert final.index_1 == table.index_1
    assert len(final.rows) == (rows_1 - 1) * (rows_2 - 1) + (rows_1 - 1) * rows_2 + rows_1 * (rows_2 - 1)
    assert set(KIT_GRID) <= set(table.index_1)


def test_table_that_cannot_meet_the_bound_is_left_out():
    def kinked(x, y):
        return 300.0 * math.sqrt(x) + 10.0 * y

    table = _table(kinked)
    _run(table, kinked, max_points=6)
    assert table.done and table.left_out
    assert "the most an axis may hold is 6" in table.left_out
    assert len(table.index_1) <= 6
    frozen = table.frozen("nokit_dff", "D", "CLK", "setup_rising", "rise_constraint")
    assert frozen.left_out == table.left_out
    assert max(abs(frozen.worst_centre_ps), abs(frozen.worst_edge_ps)) > refine.BOUND_PS


@pytest.mark.parametrize("amplitudes, interval", [((3.0, 5.0, -7.0), 2), ((-7.0, 5.0, 3.0), 0),
                                                  ((8.0, 3.0, -7.0), 0), ((-7.0, 3.0, 8.0), 2)])
def test_the_worst_miss_takes_the_last_room_in_either_order(amplitudes, interval):
    # a bump of its amplitude in each of the first three intervals, straight elsewhere; a bump of
    # 8 ps leaves interpolation 8 ps below it, a worse miss than 7 ps above a bump of -7 ps
    def bumps(x, y):
        for k, amplitude in enumerate(amplitudes):
            if k <= x <= k + 1:
                return amplitude * (1.0 - abs(x - k - 0.5) / 0.5) + 3.0 * y
        return 3.0 * y

    table = _table(bumps, [float(k) for k in range(8)], [0.0, 1.0])
    _run(table, bumps, max_points=9)
    assert table.rounds[0].added_1 == [interval + 0.5]
    table = _table(bumps, [float(k) for k in range(8)], [0.0, 1.0])
    _run(table, bumps, max_points=8)
    assert table.rounds[0].added_1 == [] and table.left_out


@pytest.mark.parametrize("differences, worst", [([3.0, -5.0, 4.9], -5.0), ([-3.0, 5.0, -4.9], 5.0)])
@pytest.mark.parametrize("order", [1, -1])
def test_worst_centre_keeps_its_sign(differences, worst, order):
    rows = [dict(key=(0.1 * n, 0.2), difference=value) for n, value in enumerate(differences)]
    assert refine.worst_row(rows[::order])["difference"] == worst


def test_worst_of_nothing_refused():
    with pytest.raises(refine.RefineError, match="no judged points"):
        refine.worst_row([])


def test_simulator_that_loses_an_entry_fails():
    table = _table(_bilinear, [0.1, 0.5, 1.3], [0.02, 0.4, 1.0])
    # 4 centres and 12 midpoints on the grid lines
    with pytest.raises(refine.RefineError, match="16 entries simulated, 15 values"):
        refine.refine([table], lambda entries: [0.0] * (len(entries) - 1))


def test_added_points_keep_five_digits():
    assert refine.midpoint(0.0186, 0.51636) == 0.26748
    assert refine.midpoint(0.26748, 0.51636) == 0.39192


def test_full_axis_hands_a_centre_to_the_other():
    # a bowl: every edge midpoint passes (1.875 and 1.75 ps) and the centre misses (3.625 ps); the
    # first axis's edges lie further off, but it is full, so the second one is split
    def bowl(x, y):
        return 30.0 * x * x + 28.0 * y * y + 5.0 * x + 2.0 * y

    table = _table(bowl, [0.0, 0.5, 1.0], [0.0, 0.5])
    _run(table, bowl, max_points=3)
    first = table.rounds[0]
    assert first.axes == {(0.25, 0.25): (2,), (0.75, 0.25): (2,)}
    assert table.index_1 == [0.0, 0.5, 1.0] and table.index_2 == [0.0, 0.25, 0.5]


def test_edge_on_a_full_axis_is_not_handed_to_the_other():
    # splitting across a grid line leaves interpolation on it as it was, so a midpoint that misses on
    # a full axis waits for a move; with no added point to move, the table is left out
    def bend(x, y):
        return 40.0 * x * x + 3.0 * y

    table = _table(bend, [0.0, 1.0, 2.0], [0.0, 1.0])
    _run(table, bend, max_points=3)
    assert table.index_2 == [0.0, 1.0] and table.rounds[0].added_2 == []
    assert table.left_out.startswith("worst cell centre +10.0 ps and worst edge midpoint +10.0 ps "
                                     "(related_pin_transition) with 3 x 2 points")


def _edges(differences_1, differences_2):
    """Edge rows of the single cell of [0, 1] x [0, 1], axis 1's two then axis 2's two."""
    index = [0.0, 1.0]
    rows = [dict(row, difference=difference) for row, difference in
            zip(refine.line_midpoints(index, index), differences_1 + differences_2)]
    return refine.edge_rows(rows)


CENTRE_ROW = dict(axis=refine.CENTRE, cell=(0, 0), key=(0.5, 0.5), difference=3.0)


@pytest.mark.parametrize("order", [1, -1])
def test_centre_goes_to_the_axis_whose_edges_lie_further_off_in_either_order(order):
    # on average 1.5 ps along one axis and 1.0 ps along the other, signs mixed
    further, nearer = [1.9, -1.1], [1.0, 1.0]
    edges = _edges(*([further, nearer][::order]))
    expected = 1 if order == 1 else 2
    assert refine.wanted_axis(CENTRE_ROW, edges) == expected
    assert refine.miss_axes(CENTRE_ROW, edges, 2.0) == (expected, 3 - expected)


@pytest.mark.parametrize("line", [0, 1])
@pytest.mark.parametrize("axis", [1, 2])
def test_centre_with_an_edge_that_misses_waits_for_that_edge(axis, line):
    differences = [[0.5, 0.5], [0.5, 0.5]]
    differences[axis - 1][line] = -2.01
    edges = _edges(*differences)
    assert refine.miss_axes(CENTRE_ROW, edges, 2.0) == ()
    edge = edges[(axis, 0, line)]
    assert refine.miss_axes(edge, edges, 2.0) == (axis,)


@pytest.mark.parametrize("difference", [2.0, -2.0])
def test_an_edge_exactly_at_the_bound_does_not_hold_its_centre(difference):
    # the edge passes, so the centre goes to its axis, whose edges lie 1.25 ps off on average
    edges = _edges([difference, 0.5], [0.5, 0.5])
    assert refine.miss_axes(edges[(1, 0, 0)], edges, 2.0) == (1,)
    assert refine.miss_axes(CENTRE_ROW, edges, 2.0) == (1, 2)


# saddles and bowls: where interpolation misses between the points

SADDLE_1 = [0.1, 0.6, 1.1]
SADDLE_2 = [0.05, 0.45, 0.85, 1.25]


def _saddle(x, y):
    # a x^2 - b y^2 with a h^2 / 4 = b k^2 / 4 = 3 ps on intervals of 0.5 and 0.4 ns, and linear
    # and x y terms that interpolation meets exactly, so that no two grid entries are equal
    return 48.0 * x * x - 75.0 * y * y + 20.0 * x + 10.0 * y + 15.0 * x * y + 100.0


def test_saddle_whose_centres_pass_is_refined_at_its_edges():
    table = _table(_saddle, SADDLE_1, SADDLE_2)
    assert len(set(table.values.values())) == len(table.values)
    _run(table, _saddle)
    first = table.rounds[0]
    centres, edges = refine.centre_rows(first.rows), refine.edge_list(first.rows)
    # judged at its centres alone, the first grid would stand: each lies within 1e-9 ps
    assert all(abs(row["difference"]) < 1e-9 for row in centres)
    # on the grid lines, interpolation lies 3 ps above along the first axis and 3 ps below along
    # the second
    assert {round(row["difference"], 9) for row in refine.edge_list(first.rows, 1)} == {3.0}
    assert {round(row["difference"], 9) for row in refine.edge_list(first.rows, 2)} == {-3.0}
    assert len(edges) == 2 * 4 + 3 * 3
    assert (first.added_1, first.added_2) == ([0.35, 0.85], [0.25, 0.65, 1.05])
    assert table.done and table.left_out is None and len(table.rounds) == 2
    assert abs(table.worst()["difference"]) <= 0.75 + 1e-9


def test_bowl_whose_edges_pass_is_refined_at_its_centre():
    # the mirror case: a x^2 + b y^2 with edges of 1.5 and 1.2 ps that pass and centres of 2.7 ps
    def bowl(x, y):
        return 24.0 * x * x + 30.0 * y * y + 20.0 * x + 10.0 * y + 15.0 * x * y + 100.0

    table = _table(bowl, SADDLE_1, SADDLE_2)
    _run(table, bowl)
    first = table.rounds[0]
    assert all(abs(row["difference"]) <= refine.BOUND_PS for row in refine.edge_list(first.rows))
    assert {round(row["difference"], 9) for row in refine.centre_rows(first.rows)} == {2.7}
    # every centre goes to the first axis, whose edges lie 1.5 ps off against 1.2
    assert set(first.axes.values()) == {(1,)}
    assert (first.added_1, first.added_2) == ([0.35, 0.85], [])
    assert table.done and table.left_out is None


# a miss mends its interval: a move first, then an added point

KINK_KIT = [0.01, 1.5]


def _kinked(x, y):
    # straight but for a kink at x = 0.3, where linear interpolation across it lies above
    return 40.0 * max(0.0, x - 0.3) + 2.0 * x + 3.0 * y


def _scanned(function, index_1, kit_1=KINK_KIT, kit_2=KINK_KIT, **fields):
    """A table on the given first axis, with scans of function on the kit's lines."""
    from ocflop import placement

    scans = [placement.Scan(line.axis, line.at, line.slews, [function(*key) for key in line.keys()])
             for line in placement.scan_lines(kit_1, kit_2)]
    table = refine.TableRefinement("DR-QR", "D setup_rising rise_constraint", VARIABLES, list(index_1),
                                   list(kit_2), fixed=(list(kit_1), list(kit_2)), scans=scans, **fields)
    table.values = {key: function(*key) for key in table.keys()}
    return table


def test_a_miss_moves_a_neighbouring_point_before_it_adds_one():
    # 0.5 is no kit point, so it moves down past the kink to the scanned slew 0.304
    table = _scanned(_kinked, [0.01, 0.5, 1.5])
    _run(table, _kinked)
    first = table.rounds[0]
    assert [move[:3] for move in first.moves] == [(1, 0.5, 0.304)]
    assert first.added_1 == [] and first.added_2 == []
    assert table.done and table.left_out is None and table.index_1 == [0.01, 0.304, 1.5]
    assert table.moved == ([0.304], [])


def test_a_kit_point_never_moves_so_the_interval_gains_its_largest_error_slew():
    table = _scanned(_kinked, [0.01, 0.5, 1.5], kit_1=[0.01, 0.5, 1.5])
    _run(table, _kinked)
    first = table.rounds[0]
    assert first.moves == []
    # the scanned slew next above the kink lies furthest from interpolation, not the midpoint 0.255
    assert first.added_1 == [0.304]
    assert table.done and table.index_1 == [0.01, 0.304, 0.5, 1.5]


def test_a_point_that_moved_once_never_moves_again():
    table = _scanned(_kinked, [0.01, 0.5, 1.5], moved=([0.5], []))
    _run(table, _kinked)
    assert table.rounds[0].moves == [] and table.rounds[0].added_1 == [0.304]


@pytest.mark.parametrize("scale, moved", [(10.0, True), (11.0, False)])
def test_a_move_stays_within_the_placement_bound_on_the_scans(scale, moved):
    # On scale * x^2 the point 0.5 moves to 0.75 at best, where [0.75, 1.5] lies 0.140625 * scale
    # above the scan at 1.125: 1.41 ps for 10 passes the placement's 1.5 ps, 1.55 ps for 11 does
    # not, though it is within the judged 2 ps. Without the move, [0.5, 1.5] gains its middle.
    def bowl(x, y):
        return scale * x * x + 3.0 * y

    table = _scanned(bowl, [0.01, 0.5, 1.5])
    _run(table, bowl)
    first = table.rounds[0]
    if moved:
        assert [move[:3] for move in first.moves] == [(1, 0.5, 0.75)] and first.added_1 == []
        assert first.moves[0][3] == pytest.approx(1.40625)
    else:
        assert first.moves == [] and first.added_1 == [1.0]
    assert table.done and table.left_out is None


@pytest.mark.parametrize("slopes, moved, added", [((60.0, 60.0), (0.7, 0.875), 0.304),
                                                  ((60.0, 40.0), (0.5, 0.304), 0.875)])
def test_neighbouring_points_never_both_move_in_one_round(slopes, moved, added):
    # Kinks at 0.304 and 0.875 make [0.2, 0.5] miss by 0.052 * slope and [0.7, 1.0] by 0.0625 *
    # slope. A move is judged with its neighbours where they were, so once the worse miss has
    # moved its point, the point next to it stays and the other interval gains a point instead.
    first_slope, second_slope = slopes

    def kinks(x, y):
        return first_slope * max(0.0, x - 0.304) - second_slope * max(0.0, x - 0.875) + 3.0 * y

    table = _scanned(kinks, [0.01, 0.2, 0.5, 0.7, 1.0, 1.5], kit_1=[0.01, 0.2, 1.0, 1.5])
    _run(table, kinks)
    first = table.rounds[0]
    assert [move[1:3] for move in first.moves] == [moved]
    assert first.added_1 == [added]
    assert table.done and table.left_out is None


def test_the_most_points_are_counted_after_the_moves():
    # a full axis still moves a point, and with nothing to move the table is left out
    table = _scanned(_kinked, [0.01, 0.5, 1.5])
    _run(table, _kinked, max_points=3)
    assert table.done and table.left_out is None and table.index_1 == [0.01, 0.304, 1.5]
    table = _scanned(_kinked, [0.01, 0.5, 1.5], kit_1=[0.01, 0.5, 1.5])
    _run(table, _kinked, max_points=3)
    assert table.left_out.endswith("no point could move and the most an axis may hold is 3")
    assert table.index_1 == [0.01, 0.5, 1.5]


def test_searches_are_predicted_from_the_scans():
    from ocflop import placement

    table = _scanned(_kinked, [0.01, 0.5, 1.5])
    table.predict = placement.Predictor(KINK_KIT, KINK_KIT, table.values, table.scans)
    for _, key, prediction in table.wanted():
        assert prediction == pytest.approx(table.predict(key))
    # on a scanned line the prediction is the scan itself
    scanned = table.scans[0]
    assert table.predict((scanned.slews[5], scanned.at)) == pytest.approx(scanned.values[5])


# what the refinement hands on: the frozen grid and the report

IHP_VARIABLES = ["constrained_pin_transition", "related_pin_transition"]
DFRBP = "sg13g2_dfrbp_1"


def _refined_ihp_setup():
    # IHP puts the constrained pin first; only that axis bends past the bound, so the two axes end
    # unequal. Each axis bends most on one grid line, so each has a single worst midpoint.
    def bend(x, y):
        return 40.0 * x * x * (1.0 + 0.1 * y) + 3.0 * y + 0.1 * (1.0 + x) * y * y

    table = refine.TableRefinement("DR-QR", "D setup_rising rise_constraint", IHP_VARIABLES, list(KIT_GRID),
                                   list(KIT_GRID))
    table.values = {key: bend(*key) for key in table.keys()}
    _run(table, bend)
    assert table.done and table.left_out is None and len(table.rounds) > 1
    assert len(table.index_1) > len(table.index_2) == len(KIT_GRID)
    return table


def test_frozen_grid_keeps_each_axis_under_its_variable(tmp_path):
    from ocflop import char
    from ocflop.kit import KIT_DIR, load_kit
    from ocflop.structure import structure_text, write_structure

    table = _refined_ihp_setup()
    frozen = table.frozen(DFRBP, "D", "CLK", "setup_rising", "rise_constraint")
    assert frozen.axes == {"constrained_pin_transition": table.index_1, "related_pin_transition": table.index_2}

    # written into a kit file, char reads back the grid that the refinement judged
    path = tmp_path / "ihp-sg13g2.toml"
    path.write_text((KIT_DIR / "ihp-sg13g2.toml").read_text())
    write_structure(path, structure_text("a test", [frozen]))
    grid = next(grid for grid in char.constraint_grids(load_kit(path), DFRBP) if grid.case_name == "DR-QR")
    assert (grid.shape.index_1, grid.shape.index_2) == (table.index_1, table.index_2)
    assert grid.shape.template == f"CONSTRAINT_{len(table.index_1)}x{len(table.index_2)}"


def test_frozen_worst_is_that_of_the_last_round():
    table = _refined_ihp_setup()
    frozen = table.frozen(DFRBP, "D", "CLK", "setup_rising", "rise_constraint")
    for pick, figure in ((refine.centre_rows, frozen.worst_centre_ps), (refine.edge_list, frozen.worst_edge_ps)):
        first, last = (refine.worst_row(pick(this.rows))["difference"] for this in (table.rounds[0], table.rounds[-1]))
        assert first != last and abs(last) <= refine.BOUND_PS
        assert figure == round(last, 3)


def test_report_gives_the_last_round_as_its_final_grid():
    # the off-grid gate reads the report against the Liberty, which holds the last round's grid
    import numpy as np

    from ocflop import offgrid

    table = _refined_ihp_setup()
    grids = [types.SimpleNamespace(timing_type="setup_rising", quantity="rise_constraint")]
    text = "\n".join(refine.report_lines(DFRBP, [table], grids, "a test"))
    section = offgrid.parse_report(text)[(DFRBP, "DR-QR")]
    assert section.size == (len(table.index_1), len(table.index_2))
    assert {offgrid.printed_point(point.key) for point in section.points} == \
        {offgrid.printed_point(row["key"]) for row in table.rounds[-1].rows}

    values = np.array([[table.values[(a, b)] for b in table.index_2] for a in table.index_1])
    liberty = offgrid.Table(DFRBP, "DR-QR", "setup_rising", "rise_constraint", tuple(IHP_VARIABLES),
                            np.array(table.index_1), np.array(table.index_2), values)
    points = offgrid.plan_points({(DFRBP, "DR-QR"): section}, {(DFRBP, "DR-QR"): liberty})
    assert [point.kind for point in points] == ["worst centre", "worst midpoint of constrained_pin_transition",
                                                "worst midpoint of related_pin_transition", "last interval"]
    # the gate takes the first of the points that the report prints alike, so each is one that lies
    # as far off as the refinement's worst of its kind, to the report's 0.1 ps
    rows = {offgrid.printed_point(row["key"]): row for row in table.rounds[-1].rows}
    for point, worst in zip(points[:3], (table.worst_centre(), table.worst_edge(1), table.worst_edge(2))):
        row = rows[offgrid.printed_point(point.key)]
        assert row["axis"] == worst["axis"]
        assert f"{row['difference']:+.1f}" == f"{worst['difference']:+.1f}"


# line scans of a flop's tables

def _scan_run(monkeypatch, lost=None):
    """scan_tables of the IHP flop on runs that come back at once, each with three bisection steps
    and one reference run: every search ends at 100 ps plus its slews, but for the entry lost,
    which has no value."""
    from ocflop import char
    from ocflop.kit import load_kit
    from ocflop.measure import searches

    kit = load_kit("ihp-sg13g2")
    grids = char.constraint_grids(kit, DFRBP, frozen=False)
    kit_values = {grid.case_name: {key: 100.0 for key in grid.kit_keys()} for grid in grids}
    monkeypatch.setattr(refine.jobs, "run_decks",
                        lambda decks, *args, **kwargs: [types.SimpleNamespace(
                            records=lambda kind: {"STEP": [{}] * 3, "REF": [{}]}.get(kind, [])) for _ in decks])

    def parse(result, plan):
        values = [None if lost and (planned.case_name, planned.point.key) == lost else
                  100.0 + sum(planned.point.key) for planned in plan]
        return values, ["no straddle" if value is None else "" for value in values], []

    monkeypatch.setattr(searches, "parse_search", parse)
    return refine.scan_tables(kit, DFRBP, grids, kit_values)


def test_scans_run_three_lines_an_axis_and_share_the_crossings(monkeypatch):
    scans, (count, steps) = _scan_run(monkeypatch)
    assert sorted(scans) == ["DF-QF", "DF-QR", "DR-QF", "DR-QR"]
    for lines in scans.values():
        assert [(scan.axis, scan.at) for scan in lines] == [
            (1, 0.0186), (1, 0.51636), (1, 2.5074), (2, 0.0186), (2, 0.51636), (2, 2.5074)]
        for scan in lines:
            assert len(scan.slews) == 26
            keys = [(slew, scan.at) if scan.axis == 1 else (scan.at, slew) for slew in scan.slews]
            assert scan.values == [100.0 + sum(key) for key in keys]
    # 6 lines of 26 slews a table, less the 9 points where two lines cross
    assert count == 4 * (6 * 26 - 9)
    # 12 decks, each of 3 steps and a reference run
    assert steps == 12 * (3 + 1)


def test_a_scan_entry_without_a_value_fails(monkeypatch):
    with pytest.raises(refine.spice.SpiceError, match=r"DR-QF scan at \(0.0186, 0.51636\): no straddle"):
        _scan_run(monkeypatch, lost=("DR-QF", (0.0186, 0.51636)))


def test_report_keeps_the_scans_and_the_placement():
    from ocflop import placement

    table = _scanned(_kinked, [0.01, 1.5])
    table.placed = placement.place(table.scans, KINK_KIT, KINK_KIT)
    table.index_1, table.index_2 = list(table.placed.index_1), list(table.placed.index_2)
    table.values.update({key: _kinked(*key) for key in table.keys()})
    _run(table, _kinked)
    grids = [types.SimpleNamespace(timing_type="setup_rising", quantity="rise_constraint")]
    text = "\n".join(refine.report_lines("nokit_dff", [table], grids, "a test",
                                         costs=[("scans", 10, 100), ("round 1", 5, 20)]))
    assert "| all | 15 | 120 |" in text
    # a scan row: the slew and the value of each of the three lines at it
    slew = table.scans[0].slews[4]
    values = " | ".join(f"{scan.values[4]:.1f}" for scan in table.scans if scan.axis == 1)
    assert f"| {slew:g} | {values} |" in text
    assert "Along related_pin_transition, at constrained_pin_transition 0.01, 1.5:" in text
    assert "Along constrained_pin_transition, at related_pin_transition 0.01, 1.5:" in text
    # The kink at 0.3 lies just below the scanned slew 0.304, so interpolation over [0.01, 0.304]
    # rises 0.16 ps and passes 0.16 * 0.26133 / 0.294 = 0.142 ps above the scan at 0.27133. The
    # cell above 0.304 lies on the scans.
    assert f"Placed {len(table.index_1)} x {len(table.index_2)} within 1.5 ps." in text
    assert "| related_pin_transition | 0.01, 0.304, 1.5 | 0.14 | 0.00 |" in text
    assert "| constrained_pin_transition | 0.01, 1.5 | 0.00 | 0.00 |" in text
    assert "Placed per slew alone, each slew within 1.5 ps of its own scans, the grid would be 3 x 2 with a " \
           "cell 0.14 ps off on the scans." in text


def test_report_names_a_move_from_its_point_to_its_slew():
    from ocflop import placement

    table = _scanned(_kinked, [0.01, 0.5, 1.5])
    table.placed = placement.place(table.scans, KINK_KIT, KINK_KIT)
    _run(table, _kinked)
    grids = [types.SimpleNamespace(timing_type="setup_rising", quantity="rise_constraint")]
    text = "\n".join(refine.report_lines("nokit_dff", [table], grids, "a test"))
    # the intervals on either side of 0.304 lie 0.142 ps and nothing off, as in the placement
    assert "Moved: related_pin_transition 0.5 to 0.304, where its two intervals lie within 0.1 ps of the scans." \
        in text
