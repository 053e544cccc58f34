import dataclasses
import re
import types

import pytest

from ocflop import capacitance_report, char, cli, spice
from ocflop.kit import KIT_DIR, KitError, load_kit
from ocflop.structure import CapacitanceChoice, capacitance_text, write_capacitance
from ocflop.measure import capacitance

IHP_CELL = "sg13g2_dfrbp_1"
VDD = 1.2


@pytest.fixture(scope="module")
def ihp():
    return load_kit("ihp-sg13g2")


@pytest.fixture(scope="module")
def plan(ihp):
    return capacitance.state_deck(ihp, IHP_CELL, char.nominal(ihp), 0.0966)[1]


def _result(text):
    return spice.Result("0" * 64, spice.parse_log(text + "\nOCFLOP_DONE\n"))


def _state(plan, pin, edge, name=None):
    return next(state for state in plan.states if (state.pin, state.edge) == (pin, edge)
                and (name is None or state.name == name))


# named states

def test_every_edge_of_every_input_in_its_named_states(plan):
    titles = [state.title for state in plan.states]
    assert titles == ["CLK rise with D=1, Q=0, so the edge captures",
                      "CLK fall with D=1, Q=1 after the capturing edge",
                      "RESET_B fall with Q=1, so Q is cleared",
                      "RESET_B rise with CLK=0, D=1",
                      "D rise with CLK=0, Q=0", "D fall with CLK=0, Q=0",
                      "D rise with CLK=1, Q=0", "D fall with CLK=1, Q=1"]
    assert plan.qn and plan.pins == ["CLK", "RESET_B", "D"]


def test_state_levels_before_the_measured_edge(plan):
    # level at time 0 and after each of the four slots: reset released, two setting edges, the edge
    clear = _state(plan, "RESET_B", "fall")
    assert clear.levels("RESET_B") == [0, 1, 1, 1, 0]
    assert clear.levels("CLK") == [0, 0, 1, 0, 0]
    assert clear.levels("D") == [1, 1, 1, 1, 1]
    assert (clear.q_before, clear.q_after) == (1, 0)
    release = _state(plan, "RESET_B", "rise")
    assert release.levels("RESET_B") == [0, 0, 0, 0, 1] and release.levels("CLK") == [0] * 5
    high = _state(plan, "D", "rise", "CLK=1, Q=0")
    assert high.levels("CLK") == [0, 0, 1, 1, 1] and high.levels("D") == [0, 0, 0, 0, 1]


def test_every_charge_and_output_measure_aborts_when_missing(ihp):
    deck, plan = capacitance.state_deck(ihp, IHP_CELL, char.nominal(ihp), 0.0966)
    text = deck.text
    assert text.count("integ i(vin_") == 2 * len(plan.states)
    assert text.count("OCFLOP_ABORT charge over") == 2 * len(plan.states)
    assert text.count("find v(q_n)") == 2 * len(plan.states)
    assert text.count("tran 1.9993p ") == len(plan.states)
    fine, _ = capacitance.state_deck(ihp, IHP_CELL, char.nominal(ihp), 0.0966, step=capacitance.FINE_STEP)
    assert fine.text.count("tran 0.39986p ") == len(plan.states) and fine.name != deck.name


def test_driver_deck_includes_the_inverter_netlist_where_it_is_another_file(ihp):
    sky130 = load_kit("sky130")
    for kit, cell, pin in ((sky130, "sky130_fd_sc_hd__dfrtp_4", "CLK"), (ihp, IHP_CELL, "RESET_B")):
        corner = char.nominal(kit)
        _, plan = capacitance.state_deck(kit, cell, corner, 0.1)
        figures = [capacitance.Figure(state, 0.002, 0.0021) for state in plan.states if state.pin == pin]
        deck, driver_plan = capacitance.driver_deck(kit, cell, corner, 0.1, pin, figures)
        own = kit.netlist(kit.driver) != kit.netlist(cell)
        assert deck.includes == ((kit.netlist(kit.driver),) if own else ())
        assert deck.text.count(f".include {kit.netlist(kit.driver).name}") == 1
        assert f"vin_{pin.lower()} " not in deck.text and "xdrive" in deck.text
        assert len(driver_plan.loads) == 2 and driver_plan.loads[0][:2] == [0.002, 0.0021]


# charges

def _value_log(plan, edge_ff, whole_ff, outputs=None):
    lines = []
    for index, state in enumerate(plan.states):
        sign = -1 if state.edge == "rise" else 1
        q0, q1 = state.q_before * VDD + 0.002, state.q_after * VDD + 0.002
        fields = dict(state=index, edge=sign * edge_ff[index] * 1e-15 * VDD,
                      whole=sign * whole_ff[index] * 1e-15 * VDD, q0=q0, q1=q1, qn0=VDD - q0, qn1=VDD - q1)
        fields.update((outputs or {}).get(index, {}))
        lines.append("VALUE " + " ".join(f"{name}={value:.6e}" for name, value in fields.items()))
    return "\n".join(lines)


EDGE_FF = [3.0, 2.8, 4.3, 4.2, 1.4, 1.45, 1.67, 1.6]
WHOLE_FF = [3.7, 3.7, 4.6, 4.5, 1.7, 1.7, 1.72, 1.72]


def test_capacitance_is_charge_over_swing(plan):
    # 3.6 fC into a rising pin at 1.2 V is 3 fF, and the source's current flows in at its + node
    figures = capacitance.parse_states(_result(_value_log(plan, EDGE_FF, WHOLE_FF)), plan, VDD)
    assert [figure.edge * 1000 for figure in figures] == pytest.approx(EDGE_FF)
    assert [figure.whole * 1000 for figure in figures] == pytest.approx(WHOLE_FF)


@pytest.mark.parametrize("index, kind", [(0, "edge"), (1, "whole"), (4, "whole"), (5, "edge")])
def test_non_positive_capacitance_refused(plan, index, kind):
    values = {"edge": list(EDGE_FF), "whole": list(WHOLE_FF)}
    values[kind][index] = -values[kind][index]
    with pytest.raises(spice.SpiceError, match=f"non-positive capacitance of {plan.states[index].title}"):
        capacitance.parse_states(_result(_value_log(plan, values["edge"], values["whole"])), plan, VDD)


@pytest.mark.parametrize("index, outputs, said", [
    (0, {"q1": 0.05}, r"state CLK rise with D=1, Q=0, so the edge captures could not be set: Q at 0.05 V after"),
    (2, {"q0": 0.6}, r"state RESET_B fall with Q=1, so Q is cleared could not be set: Q at 0.6 V before"),
    (7, {"qn1": 1.1}, r"state D fall with CLK=1, Q=1 could not be set: Q_N at 1.1 V after"),
])
def test_a_state_that_cannot_be_set_fails_by_name(plan, index, outputs, said):
    with pytest.raises(spice.SpiceError, match=said):
        capacitance.parse_states(_result(_value_log(plan, EDGE_FF, WHOLE_FF, {index: outputs})), plan, VDD)


def test_missing_or_garbled_charge_lines_refused(plan):
    log = _value_log(plan, EDGE_FF, WHOLE_FF)
    lines = log.splitlines()
    with pytest.raises(spice.SpiceError, match=r"VALUE line without whole"):
        capacitance.parse_states(_result(log.replace(" whole=", " other=", 1)), plan, VDD)
    with pytest.raises(spice.SpiceError, match=r"VALUE line without qn0"):
        capacitance.parse_states(_result(log.replace(" qn0=", " qm0=", 1)), plan, VDD)
    with pytest.raises(spice.SpiceError, match=r"expected 0 to 7"):
        capacitance.parse_states(_result("\n".join(lines[:-1])), plan, VDD)
    with pytest.raises(spice.SpiceError, match=r"expected 0 to 7"):
        capacitance.parse_states(_result(log.replace("state=7", "state=6")), plan, VDD)
    with pytest.raises(spice.SpiceError, match="garbled VALUE line"):
        capacitance.parse_states(_result(log.replace(" edge=", " edge ", 1)), plan, VDD)
    with pytest.raises(spice.SpiceError, match="unparsed value"):
        capacitance.parse_states(_result(log.replace(" edge=", " edge=x", 1)), plan, VDD)
    with pytest.raises(spice.SpiceError, match="deck aborted: charge over the edge of CLK rise"):
        _result(log + "\nOCFLOP_ABORT charge over the edge of CLK rise with D=1, Q=0, so the edge captures "
                      "missing")


# the inverter's delay

def _run(state, delay, edge_pf, whole_pf, ps_a_ff=20.0, offset=40.0):
    loads = capacitance.loads_of(capacitance.Figure(state, edge_pf, whole_pf))
    return capacitance.DriverRun(state, delay, loads, [offset + ps_a_ff * load * 1000 for load in loads])


def test_matched_capacitance_interpolates_between_the_capacitors(plan):
    state = plan.states[0]
    run = _run(state, 80.0, 0.0021, 0.0022)
    assert run.matched() == pytest.approx(0.002)
    with pytest.raises(spice.SpiceError, match="lies beyond"):
        dataclasses.replace(run, delay=500.0).matched()
    bent = dataclasses.replace(run, load_delays=list(reversed(run.load_delays)))
    with pytest.raises(spice.SpiceError, match="does not rise with the load"):
        bent.matched()


@pytest.mark.parametrize("errors, kind", [
    ({"edge": 0.01, "whole": -0.03}, "edge"),
    ({"edge": -0.04, "whole": 0.015}, "whole"),
    ({"edge": 0.06, "whole": 0.03}, "whole"),
    ({"edge": -0.0201, "whole": 0.09}, "edge"),
])
def test_the_nearer_figure_wins_in_either_order(errors, kind):
    assert capacitance.nearer(errors) == kind
    assert capacitance.nearer(dict(reversed(list(errors.items())))) == kind


def test_a_tie_goes_to_the_whole_swing():
    assert capacitance.nearer({"edge": 0.02, "whole": -0.02}) == "whole"
    assert capacitance.nearer({"whole": -0.02, "edge": 0.02}) == "whole"


@pytest.mark.parametrize("errors", [{"edge": 0.01}, {"whole": 0.01}, {"edge": float("nan"), "whole": 0.01}, {}])
def test_a_missing_delay_error_fails(errors):
    with pytest.raises(ValueError, match="both figures"):
        capacitance.nearer(errors)


@pytest.mark.parametrize("error, within", [(0.0199, True), (-0.0199, True), (0.0201, False), (-0.0201, False)])
def test_match_within_two_percent_only(error, within):
    match = capacitance.EdgeMatch("CLK", "rise", {"edge": 0.003, "whole": 0.0031}, {"edge": error, "whole": 0.05},
                                  50.0, 0.0029, "edge")
    assert match.within is within


def _two_states(plan):
    """D rise in both of its states: CLK=1 has the larger edge figure, CLK=0 the larger whole swing
    and the slower delay."""
    low, high = _state(plan, "D", "rise", "CLK=0, Q=0"), _state(plan, "D", "rise", "CLK=1, Q=0")
    figures = [capacitance.Figure(low, 0.0020, 0.0022), capacitance.Figure(high, 0.0021, 0.00215)]
    runs = [_run(low, 80.0, 0.0020, 0.0022), _run(high, 79.0, 0.0021, 0.00215)]
    return figures, runs


@pytest.mark.parametrize("order", [1, -1])
def test_an_edge_takes_the_larger_figure_and_the_slowest_state_in_either_order(plan, order):
    figures, runs = _two_states(plan)
    [match] = capacitance.match_edges(figures[::order], runs[::order])
    assert match.figures == {"edge": 0.0021, "whole": 0.0022}
    assert match.delay == 80.0
    # 2.1 fF gives 82 ps and 2.2 fF 84 ps against 80 ps into the pin
    assert match.errors["edge"] == pytest.approx(0.025) and match.errors["whole"] == pytest.approx(0.05)
    assert match.choice == "edge" and not match.within
    assert match.matched == pytest.approx(0.002)


@pytest.mark.parametrize("order", [1, -1])
def test_written_values_take_the_larger_figure_over_states_in_either_order(plan, order):
    figures, _ = _two_states(plan)
    fall = [capacitance.Figure(state, 0.0019, 0.0023 if "CLK=0" in state.name else 0.0024)
            for state in plan.states if (state.pin, state.edge) == ("D", "fall")]
    choices = {"D": CapacitanceChoice(IHP_CELL, "D", "edge", "whole")}
    values = capacitance.written((figures + fall)[::order], choices)
    assert values == {"D": pytest.approx(dict(rise_capacitance=0.0021, fall_capacitance=0.0024,
                                              capacitance=0.00225))}


def test_ratio_to_the_whole_swing_either_way():
    match = capacitance.EdgeMatch("CLK", "fall", {"edge": 0.0016, "whole": 0.002}, {"edge": 0.0, "whole": 0.1},
                                  40.0, 0.0016, "edge")
    assert match.ratio() == pytest.approx(1.25)
    assert dataclasses.replace(match, figures={"edge": 0.0025, "whole": 0.002}).ratio() == pytest.approx(1.25)


# the frozen choice

def _kit_with(tmp_path, text):
    path = tmp_path / "ihp-sg13g2.toml"
    path.write_text((KIT_DIR / "ihp-sg13g2.toml").read_text())
    write_capacitance(path, text)
    return path


def _choices(pins=("CLK", "D", "RESET_B")):
    return [CapacitanceChoice(IHP_CELL, pin, "edge", "whole") for pin in pins]


def test_choices_sit_above_the_frozen_structure_and_are_replaced_in_place(tmp_path):
    from ocflop.structure import structure_text, write_structure

    path = _kit_with(tmp_path, capacitance_text("first", _choices()))
    write_capacitance(path, capacitance_text("again", _choices(("D",))))
    text = path.read_text()
    assert text.count("[capacitance]") == 1 and text.count("[[capacitance.pin]]") == 1
    assert text.index("[capacitance]") < text.index("# Frozen structure")
    kit = load_kit(path)
    assert kit.capacitance_made_by == "again"
    assert kit.capacitance_choice(IHP_CELL, "D").kind("fall") == "whole"
    # the frozen structure's own writer keeps the choices
    write_structure(path, structure_text("grids", kit.frozen))
    assert load_kit(path).capacitance_choices == kit.capacitance_choices


def test_tables_after_the_choices_keep_their_place(tmp_path):
    path = _kit_with(tmp_path, capacitance_text("first", _choices()))
    # the kit's own [steps] table moves below the choices
    text = re.sub(r"\n\[steps\]\n(?:\w+ = .*\n)*", "\n", path.read_text())
    steps = '# largest steps\n[steps]\ndelay = "1.9993p"\n'
    path.write_text(text.replace("# Frozen structure", steps + "\n# Frozen structure", 1))
    write_capacitance(path, capacitance_text("again", _choices(("CLK",))))
    text = path.read_text()
    assert text.count("[[capacitance.pin]]") == 1
    assert text.index("[capacitance]") < text.index("# largest steps") < text.index("# Frozen structure")
    assert load_kit(path).capacitance_made_by == "again"


def test_a_pin_without_a_choice_fails_by_name(tmp_path, plan):
    kit = load_kit(_kit_with(tmp_path, capacitance_text("made", _choices(("CLK", "D")))))
    with pytest.raises(KitError, match=f"no capacitance choice for {IHP_CELL} pin RESET_B"):
        capacitance.frozen_choices(kit, IHP_CELL, plan)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace('rise = "edge"', 'rise = "half"', 1), "rise must be one of"),
    (lambda text: text.replace('\npin = "CLK"\n', "\n", 1), "has no pin"),
    (lambda text: text.replace('fall = "whole"', 'fall = "whole"\nedge = "rise"', 1), "unknown key edge"),
    (lambda text: text.replace('cell = "sg13g2_dfrbp_1"', 'cell = "nokit_dff"', 1), "not a cell of the kit"),
    (lambda text: text.replace('pin = "D"', 'pin = "CLK"', 1), "given twice"),
    (lambda text: text.replace("made_by =", "made_at =", 1), "needs made_by"),
])
def test_garbled_choices_refused(tmp_path, change, message):
    path = _kit_with(tmp_path, capacitance_text("made", _choices()))
    path.write_text(change(path.read_text()))
    with pytest.raises(KitError, match=message):
        load_kit(path)


@pytest.mark.parametrize("kit_name", ["sky130", "ihp-sg13g2"])
def test_committed_kits_choose_for_every_input_of_their_flop(kit_name):
    kit = load_kit(kit_name)
    for cell in cli.FLOPS[kit.short]:
        inputs = [name for name, pin in kit.cell(cell).pins.items() if pin.direction == "input"]
        assert sorted(choice.pin for choice in kit.capacitance_choices if choice.cell == cell) == sorted(inputs)


# char and the CI delay match

def test_char_writes_each_edge_from_its_frozen_choice(monkeypatch, ihp, plan):
    from ocflop import points

    figures = [capacitance.Figure(state, edge / 1000, whole / 1000)
               for state, edge, whole in zip(plan.states, EDGE_FF, WHOLE_FF)]
    result = types.SimpleNamespace(deck_hash="cafe", records=lambda kind: [])
    monkeypatch.setattr(char, "constraint_grids", lambda *args, **kwargs: [])
    monkeypatch.setattr(char, "search_kit_points", lambda *args, other_decks=(), **kwargs: types.SimpleNamespace(
        found={}, bad={}, transients=0, decks=len(other_decks), others=[result] * len(other_decks)))
    monkeypatch.setattr(char.delays, "parse_delay", lambda *args, **kwargs: [])
    monkeypatch.setattr(capacitance, "parse_states", lambda *args, **kwargs: figures)
    choices = {pin: ihp.capacitance_choice(IHP_CELL, pin) for pin in plan.pins}
    expected = capacitance.written(figures, choices)

    frame = char.characterise_flop(ihp, IHP_CELL).frame
    assert len(frame) == 3 * 3
    for row in frame.itertuples():
        assert row.value == pytest.approx(expected[row.pin][row.quantity])
        assert row.deck_hash == "cafe"
    selection = points.Selection("ihp", IHP_CELL, capacitance=["D"])
    frame = char.characterise_flop(ihp, IHP_CELL, selection=selection).frame
    assert sorted(frame["quantity"]) == ["capacitance", "fall_capacitance", "rise_capacitance"]
    assert set(frame["pin"]) == {"D"}


@pytest.mark.parametrize("error, passed", [(0.0199, True), (0.0201, False), (-0.0201, False)])
def test_ci_delay_match_fails_just_past_two_percent(monkeypatch, ihp, plan, error, passed):
    # delay 20 ps and 10 ps a fF; the frozen kind's capacitor misses 50 ps into the pin by error
    pin = "CLK"
    figures, runs = [], []
    for state in plan.states:
        if state.pin != pin:
            continue
        kind = ihp.capacitance_choice(IHP_CELL, pin).kind(state.edge)
        sizes = {kind: (50.0 * (1 + error) - 20.0) / 10.0 / 1000, "edge" if kind == "whole" else "whole": 0.0035}
        figure = capacitance.Figure(state, sizes["edge"], sizes["whole"])
        loads = capacitance.loads_of(figure)
        figures.append(figure)
        runs.append(capacitance.DriverRun(state, 50.0, loads, [20.0 + 10.0 * load * 1000 for load in loads]))
    measured = capacitance_report.Measured(capacitance.STEP, figures, runs)
    monkeypatch.setattr(capacitance_report, "measure", lambda *args, **kwargs: [measured])
    lines, ok = capacitance_report.match_pin(ihp, IHP_CELL, pin)
    assert ok is passed and len(lines) == 2
    assert all(("within" if passed else "beyond") in line for line in lines)
    assert cli.main(["capacitance-match", "--kit", "ihp-sg13g2", "--pin", pin]) == (0 if passed else 1)


def test_capacitance_commands_refuse_an_unknown_kit(tmp_path):
    build = ["--build", str(tmp_path / "build")]
    assert cli.main(build + ["capacitance", "--kit", "nokit", "--report", str(tmp_path / "c.md")]) == 2
    assert cli.main(build + ["capacitance-match", "--kit", "nokit", "--pin", "CLK"]) == 2


def test_time_step_shifts_within_their_bounds(plan):
    figures = [capacitance.Figure(state, 0.002, 0.0022) for state in plan.states[:2]]
    runs = [_run(state, 50.0, 0.002, 0.0022, ps_a_ff=5.0, offset=10.0) for state in plan.states[:2]]
    coarse = capacitance_report.Measured("1.9993p", figures, runs)
    moved = [dataclasses.replace(figures[0], edge=0.002 * 1.004), figures[1]]
    # 0.2 ps on a 20 ps delay is 1 %, but within 0.25 ps
    slow = [dataclasses.replace(runs[0], load_delays=[runs[0].load_delays[0] + 0.2, *runs[0].load_delays[1:]]),
            runs[1]]
    shifts = capacitance_report.step_shifts(coarse, capacitance_report.Measured("0.39986p", moved, slow))
    assert shifts.figures_pass and shifts.delays_pass
    assert max(shifts.figures) == pytest.approx(0.004 / 1.004)
    far = [dataclasses.replace(runs[0], delay=50.3), runs[1]]
    shifts = capacitance_report.step_shifts(coarse, capacitance_report.Measured("0.39986p", figures, far))
    assert shifts.figures_pass and not shifts.delays_pass
    # a state that one step lacks fails, where pairing would quietly drop it
    with pytest.raises(ValueError):
        capacitance_report.step_shifts(coarse, capacitance_report.Measured("0.39986p", figures[:1], runs))
    with pytest.raises(ValueError):
        capacitance_report.step_shifts(coarse, capacitance_report.Measured("0.39986p", figures, runs[:1]))


# against ngspice

@pytest.mark.spice
def test_charge_measure_of_a_plain_capacitor(ihp, tmp_path):
    # a 2 fF capacitor beside the cell, driven like each measured pin, draws C * VDD = 2.4 fC
    corner = char.nominal(ihp)
    deck, plan = capacitance.state_deck(ihp, IHP_CELL, corner, 0.0966, probe_pf=0.002)
    figures = capacitance.parse_states(spice.run(deck, tmp_path), plan, corner.vdd)
    for figure in figures:
        edge, whole = figure.probe
        assert edge == pytest.approx(0.002, rel=0.01), figure.state.title
        assert whole == pytest.approx(0.002, rel=0.01), figure.state.title
