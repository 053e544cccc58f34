import pytest
from test_flop_spice import CELL, corner, kit  # noqa: F401  (module fixtures of the IHP flop)
from test_search_spice import _bench_point

from ocflop import jobs
from ocflop.measure import searches

pytestmark = pytest.mark.spice

# a transient that runs on 3 ns after its outcome is due, where the search ends it after 0.3 ns
FULL_NS = 3.0


# the slowest edges put D's ramp end well past the clock, so the end follows D there
@pytest.mark.parametrize("case, prediction, slowest", [
    ("DR-QR", 120.0, False), ("DR-QF", -40.0, False), ("DF-QR", -234.0, True)])
def test_early_end_gives_the_outcome_of_a_full_transient(kit, corner, tmp_path, case, prediction, slowest):
    point, load = _bench_point(kit, prediction, slowest)
    built = [searches.search_deck(kit, CELL, corner, [searches.SearchTable(case, [point])], load,
                                  settle_ns=settle)
             for settle in (searches.SETTLE_NS, FULL_NS)]
    early, full = jobs.run_decks([deck for deck, _ in built], tmp_path, jobs=2, cache=False, label=case)

    # the same outcomes give the same steps, so the two logs must agree step by step
    early_steps, full_steps = early.records("STEP"), full.records("STEP")
    assert [step["t"] for step in early_steps] == [step["t"] for step in full_steps]
    assert [step["ok"] for step in early_steps] == [step["ok"] for step in full_steps]
    # each stop is echoed to 1e-14 s, so two of them differ by one such digit at most
    for short, long in zip(early_steps, full_steps):
        assert long["stop"] - short["stop"] == pytest.approx((FULL_NS - searches.SETTLE_NS) * 1e-9,
                                                             abs=1e-14 * (1 + 1e-6))
        assert short["tcq"] == pytest.approx(long["tcq"], abs=1e-14)

    # a converged search holds steps on both sides of the boundary, at most 0.5 ps apart
    assert early.records("RESULT")[0]["status"] == 1
    outcomes = {step["ok"] for step in early_steps}
    assert outcomes == {0.0, 1.0}
    final = early.records("RESULT")[0]
    assert abs(final["pass"] - final["fail"]) <= 0.5e-12 * (1 + 1e-6)
