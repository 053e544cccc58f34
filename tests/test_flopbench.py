import math

import numpy as np
import pytest

from ocflop.measure import flopbench
from ocflop.measure.flopbench import CASES, SweepError, figures, hold_paper, pushout, setup_paper, tccq
from ocflop.report import write_bench_report


def exponential(axis, plateau, amplitude, tau, start, fail):
    tcq = plateau + amplitude * np.exp(-(axis - start) / tau)
    tcq[axis < fail] = np.nan
    return tcq


def least_tdq(plateau, amplitude, tau, start):
    return start + tau * math.log(amplitude / tau)


def crossing(plateau, amplitude, tau, start, limit):
    return start + tau * math.log(amplitude / (limit - plateau))


SETUP_CURVES = {
    "DR-QR": dict(plateau=100.0, amplitude=50.0, tau=20.0, start=0.37, fail=5.0),
    "DF-QF": dict(plateau=90.0, amplitude=40.0, tau=15.0, start=10.61, fail=12.0),
}
HOLD_CURVES = {
    "DR-QF": dict(plateau=92.0, amplitude=60.0, tau=10.0, start=-20.24, fail=-25.0),
    "DF-QR": dict(plateau=101.0, amplitude=45.0, tau=12.0, start=-31.55, fail=-40.0),
}
SETUP_AXIS = np.arange(-20.0, 301.0)
HOLD_AXIS = np.arange(-100.0, 201.0)


def analytic_sweeps():
    sweeps = {}
    for case, curve in SETUP_CURVES.items():
        sweeps[case] = (SETUP_AXIS, exponential(SETUP_AXIS, **curve))
    for case, curve in HOLD_CURVES.items():
        sweeps[case] = (HOLD_AXIS, exponential(HOLD_AXIS, **curve))
    return sweeps


def two_steps(axis, near_height, far_height):
    # tcQ falls in two steps, each steeper than -1, so tDQ has two dips
    tcq = (100.0 + near_height / (1 + np.exp((axis - 30.0) / 2.0))
           + far_height / (1 + np.exp((axis - 60.0) / 2.0)))
    tcq[axis < 15.0] = np.nan
    return tcq


# case table

def test_cases_follow_the_liberty_arcs():
    expected = {
        "DR-QR": ("rise", 0, 1, "setup", "setup_rising", "rise_constraint", None),
        "DF-QF": ("fall", 1, 0, "setup", "setup_rising", "fall_constraint", None),
        "DR-QF": ("rise", 1, 0, "hold", "hold_rising", "rise_constraint", "DF-QF"),
        "DF-QR": ("fall", 0, 1, "hold", "hold_rising", "fall_constraint", "DR-QR"),
    }
    keys = ("d_edge", "q_before", "q_after", "axis", "timing_type", "table", "paired_setup")
    assert {case: tuple(CASES[case][key] for key in keys) for case in CASES} == expected

    for case, entry in CASES.items():
        if entry["paired_setup"]:
            assert CASES[entry["paired_setup"]]["q_after"] == entry["q_after"]


# analytic curves

@pytest.mark.parametrize("case", sorted(SETUP_CURVES))
def test_setup_paper_finds_least_tdq(case):
    curve = SETUP_CURVES[case]
    axis = SETUP_AXIS
    setup, tpcq = setup_paper(axis, exponential(axis, **curve))

    shape = {key: curve[key] for key in ("plateau", "amplitude", "tau", "start")}
    assert abs(setup - least_tdq(**shape)) < 0.5
    assert abs(tpcq - (curve["plateau"] + curve["tau"])) < 0.5


@pytest.mark.parametrize("case", sorted(SETUP_CURVES))
def test_setup_pushout_on_analytic_curve(case):
    curve = SETUP_CURVES[case]
    tcq = exponential(SETUP_AXIS, **curve)
    shape = {key: curve[key] for key in ("plateau", "amplitude", "tau", "start")}
    expected = crossing(**shape, limit=1.10 * curve["plateau"])
    assert abs(pushout(SETUP_AXIS, tcq) - expected) < 0.5


def test_plateau_is_least_far_tcq():
    curve = SETUP_CURVES["DR-QR"]
    assert tccq(SETUP_AXIS, exponential(SETUP_AXIS, **curve)) == pytest.approx(curve["plateau"], abs=1e-3)


def test_hold_figures_on_analytic_curves():
    result = figures(analytic_sweeps())
    assert set(result) == set(CASES)

    for case, curve in HOLD_CURVES.items():
        shape = {key: curve[key] for key in ("plateau", "amplitude", "tau", "start")}
        tpcq = result[CASES[case]["paired_setup"]]["tpcq"]
        assert tpcq > curve["plateau"]
        assert result[case]["tccq"] == pytest.approx(curve["plateau"], abs=1e-3)
        assert abs(result[case]["hold_paper"] - crossing(**shape, limit=tpcq)) < 0.5
        assert abs(result[case]["hold_pushout"] - crossing(**shape, limit=1.10 * curve["plateau"])) < 0.5
        assert set(result[case]) == {"tccq", "hold_paper", "hold_pushout"}

    for case in SETUP_CURVES:
        assert set(result[case]) == {"tccq", "setup_paper", "tpcq", "setup_pushout"}


def test_hold_paper_pairs_by_q_transition():
    # DR-QF is held to DF-QF's tpcq, never to DR-QR's
    sweeps = analytic_sweeps()
    result = figures(sweeps)
    axis, tcq = sweeps["DR-QF"]
    assert result["DR-QF"]["hold_paper"] == hold_paper(axis, tcq, result["DF-QF"]["tpcq"])
    assert result["DR-QF"]["hold_paper"] != hold_paper(axis, tcq, result["DR-QR"]["tpcq"])


# least and first picks, both orders

@pytest.mark.parametrize("deep, shallow", [(0, 1), (1, 0)])
def test_plateau_takes_the_deeper_dip(deep, shallow):
    axis = np.arange(0.0, 101.0)
    tcq = np.full(axis.shape, 100.0)
    positions = (70, 90)
    tcq[positions[deep]] = 99.0
    tcq[positions[shallow]] = 99.5
    assert tccq(axis, tcq) == 99.0


@pytest.mark.parametrize("near_height, far_height, deeper", [(40.0, 20.0, "near"), (40.0, 40.0, "far")])
def test_setup_takes_the_deeper_tdq_dip(near_height, far_height, deeper):
    axis = np.arange(0.0, 201.0)
    setup, _ = setup_paper(axis, two_steps(axis, near_height, far_height))

    fine = np.arange(15.0, 200.0, 0.001)
    tdq = fine + two_steps(fine, near_height, far_height)
    middle = 45.0
    near = fine[fine < middle][np.argmin(tdq[fine < middle])]
    far = fine[fine >= middle][np.argmin(tdq[fine >= middle])]
    near_depth = tdq[fine < middle].min()
    far_depth = tdq[fine >= middle].min()
    assert abs(near_depth - far_depth) > 5.0
    assert (near_depth < far_depth) == (deeper == "near")

    assert abs(setup - (near if deeper == "near" else far)) < 0.5


def test_pushout_stops_at_first_failure_from_plateau():
    axis = np.arange(0.0, 21.0)
    tcq = np.full(axis.shape, 100.0)
    tcq[2] = 130.0
    tcq[6] = 120.0
    assert pushout(axis, tcq) == pytest.approx(6.5)

    tcq[6] = 100.0
    assert pushout(axis, tcq) == pytest.approx(2 + 20.0 / 30.0)


def test_pushout_takes_passing_end_at_nan():
    axis = np.arange(0.0, 11.0)
    tcq = np.full(axis.shape, 100.0)
    tcq[:3] = np.nan
    tcq[3] = 105.0
    assert pushout(axis, tcq) == 3.0


def test_setup_ignores_captures_beyond_first_failure():
    axis = SETUP_AXIS
    curve = SETUP_CURVES["DR-QR"]
    tcq = exponential(axis, **curve)
    tcq[0] = 10.0
    setup, _ = setup_paper(axis, tcq)
    shape = {key: curve[key] for key in ("plateau", "amplitude", "tau", "start")}
    assert abs(setup - least_tdq(**shape)) < 0.5


# limits

def test_pushout_limit_just_missed_never_crosses():
    axis = np.arange(0.0, 201.0)
    tcq = 100.0 + 9.9 * np.exp(-axis / 10.0)
    assert tcq.max() == pytest.approx(1.099 * tcq.min())
    with pytest.raises(SweepError, match="never crosses"):
        pushout(axis, tcq)


def test_pushout_limit_just_passed_crosses():
    axis = np.arange(0.0, 201.0)
    tcq = 100.0 + 10.1 * np.exp(-axis / 10.0)
    assert pushout(axis, tcq) == pytest.approx(10.0 * math.log(10.1 / 10.0), abs=0.01)


@pytest.mark.parametrize("spread, fails", [(0.019, False), (0.021, True)])
def test_plateau_spread_limit(spread, fails):
    axis = np.arange(0.0, 101.0)
    tcq = np.full(axis.shape, 100.0)
    tcq[60] = 100.0 * (1 + spread)
    if fails:
        with pytest.raises(SweepError, match="does not reach the plateau"):
            tccq(axis, tcq)
    else:
        assert tccq(axis, tcq) == 100.0


@pytest.mark.parametrize("samples, fails", [(3, True), (4, False)])
def test_sample_count_limit(samples, fails):
    axis = np.arange(float(samples))
    tcq = np.full(samples, 100.0)
    if fails:
        with pytest.raises(SweepError, match="at least 4"):
            tccq(axis, tcq)
    else:
        assert tccq(axis, tcq) == 100.0


# bad sweeps

def test_empty_sweep_raises():
    with pytest.raises(SweepError, match="empty"):
        tccq([], [])


def test_unsorted_axis_raises():
    axis = np.array([0.0, 1.0, 3.0, 2.0, 4.0])
    with pytest.raises(SweepError, match="not increasing"):
        pushout(axis, np.full(5, 100.0))


def test_duplicate_axis_raises():
    axis = np.array([0.0, 1.0, 2.0, 2.0, 4.0])
    with pytest.raises(SweepError, match="duplicate"):
        setup_paper(axis, np.full(5, 100.0))


def test_mismatched_lengths_raise():
    with pytest.raises(SweepError, match="equal length"):
        tccq(np.arange(5.0), np.full(4, 100.0))


def test_nan_on_plateau_raises():
    curve = SETUP_CURVES["DR-QR"]
    tcq = exponential(SETUP_AXIS, **curve)
    tcq[-10] = np.nan
    for function in (tccq, pushout, setup_paper):
        with pytest.raises(SweepError, match="NaN on the plateau"):
            function(SETUP_AXIS, tcq)
    with pytest.raises(SweepError, match="NaN on the plateau"):
        hold_paper(SETUP_AXIS, tcq, 120.0)


def test_sweep_short_of_plateau_raises():
    axis = np.arange(5.0, 41.0)
    tcq = exponential(axis, **SETUP_CURVES["DR-QR"])
    for function in (tccq, pushout, setup_paper):
        with pytest.raises(SweepError, match="does not reach the plateau"):
            function(axis, tcq)


def test_setup_slope_never_reaching_minus_one_raises():
    axis = np.arange(0.0, 301.0)
    tcq = exponential(axis, plateau=100.0, amplitude=15.0, tau=20.0, start=0.0, fail=5.0)
    with pytest.raises(SweepError, match="never reaches -1"):
        setup_paper(axis, tcq)


def test_hold_paper_below_plateau_raises():
    axis = HOLD_AXIS
    tcq = exponential(axis, **HOLD_CURVES["DR-QF"])
    with pytest.raises(SweepError, match="already above"):
        hold_paper(axis, tcq, 91.0)


def test_hold_paper_never_crossing_raises():
    axis = np.arange(0.0, 201.0)
    tcq = 100.0 + 9.9 * np.exp(-axis / 10.0)
    with pytest.raises(SweepError, match="never crosses"):
        hold_paper(axis, tcq, 110.0)


@pytest.mark.parametrize("tpcq", [float("nan"), 0.0, -5.0])
def test_hold_paper_needs_a_tpcq(tpcq):
    axis = HOLD_AXIS
    with pytest.raises(SweepError, match="tpcq"):
        hold_paper(axis, exponential(axis, **HOLD_CURVES["DR-QF"]), tpcq)


def test_figures_refuses_hold_without_its_setup():
    sweeps = analytic_sweeps()
    del sweeps["DF-QF"]
    with pytest.raises(SweepError, match="DR-QF.*DF-QF"):
        figures(sweeps)


def test_figures_refuses_unknown_and_empty():
    with pytest.raises(SweepError, match="no sweeps"):
        figures({})
    sweeps = analytic_sweeps()
    sweeps["DX-QX"] = sweeps["DR-QR"]
    with pytest.raises(SweepError, match="unknown"):
        figures(sweeps)


def test_figures_names_the_failing_case():
    sweeps = analytic_sweeps()
    axis, tcq = sweeps["DF-QR"]
    tcq = tcq.copy()
    tcq[-1] = np.nan
    sweeps["DF-QR"] = (axis, tcq)
    with pytest.raises(SweepError, match="^DF-QR: NaN on the plateau"):
        figures(sweeps)


# report

def bench_report(tmp_path, searched):
    sweeps = analytic_sweeps()
    result = figures(sweeps)
    md_path = tmp_path / "reports" / "nokit" / "flopbench.md"
    png_path = tmp_path / "reports" / "nokit" / "flopbench.png"
    write_bench_report(
        md_path, png_path, "nokit", "nokit_dfrtp_1", "tt_025C", sweeps, result, searched,
        "ocflop bench --kit nokit, commit 0000000, 2000-01-01",
        clock_slew_ps=50.0, data_slew_ps=40.0, load_ff=5.0,
    )
    return md_path, png_path, result


def table_row(text, first_cell):
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells[0] == first_cell and len(cells) == 12:
            return cells
    raise AssertionError(f"no table row starting with {first_cell}")


def test_report_rows_follow_table_2(tmp_path):
    searched = {"DR-QR": 33.0, "DF-QF": None, "DR-QF": -1.5, "DF-QR": None}
    md_path, png_path, result = bench_report(tmp_path, searched)
    text = md_path.read_text()

    assert png_path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert "(flopbench.png)" in text
    assert "commit 0000000" in text
    assert "50 ps" in text and "40 ps" in text and "5 fF" in text

    for d_value, setup_case, hold_case in (("0", "DF-QF", "DR-QF"), ("1", "DR-QR", "DF-QR")):
        setup, hold = result[setup_case], result[hold_case]
        expected = [f"{value:.1f}" for value in (
            setup["tpcq"], setup["tccq"], setup["setup_paper"], setup["setup_pushout"],
            hold["hold_paper"], hold["hold_pushout"])]
        row = table_row(text, d_value)
        assert row[2] == f"{setup_case}, {hold_case}"
        assert row[3:9] == expected
        assert row[9:] == ["not built"] * 3

    assert f"| DR-QR | {result['DR-QR']['setup_pushout']:.1f} | 33.0 |" in text
    assert f"| DF-QF | {result['DF-QF']['setup_pushout']:.1f} | not run | |" in text
    assert f"| DR-QF | {result['DR-QF']['hold_pushout']:.1f} | -1.5 |" in text

    leftovers = [path.name for path in md_path.parent.iterdir() if path.name.startswith(".")]
    assert leftovers == []


def test_report_refuses_missing_case(tmp_path):
    sweeps = analytic_sweeps()
    result = figures(sweeps)
    del result["DF-QR"]
    with pytest.raises(ValueError, match="DF-QR"):
        write_bench_report(
            tmp_path / "flopbench.md", tmp_path / "flopbench.png", "nokit", "cell", "corner",
            sweeps, result, dict.fromkeys(CASES), "ocflop bench",
            clock_slew_ps=50.0, data_slew_ps=50.0, load_ff=5.0,
        )
    assert list(tmp_path.iterdir()) == []


def test_report_refuses_missing_run_line(tmp_path):
    sweeps = analytic_sweeps()
    with pytest.raises(ValueError, match="run line"):
        write_bench_report(
            tmp_path / "flopbench.md", tmp_path / "flopbench.png", "nokit", "cell", "corner",
            sweeps, figures(sweeps), dict.fromkeys(CASES), " ",
            clock_slew_ps=50.0, data_slew_ps=50.0, load_ff=5.0,
        )


def test_pushout_constant_matches_criterion():
    assert flopbench.PUSHOUT == 1.10
