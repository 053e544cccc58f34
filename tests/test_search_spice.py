import pytest
from test_flop_spice import CELL, corner, kit  # noqa: F401  (module fixtures of the IHP flop)

from ocflop import jobs, spice
from ocflop.measure import bisect, searches

pytestmark = pytest.mark.spice


def _bench_point(kit, prediction, slowest=False):
    """Both slews at the first (or last) constraint index, and the least load."""
    cs = kit.cell(CELL)
    setup = next(arc for arc in cs.timing if arc.timing_type == "setup_rising")
    delay = next(arc for arc in cs.timing if arc.timing_type == "rising_edge" and arc.pin == "Q")
    slew = setup.tables["rise_constraint"].index_1[-1 if slowest else 0]
    return searches.SearchPoint(slew, slew, prediction), delay.tables["cell_rise"].index_2[0]


def _search(result):
    steps = [bisect.Step(fields["t"] * 1e12, fields["ok"] == 1) for fields in result.records("STEP")]
    final = result.records("RESULT")[0]
    return steps, final


def test_boundary_beyond_the_widening_reach_fails_by_count(kit, corner, tmp_path):
    # DR-QR passes from about 120 ps on. From a prediction of 3000 ps the sixth widening of a
    # ±8 ps bracket reaches down to 3000 - 8 - (32 + 64 + ... + 1024) = 976 ps, where D still
    # comes early enough, so the seventh is one too many.
    point, load = _bench_point(kit, 3000.0)
    deck, plan = searches.search_deck(kit, CELL, corner, [searches.SearchTable("DR-QR", [point])], load)
    assert plan[0].half_width == bisect.HALF_WIDTH_PS
    result = spice.run(deck, tmp_path)
    values, reasons, _ = searches.parse_search(result, plan)

    assert values == [None]
    assert reasons == ["no straddle after the widening limit"]
    steps, final = _search(result)
    assert (final["status"], final["widen"], final["halve"]) == (2, bisect.MAX_WIDEN + 1, 0)
    assert all(step.ok for step in steps)
    assert min(step.t for step in steps) == pytest.approx(976.0, abs=0.01)


def test_pass_side_low_finds_the_same_boundary(kit, corner, tmp_path):
    # DR-QF hold searched on its own axis (D after CLK, pass side high) and on tDC (D before
    # CLK, pass side low). Each result lies within the resolution of the boundary on its own
    # pass side, so the two agree within one resolution once the sign is turned.
    after, load = _bench_point(kit, -40.0)
    before, _ = _bench_point(kit, 40.0)
    (high_deck, high_plan), (low_deck, low_plan) = (
        searches.search_deck(kit, CELL, corner, [searches.SearchTable("DR-QF", [point], direction)], load)
        for point, direction in ((after, None), (before, "before")))
    assert "let const.s_fe = const.s_fe - (-1) * const.s_width" in low_deck.text
    high, low = jobs.run_decks([high_deck, low_deck], tmp_path, jobs=2, cache=False, label="pass sides")

    assert [high_plan[0].pass_side, low_plan[0].pass_side] == ["high", "low"]
    hold, reasons, _ = searches.parse_search(high, high_plan)
    assert hold[0] is not None, reasons[0]
    tdc, reasons, _ = searches.parse_search(low, low_plan)
    assert tdc[0] is not None, reasons[0]
    assert abs(hold[0] + tdc[0]) <= bisect.RESOLUTION_PS + 0.01

    # on the low side every pass lies below every fail
    steps, final = _search(low)
    assert final["status"] == 1
    assert max(step.t for step in steps if step.ok) < min(step.t for step in steps if not step.ok)
    with pytest.raises(bisect.SearchError):
        bisect.check(bisect.Search(steps, 1, final["pass"] * 1e12, final["fail"] * 1e12,
                                   int(final["widen"]), int(final["halve"]), "high"))


def test_two_predictions_end_on_the_same_lattice_value(kit, tmp_path):
    # the same IHP setup entry searched in a deck of added points and in a deck of its own,
    # from predictions 7.3 ps apart, ends on the same 0.5 ps bracket
    from ocflop import char, refine

    key = (1.263, 0.51636)
    first = refine.search_entries(kit, CELL, [("DR-QR", key, 150.0)], tmp_path / "a", 2)
    second = char.fine_searches(kit, CELL, [("DR-QR", key, 157.3)], tmp_path / "b", 2,
                                resolution_ps=bisect.RESOLUTION_PS)
    assert first == second
    assert first[0] / bisect.RESOLUTION_PS == round(first[0] / bisect.RESOLUTION_PS)


def test_crossing_agrees_with_a_search_to_a_thirty_second_of_the_resolution(kit, corner, tmp_path):
    # The crossing of a 0.5 ps bracket is checked against a second search of the same point that
    # bisects on to 1/64 ps, where the boundary and its own crossing lie within that width. A
    # crossing taken from the wrong end, or at the wrong share of the bracket, lands up to 0.5 ps off.
    point, load = _bench_point(kit, 120.0)
    table = [searches.SearchTable("DR-QR", [point])]
    built = [searches.search_deck(kit, CELL, corner, table, load, resolution_ps=resolution, name=f"crossing_{n}")
             for n, resolution in enumerate((bisect.RESOLUTION_PS, bisect.RESOLUTION_PS / 32))]
    coarse, fine = (searches.parse_searches(result, plan)[0] for result, (_, plan) in zip(
        jobs.run_decks([deck for deck, _ in built], tmp_path, jobs=2, cache=False, label="crossing"), built))

    assert coarse.reason == "" and fine.reason == ""
    assert abs(fine.crossing - fine.value) <= bisect.RESOLUTION_PS / 32 + 1e-6
    assert abs(coarse.crossing - fine.crossing) <= 0.05
    assert abs(coarse.value - coarse.crossing) <= bisect.RESOLUTION_PS
