"""The largest time step of the searches and delay decks, judged against a run at a fifth of it."""

import math
import statistics
from dataclasses import dataclass

from ocflop import char, jobs, offgrid
from ocflop.kit import KitError, fifth_step, step_ps as kit_step_ps
from ocflop.measure import delays, searches

# a deck kind keeps its step while a fifth of it moves a crossing by at most this much
CROSSING_LIMIT_PS = 0.25
# and a delay or slew by at most the larger of these
DELAY_LIMIT_SHARE = 0.005
DELAY_LIMIT_PS = 0.25
# at most two halvings of a step that fails
HALVINGS = 2

DELAY_QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
GROUPS = ("constraint corners", "gate points", "delay corners")


class StepError(ValueError):
    pass


def step_ps(step):
    """A deck's step text ("4.9991p") in ps."""
    try:
        return kit_step_ps(step)
    except KitError as error:
        raise StepError(str(error)) from None


def fifth(step):
    step_ps(step)
    return fifth_step(step)


def halved(step):
    return f"{step_ps(step) / 2:.5g}p"


@dataclass
class Shift:
    """One figure at a step and at a fifth of it."""
    group: str
    cell: str
    table: str
    key: tuple
    coarse: float
    fine: float
    limit: float
    value_coarse: float = math.nan
    value_fine: float = math.nan

    @property
    def shift(self):
        return self.fine - self.coarse

    @property
    def passed(self):
        return abs(self.shift) <= self.limit


def delay_limit(value_ps):
    return max(DELAY_LIMIT_SHARE * abs(value_ps), DELAY_LIMIT_PS)


# ----------------------------------------------------------------------------------
# what the study runs


def corner_entries(liberty, cell):
    """(case name, key, written value ps) at the four corners of every D table of the Liberty."""
    entries = []
    for case_name in searches.TABLE_ORDER:
        table = liberty.get((cell, case_name))
        if table is None:
            continue
        for key in [(a, b) for a in (table.index_1[0], table.index_1[-1])
                    for b in (table.index_2[0], table.index_2[-1])]:
            entries.append((case_name, key, table.at(key)))
    if not entries:
        raise StepError(f"the Liberty has no D table of {cell}")
    return entries


def delay_corners(kit, cell):
    """CLK slews, loads and the settled D slew of the corners of the CLK->Q tables."""
    shape = char.clock_shape(kit, cell)
    return [shape.index_1[0], shape.index_1[-1]], [shape.index_2[0], shape.index_2[-1]], shape.index_1[0]


@dataclass
class Plan:
    """Decks of one kit at one step, and how to read them back."""
    decks: list
    readers: list


def plan_step(kit, cells, entries, step, delay_step, tag):
    """Search decks of every entry (by cell) at step, and delay decks of the table corners at
    delay_step."""
    corner = char.nominal(kit)
    decks, readers = [], []
    for cell in cells:
        grids = char.constraint_grids(kit, cell, frozen=False)
        for group, group_entries in entries[cell].items():
            if not group_entries:
                continue
            built = char.entry_decks(kit, cell, grids, group_entries, size=4,
                                     tag=f"{tag}_{group.split()[0]}", step=step)
            for positions, deck, plan in built:
                decks.append(deck)
                readers.append(("search", cell, group, positions, plan))
        slews, loads, data_slew = delay_corners(kit, cell)
        for slew in slews:
            decks.append(delays.delay_deck(kit, cell, corner, [slew], loads, data_slew, step=delay_step,
                                           name=f"delay_{cell}_{slew:g}_{tag}"))
            readers.append(("delay", cell, "delay corners", None, len(loads)))
    return Plan(decks, readers)


def read_step(kit, plan, results, entries):
    """Crossings and values of the searches, and delays and slews, by (group, cell, table, key)."""
    found = {}
    derate = kit.header.slew_derate_from_library
    for (kind, cell, group, positions, extra), result in zip(plan.readers, results):
        if kind == "search":
            for position, item in zip(positions, searches.parse_searches(result, extra)):
                case_name, key, _ = entries[cell][group][position]
                if item.reason:
                    raise StepError(f"{cell} {case_name} at {key}: {item.reason}")
                found[(group, cell, case_name, key)] = (item.crossing, item.value)
        else:
            for row in delays.parse_delay(result, derate, extra):
                for quantity in DELAY_QUANTITIES:
                    found[(group, cell, quantity, (row["slew"], row["load"]))] = (row[quantity] * 1000.0, math.nan)
    return found


def compare(coarse, fine):
    """Shifts of every figure found at both steps; a figure that one run lacks is an error."""
    if set(coarse) != set(fine):
        raise StepError(f"figures of one step only: {sorted(set(coarse) ^ set(fine), key=str)}")
    shifts = []
    for (group, cell, table, key), (value, searched) in coarse.items():
        finer, searched_fine = fine[(group, cell, table, key)]
        limit = delay_limit(value) if group == "delay corners" else CROSSING_LIMIT_PS
        shifts.append(Shift(group, cell, table, key, value, finer, limit, searched, searched_fine))
    return shifts


def run_study(kit, cells, lib_path, report_path, search_step, delay_step, build="build", jobs_count=None):
    """Shifts of every crossing, delay and slew between the steps given and a fifth of them, and
    the transients the searches took at each."""
    _, liberty, points = offgrid.gate_points(kit, lib_path, report_path)
    entries = {}
    for cell in cells:
        gate = [(point.table.case, point.key, point.interpolated) for point in points if point.table.cell == cell]
        entries[cell] = {"constraint corners": corner_entries(liberty, cell), "gate points": gate}

    plans = [plan_step(kit, cells, entries, search_step, delay_step, "coarse"),
             plan_step(kit, cells, entries, fifth(search_step), fifth(delay_step), "fine")]
    decks = [deck for plan in plans for deck in plan.decks]
    results = jobs.run_decks(decks, build, jobs_count, label=f"{kit.short} time step")
    coarse = read_step(kit, plans[0], results[:len(plans[0].decks)], entries)
    fine = read_step(kit, plans[1], results[len(plans[0].decks):], entries)
    transients = [searches.transients(results[:len(plans[0].decks)]),
                  searches.transients(results[len(plans[0].decks):])]
    return compare(coarse, fine), transients


# ----------------------------------------------------------------------------------
# verdicts and report


def summary(shifts):
    """(group, count, worst shift, median absolute shift, passed) a group, in GROUPS order."""
    rows = []
    for group in GROUPS:
        mine = [shift for shift in shifts if shift.group == group]
        if not mine:
            raise StepError(f"no {group} in the study")
        worst = max(mine, key=lambda shift: abs(shift.shift))
        rows.append((group, len(mine), worst, statistics.median(abs(shift.shift) for shift in mine),
                     all(shift.passed for shift in mine)))
    return rows


def _key(key):
    return ", ".join(f"{value:g}" for value in key)


def report_lines(kit, run_line, studies):
    """The report of one or more studies, each (search step, delay step, shifts, transients); returns
    the lines and whether the last study keeps its search and its delay step."""
    lines = [f"Made by {run_line}.", "",
             f"# Time step of the {kit.name} decks", "",
             f"Every figure below was run at a deck's largest time step and again at a fifth of it. A "
             f"constraint search is judged on its tcQ crossing, the time where tcQ meets 1.10 x tccq, "
             f"interpolated between the two ends of its final bracket. The searches run at the four "
             f"corner entries of every D table of the Liberty and at the off-grid gate's points of the "
             f"judging report, each bracketed by 8 ps around the Liberty's value at both steps. The "
             f"CLK->Q delay decks run at the corners of their tables. A step is kept while every "
             f"crossing moves by at most {CROSSING_LIMIT_PS:g} ps, and every delay and slew by at most "
             f"{100 * DELAY_LIMIT_SHARE:g} % or {DELAY_LIMIT_PS:g} ps. The shift is the value at a fifth "
             f"of the step less the value at the step, in ps.", ""]
    kept = (False, False)
    for search_step, delay_step, shifts, transients in studies:
        rows = summary(shifts)
        kept = (all(passed for group, *_, passed in rows if group != "delay corners"), rows[-1][-1])
        lines += [f"## Searches at {search_step}, delay decks at {delay_step}", "",
                  "| figures | count | worst shift (ps) | at | median shift (ps) | limit | result |",
                  "|---|---|---|---|---|---|---|"]
        for group, count, worst, median, passed in rows:
            limit = (f"{100 * DELAY_LIMIT_SHARE:g} % or {DELAY_LIMIT_PS:g} ps" if group == "delay corners"
                     else f"{CROSSING_LIMIT_PS:g} ps")
            lines.append(f"| {group} | {count} | {worst.shift:+.3f} | {worst.cell} {worst.table} "
                         f"({_key(worst.key)}) | {median:.3f} | {limit} | {'pass' if passed else 'fail'} |")
        lines += ["",
                  f"The searches keep {search_step}: {'yes' if kept[0] else 'no'}. The delay decks keep "
                  f"{delay_step}: {'yes' if kept[1] else 'no'}. The searches took {transients[0]} transients "
                  f"at {search_step} and {transients[1]} at {fifth(search_step)}.", "",
                  "### Every figure", "",
                  "| figures | cell | table | index values (ns, pF) | at the step | at a fifth | shift "
                  "| search value at the step, at a fifth |",
                  "|---|---|---|---|---|---|---|---|"]
        for shift in shifts:
            values = ("" if math.isnan(shift.value_coarse)
                      else f"{shift.value_coarse:.1f}, {shift.value_fine:.1f}")
            lines.append(f"| {shift.group} | {shift.cell} | {shift.table} | {_key(shift.key)} | "
                         f"{shift.coarse:.3f} | {shift.fine:.3f} | {shift.shift:+.3f} | {values} |")
        lines.append("")
    return lines, kept
