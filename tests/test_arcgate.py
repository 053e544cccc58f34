import json
import math
from pathlib import Path

import pytest

from ocflop import arcgate, char, cli
from ocflop.arcgate import ArcGateError, Point
from ocflop.kit import load_kit

CASES = Path(__file__).parent / "cases" / "arcgate"
SKY130_LIB = CASES / "sky130.lib"
SKY130_REPORT = CASES / "sky130_report.json"
IHP_LIB = CASES / "ihp.lib"
IHP_REPORT = CASES / "ihp_report.json"
LIBERTY_FOLDERS = {"ihp-sg13g2": "ihp", "sky130": "sky130"}

SKY130 = "sky130_fd_sc_hd__dfrtp_4/tt_025C_1v80"
IHP = "sg13g2_dfrbp_1/typ_1p20V_25C"
# the one item of the CI build that misses 1.5 % on signoff's figure, a slew, which our deck judges
SKY130_MISS = f"{SKY130}/slew/CLK-Q/fall/between"


def _report(source):
    return json.loads(source.read_text())


def _item(report, name):
    return next(item for item in report["checks"]["arcs"]["items"] if item["name"] == name)


def _write(tmp_path, report, name="report.json"):
    path = tmp_path / name
    path.write_text(json.dumps(report))
    return path


def _passing_sky130():
    report = _report(SKY130_REPORT)
    _item(report, SKY130_MISS)["ngspice_ps"] = [103.9, 103.9]
    return report


def _gate(tmp_path, report, kit="sky130", lib=SKY130_LIB, simulate_points=None):
    if simulate_points is None:
        simulate_points = _stub(lib=lib)
    return arcgate.run_gate(kit, _write(tmp_path, report), lib, tmp_path / "build", 1, simulate_points)


def _table_values(points, lib=IHP_LIB):
    """Our Liberty's own values at every point, as a perfect simulation would give them."""
    _, found = arcgate.read_arcs(lib)
    tables = {cell: arc.tables for (cell, label), arc in found.items() if label == "CLK-Q"}
    return [{quantity: table.at(point.slew_ns, point.load_pf) for quantity, table in tables[point.cell].items()}
            for point in points]


def _stub(overrides=None, seen=None, lib=IHP_LIB):
    """Stand-in for our decks: the table's values, with some (slew, load, quantity) set apart."""
    def simulate_points(points):
        if seen is not None:
            seen.extend(points)
        found = _table_values(points, lib)
        for point, figures in zip(points, found):
            for (slew_ns, load_pf, quantity), value in (overrides or {}).items():
                if math.isclose(point.slew_ns, slew_ns) and math.isclose(point.load_pf, load_pf):
                    figures[quantity] = value
        return found
    return simulate_points


def _line(lines, name):
    return next(line for line in lines if line.startswith(name + "  "))


# verdicts on signoff's figures


def test_passing_report(tmp_path):
    lines, passed = _gate(tmp_path, _passing_sky130())
    assert passed
    assert len(lines) == 9
    assert all(line.endswith("  pass") for line in lines[:-1])
    assert lines[-1].startswith("arcs gate sky130: 8 items, worst ")
    assert lines[-1].endswith(", passed")


def test_delays_read_signoff_and_slews_our_deck(tmp_path):
    seen = []
    lines, _ = _gate(tmp_path, _report(SKY130_REPORT), simulate_points=_stub(seen=seen, lib=SKY130_LIB))
    for line in lines[:-1]:
        assert (" own " in line) is ("/slew/" in line), line
    # the four slew items lie at two grid points and two points between
    assert len(seen) == 4 and len(set(seen)) == 4
    assert Point("sky130_fd_sc_hd__dfrtp_4", 0.0878, 0.03498, 0.01) in seen


def test_slew_passes_where_signoff_would_miss(tmp_path):
    # the CI build's table against signoff's coarse step misses; against 104.03 ps, from our deck and
    # the hand-written one at this point, it passes
    stub = _stub({(0.0878, 0.03498, "fall_transition"): 104.03}, lib=SKY130_LIB)
    lines, passed = _gate(tmp_path, _report(SKY130_REPORT), simulate_points=stub)
    assert passed
    line = _line(lines, SKY130_MISS)
    assert "table 102.70 ps  own 104.03 ps (signoff 104.50 ps)  -1.33 ps (-1.28 %)  allowance 1.56 ps  pass" in line
    item = arcgate.read_item("report", SKY130_MISS, _item(_report(SKY130_REPORT), SKY130_MISS))
    signoff = arcgate.Verdict(item, item.table_ps, item.signoff_ps, own=False)
    assert not signoff.passed
    assert round(signoff.difference, 2) == -1.80 and round(signoff.allowance, 2) == 1.57


def test_slew_of_another_arc_cannot_be_judged(tmp_path):
    # a RESET_B->Q clear group, as a later build will have it, has a slew our CLK->Q deck cannot give
    text = SKY130_LIB.read_text()
    start = text.index("            timing () {")
    group = text[start:text.index("        pin (\"RESET_B\") {")]
    # the slice ends with the closing braces of the timing group and of pin Q
    group = group[:group.rindex("}")].rstrip() + "\n"
    clear = group.replace('related_pin : "CLK";', 'related_pin : "RESET_B";').replace(
        "timing_type : rising_edge;", "timing_type : clear;")
    lib = tmp_path / "sky130_clear.lib"
    lib.write_text(text.replace(group, group + clear, 1))
    report = _passing_sky130()
    items = report["checks"]["arcs"]["items"]
    items += [dict(item, name=item["name"].replace("/CLK-Q/", "/RESET_B-Q/"))
              for item in list(items) if "/CLK-Q/" in item["name"]]
    with pytest.raises(ArcGateError, match=r"dfrtp_4 RESET_B->Q clear: signoff's figure cannot judge a slew, "
                                           r"and only CLK->Q \(rising_edge\)"):
        _gate(tmp_path, report, lib=lib)


def test_slew_misses_where_signoff_would_pass(tmp_path):
    name = f"{SKY130}/slew/CLK-Q/rise/between"
    stub = _stub({(1.075, 0.001054, "rise_transition"): 41.60}, lib=SKY130_LIB)
    lines, passed = _gate(tmp_path, _passing_sky130(), simulate_points=stub)
    assert not passed
    line = _line(lines, name)
    assert "table 42.26 ps  own 41.60 ps (signoff 42.37 ps)  +0.66 ps (+1.60 %)  allowance 0.62 ps  MISS" in line
    assert lines[-1].endswith(", 1 missed")
    item = arcgate.read_item("report", name, _item(_report(SKY130_REPORT), name))
    assert arcgate.Verdict(item, item.table_ps, item.signoff_ps, own=False).passed


@pytest.mark.parametrize("factor, passed", [(1.0151, False), (1.0149, True), (0.9849, False), (0.9851, True)])
def test_percentage_bounds_a_large_value(tmp_path, factor, passed):
    report = _passing_sky130()
    item = _item(report, f"{SKY130}/delay/CLK-Q/rise")
    item["table_ps"] = max(item["ngspice_ps"]) * factor
    lines, result = _gate(tmp_path, report)
    assert result is passed
    assert _line(lines, item["name"]).endswith("pass" if passed else "MISS")


@pytest.mark.parametrize("table_ps, passed", [(30.61, False), (30.59, True), (29.39, False), (29.41, True)])
def test_floor_bounds_a_small_value(tmp_path, table_ps, passed):
    # 1.5 % of 30 ps is 0.45 ps, so the 0.6 ps floor decides; a delay item reads signoff's figure
    report = _passing_sky130()
    item = _item(report, f"{SKY130}/delay/CLK-Q/rise/between")
    item["table_ps"], item["ngspice_ps"] = table_ps, [30.0]
    lines, result = _gate(tmp_path, report)
    assert result is passed
    assert "allowance 0.60 ps" in _line(lines, item["name"])


@pytest.mark.parametrize("figures, passed", [
    ([584.99, 600.0], False), ([600.0, 584.99], False), ([584.99, 570.0], True), ([570.0, 584.99], True),
])
def test_slowest_side_state_is_taken(tmp_path, figures, passed):
    report = _passing_sky130()
    item = _item(report, f"{SKY130}/delay/CLK-Q/fall")
    item["ngspice_ps"] = figures
    lines, result = _gate(tmp_path, report)
    assert result is passed
    assert f"signoff {max(figures):.2f} ps" in _line(lines, item["name"])


def test_other_items_and_checks_are_ignored(tmp_path):
    report = _passing_sky130()
    _item(report, f"{SKY130}/setup/CLK-D/fall")["table_ps"] = "not a figure"
    report["checks"]["liberty"] = {"status": "fail", "items": []}
    _, passed = _gate(tmp_path, report)
    assert passed


# reports the gate refuses


def test_missing_report(tmp_path):
    with pytest.raises(ArcGateError, match="nowhere.json: no such report"):
        arcgate.run_gate("sky130", tmp_path / "nowhere.json", SKY130_LIB, tmp_path / "build")


def test_report_that_does_not_parse(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(SKY130_REPORT.read_text()[:500])
    with pytest.raises(ArcGateError, match="report.json: cannot read the report"):
        arcgate.run_gate("sky130", path, SKY130_LIB, tmp_path / "build")


def test_report_without_the_arcs_check(tmp_path):
    report = _report(SKY130_REPORT)
    del report["checks"]["arcs"]
    with pytest.raises(ArcGateError, match="report.json: the report has no arcs check"):
        _gate(tmp_path, report)


@pytest.mark.parametrize("name", [f"{SKY130}/delay/CLK-Q/rise", f"{SKY130}/slew/CLK-Q/fall/between"])
def test_missing_expected_item(tmp_path, name):
    report = _passing_sky130()
    report["checks"]["arcs"]["items"].remove(_item(report, name))
    with pytest.raises(ArcGateError, match=f"report.json: the arcs check has no item {name}$"):
        _gate(tmp_path, report)


@pytest.mark.parametrize("field", ["table_ps", "ngspice_ps"])
def test_missing_field(tmp_path, field):
    report = _passing_sky130()
    del _item(report, f"{SKY130}/delay/CLK-Q/fall")[field]
    with pytest.raises(ArcGateError, match=f"report.json: item {SKY130}/delay/CLK-Q/fall has no {field}"):
        _gate(tmp_path, report)


@pytest.mark.parametrize("field, value, message", [
    ("table_ps", "584.3", "table_ps holds '584.3', not a number"),
    ("table_ps", float("nan"), "table_ps holds nan, not a finite number"),
    ("table_ps", None, "table_ps holds None, not a number"),
    ("table_ps", True, "table_ps holds True, not a number"),
    ("ngspice_ps", [], "ngspice_ps is an empty list"),
    ("ngspice_ps", 585.0, "ngspice_ps holds 585.0, not a list"),
    ("ngspice_ps", ["585"], "ngspice_ps holds '585', not a number"),
    ("ngspice_ps", [585.0, float("nan")], "ngspice_ps holds nan, not a finite number"),
    ("ngspice_ps", [float("inf")], "ngspice_ps holds inf, not a finite number"),
])
def test_garbled_field(tmp_path, field, value, message):
    report = _passing_sky130()
    _item(report, f"{SKY130}/slew/CLK-Q/rise")[field] = value
    with pytest.raises(ArcGateError) as error:
        _gate(tmp_path, report)
    assert str(error.value) == f"{tmp_path / 'report.json'}: item {SKY130}/slew/CLK-Q/rise: {message}"


def test_item_the_liberty_lacks(tmp_path):
    report = _passing_sky130()
    stray = dict(_item(report, f"{SKY130}/delay/CLK-Q/fall"), name=f"{SKY130}/delay/RESET_B-Q/fall")
    report["checks"]["arcs"]["items"].append(stray)
    with pytest.raises(ArcGateError, match="RESET_B-Q/fall has no table in"):
        _gate(tmp_path, report)


def test_cells_signoff_left_out_are_not_expected():
    notes = _report(SKY130_REPORT)["checks"]["arcs"]["notes"]
    lacked = arcgate.lacked_cells(notes, "tt_025C_1v80")
    assert lacked == {"sky130_fd_sc_hd__sdfxtp_1", "sky130_fd_sc_hd__edfxtp_1", "sky130_fd_sc_hd__a21oi_2",
                      "sky130_fd_sc_hd__mux2_8"}
    assert arcgate.lacked_cells(notes, "ss_100C_1v60") == set()
    _, found = arcgate.read_arcs(SKY130_LIB)
    assert len(arcgate.expected_names(found, "tt_025C_1v80")) == 8
    assert arcgate.expected_names(found, "tt_025C_1v80", {"sky130_fd_sc_hd__dfrtp_4"}) == []


def test_report_left_out_a_cell_the_liberty_has(tmp_path):
    report = _passing_sky130()
    report["checks"]["arcs"]["notes"][0] += ", sky130_fd_sc_hd__dfrtp_4/tt_025C_1v80"
    with pytest.raises(ArcGateError, match="made from another Liberty"):
        _gate(tmp_path, report)


# slew and load of an item's text


@pytest.mark.parametrize("text, point", [
    ("the table gives 294.9 ps at slew 57.6 ps (a straight ramp), load 51.9 fF; ngspice 289.5 ps",
     (0.0576, 0.0519)),
    ("the table gives 710.3 ps at slew 640.8 ps (a straight ramp), load 180 fF; ngspice 704.7 ps", (0.6408, 0.18)),
    ("the table gives 1.469 ns at slew 0.1225 ns (a straight ramp), load 0.5512 pF; ngspice 1.471 ns",
     (0.1225, 0.5512)),
    ("the table gives 560.5 ps at slew 1075 ps (a straight ramp), load 1.054 fF; ngspice 567.8 ps",
     (1.075, 0.001054)),
    ("the table gives 18.66 ps at slew 3.294e+02 ps (a straight ramp), load 1e-03 pF; ngspice 19.33 ps",
     (0.3294, 0.001)),
])
def test_text_point(text, point):
    # exactly, so a grid point of the text is the grid point of the table
    assert arcgate.text_point(text) == point


@pytest.mark.parametrize("text", [
    "",
    "the table gives 294.9 ps at slew 57.6 ps (a straight ramp); ngspice 289.5 ps",
    "the table gives 294.9 ps at load 51.9 fF; ngspice 289.5 ps",
    "the table gives 294.9 ps at slew 57.6 us (a straight ramp), load 51.9 fF; ngspice 289.5 ps",
    "the table gives 294.9 ps at slew 57.6 ps (a straight ramp), load 51.9 nF; ngspice 289.5 ps",
    "the table gives 294.9 ps at slew fast ps (a straight ramp), load 51.9 fF; ngspice 289.5 ps",
    "at slew 57.6 ps, load 51.9 fF and again at slew 60 ps, load 52 fF",
    "the table gives 294.9 ps at slew 0 ps (a straight ramp), load 51.9 fF; ngspice 289.5 ps",
])
def test_garbled_text(text):
    with pytest.raises(ArcGateError, match="cannot read one slew and one load|not a point of a table"):
        arcgate.text_point(text)


# two outputs: our own deck stands in for signoff's figure


def test_two_output_cell_is_simulated_once_a_point(tmp_path):
    seen = []
    lines, passed = _gate(tmp_path, _report(IHP_REPORT), "ihp-sg13g2", IHP_LIB, _stub(seen=seen))
    assert passed
    assert len(seen) == 4 and len(set(seen)) == 4
    assert {point.data_slew_ns for point in seen} == {0.0186}
    assert Point("sg13g2_dfrbp_1", 0.0576, 0.0519, 0.0186) in seen
    assert all(" own " in line for line in lines[:-1])


def test_two_output_cell_passes_where_signoff_would_miss(tmp_path):
    # signoff loads Q_N as well, so its 289.45 ps lies 1.9 % under the table's 294.85 ps
    name = f"{IHP}/delay/CLK-Q/fall/between"
    stub = _stub({(0.0576, 0.0519, "cell_fall"): 295.2})
    lines, passed = _gate(tmp_path, _report(IHP_REPORT), "ihp-sg13g2", IHP_LIB, stub)
    assert passed
    line = _line(lines, name)
    assert "table 294.85 ps  own 295.20 ps (signoff 289.45 ps)  -0.35 ps (-0.12 %)" in line
    assert line.endswith("pass")
    item = arcgate.read_item("report", name, _item(_report(IHP_REPORT), name))
    assert not arcgate.Verdict(item, item.table_ps, item.signoff_ps, own=False).passed


def test_two_output_cell_misses_where_signoff_would_pass(tmp_path):
    name = f"{IHP}/delay/CLK-Q/fall"
    stub = _stub({(0.6408, 0.18, "cell_fall"): 699.0})
    lines, passed = _gate(tmp_path, _report(IHP_REPORT), "ihp-sg13g2", IHP_LIB, stub)
    assert not passed
    line = _line(lines, name)
    assert "table 710.27 ps  own 699.00 ps (signoff 704.72 ps)  +11.27 ps (+1.61 %)" in line
    assert line.endswith("MISS")
    assert lines[-1].endswith(", 1 missed")
    item = arcgate.read_item("report", name, _item(_report(IHP_REPORT), name))
    assert arcgate.Verdict(item, item.table_ps, item.signoff_ps, own=False).passed


def test_two_output_cell_with_garbled_text(tmp_path):
    report = _report(IHP_REPORT)
    name = f"{IHP}/slew/CLK-Q/rise/between"
    _item(report, name)["text"] = "the table gives 133.5 ps somewhere; ngspice 133.6 ps"
    with pytest.raises(ArcGateError, match=f"item {name}: text: cannot read one slew and one load"):
        _gate(tmp_path, report, "ihp-sg13g2", IHP_LIB, _stub())


def test_two_output_cell_with_another_arc(tmp_path):
    # a CLK->Q_N group, as a later build will have it, cannot be simulated by the CLK->Q deck
    text = IHP_LIB.read_text()
    start = text.index("      timing () {")
    end = text.index('    pin ("Q_N") {')
    # the slice ends with the closing braces of the timing group and of pin Q
    group = text[start:end].rstrip()
    group = group[:group.rindex("}")].rstrip()
    lib = tmp_path / "ihp_q_n.lib"
    lib.write_text(text.replace('      function : "IQN";\n', '      function : "IQN";\n' + group + "\n", 1))
    with pytest.raises(ArcGateError, match=r"sg13g2_dfrbp_1 CLK->Q_N rising_edge: .* only CLK->Q"):
        _gate(tmp_path, _report(IHP_REPORT), "ihp-sg13g2", lib, _stub())


# command line


def test_command_line(tmp_path, capsys, monkeypatch):
    def simulate(kit, points, build="build", jobs_count=None):
        return _stub(lib=SKY130_LIB)(points)

    monkeypatch.setattr(arcgate, "simulate", simulate)
    report = _write(tmp_path, _passing_sky130())
    assert cli.main(["arcs-gate", "--kit", "sky130", "--report", str(report), "--lib", str(SKY130_LIB),
                     "--build", str(tmp_path / "build"), "--jobs", "1"]) == 0
    assert capsys.readouterr().out.splitlines()[-1].startswith("arcs gate sky130: 8 items")

    missing = tmp_path / "nowhere.json"
    assert cli.main(["arcs-gate", "--kit", "sky130", "--report", str(missing), "--lib", str(SKY130_LIB)]) == 1
    assert f"{missing}: no such report" in capsys.readouterr().err

    missing_delay = _passing_sky130()
    _item(missing_delay, f"{SKY130}/delay/CLK-Q/rise")["ngspice_ps"] = [1400.0]
    assert cli.main(["arcs-gate", "--kit", "sky130", "--report", str(_write(tmp_path, missing_delay, "miss.json")),
                     "--lib", str(SKY130_LIB)]) == 1
    assert capsys.readouterr().out.splitlines()[-1].endswith(", 1 missed")



@pytest.mark.parametrize("before, after, build", [
    ([], [], "build"), (["--build", "top"], [], "top"), ([], ["--build", "own"], "own"),
])
def test_command_line_build_folder(monkeypatch, before, after, build):
    seen = []

    def run_gate(kit_name, report_path, lib_path, build_folder, jobs_count):
        seen.append(build_folder)
        return [], True

    monkeypatch.setattr(arcgate, "run_gate", run_gate)
    assert cli.main(before + ["arcs-gate", "--kit", "sky130", "--report", "r.json", "--lib", "l.lib"] + after) == 0
    assert seen == [build]


# ngspice


@pytest.mark.spice
@pytest.mark.parametrize("kit_name, cell, corner, item", [
    ("ihp-sg13g2", "sg13g2_dfrbp_1", "typ_1p20V_25C", f"{IHP}/delay/CLK-Q/fall"),
    ("sky130", "sky130_fd_sc_hd__dfrtp_4", "tt_025C_1v80", f"{SKY130}/slew/CLK-Q/fall"),
])
def test_stand_in_agrees_with_the_committed_table(tmp_path, kit_name, cell, corner, item):
    # at a grid point the committed table is our own simulation, so the stand-in must give it back
    kit = load_kit(kit_name)
    lib = Path(__file__).parent.parent / "liberty" / LIBERTY_FOLDERS[kit_name] / f"{corner}.lib"
    _, found = arcgate.read_arcs(lib)
    arc = found[(cell, "CLK-Q")]
    report = IHP_REPORT if kit_name == "ihp-sg13g2" else SKY130_REPORT
    slew_ns, load_pf = arcgate.text_point(_item(_report(report), item)["text"])
    table = arc.tables["cell_fall"]
    # the report's text rounds to four digits, so take the grid point it names
    slew_ns = min(table.index_1, key=lambda value: abs(value - slew_ns))
    load_pf = min(table.index_2, key=lambda value: abs(value - load_pf))
    assert slew_ns == pytest.approx(arcgate.text_point(_item(_report(report), item)["text"])[0], rel=1e-3)
    figures, = arcgate.simulate(kit, [Point(cell, slew_ns, load_pf, table.first_slew)], tmp_path / "build", 1)
    assert char.nominal(kit).name == corner
    for quantity, table in arc.tables.items():
        assert figures[quantity] == pytest.approx(table.at(slew_ns, load_pf), abs=0.1), quantity
