import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from ocflop import char, spice
from ocflop.kit import load_kit
from ocflop.measure import arcs, bisect, flopbench, searches
from ocflop.measure import sweeps as sweep_decks

pytestmark = pytest.mark.spice

CELL = "sg13g2_dfrbp_1"


@pytest.fixture(scope="module")
def kit():
    return load_kit("ihp-sg13g2")


@pytest.fixture(scope="module")
def corner(kit):
    return arcs.Corner(kit.nominal_corner, kit.vdd, kit.temp)


def _slews(kit):
    table = kit.cell(CELL)
    setup = next(arc for arc in table.timing if arc.timing_type == "setup_rising")
    delay = next(arc for arc in table.timing if arc.timing_type == "rising_edge" and arc.pin == "Q")
    return setup.tables["rise_constraint"].index_1[0], delay.tables["cell_rise"].index_2[0]


def test_four_case_sweep(kit, corner, tmp_path):
    slew, load = _slews(kit)
    axes = {"DR-QR": np.arange(-40.0, 401.0, 20.0), "DF-QF": np.arange(-40.0, 401.0, 20.0),
            "DR-QF": np.arange(-200.0, 601.0, 25.0), "DF-QR": np.arange(-200.0, 601.0, 25.0)}
    sweeps = {}
    for name, axis in axes.items():
        deck = sweep_decks.sweep_deck(kit, CELL, corner, name, list(axis), slew, slew, load)
        result = spice.run(deck, tmp_path / name)
        sweeps[name] = tuple(np.array(values) for values in sweep_decks.parse_sweep(result))
    figures = flopbench.figures(sweeps)

    for name in ("DR-QR", "DF-QF"):
        case = figures[name]
        # least tDQ lies on the rising part of tcQ, so tpcq is above the plateau and below pushout
        assert case["tccq"] < case["tpcq"] < 1.5 * case["tccq"]
        assert 0 < case["setup_pushout"] < 300
    for name in ("DR-QF", "DF-QR"):
        assert -150 < figures[name]["hold_pushout"] < 100
    # the setup and hold windows of one edge must not overlap
    assert figures["DR-QR"]["setup_pushout"] + figures["DF-QR"]["hold_pushout"] > 0
    assert figures["DF-QF"]["setup_pushout"] + figures["DR-QF"]["hold_pushout"] > 0


# A second simulation, written here apart from the product's decks: one plain transient with
# D's edge placed at a chosen axis value, measured with ngspice's own trig/targ.

# ngspice 45 with the IHP models can stop with "timestep too small" when a PWL corner lands
# exactly on a multiple of the print step, so the step is deliberately not a round number
DIRECT_STEP = "0.9997p"
STORE_RAMP_NS = 0.02


def _ramp(kit, slew, edge):
    # A Liberty slew times its derate is the time between the slew thresholds (20 % and 80 %
    # in both kits), so a straight 0-100 % edge takes that time over the threshold span.
    header = kit.header
    span = (getattr(header, f"slew_upper_threshold_pct_{edge}")
            - getattr(header, f"slew_lower_threshold_pct_{edge}")) / 100.0
    return slew * header.slew_derate_from_library / span


def _input_threshold(kit, edge):
    return getattr(kit.header, f"input_threshold_pct_{edge}") / 100.0


def _node(kit, port):
    return kit.supply_of(port) or port.lower()


def _direct_deck(kit, cell, case, clock_slew, data_slew, load, axis_ps):
    vdd = kit.vdd
    first, at_clock, final = {"DR-QR": (0, 0, 1), "DF-QF": (1, 1, 0),
                              "DR-QF": (1, 0, 1), "DF-QR": (0, 1, 0)}[case]
    data_edge = "rise" if final else "fall"
    q_edge = "rise" if case in ("DR-QR", "DF-QR") else "fall"
    clock_ramp = _ramp(kit, clock_slew, "rise")
    data_ramp = _ramp(kit, data_slew, data_edge)

    # storing edge at 1 ns, data pre-edge at 2.2 ns, test edge at 4 ns
    t1, fall, pre, t2 = 1.0, 2.5, 2.2, 4.0
    clock_cross = t2 + _input_threshold(kit, "rise") * clock_ramp
    sign = -1.0 if case in ("DR-QR", "DF-QF") else 1.0
    data_start = clock_cross + sign * axis_ps / 1000.0 - _input_threshold(kit, data_edge) * data_ramp
    assert data_start > pre + STORE_RAMP_NS, f"D edge at {data_start:.4f} ns runs into the pre-edge"
    stop = max(t2 + clock_ramp, data_start + data_ramp) + 1.5

    level = lambda bit: f"{vdd * bit:g}"
    ns = lambda value: f"{value:.6f}n"
    fast = STORE_RAMP_NS
    clock = (f"0 0 {ns(t1)} 0 {ns(t1 + fast)} {vdd:g} {ns(fall)} {vdd:g} {ns(fall + fast)} 0 "
             f"{ns(t2)} 0 {ns(t2 + clock_ramp)} {vdd:g}")
    data = (f"0 {level(first)} {ns(pre)} {level(first)} {ns(pre + fast)} {level(at_clock)} "
            f"{ns(data_start)} {level(at_clock)} {ns(data_start + data_ramp)} {level(final)}")
    nodes = " ".join(_node(kit, port) for port in kit.ports(cell))
    models = "\n".join(kit.model_lines)
    clock_level = _input_threshold(kit, "rise") * vdd
    q_level = getattr(kit.header, f"output_threshold_pct_{q_edge}") / 100.0 * vdd
    window = ns(t2 - 0.1)
    return f"""* {cell} direct check of {case} at {axis_ps:.3f} ps
{models}
.include {kit.netlist(cell)}
.temp {kit.temp:g}
vsupply vdd 0 {vdd:g}
vreset reset_b 0 pwl(0 0 0.2n 0 0.25n {vdd:g})
vclock clk 0 pwl({clock})
vdata d 0 pwl({data})
cload q 0 {load:g}p
xdut {nodes} {cell}
.control
tran {DIRECT_STEP} {ns(stop)}
meas tran tcq trig v(clk) val={clock_level:g} td={window} rise=1 targ v(q) val={q_level:g} td={window} {q_edge}=1
meas tran qend find v(q) at={ns(stop - 0.1)}
echo "DIRECT tcq=$&tcq qend=$&qend"
.endc
.end
"""


def _direct(kit, cell, tmp_path, case, clock_slew, data_slew, load, axis_ps):
    folder = tmp_path / f"{case}_{axis_ps:.3f}"
    folder.mkdir()
    if kit.spiceinit:
        shutil.copyfile(kit.spiceinit, folder / ".spiceinit")
    (folder / "direct.sp").write_text(_direct_deck(kit, cell, case, clock_slew, data_slew, load, axis_ps))
    env = dict(os.environ, **kit.env, OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "direct.sp"], cwd=folder, env=env,
                         capture_output=True, text=True)
    log = run.stdout + run.stderr
    assert run.returncode == 0 and "timestep too small" not in log.lower(), log[-2000:]
    match = re.search(r"DIRECT tcq=(\S+) qend=(\S+)", log)
    assert match, log[-2000:]
    try:
        tcq = float(match.group(1)) * 1e12
    except ValueError:
        tcq = float("inf")  # no Q crossing in the window
    qend = float(match.group(2))
    return tcq, qend


@pytest.mark.parametrize("case", ["DR-QR", "DR-QF"])
def test_search_result_holds_in_a_direct_transient(kit, corner, tmp_path, case):
    slew, load = _slews(kit)
    prediction = 120.0 if case == "DR-QR" else -40.0
    point = searches.SearchPoint(slew, slew, prediction)
    deck, plan = searches.search_deck(kit, CELL, corner, [searches.SearchTable(case, [point])], load)
    result = spice.run(deck, tmp_path / "search")
    values, reasons, references = searches.parse_search(result, plan)
    assert values[0] is not None, reasons[0]
    value = values[0]

    def direct(axis_ps):
        return _direct(kit, CELL, tmp_path, case, slew, slew, load, axis_ps)

    plateau, _ = direct(1500.0 if case == "DR-QR" else 2500.0)
    # the search stops on a 0.5 ps bracket, so the pass end is checked one resolution further in
    at_value, qend = direct(value + bisect.RESOLUTION_PS)
    short, _ = direct(value - 2.0)
    target = kit.vdd if case == "DR-QR" else 0.0

    assert abs(plateau - references[0]) < 1.0
    assert abs(qend - target) < 0.1 * kit.vdd
    assert at_value <= flopbench.PUSHOUT * plateau
    assert short > flopbench.PUSHOUT * plateau


BENCH_CELLS = {"sky130": "sky130_fd_sc_hd__dfrtp_4", "ihp-sg13g2": "sg13g2_dfrbp_1"}


@pytest.mark.parametrize("kit_name", list(BENCH_CELLS))
def test_bench_clock_to_q_holds_in_a_direct_transient(kit_name, tmp_path):
    bench_kit = load_kit(kit_name)
    cell = BENCH_CELLS[kit_name]

    # bench figures
    bench = char.run_bench(bench_kit, cell, build=str(tmp_path / "build"), jobs_count=2,
                           searches=False, fine=True, cases=["DR-QR"])
    figures = bench["figures"]["DR-QR"]
    stimulus = (bench["clock_slew"], bench["data_slew"], bench["load"])

    # direct transients at the paper setup and far before the clock
    at_setup, qend = _direct(bench_kit, cell, tmp_path, "DR-QR", *stimulus, figures["setup_paper"])
    settled, _ = _direct(bench_kit, cell, tmp_path, "DR-QR", *stimulus, 1500.0)

    assert qend > 0.9 * bench_kit.vdd
    assert abs(at_setup - figures["tpcq"]) <= 1.0, (at_setup, figures)
    assert abs(settled - figures["tccq"]) <= 1.0, (settled, figures)
