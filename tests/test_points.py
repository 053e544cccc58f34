import math
from pathlib import Path

import pandas as pd
import pytest

from ocflop import cli, points, tables
from ocflop.kit import load_kit

ROOT = Path(__file__).resolve().parents[1]
LIST = ROOT / "tests" / "cases" / "ci_points.toml"
KITS = {"sky130": "sky130", "ihp": "ihp-sg13g2"}


def test_list_holds_every_entry_of_every_flop_and_the_kit_constraint_grid():
    listed = points.read_points(LIST)
    wanted = {(short, cell) for short, cells in cli.FLOPS.items() for cell in cells}
    assert set(listed) == wanted
    for (short, cell), selection in listed.items():
        rule = points.kit_rule(load_kit(KITS[short]), cell)
        assert points.on_grid(selection, rule) == rule


def test_ci_reads_the_list():
    script = (ROOT / ".ci" / "run").read_text()
    assert "tests/cases/ci_points.toml" in script
    assert script.count("--points tests/cases/ci_points.toml") == 2


GOOD = """
[[cell]]
kit = "sky130"
name = "nokit_dff"
clock_slews = [0.01, 0.5]
loads = [0.001]
whole_table = "setup_rising rise_constraint"
capacitance = ["CLK", "D"]
"""


def _read(tmp_path, text):
    path = tmp_path / "points.toml"
    path.write_text(text)
    return points.read_points(path)


def test_entries_of_a_selection(tmp_path):
    selection = _read(tmp_path, GOOD)[("sky130", "nokit_dff")]
    assert selection.delay_entries() == {(0.01, 0.001), (0.5, 0.001)}
    assert selection.whole_table == "setup_rising rise_constraint"


@pytest.mark.parametrize("change, said", [
    (("loads = [0.001]", "loads = []"), "loads must be a list of positive numbers"),
    (("loads = [0.001]", "loads = [-0.001]"), "loads must be a list of positive numbers"),
    (("loads = [0.001]", "loads = [0.0]"), "loads must be a list of positive numbers"),
    (("loads = [0.001]", 'loads = ["0.001"]'), "loads must be a list of positive numbers"),
    (("clock_slews = [0.01, 0.5]", "clock_slews = [0.5, 0.01]"), "must rise"),
    (("clock_slews = [0.01, 0.5]", "clock_slews = [0.01, 0.01]"), "must rise"),
    (('capacitance = ["CLK", "D"]', "capacitance = []"), "capacitance must list pin names"),
    (('capacitance = ["CLK", "D"]\n', ""), "keys"),
    (("loads = [0.001]", "loads = [0.001]\nextra = 1"), "keys"),
    (("[[cell]]", "[[cells]]"), "expected [[cell]] tables only"),
    (('whole_table = "setup_rising rise_constraint"\n', ""), "keys"),
    (('"setup_rising rise_constraint"', '"setup_rising"'), "whole_table must name a table"),
    (('"setup_rising rise_constraint"', '"setup_rising rise_constraint extra"'), "whole_table must name a table"),
    (('"setup_rising rise_constraint"', "1"), "whole_table must name a table"),
    (("kit = ", "kit = = "), "cannot read the point list"),
])
def test_garbled_lists_are_refused(tmp_path, change, said):
    with pytest.raises(points.PointsError, match=said.replace("[", r"\[").replace("]", r"\]")):
        _read(tmp_path, GOOD.replace(*change))


def test_a_cell_listed_twice_is_refused(tmp_path):
    with pytest.raises(points.PointsError, match="listed twice"):
        _read(tmp_path, GOOD + GOOD)


def test_a_missing_list_is_refused(tmp_path):
    with pytest.raises(points.PointsError, match="cannot read"):
        points.read_points(tmp_path / "none.toml")


def test_values_snap_to_the_grid_and_off_grid_values_fail():
    whole = "setup_rising rise_constraint"
    rule = points.Selection("sky130", "nokit_dff", [0.01, 0.0230506], [0.0005], whole, ["CLK"])
    close = points.Selection("sky130", "nokit_dff", [0.0230506 * (1 + 1e-12)], [0.0005], whole, ["CLK"])
    assert points.on_grid(close, rule).clock_slews == [0.0230506]
    off = points.Selection("sky130", "nokit_dff", [0.02305], [0.0005], whole, ["CLK"])
    with pytest.raises(points.PointsError, match="not a point of the grid"):
        points.on_grid(off, rule)


def test_a_whole_table_that_the_build_does_not_search_whole_fails():
    rule = points.Selection("sky130", "nokit_dff", [0.01], [0.0005], "setup_rising rise_constraint", ["CLK"])
    other = points.Selection("sky130", "nokit_dff", [0.01], [0.0005], "hold_rising rise_constraint", ["CLK"])
    with pytest.raises(points.PointsError, match="the build searches 'setup_rising rise_constraint' whole"):
        points.on_grid(other, rule)


def _frame(entries):
    rows = []
    for index_2, value, deck_hash in entries:
        rows.append(dict(corner="tt", cell="nokit_dff", pin="D", related_pin="CLK", timing_type="setup_rising",
                         timing_sense="", when="", quantity="rise_constraint", template="t",
                         index_1=0.01, index_2=index_2, value=value, crossing=value - 0.0002,
                         deck_hash=deck_hash))
    rows.append(dict(corner="tt", cell="nokit_dff", pin="CLK", related_pin="", timing_type="",
                     timing_sense="", when="", quantity="capacitance", template="", index_1=math.nan,
                     index_2=math.nan, value=0.002, crossing=math.nan, deck_hash="c" * 64))
    return pd.DataFrame(rows)[tables.COLUMNS]


def test_merge_keeps_fresh_rows_and_fills_the_rest_from_the_committed_data():
    committed = _frame([(0.01, 0.100, "a" * 64), (0.5, 0.200, "a" * 64)])
    fresh = _frame([(0.01, 0.1002, "b" * 64)])
    merged = tables.merge_missing(fresh, committed)
    setup = merged[merged["quantity"] == "rise_constraint"].sort_values("index_2")
    assert list(setup["value"]) == [0.1002, 0.200]
    assert list(setup["deck_hash"]) == ["b" * 64, "a" * 64]
    # the capacitance row has no index values and is fresh, so it is not taken twice
    assert (merged["quantity"] == "capacitance").sum() == 1


@pytest.mark.parametrize("name", KITS.values())
def test_rule_names_the_table_that_the_sample_decks_search_whole(name):
    from ocflop import char

    kit = load_kit(name)
    cell = cli.FLOPS[kit.short][0]
    rule = points.kit_rule(kit, cell)
    grids = char.constraint_grids(kit, cell)
    whole = [grid for grid in grids if f"{grid.timing_type} {grid.quantity}" == rule.whole_table]
    assert [grid.case_name for grid in whole] == [char.WHOLE_TABLE]
    assert char.sample_keys(whole[0]) == whole[0].kit_keys()
