import math
from types import SimpleNamespace

import pytest

from ocflop import char, spice
from ocflop.kit import load_kit
from ocflop.measure import arcs


@pytest.fixture(scope="module")
def ihp():
    return load_kit("ihp-sg13g2")


def test_roles_of_both_reset_flops(ihp):
    roles = arcs.flop_roles(ihp.cell("sg13g2_dfrbp_1"))
    assert (roles.clock, roles.data, roles.q, roles.qn) == ("CLK", "D", "Q", "Q_N")
    assert (roles.clear, roles.clear_level, roles.preset) == ("RESET_B", 1, None)
    sky = load_kit("sky130")
    roles = arcs.flop_roles(sky.cell("sky130_fd_sc_hd__dfrtp_4"))
    assert (roles.q, roles.qn, roles.clear) == ("Q", None, "RESET_B")


def test_falling_edge_flop_is_refused():
    ff = SimpleNamespace(clocked_on="!CLK", next_state="D", iq="IQ", iqn="IQN", clear=None, preset=None)
    with pytest.raises(ValueError, match="rising-edge"):
        arcs.flop_roles(SimpleNamespace(name="nokit_dfn", ff=ff, pins={}))


def _kit_with_waveform(points):
    header = SimpleNamespace(ramp=lambda slew, edge="rise": points)
    return SimpleNamespace(name="nokit", header=header)


def test_straight_ramp_duration():
    kit = _kit_with_waveform([(0.0, 0.0), (0.25, 0.5), (0.5, 1.0)])
    assert arcs.ramp_ns(kit, 0.3, "rise") == pytest.approx(0.5)


def test_bent_driver_waveform_is_refused():
    kit = _kit_with_waveform([(0.0, 0.0), (0.2, 0.5), (0.5, 1.0)])
    with pytest.raises(ValueError, match="not a straight ramp"):
        arcs.ramp_ns(kit, 0.3, "rise")


def test_ihp_ramp_matches_its_thresholds(ihp):
    # 20-80 % thresholds and no derating: the full edge is the slew over 0.6
    assert arcs.ramp_ns(ihp, 0.3294, "rise") == pytest.approx(0.3294 / 0.6)


def test_snap_to_grid():
    grid = [0.0186, 0.0966, 0.174]
    assert char._snap(0.0966001, grid) == 0.0966
    with pytest.raises(spice.SpiceError, match="not on the grid"):
        char._snap(0.0967, grid)


def test_stimulus_levels_follow_the_bench_cases():
    levels = {name: (case["d_store"], case["d_clock"], case["d_final"]) for name, case in arcs.CASES.items()}
    assert levels == {"DR-QR": (0, 0, 1), "DF-QF": (1, 1, 0), "DR-QF": (1, 0, 1), "DF-QR": (0, 1, 0)}


def test_search_deck_keeps_every_point_and_the_counts(ihp):
    corner = arcs.Corner(ihp.nominal_corner, ihp.vdd, ihp.temp)
    grid = [(a, b) for a in (0.0186, 0.51636, 1.263) for b in (0.0186, 0.51636, 1.263)]
    points = [arcs.SearchPoint(b, a, 120.0, (a, b)) for a, b in grid]
    deck = arcs.search_deck(ihp, "sg13g2_dfrbp_1", corner, "DR-QR", points, 0.001)
    text = deck.text
    assert text.count("* point ") == 9
    centres = [line.split("=", 1)[1].rsplit("+", 1)[0].strip()
               for line in text.splitlines() if line.startswith("let const.s_pe = ")]
    assert centres == [
        "1.200000e-10", "const.s_r0_0", "2 * const.s_r0_1 - const.s_r0_0",
        "const.s_r0_0", "const.s_r0_1 + const.s_r1_0 - const.s_r0_0",
        "const.s_r0_2 + const.s_r1_1 - const.s_r0_1",
        "2 * const.s_r1_0 - const.s_r0_0", "const.s_r1_1 + const.s_r2_0 - const.s_r1_0",
        "const.s_r1_2 + const.s_r2_1 - const.s_r1_1"]
    assert f"if const.s_widen > {arcs.bisect.MAX_WIDEN}" in text
    # the netlist is included by name, so the deck text does not depend on the checkout
    assert ".include sg13g2_stdcell.spice" in text


def test_setup_reference_lets_the_slowest_data_edge_settle(ihp):
    corner = arcs.Corner(ihp.nominal_corner, ihp.vdd, ihp.temp)
    point = arcs.SearchPoint(0.0186, 2.5074, 100.0, (2.5074, 0.0186))
    deck = arcs.search_deck(ihp, "sg13g2_dfrbp_1", corner, "DR-QR", [point], 0.001)
    reference = float(next(line.split("=")[1] for line in deck.text.splitlines()
                           if line.startswith("alterparam axis = ")))
    ramp = 2.5074 / 0.6
    # D's 50 % crossing lies at least half its ramp before the clock's, plus the search reach
    assert reference * 1e9 > 0.5 * ramp + 0.1 + 1.28
    assert "did not reach the correct Q" in deck.text
    assert "has no Q crossing" in deck.text


def test_bench_slews_follow_the_template_variables():
    # IHP orders constrained before related; the two first values differ here on purpose
    template = SimpleNamespace(variables=["constrained_pin_transition", "related_pin_transition"])
    kit = SimpleNamespace(header=SimpleNamespace(templates={"c": template}))
    setup = SimpleNamespace(timing_type="setup_rising", pin="D", related_pin="CLK",
                            tables={"rise_constraint": SimpleNamespace(template="c", index_1=[0.2, 1.0],
                                                                       index_2=[0.05, 1.0])})
    delay = SimpleNamespace(timing_type="rising_edge", pin="Q", related_pin="CLK",
                            tables={"cell_rise": SimpleNamespace(index_2=[0.001, 0.3])})
    cs = SimpleNamespace(name="nokit_dff", timing=[setup, delay])
    roles = SimpleNamespace(data="D", clock="CLK", q="Q")
    assert char.bench_slews(kit, cs, roles) == (0.05, 0.2, 0.001)


def _result(text):
    return spice.Result("0" * 64, spice.parse_log(text + "\nOCFLOP_DONE\n"))


def test_sweep_reads_only_the_mark_as_not_captured():
    result = _result("POINT point=0 axis=-2.00000E-11 tcq=-1\n"
                     "POINT point=1 axis=0.00000E+00 tcq=2.61000E-10\n"
                     "POINT point=2 axis=2.00000E-11 tcq=2.43000E-10")
    axis, tcq = arcs.parse_sweep(result)
    assert axis == pytest.approx([-20.0, 0.0, 20.0])
    assert math.isnan(tcq[0])
    assert tcq[1:] == pytest.approx([261.0, 243.0])


@pytest.mark.parametrize("tcq", ["-2.0E-12", "0", "-1.00001"])
def test_sweep_refuses_any_other_non_positive_tcq(tcq):
    result = _result(f"POINT point=0 axis=1.00000E-10 tcq=2.43000E-10\nPOINT point=1 axis=1.20000E-10 tcq={tcq}")
    with pytest.raises(spice.SpiceError, match="sweep point 1 has tcq .* neither positive nor the not-captured mark"):
        arcs.parse_sweep(result)


def test_sweep_refuses_a_line_without_tcq():
    with pytest.raises(spice.SpiceError, match="POINT line without tcq"):
        arcs.parse_sweep(_result("POINT point=0 axis=1.00000E-10"))


@pytest.mark.parametrize("line, said", [
    ("REF point=0 tccq=-2.00000E-12", "reference tccq -2.000 ps is not positive"),
    ("REF point=0 tccq=2.41250E-10\nSTEP point=0 t=1.10000E-10 ok=1 tcq=-2.00000E-12 qend=1.79",
     "step at 110.000 ps has tcQ -2.000 ps"),
])
def test_search_point_with_a_non_positive_tcq_fails(line, said):
    log = (f"{line}\nRESULT point=0 status=1 pass=1.10000E-10 fail=9.00000E-11 widen=0 halve=0")
    point = arcs.SearchPoint(0.01, 0.01, 100.0, key=(0.01, 0.01))
    values, reasons, _ = arcs.parse_search(_result(log), [point])
    assert values == [None]
    assert said in reasons[0]


# delay and capacitance lines as the decks echo them

DELAY_LOG = ("POINT point=0 slew=0.0186 load=0.001 d_rise=1.81000E-10 d_fall=1.60000E-10 "
             "s_rise=4.20000E-11 s_fall=3.00000E-11\n"
             "POINT point=1 slew=0.0186 load=0.3 d_rise=9.50000E-10 d_fall=8.00000E-10 "
             "s_rise=1.20000E-09 s_fall=9.00000E-10")


def test_delay_rows_in_ns():
    rows = arcs.parse_delay(_result(DELAY_LOG), 0.5, 2)
    assert [row["cell_rise"] for row in rows] == pytest.approx([0.181, 0.95])
    assert rows[0]["cell_fall"] == pytest.approx(0.16)
    # the Liberty slew is the measured one over the derate
    assert rows[1]["rise_transition"] == pytest.approx(2.4)
    assert rows[1]["fall_transition"] == pytest.approx(1.8)


@pytest.mark.parametrize("name", ["d_rise", "d_fall", "s_rise", "s_fall"])
def test_non_positive_clock_to_q_delay_or_slew_refused(name):
    log = DELAY_LOG.replace(f" {name}=", f" {name}=-", 1)
    with pytest.raises(spice.SpiceError, match=f"non-positive {name} at point 0"):
        arcs.parse_delay(_result(log), 1.0, 2)


def test_gate_delay_may_be_negative_but_not_its_slew():
    log = DELAY_LOG.replace("d_rise=1.81000E-10", "d_rise=-3.59000E-11")
    rows = arcs.parse_delay(_result(log), 1.0, 2, sequential=False)
    assert rows[0]["cell_rise"] == pytest.approx(-0.0359)
    with pytest.raises(spice.SpiceError, match="non-positive s_fall at point 1"):
        arcs.parse_delay(_result(log.replace("s_fall=9.00000E-10", "s_fall=0")), 1.0, 2, sequential=False)


def test_delay_line_missing_or_garbled_refused():
    first, second = DELAY_LOG.splitlines()
    with pytest.raises(spice.SpiceError, match=r"points \[0\], expected 0 to 1, missing \[1\]"):
        arcs.parse_delay(_result(first), 1.0, 2)
    with pytest.raises(spice.SpiceError, match="POINT line without d_fall"):
        arcs.parse_delay(_result(first + "\n" + second.replace(" d_fall=8.00000E-10", "")), 1.0, 2)
    with pytest.raises(spice.SpiceError, match="unparsed value"):
        arcs.parse_delay(_result(first + "\n" + second.replace("d_fall=8.00000E-10", "d_fall=8.0E-10x")), 1.0, 2)


# charges of 3.6 fC into and out of a pin at 1.2 V are 3 fF
CAP_LOG = "VALUE pin=0 rise=-3.60000E-15 fall=3.60000E-15\nVALUE pin=1 rise=-1.20000E-15 fall=1.32000E-15"


def test_capacitance_is_charge_over_swing():
    values = arcs.parse_capacitance(_result(CAP_LOG), ["CLK", "D"], 1.2)
    assert values["CLK"]["rise_capacitance"] == pytest.approx(0.003)
    assert values["D"]["rise_capacitance"] == pytest.approx(0.001)
    assert values["D"]["fall_capacitance"] == pytest.approx(0.0011)
    assert values["D"]["capacitance"] == pytest.approx(0.00105)


@pytest.mark.parametrize("change", [("rise=-1.20000E-15", "rise=1.20000E-15"),
                                    ("fall=1.32000E-15", "fall=0")])
def test_non_positive_capacitance_refused(change):
    with pytest.raises(spice.SpiceError, match="non-positive capacitance on D"):
        arcs.parse_capacitance(_result(CAP_LOG.replace(*change)), ["CLK", "D"], 1.2)


def test_capacitance_line_missing_or_garbled_refused():
    first = CAP_LOG.splitlines()[0]
    with pytest.raises(spice.SpiceError, match=r"missing \[1\]"):
        arcs.parse_capacitance(_result(first), ["CLK", "D"], 1.2)
    with pytest.raises(spice.SpiceError, match="VALUE line without fall"):
        arcs.parse_capacitance(_result(CAP_LOG.replace(" fall=1.32000E-15", "")), ["CLK", "D"], 1.2)
    with pytest.raises(spice.SpiceError, match="garbled VALUE line"):
        arcs.parse_capacitance(_result(CAP_LOG.replace("fall=1.32000E-15", "fall 1.32000E-15")), ["CLK", "D"], 1.2)
    with pytest.raises(spice.SpiceError, match="expected 0 to 1"):
        arcs.parse_capacitance(_result(CAP_LOG.replace("pin=1", "pin=0")), ["CLK", "D"], 1.2)


# constraint midpoints

CLOCK_SLEWS = [0.1, 0.5, 1.3]
DATA_SLEWS = [0.02, 0.4, 1.0]


def _setup_ps(clock, data):
    # bilinear, so interpolation at a cell centre is exact; no two corners are equal
    return 100.0 + 200.0 * clock + 50.0 * data + 80.0 * clock * data


def _setup_frame(variables):
    import pandas as pd

    rows = []
    for clock in CLOCK_SLEWS:
        for data in DATA_SLEWS:
            by_variable = {"related_pin_transition": clock, "constrained_pin_transition": data}
            index_1, index_2 = (by_variable[name] for name in variables)
            rows.append(dict(corner="tt", cell="nokit_dff", pin="D", related_pin="CLK",
                             timing_type="setup_rising", timing_sense="", when="",
                             quantity="rise_constraint", template="constraint_3x3", index_1=index_1,
                             index_2=index_2, value=_setup_ps(clock, data) / 1000.0,
                             deck_hash="0" * 64))
    return pd.DataFrame(rows)


@pytest.mark.parametrize("variables", [("related_pin_transition", "constrained_pin_transition"),
                                       ("constrained_pin_transition", "related_pin_transition")])
def test_midpoints_are_cell_centres_with_their_interpolated_values(variables):
    points = char.midpoint_points(_setup_frame(variables), "nokit_dff", "DR-QR", variables)
    assert len(points) == 4

    centres = sorted((round(point.clock_slew, 9), round(point.data_slew, 9)) for point in points)
    assert centres == [(0.3, 0.21), (0.3, 0.7), (0.9, 0.21), (0.9, 0.7)]
    for point in points:
        assert point.prediction == pytest.approx(_setup_ps(point.clock_slew, point.data_slew))
    # the last cell of both axes: 100 + 180 + 35 + 50.4
    last = next(point for point in points if point.clock_slew == pytest.approx(0.9)
                and point.data_slew == pytest.approx(0.7))
    assert last.prediction == pytest.approx(365.4)


def test_midpoints_of_a_missing_table_refused():
    frame = _setup_frame(("related_pin_transition", "constrained_pin_transition"))
    with pytest.raises(ValueError, match="no hold_rising rise_constraint table"):
        char.midpoint_points(frame, "nokit_dff", "DR-QF", ("related_pin_transition", "constrained_pin_transition"))


@pytest.mark.parametrize("differences, worst", [([3.0, -5.0, 4.9], -5.0), ([-3.0, 5.0, -4.9], 5.0)])
@pytest.mark.parametrize("order", [1, -1])
def test_worst_midpoint_keeps_its_sign(differences, worst, order):
    rows = [dict(index_1=0.1 * n, index_2=0.2, difference=value) for n, value in enumerate(differences)]
    assert char.worst_midpoint(rows[::order])["difference"] == worst


def test_worst_midpoint_of_nothing_refused():
    with pytest.raises(ValueError, match="no midpoint rows"):
        char.worst_midpoint([])
