import math

import numpy as np

import pytest

from ocflop import timestep
from ocflop.offgrid import Table
from ocflop.timestep import Shift, StepError


def test_steps_in_ps_and_their_fifths():
    assert timestep.step_ps("4.9991p") == pytest.approx(4.9991)
    assert timestep.fifth("4.9991p") == "0.99982p"
    assert timestep.fifth("1.9993p") == "0.39986p"
    assert timestep.halved("4.9991p") == "2.4996p"


@pytest.mark.parametrize("step", ["5n", "p", "-1p", "0p", "nanp", 5.0])
def test_a_step_that_is_not_a_positive_ps_figure_fails(step):
    with pytest.raises(StepError):
        timestep.step_ps(step)


def shift(coarse, fine, group="constraint corners", limit=timestep.CROSSING_LIMIT_PS, table="DR-QR"):
    return Shift(group, "nokit_dff", table, (0.01, 0.5), coarse, fine, limit)


@pytest.mark.parametrize("fine, passed", [(100.25, True), (100.2501, False), (99.75, True), (99.7499, False)])
def test_a_crossing_passes_up_to_a_quarter_ps_either_way(fine, passed):
    assert shift(100.0, fine).passed is passed


@pytest.mark.parametrize("value, allowed", [(40.0, 0.25), (50.0, 0.25), (300.0, 1.5)])
def test_a_delay_may_move_by_half_a_percent_or_a_quarter_ps(value, allowed):
    assert timestep.delay_limit(value) == pytest.approx(allowed)
    assert shift(value, value + allowed * 0.999, "delay corners", timestep.delay_limit(value)).passed
    assert not shift(value, value - allowed * 1.001, "delay corners", timestep.delay_limit(value)).passed


def every_group(constraint, gate):
    return ([shift(100.0, 100.0 + move, table=f"c{n}") for n, move in enumerate(constraint)]
            + [shift(50.0, 50.0 + move, "gate points", table=f"g{n}") for n, move in enumerate(gate)]
            + [shift(300.0, 300.5, "delay corners", 1.5)])


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_shift_is_the_largest_either_sign_in_either_order(order):
    rows = timestep.summary(every_group([0.2, -0.3, 0.1][::order], [0.05, -0.04]))
    group, count, worst, median, passed = rows[0]
    assert (group, count) == ("constraint corners", 3)
    assert worst.shift == pytest.approx(-0.3)
    assert median == pytest.approx(0.2)
    assert passed is False
    assert rows[1][2].shift == pytest.approx(0.05) and rows[1][4] is True
    assert rows[2][4] is True


def test_a_group_the_study_lacks_fails():
    with pytest.raises(StepError, match="no gate points in the study"):
        timestep.summary(every_group([0.1], []))


def test_a_figure_found_at_one_step_only_fails():
    coarse = {("gate points", "nokit_dff", "DR-QR", (0.01, 0.5)): (100.0, 100.5)}
    fine = dict(coarse)
    fine[("gate points", "nokit_dff", "DR-QF", (0.01, 0.5))] = (10.0, 10.5)
    with pytest.raises(StepError, match="figures of one step only"):
        timestep.compare(coarse, fine)


def test_shifts_are_fine_less_coarse_and_delays_take_their_own_limit():
    coarse = {("gate points", "c", "DR-QR", (1, 2)): (100.0, 100.5),
              ("delay corners", "c", "cell_rise", (1, 2)): (300.0, math.nan)}
    fine = {("gate points", "c", "DR-QR", (1, 2)): (100.3, 100.5),
            ("delay corners", "c", "cell_rise", (1, 2)): (301.0, math.nan)}
    found = {item.group: item for item in timestep.compare(coarse, fine)}
    assert found["gate points"].shift == pytest.approx(0.3) and not found["gate points"].passed
    assert found["delay corners"].limit == pytest.approx(1.5) and found["delay corners"].passed


def test_corner_entries_take_the_written_corners_of_every_table():
    values = [[10.0, 20.0, 30.0], [40.0, 50.0, 60.0]]
    table = Table("nokit_dff", "DR-QF", "hold_rising", "rise_constraint",
                  ("related_pin_transition", "constrained_pin_transition"), [0.01, 1.5], [0.01, 0.5, 1.5],
                  np.array(values))
    entries = timestep.corner_entries({("nokit_dff", "DR-QF"): table}, "nokit_dff")
    assert entries == [("DR-QF", (0.01, 0.01), 10.0), ("DR-QF", (0.01, 1.5), 30.0),
                       ("DR-QF", (1.5, 0.01), 40.0), ("DR-QF", (1.5, 1.5), 60.0)]
    with pytest.raises(StepError, match="no D table of other"):
        timestep.corner_entries({("nokit_dff", "DR-QF"): table}, "other")


def test_the_report_keeps_the_step_of_its_last_study_only_where_every_crossing_passes():
    kit = type("Kit", (), {"name": "nokit"})()
    failing = ("4.9991p", "1.9993p", every_group([0.364, 0.1], [0.05]), (247, 247))
    passing = ("2.4996p", "1.9993p", every_group([0.09, -0.01], [0.05]), (247, 247))
    lines, kept = timestep.report_lines(kit, "`ocflop time-step`", [failing, passing])
    text = "\n".join(lines)
    assert kept == (True, True)
    assert "## Searches at 4.9991p, delay decks at 1.9993p" in text
    assert "The searches keep 4.9991p: no." in text and "The searches keep 2.4996p: yes." in text
    assert "| constraint corners | 2 | +0.364 |" in text
    assert timestep.report_lines(kit, "x", [failing])[1] == (False, True)
