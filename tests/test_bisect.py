import dataclasses
import math

import pytest

from ocflop import spice
from ocflop.measure import bisect, searches
from ocflop.measure.bisect import HALF_WIDTH_PS, MAX_WIDEN, RESOLUTION_PS, Search, SearchError, Step


def step_at(boundary, pass_side):
    if pass_side == "high":
        return lambda t: t >= boundary
    return lambda t: t <= boundary


def reach(doublings):
    """Furthest distance from the prediction that the search simulates after this many doublings."""
    width = 2 * HALF_WIDTH_PS
    edge = HALF_WIDTH_PS
    for _ in range(doublings):
        width *= 2
        edge += width
    return edge


def log_of(*pairs):
    return [Step(t, ok) for t, ok in pairs]


# a clean search, pass side high, prediction 100 ps, boundary near 103.2 ps
CLEAN = log_of((108.0, True), (92.0, False), (100.0, False), (104.0, True), (102.0, False),
               (103.0, False), (103.5, True))


def clean_search(**changes):
    search = Search(list(CLEAN), 1, 103.5, 103.0, widen=0, halve=5, pass_side="high")
    return dataclasses.replace(search, **changes)


# search against a step function

@pytest.mark.parametrize("pass_side", ["high", "low"])
@pytest.mark.parametrize("offset", [-7.3, 4.1, -37.9, 61.2])
def test_result_is_the_passing_end_next_to_the_boundary(pass_side, offset):
    boundary = 250.17
    evaluate = step_at(boundary, pass_side)
    search = bisect.bisect(evaluate, boundary + offset, pass_side)

    assert search.status == 1
    value = bisect.check(search)
    assert value == search.pass_end
    assert evaluate(value)
    if pass_side == "high":
        assert boundary <= value <= boundary + RESOLUTION_PS
    else:
        assert boundary - RESOLUTION_PS <= value <= boundary


@pytest.mark.parametrize("pass_side", ["high", "low"])
@pytest.mark.parametrize("direction", [1.0, -1.0])
def test_boundary_at_six_doublings_is_found(pass_side, direction):
    prediction = 40.0
    assert reach(MAX_WIDEN) - 1.0 > reach(MAX_WIDEN - 1)
    boundary = prediction + direction * (reach(MAX_WIDEN) - 1.0)
    search = bisect.bisect(step_at(boundary, pass_side), prediction, pass_side)

    assert search.status == 1
    assert search.widen == MAX_WIDEN
    assert abs(bisect.check(search) - boundary) <= RESOLUTION_PS


@pytest.mark.parametrize("pass_side", ["high", "low"])
@pytest.mark.parametrize("direction", [1.0, -1.0])
def test_boundary_needing_seven_doublings_fails(pass_side, direction):
    prediction = 40.0
    boundary = prediction + direction * (reach(MAX_WIDEN) + 1.0)
    search = bisect.bisect(step_at(boundary, pass_side), prediction, pass_side)

    assert search.status == 2
    assert search.widen == MAX_WIDEN + 1
    with pytest.raises(SearchError, match="no straddle after the widening limit"):
        bisect.check(search)


def test_unknown_pass_side_refused():
    with pytest.raises(SearchError, match="pass side"):
        bisect.bisect(step_at(0.0, "high"), 0.0, "sideways")
    with pytest.raises(SearchError, match="pass side"):
        bisect.check(clean_search(pass_side="sideways"))


# halving count and resolution

@pytest.mark.parametrize("width", [0.51, 1.0, 20.0, 40.0, 1280.0, 2 * HALF_WIDTH_PS])
def test_halving_limit_formula(width):
    assert bisect.halving_limit(width) == math.ceil(math.log2(width / 0.5)) + 1


def test_halving_limit_is_zero_inside_the_resolution():
    assert bisect.halving_limit(0.5) == 0
    assert bisect.halving_limit(0.3) == 0


def test_bracket_of_exactly_the_resolution_stops_and_one_just_wider_halves_again():
    # half widths 8 and 8.8 ps halve down to 0.5 and 0.55 ps after five halvings
    evaluate = step_at(3.3, "high")
    exact = bisect.bisect(evaluate, 0.0, half_width=8.0)
    assert (exact.status, exact.halve) == (1, 5)
    assert exact.pass_end - exact.fail_end == pytest.approx(0.5)

    wider = bisect.bisect(evaluate, 0.0, half_width=8.8)
    assert (wider.status, wider.halve) == (1, 6)
    assert wider.pass_end - wider.fail_end == pytest.approx(0.275)


def test_widened_search_recounts_its_halvings_from_the_wider_bracket():
    # both ends fail first, so the bracket straddles only after one doubling
    search = bisect.bisect(step_at(131.2, "high"), 100.0, "high")
    assert search.widen == 1
    assert search.halve == bisect.halving_limit(4 * HALF_WIDTH_PS) - 1
    assert bisect.check(search) == search.pass_end


# The deck bisects in seconds and Python in ps. Brackets of 0.5 ps times a power of two
# land exactly on the resolution, where the seconds can round either way; 41.9 - 0.3 ps
# is a case that takes one more halving in seconds without the slack.
@pytest.mark.parametrize("half_width", [2.0, 4.0, 16.0])
@pytest.mark.parametrize("pass_side", ["high", "low"])
@pytest.mark.parametrize("prediction, offset", [(41.9, -0.3), (123.4567, 0.77), (87.31, -1.1)])
def test_power_of_two_bracket_ends_on_the_same_step_in_seconds(half_width, pass_side, prediction, offset):
    boundary = prediction + offset
    in_ps = bisect.bisect(step_at(boundary, pass_side), prediction, pass_side, half_width)
    in_seconds = bisect.bisect(step_at(boundary * 1e-12, pass_side), prediction * 1e-12, pass_side,
                               half_width * 1e-12, RESOLUTION_PS * 1e-12)

    halvings = round(math.log2(2 * half_width / RESOLUTION_PS))
    assert (in_ps.status, in_ps.halve, len(in_ps.steps)) == (1, halvings, halvings + 2)
    assert (in_seconds.status, in_seconds.halve, len(in_seconds.steps)) == (1, halvings, halvings + 2)
    assert in_seconds.pass_end * 1e12 == pytest.approx(in_ps.pass_end)
    assert bisect.check(in_ps, half_width=half_width) == in_ps.pass_end


@pytest.mark.parametrize("half_width", [4.0 * (1 + 1e-5), 4.0 * (1 - 1e-5)])
def test_bracket_just_off_a_power_of_two_keeps_its_own_count(half_width):
    # a shade wider halves once more, a shade narrower stops inside the resolution
    search = bisect.bisect(step_at(41.6, "high"), 41.9, "high", half_width)
    assert search.status == 1
    assert search.halve == (5 if half_width > 4.0 else 4)
    assert bisect.check(search, half_width=half_width) == search.pass_end


# the RESULT line against its step log

def test_clean_log_accepted():
    assert bisect.check(clean_search()) == 103.5


@pytest.mark.parametrize("counts, said", [
    (dict(halve=6), "halve 6 in RESULT, 5 in the log"),
    (dict(halve=4), "halve 4 in RESULT, 5 in the log"),
    (dict(widen=1), "widen 1 in RESULT, 0 in the log"),
    (dict(status=4), "status 4 in RESULT, 1 in the log"),
    (dict(status=0), "status 0 in RESULT, 1 in the log"),
])
def test_result_counts_that_differ_from_the_log_refused(counts, said):
    with pytest.raises(SearchError, match=said):
        bisect.check(clean_search(**counts))


def test_result_of_a_deck_that_widens_past_its_limit_refused():
    # A deck that never counts its widenings, or stops three later than the rules, still
    # converges and says status 1 with widen 0. The rules stop the same log at seven.
    prediction = 40.0
    boundary = prediction - (reach(MAX_WIDEN) + 1.0)
    loose = bisect.bisect(step_at(boundary, "high"), prediction, "high", max_widen=MAX_WIDEN + 3)
    assert loose.status == 1 and loose.widen == MAX_WIDEN + 1

    claimed = dataclasses.replace(loose, widen=0)
    with pytest.raises(SearchError, match="goes on for .* steps after the search rules stop"):
        bisect.check(claimed)
    with pytest.raises(SearchError, match="goes on for"):
        bisect.check(loose)


def test_log_that_stops_early_refused():
    with pytest.raises(SearchError, match="step log ends where the search rules take a step"):
        bisect.check(clean_search(steps=list(CLEAN[:-1])))


@pytest.mark.parametrize("shift, accepted", [(0.002, True), (0.004, False), (-0.004, False)])
def test_step_just_past_the_echo_precision_refused(shift, accepted):
    # at 103 ps the six-digit echo is good to about 0.003 ps
    steps = list(CLEAN)
    steps[4] = Step(steps[4].t + shift, steps[4].ok)
    search = clean_search(steps=steps)
    if accepted:
        assert bisect.check(search) == 103.5
    else:
        with pytest.raises(SearchError, match="where the search rules put it"):
            bisect.check(search)


@pytest.mark.parametrize("first, second", [(3, 4), (4, 3)])
def test_interleaved_outcomes_refused(first, second):
    # swap the outcomes at 104 ps (pass) and 102 ps (fail), in either log order
    steps = list(CLEAN)
    steps[3], steps[4] = Step(104.0, False), Step(102.0, True)
    steps[first], steps[second] = steps[second], steps[first]
    with pytest.raises(SearchError, match="where the search rules put it"):
        bisect.check(clean_search(steps=steps))


def test_log_read_in_the_wrong_orientation_refused():
    with pytest.raises(SearchError, match="not the prediction ± 8 ps on the low pass side"):
        bisect.check(clean_search(pass_side="low"))


def test_one_sided_log_refused():
    steps = [step for step in CLEAN if step.ok]
    with pytest.raises(SearchError, match="not the prediction"):
        bisect.check(clean_search(steps=steps))


@pytest.mark.parametrize("ends", [dict(pass_end=103.3), dict(fail_end=103.2),
                                  dict(pass_end=103.0, fail_end=103.5)])
def test_final_ends_must_be_the_logs(ends):
    with pytest.raises(SearchError, match="RESULT bracket .* is not the log's"):
        bisect.check(clean_search(**ends))


def test_unconverged_searches_give_their_reason():
    beyond = bisect.bisect(step_at(40.0 + reach(MAX_WIDEN) + 1.0, "high"), 40.0, "high")
    with pytest.raises(SearchError, match="no straddle after the widening limit"):
        bisect.check(beyond)

    # the pass end fails and the fail end passes
    reversed_ = bisect.bisect(step_at(100.0, "low"), 100.0, "high")
    assert reversed_.status == 3
    with pytest.raises(SearchError, match=r"outcomes out of order \(fail on the pass side\)"):
        bisect.check(reversed_)


def test_empty_log_refused():
    with pytest.raises(SearchError, match="empty step log"):
        bisect.check(clean_search(steps=[]))


# parse_search on deck output

# Figures as ngspice echoes them (six digits). Search 0 converges, search 1 ends with
# status 3 and search 2 claims status 1 over a log with a flipped outcome. Each runs at
# its own CLK slew, so each has its own reference.
SEARCH_LOG = """\
REF clock=0 rise=2.41250E-10 fall=2.28000E-10 stop=5.06200E-09
STEP point=0 t=1.08000E-10 ok=1 tcq=2.50000E-10 qend=1.79 stop=5.30201E-09
STEP point=0 t=9.20000E-11 ok=0 tcq=-1 qend=0.012 stop=5.28201E-09
STEP point=0 t=1.00000E-10 ok=0 tcq=-1 qend=0.012 stop=5.29201E-09
STEP point=0 t=1.04000E-10 ok=1 tcq=2.60000E-10 qend=1.79 stop=5.29701E-09
STEP point=0 t=1.02000E-10 ok=0 tcq=2.70100E-10 qend=1.79 stop=5.29451E-09
STEP point=0 t=1.03000E-10 ok=0 tcq=2.68000E-10 qend=1.78 stop=5.29514E-09
STEP point=0 t=1.03500E-10 ok=1 tcq=2.65000E-10 qend=1.79 stop=5.29545E-09
RESULT point=0 status=1 pass=1.03500E-10 fail=1.03000E-10 widen=0 halve=5
REF clock=1 rise=2.41300E-10 fall=2.28100E-10 stop=5.06300E-09
STEP point=1 t=1.08000E-10 ok=0 tcq=-1 qend=0.011 stop=5.30545E-09
STEP point=1 t=9.20000E-11 ok=1 tcq=2.55000E-10 qend=1.79 stop=5.28545E-09
RESULT point=1 status=3 pass=1.08000E-10 fail=9.20000E-11 widen=0 halve=0
REF clock=2 rise=2.41200E-10 fall=2.28200E-10 stop=5.06400E-09
STEP point=2 t=1.18000E-10 ok=1 tcq=2.50000E-10 qend=1.79 stop=5.31201E-09
STEP point=2 t=1.02000E-10 ok=0 tcq=-1 qend=0.012 stop=5.29201E-09
STEP point=2 t=1.10000E-10 ok=1 tcq=2.58000E-10 qend=1.79 stop=5.30201E-09
STEP point=2 t=1.06000E-10 ok=1 tcq=2.61000E-10 qend=1.79 stop=5.29701E-09
STEP point=2 t=1.08000E-10 ok=0 tcq=2.70000E-10 qend=1.79 stop=5.29951E-09
STEP point=2 t=1.09000E-10 ok=1 tcq=2.64000E-10 qend=1.79 stop=5.29889E-09
STEP point=2 t=1.08500E-10 ok=0 tcq=2.66000E-10 qend=1.79 stop=5.29857E-09
RESULT point=2 status=1 pass=1.09000E-10 fail=1.08500E-10 widen=0 halve=5
OCFLOP_DONE
"""


def search_result(text):
    return spice.Result("0" * 64, spice.parse_log(text))


def plan_of(count, direction=None):
    """Single DR-QR points, each at a CLK slew of its own, with the given ±8 ps bracket."""
    points = [searches.SearchPoint(0.01 * (index + 1), 0.01, 100.0) for index in range(count)]
    return searches.search_plan([searches.SearchTable("DR-QR", points, direction)])


def test_parse_search_values_and_reasons():
    plan = plan_of(3)
    assert [(planned.kind, planned.clock, planned.edge) for planned in plan] == [
        ("given", 0, "rise"), ("given", 1, "rise"), ("given", 2, "rise")]
    values, reasons, references = searches.parse_search(search_result(SEARCH_LOG), plan)

    assert values[0] == pytest.approx(103.5)
    assert reasons[0] == ""
    assert values[1] is None
    assert "outcomes out of order" in reasons[1]
    assert values[2] is None
    assert "where the search rules put it" in reasons[2]
    assert references == pytest.approx([241.25, 241.3, 241.2])


def test_parse_search_uses_the_pass_side():
    plan = plan_of(1, direction="after")
    assert plan[0].pass_side == "low"
    values, reasons, _ = searches.parse_search(search_result(SEARCH_LOG), plan)
    assert values == [None]
    assert "on the low pass side" in reasons[0]


@pytest.mark.parametrize("kind", ["first", "one", "plane"])
def test_parse_search_takes_the_half_width_from_the_plan(kind):
    # the log is a ±8 ps search; read as any other bracket it must fail
    plan = [dataclasses.replace(planned, kind=kind) for planned in plan_of(1)]
    values, reasons, _ = searches.parse_search(search_result(SEARCH_LOG), plan)
    assert values == [None]
    assert f"not the prediction ± {searches.HALF_WIDTHS_PS[kind]:g} ps" in reasons[0]
    assert searches.parse_search(search_result(SEARCH_LOG), plan_of(1))[0] == [pytest.approx(103.5)]


def test_parse_search_point_without_steps_refused():
    text = ("REF clock=0 rise=2.41250E-10 fall=2.28000E-10 stop=5.06200E-09\n"
            "RESULT point=0 status=1 pass=1.03438E-10 fail=1.03125E-10 widen=0 halve=6\nOCFLOP_DONE\n")
    values, reasons, _ = searches.parse_search(search_result(text), plan_of(1))
    assert values == [None]
    assert reasons == ["empty step log"]


def test_parse_search_missing_result_raises():
    text = SEARCH_LOG.replace(
        "RESULT point=2 status=1 pass=1.09000E-10 fail=1.08500E-10 widen=0 halve=5\n", "")
    with pytest.raises(spice.SpiceError, match="search 2 has no RESULT line"):
        searches.parse_search(search_result(text), plan_of(3))


def test_parse_search_missing_reference_of_the_clock_raises():
    text = SEARCH_LOG.replace("REF clock=2 rise=2.41200E-10 fall=2.28200E-10 stop=5.06400E-09\n", "")
    assert searches.parse_search(search_result(text), plan_of(2))[0][0] == pytest.approx(103.5)
    with pytest.raises(spice.SpiceError, match="search 2 has no reference run 2"):
        searches.parse_search(search_result(text), plan_of(3))


@pytest.mark.parametrize("old, new, said", [
    ("STEP point=0 t=9.20000E-11 ok=0 ", "STEP point=0 t=9.20000E-11 ", "STEP line without ok"),
    (" qend=0.012 stop=5.28201E-09", " qend=0.012", "STEP line without stop"),
    ("REF clock=1 rise=2.41300E-10 ", "REF clock=1 ", "REF line without rise"),
])
def test_parse_search_line_without_a_field_raises(old, new, said):
    text = SEARCH_LOG.replace(old, new, 1)
    assert text != SEARCH_LOG
    with pytest.raises(spice.SpiceError, match=said):
        searches.parse_search(search_result(text), plan_of(3))


def test_transients_count_every_step_and_every_reference_run():
    # SEARCH_LOG holds 7 + 2 + 7 steps and 3 reference runs
    result = search_result(SEARCH_LOG)
    assert searches.transients([result]) == 19
    assert searches.transients([result, result]) == 38
    assert searches.transients([]) == 0
    steps_only = "".join(line for line in SEARCH_LOG.splitlines(True) if not line.startswith("REF"))
    assert searches.transients([search_result(steps_only)]) == 16


def test_parse_search_garbled_reference_raises():
    with pytest.raises(spice.SpiceError, match="unparsed value in REF line"):
        search_result(SEARCH_LOG.replace("fall=2.28000E-10", "fall=$&s_ref_fall_0"))


# brackets on the resolution's lattice

def test_snap_moves_a_prediction_onto_the_lattice():
    assert bisect.snap(103.24) == 103.0 and bisect.snap(103.26) == 103.5
    assert bisect.snap(-41.74) == -41.5 and bisect.snap(-41.76) == -42.0


@pytest.mark.parametrize("pass_side", ["high", "low"])
@pytest.mark.parametrize("kind", sorted(searches.HALF_WIDTHS_PS))
def test_snapped_searches_end_on_the_same_bracket_whatever_the_prediction(pass_side, kind):
    # every half width is a power of two times the resolution, so from any snapped prediction
    # the search ends on the lattice cell that holds the boundary, widened or not; line scans
    # run at their own finer resolution
    from ocflop import placement

    half_width = searches.HALF_WIDTHS_PS[kind]
    resolution = placement.SCAN_RESOLUTION_PS if kind == "scan" else RESOLUTION_PS
    for boundary in (103.21, -57.93, 250.02):
        ends = set()
        for prediction in (boundary - 37.3, boundary - 3.1, boundary + 0.2, boundary + 6.9, boundary + 61.0):
            search = bisect.bisect(step_at(boundary, pass_side), bisect.snap(prediction, resolution), pass_side,
                                   half_width, resolution)
            assert search.status == 1
            ends.add((round(search.pass_end, 9), round(search.fail_end, 9)))
        assert len(ends) == 1
        (pass_end, fail_end), = ends
        assert abs(pass_end - fail_end) == pytest.approx(resolution)
        assert pass_end / resolution == pytest.approx(round(pass_end / resolution))


def test_prediction_off_the_lattice_ends_elsewhere():
    # the same search from an unsnapped prediction lands on another bracket
    boundary = 103.21
    snapped = bisect.bisect(step_at(boundary, "high"), bisect.snap(100.3), "high")
    loose = bisect.bisect(step_at(boundary, "high"), 100.3, "high")
    assert snapped.pass_end == 103.5 and loose.pass_end != snapped.pass_end


def test_deck_brackets_start_from_the_snapped_prediction():
    points = [searches.SearchPoint(0.01, 0.01, 100.3)]
    plan = searches.search_plan([searches.SearchTable("DR-QR", points)])
    assert searches._centre(plan[0], plan, [searches.SearchTable("DR-QR", points)], {}) == "1.005000e-10"


# tcQ crossing inside the final bracket

def bracket(pass_side, passed=(103.5, 265.0), failed=(103.0, 268.0), first="pass"):
    steps = [Step(passed[0], True, passed[1]), Step(failed[0], False, failed[1])]
    if first == "fail":
        steps.reverse()
    return Search(steps, 1, passed[0], failed[0], 0, 5, pass_side)


@pytest.mark.parametrize("first", ["pass", "fail"])
def test_crossing_lies_where_tcq_meets_the_limit_between_the_ends(first):
    # a quarter of the way from 265 to 269 ps, so an eighth of a ps from the pass end
    found = bisect.crossing(bracket("high", failed=(103.0, 269.0), first=first), 266.0)
    assert found == pytest.approx(103.375)


@pytest.mark.parametrize("first", ["pass", "fail"])
def test_crossing_of_a_low_pass_side_moves_towards_the_fail_end(first):
    search = bracket("low", passed=(-20.5, 250.0), failed=(-20.0, 260.0), first=first)
    assert bisect.crossing(search, 252.0) == pytest.approx(-20.4)


@pytest.mark.parametrize("tcqs, limit", [((265.0, 268.0), 264.0), ((265.0, 268.0), 268.5),
                                         ((266.0, 265.0), 265.5)])
def test_a_crossing_outside_the_bracket_fails(tcqs, limit):
    search = bracket("high", passed=(103.5, tcqs[0]), failed=(103.0, tcqs[1]))
    with pytest.raises(SearchError, match="do not straddle the limit"):
        bisect.crossing(search, limit)


def test_a_limit_within_the_echo_of_an_end_sits_on_it():
    search = bracket("high")
    assert bisect.crossing(search, 264.9995) == pytest.approx(103.5)
    assert bisect.crossing(search, 268.0) == pytest.approx(103.0)


@pytest.mark.parametrize("tcq", [-1e12, float("nan"), 0.0])
def test_a_fail_end_that_did_not_capture_has_no_crossing(tcq):
    with pytest.raises(SearchError, match="fail end 103.000 ps of the final bracket has no tcQ"):
        bisect.crossing(bracket("high", failed=(103.0, tcq)), 266.0)


def test_an_end_never_simulated_or_with_the_other_outcome_fails():
    search = bracket("high")
    search.steps = search.steps[:1]
    with pytest.raises(SearchError, match="fail end 103.000 ps of the final bracket was never simulated"):
        bisect.crossing(search, 266.0)
    search = bracket("high")
    search.steps[0] = Step(103.5, False, 265.0)
    with pytest.raises(SearchError, match="pass end 103.500 ps of the final bracket has the other outcome"):
        bisect.crossing(search, 266.0)
    with pytest.raises(SearchError, match="pass limit"):
        bisect.crossing(bracket("high"), float("nan"))


def test_parse_searches_reports_the_crossing_beside_the_value():
    found = searches.parse_searches(search_result(SEARCH_LOG), plan_of(3))
    # limit 1.1 x 241.25 = 265.375 ps, an eighth of the 3 ps rise over the last 0.5 ps
    assert found[0].value == pytest.approx(103.5)
    assert found[0].crossing == pytest.approx(103.4375)
    assert (found[1].value, found[1].crossing) == (None, None)
    assert "outcomes out of order" in found[1].reason


def test_a_converged_search_without_a_crossing_is_a_miss():
    text = SEARCH_LOG.replace("t=1.03000E-10 ok=0 tcq=2.68000E-10", "t=1.03000E-10 ok=0 tcq=-1")
    found = searches.parse_searches(search_result(text), plan_of(3))
    assert found[0].value is None
    assert "has no tcQ" in found[0].reason
