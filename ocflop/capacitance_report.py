"""Pin capacitance runs of a flop, their report, the kit file's choice and the CI delay match."""

import statistics
from dataclasses import dataclass, field

from ocflop import char, jobs
from ocflop.structure import CapacitanceChoice, capacitance_text, write_capacitance
from ocflop.measure import capacitance
from ocflop.measure.arcs import ramp_ns
from ocflop.timestep import DELAY_LIMIT_PS as SHIFT_PS
from ocflop.timestep import DELAY_LIMIT_SHARE as SHIFT


@dataclass
class Measured:
    step: str
    figures: list
    runs: list = field(default_factory=list)


def measure(kit, cell, build="build", jobs_count=None, steps=(capacitance.STEP,), pins=None):
    """Figures and inverter runs of a flop at each time step. The inverter decks of every step
    drive the capacitors of the first step's figures, so their delays compare across steps."""
    corner = char.nominal(kit)
    slew = capacitance.kit_slew(kit, cell)
    built = [capacitance.state_deck(kit, cell, corner, slew, step) for step in steps]
    results = jobs.run_decks([deck for deck, _ in built], build, jobs_count, label=f"{cell} named states")
    measured = [Measured(step, capacitance.parse_states(result, plan, corner.vdd))
                for step, result, (_, plan) in zip(steps, results, built)]

    pins = pins or built[0][1].pins
    first = measured[0].figures
    drivers = [(index, capacitance.driver_deck(kit, cell, corner, slew, pin,
                                               [figure for figure in first if figure.state.pin == pin], step))
               for index, step in enumerate(steps) for pin in pins]
    results = jobs.run_decks([deck for _, (deck, _) in drivers], build, jobs_count, label=f"{cell} inverter")
    for (index, (_, plan)), result in zip(drivers, results):
        measured[index].runs += capacitance.parse_driver(result, plan, corner.vdd)
    return measured


# ----------------------------------------------------------------------------------
# time step


@dataclass
class Shifts:
    figures: list          # relative
    delays: list           # (relative, ps)

    @property
    def figures_pass(self):
        return max(self.figures) <= SHIFT

    @property
    def delays_pass(self):
        return all(relative <= SHIFT or absolute <= SHIFT_PS for relative, absolute in self.delays)


def step_shifts(coarse, fine):
    """Shift of every figure and every delay of the coarse step from the fine one."""
    figures = []
    for a, b in zip(coarse.figures, fine.figures, strict=True):
        figures += [abs(getattr(a, kind) / getattr(b, kind) - 1) for kind in capacitance.KINDS]
    delays = []
    for a, b in zip(coarse.runs, fine.runs, strict=True):
        for x, y in zip([a.delay, *a.load_delays], [b.delay, *b.load_delays], strict=True):
            delays.append((abs(x / y - 1), abs(x - y)))
    return Shifts(figures, delays)


def step_lines(shifts, coarse, fine):
    relative = [relative for relative, _ in shifts.delays]
    absolute = [absolute for _, absolute in shifts.delays]
    verdict = shifts.figures_pass and shifts.delays_pass
    lines = ["## Time step", "",
             f"Both decks were run again at {fine.step}, a fifth of their step of {coarse.step}, with the "
             f"same capacitors on the inverter copies. A figure may move by {SHIFT * 100:g} % and a delay by "
             f"{SHIFT * 100:g} % or {SHIFT_PS:g} ps.", "",
             "| quantity | count | worst shift | median shift |", "|---|---|---|---|",
             f"| figures | {len(shifts.figures)} | {max(shifts.figures) * 100:.3f} % | "
             f"{statistics.median(shifts.figures) * 100:.3f} % |",
             f"| delays | {len(shifts.delays)} | {max(relative) * 100:.3f} % ({max(absolute):.3f} ps) | "
             f"{statistics.median(relative) * 100:.3f} % ({statistics.median(absolute):.3f} ps) |", ""]
    if verdict:
        lines.append(f"Every figure and delay lies within its bound, so the step of {coarse.step} is kept.")
    else:
        lines.append(f"The step of {coarse.step} moves some figure or delay beyond its bound.")
    return lines, verdict


# ----------------------------------------------------------------------------------
# report


def _ff(value):
    return f"{value * 1000:.4g}"


def table_lines(figures, runs, matches, kit_values):
    by_edge = {(match.pin, match.edge): match for match in matches}
    by_state = {run.state: run for run in runs}
    lines = ["| pin | edge | state | edge figure | whole swing | delay-matched | kit | written | choice |",
             "|---|---|---|---|---|---|---|---|---|"]
    for figure in figures:
        state = figure.state
        match = by_edge[(state.pin, state.edge)]
        kit_value = kit_values.get(state.pin, {}).get(f"{state.edge}_capacitance")
        lines.append(f"| {state.pin} | {state.edge} | {state.name} | {_ff(figure.edge)} | {_ff(figure.whole)} | "
                     f"{_ff(by_state[state].matched())} | {_ff(kit_value) if kit_value else 'none'} | "
                     f"{_ff(match.written)} | {match.choice} |")
    return lines


def match_lines(matches):
    lines = ["| pin | edge | inverter delay | edge capacitor | whole-swing capacitor | written / whole swing |",
             "|---|---|---|---|---|---|"]
    for match in matches:
        errors = {kind: f"{match.errors[kind] * 100:+.2f} %" for kind in capacitance.KINDS}
        errors[match.choice] = f"**{errors[match.choice]}**"
        lines.append(f"| {match.pin} | {match.edge} | {match.delay:.2f} ps | {errors['edge']} | "
                     f"{errors['whole']} | {match.figures[match.choice] / match.figures['whole']:.3f} |")
    return lines


def report(kit, cell, line, measured, shifts):
    coarse = measured[0]
    matches = capacitance.match_edges(coarse.figures, coarse.runs)
    corner = char.nominal(kit)
    slew = capacitance.kit_slew(kit, cell)
    ramps = sorted({round(ramp_ns(kit, slew, edge) * 1000, 1) for edge in ("rise", "fall")})
    within = [match for match in matches if match.within]
    beyond = [match for match in matches if match.ratio() > capacitance.DIFFERS]
    lines = [f"Made by {line}.", "", f"# Pin capacitance of {cell}", "",
             f"Kit {kit.name}, corner {corner.name}. Every input edge is measured in named states, each set "
             f"up by the other pins and checked on the outputs before a value is taken. The pin's source "
             f"is a straight ramp of {' and '.join(f'{ramp:g}' for ramp in ramps)} ps, the kit's slew of "
             f"{slew * 1000:g} ps (the index value nearest {capacitance.SLEW_NS * 1000:g} ps), and we take "
             f"two charges, each over the swing. The edge figure is the charge from the start to the "
             f"end of the ramp, and the whole swing is the charge from {capacitance.BEFORE_NS * 1000:g} ps before "
             f"the edge until {capacitance.SETTLE_NS:g} ns after it, when the cell (and Q) has settled.", "",
             f"Then {kit.driver}, its input at the same slew, drives the pin in each state, and copies of it "
             f"drive plain capacitors of both figures and of {', '.join(f'{f:g}' for f in capacitance.BRACKETS)} "
             f"times the smaller or larger. The delay-matched value is the capacitor that gives the inverter's "
             f"50 % delay, interpolated between those runs. An edge with several states writes the larger "
             f"figure over its states, and that capacitor is judged against the delay of its slowest state. "
             f"The figure nearer that delay is written, and the choice is frozen for each pin and edge in "
             f"{kit.path.name}. Values are in fF, and the kit's come from its own Liberty, for comparison only.",
             "", *table_lines(coarse.figures, coarse.runs, matches, kit.kit_capacitance(cell)), "",
             "## Delay match", "",
             f"Delay of the inverter into each written candidate's capacitor against its delay into the pin, "
             f"with the chosen figure in bold. A capacitor matches within {capacitance.MATCH * 100:g} %.", "",
             *match_lines(matches), ""]
    if len(within) == len(matches):
        lines.append(f"Every written figure matches the inverter's delay within {capacitance.MATCH * 100:g} %.")
    else:
        missed = ", ".join(f"{match.pin} {match.edge}" for match in matches if not match.within)
        lines.append(f"The written figure of {missed} misses the inverter's delay by more than "
                     f"{capacitance.MATCH * 100:g} %, because neither figure comes within it.")
    worst = max(matches, key=lambda match: match.ratio())
    farthest = f"{worst.pin} {worst.edge} at {worst.written / worst.figures['whole']:.3f} of it"
    if beyond:
        named = ", ".join(f"{match.pin} {match.edge}" for match in beyond)
        lines.append(f"The written figure of {named} lies beyond a factor of {capacitance.DIFFERS:g} from the "
                     f"whole-swing charge (the farthest is {farthest}), so signoff's capacitance check needs a "
                     f"declared difference.")
    else:
        lines.append(f"Every written figure lies within a factor of {capacitance.DIFFERS:g} of the whole-swing "
                     f"charge (the farthest is {farthest}), so signoff's capacitance check can compare them as "
                     f"they are.")
    step, verdict = step_lines(shifts, coarse, measured[1]) if shifts else ([], True)
    if step:
        lines += [""] + step
    return lines + [""], matches, verdict


def run(kit, cells, report_path, line, build="build", jobs_count=None, write_kit=False):
    """Measure, match and report every flop; with write_kit, freeze the choices in the kit file."""
    texts, choices, summaries, passed = [], [], [], True
    for cell in cells:
        measured = measure(kit, cell, build, jobs_count, steps=(capacitance.STEP, capacitance.FINE_STEP))
        shifts = step_shifts(measured[0], measured[1])
        lines, matches, verdict = report(kit, cell, line, measured, shifts)
        passed = passed and verdict
        texts.append("\n".join(lines))
        by_edge = {(match.pin, match.edge): match.choice for match in matches}
        for pin in dict.fromkeys(match.pin for match in matches):
            choices.append(CapacitanceChoice(cell, pin, by_edge[(pin, "rise")], by_edge[(pin, "fall")]))
        summaries += [f"{cell} {match.pin} {match.edge}: {match.choice} {_ff(match.written)} fF, "
                      f"delay {match.errors[match.choice] * 100:+.2f} %" for match in matches]
    report_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.write_text("\n".join(texts))
    if write_kit:
        write_capacitance(kit.path, capacitance_text(line, choices))
    return summaries, passed


def match_pin(kit, cell, pin, build="build", jobs_count=None):
    """The frozen figure of both edges of one pin against the inverter's delay; lines and whether
    both match."""
    choice = kit.capacitance_choice(cell, pin)
    measured = measure(kit, cell, build, jobs_count, pins=[pin])[0]
    lines, passed = [], True
    for match in capacitance.match_edges(measured.figures, measured.runs):
        kind = choice.kind(match.edge)
        error = match.errors[kind]
        ok = abs(error) <= capacitance.MATCH
        passed = passed and ok
        lines.append(f"{cell} {pin} {match.edge}: {kind} figure {_ff(match.figures[kind])} fF gives "
                     f"{match.delay * (1 + error):.2f} ps against {match.delay:.2f} ps into the pin, "
                     f"{error * 100:+.2f} % {'within' if ok else 'beyond'} {capacitance.MATCH * 100:g} %")
    return lines, passed
