"""What every flop deck shares: bench cases, pin roles, the cell deck and its measures."""

import re
from dataclasses import dataclass

from ocflop import spice
from ocflop.kit import DELAY_STEP, SEARCH_STEP  # noqa: F401  (the project's steps, for the decks)
from ocflop.measure import flopbench

PUSHOUT = flopbench.PUSHOUT

# tcq a deck echoes when Q did not reach its new value; every other tcq must be positive
NOT_CAPTURED = -1


# ramp of the fast storing edges, ns
STORE_RAMP_NS = 0.02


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


def threshold_fraction(kit, kind, edge):
    return getattr(kit.header, f"{kind}_threshold_pct_{edge}") / 100.0


def seconds(ns):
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
# transient measures and sources


def measure_block(deck, case, vdd, window, clock_at, end_at):
    """Measures of one transient, each behind a sentinel, copied into the const plot. The times
    are deck text: a number, or a $&vector that the search loop sets before each transient."""
    roles = deck.roles
    q = roles.q.lower()
    clock_edge_threshold = threshold_fraction(deck.kit, "input", "rise") * vdd
    target_edge = "rise" if case["q_after"] > case["q_before"] else "fall"
    q_threshold = threshold_fraction(deck.kit, "output", target_edge) * vdd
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


def judge_block(case, vdd):
    """Pass when Q reaches its new value no later than the pushout limit."""
    lines = [
        "let const.s_ok = 0",
        f"let const.s_tcq = {NOT_CAPTURED}",
        f"if {capture_reached(case, vdd)}",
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


def capture_reached(case, vdd):
    """Q ended at the value the case must capture."""
    return f"const.s_qend > {0.9 * vdd:.6g}" if case["q_after"] else f"const.s_qend < {0.1 * vdd:.6g}"


def async_sources(deck):
    """Reset or set pins: asserted for the first 0.2 ns to fix the state, then released."""
    roles = deck.roles
    lines = []
    for pin, released in ((roles.clear, roles.clear_level), (roles.preset, roles.preset_level)):
        if pin is None:
            continue
        high, low = ("{vdd}", "0") if released == 1 else ("0", "{vdd}")
        lines.append(f"vasync_{pin.lower()} {pin.lower()} 0 pwl(0 {low} 0.2n {low} 0.25n {high})")
    return lines


def require_fields(fields, kind, names):
    missing = [name for name in names if name not in fields]
    if missing:
        raise spice.SpiceError(f"{kind} line without {', '.join(missing)}: {fields}")
