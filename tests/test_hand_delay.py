"""Hand-written CLK->Q decks checked against the project's judging simulation."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ocflop import delaygrid
from ocflop.kit import load_kit

DECKS = Path(__file__).parent / "cases" / "hand_delay"
QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SWAPPED = {"cell_rise": "cell_fall", "cell_fall": "cell_rise",
           "rise_transition": "fall_transition", "fall_transition": "rise_transition"}

# one judged cell centre a kit, slew in ns and load on Q in pF
POINTS = {
    "sky130": dict(cell="sky130_fd_sc_hd__dfrtp_4", deck="sky130_dfrtp_4.sp", slew=0.0878, load=0.03498),
    "ihp-sg13g2": dict(cell="sg13g2_dfrbp_1", deck="ihp_dfrbp_1.sp", slew=0.0576, load=0.0519),
}

# A failed meas only prints an error and leaves its field empty, and ngspice still exits 0.
LOG_FAULT = re.compile(r"^\s*Error|failed|timestep too small", re.IGNORECASE | re.MULTILINE)


def tolerance(project_ps):
    return max(0.3, 1e-3 * abs(project_ps))


def run_hand(kit, point, folder, qn_load="0"):
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    text = (DECKS / point["deck"]).read_text()
    text = text.replace("@PDK_ROOT@", pdk_root).replace("@QN_LOAD@", qn_load)
    assert "@" not in text, "deck placeholder left unfilled"

    folder.mkdir(parents=True)
    (folder / "hand.sp").write_text(text)
    if kit.spiceinit:
        shutil.copyfile(kit.spiceinit, folder / ".spiceinit")
    # a deck that includes its netlist by file name finds it in the run folder
    netlist = kit.netlist(point["cell"])
    if re.search(rf"^\.include {re.escape(netlist.name)}$", text, re.MULTILINE):
        shutil.copyfile(netlist, folder / netlist.name)

    env = {**os.environ, **kit.env, "PDK_ROOT": pdk_root, "OMP_NUM_THREADS": "1"}
    run = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder, env=env, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "hand.log").write_text(log)
    assert run.returncode == 0, log[-2000:]
    assert not LOG_FAULT.search(log), log[-3000:]

    lines = re.findall(r"^HAND (.*)$", log, re.MULTILINE)
    assert len(lines) == 1, log[-2000:]
    figures = dict(re.findall(r"(\w+)=(\S*)", lines[0]))
    assert sorted(figures) == sorted(QUANTITIES), lines[0]
    for quantity in QUANTITIES:
        assert re.fullmatch(r"[-+.\deE]+", figures[quantity]), f"{quantity} missing in: {lines[0]}"
    return {quantity: float(figures[quantity]) for quantity in QUANTITIES}


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    found = {}

    def simulate(kit_name):
        if kit_name not in found:
            point = POINTS[kit_name]
            build = tmp_path_factory.mktemp(f"project_{kit_name}") / "build"
            judge = delaygrid.clock_to_q(load_kit(kit_name), point["cell"], build=str(build), jobs_count=1)
            found[kit_name] = judge([(None, (point["slew"], point["load"]))])[0]
        return found[kit_name]

    return simulate


def differences(hand, project):
    return {quantity: round(hand[quantity] - project[quantity], 3) for quantity in QUANTITIES}


@pytest.mark.spice
@pytest.mark.parametrize("kit_name", list(POINTS))
def test_hand_deck_matches_judged_point(kit_name, project, tmp_path):
    kit = load_kit(kit_name)
    hand = run_hand(kit, POINTS[kit_name], tmp_path / "hand")
    ours = project(kit_name)
    report = f"hand {hand}, project {ours}, hand less project {differences(hand, ours)}"

    for quantity in QUANTITIES:
        assert abs(hand[quantity] - ours[quantity]) <= tolerance(ours[quantity]), report

    # a swapped edge must fall outside the tolerance, or the check above would not see it
    for quantity in QUANTITIES:
        other = SWAPPED[quantity]
        assert abs(hand[quantity] - ours[other]) > tolerance(ours[other]), report


@pytest.mark.spice
def test_load_on_q_n_shows_up(project, tmp_path):
    kit = load_kit("ihp-sg13g2")
    point = POINTS["ihp-sg13g2"]
    loaded = run_hand(kit, point, tmp_path / "q_n_loaded", qn_load=f"{point['load']}p")
    ours = project("ihp-sg13g2")
    report = f"Q_N loaded {loaded}, project {ours}, hand less project {differences(loaded, ours)}"

    assert abs(loaded["cell_fall"] - ours["cell_fall"]) > tolerance(ours["cell_fall"]), report
