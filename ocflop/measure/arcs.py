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


def _measure_block(deck, case, vdd, window, clock_at, end_at):
    """Measures of one transient, each behind a sentinel, copied into the const plot. The times
    are deck text: a number, or a $&vector that the search loop sets before each transient."""
    roles = deck.roles
    q = roles.q.lower()
    clock_edge_threshold = _threshold(deck.kit, "input", "rise") * vdd
    target_edge = "rise" if case["q_after"] > case["q_before"] else "fall"
    q_threshold = _threshold(deck.kit, "output", target_edge) * vdd
    lines = [
        "let m_tclk = -1",
        f"meas tran m_tclk when v({roles.clock.lower()})={clock_edge_threshold:.6g} rise=1 td={window}",
        "let const.s_tclk = m_tclk",
        "if const.s_tclk < 0",
        '  echo "OCFLOP_ABORT clock reference crossing missing"',
        "  quit",
        "end",
        "let m_tq = -1",
        f"meas tran m_tq when v({q})={q_threshold:.6g} {target_edge}=1 td={window}",
        "let const.s_tq = m_tq",
    ]
    for name, how in (("qpre", f"find v({q}) at={clock_at}"), ("qend", f"find v({q}) at={end_at}")):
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


@dataclass
class SearchPoint:
    clock_slew: float      # ns, the related pin
    data_slew: float       # ns, the constrained pin
    prediction: float      # ps
    key: tuple = ()        # index values in the template's order


STORE_RAMP_NS = 0.02
TIMING_PARAMS = ("t1", "clock_ramp", "fall", "pre", "data_ramp", "t2")


# room the bench sweep leaves for its data edge beyond the prediction, the reach of a 10 ps
# bracket after every widening, as the first search decks had it
SWEEP_REACH_PS = 10.0 * 2 ** (bisect.MAX_WIDEN + 1)


def _reach(prediction_ps):
    """How far the bench sweep's data edge can come before the clock."""
    return (abs(prediction_ps) + SWEEP_REACH_PS) / 1000.0


def _reached(case, vdd):
    """Q ended at the value the case must capture."""
    return f"const.s_qend > {0.9 * vdd:.6g}" if case["q_after"] else f"const.s_qend < {0.1 * vdd:.6g}"


def _timing_alters(timing, load_pf):
    return [f"alterparam {name} = {_s(timing[name])}" for name in TIMING_PARAMS] + \
        [f"alterparam cl = {load_pf * 1e-12:.6e}"]


def _sweep_timing(deck, case, point):
    """Edge times of the bench sweep. Only the test edges use the bench's slews; the storing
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
    else:
        stop = t2 + clock_ramp + reach + data_ramp + 1.5
    return dict(t1=t1, clock_ramp=clock_ramp, data_ramp=data_ramp, fall=fall, pre=pre, t2=t2,
                stop=stop, window=(fall + STORE_RAMP_NS + t2) / 2)


def pass_side(case_name, direction=None):
    """Which end of the search axis passes. A case's own axis counts setup time before CLK and
    hold time after it, so its pass side is high; the other direction turns it low."""
    own = "before" if CASES[case_name]["axis"] == "setup" else "after"
    if direction not in (None, "before", "after"):
        raise ValueError(f"direction must be 'before' or 'after', not {direction!r}")
    return "high" if direction in (None, own) else "low"


def _flop_stimulus(deck, case):
    """Bench sweep stimulus: reset pulse, a fast storing edge at t1, the test edge at t2 and D's
    edges around it."""
    roles = deck.roles
    kit = deck.kit
    th_clock = _threshold(kit, "input", "rise")
    th_data = _threshold(kit, "input", "rise" if case["d_final"] else "fall")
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
    sources += _async_sources(deck)
    loads = [f"cload {roles.q.lower()} 0 {{cl}}"]
    return params, sources, loads


# bracket half widths in ps, by what the prediction rests on
HALF_WIDTHS_PS = {
    "given": bisect.HALF_WIDTH_PS,
    "first": 4.0,
    "one": 16.0,
    "line": 8.0,
    "plane": 2.0,
    "partner_one": 4.0,
    "partner_line": 8.0,
    "partner_plane": 2.0,
}

# one deck holds the four D tables of a flop, in this order at each grid entry. A later table is
# predicted through an earlier one: hold by the setup + hold window of the same D edge, the
# falling-edge setup by its offset from the rising-edge setup (sign +1 sum, -1 difference)
TABLE_ORDER = ("DR-QR", "DR-QF", "DF-QF", "DF-QR")
PARTNERS = {"DR-QF": ("DR-QR", 1), "DF-QF": ("DR-QR", -1), "DF-QR": ("DF-QF", 1)}

# Search transients: D and the stored state rest this long after the storing edges before
# anything moves, and a transient ends this long after the later of the clock threshold plus
# the pushout limit and the end of D's edge, when Q has long settled on the outcome. The rest
# is fixed because the flops' stacked transistors leave nodes that leak, and an IHP hold
# boundary at slow edges moves by up to 0.4 ps for every ns of rest.
GAP_NS = 1.0
SETTLE_NS = 0.3
END_MARGIN_NS = 0.01
# the reference run captures 1, then 0, with each D edge this far from the clock edges
REFERENCE_SETTLE_NS = 1.0

T1_NS = 0.5
FALL_NS = T1_NS + STORE_RAMP_NS + 0.5
PRE_NS = FALL_NS + STORE_RAMP_NS + 0.2


@dataclass
class SearchTable:
    case_name: str
    points: list
    direction: str | None = None


@dataclass
class Planned:
    index: int
    table: int
    case_name: str
    point: SearchPoint
    position: tuple | None
    kind: str
    pass_side: str
    edge: str
    clock: int
    resolution: float = bisect.RESOLUTION_PS

    @property
    def half_width(self):
        return HALF_WIDTHS_PS[self.kind]


def _grid(tables):
    """Row and column of every keyed point; every table must hold the same grid."""
    keys = [point.key for point in tables[0].points]
    firsts = sorted({key[0] for key in keys})
    seconds = sorted({key[1] for key in keys})
    for table in tables:
        table_keys = [point.key for point in table.points]
        if sorted(table_keys) != sorted(keys) or len(set(table_keys)) != len(table_keys):
            raise ValueError(f"table {table.case_name} does not hold the grid of {tables[0].case_name}")
    if len(keys) != len(firsts) * len(seconds):
        raise ValueError(f"{len(keys)} points do not fill a {len(firsts)} x {len(seconds)} grid")
    return firsts, seconds


def _kind(done, position):
    row, column = position
    if row and column:
        return "plane"
    step = (0, 1) if column else (1, 0)
    if (row - 2 * step[0], column - 2 * step[1]) in done:
        return "line"
    return "one"


def search_plan(tables, partners=None, resolution_ps=bisect.RESOLUTION_PS, given=False):
    """Deck order of every search with its bracket kind, pass side, Q edge and clock reference.

    Keyed points run entry by entry over the grid, the tables in their given order at each
    entry; a table with a partner earlier in the list is predicted through it. With given,
    or points without keys, every search brackets its own handed-in prediction."""
    partners = partners or {}
    names = [table.case_name for table in tables]
    plan = []
    clocks = []

    def add(table_index, point, position, kind):
        table = tables[table_index]
        case = CASES[table.case_name]
        if point.clock_slew not in clocks:
            clocks.append(point.clock_slew)
        plan.append(Planned(len(plan), table_index, table.case_name, point, position, kind,
                            pass_side(table.case_name, table.direction),
                            "rise" if case["q_after"] > case["q_before"] else "fall",
                            clocks.index(point.clock_slew), resolution_ps))

    if given or any(not point.key for table in tables for point in table.points):
        for table_index, table in enumerate(tables):
            for point in table.points:
                add(table_index, point, None, "given")
        return plan

    firsts, seconds = _grid(tables)
    by_key = [{point.key: point for point in table.points} for table in tables]
    # row by row, so every neighbour a prediction reads is finished
    order = sorted((firsts.index(point.key[0]), seconds.index(point.key[1])) for point in tables[0].points)
    done = set()
    for position in order:
        key = (firsts[position[0]], seconds[position[1]])
        for table_index, table in enumerate(tables):
            partner = partners.get(table.case_name)
            if len(order) == 1:
                kind = "given"
            elif not done:
                kind = "first"
            else:
                kind = _kind(done, position)
                if partner and partner[0] in names[:table_index]:
                    kind = "partner_" + kind
            add(table_index, by_key[table_index][key], position, kind)
        done.add(position)
    return plan


def _value_name(planned, position=None):
    row, column = position or planned.position
    return f"const.s_v{planned.table}_{row}_{column}"


def _extrapolate(kind, position, value):
    """Deck expression of the bracket centre from finished entries, value(row, column)."""
    row, column = position
    if kind == "plane":
        return f"{value(row - 1, column)} + {value(row, column - 1)} - {value(row - 1, column - 1)}"
    step = (0, 1) if column else (1, 0)
    near = value(row - step[0], column - step[1])
    if kind == "line":
        return f"2 * ({near}) - ({value(row - 2 * step[0], column - 2 * step[1])})"
    return near


def _centre(planned, plan, tables, partners):
    if planned.kind in ("given", "first"):
        return f"{bisect.snap(planned.point.prediction, planned.resolution) * 1e-12:.6e}"
    kind = planned.kind.removeprefix("partner_")
    if not planned.kind.startswith("partner_"):
        return _extrapolate(kind, planned.position, lambda r, c: _value_name(planned, (r, c)))
    partner_name, sign = partners[planned.case_name]
    partner = [table.case_name for table in tables].index(partner_name)
    other = next(item for item in plan if item.table == partner and item.position == planned.position)
    mark = "+" if sign > 0 else "-"

    def derived(r, c):
        return (f"({_value_name(planned, (r, c))} {mark} "
                f"{_value_name(other, (r, c))})")

    # the partner's entry here is finished, so the derived value turns back into our own
    back = "-" if sign > 0 else "+"
    return f"({_extrapolate(kind, planned.position, derived)}) {back} {_value_name(other)}"


def _clock_pwl(vdd, t2, ramp, t3=1e3, t4=2e3):
    """CLK: the fast storing edge at t1, the test edge at t2 and a second capture (t3, t4) that
    only the reference run brings inside the transient. Times in ns, or deck text."""
    fast = STORE_RAMP_NS
    first = [0, 0, T1_NS, 0, T1_NS + fast, vdd, FALL_NS, vdd, FALL_NS + fast, 0]
    return _pwl(first + [t2, 0, ramp[0], vdd, t3, vdd, t3 + fast, 0, t4, 0, ramp[1], vdd])


def _data_pwl(levels, tdat, tdat_end):
    """D: the stored level, the level at the test edge from pre on, then its move."""
    store, at_clock, final = levels
    fast = STORE_RAMP_NS
    return _pwl([0, store, PRE_NS, store, PRE_NS + fast, at_clock, tdat, at_clock, tdat_end, final])


def _pwl(values):
    """A PWL vector for `alter`; numbers at even places are times in ns, text goes in as it is."""
    words = []
    for place, value in enumerate(values):
        if isinstance(value, str):
            words.append(value)
        elif place % 2 == 0:
            words.append(_s(value))
        else:
            words.append(f"{value:g}")
    return "[ " + " ".join(words) + " ]"


def _search_stimulus(deck, load_pf):
    """Sources whose PWL points every transient sets with `alter`, so that no `reset` has to
    parse the netlist and its models again."""
    roles = deck.roles
    vdd = deck.corner.vdd
    clock = _clock_pwl(vdd, 4.0, (4.1, 2e3 + 0.1)).strip("[] ")
    data = _data_pwl((0, 0, 0), 4.0, 4.1).strip("[] ")
    sources = [deck.supply(),
               f"vclock {roles.clock.lower()} 0 pwl({clock})",
               f"vdata {roles.data.lower()} 0 pwl({data})"]
    sources += _async_sources(deck)
    loads = [f"cload {roles.q.lower()} 0 {load_pf * 1e-12:.6e}"]
    return [], sources, loads


def _reference_block(deck, index, clock_slew, gap_ns):
    """Q rises on the first test edge and falls on the second: tccq of both Q edges."""
    kit = deck.kit
    vdd = deck.corner.vdd
    roles = deck.roles
    q, clk = roles.q.lower(), roles.clock.lower()
    th_clock = _threshold(kit, "input", "rise")
    clock_ramp = ramp_ns(kit, clock_slew, "rise")
    t2 = PRE_NS + STORE_RAMP_NS + gap_ns
    data_fall = t2 + clock_ramp + REFERENCE_SETTLE_NS
    t3 = data_fall + STORE_RAMP_NS + 0.2
    t4 = t3 + STORE_RAMP_NS + gap_ns
    stop = t4 + clock_ramp + 1.5
    window = (FALL_NS + STORE_RAMP_NS + t2) / 2
    alters = "\n".join([
        f"alter @vclock[pwl] = {_clock_pwl(vdd, t2, (t2 + clock_ramp, t4 + clock_ramp), t3, t4)}",
        f"alter @vdata[pwl] = {_data_pwl((0, vdd, 0), data_fall, data_fall + STORE_RAMP_NS)}"])
    th_in = th_clock * vdd
    out_rise = _threshold(kit, "output", "rise") * vdd
    out_fall = _threshold(kit, "output", "fall") * vdd
    measures = [("c1", f"when v({clk})={th_in:.6g} rise=1 td={_s(window)}"),
                ("q1", f"when v({q})={out_rise:.6g} rise=1 td={_s(window)}"),
                ("c2", f"when v({clk})={th_in:.6g} rise=1 td={_s(t3)}"),
                ("q2", f"when v({q})={out_fall:.6g} fall=1 td={_s(t3)}")]
    lines = [f"* reference {index}, CLK slew {clock_slew:g} ns", alters, f"tran {SEARCH_STEP} {_s(stop)}"]
    for name, how in measures:
        lines += [f"let m_{name} = -1", f"meas tran m_{name} {how}", f"let const.s_{name} = m_{name}",
                  f"if const.s_{name} < 0",
                  f'  echo "OCFLOP_ABORT reference run {index} has no {name} crossing"', "  quit", "end"]
    for name, at, low in (("qpre", t2, True), ("qmid", t3, False), ("qlast", stop - END_MARGIN_NS, True)):
        test = f"const.s_{name} < {0.1 * vdd:.6g}" if low else f"const.s_{name} > {0.9 * vdd:.6g}"
        lines += [f"let m_{name} = -9", f"meas tran m_{name} find v({q}) at={_s(at)}",
                  f"let const.s_{name} = m_{name}", f"if {test}", "else",
                  f'  echo "OCFLOP_ABORT reference run {index} did not capture 1 and then 0"', "  quit", "end"]
    lines += [f"let const.s_ref_rise_{index} = const.s_q1 - const.s_c1",
              f"let const.s_ref_fall_{index} = const.s_q2 - const.s_c2",
              f'echo "REF clock={index} rise=$&s_ref_rise_{index} fall=$&s_ref_fall_{index} stop={_s(stop)}"',
              "destroy all"]
    return "\n".join(lines)


def ramps(kit, case, point):
    """Full CLK and D ramps of a search point in ns, and how far D's ramp starts ahead of its
    threshold crossing less the clock's (the deck moves the test edge later by this, less the
    axis value, when it is positive)."""
    data_edge = "rise" if case["d_final"] else "fall"
    clock_ramp = ramp_ns(kit, point.clock_slew, "rise")
    data_ramp = ramp_ns(kit, point.data_slew, data_edge)
    lead = (_threshold(kit, "input", data_edge) * data_ramp
            - _threshold(kit, "input", "rise") * clock_ramp)
    return clock_ramp, data_ramp, lead


def search_deck(kit, cell, corner, tables, load_pf, title=None, partners=None, settle_ns=SETTLE_NS,
                resolution_ps=bisect.RESOLUTION_PS, gap_ns=GAP_NS, given=False, name=None):
    """One deck of bisections in its .control loop; returns the deck and its plan.

    A table's direction, when given, makes its axis count the time D's edge comes before or
    after CLK's whatever the case; predictions and results are then in that direction.
    settle_ns sets how long each transient runs on once its outcome is due, gap_ns how long D
    and the stored state rest before the test, and resolution_ps where the bisection stops (a
    finer one serves to locate a boundary that moved)."""
    deck = CellDeck(kit, cell, corner)
    vdd = corner.vdd
    plan = search_plan(tables, partners, resolution_ps, given)
    params, sources, loads = _search_stimulus(deck, load_pf)
    th_clock = _threshold(kit, "input", "rise")

    blocks = []
    referenced = set()
    for planned in plan:
        point = planned.point
        table = tables[planned.table]
        case = CASES[planned.case_name]
        if planned.clock not in referenced:
            blocks.append(_reference_block(deck, planned.clock, point.clock_slew, gap_ns))
            referenced.add(planned.clock)

        clock_ramp, data_ramp, lead = ramps(kit, case, point)
        direction = table.direction or ("before" if case["axis"] == "setup" else "after")
        sign = -1 if direction == "before" else 1
        high = planned.pass_side == "high"
        half = planned.half_width * 1e-12
        centre = _centre(planned, plan, tables, partners or {})
        levels = tuple(vdd * case[key] for key in ("d_store", "d_clock", "d_final"))
        clock_pwl = _clock_pwl(vdd, "$&s_t2", ("$&s_t2r", 2e3 + clock_ramp))
        data_pwl = _data_pwl(levels, "$&s_tdat", "$&s_tdate")
        measures = _measure_block(deck, case, vdd, "$&s_window", "$&s_t2", "$&s_qat")
        where = f" at {point.key}" if point.key else ""
        blocks.append(spice.render(
            "search_point.ctl",
            point=str(planned.index),
            label=f"{planned.case_name}{where}, {planned.kind} bracket",
            clock_pwl=clock_pwl,
            data_pwl=data_pwl,
            clock_ramp=_s(clock_ramp),
            reference=f"const.s_ref_{planned.edge}_{planned.clock}",
            pushout=f"{PUSHOUT}",
            lead=_s(lead),
            sign=str(sign),
            base=_s(PRE_NS + STORE_RAMP_NS + gap_ns),
            clock_offset=_s(th_clock * clock_ramp),
            data_ramp=_s(data_ramp),
            settle=_s(settle_ns),
            window_start=_s(FALL_NS + STORE_RAMP_NS),
            end_margin=_s(END_MARGIN_NS),
            tstep=SEARCH_STEP,
            measures=measures,
            judge=_judge_block(case, vdd),
            pass_guess=f"{centre} {'+' if high else '-'} {half:.6e}",
            fail_guess=f"{centre} {'-' if high else '+'} {half:.6e}",
            width=f"{2 * half:.6e}",
            side="1" if high else "(-1)",
            max_widen=str(bisect.MAX_WIDEN),
            resolution=f"{resolution_ps * 1e-12:.6e}",
            converged=f"{resolution_ps * (1 + bisect.SLACK) * 1e-12:.9e}",
            slack=f"{bisect.SLACK:g}",
        ))
        if planned.position is not None:
            blocks.append(f"let {_value_name(planned)} = const.s_pe")

    cases = [table.case_name for table in tables]
    title = title or ("constraint searches " + " ".join(cases))
    name = name or (f"search_{cell}_{cases[0]}" if len(cases) == 1 else f"search_{cell}_{len(cases)}_tables")
    return deck.deck(name, title, params, sources, loads, blocks), plan


SEARCH_FIELDS = {"STEP": ("point", "t", "ok", "tcq", "qend", "stop"),
                 "REF": ("clock", "rise", "fall", "stop"),
                 "RESULT": ("point", "status", "pass", "fail", "widen", "halve")}


def parse_search(result, plan):
    """Re-check every search's step log; return (values in ps or None, reasons, tccq in ps)."""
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
            references[int(fields["clock"])] = dict(rise=fields["rise"] * 1e12, fall=fields["fall"] * 1e12)
    values, reasons, tccq = [], [], []
    for planned in plan:
        if planned.index not in finals:
            raise spice.SpiceError(f"search {planned.index} has no RESULT line")
        if planned.clock not in references:
            raise spice.SpiceError(f"search {planned.index} has no reference run {planned.clock}")
        reference = references[planned.clock][planned.edge]
        final = finals[planned.index]
        search = bisect.Search(steps.get(planned.index, []), int(final["status"]), final["pass"] * 1e12,
                               final["fail"] * 1e12, int(final["widen"]), int(final["halve"]),
                               planned.pass_side)
        tccq.append(reference)
        try:
            _check_tcq(search.steps, reference)
            values.append(bisect.check(search, planned.resolution, half_width=planned.half_width))
            reasons.append("")
        except bisect.SearchError as error:
            values.append(None)
            reasons.append(str(error))
    return values, reasons, tccq


def _check_tcq(steps, reference):
    if reference <= 0:
        raise bisect.SearchError(f"reference tccq {reference:.3f} ps is not positive")
    for step in steps:
        if step.tcq != NOT_CAPTURED * 1e12 and step.tcq <= 0:
            raise bisect.SearchError(f"step at {step.t:.3f} ps has tcQ {step.tcq:.3f} ps, "
                                     f"neither positive nor the not-captured mark")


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
    timing = _sweep_timing(deck, case, SearchPoint(clock_slew, data_slew, 0.0))
    grow = max(0.0, extent / 1000.0 - _reach(0.0) + 0.4)
    timing["t2"] += grow
    timing["stop"] += grow + (extent / 1000.0 if case["axis"] == "hold" else 0.0)
    timing["window"] = (timing["fall"] + STORE_RAMP_NS + timing["t2"]) / 2
    params, sources, loads = _flop_stimulus(deck, case)

    measures = _measure_block(deck, case, vdd, _s(timing["window"]), _s(timing["t2"]),
                              _s(timing["stop"] - 0.01))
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
