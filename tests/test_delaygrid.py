import math

import pytest

from ocflop import delaygrid
from ocflop.delaygrid import ArcGrid, DelayGridError

SLEWS = [0.01, 0.05, 0.2, 1.5]
LOADS = [0.0005, 0.004, 0.03, 0.2]


def _plane(slew, load):
    # small enough everywhere that the 0.6 ps floor is the allowance
    return 10 + 4 * slew + 50 * load


def _simulate_with(shape):
    """A stub of the ngspice run: every table follows shape, offset per table so none repeat."""
    calls = []

    def simulate(wanted):
        calls.append(len(wanted))
        return [{quantity: shape(*key) + 10 * number for number, quantity in enumerate(delaygrid.TIMING_TABLES)}
                for _, key in wanted]

    simulate.calls = calls
    return simulate


# allowance

@pytest.mark.parametrize("simulated, difference, misses", [
    (100.0, 1.5, False), (100.0, 1.51, True),          # 1.5 % rules above 40 ps
    (100.0, -1.51, True),
    (20.0, 0.6, False), (20.0, 0.61, True),            # 0.6 ps rules below 40 ps
    (20.0, -0.61, True),
    (0.0, 0.59, False), (0.0, 0.61, True),             # a delay near zero keeps the 0.6 ps floor
    (-50.0, 0.74, False), (-50.0, 0.76, True),         # a negative delay takes 1.5 % of its size
])
def test_a_point_misses_just_past_its_allowance(simulated, difference, misses):
    row = dict(simulated=simulated, difference=difference)
    assert delaygrid.missed(row) is misses


# interpolation, as STA reads the table

def test_interpolation_off_the_grid_in_both_axes_and_in_the_last_interval():
    index_1, index_2 = [0.1, 0.3, 1.0], [0.002, 0.01, 0.05]
    grid = [[10.0, 13.0, 29.0], [17.0, 23.0, 47.0], [41.0, 52.0, 101.0]]

    # inside the first cell, the weights written out
    x, y = 0.2, 0.004
    fx, fy = (x - 0.1) / 0.2, (y - 0.002) / 0.008
    expected = (1 - fx) * (1 - fy) * 10 + fx * (1 - fy) * 17 + (1 - fx) * fy * 13 + fx * fy * 23
    assert delaygrid.interpolated(index_1, index_2, grid, (x, y)) == pytest.approx(expected)

    # last interval of both axes
    x, y = 0.65, 0.03
    fx, fy = (x - 0.3) / 0.7, (y - 0.01) / 0.04
    expected = (1 - fx) * (1 - fy) * 23 + fx * (1 - fy) * 52 + (1 - fx) * fy * 47 + fx * fy * 101
    assert delaygrid.interpolated(index_1, index_2, grid, (x, y)) == pytest.approx(expected)

    # on a grid line of one axis, off the other
    assert delaygrid.interpolated(index_1, index_2, grid, (0.3, 0.03)) == pytest.approx(23 + 0.5 * (47 - 23))


def test_interpolation_is_linear_in_the_load_itself():
    # a table linear in load on unevenly spaced loads must be read back exactly midway
    index_1, index_2 = [0.1, 1.0], [0.001, 0.01, 0.1]
    grid = [[5 + 1000 * load for load in index_2], [9 + 1000 * load for load in index_2]]
    assert delaygrid.interpolated(index_1, index_2, grid, (0.1, 0.0055)) == pytest.approx(10.5)
    assert delaygrid.interpolated(index_1, index_2, grid, (1.0, 0.055)) == pytest.approx(64.0)


# judging and mending

def test_a_plane_passes_in_one_round():
    grid = ArcGrid("plane", list(SLEWS), list(LOADS))
    delaygrid.judge([grid], _simulate_with(_plane))
    assert grid.done and grid.left_out is None
    assert len(grid.rounds) == 1 and grid.index_1 == SLEWS and grid.index_2 == LOADS
    for quantity in grid.quantities:
        assert abs(grid.worst_centre(quantity)["difference"]) < 1e-9


def test_a_bend_along_load_adds_the_midpoint_of_its_interval():
    # a parabola in load inside the third interval only: 2.2 ps at its midpoint, 0.55 ps once halved
    def bent(slew, load):
        extra = 2.2 * 4 * (load - 0.03) * (0.2 - load) / (0.2 - 0.03) ** 2 if 0.03 < load < 0.2 else 0.0
        return _plane(slew, load) + extra

    grid = ArcGrid("bend", list(SLEWS), list(LOADS))
    delaygrid.judge([grid], _simulate_with(bent))
    first = grid.rounds[0]
    assert first.added_1 == [] and first.added_2 == [0.115]
    assert grid.index_2 == [0.0005, 0.004, 0.03, 0.115, 0.2]
    assert grid.done and grid.left_out is None


@pytest.mark.parametrize("along_slew, along_load, added_1, added_2", [
    (0.55, 0.3, [0.125], []),
    (0.3, 0.55, [], [0.017]),
])
def test_a_centre_goes_to_the_axis_whose_edges_lie_further_off(along_slew, along_load, added_1, added_2):
    # each edge midpoint of the middle cell passes, its centre carries both terms and misses
    def bump(slew, load):
        s = 4 * (slew - 0.05) * (0.2 - slew) / 0.15 ** 2 if 0.05 < slew < 0.2 else 0.0
        l = 4 * (load - 0.004) * (0.03 - load) / 0.026 ** 2 if 0.004 < load < 0.03 else 0.0
        return _plane(slew, load) + along_slew * s + along_load * l

    grid = ArcGrid("centre", list(SLEWS), list(LOADS))
    delaygrid.judge([grid], _simulate_with(bump))
    first = grid.rounds[0]
    misses = [row for row in first.rows["cell_rise"] if delaygrid.missed(row)]
    assert [(row["axis"], row["cell"]) for row in misses] == [(delaygrid.CENTRE, (1, 1))]
    assert first.added_1 == added_1 and first.added_2 == added_2
    assert grid.done and grid.left_out is None


def test_the_worst_is_picked_in_allowances_with_unequal_values_in_both_orders():
    small = dict(simulated=20.0, difference=-0.9, axis=1)   # 1.5 allowances
    large = dict(simulated=400.0, difference=7.0, axis=1)   # 1.17 allowances
    assert delaygrid.worst([small, large]) is small
    assert delaygrid.worst([large, small]) is small
    bigger = dict(simulated=400.0, difference=-9.5, axis=1)  # 1.58 allowances
    assert delaygrid.worst([small, bigger]) is bigger
    assert delaygrid.worst([bigger, small]) is bigger


def test_a_sign_change_inside_a_table_is_judged_on_the_floor():
    # a gate's delay goes negative for a slow input into a light load
    def signed(slew, load):
        return -40 * slew + 600 * load + 5

    grid = ArcGrid("signed", list(SLEWS), list(LOADS))
    delaygrid.judge([grid], _simulate_with(signed))
    values = [entry["cell_rise"] for entry in grid.values.values()]
    assert min(values) < 0 < max(values)
    assert grid.done and grid.left_out is None


def test_an_axis_holds_at_most_13_points_and_then_the_arc_is_left_out():
    # a bend everywhere along load that no 13 points can follow
    def wavy(slew, load):
        return _plane(slew, load) + 5 * math.sin(2 * math.pi * load / 0.001)

    grid = ArcGrid("wavy", list(SLEWS), list(LOADS))
    delaygrid.judge([grid], _simulate_with(wavy))
    assert grid.left_out is not None and "at most 13 an axis" in grid.left_out
    assert len(grid.index_2) == 13
    assert "worst centre" in grid.left_out and "worst edge midpoint" in grid.left_out


def test_a_missing_table_in_a_simulated_point_fails():
    def simulate(wanted):
        return [{"cell_rise": 1.0, "cell_fall": 1.0, "rise_transition": 1.0} for _ in wanted]

    with pytest.raises(DelayGridError, match="no fall_transition"):
        delaygrid.judge([ArcGrid("short", list(SLEWS), list(LOADS))], simulate)


def test_a_simulation_that_returns_too_few_points_fails():
    with pytest.raises(DelayGridError, match="points simulated"):
        delaygrid.judge([ArcGrid("few", list(SLEWS), list(LOADS))], lambda wanted: [])


def test_a_judged_point_without_a_simulation_fails():
    values = {(a, b): 1.0 for a in SLEWS for b in LOADS}
    with pytest.raises(DelayGridError, match="has no simulation"):
        delaygrid.judge_rows(SLEWS, LOADS, values)


def test_the_report_keeps_every_judged_point():
    grid = ArcGrid("plane", list(SLEWS), list(LOADS))
    costs = [(1, 1)]
    delaygrid.judge([grid], _simulate_with(_plane))

    class Kit:
        name = "sky130"

    lines = delaygrid.report_lines(Kit(), [grid], "a test", costs)
    judged = len(grid.rounds[-1].rows["cell_rise"])
    assert sum(line.startswith("| centre |") or line.startswith("| midpoint of") for line in lines) == judged
    assert any(line.startswith("Final grid: 4 x 4") for line in lines)
