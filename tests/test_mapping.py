# Yosys register mapping and OpenSTA reading of our Liberty files
import json
import os
import re
import subprocess
from pathlib import Path
from string import Template

import pytest

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "tests" / "cases" / "small_design.v"
READ_CHECK = ROOT / "sta" / "read_check.tcl"
COMMITTED = ["liberty/sky130/tt_025C_1v80.lib", "liberty/ihp/typ_1p20V_25C.lib"]

# count[3:0], shift[2:0] and match
REGISTER_BITS = 8

# Yosys internal flop and latch types, coarse and fine ($dff, $adffe, $_DFF_PN0_, $_SR_NN_ ...)
INTERNAL_STATE = re.compile(r"^\$_?(a|s|al|ad)?(dff|dlatch|sr|ff)", re.IGNORECASE)


class MappingError(AssertionError):
    pass


def map_libraries():
    listed = os.environ.get("OCFLOP_MAP_LIBS")
    names = COMMITTED if listed is None else listed.split()
    if not names:
        # pytest skips an empty parameter set, so an empty list becomes one failing case.
        return [""]
    return names


def resolve(name):
    if not name:
        raise MappingError("OCFLOP_MAP_LIBS is set but names no Liberty file")
    path = Path(name)
    if not path.is_absolute():
        path = ROOT / path
    if not path.is_file():
        raise MappingError(f"Liberty file {name} is missing")
    return path


def run_yosys(script, workdir):
    result = subprocess.run(
        ["yosys", "-q", "-l", "yosys.log", "-p", script],
        cwd=workdir, capture_output=True, text=True, timeout=600,
    )
    if result.returncode == 0:
        return
    log = Path(workdir, "yosys.log")
    text = log.read_text() if log.exists() else result.stderr
    errors = [line for line in text.splitlines() if line.startswith("ERROR")]

    # dfflibmap stops with an error when no library flop can take a register.
    if any("cannot be legalized" in line for line in errors):
        raise MappingError("registers stay unmapped: " + "; ".join(errors))
    raise MappingError(f"yosys failed (exit {result.returncode}):\n{text[-2000:]}")


def cell_types(netlist):
    modules = json.loads(netlist.read_text())["modules"]
    cells = modules["small_design"]["cells"].values()
    return [cell["type"] for cell in cells]


def map_registers(liberty, workdir):
    # Only the registers are mapped, because a library may hold nothing but the flop.
    path = resolve(liberty)
    before = Path(workdir, "generic.json")
    after = Path(workdir, "mapped.json")
    run_yosys(
        f"read_verilog {DESIGN}; synth -top small_design; write_json {before}; "
        f"dfflibmap -liberty {path}; write_json {after}",
        workdir,
    )

    generic = [kind for kind in cell_types(before) if INTERNAL_STATE.match(kind)]
    if len(generic) != REGISTER_BITS:
        raise MappingError(f"synthesis kept {len(generic)} register bits, expected {REGISTER_BITS}")

    mapped = cell_types(after)
    left = sorted(kind for kind in mapped if INTERNAL_STATE.match(kind))
    if left:
        raise MappingError(f"{path.name}: {len(left)} registers stay unmapped: {', '.join(sorted(set(left)))}")

    library_cells = [kind for kind in mapped if not kind.startswith("$")]
    if len(library_cells) != REGISTER_BITS:
        raise MappingError(f"{path.name}: {len(library_cells)} library cells for {REGISTER_BITS} registers")
    return sorted(set(library_cells))


def read_with_sta(liberty):
    path = resolve(liberty)
    result = subprocess.run(
        ["sta", "-no_init", "-no_splash", "-exit", str(READ_CHECK)],
        env={**os.environ, "OCFLOP_LIBERTY": str(path)},
        capture_output=True, text=True, timeout=600,
    )
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise MappingError(f"sta failed on {path.name} (exit {result.returncode}):\n{output}")
    warnings = [line for line in output.splitlines() if re.match(r"\s*(Warning|Error)", line)]
    if warnings:
        raise MappingError(f"sta warns on {path.name}:\n" + "\n".join(warnings))
    if "read_check: done" not in output:
        raise MappingError(f"sta did not finish reading {path.name}:\n{output}")
    return output


def read_with_yosys(liberty, workdir):
    path = resolve(liberty)
    result = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}"], cwd=workdir,
                            capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise MappingError(f"yosys failed on {path.name} (exit {result.returncode}):\n{output[-2000:]}")
    warnings = [line for line in output.splitlines() if re.match(r"\s*(Warning|ERROR)", line)]
    if warnings:
        raise MappingError(f"yosys warns on {path.name}:\n" + "\n".join(warnings))


# our Liberty files

@pytest.mark.parametrize("liberty", map_libraries())
def test_registers_map(liberty, tmp_path):
    assert map_registers(liberty, tmp_path)


@pytest.mark.parametrize("liberty", map_libraries())
def test_sta_reads_without_warning(liberty):
    read_with_sta(liberty)


@pytest.mark.parametrize("liberty", map_libraries())
def test_yosys_reads_without_warning(liberty, tmp_path):
    read_with_yosys(liberty, tmp_path)


# stand-in libraries

HEADER = """library (standin) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  nom_process : 1;
  nom_voltage : 1.0;
  nom_temperature : 25;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
"""

INVERTER = """  cell (standin_inv) {
    area : 1;
    pin (A) { direction : input; capacitance : 0.001; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.1"); }
        cell_fall (scalar) { values ("0.1"); }
        rise_transition (scalar) { values ("0.1"); }
        fall_transition (scalar) { values ("0.1"); }
      }
    }
  }
"""

FLOP = """  cell (standin_$name) {
    area : 4;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      $clear
    }
    pin (CLK) { direction : input; clock : true; capacitance : 0.001; }
    pin (D) {
      direction : input;
      capacitance : 0.001;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.1"); }
        fall_constraint (scalar) { values ("0.1"); }
      }
    }
    $reset_pin
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (scalar) { values ("0.2"); }
        cell_fall (scalar) { values ("0.2"); }
        rise_transition (scalar) { values ("0.1"); }
        fall_transition (scalar) { values ("0.1"); }
      }
    }
  }
"""


def standin(tmp_path, *cells):
    path = tmp_path / "standin.lib"
    path.write_text(HEADER + "".join(cells) + "}\n")
    return str(path)


def flop(reset):
    if reset:
        fields = dict(name="dfrtp", clear='clear : "!RESET_B";',
                      reset_pin="pin (RESET_B) { direction : input; capacitance : 0.001; }")
    else:
        fields = dict(name="dfxtp", clear="", reset_pin="")
    return Template(FLOP).substitute(fields)


def test_standin_reset_flop_maps(tmp_path):
    assert map_registers(standin(tmp_path, INVERTER, flop(reset=True)), tmp_path) == ["standin_dfrtp"]
    read_with_sta(str(tmp_path / "standin.lib"))


def test_library_without_flop_fails(tmp_path):
    with pytest.raises(MappingError, match="stay unmapped"):
        map_registers(standin(tmp_path, INVERTER), tmp_path)


def test_flop_without_reset_fails(tmp_path):
    with pytest.raises(MappingError, match=r"stay unmapped: .*\$_DFF"):
        map_registers(standin(tmp_path, INVERTER, flop(reset=False)), tmp_path)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(MappingError, match="missing"):
        map_registers(str(tmp_path / "absent.lib"), tmp_path)
    with pytest.raises(MappingError, match="missing"):
        read_with_sta(str(tmp_path / "absent.lib"))


def test_empty_library_list_fails(monkeypatch):
    monkeypatch.setenv("OCFLOP_MAP_LIBS", "  ")
    names = map_libraries()
    with pytest.raises(MappingError, match="names no Liberty"):
        resolve(names[0])


def test_garbled_liberty_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(HEADER + INVERTER[: len(INVERTER) // 2])
    with pytest.raises(MappingError, match="yosys failed"):
        map_registers(str(path), tmp_path)
    with pytest.raises(MappingError, match="sta failed"):
        read_with_sta(str(path))


def test_yosys_refusal_fails(tmp_path):
    # read_liberty is lenient about attributes, so the planted fault is a pin given twice
    library = tmp_path / "twice.lib"
    library.write_text(HEADER + "  cell (twice) { area : 1; pin (A) { direction : input; }\n"
                       "    pin (A) { direction : input; } }\n}\n")
    with pytest.raises(MappingError):
        read_with_yosys(str(library), tmp_path)


def test_sta_warning_fails(tmp_path):
    path = standin(tmp_path, INVERTER.replace('related_pin : "A"', 'related_pin : "Z"'))
    with pytest.raises(MappingError, match="sta warns"):
        read_with_sta(path)
