"""D setup and hold searches, each a bisection in the .control loop of its deck."""

from dataclasses import dataclass

from ocflop import spice
from ocflop.measure import bisect
from ocflop.measure.arcs import (CASES, NOT_CAPTURED, PUSHOUT, STORE_RAMP_NS, CellDeck,
                                 async_sources, require_fields, judge_block, measure_block, seconds, threshold_fraction,
                                 ramp_ns)


@dataclass
class SearchPoint:
    clock_slew: float      # ns, the related pin
    data_slew: float       # ns, the constrained pin
    prediction: float      # ps
    key: tuple = ()        # index values in the template's order


def pass_side(case_name, direction=None):
    """Which end of the search axis passes. A case's own axis counts setup time before CLK and
    hold time after it, so its pass side is high; the other direction turns it low."""
    own = "before" if CASES[case_name]["axis"] == "setup" else "after"
    if direction not in (None, "before", "after"):
        raise ValueError(f"direction must be 'before' or 'after', not {direction!r}")
    return "high" if direction in (None, own) else "low"


# bracket half widths in ps, by what the prediction rests on
HALF_WIDTHS_PS = {
    "given": bisect.HALF_WIDTH_PS,
    # a line scan at 0.1 ps from interpolation of the kit's points, and a search from the scans
    "scan": 6.4,
    "scanned": 2.0,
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


def search_plan(tables, partners=None, resolution_ps=bisect.RESOLUTION_PS, given=False, bracket="given"):
    """Deck order of every search with its bracket kind, pass side, Q edge and clock reference.

    Keyed points run entry by entry over the grid, the tables in their given order at each
    entry; a table with a partner earlier in the list is predicted through it. With given,
    or points without keys, every search brackets its own handed-in prediction, with the half
    width of the bracket kind named."""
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
                add(table_index, point, None, bracket)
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
    if planned.kind in ("given", "first", "scan", "scanned"):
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
            words.append(seconds(value))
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
    sources += async_sources(deck)
    loads = [f"cload {roles.q.lower()} 0 {load_pf * 1e-12:.6e}"]
    return [], sources, loads


def _reference_block(deck, index, clock_slew, gap_ns, step):
    """Q rises on the first test edge and falls on the second: tccq of both Q edges."""
    kit = deck.kit
    vdd = deck.corner.vdd
    roles = deck.roles
    q, clk = roles.q.lower(), roles.clock.lower()
    th_clock = threshold_fraction(kit, "input", "rise")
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
    out_rise = threshold_fraction(kit, "output", "rise") * vdd
    out_fall = threshold_fraction(kit, "output", "fall") * vdd
    measures = [("c1", f"when v({clk})={th_in:.6g} rise=1 td={seconds(window)}"),
                ("q1", f"when v({q})={out_rise:.6g} rise=1 td={seconds(window)}"),
                ("c2", f"when v({clk})={th_in:.6g} rise=1 td={seconds(t3)}"),
                ("q2", f"when v({q})={out_fall:.6g} fall=1 td={seconds(t3)}")]
    lines = [f"* reference {index}, CLK slew {clock_slew:g} ns", alters, f"tran {step} {seconds(stop)}"]
    for name, how in measures:
        lines += [f"let m_{name} = -1", f"meas tran m_{name} {how}", f"let const.s_{name} = m_{name}",
                  f"if const.s_{name} < 0",
                  f'  echo "OCFLOP_ABORT reference run {index} has no {name} crossing"', "  quit", "end"]
    for name, at, low in (("qpre", t2, True), ("qmid", t3, False), ("qlast", stop - END_MARGIN_NS, True)):
        test = f"const.s_{name} < {0.1 * vdd:.6g}" if low else f"const.s_{name} > {0.9 * vdd:.6g}"
        lines += [f"let m_{name} = -9", f"meas tran m_{name} find v({q}) at={seconds(at)}",
                  f"let const.s_{name} = m_{name}", f"if {test}", "else",
                  f'  echo "OCFLOP_ABORT reference run {index} did not capture 1 and then 0"', "  quit", "end"]
    lines += [f"let const.s_ref_rise_{index} = const.s_q1 - const.s_c1",
              f"let const.s_ref_fall_{index} = const.s_q2 - const.s_c2",
              f'echo "REF clock={index} rise=$&s_ref_rise_{index} fall=$&s_ref_fall_{index} stop={seconds(stop)}"',
              "destroy all"]
    return "\n".join(lines)


def ramps(kit, case, point):
    """Full CLK and D ramps of a search point in ns, and how far D's ramp starts ahead of its
    threshold crossing less the clock's (the deck moves the test edge later by this, less the
    axis value, when it is positive)."""
    data_edge = "rise" if case["d_final"] else "fall"
    clock_ramp = ramp_ns(kit, point.clock_slew, "rise")
    data_ramp = ramp_ns(kit, point.data_slew, data_edge)
    lead = (threshold_fraction(kit, "input", data_edge) * data_ramp
            - threshold_fraction(kit, "input", "rise") * clock_ramp)
    return clock_ramp, data_ramp, lead


def search_deck(kit, cell, corner, tables, load_pf, title=None, partners=None, settle_ns=SETTLE_NS,
                resolution_ps=bisect.RESOLUTION_PS, gap_ns=GAP_NS, given=False, name=None, bracket="given",
                step=None):
    """One deck of bisections in its .control loop; returns the deck and its plan.

    A table's direction, when given, makes its axis count the time D's edge comes before or
    after CLK's whatever the case; predictions and results are then in that direction.
    settle_ns sets how long each transient runs on once its outcome is due, gap_ns how long D
    and the stored state rest before the test, and resolution_ps where the bisection stops (a
    finer one serves to locate a boundary that moved). step is the largest time step of every
    transient, the references' too, by default the kit's."""
    deck = CellDeck(kit, cell, corner)
    vdd = corner.vdd
    step = step or kit.search_step
    plan = search_plan(tables, partners, resolution_ps, given, bracket)
    params, sources, loads = _search_stimulus(deck, load_pf)
    th_clock = threshold_fraction(kit, "input", "rise")

    blocks = []
    referenced = set()
    for planned in plan:
        point = planned.point
        table = tables[planned.table]
        case = CASES[planned.case_name]
        if planned.clock not in referenced:
            blocks.append(_reference_block(deck, planned.clock, point.clock_slew, gap_ns, step))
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
        measures = measure_block(deck, case, vdd, "$&s_window", "$&s_t2", "$&s_qat")
        where = f" at {point.key}" if point.key else ""
        blocks.append(spice.render(
            "search_point.ctl",
            point=str(planned.index),
            label=f"{planned.case_name}{where}, {planned.kind} bracket",
            clock_pwl=clock_pwl,
            data_pwl=data_pwl,
            clock_ramp=seconds(clock_ramp),
            reference=f"const.s_ref_{planned.edge}_{planned.clock}",
            pushout=f"{PUSHOUT}",
            lead=seconds(lead),
            sign=str(sign),
            base=seconds(PRE_NS + STORE_RAMP_NS + gap_ns),
            clock_offset=seconds(th_clock * clock_ramp),
            data_ramp=seconds(data_ramp),
            settle=seconds(settle_ns),
            window_start=seconds(FALL_NS + STORE_RAMP_NS),
            end_margin=seconds(END_MARGIN_NS),
            tstep=step,
            measures=measures,
            judge=judge_block(case, vdd),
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


def transients(results):
    """Transients a set of search runs took: every bisection step and every reference run."""
    return sum(len(result.records("STEP")) + len(result.records("REF")) for result in results)


@dataclass
class Found:
    """One search of a deck: its value and tcQ crossing in ps, or the reason it has none."""
    value: float | None
    crossing: float | None
    reason: str
    tccq: float


def parse_searches(result, plan):
    """Re-check every search's step log; returns a Found a planned search."""
    steps = {}
    finals = {}
    references = {}
    for key, fields in result.lines:
        require_fields(fields, key, SEARCH_FIELDS.get(key, ()))
        if key == "STEP":
            steps.setdefault(int(fields["point"]), []).append(
                bisect.Step(fields["t"] * 1e12, fields["ok"] == 1, fields["tcq"] * 1e12, fields["qend"]))
        elif key == "RESULT":
            finals[int(fields["point"])] = fields
        elif key == "REF":
            references[int(fields["clock"])] = dict(rise=fields["rise"] * 1e12, fall=fields["fall"] * 1e12)
    found = []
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
        try:
            _check_tcq(search.steps, reference)
            value = bisect.check(search, planned.resolution, half_width=planned.half_width)
            found.append(Found(value, bisect.crossing(search, PUSHOUT * reference), "", reference))
        except bisect.SearchError as error:
            found.append(Found(None, None, str(error), reference))
    return found


def parse_search(result, plan):
    """Values in ps or None, reasons and tccq in ps of every search of a deck."""
    found = parse_searches(result, plan)
    return ([item.value for item in found], [item.reason for item in found],
            [item.tccq for item in found])


def _check_tcq(steps, reference):
    if reference <= 0:
        raise bisect.SearchError(f"reference tccq {reference:.3f} ps is not positive")
    for step in steps:
        if step.tcq != NOT_CAPTURED * 1e12 and step.tcq <= 0:
            raise bisect.SearchError(f"step at {step.t:.3f} ps has tcQ {step.tcq:.3f} ps, "
                                     f"neither positive nor the not-captured mark")
