import math

import pandas as pd
import pytest

from ocflop import char, judge
from ocflop.judge import JudgeError, Predictor
from ocflop.kit import load_kit

CELL = "sg13g2_dfrbp_1"


def test_an_earlier_value_brackets_its_own_point_and_interpolation_every_other():
    # corners all differ, so an axis swapped or the last interval read wrongly shows
    values = {(0.0, 0.0): 10.0, (0.0, 1.0): 20.0, (2.0, 0.0): 30.0, (2.0, 1.0): 60.0}
    predict = Predictor([0.0, 2.0], [0.0, 1.0], values, {(0.5, 0.25): -7.0})
    assert predict((0.5, 0.25)) == -7.0
    assert predict((0.5 * (1 + 5e-7), 0.25)) == -7.0
    # off the grid in both axes and in the last interval of each
    assert predict((1.5, 0.75)) == pytest.approx(
        10 * 0.25 * 0.25 + 20 * 0.25 * 0.75 + 30 * 0.75 * 0.25 + 60 * 0.75 * 0.75)
    assert predict((0.5 * (1 + 2e-6), 0.25)) == pytest.approx(
        10 * 0.75 * 0.75 + 20 * 0.75 * 0.25 + 30 * 0.25 * 0.75 + 60 * 0.25 * 0.25)


def _data(kit, drop=None):
    rows = []
    for grid in char.constraint_grids(kit, CELL):
        for key in grid.keys():
            if (grid.case_name, key) == drop:
                continue
            rows.append(dict(corner="typ", cell=CELL, pin="D", related_pin="CLK", timing_type=grid.timing_type,
                             timing_sense="", when="", quantity=grid.quantity, template=grid.shape.template,
                             index_1=key[0], index_2=key[1], value=0.1, crossing=0.1, deck_hash="a" * 64))
    return pd.DataFrame(rows)


def test_every_frozen_entry_must_be_in_the_data():
    kit = load_kit("ihp-sg13g2")
    grid = char.constraint_grids(kit, CELL)[1]
    frame = _data(kit)
    assert len(judge.grid_values(frame, CELL, grid)) == len(grid.keys())
    lost = grid.keys()[5]
    with pytest.raises(JudgeError, match=rf"none at \({lost[0]}, {lost[1]}\)"):
        judge.grid_values(_data(kit, (grid.case_name, lost)), CELL, grid)


def test_a_table_to_scan_must_be_a_frozen_d_table():
    kit = load_kit("ihp-sg13g2")
    with pytest.raises(JudgeError, match=r"no frozen D table \['DR-QX'\] to scan"):
        judge.judge_flop(kit, CELL, _data(kit), scan=("DR-QX",))


def test_values_come_from_the_data_in_ps():
    kit = load_kit("ihp-sg13g2")
    grid = char.constraint_grids(kit, CELL)[0]
    values = judge.grid_values(_data(kit), CELL, grid)
    assert all(math.isclose(value, 100.0) for value in values.values())
