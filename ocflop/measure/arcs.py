"""Decks and parsers for flop arcs: CLK->Q tables, D constraint searches and the bench sweep."""

import math
import re
from dataclasses import dataclass

from ocflop import spice
from ocflop.measure import bisect, flopbench

PUSHOUT = flopbench.PUSHOUT

# tcq a deck echoes when Q did not reach its new value; every other tcq must be positive
NOT_CAPTURED = -1

# ngspice 45 with the IHP models can fail with 'timestep too small' when a PWL corner falls
# exactly on a multiple of the print step, so the steps are deliberately not round numbers
SEARCH_STEP = "4.9991p"
DELAY_STEP = "1.9993p"


def _stimulus_levels(case):
    """D at the storing edge, at the test edge and after its move, from a bench case."""
    final = 1 if case["d_edge"] == "rise" else 0
    if case["axis"] == "setup":
        store = at_clock = 1 - final
    else:
        store, at_clock = case["q_before"], case["q_after"]
    return dict(case, d_store=store, d_clock=at_clock, d_final=final, quantity=case["table"])


CASES = {name: _stimulus_levels(case) for name, case in flopbench.CASES.items()}


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float


@dataclass
class Roles:
    clock: str
    data: str
    q: str
    qn: str | None
    clear: str | None
    clear_level: int | None
    preset: str | None
    preset_level: int | None


def _pin_of(expression):
    match = re.fullmatch(r"\s*(!?)\s*\(?\s*(\w+)\s*\)?\s*", expression or "")
    if not match:
        raise ValueError(f"cannot read a single pin from {expression!r}")
    return match.group(2), 0 if match.group(1) else 1


def flop_roles(cs):
    """Clock, data, outputs and asynchronous pins of a flop, from its ff group and pins."""
    if cs.ff is None:
        raise ValueError(f"{cs.name} has no ff group")
    clock, level = _pin_of(cs.ff.clocked_on)
    if level != 1:
        raise ValueError(f"{cs.name}: only rising-edge flops are handled, clocked_on {cs.ff.clocked_on}")
    data, _ = _pin_of(cs.ff.next_state)
    q = qn = None
    for pin in cs.pins.values():
        if pin.direction == "output" and pin.function:
            if pin.function.strip() == cs.ff.iq:
                q = pin.name
            elif pin.function.strip() == cs.ff.iqn:
                qn = pin.name
    if q is None:
        raise ValueError(f"{cs.name}: no output pin with function {cs.ff.iq}")
    clear = clear_level = preset = preset_level = None
    if cs.ff.clear:
        clear, active = _pin_of(cs.ff.clear)
        clear_level = 1 - active
    if cs.ff.preset:
        preset, active = _pin_of(cs.ff.preset)
        preset_level = 1 - active
    return Roles(clock, data, q, qn, clear, clear_level, preset, preset_level)


def ramp_ns(kit, slew_ns, edge):
    """Full 0-100 % duration of an input edge of the given Liberty slew, a straight ramp."""
    points = kit.header.ramp(slew_ns, edge=edge)
    (t0, f0), (t1, f1) = points[0], points[-1]
    for t, f in points[1:-1]:
        expected = f0 + (f1 - f0) * (t - t0) / (t1 - t0)
        if abs(f - expected) > 1e-3:
            raise ValueError(f"{kit.name}: driver waveform is not a straight ramp at slew {slew_ns} ns")
    return (t1 - t0) / (f1 - f0)


def _threshold(kit, kind, edge):
    return getattr(kit.header, f"{kind}_threshold_pct_{edge}") / 100.0


def _s(ns):
    return f"{ns * 1e-9:.6e}"


class CellDeck:
    """What every deck of one cell at one corner shares: models, netlist, supplies, instance."""

    def __init__(self, kit, cell, corner):
        self.kit = kit
        self.cell = cell
        self.corner = corner
        self.cs = kit.cell(cell)
        self.netlist = kit.netlist(cell)
        self.ports = kit.ports(cell)
        self.roles = flop_roles(self.cs) if self.cs.ff else None

    def node(self, port):
        supply = self.kit.supply_of(port)
        if supply == "vdd":
            return "vdd_supply"
        if supply == "0":
            return "0"
        return port.lower()

    def instance(self):
        nodes = " ".join(self.node(port) for port in self.ports)
        return f"xdut {nodes} {self.cell}"

    def inputs(self):
        return [p for p in self.ports if self.kit.supply_of(p) is None
                and self.cs.pins.get(p) is not None and self.cs.pins[p].direction == "input"]

    def fields(self, title):
        return dict(
            title=f"{self.cell} {title} at {self.corner.name}",
            models="\n".join(self.kit.model_lines),
            netlist=self.netlist.name,
            temp=f"{self.corner.temp:g}",
            vdd=f"{self.corner.vdd:g}",
            options="nomod noinit",
        )

    def supply(self):
        return "vsupply vdd_supply 0 {vdd}"

    def deck(self, name, title, params, sources, loads, blocks):
        """The transient template around control blocks; every s_ vector starts in const."""
        points = "\n".join(blocks)
        state = sorted(set(re.findall(r"const\.(s_\w+)", points)))
        text = spice.render(
            "transient.sp", params="\n".join(params), sources="\n".join(sources),
            instance=self.instance(), loads="\n".join(loads), points=points,
            state="\n".join(f"let {name} = 0" for name in state), **self.fields(title))
        return spice.Deck(text=text, kit=self.kit, netlist=self.netlist, name=name)


# ----------------------------------------------------------------------------------
# constraint searches


def _measure_block(deck, case, vdd, window_ns, clock_ns, stop_ns):
    """Measures of one transient, each behind a sentinel, copied into the const plot."""
    roles = deck.roles
    q = roles.q.lower()
    clock_edge_threshold = _threshold(deck.kit, "input", "rise") * vdd
    target_edge = "rise" if case["q_after"] > case["q_before"] else "fall"
    q_threshold = _threshold(deck.kit, "output", target_edge) * vdd
    lines = [
        "let m_tclk = -1",
        f"meas tran m_tclk when v({roles.clock.lower()})={clock_edge_threshold:.6g} rise=1 td={_s(window_ns)}",
        "let const.s_tclk = m_tclk",
        "if const.s_tclk < 0",
        '  echo "OCFLOP_ABORT clock reference crossing missing"',
        "  quit",
        "end",
        "let m_tq = -1",
        f"meas tran m_tq when v({q})={q_threshold:.6g} {target_edge}=1 td={_s(window_ns)}",
        "let const.s_tq = m_tq",
    ]
    for name, how in (("qpre", f"find v({q}) at={_s(clock_ns)}"),
                      ("qend", f"find v({q}) at={_s(stop_ns - 0.01)}")):
        lines += [f"let m_{name} = -9", f"meas tran m_{name} {how}", f"let const.s_{name} = m_{name}",
                  f"if const.s_{name} < -8",
                  f'  echo "OCFLOP_ABORT measure {name} missing"', "  quit", "end"]
    before_ok = (f"const.s_qpre > {0.9 * vdd:.6g}" if case["q_before"] else f"const.s_qpre < {0.1 * vdd:.6g}")
    lines += [f"if {before_ok}", "else",
              '  echo "OCFLOP_ABORT stored state before the test edge is wrong"', "  quit", "end"]
    return "\n".join("  " + line for line in lines)


def _judge_block(case, vdd):
    """Pass when Q reaches its new value no later than the pushout limit."""
    lines = [
        "let const.s_ok = 0",
        f"let const.s_tcq = {NOT_CAPTURED}",
        f"if {_reached(case, vdd)}",
        "  if const.s_tq < 0",
        '    echo "OCFLOP_ABORT Q reached its new value but its crossing is missing"',
        "    quit",
        "  end",
        "  let const.s_tcq = const.s_tq - const.s_tclk",
        "  if const.s_tcq <= const.s_limit",
        "    let const.s_ok = 1",
        "  end",
        "end",
    ]
    return "\n".join("  " + line for line in lines)


def _reference_block(case, vdd, index):
    """The reference run must end at the new value with a Q crossing, or the deck stops."""
    return "\n".join([
        f"if {_reached(case, vdd)}",
        "  if const.s_tq < 0",
        f'    echo "OCFLOP_ABORT reference run of point {index} has no Q crossing"',
        "    quit",
        "  end",
        "else",
        f'  echo "OCFLOP_ABORT reference run of point {index} did not reach the correct Q"',
        "  quit",
        "end",
    ])


@dataclass
class SearchPoint:
    clock_slew: float      # ns, the related pin
    data_slew: float       # ns, the constrained pin
    prediction: float      # ps
    key: tuple = ()        # index values in the template's order


STORE_RAMP_NS = 0.02
TIMING_PARAMS = ("t1", "clock_ramp", "fall", "pre", "data_ramp", "t2")


def _reach(prediction_ps):
    """How far from its prediction a search can move: the bracket after every widening."""
    return abs(prediction_ps) / 1000.0 + bisect.HALF_WIDTH_PS * 2 ** (bisect.MAX_WIDEN + 1) / 1000.0


def _reached(case, vdd):
    """Q ended at the value the case must capture."""
    return f"const.s_qend > {0.9 * vdd:.6g}" if case["q_after"] else f"const.s_qend < {0.1 * vdd:.6g}"


def _timing_alters(timing, load_pf):
    return [f"alterparam {name} = {_s(timing[name])}" for name in TIMING_PARAMS] + \
        [f"alterparam cl = {load_pf * 1e-12:.6e}"]


def _search_timing(deck, case, point):
    """Edge times of one search point. Only the test edges use the table's slews; the storing
    clock edge and the data pre-edge are fast, so slow slews do not stretch the transient."""
    kit = deck.kit
    edge = "rise" if case["d_final"] else "fall"
    clock_ramp = ramp_ns(kit, point.clock_slew, "rise")
    data_ramp = ramp_ns(kit, point.data_slew, edge)
    reach = _reach(point.prediction)
    t1 = 0.5
    fall = t1 + STORE_RAMP_NS + 0.5
    pre = fall + STORE_RAMP_NS + 0.2
    t2 = pre + STORE_RAMP_NS + 0.3 + reach + data_ramp
    if case["axis"] == "setup":
        stop = t2 + clock_ramp + 1.5
        # the reference D edge ends before the clock's threshold, so tccq is the plateau
        # even at the slowest data slew
        threshold = _threshold(kit, "input", edge)
        reference = reach + 0.1 + (1 - threshold) * data_ramp
    else:
        stop = t2 + clock_ramp + reach + data_ramp + 1.5
        reference = 100.0
    return dict(t1=t1, clock_ramp=clock_ramp, data_ramp=data_ramp, fall=fall, pre=pre, t2=t2,
                stop=stop, reference=reference, window=(fall + STORE_RAMP_NS + t2) / 2)


def pass_side(case_name, direction=None):
    """Which end of the search axis passes. A case's own axis counts setup time before CLK and
    hold time after it, so its pass side is high; the other direction turns it low."""
    own = "before" if CASES[case_name]["axis"] == "setup" else "after"
    if direction not in (None, "before", "after"):
        raise ValueError(f"direction must be 'before' or 'after', not {direction!r}")
    return "high" if direction in (None, own) else "low"


def _flop_stimulus(deck, case, direction=None):
    """Reset pulse, a fast storing edge at t1, the test edge at t2 and D's edges around it."""
    roles = deck.roles
    kit = deck.kit
    th_clock = _threshold(kit, "input", "rise")
    th_data = _threshold(kit, "input", "rise" if case["d_final"] else "fall")
    fast = f"{STORE_RAMP_NS}n"
    params = [".param t1=1n clock_ramp=0.1n fall=2n pre=2n data_ramp=0.1n t2=4n axis=0 cl=1f"]
    direction = direction or ("before" if case["axis"] == "setup" else "after")
    sign = "-" if direction == "before" else "+"
    params.append(f".param tdat={{t2 + {th_clock}*clock_ramp {sign} axis - {th_data}*data_ramp}}")
    level = {0: "0", 1: "{vdd}"}
    store, at_clock, final = (level[case[key]] for key in ("d_store", "d_clock", "d_final"))
    sources = [deck.supply(),
               f"vclock {roles.clock.lower()} 0 pwl(0 0 {{t1}} 0 {{t1+{fast}}} {{vdd}} {{fall}} {{vdd}} "
               f"{{fall+{fast}}} 0 {{t2}} 0 {{t2+clock_ramp}} {{vdd}})",
               f"vdata {roles.data.lower()} 0 pwl(0 {store} {{pre}} {store} {{pre+{fast}}} {at_clock} "
               f"{{tdat}} {at_clock} {{tdat+data_ramp}} {final})"]
    sources += _async_sources(deck)
    loads = [f"cload {roles.q.lower()} 0 {{cl}}"]
    return params, sources, loads


def _grid_position(points, index):
    firsts = sorted({point.key[0] for point in points})
    seconds = sorted({point.key[1] for point in points})
    key = points[index].key
    return firsts.index(key[0]), seconds.index(key[1])


def _result_name(points, index):
    row, column = _grid_position(points, index)
    return f"s_r{row}_{column}"


def _predictor(points, index):
    """Bracket centre of a point: the given prediction for the first point of a table, else
    the plane through the three finished neighbours, or a line through two along the edges.
    Points run row by row, so those neighbours are always done."""
    point = points[index]
    if not point.key or index == 0:
        return f"{point.prediction * 1e-12:.6e}"
    row, column = _grid_position(points, index)
    done = {_grid_position(points, earlier): _result_name(points, earlier) for earlier in range(index)}

    def at(r, c):
        return f"const.{done[(r, c)]}" if (r, c) in done else None

    if row and column and at(row - 1, column) and at(row, column - 1) and at(row - 1, column - 1):
        return f"{at(row - 1, column)} + {at(row, column - 1)} - {at(row - 1, column - 1)}"
    for step in ((0, 1), (1, 0)):
        near = at(row - step[0], column - step[1])
        far = at(row - 2 * step[0], column - 2 * step[1])
        if near and far:
            return f"2 * {near} - {far}"
        if near:
            return near
    return f"{point.prediction * 1e-12:.6e}"


def search_deck(kit, cell, corner, case_name, points, load_pf, title=None, direction=None):
    """One deck: every point of one constraint table, a bisection each, in the .control loop.

    With direction, the axis counts the time D's edge comes before or after CLK's whatever the
    case; predictions and results are then in that direction (see pass_side)."""
    deck = CellDeck(kit, cell, corner)
    case = CASES[case_name]
    vdd = corner.vdd
    params, sources, loads = _flop_stimulus(deck, case, direction)
    high = pass_side(case_name, direction) == "high"

    blocks = []
    for index, point in enumerate(points):
        timing = _search_timing(deck, case, point)
        alters = _timing_alters(timing, load_pf)
        half = bisect.HALF_WIDTH_PS * 1e-12
        centre = _predictor(points, index)
        measures = _measure_block(deck, case, vdd, timing["window"], timing["t2"], timing["stop"])
        blocks.append(spice.render(
            "search_point.ctl",
            point=str(index),
            alters="\n".join(alters),
            axis="axis",
            reference=_s(timing["reference"] if high else -timing["reference"]),
            reference_check=_reference_block(case, vdd, index),
            tstep=SEARCH_STEP,
            tstop=_s(timing["stop"]),
            measures=measures,
            judge=_judge_block(case, vdd),
            pushout=f"{PUSHOUT}",
            pass_guess=f"{centre} {'+' if high else '-'} {half:.6e}",
            fail_guess=f"{centre} {'-' if high else '+'} {half:.6e}",
            width=f"{2 * half:.6e}",
            sign="1" if high else "(-1)",
            max_widen=str(bisect.MAX_WIDEN),
            resolution=f"{bisect.RESOLUTION_PS * 1e-12:.6e}",
        ))
        if point.key:
            blocks.append(f"let const.{_result_name(points, index)} = const.s_pe")
    title = title or f"{case_name} {case['timing_type']} {case['quantity']}"
    return deck.deck(f"search_{cell}_{case_name}", title, params, sources, loads, blocks)


def _async_sources(deck):
    """Reset or set pins: asserted for the first 0.2 ns to fix the state, then released."""
    roles = deck.roles
    lines = []
    for pin, released in ((roles.clear, roles.clear_level), (roles.preset, roles.preset_level)):
        if pin is None:
            continue
        high, low = ("{vdd}", "0") if released == 1 else ("0", "{vdd}")
        lines.append(f"vasync_{pin.lower()} {pin.lower()} 0 pwl(0 {low} 0.2n {low} 0.25n {high})")
    return lines


SEARCH_FIELDS = {"STEP": ("point", "t", "ok", "tcq", "qend"), "REF": ("point", "tccq"),
                 "RESULT": ("point", "status", "pass", "fail", "widen", "halve")}


def parse_search(result, points, pass_side="high"):
    """Re-check every point's step log; return (values in ps or None, reasons, tccq in ps)."""
    steps = {}
    finals = {}
    references = {}
    for key, fields in result.lines:
        _fields(fields, key, SEARCH_FIELDS.get(key, ()))
        if key == "STEP":
            steps.setdefault(int(fields["point"]), []).append(
                bisect.Step(fields["t"] * 1e12, fields["ok"] == 1, fields["tcq"] * 1e12, fields["qend"]))
        elif key == "RESULT":
            finals[int(fields["point"])] = fields
        elif key == "REF":
            references[int(fields["point"])] = fields["tccq"] * 1e12
    values, reasons = [], []
    for index in range(len(points)):
        if index not in finals:
            raise spice.SpiceError(f"search point {index} has no RESULT line")
        final = finals[index]
        search = bisect.Search(steps.get(index, []), int(final["status"]), final["pass"] * 1e12,
                               final["fail"] * 1e12, int(final["widen"]), int(final["halve"]), pass_side)
        try:
            _check_tcq(search.steps, references.get(index))
            values.append(bisect.check(search))
            reasons.append("")
        except bisect.SearchError as error:
            values.append(None)
            reasons.append(str(error))
    return values, reasons, references


def _check_tcq(steps, reference):
    if reference is not None and reference <= 0:
        raise bisect.SearchError(f"reference tccq {reference:.3f} ps is not positive")
    for step in steps:
        if step.tcq != NOT_CAPTURED * 1e12 and step.tcq <= 0:
            raise bisect.SearchError(f"step at {step.t:.3f} ps has tcQ {step.tcq:.3f} ps, "
                                     f"neither positive nor the not-captured mark")


# ----------------------------------------------------------------------------------
# CLK->Q delay and slew tables


def delay_deck(kit, cell, corner, clock_slews, loads_pf, data_slew):
    """One transient a (slew, load) point: Q rises on the first edge and falls on the second."""
    deck = CellDeck(kit, cell, corner)
    roles = deck.roles
    vdd = corner.vdd
    header = kit.header
    th_in = _threshold(kit, "input", "rise")
    q = roles.q.lower()

    params = [".param t1=1n clock_ramp=0.1n fall=2n dfall=3n t2=4n data_ramp=0.05n cl=1f"]
    sources = [deck.supply(),
               f"vclock {roles.clock.lower()} 0 pwl(0 0 {{t1}} 0 {{t1+clock_ramp}} {{vdd}} {{fall}} {{vdd}} "
               f"{{fall+{STORE_RAMP_NS}n}} 0 {{t2}} 0 {{t2+clock_ramp}} {{vdd}})",
               f"vdata {roles.data.lower()} 0 pwl(0 {{vdd}} {{dfall}} {{vdd}} {{dfall+data_ramp}} 0)"]
    sources += _async_sources(deck)
    loads = [f"cload {q} 0 {{cl}}"]

    lower_r = header.slew_lower_threshold_pct_rise / 100 * vdd
    upper_r = header.slew_upper_threshold_pct_rise / 100 * vdd
    lower_f = header.slew_lower_threshold_pct_fall / 100 * vdd
    upper_f = header.slew_upper_threshold_pct_fall / 100 * vdd
    out_r = _threshold(kit, "output", "rise") * vdd
    out_f = _threshold(kit, "output", "fall") * vdd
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
            lines += [f"alterparam {name} = {_s(value)}" for name, value in
                      (("t1", t1), ("clock_ramp", clock_ramp), ("fall", fall), ("dfall", dfall),
                       ("t2", t2), ("data_ramp", data_ramp))]
            lines.append(f"alterparam cl = {load * 1e-12:.6e}")
            lines += ["reset", f"tran {DELAY_STEP} {_s(stop)}"]
            measures = [
                ("c1", f"when v({clk})={th_in * vdd:.6g} rise=1 td={_s(t1 - 0.05)}"),
                ("c2", f"when v({clk})={th_in * vdd:.6g} rise=1 td={_s(t2 - 0.05)}"),
                ("q1", f"when v({q})={out_r:.6g} rise=1 td={_s(t1)}"),
                ("q2", f"when v({q})={out_f:.6g} fall=1 td={_s(t2)}"),
                ("r1", f"when v({q})={lower_r:.6g} rise=1 td={_s(t1)}"),
                ("r2", f"when v({q})={upper_r:.6g} rise=1 td={_s(t1)}"),
                ("f1", f"when v({q})={upper_f:.6g} fall=1 td={_s(t2)}"),
                ("f2", f"when v({q})={lower_f:.6g} fall=1 td={_s(t2)}"),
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
    return deck.deck(f"delay_{cell}_{clock_slews[0]:g}", "CLK->Q delay and slew",
                     params, sources, loads, blocks)


def parse_delay(result, derate, count, sequential=True):
    """Delay and slew rows in ns of a deck with count points. A slew must be positive, and so
    must a delay from a clock edge; a gate's delay can be negative (a slow input into a light
    load), so sequential=False lets that through."""
    rows = []
    records = result.records("POINT")
    signed = ("d_rise", "d_fall", "s_rise", "s_fall") if sequential else ("s_rise", "s_fall")
    for fields in records:
        _fields(fields, "POINT", ("point", "slew", "load", "d_rise", "d_fall", "s_rise", "s_fall"))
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


# ----------------------------------------------------------------------------------
# flop bench sweep


def sweep_deck(kit, cell, corner, case_name, axis_ps, clock_slew, data_slew, load_pf):
    """One transient a point of tDC (setup cases) or CLK-to-D time (hold cases)."""
    deck = CellDeck(kit, cell, corner)
    case = CASES[case_name]
    vdd = corner.vdd
    extent = max(abs(value) for value in axis_ps)
    timing = _search_timing(deck, case, SearchPoint(clock_slew, data_slew, 0.0))
    grow = max(0.0, extent / 1000.0 - _reach(0.0) + 0.4)
    timing["t2"] += grow
    timing["stop"] += grow + (extent / 1000.0 if case["axis"] == "hold" else 0.0)
    timing["window"] = (timing["fall"] + STORE_RAMP_NS + timing["t2"]) / 2
    params, sources, loads = _flop_stimulus(deck, case)

    measures = _measure_block(deck, case, vdd, timing["window"], timing["t2"], timing["stop"])
    blocks = ["\n".join(_timing_alters(timing, load_pf))]
    for index, value in enumerate(axis_ps):
        blocks.append("\n".join([
            f"* point {index}",
            f"alterparam axis = {value * 1e-12:.6e}",
            "reset",
            f"tran {SEARCH_STEP} {_s(timing['stop'])}",
            measures,
            f"  let const.s_tcq = {NOT_CAPTURED}",
            f"  if {_reached(case, vdd)}",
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
        _fields(fields, "POINT", ("point", "axis", "tcq"))
        axis.append(fields["axis"] * 1e12)
        if fields["tcq"] == NOT_CAPTURED:
            tcq.append(math.nan)
        elif fields["tcq"] > 0:
            tcq.append(fields["tcq"] * 1e12)
        else:
            raise spice.SpiceError(f"sweep point {int(fields['point'])} has tcq {fields['tcq']:.6g} s, "
                                   f"neither positive nor the not-captured mark")
    return axis, tcq


def _fields(fields, kind, names):
    missing = [name for name in names if name not in fields]
    if missing:
        raise spice.SpiceError(f"{kind} line without {', '.join(missing)}: {fields}")


# ----------------------------------------------------------------------------------
# pin capacitance


def capacitance_deck(kit, cell, corner, slew):
    """Each input swings up and down once with the others held; charge over swing gives C."""
    deck = CellDeck(kit, cell, corner)
    roles = deck.roles
    vdd = corner.vdd
    held = {}
    for pin in deck.inputs():
        if roles and pin == roles.clear:
            held[pin] = roles.clear_level
        elif roles and pin == roles.preset:
            held[pin] = roles.preset_level
        else:
            held[pin] = 0
    params = [".param ramp=0.1n"]
    sources = [deck.supply()]
    names = {}
    for pin in deck.inputs():
        names[pin] = f"vin_{pin.lower()}"
        start = vdd * held[pin]
        params.append(f".param from_{pin.lower()}={start:g} to_{pin.lower()}={start:g}")
        sources.append(
            f"{names[pin]} {pin.lower()} 0 pwl(0 {{from_{pin.lower()}}} 1n {{from_{pin.lower()}}} "
            f"{{1n+ramp}} {{to_{pin.lower()}}} 4n {{to_{pin.lower()}}} {{4n+ramp}} {{from_{pin.lower()}}})")
    ramp = ramp_ns(kit, slew, "rise")
    blocks = [f"alterparam ramp = {_s(ramp)}"]
    for index, pin in enumerate(deck.inputs()):
        lines = [f"* pin {pin}"]
        for other in deck.inputs():
            level = held[other] if other != pin else 1 - held[other]
            lines.append(f"alterparam to_{other.lower()} = {vdd * level:g}")
        lines += ["reset", f"tran {DELAY_STEP} 7n"]
        first, second = ("rise", "fall") if held[pin] == 0 else ("fall", "rise")
        for name, start, stop in ((first, 1.0 - 0.01, 3.9), (second, 4.0 - 0.01, 6.9)):
            lines += [f"let m_{name} = 1",
                      f"meas tran m_{name} integ i({names[pin]}) from={_s(start)} to={_s(stop)}",
                      f"let const.s_{name} = m_{name}",
                      f"if const.s_{name} = 1",
                      f'  echo "OCFLOP_ABORT charge of {pin} {name} missing"', "  quit", "end"]
        lines += [f'echo "VALUE pin={index} rise=$&s_rise fall=$&s_fall"', "destroy all"]
        blocks.append("\n".join(lines))
    built = deck.deck(f"capacitance_{cell}", "pin capacitance", params, sources, [], blocks)
    return built, deck.inputs()


def parse_capacitance(result, pins, vdd):
    """Charge delivered by the source (ngspice's source current flows in at +) over VDD, in pF."""
    values = {}
    records = result.records("VALUE")
    for fields in records:
        _fields(fields, "VALUE", ("pin", "rise", "fall"))
    _all_points([fields["pin"] for fields in records], len(pins), "VALUE")
    for fields in records:
        pin = pins[int(fields["pin"])]
        rise = -fields["rise"] / vdd * 1e12
        fall = fields["fall"] / vdd * 1e12
        if rise <= 0 or fall <= 0:
            raise spice.SpiceError(f"non-positive capacitance on {pin}: rise {rise:.4g} pF, fall {fall:.4g} pF")
        values[pin] = dict(rise_capacitance=rise, fall_capacitance=fall, capacitance=(rise + fall) / 2)
    return values
