import os
import re
from pathlib import Path

import pytest

from ocflop.kit import DELAY_STEP, KIT_DIR, KNOWN_KITS, SEARCH_STEP, KitError, load_kit
from ocflop.views import LibertyHeader

CASES = Path(__file__).parent / "cases"
DFRTP = "sky130_fd_sc_hd__dfrtp_4"
DFRBP = "sg13g2_dfrbp_1"


@pytest.fixture(scope="module")
def sky130():
    return load_kit("sky130")


@pytest.fixture(scope="module")
def ihp():
    return load_kit("ihp")


def lef_area(lef: Path, cell: str) -> float:
    text = lef.read_text()
    body = text[text.index(f"MACRO {cell}\n"):]
    width, height = re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body).groups()
    return float(width) * float(height)


def kit_copy(tmp_path: Path, kit: str, key: str, value: str) -> Path:
    text = (KIT_DIR / f"{kit}.toml").read_text()
    if not value.startswith("["):
        value = f'"{value}"'
    text, count = re.subn(rf"^{key} = .*$", f"{key} = {value}", text, flags=re.M)
    assert count == 1
    path = tmp_path / f"{kit}.toml"
    path.write_text(text)
    return path


# kits and aliases

def test_kit_identity(sky130, ihp):
    assert KNOWN_KITS == ("sky130", "ihp-sg13g2")
    assert (sky130.name, sky130.short, sky130.signoff_kit) == ("sky130", "sky130", "sky130hd")
    assert (ihp.name, ihp.short, ihp.signoff_kit) == ("ihp-sg13g2", "ihp", "ihp-sg13g2")
    assert (sky130.nominal_corner, sky130.vdd, sky130.temp) == ("tt_025C_1v80", 1.8, 25.0)
    assert (ihp.nominal_corner, ihp.vdd, ihp.temp) == ("typ_1p20V_25C", 1.2, 25.0)
    assert load_kit("ihp-sg13g2").cells == ihp.cells == [DFRBP, "sg13g2_mux2_2", "sg13g2_a21oi_1"]
    assert DFRTP in sky130.cells and len(sky130.cells) == 5


def test_unknown_kit_names_known_ones():
    with pytest.raises(KitError) as error:
        load_kit("nokit")
    assert "nokit" in str(error.value)
    for name in KNOWN_KITS:
        assert name in str(error.value)


def test_unset_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        load_kit("sky130")
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(KitError, match="PDK_ROOT"):
        load_kit("ihp")


# models

def test_models_sky130(sky130):
    root = os.environ["PDK_ROOT"]
    assert sky130.model_lines == [f".lib {root}/sky130A/libs.tech/combined/sky130.lib.spice tt"]
    assert sky130.spiceinit is None
    assert sky130.env == {"PDK_ROOT": root}
    names = [path.name for path in sky130.model_files]
    assert names[0] == "sky130.lib.spice"
    assert "parameters_fet_tt.spice" in names and "models_fet.spice" in names
    assert "parameters_fet_ss.spice" not in names and "parameters_fet_ff.spice" not in names
    assert all(path.is_file() for path in sky130.model_files)


def test_models_ihp(ihp):
    assert ihp.model_lines == [".lib cornerMOSlv.lib mos_tt"]
    assert ihp.spiceinit.name == ".spiceinit" and ihp.spiceinit.is_file()
    assert ihp.env == {"PDK": "ihp-sg13g2", "PDK_ROOT": os.environ["PDK_ROOT"]}
    names = [path.name for path in ihp.model_files]
    assert names[0] == ".spiceinit"
    assert {"psp103.osdi", "cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib"} <= set(names)
    assert "sg13g2_moshv_mod.lib" not in names and "sg13g2_moslv_mismatch.lib" not in names


# Liberty header

def test_header_sky130(sky130):
    header = sky130.header
    assert header.library_name == "sky130_fd_sc_hd__tt_025C_1v80"
    assert header.text.startswith("library (") and "cell (" not in header.text
    assert (header.time_unit_s, header.cap_unit_f) == (1e-9, 1e-12)
    assert (header.voltage_unit_v, header.current_unit_a, header.leakage_power_unit_w) == (1.0, 1e-3, 1e-9)
    assert header.input_threshold_pct_rise == header.output_threshold_pct_fall == 50.0
    assert (header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_fall) == (20.0, 80.0)
    assert (header.nom_voltage, header.nom_temperature) == (1.8, 25.0)

    vio = header.templates["vio_3_3_1"]
    assert vio.variables == ["related_pin_transition", "constrained_pin_transition"]
    assert len(vio.index) == 2
    assert header.templates["del_1_7_7"].variables == ["input_net_transition", "total_output_net_capacitance"]
    assert "power_outputs_1" in header.templates

    waveform = header.driver_waveform
    assert waveform is not None and waveform.voltages == [0.0, 0.5, 1.0]
    assert header.ramp(0.5)[0] == (0.0, 0.0)
    assert header.ramp(0.5)[-1] == (pytest.approx(0.8333, abs=1e-4), 1.0)
    assert header.ramp(0.75, "fall")[-1][0] == pytest.approx(1.25, abs=1e-4)
    assert sky130.header is header


def test_header_ihp(ihp):
    header = ihp.header
    assert header.library_name == "sg13g2_stdcell_typ_1p20V_25C"
    assert (header.current_unit_a, header.leakage_power_unit_w) == (1e-6, 1e-12)
    assert header.templates["CONSTRAINT_4x4"].variables == ["constrained_pin_transition", "related_pin_transition"]
    assert header.driver_waveform is None
    assert header.ramp(0.3) == [(0.0, 0.0), (pytest.approx(0.5), 1.0)]


def test_ramp_uses_edge_thresholds():
    text = (CASES / "header_no_input_threshold.lib").read_text()
    text = text[text.index("library ("):text.index("  cell (")]
    header = LibertyHeader(text.replace("input_threshold_pct_fall", "input_threshold_pct_rise : 50;\n  input_threshold_pct_fall"))
    assert header.ramp(0.6, "rise")[-1][0] == pytest.approx(1.0)
    assert header.ramp(0.8, "fall")[-1][0] == pytest.approx(1.0)
    with pytest.raises(ValueError):
        header.ramp(0.6, "both")


def test_header_missing_attribute(tmp_path):
    liberty = CASES / "header_no_input_threshold.lib"
    kit = load_kit(kit_copy(tmp_path, "sky130", "liberty", str(liberty)))
    with pytest.raises(KitError, match="input_threshold_pct_rise"):
        kit.header


def test_header_garbled_unit():
    text = (CASES / "header_no_input_threshold.lib").read_text()
    text = text[text.index("library ("):text.index("  cell (")]
    text = text.replace('"1ns"', '"1 parsec"').replace("input_threshold_pct_fall", "input_threshold_pct_rise : 50;\n  input_threshold_pct_fall")
    with pytest.raises(KitError, match="time_unit"):
        LibertyHeader(text)


# missing files

@pytest.mark.parametrize("kit, key, value", [
    ("ihp-sg13g2", "liberty", "$PDK_ROOT/nokit/missing.lib"),
    ("sky130", "lef", "$PDK_ROOT/nokit/missing.lef"),
    ("ihp-sg13g2", "spiceinit", "$PDK_ROOT/nokit/missing.spiceinit"),
    ("sky130", "lines", '[".lib $PDK_ROOT/nokit/missing.lib.spice tt"]'),
])
def test_missing_kit_file(tmp_path, kit, key, value):
    missing = re.search(r"\$PDK_ROOT(/\S+?)[\"\s]", value + " ").group(1)
    path = kit_copy(tmp_path, kit, key, value)
    with pytest.raises(KitError, match=re.escape(os.environ["PDK_ROOT"] + missing)):
        load_kit(path)


def test_missing_model_section(tmp_path):
    path = kit_copy(tmp_path, "sky130", "lines", '[".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice nokit"]')
    with pytest.raises(KitError, match="no section nokit"):
        load_kit(path).model_files


def test_missing_netlist(tmp_path):
    kit = load_kit("sky130", root=tmp_path)
    with pytest.raises(KitError) as error:
        kit.netlist(DFRTP)
    message = str(error.value)
    assert str(tmp_path / "build" / "extracted" / f"{DFRTP}.spice") in message
    assert f"signoff extract signoff/sky130.toml {DFRTP}" in message


def test_missing_subckt(ihp):
    with pytest.raises(KitError, match="nokit_cell"):
        ihp.ports("nokit_cell")


# cell structure

def test_dfrtp_4(sky130):
    assert sky130.ports(DFRTP) == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    supplies = {port: sky130.supply_of(port) for port in sky130.ports(DFRTP)}
    assert supplies == {"CLK": None, "D": None, "RESET_B": None, "Q": None,
                        "VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd"}

    cell = sky130.cell(DFRTP)
    assert cell is sky130.cell(DFRTP)
    assert cell.area == pytest.approx(lef_area(sky130.lef_path, DFRTP)) == sky130.area(DFRTP)
    assert cell.footprint == "sky130_fd_sc_hd__dfrtp"
    assert (cell.ff.iq, cell.ff.clocked_on, cell.ff.next_state, cell.ff.clear) == ("IQ", "CLK", "D", "!RESET_B")
    assert cell.ff.preset is None

    assert set(cell.pins) == {"CLK", "D", "RESET_B", "Q"}
    assert cell.pins["CLK"].clock and not cell.pins["D"].clock
    assert (cell.pins["Q"].direction, cell.pins["Q"].function) == ("output", "IQ")
    assert cell.pins["Q"].attributes["related_power_pin"] == "VPWR"
    for pin in cell.pins.values():
        assert not {"max_transition", "max_capacitance", "capacitance"} & set(pin.attributes)
        assert all(isinstance(value, str) for value in pin.attributes.values())

    assert [name for name, _ in cell.pg_pins] == ["VGND", "VNB", "VPB", "VPWR"]
    assert dict(cell.pg_pins)["VPWR"]["pg_type"] == "primary_power"
    assert cell.test_cell_text is None and cell.leakage_whens

    arcs = {(arc.pin, arc.related_pin, arc.timing_type): arc for arc in cell.timing}
    assert arcs["Q", "CLK", "rising_edge"].timing_sense == "non_unate"
    assert arcs["Q", "RESET_B", "clear"].timing_sense == "positive_unate"
    setup = arcs["D", "CLK", "setup_rising"].tables["rise_constraint"]
    assert setup.template == "vio_3_3_1" and len(setup.index_1) == len(setup.index_2) == 3
    assert ("RESET_B", "CLK", "recovery_rising") in arcs
    assert arcs["RESET_B", "RESET_B", "min_pulse_width"].related_output_pin == "Q"


def test_dfrbp_1(ihp):
    assert ihp.ports(DFRBP) == ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert [ihp.supply_of(port) for port in ("VDD", "VSS", "Q_N")] == ["vdd", "0", None]

    cell = ihp.cell(DFRBP)
    assert cell.area == pytest.approx(lef_area(ihp.lef_path, DFRBP))
    assert (cell.ff.iq, cell.ff.iqn, cell.ff.clear) == ("IQ", "IQN", "!RESET_B")
    assert cell.pins["Q_N"].function == "IQN" and cell.pins["Q_N"].direction == "output"
    assert cell.pg_pins == []
    assert "!CLK&!D&RESET_B&!Q*Q_N" in cell.leakage_whens

    arcs = {(arc.pin, arc.related_pin, arc.timing_type): arc for arc in cell.timing}
    assert arcs["Q_N", "RESET_B", "preset"].timing_sense == "negative_unate"
    assert arcs["D", "CLK", "hold_rising"].tables["fall_constraint"].template == "CONSTRAINT_4x4"


def test_unknown_cell_names_known_ones(ihp):
    with pytest.raises(KitError) as error:
        ihp.cell("nokit_cell")
    for name in ihp.cells:
        assert name in str(error.value)


# frozen structure

def _frozen(tmp_path, tables, made_by="`ocflop midpoints --kit ihp-sg13g2` at commit 0000000 on 2026-01-01"):
    from ocflop.structure import structure_text, write_structure

    path = tmp_path / "ihp-sg13g2.toml"
    path.write_text((KIT_DIR / "ihp-sg13g2.toml").read_text())
    write_structure(path, structure_text(made_by, tables))
    return path


def _setup(**axes):
    from ocflop.structure import FrozenTable

    return FrozenTable(DFRBP, "D", "CLK", "setup_rising", "rise_constraint", axes, 1.2)


REFINED_CLOCK = [0.0186, 0.26748, 0.51636, 1.263, 2.5074]
KIT_DATA = [0.0186, 0.51636, 1.263, 2.5074]


def test_frozen_grid_and_its_template(tmp_path):
    path = _frozen(tmp_path, [_setup(related_pin_transition=REFINED_CLOCK, constrained_pin_transition=KIT_DATA)])
    kit = load_kit(path)
    assert kit.name == "ihp-sg13g2" and kit.structure_made_by.startswith("`ocflop midpoints")
    arc = next(arc for arc in kit.cell(DFRBP).timing if arc.timing_type == "setup_rising")
    shape = kit.table_shape(DFRBP, arc, "rise_constraint")
    # the IHP template puts the constrained pin first
    assert shape.template == "CONSTRAINT_4x5"
    assert shape.index_1 == KIT_DATA and shape.index_2 == REFINED_CLOCK
    assert kit.templates["CONSTRAINT_4x5"].variables == ["constrained_pin_transition", "related_pin_transition"]
    # a table the structure does not name keeps the kit's grid and template
    assert kit.table_shape(DFRBP, arc, "fall_constraint").template == "CONSTRAINT_4x4"


def test_frozen_structure_is_rewritten_in_place(tmp_path):
    path = _frozen(tmp_path, [_setup(related_pin_transition=REFINED_CLOCK, constrained_pin_transition=KIT_DATA)])
    from ocflop.structure import structure_text, write_structure

    swapped = _setup(related_pin_transition=KIT_DATA, constrained_pin_transition=REFINED_CLOCK)
    write_structure(path, structure_text("again", [swapped]))
    text = path.read_text()
    assert text.count("[structure]") == 1 and text.count("[[structure.constraint]]") == 1
    assert text.startswith((KIT_DIR / "ihp-sg13g2.toml").read_text().split("\n# Frozen structure")[0].rstrip())
    kit = load_kit(path)
    assert kit.structure_made_by == "again"
    assert kit.frozen[0].axes["constrained_pin_transition"] == REFINED_CLOCK


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("made_by =", "made_at ="), "needs made_by"),
    (lambda text: text.replace("related_pin_transition =", "related_slew ="), "unknown key related_slew"),
    (lambda text: text.replace("0.26748, 0.51636", "0.51636, 0.26748"), "must rise"),
    (lambda text: text.replace("0.26748, 0.51636", "0.26748, 0.26748"), "must rise"),
    (lambda text: text.replace('timing_type = "setup_rising"\n', ""), "has no timing_type"),
    (lambda text: text + text[text.index("[[structure.constraint]]"):], "given twice"),
    (lambda text: text.replace("0.26748, 0.51636", "0.26748, oops"), "does not parse"),
])
def test_garbled_frozen_structure_refused(tmp_path, change, message):
    path = _frozen(tmp_path, [_setup(related_pin_transition=REFINED_CLOCK, constrained_pin_transition=KIT_DATA)])
    path.write_text(change(path.read_text()))
    with pytest.raises(KitError, match=message):
        load_kit(path)


def test_frozen_grid_must_hold_the_kit_points(tmp_path):
    from ocflop import char

    path = _frozen(tmp_path, [_setup(related_pin_transition=[0.0186, 0.26748, 1.263, 2.5074],
                                     constrained_pin_transition=KIT_DATA)])
    with pytest.raises(KitError, match=r"lacks the kit's points \[\(0.0186, 0.51636\)"):
        char.constraint_grids(load_kit(path), DFRBP)


def test_committed_structure_holds_every_kit_point():
    # every committed kit file's refined grids keep the kit's own index values
    from ocflop import char, placement
    from ocflop.cli import FLOPS

    for name in KNOWN_KITS:
        kit = load_kit(name)
        for cell in FLOPS[kit.short]:
            for grid in char.constraint_grids(kit, cell):
                assert set(grid.kit_keys()) <= set(grid.keys())
                assert max(len(grid.shape.index_1), len(grid.shape.index_2)) <= placement.MAX_POINTS


DATA = {"sky130": "data/sky130/tt_025C_1v80.csv.gz", "ihp": "data/ihp/typ_1p20V_25C.csv.gz"}


@pytest.mark.parametrize("name", KNOWN_KITS)
def test_committed_data_is_on_the_frozen_grids(name):
    from ocflop import char, tables
    from ocflop.cli import FLOPS

    kit = load_kit(name)
    frame = tables.read_csv(Path(__file__).resolve().parents[1] / DATA[kit.short])
    for cell in FLOPS[kit.short]:
        for grid in char.constraint_grids(kit, cell):
            case = char.arcs.CASES[grid.case_name]
            rows = frame[(frame["cell"] == cell) & (frame["timing_type"] == case["timing_type"])
                         & (frame["quantity"] == case["quantity"])]
            assert sorted(zip(rows["index_1"], rows["index_2"])) == sorted(grid.keys()), grid.title
            assert set(rows["template"]) == {grid.shape.template}


@pytest.mark.parametrize("name", KNOWN_KITS)
def test_every_table_left_out_stands_on_the_pending_list(name):
    from ocflop import pending

    keys = {row[0] for row in pending.rows((Path(__file__).resolve().parents[1] / "signoff" / "pending").read_text())}
    for table in load_kit(name).frozen:
        if table.left_out:
            assert f"ocflop:arcs:{table.cell}/{table.pin}/{table.timing_type}/{table.quantity}" in keys


# largest time steps

def _with_steps(tmp_path, table):
    """The IHP kit file with its [steps] table, if any, replaced by table."""
    text = (KIT_DIR / "ihp-sg13g2.toml").read_text()
    text = re.sub(r"\n\[steps\]\n(?:\w+ = .*\n)*", "\n", text)
    head, tail = text.split("\n# Frozen structure", 1)
    path = tmp_path / "ihp-sg13g2.toml"
    path.write_text(head + "\n" + table + "\n\n# Frozen structure" + tail)
    return path


def test_a_kit_without_steps_takes_the_projects_and_one_with_them_its_own(tmp_path):
    kit = load_kit(_with_steps(tmp_path, ""))
    assert (kit.search_step, kit.delay_step) == (SEARCH_STEP, DELAY_STEP) == ("4.9991p", "1.9993p")
    kit = load_kit(_with_steps(tmp_path, '[steps]\nsearch = "2.4996p"\nmade_by = "a study"'))
    assert (kit.search_step, kit.delay_step) == ("2.4996p", DELAY_STEP)


@pytest.mark.parametrize("table, message", [
    ('[steps]\nsearch = "5ps"', "steps.search must be a positive time in ps"),
    ('[steps]\ndelay = 2.0', "steps.delay must be a positive time in ps"),
    ('[steps]\nsearch = "0.0p"', "steps.search must be a positive time in ps"),
    ('[steps]\ntran = "1p"', r"unknown key \['tran'\] in steps"),
])
def test_a_garbled_step_fails(tmp_path, table, message):
    with pytest.raises(KitError, match=message):
        load_kit(_with_steps(tmp_path, table))
