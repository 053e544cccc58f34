import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from ocflop import spice
from ocflop.kit import load_kit
from ocflop.measure import arcs, bisect, flopbench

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
        deck = arcs.sweep_deck(kit, CELL, corner, name, list(axis), slew, slew, load)
        result = spice.run(deck, tmp_path / name)
        sweeps[name] = tuple(np.array(values) for values in arcs.parse_sweep(result))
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
# the constrained edge placed at the searched value, measured with ngspice's own trig/targ.

def _direct_deck(kit, case, slew, load, axis_ps):
    vdd = kit.vdd
    ramp = slew / 0.6
    t1, t2 = 1.0, 4.0
    clock_mid = t2 + 0.5 * ramp
    if case in ("DR-QR", "DF-QF"):
        data_mid = clock_mid - axis_ps / 1000.0
    else:
        data_mid = clock_mid + axis_ps / 1000.0
    data_start = data_mid - 0.5 * ramp
    first, at_clock, final = {"DR-QR": (0, 0, 1), "DF-QF": (1, 1, 0),
                              "DR-QF": (1, 0, 1), "DF-QR": (0, 1, 0)}[case]
    q_edge = "rise" if case in ("DR-QR", "DF-QR") else "fall"
    level = lambda bit: f"{vdd * bit:g}"
    return f"""* direct check of {case} at {axis_ps} ps
.lib cornerMOSlv.lib mos_tt
.include {kit.netlist(CELL)}
.temp {kit.temp:g}
vsupply vdd 0 {vdd:g}
vreset rb 0 pwl(0 0 0.2n 0 0.25n {vdd:g})
vclock clk 0 pwl(0 0 {t1}n 0 {t1 + ramp}n {vdd:g} 2.5n {vdd:g} {2.5 + ramp}n 0 {t2}n 0 {t2 + ramp}n {vdd:g})
vdata d 0 pwl(0 {level(first)} 2.2n {level(first)} {2.2 + ramp}n {level(at_clock)} {data_start}n {level(at_clock)} {data_start + ramp}n {level(final)})
cload q 0 {load}p
x1 q qn clk d rb vdd 0 sg13g2_dfrbp_1
.control
tran 0.9997p 7n
meas tran tcq trig v(clk) val={vdd / 2:g} rise=2 targ v(q) val={vdd / 2:g} {q_edge}=1
meas tran qend find v(q) at=6.9n
echo "DIRECT tcq=$&tcq qend=$&qend"
.endc
.end
"""


def _direct(kit, tmp_path, case, slew, load, axis_ps):
    folder = tmp_path / f"{case}_{axis_ps:.2f}"
    folder.mkdir()
    shutil.copyfile(kit.spiceinit, folder / ".spiceinit")
    (folder / "direct.sp").write_text(_direct_deck(kit, case, slew, load, axis_ps))
    env = dict(os.environ, **kit.env)
    log = subprocess.run(["ngspice", "-b", "direct.sp"], cwd=folder, env=env,
                         capture_output=True, text=True).stdout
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
    point = arcs.SearchPoint(slew, slew, prediction)
    result = spice.run(arcs.search_deck(kit, CELL, corner, case, [point], load), tmp_path / "search")
    values, reasons, references = arcs.parse_search(result, [point])
    assert values[0] is not None, reasons[0]
    value = values[0]

    plateau, _ = _direct(kit, tmp_path, case, slew, load, 1500.0 if case == "DR-QR" else 2500.0)
    # the search stops on a 0.5 ps bracket, so the pass end is checked one resolution further in
    at_value, qend = _direct(kit, tmp_path, case, slew, load, value + bisect.RESOLUTION_PS)
    short, _ = _direct(kit, tmp_path, case, slew, load, value - 2.0)
    target = kit.vdd if case == "DR-QR" else 0.0

    assert abs(plateau - references[0]) < 1.0
    assert abs(qend - target) < 0.1 * kit.vdd
    assert at_value <= flopbench.PUSHOUT * plateau
    assert short > flopbench.PUSHOUT * plateau
