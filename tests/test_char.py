import hashlib
import math
import types
from pathlib import Path

import pandas as pd
import pytest

from ocflop import char, cli, tables
from ocflop.kit import KitError, load_kit
from ocflop.measure import arcs
from ocflop.views import TableShape

ROLES = arcs.Roles("CLK", "D", "Q", None, "RESET_B", 0, None, None)
KIT_HASH = hashlib.sha256(b"kit points").hexdigest()
ADDED_HASH = hashlib.sha256(b"added points").hexdigest()

# IHP order: the constrained pin first; the kit's axes differ, and the frozen grid adds a point to each
VARIABLES = ["constrained_pin_transition", "related_pin_transition"]
KIT_DATA = [0.01, 0.5, 1.5]
KIT_CLOCK = [0.02, 0.3, 1.2, 2.0]
ADDED_DATA, ADDED_CLOCK = 0.255, 0.7


def setup_ps(related, constrained):
    # bilinear, so interpolation of the kit's points is exact, and no two corners are equal
    return 100.0 - 40.0 * related + 250.0 * constrained + 30.0 * related * constrained


def _grid():
    kit_shape = TableShape("CONSTRAINT_3x4", KIT_DATA, KIT_CLOCK)
    shape = TableShape("CONSTRAINT_4x5", sorted(KIT_DATA + [ADDED_DATA]), sorted(KIT_CLOCK + [ADDED_CLOCK]))
    return char.ConstraintGrid("DR-QR", "D setup_rising rise_constraint", VARIABLES, kit_shape, shape)


def _value(grid, key):
    return setup_ps(*grid.slews(key))


def _search_tables(grid, wanted=None):
    added = [key for key in grid.added_keys() if wanted is None or grid.slews(key) in wanted]
    return [("DR-QR", arcs.CASES["DR-QR"], grid, added)]


def _kit_found(grid):
    return {"DR-QR": {key: (_value(grid, key), KIT_HASH, _value(grid, key) - 0.2) for key in grid.kit_keys()}}


def _filled():
    grid = _grid()
    found = _kit_found(grid)
    entries = char.added_entries("nokit_dff", _search_tables(grid), found)
    found["DR-QR"].update({key: (_value(grid, key), ADDED_HASH, _value(grid, key) - 0.2)
                          for _, key, _ in entries})
    return grid, found, entries


def test_every_added_point_is_searched_with_its_interpolated_prediction():
    grid, _, entries = _filled()
    assert [key for _, key, _ in entries] == grid.added_keys()
    assert len(entries) == 4 * 5 - 3 * 4
    # D 0.255 lies halfway between the kit's D 0.01 and 0.5, so on the first CLK line the prediction
    # is the mean of those two entries
    prediction = dict((key, value) for _, key, value in entries)[(0.255, 0.02)]
    assert prediction == pytest.approx((setup_ps(0.02, 0.01) + setup_ps(0.02, 0.5)) / 2, abs=1e-9)
    for _, key, value in entries:
        assert value == pytest.approx(_value(grid, key), abs=1e-9)


def test_added_points_wait_for_every_kit_point_of_their_table():
    grid = _grid()
    found = _kit_found(grid)
    found["DR-QR"].pop((0.5, 1.2))
    with pytest.raises(KitError, match="needs every kit point"):
        char.added_entries("nokit_dff", _search_tables(grid), found)


def test_rows_name_each_slew_by_its_variable():
    grid, found, _ = _filled()
    frame = tables.validate(pd.DataFrame(
        char.constraint_rows("typ", "nokit_dff", ROLES, _search_tables(grid), found)))
    assert len(frame) == 4 * 5
    assert set(frame["template"]) == {"CONSTRAINT_4x5"}
    assert sorted(set(frame["index_1"])) == grid.shape.index_1
    assert sorted(set(frame["index_2"])) == grid.shape.index_2
    for row in frame.itertuples():
        by_name = dict(zip(VARIABLES, (row.index_1, row.index_2)))
        expected = setup_ps(by_name["related_pin_transition"], by_name["constrained_pin_transition"])
        assert row.value * 1000.0 == pytest.approx(expected, abs=1e-9)
        assert (row.pin, row.related_pin, row.timing_type, row.quantity) == (
            "D", "CLK", "setup_rising", "rise_constraint")
    added = frame[(frame["index_1"] == ADDED_DATA) | (frame["index_2"] == ADDED_CLOCK)]
    assert set(added["deck_hash"]) == {ADDED_HASH} and len(added) == 8


ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def sky130_written():
    kit = load_kit("sky130")
    frame = tables.read_csv(ROOT / "data" / "sky130" / "tt_025C_1v80.csv.gz")
    return frame, char.frozen_structure(kit, kit.nominal_corner, cli.FLOPS[kit.short])


def _refined_hold(frame):
    # hold, D rising: a table that the committed refinement keeps in the Liberty
    return (frame["timing_type"] == "hold_rising") & (frame["quantity"] == "rise_constraint")


def test_written_frame_on_the_frozen_grids_passes(sky130_written):
    frame, structure = sky130_written
    assert len(set(frame.loc[_refined_hold(frame), "index_1"])) > 3
    tables.validate(frame, structure)


def test_written_frame_without_an_added_slew_refused(sky130_written):
    # a whole CLK slew that the refinement added is gone, so every remaining grid is still full
    frame, structure = sky130_written
    hold = _refined_hold(frame)
    added = sorted(set(frame.loc[hold, "index_1"]) - {0.01, 0.5, 1.5})[0]
    with pytest.raises(tables.TableError, match="index set differs from the frozen structure"):
        tables.validate(frame[~(hold & (frame["index_1"] == added))], structure)


def test_written_frame_without_one_added_entry_refused(sky130_written):
    frame, structure = sky130_written
    hold = _refined_hold(frame)
    added = sorted(set(frame.loc[hold, "index_1"]) - {0.01, 0.5, 1.5})[0]
    one = frame[hold & (frame["index_1"] == added)].index[0]
    with pytest.raises(tables.TableError, match="missing entry"):
        tables.validate(frame.drop(index=one), structure)


def test_rows_of_a_selection_hold_only_its_entries():
    grid = _grid()
    wanted = {(0.02, 0.01), (2.0, 1.5)}
    found = {"DR-QR": {key: (_value(grid, key), KIT_HASH, _value(grid, key) - 0.2) for key in grid.kit_keys()
                       if grid.slews(key) in wanted}}
    rows = char.constraint_rows("typ", "nokit_dff", ROLES, _search_tables(grid, wanted), found)
    assert sorted((row["index_1"], row["index_2"]) for row in rows) == [(0.01, 0.02), (1.5, 2.0)]


def test_characterise_flop_writes_every_constraint_entry_of_the_frozen_grids(monkeypatch):
    # every run comes back at once, each search at 100 ps plus its two slews, so the whole path
    # from decks to rows runs without ngspice
    import types

    from ocflop import char as module
    from ocflop.measure import capacitance, delays, searches

    kit = load_kit("ihp-sg13g2")
    cell = "sg13g2_dfrbp_1"
    result = types.SimpleNamespace(lines=[], deck_hash="cafe", records=lambda kind: [])
    monkeypatch.setattr(module.jobs, "run_decks", lambda decks, *args, **kwargs: [result] * len(decks))
    monkeypatch.setattr(searches, "parse_searches", lambda result, plan: [
        searches.Found(100.0 + sum(planned.point.key), 99.8 + sum(planned.point.key), "", 250.0)
        for planned in plan])
    monkeypatch.setattr(delays, "parse_delay", lambda *args, **kwargs: [])
    monkeypatch.setattr(capacitance, "parse_states", lambda *args, **kwargs: [])
    predictions = {name: 100.0 for name in module.search_decks.TABLE_ORDER}
    outcome = module.characterise_flop(kit, cell, predictions=predictions)
    assert outcome.missing == []
    frame = outcome.frame
    for grid in module.constraint_grids(kit, cell):
        rows = frame[(frame["timing_type"] == grid.timing_type) & (frame["quantity"] == grid.quantity)]
        assert len(rows) == len(grid.keys())
        for row in rows.itertuples():
            assert row.value == pytest.approx((100.0 + row.index_1 + row.index_2) / 1000.0)


# the partition of the kit's points into the sample and the rest

IHP_CELL = "sg13g2_dfrbp_1"


def _ihp_grids():
    return char.constraint_grids(load_kit("ihp-sg13g2"), IHP_CELL)


def test_sample_decks_hold_the_whole_table_and_the_corners_of_the_others():
    kit = load_kit("ihp-sg13g2")
    grids = _ihp_grids()
    decks = char.sample_decks(kit, IHP_CELL, grids, {name: 100.0 for name in arcs.CASES})
    whole, corners = decks
    assert whole[0].name == f"search_{IHP_CELL}_kit_whole" and corners[0].name == f"search_{IHP_CELL}_kit_corners"
    assert {planned.case_name for planned in whole[1]} == {char.WHOLE_TABLE}
    assert sorted(planned.point.key for planned in whole[1]) == sorted(grids[0].kit_keys())
    # the three other tables, each at the four ends of its kit grid
    ends = [0.0186, 2.5074]
    for name in ("DR-QF", "DF-QF", "DF-QR"):
        keys = sorted(planned.point.key for planned in corners[1] if planned.case_name == name)
        assert keys == [(a, b) for a in ends for b in ends]
    assert len(corners[1]) == 12 and len(whole[1]) == 16


def _found(functions, grids, keys_of):
    return {grid.case_name: {key: (functions[grid.case_name](*key), "hash", math.nan)
                             for key in keys_of(grid)}
            for grid in grids}


def _bilinear(a, b, c, d):
    return lambda x, y: a + b * x + c * y + d * x * y


WINDOW, OFFSET, WINDOW_FALL = _bilinear(60.0, 8.0, -5.0, 2.0), _bilinear(-20.0, 3.0, 7.0, -1.0), \
    _bilinear(80.0, -6.0, 4.0, 1.5)


def _shapes():
    # the whole table bends; each other table is its partner's shape and a bilinear window or offset
    # (sign +1 sum, -1 difference), so a prediction through the partners is exact at every kit point
    def setup_rise(d, c):
        return 120.0 + 40.0 * d ** 0.5 - 15.0 * c * c + 3.0 * d * c

    def hold_rise(d, c):
        return WINDOW(d, c) - setup_rise(d, c)

    def setup_fall(d, c):
        return setup_rise(d, c) - OFFSET(d, c)

    def hold_fall(d, c):
        return WINDOW_FALL(d, c) - setup_fall(d, c)

    return {"DR-QR": setup_rise, "DR-QF": hold_rise, "DF-QF": setup_fall, "DF-QR": hold_fall}


def test_the_rest_of_the_kit_points_are_predicted_through_their_partners():
    grids = _ihp_grids()
    shapes = _shapes()
    found = _found(shapes, grids, char.sample_keys)
    entries = char.rest_entries(grids, found)
    # every kit point once, either in the sample or in the rest
    for grid in grids:
        rest = [key for name, key, _ in entries if name == grid.case_name]
        assert sorted(rest + char.sample_keys(grid)) == sorted(grid.kit_keys())
        assert len(rest) == (0 if grid.case_name == char.WHOLE_TABLE else 12)
    for name, key, prediction in entries:
        assert prediction == pytest.approx(shapes[name](*key), abs=1e-9)
    # the corners alone are off at the inner points, by the whole table's bend
    grid = grids[1]
    inner = (0.51636, 1.263)
    found.pop(char.WHOLE_TABLE)
    alone = char.sample_prediction(grids, found, grid.case_name, inner)
    assert abs(alone - shapes[grid.case_name](*inner)) > 1.0


def _instant_runs(monkeypatch, lost=None, failed_deck=None):
    """Runs that come back at once, each search at 100 ps plus its two slews, but for the search
    lost (case name, key), which has no value, and the deck named failed_deck, which fails. Returns
    the list that every call's decks are appended to."""
    from ocflop import spice
    from ocflop.measure import capacitance, delays, searches

    result = types.SimpleNamespace(lines=[], deck_hash="cafe", records=lambda kind: [])
    calls = []

    def run_decks(decks, *args, **kwargs):
        calls.append(list(decks))
        return [spice.SpiceError("ngspice exited with 1") if deck.name == failed_deck else result
                for deck in decks]

    def parse(result, plan):
        values = [None if (planned.case_name, planned.point.key) == lost else 100.0 + sum(planned.point.key)
                  for planned in plan]
        return [searches.Found(value, None if value is None else value - 0.2,
                               "no straddle" if value is None else "", 250.0) for value in values]

    monkeypatch.setattr(char.jobs, "run_decks", run_decks)
    monkeypatch.setattr(searches, "parse_searches", parse)
    monkeypatch.setattr(delays, "parse_delay", lambda *args, **kwargs: [])
    monkeypatch.setattr(capacitance, "parse_states", lambda *args, **kwargs: [])
    return calls


PREDICTIONS = {name: 100.0 for name in arcs.CASES}


def test_a_table_whose_sample_failed_is_not_searched_further(monkeypatch):
    calls = _instant_runs(monkeypatch, lost=("DF-QF", (2.5074, 2.5074)))
    searched = char.search_kit_points(load_kit("ihp-sg13g2"), IHP_CELL, _ihp_grids(), PREDICTIONS)
    assert searched.bad == {"DF-QF": "(2.5074, 2.5074): no straddle"}
    assert sorted(searched.found) == ["DF-QR", "DR-QF", "DR-QR"]
    assert all(len(values) == 16 for values in searched.found.values())
    # the second stage holds no deck of the failed table
    assert calls[1] and not any("DF-QF" in deck.name for deck in calls[1])


def test_ci_runs_the_sample_decks_of_a_whole_build_as_they_are(monkeypatch):
    # deck text and so deck hash: the fresh rows of the CI list must carry the committed rows' hashes
    from ocflop import points

    kit = load_kit("ihp-sg13g2")
    calls = _instant_runs(monkeypatch)
    char.characterise_flop(kit, IHP_CELL, predictions=PREDICTIONS)
    whole_build = list(calls)
    calls.clear()
    listed = points.read_points(ROOT / "tests" / "cases" / "ci_points.toml")[("ihp", IHP_CELL)]
    selection = points.on_grid(listed, points.kit_rule(kit, IHP_CELL))
    outcome = char.characterise_flop(kit, IHP_CELL, predictions=PREDICTIONS, selection=selection)
    # one call: the sample decks, the longest first, then the delay and capacitance decks
    assert len(calls) == 1 and len(whole_build) == 3
    searches_of = [deck for deck in calls[0] if deck.name.startswith("search_")]
    assert [deck.name for deck in searches_of] == [f"search_{IHP_CELL}_kit_whole",
                                                   f"search_{IHP_CELL}_kit_corners"]
    assert [deck.text for deck in calls[0]] == [deck.text for deck in whole_build[0]]
    frame = outcome.frame
    constraint = frame[frame["timing_type"].isin(["setup_rising", "hold_rising"])]
    assert len(constraint) == 16 + 3 * 4


def test_a_failed_sample_deck_leaves_out_every_table_it_holds(monkeypatch):
    calls = _instant_runs(monkeypatch, failed_deck=f"search_{IHP_CELL}_kit_corners")
    searched = char.search_kit_points(load_kit("ihp-sg13g2"), IHP_CELL, _ihp_grids(), PREDICTIONS)
    assert searched.bad == {name: "ngspice exited with 1" for name in ("DR-QF", "DF-QF", "DF-QR")}
    assert list(searched.found) == [char.WHOLE_TABLE] and len(searched.found[char.WHOLE_TABLE]) == 16
    # the whole table has no rest, so nothing runs after the sample
    assert len(calls) == 1


def _delay_stub(monkeypatch):
    """Instant runs whose delay decks give every load of their slew, 300 ps and up."""
    from ocflop.measure import delays

    calls = _instant_runs(monkeypatch)
    made = delays.delay_deck

    def delay_deck(kit, cell, corner, clock_slews, loads_pf, data_slew, **kwargs):
        deck = made(kit, cell, corner, clock_slews, loads_pf, data_slew, **kwargs)
        deck.points = [(slew, load) for slew in clock_slews for load in loads_pf]
        return deck

    def run_decks(decks, *args, **kwargs):
        calls.append(list(decks))
        return [types.SimpleNamespace(lines=[], deck_hash="cafe", points=getattr(deck, "points", []),
                                      records=lambda kind, deck=deck: [None] * len(getattr(deck, "points", [])))
                for deck in decks]

    def parse_delay(result, derate, count, sequential=True):
        return [dict(slew=slew, load=load, cell_rise=0.3 + load, cell_fall=0.32 + load,
                     rise_transition=0.05 + load, fall_transition=0.04 + load) for slew, load in result.points]

    monkeypatch.setattr(delays, "delay_deck", delay_deck)
    monkeypatch.setattr(char.jobs, "run_decks", run_decks)
    monkeypatch.setattr(delays, "parse_delay", parse_delay)
    return calls


def _clock_to_q(frame):
    return frame[frame["timing_type"] == "rising_edge"]


def test_clock_to_q_rows_lie_on_the_frozen_delay_grid(monkeypatch):
    kit = load_kit("ihp-sg13g2")
    _delay_stub(monkeypatch)
    frame = char.characterise_flop(kit, IHP_CELL, predictions=PREDICTIONS).frame
    rows = _clock_to_q(frame)
    grid = kit.delay_grids[0]
    assert sorted(set(rows["index_1"])) == grid.axes["input_net_transition"]
    assert sorted(set(rows["index_2"])) == grid.axes["total_output_net_capacitance"]
    assert len(rows) == 4 * 9 * 9
    assert set(rows["template"]) == {"TIMING_DELAY_9x9ds1"}


def test_a_delay_grid_left_out_drops_its_whole_arc(monkeypatch, tmp_path):
    path = tmp_path / "ihp-sg13g2.toml"
    text = (ROOT / "ocflop" / "kits" / "ihp-sg13g2.toml").read_text()
    marker = 'timing_type = "rising_edge"\n'
    assert text.count(marker) == 1
    path.write_text(text.replace(marker, marker + 'left_out = "rise_transition missed with 13 x 13 points"\n'))
    kit = load_kit(path)
    _delay_stub(monkeypatch)
    outcome = char.characterise_flop(kit, IHP_CELL, predictions=PREDICTIONS)
    assert _clock_to_q(outcome.frame).empty
    assert not outcome.missing
    constraint = outcome.frame[outcome.frame["timing_type"].isin(["setup_rising", "hold_rising"])]
    assert len(constraint) > 0
