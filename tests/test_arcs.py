import math
import re
from types import SimpleNamespace

import pytest

from ocflop import char, spice
from ocflop.kit import load_kit
from ocflop.measure import arcs, bisect, delays, searches, sweeps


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
    assert char.snap_to_index(0.0966001, grid) == 0.0966
    with pytest.raises(spice.SpiceError, match="not on the grid"):
        char.snap_to_index(0.0967, grid)


def test_stimulus_levels_follow_the_bench_cases():
    levels = {name: (case["d_store"], case["d_clock"], case["d_final"]) for name, case in arcs.CASES.items()}
    assert levels == {"DR-QR": (0, 0, 1), "DF-QF": (1, 1, 0), "DR-QF": (1, 0, 1), "DF-QR": (0, 1, 0)}


def _deck(ihp, tables, partners=None):
    corner = arcs.Corner(ihp.nominal_corner, ihp.vdd, ihp.temp)
    return searches.search_deck(ihp, "sg13g2_dfrbp_1", corner, tables, 0.001, partners=partners)


def _grid_table(case_name, slews, prediction=100.0):
    # keys in the IHP template order, constrained pin first
    return searches.SearchTable(case_name, [searches.SearchPoint(clock, data, prediction, (data, clock))
                                            for data in slews for clock in slews])


def _brackets(text):
    """Centre and half width in ps of every search's pass end, in deck order."""
    found = []
    for line in text.splitlines():
        if line.startswith("let const.s_pe = "):
            centre, half = line.removeprefix("let const.s_pe = ").rsplit(" + ", 1)
            found.append((centre, float(half) * 1e12))
    return found


def test_search_deck_keeps_every_point_and_the_counts(ihp):
    deck, plan = _deck(ihp, [_grid_table("DR-QR", (0.0186, 0.51636, 1.263), 120.0)])
    text = deck.text
    assert text.count("* search ") == len(plan) == 9
    assert [centre for centre, _ in _brackets(text)] == [
        "1.200000e-10", "const.s_v0_0_0", "2 * (const.s_v0_0_1) - (const.s_v0_0_0)",
        "const.s_v0_0_0", "const.s_v0_0_1 + const.s_v0_1_0 - const.s_v0_0_0",
        "const.s_v0_0_2 + const.s_v0_1_1 - const.s_v0_0_1",
        "2 * (const.s_v0_1_0) - (const.s_v0_0_0)", "const.s_v0_1_1 + const.s_v0_2_0 - const.s_v0_1_0",
        "const.s_v0_1_2 + const.s_v0_2_1 - const.s_v0_1_1"]
    assert [half for _, half in _brackets(text)] == pytest.approx(
        [searches.HALF_WIDTHS_PS[planned.kind] for planned in plan])
    assert f"if const.s_widen > {bisect.MAX_WIDEN}" in text
    # the deck stops and counts halvings with the same slack as bisect.py
    assert f"ln(2) - {bisect.SLACK:g}) + 1" in text
    assert f"<= {bisect.RESOLUTION_PS * (1 + bisect.SLACK) * 1e-12:.9e}" in text
    # the netlist is included by name, so the deck text does not depend on the checkout
    assert ".include sg13g2_stdcell.spice" in text
    # sources are changed with alter, so no transient parses the netlist and models again
    assert not re.search(r"^\s*(reset|alterparam)\b", text, re.MULTILINE)
    assert text.count("alter @vclock[pwl]") == text.count("alter @vdata[pwl]") == 9 + 3


def _pwl_points(block, source):
    """(time in ns, level) pairs of an `alter @source[pwl]` line."""
    vector = re.search(rf"alter @{source}\[pwl\] = \[ ([^\]]+) \]", block).group(1).split()
    return [(float(time) * 1e9, float(level)) for time, level in zip(vector[::2], vector[1::2])]


def _reference_blocks(text):
    return [block.split("destroy all")[0] for block in text.split("* reference ")[1:]]


def test_reference_run_settles_d_long_before_both_test_edges(ihp):
    # slowest CLK edge of the IHP tables; the reference uses its own fast D edges
    slow, fast = (_deck(ihp, [searches.SearchTable("DR-QR", [searches.SearchPoint(2.5074, data, 100.0)])])[0]
                  for data in (2.5074, 0.0186))
    (block,) = _reference_blocks(slow.text)
    assert _reference_blocks(fast.text) == [block]

    clock, data = (_pwl_points(block, source) for source in ("vclock", "vdata"))
    assert [level for _, level in clock] == [0, 0, ihp.vdd, ihp.vdd, 0, 0, ihp.vdd, ihp.vdd, 0, 0, ihp.vdd]
    assert [level for _, level in data] == [0, 0, ihp.vdd, ihp.vdd, 0]
    ns = dict(t2=clock[5][0], clock_ramp=clock[6][0] - clock[5][0], t3=clock[7][0], t4=clock[9][0],
              data_ramp=data[4][0] - data[3][0])
    assert clock[10][0] - clock[9][0] == pytest.approx(ns["clock_ramp"])
    data_fall = data[3][0]
    stop = float(re.search(r"stop=([^\s\"]+)", block).group(1)) * 1e9
    assert f"tran {ihp.search_step} {stop * 1e-9:.6e}" in block

    # D rises at pre and falls between the test edges, settled each time 0.4 ns ahead of the
    # next edge, several times the flop's setup. D falls only once the first edge has captured.
    assert ns["t2"] - (searches.PRE_NS + arcs.STORE_RAMP_NS) >= 0.4
    assert data_fall - (ns["t2"] + ns["clock_ramp"]) >= 0.4
    assert ns["t4"] - (data_fall + ns["data_ramp"]) >= 0.4
    assert data_fall + ns["data_ramp"] < ns["t3"] < ns["t4"]
    assert stop > ns["t4"] + ns["clock_ramp"] + 1.0

    # Q low before the first edge, high before the second and low at the end, or the run aborts
    guards = re.findall(r"meas tran m_(q\w+) find v\(q\) at=(\S+)\n.*\nif const\.s_\w+ ([<>]) (\S+)\n"
                        r'else\n  echo "OCFLOP_ABORT reference run 0 did not capture 1 and then 0"', block)
    assert [(name, sign) for name, _, sign, _ in guards] == [("qpre", "<"), ("qmid", ">"), ("qlast", "<")]
    assert [float(at) * 1e9 for _, at, _, _ in guards] == pytest.approx(
        [ns["t2"], ns["t3"], stop - searches.END_MARGIN_NS])
    assert [float(level) / ihp.vdd for *_, level in guards] == pytest.approx([0.1, 0.9, 0.1])
    for name in ("c1", "q1", "c2", "q2"):
        assert f"reference run 0 has no {name} crossing" in block


def test_one_reference_per_clock_slew_in_order_of_first_use(ihp):
    # two tables over the same CLK slews share their two references
    slews = (0.0186, 0.51636)
    deck, plan = _deck(ihp, [_grid_table("DR-QR", slews), _grid_table("DF-QF", slews)])
    assert [block.splitlines()[0] for block in _reference_blocks(deck.text)] == [
        "0, CLK slew 0.0186 ns", "1, CLK slew 0.51636 ns"]
    assert deck.text.count('echo "REF ') == 2
    assert [planned.clock for planned in plan] == [0, 0, 1, 1, 0, 0, 1, 1]
    assert deck.text.index("* reference 1,") < deck.text.index("* search 2:")
    assert deck.text.index("* search 1:") < deck.text.index("* reference 1,")
    limits = re.findall(r"let const.s_limit = \S+ \* const.s_ref_(\w+)", deck.text)
    assert limits == [f"{planned.edge}_{planned.clock}" for planned in plan]
    assert [planned.edge for planned in plan[:2]] == ["rise", "fall"]

    # first use, not slew order
    points = [searches.SearchPoint(clock, 0.0186, 100.0) for clock in (1.263, 0.0186, 1.263)]
    deck, plan = _deck(ihp, [searches.SearchTable("DR-QR", points)])
    assert [block.splitlines()[0] for block in _reference_blocks(deck.text)] == [
        "0, CLK slew 1.263 ns", "1, CLK slew 0.0186 ns"]
    assert [planned.clock for planned in plan] == [0, 1, 0]


# search plan

LEADER_KINDS = {(0, 0): "first", (0, 1): "one", (0, 2): "line",
                (1, 0): "one", (1, 1): "plane", (1, 2): "plane",
                (2, 0): "line", (2, 1): "plane", (2, 2): "plane"}


def test_plan_of_four_tables_runs_entry_by_entry_with_partners():
    slews = (0.0186, 0.51636, 1.263)
    tables = [_grid_table(name, slews) for name in searches.TABLE_ORDER]
    plan = searches.search_plan(tables, searches.PARTNERS)

    assert [planned.index for planned in plan] == list(range(36))
    assert [planned.case_name for planned in plan] == list(searches.TABLE_ORDER) * 9
    assert [planned.table for planned in plan] == [0, 1, 2, 3] * 9
    assert [planned.position for planned in plan[::4]] == list(LEADER_KINDS)
    for position, kind in LEADER_KINDS.items():
        entry = [planned.kind for planned in plan if planned.position == position]
        assert entry == ([kind] * 4 if kind == "first" else [kind] + [f"partner_{kind}"] * 3)
    assert [planned.edge for planned in plan[:4]] == ["rise", "fall", "fall", "rise"]
    assert {planned.pass_side for planned in plan} == {"high"}
    for planned in plan:
        row, column = planned.position
        assert planned.point.key == (slews[row], slews[column])

    # a table is predicted only through a partner searched before it
    alone = searches.search_plan(tables)
    assert [planned.kind for planned in alone] == [kind for kind in LEADER_KINDS.values() for _ in range(4)]
    turned = searches.search_plan([tables[1], tables[0]], searches.PARTNERS)
    assert [planned.kind for planned in turned[2:4]] == ["one", "one"]


def test_plan_refuses_tables_on_different_grids():
    first = _grid_table("DR-QR", (0.0186, 0.51636))
    other = _grid_table("DR-QF", (0.0186, 0.51636))
    other.points[3] = searches.SearchPoint(0.51636, 0.5164, 100.0, (0.5164, 0.51636))
    with pytest.raises(ValueError, match="table DR-QF does not hold the grid of DR-QR"):
        searches.search_plan([first, other], searches.PARTNERS)
    doubled = _grid_table("DR-QF", (0.0186, 0.51636))
    doubled.points[3] = doubled.points[2]
    with pytest.raises(ValueError, match="does not hold the grid"):
        searches.search_plan([first, doubled])
    with pytest.raises(ValueError, match="3 points do not fill a 2 x 2 grid"):
        searches.search_plan([searches.SearchTable("DR-QR", first.points[:3])])


def test_plan_extrapolates_only_from_finished_entries(ihp):
    # the same 2 x 2 grid listed from its last entry back
    deck, _ = _deck(ihp, [_grid_table("DR-QR", (0.51636, 0.0186))])
    finished = set()
    for line in deck.text.splitlines():
        if line.startswith("* search "):
            label = line
        elif line.startswith("let const.s_pe = "):
            unset = set(re.findall(r"const\.s_v\d+_\d+_\d+", line)) - finished
            assert not unset, f"{label} reads {sorted(unset)} before they are set"
        elif re.fullmatch(r"let const\.s_v\d+_\d+_\d+ = const\.s_pe", line):
            finished.add(line.split()[1])
    assert len(finished) == 4


def test_centres_of_a_plane_entry_and_its_partners(ihp):
    tables = [_grid_table(name, (0.0186, 0.51636)) for name in searches.TABLE_ORDER]
    deck, plan = _deck(ihp, tables, searches.PARTNERS)
    centres = {(planned.case_name, planned.position): centre
               for planned, (centre, _) in zip(plan, _brackets(deck.text))}

    assert centres["DR-QR", (1, 1)] == "const.s_v0_0_1 + const.s_v0_1_0 - const.s_v0_0_0"
    # hold from the setup + hold window of DR-QR
    assert centres["DR-QF", (1, 1)] == (
        "((const.s_v1_0_1 + const.s_v0_0_1) + (const.s_v1_1_0 + const.s_v0_1_0) - "
        "(const.s_v1_0_0 + const.s_v0_0_0)) - const.s_v0_1_1")
    # falling setup from its offset to the rising one
    assert centres["DF-QF", (1, 1)] == (
        "((const.s_v2_0_1 - const.s_v0_0_1) + (const.s_v2_1_0 - const.s_v0_1_0) - "
        "(const.s_v2_0_0 - const.s_v0_0_0)) + const.s_v0_1_1")
    assert centres["DF-QR", (0, 1)] == "((const.s_v3_0_0 + const.s_v2_0_0)) - const.s_v2_0_1"
    assert centres["DF-QF", (1, 0)] == "((const.s_v2_0_0 - const.s_v0_0_0)) + const.s_v0_1_0"
    assert centres["DR-QR", (0, 0)] == "1.000000e-10"

    # every entry sets the value its neighbours read
    for planned in plan:
        row, column = planned.position
        assert f"let const.s_v{planned.table}_{row}_{column} = const.s_pe" in deck.text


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
    axis, tcq = sweeps.parse_sweep(result)
    assert axis == pytest.approx([-20.0, 0.0, 20.0])
    assert math.isnan(tcq[0])
    assert tcq[1:] == pytest.approx([261.0, 243.0])


@pytest.mark.parametrize("tcq", ["-2.0E-12", "0", "-1.00001"])
def test_sweep_refuses_any_other_non_positive_tcq(tcq):
    result = _result(f"POINT point=0 axis=1.00000E-10 tcq=2.43000E-10\nPOINT point=1 axis=1.20000E-10 tcq={tcq}")
    with pytest.raises(spice.SpiceError, match="sweep point 1 has tcq .* neither positive nor the not-captured mark"):
        sweeps.parse_sweep(result)


def test_sweep_refuses_a_line_without_tcq():
    with pytest.raises(spice.SpiceError, match="POINT line without tcq"):
        sweeps.parse_sweep(_result("POINT point=0 axis=1.00000E-10"))


def _search_log(search, point=0, passed=2.5e-10, failed=3.0e-10):
    """Step and RESULT lines of a search as the deck echoes them, six digits; the failing steps
    captured late."""
    lines = [f"STEP point={point} t={step.t * 1e-12:.5E} ok={int(step.ok)} "
             f"tcq={passed if step.ok else failed:.5E} qend=1.79000E+00 stop=5.06200E-09"
             for step in search.steps]
    lines.append(f"RESULT point={point} status={search.status} pass={search.pass_end * 1e-12:.5E} "
                 f"fail={search.fail_end * 1e-12:.5E} widen={search.widen} halve={search.halve}")
    return "\n".join(lines)


CONVERGED = bisect.bisect(lambda t: t >= 103.2, 100.0)


def _single_plan(case_name):
    return searches.search_plan([searches.SearchTable(case_name, [searches.SearchPoint(0.0186, 0.0186, 100.0)])])


@pytest.mark.parametrize("case_name", ["DR-QR", "DR-QF"])
@pytest.mark.parametrize("rise, fall", [("-2.00000E-12", "2.28000E-10"), ("2.41250E-10", "0"),
                                        ("1.00000E-15", "2.28000E-10"), ("2.41250E-10", "2.28000E-10")])
def test_reference_of_the_own_q_edge_only_voids_a_search(case_name, rise, fall):
    plan = _single_plan(case_name)
    own = float(rise if plan[0].edge == "rise" else fall) * 1e12
    tcq = abs(own) * 1e-12 or 2.5e-10
    log = (f"REF clock=0 rise={rise} fall={fall} stop=5.062000e-09\n"
           f"{_search_log(CONVERGED, passed=1.05 * tcq, failed=1.2 * tcq)}")
    values, reasons, tccq = searches.parse_search(_result(log), plan)

    assert tccq == pytest.approx([own])
    if own > 0:
        assert values == [pytest.approx(CONVERGED.pass_end, abs=0.001)]
        assert reasons == [""]
    else:
        assert values == [None]
        assert f"reference tccq {own:.3f} ps is not positive" in reasons[0]


def test_search_with_a_non_positive_step_tcq_fails():
    log = f"REF clock=0 rise=2.41250E-10 fall=2.28000E-10 stop=5.062000e-09\n{_search_log(CONVERGED)}"
    log = log.replace("tcq=2.50000E-10", "tcq=-2.00000E-12", 1)
    values, reasons, _ = searches.parse_search(_result(log), _single_plan("DR-QR"))
    assert values == [None]
    assert "step at 108.000 ps has tcQ -2.000 ps" in reasons[0]


@pytest.mark.parametrize("reference, said", [
    ("REF clock=0 rise=2.41250E-10 stop=5.062000e-09", "REF line without fall"),
    ("REF clock=0 rise=2.41250E-10 fall=2.28000E-10", "REF line without stop"),
    ("REF rise=2.41250E-10 fall=2.28000E-10 stop=5.062000e-09", "REF line without clock"),
    ("REF clock=1 rise=2.41250E-10 fall=2.28000E-10 stop=5.062000e-09", "search 0 has no reference run 0"),
])
def test_search_with_a_missing_or_garbled_reference_raises(reference, said):
    with pytest.raises(spice.SpiceError, match=said):
        searches.parse_search(_result(f"{reference}\n{_search_log(CONVERGED)}"), _single_plan("DR-QR"))


# delay lines as the decks echo them

DELAY_LOG = ("POINT point=0 slew=0.0186 load=0.001 d_rise=1.81000E-10 d_fall=1.60000E-10 "
             "s_rise=4.20000E-11 s_fall=3.00000E-11\n"
             "POINT point=1 slew=0.0186 load=0.3 d_rise=9.50000E-10 d_fall=8.00000E-10 "
             "s_rise=1.20000E-09 s_fall=9.00000E-10")


def test_delay_rows_in_ns():
    rows = delays.parse_delay(_result(DELAY_LOG), 0.5, 2)
    assert [row["cell_rise"] for row in rows] == pytest.approx([0.181, 0.95])
    assert rows[0]["cell_fall"] == pytest.approx(0.16)
    # the Liberty slew is the measured one over the derate
    assert rows[1]["rise_transition"] == pytest.approx(2.4)
    assert rows[1]["fall_transition"] == pytest.approx(1.8)


@pytest.mark.parametrize("name", ["d_rise", "d_fall", "s_rise", "s_fall"])
def test_non_positive_clock_to_q_delay_or_slew_refused(name):
    log = DELAY_LOG.replace(f" {name}=", f" {name}=-", 1)
    with pytest.raises(spice.SpiceError, match=f"non-positive {name} at point 0"):
        delays.parse_delay(_result(log), 1.0, 2)


def test_gate_delay_may_be_negative_but_not_its_slew():
    log = DELAY_LOG.replace("d_rise=1.81000E-10", "d_rise=-3.59000E-11")
    rows = delays.parse_delay(_result(log), 1.0, 2, sequential=False)
    assert rows[0]["cell_rise"] == pytest.approx(-0.0359)
    with pytest.raises(spice.SpiceError, match="non-positive s_fall at point 1"):
        delays.parse_delay(_result(log.replace("s_fall=9.00000E-10", "s_fall=0")), 1.0, 2, sequential=False)


def test_delay_line_missing_or_garbled_refused():
    first, second = DELAY_LOG.splitlines()
    with pytest.raises(spice.SpiceError, match=r"points \[0\], expected 0 to 1, missing \[1\]"):
        delays.parse_delay(_result(first), 1.0, 2)
    with pytest.raises(spice.SpiceError, match="POINT line without d_fall"):
        delays.parse_delay(_result(first + "\n" + second.replace(" d_fall=8.00000E-10", "")), 1.0, 2)
    with pytest.raises(spice.SpiceError, match="unparsed value"):
        delays.parse_delay(_result(first + "\n" + second.replace("d_fall=8.00000E-10", "d_fall=8.0E-10x")), 1.0, 2)


def test_decks_of_added_points_have_names_of_their_own():
    kit = load_kit("ihp-sg13g2")
    grids = char.constraint_grids(kit, "sg13g2_dfrbp_1", frozen=False)
    entries = [(case, (0.0186 * (n + 1), 0.51636), 100.0) for case in ("DR-QR", "DF-QR") for n in range(12)]
    decks = char.entry_decks(kit, "sg13g2_dfrbp_1", grids, entries, size=10)
    # twelve entries a table at ten a deck make two decks of six, not ten and two
    assert [len(positions) for positions, _, _ in decks] == [6, 6, 6, 6]
    assert len({deck.name for _, deck, _ in decks}) == 4
    assert sorted(p for positions, _, _ in decks for p in positions) == list(range(24))
    # char's decks keep their names; the refinement tags the decks of every step apart
    assert decks[0][1].name == "search_sg13g2_dfrbp_1_DR-QR_added_0"
    again = char.entry_decks(kit, "sg13g2_dfrbp_1", grids, entries, size=10, tag="step2")
    assert not {deck.name for _, deck, _ in decks} & {deck.name for _, deck, _ in again}


def _entry_deck_sizes(counts):
    kit = load_kit("ihp-sg13g2")
    grids = char.constraint_grids(kit, "sg13g2_dfrbp_1", frozen=False)
    entries = [(case, (0.0186 * (n + 1), 0.51636), 100.0)
               for case, count in zip(("DR-QR", "DF-QR"), counts) for n in range(count)]
    decks = char.entry_decks(kit, "sg13g2_dfrbp_1", grids, entries, size=10)
    assert sorted(p for positions, _, _ in decks for p in positions) == list(range(len(entries)))
    for positions, _, plan in decks:
        assert {entries[p][0] for p in positions} == {plan[0].case_name}
    return [len(positions) for positions, _, _ in decks]


@pytest.mark.parametrize("counts, sizes", [((10, 0), [10]), ((11, 0), [6, 5]), ((3, 13), [7, 6, 3]),
                                           ((13, 3), [7, 6, 3])])
def test_decks_of_entries_are_about_equal_and_the_longest_start_first(counts, sizes):
    assert _entry_deck_sizes(counts) == sizes
