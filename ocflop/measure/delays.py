"""CLK->Q delay and slew decks."""

from ocflop import spice
from ocflop.measure.arcs import (STORE_RAMP_NS, CellDeck, async_sources, require_fields, seconds, threshold_fraction,
                                 ramp_ns)


# ----------------------------------------------------------------------------------
# CLK->Q delay and slew tables

# what one transient a (slew, load) point gives
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def delay_deck(kit, cell, corner, clock_slews, loads_pf, data_slew, step=None, name=None):
    """One transient a (slew, load) point: Q rises on the first edge and falls on the second; step
    is the largest time step, by default the kit's."""
    deck = CellDeck(kit, cell, corner)
    roles = deck.roles
    vdd = corner.vdd
    step = step or kit.delay_step
    header = kit.header
    th_in = threshold_fraction(kit, "input", "rise")
    q = roles.q.lower()

    params = [".param t1=1n clock_ramp=0.1n fall=2n dfall=3n t2=4n data_ramp=0.05n cl=1f"]
    sources = [deck.supply(),
               f"vclock {roles.clock.lower()} 0 pwl(0 0 {{t1}} 0 {{t1+clock_ramp}} {{vdd}} {{fall}} {{vdd}} "
               f"{{fall+{STORE_RAMP_NS}n}} 0 {{t2}} 0 {{t2+clock_ramp}} {{vdd}})",
               f"vdata {roles.data.lower()} 0 pwl(0 {{vdd}} {{dfall}} {{vdd}} {{dfall+data_ramp}} 0)"]
    sources += async_sources(deck)
    loads = [f"cload {q} 0 {{cl}}"]

    lower_r = header.slew_lower_threshold_pct_rise / 100 * vdd
    upper_r = header.slew_upper_threshold_pct_rise / 100 * vdd
    lower_f = header.slew_lower_threshold_pct_fall / 100 * vdd
    upper_f = header.slew_upper_threshold_pct_fall / 100 * vdd
    out_r = threshold_fraction(kit, "output", "rise") * vdd
    out_f = threshold_fraction(kit, "output", "fall") * vdd
    clk = roles.clock.lower()

    blocks = []
    index = 0
    for slew in clock_slews:
        clock_ramp = ramp_ns(kit, slew, "rise")
        data_ramp = ramp_ns(kit, data_slew, "fall")
        for load in loads_pf:
            settle = 1.5 + 12.0 * load + clock_ramp
            t1 = 0.8
            fall = t1 + clock_ramp + settle
            dfall = fall + STORE_RAMP_NS + 0.3
            t2 = dfall + data_ramp + 0.5
            stop = t2 + clock_ramp + settle
            lines = [f"* point {index}"]
            lines += [f"alterparam {name} = {seconds(value)}" for name, value in
                      (("t1", t1), ("clock_ramp", clock_ramp), ("fall", fall), ("dfall", dfall),
                       ("t2", t2), ("data_ramp", data_ramp))]
            lines.append(f"alterparam cl = {load * 1e-12:.6e}")
            lines += ["reset", f"tran {step} {seconds(stop)}"]
            measures = [
                ("c1", f"when v({clk})={th_in * vdd:.6g} rise=1 td={seconds(t1 - 0.05)}"),
                ("c2", f"when v({clk})={th_in * vdd:.6g} rise=1 td={seconds(t2 - 0.05)}"),
                ("q1", f"when v({q})={out_r:.6g} rise=1 td={seconds(t1)}"),
                ("q2", f"when v({q})={out_f:.6g} fall=1 td={seconds(t2)}"),
                ("r1", f"when v({q})={lower_r:.6g} rise=1 td={seconds(t1)}"),
                ("r2", f"when v({q})={upper_r:.6g} rise=1 td={seconds(t1)}"),
                ("f1", f"when v({q})={upper_f:.6g} fall=1 td={seconds(t2)}"),
                ("f2", f"when v({q})={lower_f:.6g} fall=1 td={seconds(t2)}"),
            ]
            for name, how in measures:
                lines += [f"let m_{name} = -1", f"meas tran m_{name} {how}",
                          f"let const.s_{name} = m_{name}",
                          f"if const.s_{name} < 0",
                          f'  echo "OCFLOP_ABORT measure {name} missing at point {index}"',
                          "  quit", "end"]
            lines.append(
                f'echo "POINT point={index} slew={slew:.6g} load={load:.6g} '
                'd_rise=$&s_dr d_fall=$&s_df s_rise=$&s_sr s_fall=$&s_sf"')
            # figures first, then the echo, so the line holds them
            compute = ["let const.s_dr = const.s_q1 - const.s_c1",
                       "let const.s_df = const.s_q2 - const.s_c2",
                       "let const.s_sr = const.s_r2 - const.s_r1",
                       "let const.s_sf = const.s_f2 - const.s_f1"]
            lines = lines[:-1] + compute + lines[-1:] + ["destroy all"]
            blocks.append("\n".join(lines))
            index += 1
    return deck.deck(name or f"delay_{cell}_{clock_slews[0]:g}", "CLK->Q delay and slew",
                     params, sources, loads, blocks)


def parse_delay(result, derate, count, sequential=True):
    """Delay and slew rows in ns of a deck with count points. A slew must be positive, and so
    must a delay from a clock edge; a gate's delay can be negative (a slow input into a light
    load), so sequential=False lets that through."""
    rows = []
    records = result.records("POINT")
    signed = ("d_rise", "d_fall", "s_rise", "s_fall") if sequential else ("s_rise", "s_fall")
    for fields in records:
        require_fields(fields, "POINT", ("point", "slew", "load", "d_rise", "d_fall", "s_rise", "s_fall"))
        for name in signed:
            if fields[name] <= 0:
                raise spice.SpiceError(f"non-positive {name} at point {int(fields['point'])}")
        rows.append(dict(
            slew=fields["slew"], load=fields["load"],
            cell_rise=fields["d_rise"] * 1e9, cell_fall=fields["d_fall"] * 1e9,
            rise_transition=fields["s_rise"] * 1e9 / derate,
            fall_transition=fields["s_fall"] * 1e9 / derate))
    _all_points([fields["point"] for fields in records], count, "POINT")
    return rows


def _all_points(indices, count, kind):
    if sorted(indices) != [float(index) for index in range(count)]:
        missing = sorted(set(range(count)) - {int(index) for index in indices})
        raise spice.SpiceError(f"{kind} lines for points {sorted(int(i) for i in indices)}, "
                               f"expected 0 to {count - 1}" + (f", missing {missing}" if missing else ""))
