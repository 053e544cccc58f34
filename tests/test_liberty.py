import hashlib
import math
import re
import shutil
import subprocess
from collections import namedtuple
from pathlib import Path

import numpy as np
import pandas as pd
import pytest
from liberty.parser import parse_liberty

from ocflop import tables
from ocflop.kit import load_kit
from ocflop.liberty.interp import interpolate
from ocflop.liberty.read import LibertyReadError, read_library
from ocflop.liberty.write import LibertyError, write_library

CASES = Path(__file__).parent / "cases"
HASH = hashlib.sha256(b"flop deck").hexdigest()
COMMENT = "ocflop char --kit stub --corner tt (commit 0123abc, 2025-02-03)"

# Stand-ins with the attributes of ocflop.kit
Template = namedtuple("Template", "name variables index")
Pin = namedtuple("Pin", "name direction function clock attributes")
FF = namedtuple("FF", "iq iqn clocked_on next_state clear preset clear_preset_var1 clear_preset_var2")
Arc = namedtuple("Arc", "pin related_pin timing_type timing_sense when sdf_cond related_output_pin tables")
Shape = namedtuple("Shape", "template index_1 index_2")


class Header:
    def __init__(self, text, templates):
        self.text = text
        self.library_name = re.match(r'library \("?([^")]+)', text).group(1)
        self.templates = templates
        self.time_unit_s = 1e-9
        self.cap_unit_f = 1e-12


class Cell:
    def __init__(self, name, area, footprint, pins, ff, pg_pins, timing):
        self.name, self.area, self.footprint = name, area, footprint
        self.pins = {pin.name: pin for pin in pins}
        self.ff, self.pg_pins, self.timing = ff, pg_pins, timing


class Kit:
    def __init__(self, name, short, header, cells):
        self.name, self.short, self.header = name, short, header
        self._cells = {cell.name: cell for cell in cells}
        self.templates = dict(header.templates)

    def cell(self, name):
        return self._cells[name]


SLEWS = [0.01, 0.025, 0.06, 0.15, 0.35, 0.8, 1.5]
LOADS = [0.0005, 0.0015, 0.005, 0.015, 0.05, 0.15, 0.5]
CONSTRAINT_SLEWS = [0.01, 0.5, 1.5]
VDD = {"sky130": 1.8, "ihp": 1.2}

# Each kit names its own templates and orders the constraint axes its own way
STYLE = {
    "sky130": {
        "header": "stub_sky130_header.lib", "kit": "sky130", "cell": "sky130_fd_sc_hd__dfrtp_1",
        "delay": "del_1_7_7", "constraint": "vio_3_3_1", "pulse": "constraint_3_0_1",
        "constraint_variables": ["related_pin_transition", "constrained_pin_transition"],
        "pulse_variables": ["related_pin_transition"],
        "pg_pins": [
            ("VGND", {"pg_type": "primary_ground", "voltage_name": "VGND"}),
            ("VPWR", {"pg_type": "primary_power", "voltage_name": "VPWR"}),
        ],
    },
    "ihp": {
        "header": "stub_ihp_header.lib", "kit": "ihp-sg13g2", "cell": "sg13g2_dfrbp_1",
        "delay": "TIMING_DELAY_7x7ds1", "constraint": "CONSTRAINT_4x4", "pulse": "mpw_CONSTRAINT_4x4",
        "constraint_variables": ["constrained_pin_transition", "related_pin_transition"],
        "pulse_variables": ["constrained_pin_transition"],
        "pg_pins": [],
    },
}

# Kit pin attributes carry numbers that must never reach our file
SENTINELS = {"max_transition": 9.87654, "capacitance": 0.0123456, "max_capacitance": 7.65432}


def make_kit(short):
    style = STYLE[short]
    templates = {
        style["delay"]: Template(style["delay"], ["input_net_transition", "total_output_net_capacitance"], None),
        style["constraint"]: Template(style["constraint"], style["constraint_variables"], None),
        style["pulse"]: Template(style["pulse"], style["pulse_variables"], None),
    }
    header = Header((CASES / style["header"]).read_text(), templates)

    attributes = dict(SENTINELS)
    if style["pg_pins"]:
        attributes.update(related_power_pin="VPWR", related_ground_pin="VGND")
    cell = Cell(
        style["cell"], 25.024, "dfrtp",
        [
            Pin("CLK", "input", None, True, attributes),
            Pin("D", "input", None, False, attributes),
            Pin("RESET_B", "input", None, False, attributes),
            Pin("Q", "output", "IQ", False, attributes),
        ],
        FF("IQ", "IQ_N", "CLK", "D", "!RESET_B", None, None, None),
        style["pg_pins"],
        [
            Arc("Q", "CLK", "rising_edge", "non_unate", None, None, None, {}),
            Arc("Q", "RESET_B", "clear", "positive_unate", None, None, None, {}),
            Arc("D", "CLK", "setup_rising", None, None, None, None, {}),
            Arc("D", "CLK", "hold_rising", None, None, None, None, {}),
            Arc("CLK", "CLK", "min_pulse_width", None, None, None, "Q", {}),
        ],
    )
    return Kit(style["kit"], short, header, [cell])


def delay_value(quantity, slew, load):
    base = {"cell_rise": 0.30, "cell_fall": 0.35, "rise_transition": 0.04, "fall_transition": 0.03}[quantity]
    return base + 0.4 * slew + 3.0 * load + 0.1 * math.sqrt(slew * load) + 0.02 * slew * slew


def constraint_value(timing_type, quantity, related, constrained):
    """Setup falls with the clock slew and rises with the data slew; hold the other way."""
    offset = 0.01 if quantity == "fall_constraint" else 0.0
    if timing_type == "setup_rising":
        return 0.1 + offset - 0.08 * related + 0.3 * constrained
    return -0.05 + offset + 0.2 * related - 0.1 * constrained


def seven_digits(x):
    return float("%.7g" % x)


def flop_frame(short, corner="tt", rounded=True, slews=SLEWS, constraint_slews=CONSTRAINT_SLEWS):
    style = STYLE[short]
    cell = style["cell"]
    keep = seven_digits if rounded else float
    rows = []

    def add(pin, related_pin, timing_type, sense, quantity, template, index_1, index_2, value):
        rows.append({
            "corner": corner, "cell": cell, "pin": pin, "related_pin": related_pin,
            "timing_type": timing_type, "timing_sense": sense, "when": "", "quantity": quantity,
            "template": template, "index_1": index_1, "index_2": index_2, "value": keep(value),
            "deck_hash": HASH,
        })

    for quantity in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        for slew in slews:
            for load in LOADS:
                add("Q", "CLK", "rising_edge", "non_unate", quantity, style["delay"], slew, load,
                    delay_value(quantity, slew, load))

    variables = style["constraint_variables"]
    for timing_type in ("setup_rising", "hold_rising"):
        for quantity in ("rise_constraint", "fall_constraint"):
            for related in constraint_slews:
                for constrained in constraint_slews:
                    index_1, index_2 = tables.order_indices(variables, {
                        "related_pin_transition": related, "constrained_pin_transition": constrained})
                    add("D", "CLK", timing_type, "", quantity, style["constraint"], index_1, index_2,
                        constraint_value(timing_type, quantity, related, constrained))

    for pin, base in (("CLK", 0.0018), ("D", 0.0019), ("RESET_B", 0.0035)):
        for quantity, scale in (("capacitance", 1.0), ("rise_capacitance", 1.04), ("fall_capacitance", 0.96)):
            add(pin, "", "", "", quantity, "", math.nan, math.nan, base * scale)
    return pd.DataFrame(rows)


def write(tmp_path, short, frame=None, corner="tt", vdd=None, temp=25.0, kit=None, name="out.lib"):
    kit = kit or make_kit(short)
    frame = flop_frame(short, corner) if frame is None else frame
    path = tmp_path / name
    write_library(path, kit, corner, VDD[short] if vdd is None else vdd, temp,
                  [STYLE[short]["cell"]], frame, COMMENT)
    return path


def run_tool(command, cwd):
    assert shutil.which(command[0]), f"{command[0]} is not on PATH"
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def assert_clean(output):
    problems = [line for line in output.splitlines() if re.search(r"warning|error", line, re.I)]
    assert not problems, "\n".join(problems)


# Tool reads

@pytest.mark.parametrize("short", ["sky130", "ihp"])
def test_opensta_reads_without_warning(tmp_path, short):
    path = write(tmp_path, short)
    script = tmp_path / "read.tcl"
    script.write_text(f'read_liberty {path.name}\nputs "cells [llength [get_lib_cells */*]]"\n')
    code, output = run_tool(["sta", "-no_init", "-no_splash", "-exit", script.name], tmp_path)
    assert code == 0, output
    assert_clean(output)
    assert "cells 1" in output, output


@pytest.mark.parametrize("short", ["sky130", "ihp"])
def test_a_clock_to_q_group_left_out_whole_reads_cleanly(tmp_path, short):
    # a delay grid that still misses drops every row of its arc, so no timing group is half there
    frame = flop_frame(short)
    clock_to_q = frame["timing_type"] == "rising_edge"
    assert clock_to_q.any()
    path = write(tmp_path, short, frame=frame[~clock_to_q])
    script = tmp_path / "read.tcl"
    script.write_text(f'read_liberty {path.name}\nputs "cells [llength [get_lib_cells */*]]"\n')
    code, output = run_tool(["sta", "-no_init", "-no_splash", "-exit", script.name], tmp_path)
    assert code == 0, output
    assert_clean(output)

    _, back = read_library(path)
    assert not (back["timing_type"] == "rising_edge").any()
    kept = frame[~clock_to_q & frame["timing_type"].isin(["setup_rising", "hold_rising"])]
    assert len(back[back["timing_type"].isin(["setup_rising", "hold_rising"])]) == len(kept) > 0
    assert "rising_edge" not in path.read_text()


def test_opensta_check_catches_a_warning(tmp_path):
    path = write(tmp_path, "sky130")
    path.write_text(path.read_text().replace('clocked_on : "CLK"', 'clocked_on : "CLKX"'))
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path.name}\n")
    _, output = run_tool(["sta", "-no_init", "-no_splash", "-exit", script.name], tmp_path)
    with pytest.raises(AssertionError, match="Warning"):
        assert_clean(output)


@pytest.mark.parametrize("short", ["sky130", "ihp"])
def test_yosys_reads_without_warning(tmp_path, short):
    path = write(tmp_path, short)
    code, output = run_tool(["yosys", "-p", f"read_liberty -lib {path.name}"], tmp_path)
    assert code == 0, output
    assert_clean(output)

    design = tmp_path / "flop.v"
    design.write_text(
        "module top(input clk, input d, input rn, output reg q);\n"
        "always @(posedge clk or negedge rn) if (!rn) q <= 0; else q <= d;\n"
        "endmodule\n"
    )
    script = f"read_liberty {path.name}; read_verilog flop.v; synth -top top; dfflibmap -liberty {path.name}"
    code, output = run_tool(["yosys", "-p", script], tmp_path)
    assert code == 0, output
    assert_clean(output)
    assert re.search(r"mapped 1 \$_DFF_PN0_ cells to \\" + STYLE[short]["cell"], output), output


# Round trip

@pytest.mark.parametrize("short", ["sky130", "ihp"])
def test_round_trip_gives_an_equal_frame(tmp_path, short):
    frame = flop_frame(short)
    path = write(tmp_path, short, frame=frame)
    header, back = read_library(path)

    assert header["library_name"] == f"ocflop_{short}_tt"
    assert header["corner"] == "tt"
    assert header["nom_voltage"] == VDD[short]
    assert header["nom_temperature"] == 25.0
    expected = tables.sort_frame(tables.validate(frame.assign(deck_hash="")))
    pd.testing.assert_frame_equal(tables.sort_frame(back), expected, check_exact=True)


def test_round_trip_keeps_seven_digits(tmp_path):
    frame = flop_frame("sky130", rounded=False)
    _, back = read_library(write(tmp_path, "sky130", frame=frame))
    merged = tables.sort_frame(back).merge(
        tables.sort_frame(tables.validate(frame)), on=tables.TABLE_KEY + ["index_1", "index_2"],
        how="outer", indicator=True,
    )
    assert (merged["_merge"] == "both").all()
    np.testing.assert_allclose(merged["value_x"], merged["value_y"], rtol=5e-7, atol=0)


def test_round_trip_of_midpoint_indices_is_exact(tmp_path):
    slews = [0.01, (0.01 + 0.025) / 2, 0.025, 0.06, 0.15, 0.35, 0.8, 1.5]
    frame = flop_frame("sky130", slews=slews)
    _, back = read_library(write(tmp_path, "sky130", frame=frame))
    assert sorted(set(back["index_1"][back["quantity"] == "cell_rise"])) == slews


def test_read_missing_file_fails(tmp_path):
    with pytest.raises(LibertyReadError, match="absent.lib"):
        read_library(tmp_path / "absent.lib")


def test_read_truncated_file_fails(tmp_path):
    path = write(tmp_path, "sky130")
    text = path.read_text()
    path.write_text(text[: len(text) * 2 // 3])
    with pytest.raises(LibertyReadError):
        read_library(path)


def test_read_short_values_row_fails(tmp_path):
    path = write(tmp_path, "sky130")
    text = path.read_text()
    text = re.sub(r'values \("([^",]+), ', r'values ("', text, count=1)
    path.write_text(text)
    with pytest.raises(LibertyReadError, match="values for a grid of"):
        read_library(path)


def test_read_unknown_group_in_timing_fails(tmp_path):
    path = write(tmp_path, "sky130")
    text = path.read_text().replace("cell_rise (", "output_current_rise (", 1)
    path.write_text(text)
    with pytest.raises(LibertyReadError, match="unexpected group output_current_rise"):
        read_library(path)


# Structure of the written file

def parsed_cell(path, short):
    library = parse_liberty(path.read_text())
    return library, library.get_group("cell", STYLE[short]["cell"])


def table_of(pin, timing_type, quantity):
    timing = [t for t in pin.get_groups("timing") if t.get("timing_type") == timing_type]
    assert len(timing) == 1
    return timing[0].get_group(quantity)


def numbers(attribute):
    return [float(x) for part in attribute for x in str(part.value).split(",")]


@pytest.mark.parametrize("short", ["sky130", "ihp"])
def test_constraint_index_order_follows_the_kit_template(tmp_path, short):
    path = write(tmp_path, short)
    library, cell = parsed_cell(path, short)
    style = STYLE[short]
    template = library.get_group("lu_table_template", style["constraint"])
    assert [str(template.get("variable_1")).strip('"'), str(template.get("variable_2")).strip('"')] == (
        style["constraint_variables"])

    pin = cell.get_group("pin", "D")
    for timing_type in ("setup_rising", "hold_rising"):
        table = table_of(pin, timing_type, "rise_constraint")
        assert table.args == [style["constraint"]]
        index_1, index_2 = numbers(table.get("index_1")), numbers(table.get("index_2"))
        values = np.array(numbers(table.get("values"))).reshape(len(index_1), len(index_2))
        for row, first in enumerate(index_1):
            for column, second in enumerate(index_2):
                by_name = dict(zip(style["constraint_variables"], (first, second)))
                expected = constraint_value(timing_type, "rise_constraint",
                                            by_name["related_pin_transition"], by_name["constrained_pin_transition"])
                assert values[row, column] == pytest.approx(expected, abs=1e-6)
        # The two axes matter: swapping them would change these entries
        assert values[0, -1] != pytest.approx(values[-1, 0], abs=1e-3)


def test_header_at_nominal_corner_changes_only_the_name(tmp_path):
    path = write(tmp_path, "sky130", corner="tt_025C_1v80")
    text = path.read_text()
    kit_text = (CASES / "stub_sky130_header.lib").read_text().rstrip()
    comment_end = text.index("*/\n") + 3
    written = text[comment_end:]
    assert written.startswith('library ("ocflop_sky130_tt_025C_1v80") {')
    assert written.split("\n", 1)[1].startswith(kit_text.split("\n", 1)[1] + "\n")
    assert COMMENT in text[:comment_end]
    assert "generated by ocflop" in text[:comment_end]


@pytest.mark.parametrize("short", ["sky130", "ihp"])
def test_header_takes_the_corner_supply_and_temperature(tmp_path, short):
    vdd = round(VDD[short] * 0.9, 6)
    path = write(tmp_path, short, corner="brownout", vdd=vdd, temp=-55.0)
    header, _ = read_library(path)
    assert header["library_name"] == f"ocflop_{short}_brownout"
    assert header["nom_voltage"] == vdd and header["voltage"] == vdd
    assert header["nom_temperature"] == -55.0 and header["temperature"] == -55.0
    if short == "sky130":
        assert header["voltage_map"] == {"VGND": 0.0, "VNB": 0.0, "VPB": vdd, "VPWR": vdd}
    text = path.read_text()
    assert 'default_operating_conditions : ' in text
    assert re.search(r"operating_conditions \(\"?(tt_025C_1v80|stub_ihp_typ_1p20V_25C)\"?\)", text)


@pytest.mark.parametrize("temp, flagged", [(-40.0, False), (-40.5, True), (125.0, False), (125.5, True)])
def test_temperature_outside_qualified_range_is_flagged(tmp_path, temp, flagged):
    header, _ = read_library(write(tmp_path, "sky130", temp=temp))
    assert ("model extrapolation" in header["comment"]) is flagged


def test_header_without_nom_voltage_refused(tmp_path):
    kit = make_kit("sky130")
    kit.header.text = re.sub(r"\n\s*nom_voltage[^\n]*", "", kit.header.text)
    with pytest.raises(LibertyError, match="no nom_voltage"):
        write(tmp_path, "sky130", kit=kit)
    assert list(tmp_path.iterdir()) == []


def test_malformed_corner_refused(tmp_path):
    with pytest.raises(LibertyError, match="malformed corner"):
        write(tmp_path, "sky130", frame=flop_frame("sky130", corner="tt 25"), corner="tt 25")


def test_pins_limits_and_groups(tmp_path):
    _, cell = parsed_cell(write(tmp_path, "sky130"), "sky130")
    assert cell.get("area") == 25.024
    ff = cell.get_group("ff")
    assert ff.args == ["IQ", "IQ_N"]
    assert str(ff.get("clear")).strip('"') == "!RESET_B"
    assert [g.args[0] for g in cell.get_groups("pg_pin")] == ["VGND", "VPWR"]

    clock = cell.get_group("pin", "CLK")
    assert str(clock.get("clock")) == "true"
    assert str(clock.get("related_power_pin")).strip('"') == "VPWR"
    assert clock.get("max_transition") == 1.5
    reset = cell.get_group("pin", "RESET_B")
    assert reset.get_groups("timing") == []
    assert reset.get("capacitance") == 0.0035
    output = cell.get_group("pin", "Q")
    assert output.get("max_capacitance") == 0.5
    assert str(output.get("function")).strip('"') == "IQ"


def test_ihp_has_no_power_pin_references(tmp_path):
    text = write(tmp_path, "ihp").read_text()
    assert "pg_pin" not in text and "related_power_pin" not in text


def test_no_number_from_the_kit_pin_attributes(tmp_path):
    text = write(tmp_path, "sky130").read_text()
    for value in SENTINELS.values():
        assert ("%g" % value) not in text


@pytest.mark.parametrize("constraint_top, expected", [(1.6, 1.6), (1.4, 1.5)])
def test_max_transition_is_the_largest_slew_index(tmp_path, constraint_top, expected):
    frame = flop_frame("sky130", constraint_slews=[0.01, 0.5, constraint_top])
    _, cell = parsed_cell(write(tmp_path, "sky130", frame=frame), "sky130")
    for name in ("CLK", "D", "RESET_B"):
        assert cell.get_group("pin", name).get("max_transition") == expected


def reset_arc_rows(short, loads):
    rows = []
    for quantity in ("cell_fall", "fall_transition"):
        for slew in SLEWS:
            for load in loads:
                rows.append({
                    "corner": "tt", "cell": STYLE[short]["cell"], "pin": "Q", "related_pin": "RESET_B",
                    "timing_type": "clear", "timing_sense": "positive_unate", "when": "",
                    "quantity": quantity, "template": STYLE[short]["delay"], "index_1": slew,
                    "index_2": load, "value": seven_digits(delay_value(quantity, slew, load)),
                    "deck_hash": HASH,
                })
    return pd.DataFrame(rows)


@pytest.mark.parametrize("reset_top, expected", [(0.4, 0.4), (0.6, 0.5)])
def test_max_capacitance_is_the_smallest_last_load(tmp_path, reset_top, expected):
    frame = pd.concat([flop_frame("sky130"), reset_arc_rows("sky130", LOADS[:-1] + [reset_top])],
                      ignore_index=True)
    path = write(tmp_path, "sky130", frame=frame)
    _, cell = parsed_cell(path, "sky130")
    output = cell.get_group("pin", "Q")
    assert output.get("max_capacitance") == expected
    assert [str(t.get("timing_type")) for t in output.get_groups("timing")] == ["rising_edge", "clear"]


def test_timing_group_attributes(tmp_path):
    frame = flop_frame("sky130")
    pulse = pd.DataFrame([{
        "corner": "tt", "cell": STYLE["sky130"]["cell"], "pin": "CLK", "related_pin": "CLK",
        "timing_type": "min_pulse_width", "timing_sense": "", "when": "", "quantity": quantity,
        "template": "constraint_3_0_1", "index_1": slew, "index_2": math.nan, "value": 0.2 + slew,
        "deck_hash": HASH} for quantity in ("rise_constraint", "fall_constraint") for slew in CONSTRAINT_SLEWS])
    path = write(tmp_path, "sky130", frame=pd.concat([frame, pulse], ignore_index=True))
    _, cell = parsed_cell(path, "sky130")
    clock_timing = cell.get_group("pin", "CLK").get_group("timing")
    assert str(clock_timing.get("related_output_pin")).strip('"') == "Q"
    assert numbers(clock_timing.get_group("fall_constraint").get("values")) == [0.21, 0.7, 1.7]
    q_timing = cell.get_group("pin", "Q").get_group("timing")
    assert str(q_timing.get("timing_sense")) == "non_unate"
    setup = table_of(cell.get_group("pin", "D"), "setup_rising", "fall_constraint").args
    assert setup == ["vio_3_3_1"]
    assert "timing_sense" not in [a.name for t in cell.get_group("pin", "D").get_groups("timing")
                                  for a in t.attributes]


def test_when_and_sdf_cond_come_from_the_structure(tmp_path):
    kit = make_kit("sky130")
    cell = kit.cell(STYLE["sky130"]["cell"])
    cell.timing.append(Arc("D", "CLK", "setup_rising", None, "!RESET_B", "RESET_B == 1'b0", None, {}))
    frame = flop_frame("sky130")
    setup = frame[frame["timing_type"] == "setup_rising"].assign(when="!RESET_B")
    path = write(tmp_path, "sky130", frame=pd.concat([frame, setup], ignore_index=True), kit=kit)
    _, parsed = parsed_cell(path, "sky130")
    conditioned = [t for t in parsed.get_group("pin", "D").get_groups("timing") if t.get("when") is not None]
    assert len(conditioned) == 1
    assert str(conditioned[0].get("sdf_cond")).strip('"') == "RESET_B == 1'b0"


# Refusals

def test_missing_entry_refused_and_nothing_written(tmp_path):
    frame = flop_frame("sky130").drop(index=5)
    with pytest.raises(LibertyError, match="CLK->Q rising_edge non_unate cell_rise: missing entry"):
        write(tmp_path, "sky130", frame=frame)
    assert list(tmp_path.iterdir()) == []


def test_existing_file_survives_a_refused_write(tmp_path):
    path = write(tmp_path, "sky130")
    before = path.read_text()
    with pytest.raises(LibertyError):
        write(tmp_path, "sky130", frame=flop_frame("sky130").drop(index=5))
    assert path.read_text() == before
    assert [p.name for p in tmp_path.iterdir()] == ["out.lib"]


def test_arc_not_in_the_structure_refused(tmp_path):
    frame = flop_frame("sky130")
    frame.loc[frame["timing_type"] == "hold_rising", "timing_type"] = "hold_falling"
    with pytest.raises(LibertyError, match="hold_falling is not an arc"):
        write(tmp_path, "sky130", frame=frame)


def test_timing_sense_comes_from_the_tables(tmp_path):
    kit = make_kit("sky130")
    cell = kit.cell(STYLE["sky130"]["cell"])
    cell.timing[0] = Arc("Q", "CLK", "rising_edge", "positive_unate", None, None, None, {})
    cell.timing.insert(1, Arc("Q", "CLK", "rising_edge", "negative_unate", None, None, None, {}))
    _, parsed = parsed_cell(write(tmp_path, "sky130", kit=kit), "sky130")
    senses = [str(t.get("timing_sense")) for t in parsed.get_group("pin", "Q").get_groups("timing")]
    assert senses == ["non_unate"]


def test_pin_not_in_the_cell_refused(tmp_path):
    frame = flop_frame("sky130")
    frame.loc[frame["pin"] == "RESET_B", "pin"] = "SET_B"
    with pytest.raises(LibertyError, match=r"pins \['SET_B'\]"):
        write(tmp_path, "sky130", frame=frame)


@pytest.mark.parametrize("quantity", ["capacitance", "rise_capacitance", "fall_capacitance"])
def test_input_without_capacitance_refused(tmp_path, quantity):
    frame = flop_frame("sky130")
    frame = frame[~((frame["pin"] == "D") & (frame["quantity"] == quantity))]
    with pytest.raises(LibertyError, match=f"pin D: no {quantity}"):
        write(tmp_path, "sky130", frame=frame)


def test_cell_without_tables_at_the_corner_refused(tmp_path):
    with pytest.raises(LibertyError, match="no tables at corner ss"):
        write(tmp_path, "sky130", frame=flop_frame("sky130", corner="tt"), corner="ss")


def test_template_missing_from_the_header_refused(tmp_path):
    frame = flop_frame("sky130")
    frame.loc[frame["template"] == "vio_3_3_1", "template"] = "vio_9_9_9"
    with pytest.raises(LibertyError, match="template vio_9_9_9 is in neither the kit header nor its structure"):
        write(tmp_path, "sky130", frame=frame)


def test_table_rank_must_match_the_template(tmp_path):
    frame = flop_frame("sky130")
    rows = frame[frame["quantity"] == "cell_rise"]
    one_dimensional = rows[rows["index_2"] == LOADS[0]].assign(index_2=math.nan, template="vio_3_3_1")
    frame = pd.concat([frame[frame["quantity"] != "cell_rise"], one_dimensional], ignore_index=True)
    with pytest.raises(LibertyError, match="template vio_3_3_1 has 2 variables, the table has 1"):
        write(tmp_path, "sky130", frame=frame)


def test_comment_cannot_close_the_block(tmp_path):
    kit = make_kit("sky130")
    with pytest.raises(LibertyError, match=r"\*/"):
        write_library(tmp_path / "x.lib", kit, "tt", 1.8, 25.0, [STYLE["sky130"]["cell"]],
                      flop_frame("sky130"), "bad */ comment")


# The kits' own headers and cell structures

def kit_frame(kit):
    """Invented smooth values on every timing table of the kit's structure, indexed as the kit indexes them."""
    rows = []
    for name in kit.cells:
        cell = kit.cell(name)
        for arc in cell.timing:
            for quantity, shape in arc.tables.items():
                if quantity not in tables.TABLE_QUANTITIES:
                    continue
                for first in shape.index_1:
                    for second in shape.index_2 if shape.index_2 is not None else [math.nan]:
                        value = 0.1 + 0.3 * first + (0.0 if math.isnan(second) else 2.0 * second)
                        rows.append({
                            "corner": kit.nominal_corner, "cell": name, "pin": arc.pin,
                            "related_pin": arc.related_pin, "timing_type": arc.timing_type,
                            "timing_sense": arc.timing_sense or "", "when": arc.when or "",
                            "quantity": quantity, "template": shape.template, "index_1": first,
                            "index_2": second, "value": seven_digits(value), "deck_hash": HASH,
                        })
        for pin in cell.pins.values():
            if pin.direction.strip('"') == "input":
                for quantity in tables.PIN_QUANTITIES:
                    rows.append({
                        "corner": kit.nominal_corner, "cell": name, "pin": pin.name, "related_pin": "",
                        "timing_type": "", "timing_sense": "", "when": "", "quantity": quantity,
                        "template": "", "index_1": math.nan, "index_2": math.nan, "value": 0.002,
                        "deck_hash": HASH,
                    })
    return pd.DataFrame(rows)


KIT_CONSTRAINT_TEMPLATE = {
    "sky130": ("vio_3_3_1", "related_pin_transition"),
    "ihp-sg13g2": ("CONSTRAINT_4x4", "constrained_pin_transition"),
}


@pytest.mark.parametrize("kit_name", ["sky130", "ihp-sg13g2"])
def test_kit_header_and_every_kit_cell(tmp_path, kit_name):
    kit = load_kit(kit_name)
    frame = kit_frame(kit)
    structure = tables.structure_of(kit.nominal_corner, [kit.cell(name) for name in kit.cells])
    tables.validate(frame, structure=structure)

    path = tmp_path / f"{kit.short}.lib"
    write_library(path, kit, kit.nominal_corner, kit.vdd, kit.temp, kit.cells, frame, COMMENT)

    text = path.read_text()
    body = text[text.index("*/\n") + 3:]
    kit_text = kit.header.text.rstrip()
    assert body.split("\n", 1)[1].startswith(kit_text.split("\n", 1)[1])

    script = tmp_path / "read.tcl"
    script.write_text(f'read_liberty {path.name}\nputs "cells [llength [get_lib_cells */*]]"\n')
    code, output = run_tool(["sta", "-no_init", "-no_splash", "-exit", script.name], tmp_path)
    assert code == 0, output
    assert_clean(output)
    assert f"cells {len(kit.cells)}" in output, output

    code, output = run_tool(["yosys", "-p", f"read_liberty -lib {path.name}; read_liberty {path.name}"], tmp_path)
    assert code == 0, output
    assert_clean(output)

    header, back = read_library(path)
    template, first_variable = KIT_CONSTRAINT_TEMPLATE[kit_name]
    assert header["templates"][template][0] == first_variable
    assert (frame["template"] == template).any()
    pd.testing.assert_frame_equal(
        tables.sort_frame(back), tables.sort_frame(tables.validate(frame.assign(deck_hash=""))), check_exact=True
    )
    tables.validate(back, structure=structure)


# Interpolation

INDEX_1 = np.array([0.1, 0.3, 0.7])
INDEX_2 = np.array([1.0, 2.0, 4.0, 8.0])
# Not bilinear in any cell, so the interval choice shows in the result
VALUES = np.array([
    [1.0, 2.0, 3.5, 9.0],
    [1.5, 3.1, 4.0, 10.0],
    [2.5, 3.3, 7.0, 15.0],
])


def bilinear_reference(x1, x2, low_1, low_2):
    a1, b1 = INDEX_1[low_1], INDEX_1[low_1 + 1]
    a2, b2 = INDEX_2[low_2], INDEX_2[low_2 + 1]
    t, u = (x1 - a1) / (b1 - a1), (x2 - a2) / (b2 - a2)
    return ((1 - t) * (1 - u) * VALUES[low_1, low_2] + t * (1 - u) * VALUES[low_1 + 1, low_2]
            + (1 - t) * u * VALUES[low_1, low_2 + 1] + t * u * VALUES[low_1 + 1, low_2 + 1])


def test_interpolation_exact_at_grid_points():
    for row, x1 in enumerate(INDEX_1):
        for column, x2 in enumerate(INDEX_2):
            assert interpolate(INDEX_1, INDEX_2, VALUES, x1, x2) == pytest.approx(VALUES[row, column], abs=1e-12)


def test_interpolation_against_a_hand_calculation():
    # x1 = 0.2 is halfway in [0.1, 0.3]; x2 = 3 is halfway in [2, 4]
    # 0.25 * (2.0 + 3.5 + 3.1 + 4.0) = 3.15
    assert interpolate(INDEX_1, INDEX_2, VALUES, 0.2, 3.0) == pytest.approx(3.15, abs=1e-12)


def test_interpolation_on_a_cell_whose_corners_all_differ():
    values = np.array([[1.0, 2.0], [3.0, 7.0]])
    # t = 0.25, u = 0.75: 0.1875 * 1 + 0.0625 * 3 + 0.5625 * 2 + 0.1875 * 7 = 2.8125
    assert interpolate([0.0, 1.0], [0.0, 2.0], values, 0.25, 1.5) == pytest.approx(2.8125, abs=1e-12)


def test_interpolation_in_the_last_interval_of_both_axes():
    value = interpolate(INDEX_1, INDEX_2, VALUES, 0.6, 7.0)
    assert value == pytest.approx(bilinear_reference(0.6, 7.0, 1, 2), abs=1e-12)


@pytest.mark.parametrize("x1, x2, low_1, low_2", [
    (1.0, 10.0, 1, 2),
    (0.02, 0.5, 0, 0),
    (0.02, 10.0, 0, 2),
    (1.0, 0.5, 1, 0),
])
def test_extrapolation_uses_the_edge_interval(x1, x2, low_1, low_2):
    value = interpolate(INDEX_1, INDEX_2, VALUES, x1, x2)
    assert value == pytest.approx(bilinear_reference(x1, x2, low_1, low_2), abs=1e-12)


def test_extrapolation_by_hand():
    # Beyond the top corner t = (1.0 - 0.3) / 0.4 = 1.75 and u = (10 - 4) / 4 = 1.5, so
    # 0.375 * 4 - 0.875 * 7 - 1.125 * 10 + 2.625 * 15 = 23.5
    assert interpolate(INDEX_1, INDEX_2, VALUES, 1.0, 10.0) == pytest.approx(23.5, abs=1e-12)


def test_one_dimensional_interpolation():
    index, values = [0.01, 0.5, 1.5], [0.2, 0.7, 1.9]
    assert interpolate(index, None, values, 0.5) == pytest.approx(0.7)
    assert interpolate(index, None, values, 1.0) == pytest.approx(1.3)
    assert interpolate(index, None, values, 2.0) == pytest.approx(2.5)
    assert interpolate(index, None, values, 0.0) == pytest.approx(0.2 - 0.01 * 0.5 / 0.49)
    np.testing.assert_allclose(interpolate(index, None, values, [0.5, 1.0]), [0.7, 1.3])


def test_single_point_axis_is_constant_along_it():
    assert interpolate([0.1], [1.0, 2.0], [[3.0, 5.0]], 9.0, 1.5) == pytest.approx(4.0)
    assert interpolate([0.1], None, [3.0], -1.0) == pytest.approx(3.0)


@pytest.mark.parametrize("index_1, values", [
    ([0.3, 0.1, 0.7], VALUES),
    ([0.1, 0.1, 0.7], VALUES),
    (INDEX_1, VALUES[:, :3]),
    (INDEX_1, np.where(VALUES == 4.0, np.nan, VALUES)),
])
def test_bad_tables_refused(index_1, values):
    with pytest.raises(ValueError):
        interpolate(index_1, INDEX_2, values, 0.2, 2.0)


def opensta_table_values(tmp_path, short, path, commands):
    """The table values that OpenSTA's report_dcalc commands print for one instance u1 of the
    flop, clocked at 10 ns, with the written library."""
    (tmp_path / "top.v").write_text(
        "module top(clk, d, rn, q);\ninput clk, d, rn;\noutput q;\n"
        f"{STYLE[short]['cell']} u1 (.CLK(clk), .D(d), .RESET_B(rn), .Q(q));\nendmodule\n"
    )
    lines = [f"read_liberty {path.name}", "read_verilog top.v", "link_design top",
             "create_clock -name clk -period 10 [get_ports clk]", *commands]
    script = tmp_path / "dcalc.tcl"
    script.write_text("\n".join(lines) + "\n")
    code, output = run_tool(["sta", "-no_init", "-no_splash", "-exit", script.name], tmp_path)
    assert code == 0, output
    assert_clean(output)
    return [float(v) for v in re.findall(r"Table value = (\S+)", output)], output


def test_interpolation_matches_opensta(tmp_path):
    frame = flop_frame("sky130")
    path = write(tmp_path, "sky130", frame=frame)
    points = [(0.1, 0.03), (0.035, 0.0012), (1.2, 0.3), (2.0, 0.7), (0.005, 0.0002), (0.06, 0.005)]
    commands = []
    for slew, load in points:
        commands += [f"set_clock_transition {slew} [get_clocks clk]", f"set_load {load} [get_ports q]",
                     "report_dcalc -from u1/CLK -to u1/Q -digits 7"]

    # report_dcalc gives rise delay, rise slew, fall delay, fall slew for each point
    reported, output = opensta_table_values(tmp_path, "sky130", path, commands)
    assert len(reported) == 4 * len(points), output
    order = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
    for number, (slew, load) in enumerate(points):
        for offset, quantity in enumerate(order):
            index_1, index_2, values = tables.table_grid(frame[frame["quantity"] == quantity])
            ours = interpolate(index_1, index_2, values, slew, load)
            assert reported[4 * number + offset] == pytest.approx(ours, rel=2e-6, abs=2e-7), (quantity, slew, load)


# Refined constraint grids

SIZE_TEMPLATE = {"sky130": "vio_{n1}_{n2}_1", "ihp": "CONSTRAINT_{n1}x{n2}"}
REFINED_RELATED = [0.01, 0.255, 0.5, 1.0, 1.5]


def refined(short):
    """A frame whose D tables hold five CLK slews and the kit's three D slews, and a kit that
    knows their size-named template."""
    style = STYLE[short]
    frame = flop_frame(short, constraint_slews=REFINED_RELATED)
    variables = style["constraint_variables"]
    position = variables.index("constrained_pin_transition") + 1
    constraint = frame["quantity"].str.endswith("_constraint")
    frame = frame[~constraint | frame[f"index_{position}"].isin(CONSTRAINT_SLEWS)].copy()
    sizes = {"related_pin_transition": len(REFINED_RELATED), "constrained_pin_transition": len(CONSTRAINT_SLEWS)}
    name = SIZE_TEMPLATE[short].format(n1=sizes[variables[0]], n2=sizes[variables[1]])
    frame.loc[frame["quantity"].str.endswith("_constraint"), "template"] = name
    kit = make_kit(short)
    kit.templates[name] = Template(name, variables, [list(range(1, sizes[v] + 1)) for v in variables])
    return frame, kit, name


@pytest.mark.parametrize("short", ["sky130", "ihp"])
def test_refined_tables_get_a_template_named_for_their_size(tmp_path, short):
    frame, kit, name = refined(short)
    path = write(tmp_path, short, frame=frame, kit=kit)
    text = path.read_text()
    assert text.count(f'lu_table_template ("{name}")') == 1
    assert text.index(f'lu_table_template ("{name}")') < text.index("cell (")
    assert text.count(f'_constraint ("{name}")') == 4

    _, back = read_library(path)
    expected = tables.sort_frame(tables.validate(frame.assign(deck_hash="")))
    pd.testing.assert_frame_equal(tables.sort_frame(back), expected, check_exact=True)

    script = tmp_path / "read.tcl"
    script.write_text(f'read_liberty {path.name}\nputs "cells [llength [get_lib_cells */*]]"\n')
    code, output = run_tool(["sta", "-no_init", "-no_splash", "-exit", script.name], tmp_path)
    assert code == 0, output
    assert_clean(output)
    code, output = run_tool(["yosys", "-p", f"read_liberty -lib {path.name}"], tmp_path)
    assert code == 0, output
    assert_clean(output)



@pytest.mark.parametrize("short", ["sky130", "ihp"])
def test_opensta_reads_refined_tables_by_their_variable_names(tmp_path, short):
    # OpenSTA looks up each slew on the axis that the template names for it, so a template
    # whose variables are written in the other order gives the other entry
    frame, kit, name = refined(short)
    path = write(tmp_path, short, frame=frame, kit=kit)
    library, _ = parsed_cell(path, short)
    template = library.get_group("lu_table_template", name)
    assert [str(template.get(f"variable_{n}")).strip('"') for n in (1, 2)] == STYLE[short]["constraint_variables"]

    # off the grid on both axes, each point in the last interval of one axis
    points = [(1.2, 0.3), (0.3, 1.2)]
    commands = ["set_input_delay 1 -clock clk [get_ports d]"]
    for related, constrained in points:
        commands += [f"set_clock_transition {related} [get_clocks clk]",
                     f"set_input_transition {constrained} [get_ports d]",
                     "report_dcalc -max -from u1/CLK -to u1/D -digits 7",
                     "report_dcalc -min -from u1/CLK -to u1/D -digits 7"]

    # each report gives the D rising check, then D falling
    reported, output = opensta_table_values(tmp_path, short, path, commands)
    expected = []
    for related, constrained in points:
        for timing_type in ("setup_rising", "hold_rising"):
            expected += [constraint_value(timing_type, quantity, related, constrained)
                         for quantity in ("rise_constraint", "fall_constraint")]
    assert reported == pytest.approx(expected, abs=1e-6), output
