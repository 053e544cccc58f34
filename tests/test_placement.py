import math

import numpy as np
import pytest

from ocflop import placement
from ocflop.liberty.interp import interpolate
from ocflop.placement import PlacementError, Scan

# 25 slews 10 ps apart; on a parabola of v = c * (slew / step)^2 ps, linear interpolation over an
# interval of w steps lies c * k * (w - k) above the k-th slew inside it
STEP = 0.01
SLEWS = [round(STEP * k, 6) for k in range(25)]


def parabola(scale, slews=SLEWS, axis=1, at=0.0):
    return Scan(axis, at, list(slews), [scale * (slew / STEP) ** 2 for slew in slews])


def flat(axis, at=0.0, slews=SLEWS):
    return Scan(axis, at, list(slews), [5.0 + 3.0 * slew for slew in slews])


def steps(points):
    return [round(point / STEP) for point in points]


# scan slews

def test_scan_slews_hold_the_kit_points_dense_below_half_a_nanosecond():
    kit = [0.0186, 0.51636, 1.263, 2.5074]
    slews = placement.scan_slews(kit)
    assert len(slews) == 26
    assert all(point in slews for point in kit)
    assert slews == sorted(set(slews))
    assert sum(slew <= 0.5 for slew in slews) == 16
    assert slews[0] == 0.0186 and slews[-1] == 2.5074


def test_scan_lines_run_at_the_first_middle_and_last_kit_slew():
    lines = placement.scan_lines([0.01, 0.5, 1.5], [0.0186, 0.51636, 1.263, 2.5074])
    assert [(line.axis, line.at) for line in lines] == [
        (1, 0.0186), (1, 0.51636), (1, 2.5074), (2, 0.01), (2, 0.5), (2, 1.5)]
    assert lines[0].keys()[1] == (lines[0].slews[1], 0.0186)
    assert lines[3].keys()[1] == (0.01, lines[3].slews[1])


# one axis

def test_interval_error_reads_both_signs():
    scan = parabola(1.0)
    assert placement.interval_error([scan], 0.0, 0.04) == pytest.approx((4.0, 0.0))
    assert placement.interval_error([parabola(-1.0)], 0.0, 0.04) == pytest.approx((0.0, 4.0))
    # the worse line counts, whichever comes first
    assert placement.interval_error([parabola(1.0), parabola(2.0)], 0.0, 0.04) == pytest.approx((8.0, 0.0))
    assert placement.interval_error([parabola(2.0), parabola(1.0)], 0.0, 0.04) == pytest.approx((8.0, 0.0))


def test_a_line_with_a_known_optimum():
    # intervals of 2 steps lie 1 ps off and of 3 steps 2 ps, so 1.5 ps takes every other slew
    found = placement.place_alone([parabola(1.0)], [0.0, 0.24])
    assert steps(found.points) == list(range(0, 25, 2))
    assert found.above == pytest.approx(1.0) and found.below == 0.0


def test_a_fixed_point_off_the_optimum_costs_one_point():
    found = placement.place_alone([parabola(1.0)], [0.0, 0.03, 0.24], max_points=14)
    assert len(found.points) == 14
    assert 3 in steps(found.points)
    assert found.above <= 1.5


def test_a_line_just_past_the_bound_needs_more_points():
    # 3 steps lie 2c off: 1.49 ps passes with 9 points, 1.51 ps needs 13
    assert len(placement.place_alone([parabola(0.745)], [0.0, 0.24]).points) == 9
    assert len(placement.place_alone([parabola(0.755)], [0.0, 0.24]).points) == 13


def test_an_axis_over_its_most_points_is_none():
    assert placement.place_alone([parabola(1.0)], [0.0, 0.24], max_points=12) is None
    assert placement.place_alone([parabola(1.0)], [0.0, 0.24], max_points=13) is not None


# two dimensions

def bowl(c_scale, d_scale):
    """Scans of v = c_scale * (c / step)^2 + d_scale * (d / step)^2 on three lines an axis, and the
    function itself."""
    def value(c, d):
        return c_scale * (c / STEP) ** 2 + d_scale * (d / STEP) ** 2

    scans = []
    for at in (SLEWS[0], SLEWS[12], SLEWS[-1]):
        scans.append(Scan(1, at, SLEWS, [value(slew, at) for slew in SLEWS]))
        scans.append(Scan(2, at, SLEWS, [value(at, slew) for slew in SLEWS]))
    return scans, value


def worst_centre(value, index_1, index_2):
    grid = np.array([[value(a, b) for b in index_2] for a in index_1])
    worst = 0.0
    for a, b in zip(index_1, index_1[1:]):
        for c, d in zip(index_2, index_2[1:]):
            centre = ((a + b) / 2, (c + d) / 2)
            worst = max(worst, abs(float(interpolate(index_1, index_2, grid, *centre)) - value(*centre)))
    return worst


def test_same_sign_bends_add_at_a_centre_so_the_placement_shares_the_bound():
    scans, value = bowl(0.7, 0.6)
    fixed = [SLEWS[0], SLEWS[12], SLEWS[-1]]
    alone_1 = placement.place_alone([scan for scan in scans if scan.axis == 1], fixed)
    alone_2 = placement.place_alone([scan for scan in scans if scan.axis == 2], fixed)
    # each axis alone takes intervals of 3 steps, and the centres add both errors
    assert worst_centre(value, alone_1.points, alone_2.points) > 2.0
    assert max(placement.cell_errors(scans, alone_1.points, alone_2.points).values()) > 2.0

    placed = placement.place(scans, fixed, fixed)
    assert placed.combined <= 1.5
    assert max(placement.cell_errors(scans, placed.index_1, placed.index_2).values()) <= 1.5
    assert worst_centre(value, placed.index_1, placed.index_2) <= 1.5


def test_opposite_bends_do_not_add_so_each_axis_keeps_the_whole_bound():
    scans, value = bowl(0.7, -0.7)
    fixed = [SLEWS[0], SLEWS[-1]]
    placed = placement.place(scans, fixed, fixed)
    # 3 steps lie 1.4 ps off on each axis, of opposite signs
    assert (len(placed.index_1), len(placed.index_2)) == (9, 9)
    assert placed.combined == pytest.approx(1.4)
    assert worst_centre(value, placed.index_1, placed.index_2) <= 2.0


def test_the_smaller_grid_wins_whichever_axis_bends_more():
    for scales in ((1.0, 0.0), (0.0, 1.0)):
        scans, _ = bowl(*scales)
        fixed = [SLEWS[0], SLEWS[-1]]
        placed = placement.place(scans, fixed, fixed)
        sizes = (len(placed.index_1), len(placed.index_2))
        assert sizes == ((13, 2) if scales[0] else (2, 13))


def test_the_fewest_entries_win_over_the_fewest_points_whichever_axis_bends_more():
    # The gently bent axis keeps a kit point at 8 steps, so with 3 points it lies 0.64 ps above
    # the scans (16 steps) and with 4 points 0.16 ps (8 steps). The other axis, at 0.25 ps a step
    # squared, lies 0.5 ps above with 9 points, 1.0 ps with 7 and 1.5 ps with 6. Within 1.5 ps
    # that leaves 3 x 9 (27 entries, 12 points, 1.14 ps) and 4 x 7 (28 entries, 11 points,
    # 1.16 ps), and no grid of fewer entries.
    kit, ends = [SLEWS[0], SLEWS[8], SLEWS[-1]], [SLEWS[0], SLEWS[-1]]
    for scales, fixed, sizes in (((0.01, 0.25), (kit, ends), (3, 9)), ((0.25, 0.01), (ends, kit), (9, 3))):
        scans, _ = bowl(*scales)
        placed = placement.place(scans, *fixed)
        assert (len(placed.index_1), len(placed.index_2)) == sizes
        assert placed.combined == pytest.approx(1.14)


def kinks_and_parabola(depth, scale):
    """Scans of kinked(depth, depth) along axis 1 plus scale * (d / step)^2 along axis 2."""
    kinks = kinked(depth, depth).values
    scans = []
    for k in (0, 12, 24):
        scans.append(Scan(1, SLEWS[k], SLEWS, [kink + scale * (SLEWS[k] / STEP) ** 2 for kink in kinks]))
        scans.append(Scan(2, SLEWS[k], SLEWS, [kinks[k] + scale * (slew / STEP) ** 2 for slew in SLEWS]))
    return scans


def test_between_grids_of_one_size_the_least_combined_error_wins():
    # Axis 2 needs 13 points, 0.95 ps above the scans, and axis 1 then takes 4 points in two
    # ways. At 0, 4, 16 and 24 steps it lies 1.0 ps below its 1 ps kinks and never above, so a
    # cell lies 1.0 ps off. At 0, 3, 17 and 24 steps it lies 0.5 ps above and below, so a cell
    # lies 0.95 + 0.5 = 1.45 ps off.
    scans = kinks_and_parabola(1.0, 0.95)
    ends = [SLEWS[0], SLEWS[-1]]
    placed = placement.place(scans, ends, ends)
    assert steps(placed.index_1) == [0, 4, 16, 24] and len(placed.index_2) == 13
    assert placed.combined == pytest.approx(1.0)
    # the other grid, at 0.55 ps above and 1.5 ps below for axis 1
    other = placement.Planner(scans, ends, ends).axis(1, 11, 30)
    assert steps(other.points) == [0, 3, 17, 24]
    assert (other.above, other.below) == (pytest.approx(0.5), pytest.approx(0.5))


def test_no_grid_within_the_most_points_is_none_and_place_within_names_the_bound_met():
    # every axis needs intervals of 2 steps or fewer to hold 13 points, and those lie 0.9 ps off
    scans, _ = bowl(0.9, 0.9)
    fixed = [SLEWS[0], SLEWS[-1]]
    assert placement.place(scans, fixed, fixed) is None
    placed = placement.place_within(scans, fixed, fixed)
    assert placed.bound == pytest.approx(1.8)
    assert placed.combined == pytest.approx(1.8)
    assert (len(placed.index_1), len(placed.index_2)) == (13, 13)
    with pytest.raises(PlacementError, match="meets 1.7 ps"):
        placement.place_within(scans, fixed, fixed, most=1.7)
    # a give-up bound of exactly 1.8 ps still finds it, one step short does not
    assert placement.place_within(scans, fixed, fixed, most=1.8).bound == pytest.approx(1.8)
    with pytest.raises(PlacementError, match="meets 1.75 ps"):
        placement.place_within(scans, fixed, fixed, most=1.75)


# scans that cannot be placed from

@pytest.mark.parametrize("values, reason", [
    ([1.0, None, 3.0, 4.0], "no value at 0.01"),
    ([1.0, 2.0, float("nan"), 4.0], "no value at 0.02"),
    ([1.0, 2.0, float("inf"), 4.0], "no value at 0.02"),
    ([1.0, float("-inf"), 3.0, 4.0], "no value at 0.01"),
    ([1.0, 2.0, "3.0", 4.0], "no value at 0.02"),
    ([1.0, 2.0, 3.0], "4 slews and 3 values"),
])
def test_a_scan_with_a_missing_or_garbled_entry_fails(values, reason):
    scan = Scan(1, 0.0, [0.0, 0.01, 0.02, 0.03], values)
    with pytest.raises(PlacementError, match=reason):
        placement.checked(scan, [0.0, 0.03])


def test_a_scan_out_of_order_or_without_a_kit_point_fails():
    with pytest.raises(PlacementError, match="do not increase"):
        placement.checked(Scan(1, 0.0, [0.0, 0.02, 0.01, 0.03], [1.0] * 4), [0.0, 0.03])
    with pytest.raises(PlacementError, match="kit point 0.015"):
        placement.checked(Scan(1, 0.0, [0.0, 0.01, 0.02, 0.03], [1.0] * 4), [0.0, 0.015, 0.03])
    with pytest.raises(PlacementError, match="does not end"):
        placement.checked(Scan(1, 0.0, [0.0, 0.01, 0.02, 0.03], [1.0] * 4), [0.0, 0.02])
    with pytest.raises(PlacementError, match="does not end"):
        placement.checked(Scan(1, 0.0, [0.0, 0.01, 0.02, 0.03], [1.0] * 4), [0.01, 0.03])
    assert placement.checked(Scan(1, 0.0, [0.0, 0.01, 0.02, 0.03], [1.0] * 4), [0.0, 0.03])


def test_a_scan_needs_three_slews():
    with pytest.raises(PlacementError, match="2 slews, a scan needs at least 3"):
        placement.checked(Scan(1, 0.0, [0.0, 0.03], [1.0, 2.0]), [0.0, 0.03])
    assert placement.checked(Scan(1, 0.0, [0.0, 0.01, 0.03], [1.0, 2.0, 3.0]), [0.0, 0.03])


def test_scans_of_one_axis_on_different_slews_fail():
    with pytest.raises(PlacementError, match="share their slews"):
        placement.place([parabola(1.0), parabola(1.0, SLEWS[:-1] + [0.245]), flat(2)], [0.0, 0.24], [0.0, 0.24])
    with pytest.raises(PlacementError, match="both axes"):
        placement.place([parabola(1.0)], [0.0, 0.24], [0.0, 0.24])


# a miss: a move first, then an added point

def kinked(first, second):
    """A line straight but for two kinks, at 4 and at 16 steps, of the given depths."""
    values = [0.0] * 25
    values[4], values[16] = -first, -second
    for k in (3, 5):
        values[k] = -first / 2
    for k in (15, 17):
        values[k] = -second / 2
    return Scan(1, 0.0, SLEWS, values)


def test_the_largest_error_slew_is_found_in_both_orders():
    assert placement.largest_error_slew([kinked(1.0, 2.0)], 0.0, 0.24) == pytest.approx(0.16)
    assert placement.largest_error_slew([kinked(2.0, 1.0)], 0.0, 0.24) == pytest.approx(0.04)
    assert placement.largest_error_slew([kinked(1.0, 2.0)], 0.08, 0.09) is None


def test_a_bend_is_found_where_interpolation_lies_below_the_scans():
    # kinks of negative depth rise above the line, so interpolation lies below them
    assert placement.largest_error_slew([kinked(-1.0, -2.0)], 0.0, 0.24) == pytest.approx(0.16)
    assert placement.largest_error_slew([kinked(-2.0, -1.0)], 0.0, 0.24) == pytest.approx(0.04)
    # the deeper kink wins whatever its sign
    assert placement.largest_error_slew([kinked(1.0, -2.0)], 0.0, 0.24) == pytest.approx(0.16)
    assert placement.largest_error_slew([kinked(-2.0, 1.0)], 0.0, 0.24) == pytest.approx(0.04)


def test_a_tie_between_slews_goes_to_the_first():
    for depth in (2.0, -2.0):
        assert placement.largest_error_slew([kinked(depth, depth)], 0.0, 0.24) == pytest.approx(0.04)
    # on two lines, the later line kinked at the lower slew
    lines = [kinked(0.0, 2.0), kinked(2.0, 0.0)]
    assert placement.largest_error_slew(lines, 0.0, 0.24) == pytest.approx(0.04)


def test_a_move_narrows_the_missing_interval_and_never_moves_a_kit_point():
    scan = parabola(1.0)
    index = [0.0, 0.02, 0.06, 0.24]
    # the interval 0.02 to 0.06 misses; 0.06 can move down, 0.02 up
    point, slew, error = placement.move_target([scan], index, 1, frozen=[0.0, 0.24], bound=100.0)
    assert 0.02 < slew < 0.06
    assert error == max(*placement.interval_error([scan], *sorted([0.0, slew] if point == 0.02 else [slew, 0.24])),
                        *placement.interval_error([scan], *sorted([slew, 0.06] if point == 0.02 else [0.02, slew])))
    # with both ends frozen nothing moves
    assert placement.move_target([scan], index, 1, frozen=[0.0, 0.02, 0.06, 0.24], bound=100.0) is None
    # nor when every move stays past the bound
    assert placement.move_target([scan], index, 1, frozen=[0.0, 0.24], bound=0.5) is None


def test_a_move_exactly_at_the_bound_is_taken():
    scan, index, frozen = parabola(1.0), [0.0, 0.02, 0.06, 0.24], [0.0, 0.24]
    # 0.02 moves up to 0.03, leaving intervals of 3 steps, each 2 ps off
    best = placement.move_target([scan], index, 1, frozen, bound=100.0)
    assert best[:2] == (0.02, 0.03) and best[2] == pytest.approx(2.0)
    assert placement.move_target([scan], index, 1, frozen, bound=best[2]) == best
    assert placement.move_target([scan], index, 1, frozen, bound=best[2] - 1e-6) is None


def test_a_tie_between_moves_goes_to_the_lower_point_and_slew():
    # on a flat line every move lies exactly on the scans
    flat_line = Scan(1, 0.0, SLEWS, [5.0] * len(SLEWS))
    assert placement.move_target([flat_line], [0.0, 0.06, 0.14, 0.24], 1, [0.0, 0.24], bound=0.0) == \
        (0.06, 0.07, 0.0)


def test_a_move_picks_the_side_where_the_scans_lie_nearer_in_both_orders():
    # the first kink sits left of the missing interval's low end, the second right of its high end
    for depths, moved in (((4.0, 0.0), 0.14), ((0.0, 4.0), 0.06)):
        scan = kinked(*depths)
        point, _, _ = placement.move_target([scan], [0.0, 0.06, 0.14, 0.24], 1, frozen=[0.0, 0.24], bound=100.0)
        assert point == moved


# predictions for the judging searches

def test_predictor_is_exact_off_the_grid_for_a_sum_of_bends_and_a_bilinear_term():
    index_1, index_2 = [0.01, 0.5, 1.5], [0.02, 0.4, 1.2, 2.0]

    def value(c, d):
        return 30 * math.sqrt(c) + 12 * d ** 2 + 4 * c * d + 7 * c

    kit = {(a, b): value(a, b) for a in index_1 for b in index_2}
    scans = []
    for line in placement.scan_lines(index_1, index_2):
        scans.append(Scan(line.axis, line.at, line.slews, [value(*key) for key in line.keys()]))
    predict = placement.Predictor(index_1, index_2, kit, scans)
    slews_1, slews_2 = scans[0].slews, scans[3].slews
    # off the grid in both axes, then in the last interval of both
    for key in ((slews_1[3], slews_2[5]), (slews_1[-2], slews_2[-2])):
        assert key[0] not in index_1 and key[1] not in index_2
        assert predict(key) == pytest.approx(value(*key), abs=1e-9)
        assert abs(predict.kit(key) - value(*key)) > 0.1


# the IHP hold table, D rising, from its committed scans

def test_ihp_hold_placed_per_axis_misses_at_a_centre_and_in_two_dimensions_does_not():
    import tomllib
    from pathlib import Path

    fixture = tomllib.loads((Path(__file__).parent / "cases" / "placement" / "ihp_hold_rise_scans.toml").read_text())
    scans = [Scan(scan["axis"], scan["at"], scan["slews"], scan["values"]) for scan in fixture["scan"]]
    kit = [0.0186, 0.51636, 1.263, 2.5074]
    for scan in scans:
        placement.checked(scan, kit)
    alone = [placement.place_alone([scan for scan in scans if scan.axis == axis], kit) for axis in (1, 2)]
    assert all(axis is not None for axis in alone)
    # 11 x 11, each axis within 1.5 ps alone, puts a cell 2.4 ps off on the scans
    assert [len(axis.points) for axis in alone] == [11, 11]
    per_axis = placement.cell_errors(scans, alone[0].points, alone[1].points)
    assert max(per_axis.values()) > 2.0

    placed = placement.place(scans, kit, kit)
    assert placed is not None and placed.bound == 1.5
    assert max(placement.cell_errors(scans, placed.index_1, placed.index_2).values()) <= 1.5
    assert set(kit) <= set(placed.index_1) and set(kit) <= set(placed.index_2)
    # The kit file holds this placement, which round 1 found within 2 ps at the 4.9991 ps step, but
    # for the CLK slew that the judging at 2.4996 ps moved from 0.11488 to 0.14697 ns
    from ocflop import char
    from ocflop.kit import load_kit

    grid = next(grid for grid in char.constraint_grids(load_kit("ihp-sg13g2"), "sg13g2_dfrbp_1")
                if grid.case_name == "DR-QF")
    moved = [0.14697 if slew == 0.11488 else slew for slew in placed.index_2]
    assert moved != placed.index_2
    assert (list(grid.shape.index_1), list(grid.shape.index_2)) == (placed.index_1, moved)
