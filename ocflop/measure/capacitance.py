"""Input pin capacitance in named states of a flop, and the figure that an inverter's delay picks."""

import dataclasses
import math
import re
from dataclasses import dataclass

from ocflop import spice
from ocflop.kit import KitError, fifth_step
from ocflop.measure.arcs import DELAY_STEP, STORE_RAMP_NS, CellDeck, flop_roles, ramp_ns, seconds

STEP = DELAY_STEP
FINE_STEP = fifth_step(STEP)

# the kit slew nearest to this drives every capacitance deck
SLEW_NS = 0.1

# a capacitor matches when it gives the inverter's delay within MATCH; signoff compares the
# whole-swing charge within 1.35, so a written edge figure beyond DIFFERS of it must be declared
MATCH = 0.02
DIFFERS = 1.25
KINDS = ("edge", "whole")

# The stimulus runs in four slots: the reset is released, two edges set the state, and the
# measured edge comes last. Every source has a corner in every slot, so one PWL shape serves
# every state and only its levels change between transients.
SLOTS_NS = (0.3, 1.0, 2.0, 3.0)
BEFORE_NS = 0.01
SETTLE_NS = 2.4

# capacitors beside the two figures, so the matched value is bracketed
BRACKETS = (0.25, 0.5, 1.5, 3.0)


def deck_slew(index):
    return min(index, key=lambda slew: abs(slew - SLEW_NS))


def kit_slew(kit, cell):
    """The capacitance decks' slew on the kit's CLK->Q index."""
    cs = kit.cell(cell)
    roles = flop_roles(cs)
    arc = next(arc for arc in cs.timing if arc.timing_type == "rising_edge" and arc.pin == roles.q
               and arc.related_pin == roles.clock)
    return deck_slew(arc.tables["cell_rise"].index_1)


# ----------------------------------------------------------------------------------
# named states


@dataclass(frozen=True)
class State:
    pin: str
    edge: str
    name: str
    start: tuple          # (pin, level) of every input at time 0
    steps: tuple          # (slot, pin, level) before the measured edge
    q_before: int
    q_after: int

    @property
    def title(self):
        return f"{self.pin} {self.edge} with {self.name}"

    def levels(self, pin):
        """Level of a pin at time 0 and after each slot."""
        levels = [dict(self.start)[pin]]
        for slot in range(len(SLOTS_NS)):
            level = levels[-1]
            for at, name, value in self.steps:
                if (at, name) == (slot, pin):
                    level = value
            if slot == len(SLOTS_NS) - 1 and pin == self.pin:
                level = 1 if self.edge == "rise" else 0
            levels.append(level)
        return levels


def named_states(cs, inputs):
    """Every edge of every input in the states that the drivers of a reset flop see: the clock
    capturing a new value and falling after it, the reset clearing a 1 and released with the
    clock low, and each data pin moving with the clock low and high."""
    roles = flop_roles(cs)
    if roles.clear is None or roles.preset is not None:
        raise KitError(f"{cs.name}: named capacitance states need a clear pin and no preset")
    clock, clear = roles.clock, roles.clear
    released, asserted = roles.clear_level, 1 - roles.clear_level
    data = [pin for pin in inputs if pin not in (clock, clear)]
    if not data:
        raise KitError(f"{cs.name}: no data pin among the inputs {inputs}")
    edge_to = {1: "rise", 0: "fall"}
    first = data[0]

    def state(pin, edge, name, data_level, steps, q_before, q_after):
        start = [(clock, 0), (clear, asserted)] + [(other, data_level) for other in data]
        return State(pin, edge, name, tuple(sorted(start)), tuple(steps), q_before, q_after)

    release = (0, clear, released)
    capture = (1, clock, 1)
    states = [
        state(clock, "rise", f"{first}=1, Q=0, so the edge captures", 1, [release], 0, 1),
        state(clock, "fall", f"{first}=1, Q=1 after the capturing edge", 1, [release, capture], 1, 1),
        state(clear, edge_to[asserted], "Q=1, so Q is cleared", 1, [release, capture, (2, clock, 0)], 1, 0),
        state(clear, edge_to[released], f"{clock}=0, {first}=1", 1, [], 0, 0),
    ]
    for pin in data:
        states += [
            state(pin, "rise", f"{clock}=0, Q=0", 0, [release], 0, 0),
            state(pin, "fall", f"{clock}=0, Q=0", 1, [release], 0, 0),
            state(pin, "rise", f"{clock}=1, Q=0", 0, [release, capture], 0, 0),
            state(pin, "fall", f"{clock}=1, Q=1", 1, [release, capture], 1, 1),
        ]
    for item in states:
        levels = item.levels(item.pin)
        if levels[-2] == levels[-1]:
            raise KitError(f"{cs.name}: state {item.title} does not move its pin")
    return states


# ----------------------------------------------------------------------------------
# decks


@dataclass
class Plan:
    cell: str
    states: list
    qn: bool
    loads: list = dataclasses.field(default_factory=list)     # pF a state, driver decks only
    probe_pf: float | None = None

    @property
    def pins(self):
        return list(dict.fromkeys(state.pin for state in self.states))


def _window(kit, slew, state):
    """(edge start, edge end, whole end, stop) of a state in ns."""
    ramp = ramp_ns(kit, slew, state.edge)
    start = SLOTS_NS[-1]
    return start, start + ramp, start + ramp + SETTLE_NS, start + ramp + SETTLE_NS + 0.1


def _slot_source(name, node, prefix):
    points = [f"0 {{{prefix}_0}}"]
    for slot, at in enumerate(SLOTS_NS):
        ramp = "ramp" if slot == len(SLOTS_NS) - 1 else seconds(STORE_RAMP_NS)
        points.append(f"{seconds(at)} {{{prefix}_{slot}}} {{{seconds(at)}+{ramp}}} {{{prefix}_{slot + 1}}}")
    return f"{name} {node} 0 pwl({' '.join(points)})"


def _slot_params(prefix):
    return f".param {' '.join(f'{prefix}_{slot}=0' for slot in range(len(SLOTS_NS) + 1))}"


def _set_levels(prefix, levels, vdd, invert=False):
    return [f"alterparam {prefix}_{slot} = {vdd * (1 - level if invert else level):g}"
            for slot, level in enumerate(levels)]


def _measure(name, how, sentinel, missing):
    """A measure copied into the const plot, and an abort when it did not come."""
    test = f"const.s_{name} = {sentinel}" if sentinel > 0 else f"const.s_{name} < {sentinel + 1}"
    return [f"let m_{name} = {sentinel}", f"meas tran m_{name} {how}", f"let const.s_{name} = m_{name}",
            f"if {test}", f'  echo "OCFLOP_ABORT {missing}"', "  quit", "end"]


def _charge_lines(name, source, start_ns, end_ns, what):
    return _measure(name, f"integ i({source}) from={seconds(start_ns)} to={seconds(end_ns)}", 1,
                    f"{what} missing")


def _output_lines(deck, state, before_ns, after_ns):
    roles = deck.roles
    lines, fields = [], []
    outputs = [("q", roles.q)] + ([("qn", roles.qn)] if roles.qn else [])
    for tag, port in outputs:
        for suffix, at in (("0", before_ns), ("1", after_ns)):
            lines += _measure(f"{tag}{suffix}", f"find v({deck.node(port)}) at={seconds(at)}", -9,
                              f"{port} of {state.title} missing")
            fields.append(f"{tag}{suffix}=$&s_{tag}{suffix}")
    return lines, fields


def _sources(deck, driven=None):
    """Supply and a source a pin, but for the pin that the inverter drives."""
    sources, params = [deck.supply()], [".param ramp=0.1n"]
    for pin in deck.inputs():
        if pin == driven:
            continue
        sources.append(_slot_source(f"vin_{pin.lower()}", deck.node(pin), f"l_{pin.lower()}"))
        params.append(_slot_params(f"l_{pin.lower()}"))
    return sources, params


def state_deck(kit, cell, corner, slew, step=STEP, probe_pf=None):
    """One transient a named state: the charge that the pin's source delivers over its own ramp
    and over the whole swing until the cell has settled. With probe_pf a plain capacitor beside
    the cell is driven like the measured pin and measured the same way."""
    deck = CellDeck(kit, cell, corner)
    vdd = corner.vdd
    states = named_states(deck.cs, deck.inputs())
    sources, params = _sources(deck)
    loads = []
    if probe_pf is not None:
        sources.append(_slot_source("vprobe", "probe", "l_probe"))
        params.append(_slot_params("l_probe"))
        loads.append(f"cprobe probe 0 {probe_pf * 1e-12:.6e}")

    blocks = []
    for index, state in enumerate(states):
        start, end, settled, stop = _window(kit, slew, state)
        lines = [f"* state {index}: {state.title}", f"alterparam ramp = {seconds(end - start)}"]
        for pin in deck.inputs():
            lines += _set_levels(f"l_{pin.lower()}", state.levels(pin), vdd)
        if probe_pf is not None:
            lines += _set_levels("l_probe", state.levels(state.pin), vdd)
        lines += ["reset", f"tran {step} {seconds(stop)}"]
        sources_of = [("", f"vin_{state.pin.lower()}")] + ([("probe_", "vprobe")] if probe_pf is not None else [])
        fields = []
        for prefix, source in sources_of:
            lines += _charge_lines(f"{prefix}edge", source, start, end, f"charge over the edge of {state.title}")
            lines += _charge_lines(f"{prefix}whole", source, start - BEFORE_NS, settled,
                                  f"charge over the swing of {state.title}")
            fields += [f"{prefix}edge=$&s_{prefix}edge", f"{prefix}whole=$&s_{prefix}whole"]
        outputs, output_fields = _output_lines(deck, state, start - BEFORE_NS / 2, settled)
        lines += outputs
        lines += [f'echo "VALUE state={index} {" ".join(fields + output_fields)}"', "destroy all"]
        blocks.append("\n".join(lines))
    name = f"capacitance_{cell}" + ("" if step == STEP else f"_{step}") + ("" if probe_pf is None else "_probe")
    built = deck.deck(name, "pin capacitance in named states", params, sources, loads, blocks)
    return built, Plan(cell, states, deck.roles.qn is not None, probe_pf=probe_pf)


def driver_pins(kit):
    """Input and output of the kit's driver, which must be an inverter."""
    cs = kit.driver_cell()
    inputs = [pin for pin in cs.pins.values() if pin.direction == "input"]
    outputs = [pin for pin in cs.pins.values() if pin.direction == "output"]
    function = re.sub(r"[\s()]", "", outputs[0].function or "") if len(outputs) == 1 else ""
    if len(inputs) != 1 or function not in (f"!{inputs[0].name}", f"{inputs[0].name}'"):
        raise KitError(f"{kit.name}: driver {kit.driver} is not an inverter")
    return inputs[0].name, outputs[0].name


def loads_of(figure):
    low, high = sorted((figure.edge, figure.whole))
    return [figure.edge, figure.whole] + [factor * (low if factor < 1 else high) for factor in BRACKETS]


def driver_deck(kit, cell, corner, slew, pin, figures, step=STEP):
    """One transient a named state of pin: the kit's inverter drives the pin, and copies of it on
    the same input drive plain capacitors of the state's two figures and of values around them."""
    deck = CellDeck(kit, cell, corner)
    vdd = corner.vdd
    states = [figure.state for figure in figures]
    if not states or any(state.pin != pin for state in states):
        raise ValueError(f"driver deck of {cell} {pin} needs the figures of that pin alone")
    driver_in, driver_out = driver_pins(kit)
    driver_netlist = kit.netlist(kit.driver)
    sources, params = _sources(deck, driven=pin)
    sources.append(_slot_source("vdrive", "drive", "l_drive"))
    params.append(_slot_params("l_drive"))
    count = len(loads_of(figures[0]))
    params.append(f".param {' '.join(f'c{index}=1f' for index in range(count))}")

    def inverter(name, output):
        nodes = []
        for port in kit.ports(kit.driver):
            if kit.supply_of(port):
                nodes.append(deck.node(port))
            elif port == driver_in:
                nodes.append("drive")
            elif port == driver_out:
                nodes.append(output)
            else:
                raise KitError(f"{kit.driver}: port {port} is neither supply, input nor output")
        return f"{name} {' '.join(nodes)} {kit.driver}"

    loads = []
    if driver_netlist != deck.netlist:
        loads.append(f".include {driver_netlist.name}")
    loads.append(inverter("xdrive", deck.node(pin)))
    for index in range(count):
        loads += [inverter(f"xload{index}", f"load{index}"), f"cload{index} load{index} 0 {{c{index}}}"]

    blocks, plan_loads = [], []
    for index, figure in enumerate(figures):
        state = figure.state
        start, end, settled, stop = _window(kit, slew, state)
        capacitors = loads_of(figure)
        plan_loads.append(capacitors)
        lines = [f"* state {index}: {state.title}", f"alterparam ramp = {seconds(end - start)}"]
        for other in deck.inputs():
            if other != pin:
                lines += _set_levels(f"l_{other.lower()}", state.levels(other), vdd)
        lines += _set_levels("l_drive", state.levels(pin), vdd, invert=True)
        lines += [f"alterparam c{number} = {value * 1e-12:.6e}" for number, value in enumerate(capacitors)]
        lines += ["reset", f"tran {step} {seconds(stop)}"]
        out_edge = state.edge
        in_edge = "fall" if out_edge == "rise" else "rise"
        td = f"td={seconds(start - BEFORE_NS)}"
        crossings = [("input", "drive", in_edge), ("pin", deck.node(pin), out_edge)]
        crossings += [(f"load{number}", f"load{number}", out_edge) for number in range(count)]
        fields = []
        for name, node, edge in crossings:
            lines += _measure(name, f"when v({node})={0.5 * vdd:.6g} {edge}=1 {td}", -1,
                              f"crossing of {node} in {state.title} missing")
            fields.append(f"{name}=$&s_{name}")
        outputs, output_fields = _output_lines(deck, state, start - BEFORE_NS / 2, settled)
        lines += outputs
        lines += [f'echo "POINT state={index} {" ".join(fields + output_fields)}"', "destroy all"]
        blocks.append("\n".join(lines))
    name = f"driver_{cell}_{pin}" + ("" if step == STEP else f"_{step}")
    built = deck.deck(name, f"{pin} driven by {kit.driver}", params, sources, loads, blocks)
    if driver_netlist != deck.netlist:
        built = dataclasses.replace(built, includes=(driver_netlist,))
    return built, Plan(cell, states, deck.roles.qn is not None, loads=plan_loads)


# ----------------------------------------------------------------------------------
# parsing


@dataclass
class Figure:
    """Charge over the pin's own ramp and over the whole swing, each over the swing, in pF."""
    state: State
    edge: float
    whole: float
    probe: tuple | None = None


@dataclass
class DriverRun:
    """The inverter's 50 % delay into the pin and into each capacitor, in ps."""
    state: State
    delay: float
    loads: list
    load_delays: list

    def matched(self):
        """The capacitance whose capacitor gives the delay into the pin, by linear interpolation."""
        points = sorted(dict(zip(self.loads, self.load_delays)).items())
        if any(b[1] <= a[1] for a, b in zip(points, points[1:])):
            raise spice.SpiceError(f"delay of {self.state.title} does not rise with the load: {points}")
        for (c0, d0), (c1, d1) in zip(points, points[1:]):
            if d0 <= self.delay <= d1:
                return c0 + (c1 - c0) * (self.delay - d0) / (d1 - d0)
        raise spice.SpiceError(f"inverter delay {self.delay:.2f} ps into {self.state.title} lies beyond its "
                               f"capacitors' {points[0][1]:.2f} to {points[-1][1]:.2f} ps")

def _records(result, kind, plan, names):
    records = result.records(kind)
    for fields in records:
        missing = [name for name in names if name not in fields]
        if missing:
            raise spice.SpiceError(f"{plan.cell}: {kind} line without {', '.join(missing)}: {fields}")
    indices = sorted(fields["state"] for fields in records)
    if indices != [float(index) for index in range(len(plan.states))]:
        raise spice.SpiceError(f"{plan.cell}: {kind} lines for states {[int(i) for i in indices]}, "
                               f"expected 0 to {len(plan.states) - 1}")
    return sorted(records, key=lambda fields: fields["state"])


def _output_names(plan):
    return ["q0", "q1"] + (["qn0", "qn1"] if plan.qn else [])


def check_state(state, fields, vdd, qn):
    """Q, and Q_N where present, before and after the measured edge, each within 10 % of its rail."""
    wanted = [("Q", "q0", state.q_before, "before"), ("Q", "q1", state.q_after, "after")]
    if qn:
        wanted += [("Q_N", "qn0", 1 - state.q_before, "before"), ("Q_N", "qn1", 1 - state.q_after, "after")]
    for port, name, level, when in wanted:
        value = fields[name]
        if (value < 0.9 * vdd) if level else (value > 0.1 * vdd):
            raise spice.SpiceError(f"state {state.title} could not be set: {port} at {value:.3g} V {when} "
                                   f"the edge, {level * vdd:g} V expected")


def parse_states(result, plan, vdd):
    """Figures of every state of a state deck. ngspice's source current flows in at the + node, so
    the charge into a rising pin is the negative integral."""
    probe = ["probe_edge", "probe_whole"] if plan.probe_pf is not None else []
    records = _records(result, "VALUE", plan, ["state", "edge", "whole", *probe, *_output_names(plan)])
    figures = []
    for state, fields in zip(plan.states, records):
        check_state(state, fields, vdd, plan.qn)
        sign = -1 if state.edge == "rise" else 1
        edge, whole = (sign * fields[name] / vdd * 1e12 for name in ("edge", "whole"))
        if edge <= 0 or whole <= 0:
            raise spice.SpiceError(f"non-positive capacitance of {state.title}: edge {edge:.4g} pF, "
                                   f"whole {whole:.4g} pF")
        measured = tuple(sign * fields[name] / vdd * 1e12 for name in probe) or None
        figures.append(Figure(state, edge, whole, measured))
    return figures


def parse_driver(result, plan, vdd):
    count = len(plan.loads[0])
    loads = [f"load{index}" for index in range(count)]
    records = _records(result, "POINT", plan, ["state", "input", "pin", *loads, *_output_names(plan)])
    runs = []
    for state, capacitors, fields in zip(plan.states, plan.loads, records):
        check_state(state, fields, vdd, plan.qn)
        delay = (fields["pin"] - fields["input"]) * 1e12
        if delay <= 0:
            raise spice.SpiceError(f"non-positive inverter delay {delay:.3g} ps into {state.title}")
        runs.append(DriverRun(state, delay, list(capacitors),
                              [(fields[name] - fields["input"]) * 1e12 for name in loads]))
    return runs


# ----------------------------------------------------------------------------------
# the choice


def nearer(errors):
    """The kind whose capacitor comes nearer the inverter's delay; an exact tie goes to the
    whole swing, which signoff compares."""
    if sorted(errors) != sorted(KINDS) or not all(math.isfinite(value) for value in errors.values()):
        raise ValueError(f"delay errors of both figures needed, got {errors}")
    return min(sorted(errors, key=KINDS[::-1].index), key=lambda kind: abs(errors[kind]))


def greatest(items, value):
    """The item of the largest value; a tie keeps the first."""
    if not items:
        raise ValueError("no item to pick from")
    best = items[0]
    for item in items[1:]:
        if value(item) > value(best):
            best = item
    return best


@dataclass
class EdgeMatch:
    """Both figures of one pin edge, each the larger over its states, against the inverter's
    delay into the pin in its slowest state."""
    pin: str
    edge: str
    figures: dict          # kind: pF
    errors: dict           # kind: relative delay error
    delay: float           # ps, slowest state
    matched: float         # pF
    choice: str

    @property
    def written(self):
        return self.figures[self.choice]

    @property
    def within(self):
        return abs(self.errors[self.choice]) <= MATCH

    def ratio(self, kind=None):
        """Written figure against the whole-swing one, whichever is larger over the other."""
        value = self.figures[kind or self.choice] / self.figures["whole"]
        return max(value, 1 / value)


def match_edges(figures, runs):
    by_state = {run.state: run for run in runs}
    edges = list(dict.fromkeys((figure.state.pin, figure.state.edge) for figure in figures
                               if figure.state in by_state))
    matches = []
    for pin, edge in edges:
        mine = [figure for figure in figures if (figure.state.pin, figure.state.edge) == (pin, edge)]
        missing = [figure.state.title for figure in mine if figure.state not in by_state]
        if missing:
            raise spice.SpiceError(f"no inverter run of {', '.join(missing)}")
        slowest = greatest([by_state[figure.state] for figure in mine], lambda run: run.delay)
        chosen, errors = {}, {}
        for kind in KINDS:
            figure = greatest(mine, lambda item: getattr(item, kind))
            chosen[kind] = getattr(figure, kind)
            run = by_state[figure.state]
            errors[kind] = run.load_delays[KINDS.index(kind)] / slowest.delay - 1
        matched = max(by_state[figure.state].matched() for figure in mine)
        matches.append(EdgeMatch(pin, edge, chosen, errors, slowest.delay, matched, nearer(errors)))
    return matches


def written(figures, choices):
    """Liberty's three capacitances of each pin in pF: each edge's frozen kind, the larger over its
    states, and their mean. choices holds the kit's choice of every pin."""
    values = {}
    for pin in dict.fromkeys(figure.state.pin for figure in figures):
        choice = choices[pin]
        pin_values = {}
        for edge in ("rise", "fall"):
            kind = choice.kind(edge)
            mine = [figure for figure in figures if (figure.state.pin, figure.state.edge) == (pin, edge)]
            if not mine:
                raise spice.SpiceError(f"no {edge} state of {pin} measured")
            pin_values[f"{edge}_capacitance"] = getattr(greatest(mine, lambda item: getattr(item, kind)), kind)
        pin_values["capacitance"] = (pin_values["rise_capacitance"] + pin_values["fall_capacitance"]) / 2
        values[pin] = pin_values
    return values


def frozen_choices(kit, cell, plan):
    """The kit file's choice of every pin the deck measures; a pin without one fails by name."""
    return {pin: kit.capacitance_choice(cell, pin) for pin in plan.pins}
