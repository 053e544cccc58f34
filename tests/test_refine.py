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
    centres = sorted((round(key[0], 9), round(key[1], 9)) for _, key, _ in asked)
    assert centres == [(0.3, 0.21), (0.3, 0.7), (0.9, 0.21), (0.9, 0.7)]
    # the last cell of both axes: 100 + 180 + 35 + 50.4
    last = next(row for row in table.rounds[0].rows if row["cell"] == (1, 1))
    assert last["interpolated"] == pytest.approx(365.4)
    for _, key, prediction in asked:
        assert prediction == pytest.approx(_bilinear(*key))


def test_centres_follow_the_axes_of_the_template():
    # a table that bends along the first axis only, read in both axis orders
    def bend(x, y):
        return 40.0 * x * x + 3.0 * y

    table = _table(bend, [0.0, 1.0, 2.0], [0.0, 1.0])
    rows = refine.centre_rows(table.index_1, table.index_2, {**table.values,
                                                             (0.5, 0.5): bend(0.5, 0.5), (1.5, 0.5): bend(1.5, 0.5)})
    # interpolation of 40 x^2 over a unit interval lies 10 ps high at its centre
    assert [round(row["difference"], 9) for row in rows] == [10.0, 10.0]
    swapped = {(b, a): value for (a, b), value in table.values.items()}
    swapped.update({(0.5, 0.5): bend(0.5, 0.5), (0.5, 1.5): bend(1.5, 0.5)})
    rows = refine.centre_rows([0.0, 1.0], [0.0, 1.0, 2.0], swapped)
    assert [round(row["difference"], 9) for row in rows] == [10.0, 10.0]


# the bound and the split

@pytest.mark.parametrize("difference, misses", [(2.01, True), (-2.01, True), (1.99, False), (-1.99, False),
                                                (2.0, False)])
def test_bound_on_both_sides(difference, misses):
    # a centre that lies `difference` below interpolation on the first cell
    def shaped(x, y):
        return 0.0

    table = _table(shaped, [0.0, 1.0], [0.0, 1.0])
    table.take({(0.5, 0.5): -difference})
    assert bool(table.misses) == misses
    assert table.done != misses


def test_one_axis_when_it_is_enough():
    def bend(x, y):
        return 40.0 * x * x + 3.0 * y

    table = _table(bend, [0.0, 1.0, 2.0], [0.0, 1.0])
    _run(table, bend)
    # only the first axis bends, so the second keeps its two points
    assert table.index_2 == [0.0, 1.0]
    assert table.rounds[0].added_1 == [0.5, 1.5] and table.rounds[0].added_2 == []
    assert set(table.rounds[0].axes.values()) == {(1,)}


def test_second_axis_alone_when_it_bends():
    def bend(x, y):
        return 3.0 * x + 40.0 * y * y

    table = _table(bend, [0.0, 1.0], [0.0, 1.0, 2.0])
    _run(table, bend)
    assert table.index_1 == [0.0, 1.0] and table.rounds[0].added_2 == [0.5, 1.5]


def test_a_cell_that_bends_both_ways_gets_its_second_axis_next_round():
    def bend(x, y):
        return 40.0 * x * x + 30.0 * y * y

    table = _table(bend, [0.0, 1.0], [0.0, 1.0])
    _run(table, bend)
    # the first axis bends more, so its split alone leaves the centre nearer; the second follows
    assert table.rounds[0].axes[(0.5, 0.5)] == (1,)
    assert table.rounds[1].added_2 == [0.5]
    assert table.done and table.left_out is None
    assert abs(table.worst()["difference"]) <= refine.BOUND_PS


def test_grows_to_the_bound_within_nine_points():
    def curved(x, y):
        return 300.0 * math.sqrt(x + 0.05) + 20.0 * x * y + 10.0 * y * y

    table = _table(curved)
    _run(table, curved)
    assert table.done and table.left_out is None
    assert len(table.index_1) <= 9 and len(table.index_2) <= 9
    assert abs(table.worst()["difference"]) <= refine.BOUND_PS
    # every centre of the final grid was simulated, and the grid holds the kit's points
    final = table.rounds[-1]
    assert final.index_1 == table.index_1 and len(final.rows) == (len(table.index_1) - 1) * (len(table.index_2) - 1)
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
    assert frozen.left_out == table.left_out and abs(frozen.worst_ps) > refine.BOUND_PS


@pytest.mark.parametrize("order", [1, -1])
def test_split_takes_the_worst_intervals_when_the_axis_is_nearly_full(order):
    misses = [dict(difference=3.0), dict(difference=-7.0), dict(difference=5.0)]
    intervals = [0, 1, 2]
    index = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0]
    chosen = refine.split_points(index, intervals[::order], misses[::order], max_points=9)
    assert chosen == [1.5]
    assert refine.split_points(index, intervals[::order], misses[::order], max_points=8) == []


@pytest.mark.parametrize("differences, worst", [([3.0, -5.0, 4.9], -5.0), ([-3.0, 5.0, -4.9], 5.0)])
@pytest.mark.parametrize("order", [1, -1])
def test_worst_centre_keeps_its_sign(differences, worst, order):
    rows = [dict(key=(0.1 * n, 0.2), difference=value) for n, value in enumerate(differences)]
    assert refine.worst_row(rows[::order])["difference"] == worst


def test_worst_of_nothing_refused():
    with pytest.raises(refine.RefineError, match="no cell centres"):
        refine.worst_row([])


def test_simulator_that_loses_an_entry_fails():
    table = _table(_bilinear, [0.1, 0.5, 1.3], [0.02, 0.4, 1.0])
    with pytest.raises(refine.RefineError, match="4 entries simulated, 3 values"):
        refine.refine([table], lambda entries: [0.0] * (len(entries) - 1))


def test_added_points_keep_five_digits():
    assert refine.midpoint(0.0186, 0.51636) == 0.26748
    assert refine.midpoint(0.26748, 0.51636) == 0.39192


def test_full_axis_hands_the_split_to_the_other():
    # the first axis bends most, but it is full, so the second one is split
    def bend(x, y):
        return 40.0 * x * x + 12.0 * y * y

    table = _table(bend, [0.0, 1.0, 2.0], [0.0, 1.0])
    _run(table, bend, max_points=3)
    assert table.rounds[0].axes[(0.5, 0.5)] == (2,)
    assert table.index_1 == [0.0, 1.0, 2.0] and table.index_2[:2] == [0.0, 0.5]


def test_split_axes_with_both_axes_full():
    values = {key: 0.0 for key in refine.edge_midpoints([0.0, 1.0], [0.0, 1.0], (0, 0))}
    row = dict(cell=(0, 0), simulated=-5.0)
    assert refine.split_axes([0.0, 1.0], [0.0, 1.0], values, row, max_points=2) == ()
    assert refine.split_axes([0.0, 1.0], [0.0, 1.0], values, row, max_points=3) == (1,)


@pytest.mark.parametrize("order", [1, -1])
def test_split_axes_picks_the_smaller_residual_in_either_order(order):
    # edge midpoints along axis 1 leave the centre 1 ps off, along axis 2 3 ps off, or swapped
    index = [0.0, 1.0]
    keys = refine.edge_midpoints(index, index, (0, 0))
    residuals = [1.0, 3.0][::order]
    values = dict(zip(keys, [residuals[0]] * 2 + [residuals[1]] * 2))
    row = dict(cell=(0, 0), simulated=0.0)
    assert refine.split_axes(index, index, values, row) == ((1,) if order == 1 else (2,))


# both axes full

def _hinge(x, y):
    # bends only below x = 1, straight beyond it, and straight along y
    return 40.0 * max(0.0, 1.0 - x) ** 2 + 5.0 * x + 3.0 * y


def test_full_axis_moves_an_added_point_that_is_not_needed():
    table = _table(_hinge, [0.0, 2.0, 4.0], [0.0, 1.0])
    # an earlier round added 3 where the table is straight, so the first axis is full
    table.index_1 = [0.0, 2.0, 3.0, 4.0]
    table.values.update({(3.0, 0.0): _hinge(3.0, 0.0), (3.0, 1.0): _hinge(3.0, 1.0)})
    asked = _run(table, _hinge, max_points=4)
    moved = [this.moved for this in table.rounds if this.moved]
    assert moved[0][:3] == (1, 3.0, 1.0)
    assert 3.0 not in table.index_1 and table.index_1[:2] == [0.0, 1.0]
    # the merged cell's centre was bisected before the move
    assert (3.0, 0.5) in [key for _, key, _ in asked]
    assert table.moves >= 1 and len(table.index_1) <= 4


def test_kit_points_never_move_and_a_table_without_a_free_point_is_left_out():
    table = _table(_hinge, [0.0, 2.0, 3.0, 4.0], [0.0, 1.0])
    _run(table, _hinge, max_points=4)
    assert table.left_out and "no added point could make room" not in table.left_out
    assert table.index_1 == [0.0, 2.0, 3.0, 4.0] and table.moves == 0


def test_no_move_when_every_merged_cell_would_miss():
    def bent(x, y):
        return 40.0 * x * x + 3.0 * y

    table = _table(bent, [0.0, 2.0, 4.0], [0.0, 1.0])
    table.index_1 = [0.0, 2.0, 3.0, 4.0]
    table.values.update({(3.0, 0.0): bent(3.0, 0.0), (3.0, 1.0): bent(3.0, 1.0)})
    _run(table, bent, max_points=4)
    assert table.left_out.endswith("no added point could make room")
    assert "the most an axis may hold is 4" in table.left_out


def test_merged_centres_on_either_axis():
    assert refine.merged_centres([0.0, 1.0, 3.0], [0.0, 2.0, 4.0], 1, 1.0) == [(1.5, 1.0), (1.5, 3.0)]
    assert refine.merged_centres([0.0, 2.0, 4.0], [0.0, 1.0, 3.0], 2, 1.0) == [(1.0, 1.5), (3.0, 1.5)]


def _peaked(x, y):
    # convex below x = 1, then straight pieces through 0, 10, 0 and -8 at x = 1, 2, 3 and 4
    if x <= 1.0:
        return 40.0 * (1.0 - x) ** 2 + 3.0 * y
    pieces = [(1.0, 0.0), (2.0, 10.0), (3.0, 0.0), (4.0, -8.0)]
    for (x0, g0), (x1, g1) in zip(pieces, pieces[1:]):
        if x <= x1:
            return g0 + (g1 - g0) * (x - x0) / (x1 - x0) + 3.0 * y
    raise ValueError(x)


def test_move_judges_merged_cells_on_both_sides_of_interpolation():
    # Without 2 the merged cell lies 10 ps below its simulated value, without 3 it lies 1 ps above,
    # so only 3 may make room for the split that the bend below x = 1 wants.
    grid_2 = [0.0, 0.25, 0.5, 0.75, 1.0]
    table = _table(_peaked, [0.0, 4.0], grid_2)
    table.index_1 = [0.0, 1.0, 2.0, 3.0, 4.0]
    table.values = {key: _peaked(*key) for key in table.keys()}
    _run(table, _peaked, max_points=5)
    axis, point, split, worst = table.rounds[0].moved
    assert (axis, point, split) == (1, 3.0, 0.5)
    assert worst == pytest.approx(1.0)
    assert 2.0 in table.rounds[1].index_1 and 3.0 not in table.rounds[1].index_1


def test_moves_stop_at_the_most_a_table_may_make():
    # a root below x = 1 keeps bending towards 0 however fine the grid, and beyond it the table is
    # straight, so every round moves one of the added points from 4 on until the count runs out
    def root(x, y):
        return (100.0 * math.sqrt(x) if x < 1.0 else 100.0 + 50.0 * (x - 1.0)) + 3.0 * y

    grid_2 = [k / 7 for k in range(8)]
    table = _table(root, [0.0, 10.0], grid_2)
    table.index_1 = [0.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0]
    table.values = {key: root(*key) for key in table.keys()}
    _run(table, root, max_points=8)
    assert table.moves == refine.MAX_MOVES
    assert len([this for this in table.rounds if this.moved]) == refine.MAX_MOVES
    assert table.left_out and "the most an axis may hold is 8" in table.left_out


# what the refinement hands on: the frozen grid and the report

IHP_VARIABLES = ["constrained_pin_transition", "related_pin_transition"]
DFRBP = "sg13g2_dfrbp_1"


def _refined_ihp_setup():
    # IHP puts the constrained pin first; only that axis bends, so the two axes end unequal
    def bend(x, y):
        return 40.0 * x * x + 3.0 * y

    table = refine.TableRefinement("DR-QR", "D setup_rising rise_constraint", IHP_VARIABLES, list(KIT_GRID),
                                   list(KIT_GRID))
    table.values = {key: bend(*key) for key in table.keys()}
    _run(table, bend)
    assert table.done and table.left_out is None and len(table.rounds) > 1
    assert len(table.index_1) > len(table.index_2) == len(KIT_GRID)
    return table


def test_frozen_grid_keeps_each_axis_under_its_variable(tmp_path):
    from ocflop import char
    from ocflop.kit import KIT_DIR, load_kit, structure_text, write_structure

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
    first, last = (refine.worst_row(this.rows)["difference"] for this in (table.rounds[0], table.rounds[-1]))
    assert abs(first) > refine.BOUND_PS >= abs(last)
    assert table.frozen(DFRBP, "D", "CLK", "setup_rising", "rise_constraint").worst_ps == round(last, 3)


def test_report_gives_the_last_round_as_its_final_grid():
    # the off-grid gate reads the report against the Liberty, which holds the last round's grid
    import numpy as np

    from ocflop import offgrid

    table = _refined_ihp_setup()
    grids = [types.SimpleNamespace(timing_type="setup_rising", quantity="rise_constraint")]
    text = "\n".join(refine.report_lines(DFRBP, [table], grids, "a test"))
    section = offgrid.parse_report(text)[(DFRBP, "DR-QR")]
    assert section.size == (len(table.index_1), len(table.index_2))
    assert {offgrid._printed(centre.key) for centre in section.centres} == \
        {offgrid._printed(row["key"]) for row in table.rounds[-1].rows}

    values = np.array([[table.values[(a, b)] for b in table.index_2] for a in table.index_1])
    liberty = offgrid.Table(DFRBP, "DR-QR", "setup_rising", "rise_constraint", tuple(IHP_VARIABLES),
                            np.array(table.index_1), np.array(table.index_2), values)
    points = offgrid.plan_points({(DFRBP, "DR-QR"): section}, {(DFRBP, "DR-QR"): liberty})
    assert [point.kind for point in points] == ["worst centre", "last interval"]
    assert offgrid._printed(points[0].key) == offgrid._printed(table.worst()["key"])
