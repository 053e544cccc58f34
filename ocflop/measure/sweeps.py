"""Flop bench sweep decks, one transient a point of the test axis."""

import math

from ocflop import spice
from ocflop.measure import bisect
from ocflop.measure.arcs import (CASES, NOT_CAPTURED, SEARCH_STEP, STORE_RAMP_NS, CellDeck, async_sources,
                                 require_fields, measure_block, capture_reached, seconds, threshold_fraction, ramp_ns)
from ocflop.measure.searches import SearchPoint

TIMING_PARAMS = ("t1", "clock_ramp", "fall", "pre", "data_ramp", "t2")


# room the bench sweep leaves for its data edge beyond the prediction, the reach of a 10 ps
# bracket after every widening, as the first search decks had it
SWEEP_REACH_PS = 10.0 * 2 ** (bisect.MAX_WIDEN + 1)


def data_reach(prediction_ps):
    """How far the bench sweep's data edge can come before the clock."""
    return (abs(prediction_ps) + SWEEP_REACH_PS) / 1000.0


def _timing_alters(timing, load_pf):
    return [f"alterparam {name} = {seconds(timing[name])}" for name in TIMING_PARAMS] + \
        [f"alterparam cl = {load_pf * 1e-12:.6e}"]


def _sweep_timing(deck, case, point):
    """Edge times of the bench sweep. Only the test edges use the bench's slews; the storing
    clock edge and the data pre-edge are fast, so slow slews do not stretch the transient."""
    kit = deck.kit
    edge = "rise" if case["d_final"] else "fall"
    clock_ramp = ramp_ns(kit, point.clock_slew, "rise")
    data_ramp = ramp_ns(kit, point.data_slew, edge)
    reach = data_reach(point.prediction)
    t1 = 0.5
    fall = t1 + STORE_RAMP_NS + 0.5
    pre = fall + STORE_RAMP_NS + 0.2
    t2 = pre + STORE_RAMP_NS + 0.3 + reach + data_ramp
    if case["axis"] == "setup":
        stop = t2 + clock_ramp + 1.5
    else:
        stop = t2 + clock_ramp + reach + data_ramp + 1.5
    return dict(t1=t1, clock_ramp=clock_ramp, data_ramp=data_ramp, fall=fall, pre=pre, t2=t2,
                stop=stop, window=(fall + STORE_RAMP_NS + t2) / 2)


def _flop_stimulus(deck, case):
    """Bench sweep stimulus: reset pulse, a fast storing edge at t1, the test edge at t2 and D's
    edges around it."""
    roles = deck.roles
    kit = deck.kit
    th_clock = threshold_fraction(kit, "input", "rise")
    th_data = threshold_fraction(kit, "input", "rise" if case["d_final"] else "fall")
    fast = f"{STORE_RAMP_NS}n"
    params = [".param t1=1n clock_ramp=0.1n fall=2n pre=2n data_ramp=0.1n t2=4n axis=0 cl=1f"]
    sign = "-" if case["axis"] == "setup" else "+"
    params.append(f".param tdat={{t2 + {th_clock}*clock_ramp {sign} axis - {th_data}*data_ramp}}")
    level = {0: "0", 1: "{vdd}"}
    store, at_clock, final = (level[case[key]] for key in ("d_store", "d_clock", "d_final"))
    sources = [deck.supply(),
               f"vclock {roles.clock.lower()} 0 pwl(0 0 {{t1}} 0 {{t1+{fast}}} {{vdd}} {{fall}} {{vdd}} "
               f"{{fall+{fast}}} 0 {{t2}} 0 {{t2+clock_ramp}} {{vdd}})",
               f"vdata {roles.data.lower()} 0 pwl(0 {store} {{pre}} {store} {{pre+{fast}}} {at_clock} "
               f"{{tdat}} {at_clock} {{tdat+data_ramp}} {final})"]
    sources += async_sources(deck)
    loads = [f"cload {roles.q.lower()} 0 {{cl}}"]
    return params, sources, loads


def sweep_deck(kit, cell, corner, case_name, axis_ps, clock_slew, data_slew, load_pf):
    """One transient a point of tDC (setup cases) or CLK-to-D time (hold cases)."""
    deck = CellDeck(kit, cell, corner)
    case = CASES[case_name]
    vdd = corner.vdd
    extent = max(abs(value) for value in axis_ps)
    timing = _sweep_timing(deck, case, SearchPoint(clock_slew, data_slew, 0.0))
    grow = max(0.0, extent / 1000.0 - data_reach(0.0) + 0.4)
    timing["t2"] += grow
    timing["stop"] += grow + (extent / 1000.0 if case["axis"] == "hold" else 0.0)
    timing["window"] = (timing["fall"] + STORE_RAMP_NS + timing["t2"]) / 2
    params, sources, loads = _flop_stimulus(deck, case)

    measures = measure_block(deck, case, vdd, seconds(timing["window"]), seconds(timing["t2"]),
                              seconds(timing["stop"] - 0.01))
    blocks = ["\n".join(_timing_alters(timing, load_pf))]
    for index, value in enumerate(axis_ps):
        blocks.append("\n".join([
            f"* point {index}",
            f"alterparam axis = {value * 1e-12:.6e}",
            "reset",
            f"tran {SEARCH_STEP} {seconds(timing['stop'])}",
            measures,
            f"  let const.s_tcq = {NOT_CAPTURED}",
            f"  if {capture_reached(case, vdd)}",
            "    if const.s_tq < 0",
            '      echo "OCFLOP_ABORT Q reached its new value but its crossing is missing"',
            "      quit",
            "    end",
            "    let const.s_tcq = const.s_tq - const.s_tclk",
            "  end",
            f'echo "POINT point={index} axis={value * 1e-12:.6e} tcq=$&s_tcq"',
            "destroy all",
        ]))
    return deck.deck(f"sweep_{cell}_{case_name}", f"flop bench sweep {case_name}",
                     params, sources, loads, blocks)


def parse_sweep(result):
    """(axis, tcq) in ps, tcq NaN where the correct value was not captured."""
    axis, tcq = [], []
    for fields in result.records("POINT"):
        require_fields(fields, "POINT", ("point", "axis", "tcq"))
        axis.append(fields["axis"] * 1e12)
        if fields["tcq"] == NOT_CAPTURED:
            tcq.append(math.nan)
        elif fields["tcq"] > 0:
            tcq.append(fields["tcq"] * 1e12)
        else:
            raise spice.SpiceError(f"sweep point {int(fields['point'])} has tcq {fields['tcq']:.6g} s, "
                                   f"neither positive nor the not-captured mark")
    return axis, tcq
