# OpenSTA setup and hold checks of a two-flop path on each kit's Liberty
import os
import re
import shutil
import subprocess
from collections import namedtuple
from pathlib import Path

import pytest

from ocflop import tables
from ocflop.liberty.interp import interpolate
from ocflop.liberty.read import read_library

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "sta" / "two_flop_paths.tcl"
NETLISTS = ROOT / "tests" / "cases" / "sta"

# OCFLOP_STA_LIBERTY_SKY130 or OCFLOP_STA_LIBERTY_IHP runs a kit's cases on another file, such as a built one
KITS = {
    "sky130": ("liberty/sky130/tt_025C_1v80.lib", "sky130_fd_sc_hd__dfrtp_4"),
    "ihp": ("liberty/ihp/typ_1p20V_25C.lib", "sg13g2_dfrbp_1"),
}

# An ocflop IHP Liberty that holds both D tables, kept for the off-grid gate
COMPLETE_IHP = ROOT / "tests" / "cases" / "offgrid" / "ihp_4x4.lib"

LABEL = {"max": "library setup time", "min": "library hold time"}
TIMING_TYPE = {"max": "setup_rising", "min": "hold_rising"}
EDGE = {"^": "rise", "v": "fall"}
NUMBER = r"-?\d+\.\d+"
# the report's four digits of ns, with room for the slews' own rounding
TOLERANCE = 2e-4

Check = namedtuple("Check", "edge clock_slew data_slew library_time slack")


class PathError(AssertionError):
    pass


def kit_liberty(kit):
    path = Path(os.environ.get(f"OCFLOP_STA_LIBERTY_{kit.upper()}") or KITS[kit][0])
    return path if path.is_absolute() else ROOT / path


def run_sta(liberty, kit):
    assert shutil.which("sta"), "sta is not on PATH"
    assert Path(liberty).is_file(), f"Liberty file {liberty} is missing"
    result = subprocess.run(
        ["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)],
        env={**os.environ, "OCFLOP_LIBERTY": str(liberty),
             "OCFLOP_NETLIST": str(NETLISTS / f"two_flops_{kit}.v")},
        capture_output=True, text=True, timeout=300,
    )
    output = result.stdout + result.stderr
    assert result.returncode == 0, f"sta failed (exit {result.returncode}):\n{output}"
    warnings = [line for line in output.splitlines() if re.match(r"\s*(Warning|Error)", line)]
    assert not warnings, "\n".join(warnings)

    sections = re.fullmatch(r"two_flop_paths: max\n(.*)two_flop_paths: min\n(.*)two_flop_paths: done\n",
                            result.stdout, re.S)
    assert sections, f"sta did not report both checks:\n{output}"
    return {"max": sections.group(1), "min": sections.group(2)}


def parse_check(report, check):
    """Edge, slews, library time and slack of the ff1 -> ff2/D path in one report_checks report."""
    if "No paths found" in report:
        raise PathError(f"{check}: no path to ff2/D (a missing {TIMING_TYPE[check]} table of D gives this)")

    def find(pattern, what):
        match = re.search(pattern, report, re.M)
        if match is None:
            raise PathError(f"{check}: no {what} in the report:\n{report}")
        return match

    start = find(r"^Startpoint: (\S+)", "startpoint").group(1)
    end = find(r"^Endpoint: (\S+)", "endpoint").group(1)
    if (start, end) != ("ff1", "ff2"):
        raise PathError(f"{check}: path runs {start} -> {end}, not ff1 -> ff2")
    find(rf"^Path Type: {check}$", f"path type {check}")

    data = find(rf"^\s*({NUMBER})\s+{NUMBER}\s+{NUMBER}\s+([\^v])\s+ff2/D\s", "slew at ff2/D")
    clock = find(rf"^\s*({NUMBER})\s+{NUMBER}\s+{NUMBER}\s+\^\s+ff2/CLK\s", "slew at ff2/CLK")
    library = find(rf"^\s*({NUMBER})\s+{NUMBER}\s+{LABEL[check]}$", LABEL[check])
    slack = find(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)$", "slack")

    # The setup time is printed as a negative increment of the required time
    increment = float(library.group(1))
    return Check(
        edge=EDGE[data.group(2)],
        clock_slew=float(clock.group(1)),
        data_slew=float(data.group(1)),
        library_time=-increment if check == "max" else increment,
        slack=float(slack.group(1)),
    )


def table_value(liberty, cell, check, path):
    header, frame = read_library(liberty)
    rows = frame[
        (frame["cell"] == cell) & (frame["pin"] == "D") & (frame["related_pin"] == "CLK")
        & (frame["timing_type"] == TIMING_TYPE[check]) & (frame["when"] == "")
        & (frame["quantity"] == f"{path.edge}_constraint")
    ]
    assert not rows.empty, f"{cell} D has no {TIMING_TYPE[check]} {path.edge}_constraint table"

    # Each kit orders the two constraint axes its own way
    variables = header["templates"][rows["template"].iloc[0]]
    slews = {"related_pin_transition": path.clock_slew, "constrained_pin_transition": path.data_slew}
    index_1, index_2, values = tables.table_grid(rows)
    return interpolate(index_1, index_2, values, *[slews[name] for name in variables])


def check_path(liberty, kit, check):
    path = parse_check(run_sta(liberty, kit)[check], check)
    expected = table_value(liberty, KITS[kit][1], check, path)
    assert path.library_time == pytest.approx(expected, abs=TOLERANCE), (
        f"{LABEL[check]} {path.library_time} against {expected:.4f} from the {path.edge}_constraint table "
        f"at CLK {path.clock_slew} ns and D {path.data_slew} ns"
    )
    return path


def without_setup(text):
    """Text of a Liberty with every setup_rising timing group of pin D removed, and the count removed."""

    def group_end(position):
        depth = 0
        for index in range(text.index("{", position), len(text)):
            depth += {"{": 1, "}": -1}.get(text[index], 0)
            if depth == 0:
                return index + 1
        raise ValueError("unbalanced braces")

    pin = re.search(r'pin\s*\(\s*"?D"?\s*\)', text)
    pin_end = group_end(pin.start())
    removed = []
    for timing in re.finditer(r"timing\s*\(\s*\)", text[:pin_end]):
        if timing.start() < pin.start():
            continue
        end = group_end(timing.start())
        if re.search(r'timing_type\s*:\s*"?setup_rising"?\s*;', text[timing.start():end]):
            removed.append((timing.start(), end))
    for start, end in reversed(removed):
        text = text[:start] + text[end:]
    return text, len(removed)


# each kit's Liberty

@pytest.mark.parametrize("check", ["max", "min"])
@pytest.mark.parametrize("kit", list(KITS))
def test_register_path_check(kit, check):
    check_path(kit_liberty(kit), kit, check)


# the report check

def test_missing_setup_table_fails_the_setup_check(tmp_path):
    check_path(COMPLETE_IHP, "ihp", "max")

    text, removed = without_setup(COMPLETE_IHP.read_text())
    assert removed == 1
    trimmed = tmp_path / "no_setup.lib"
    trimmed.write_text(text)
    reports = run_sta(trimmed, "ihp")
    with pytest.raises(PathError, match="no path to ff2/D"):
        parse_check(reports["max"], "max")
    check_path(trimmed, "ihp", "min")


@pytest.fixture(scope="module")
def complete_report():
    return run_sta(COMPLETE_IHP, "ihp")["max"]


DAMAGE = {
    "empty": (lambda report: "", "no startpoint"),
    "no_paths": (lambda report: "No paths found.\n", "no path to ff2/D"),
    "hold_label": (lambda report: report.replace(LABEL["max"], LABEL["min"]), "no library setup time"),
    "cut_before_check": (lambda report: report.split(LABEL["max"])[0], "no library setup time"),
    "slack_without_number": (lambda report: re.sub(r".*slack", "  slack", report), "no slack"),
    "no_data_pin": (lambda report: re.sub(r".*ff2/D.*\n", "", report), "no slew at ff2/D"),
    "other_start": (lambda report: report.replace("Startpoint: ff1", "Startpoint: d_in"), "d_in -> ff2"),
}


@pytest.mark.parametrize("damage", list(DAMAGE))
def test_parse_refuses_a_broken_report(complete_report, damage):
    parse_check(complete_report, "max")
    change, message = DAMAGE[damage]
    with pytest.raises(PathError, match=re.escape(message)):
        parse_check(change(complete_report), "max")
