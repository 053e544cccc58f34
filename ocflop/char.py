"""Characterise flops at a kit's nominal corner and run the flop bench."""

import math
import subprocess
from dataclasses import dataclass, field
from datetime import date

import numpy as np
import pandas as pd

from ocflop import jobs, spice, tables
from ocflop.kit import KitError
from ocflop.liberty.interp import interpolate
from ocflop.measure import arcs, capacitance, delays, flopbench
# aliased because run_bench has a searches keyword and a sweeps dict
from ocflop.measure import searches as search_decks
from ocflop.measure import sweeps as sweep_decks

SWEEP_COARSE_PS = 20.0
SWEEP_FINE_PS = 1.0


def commit():
    try:
        out = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
        head = out.stdout.strip() or "uncommitted"
        # only the code counts: reports and Liberty written by the run itself do not
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--",
                                "ocflop", "pyproject.toml"], capture_output=True, text=True).stdout.strip()
        return head + ("+changes" if dirty else "")
    except OSError:
        return "unknown"


def run_line(command):
    return f"`{command}` at commit {commit()} on {date.today().isoformat()}"


@dataclass
class Missing:
    cell: str
    table: str
    reason: str


@dataclass
class Outcome:
    frame: pd.DataFrame
    missing: list = field(default_factory=list)
    counts: dict = field(default_factory=dict)


def nominal(kit):
    return arcs.Corner(kit.nominal_corner, kit.vdd, kit.temp)


def arc_of(cs, timing_type, pin=None, related_pin=None):
    for arc in cs.timing:
        if arc.timing_type == timing_type and (pin is None or arc.pin == pin) \
                and (related_pin is None or arc.related_pin == related_pin):
            return arc
    raise ValueError(f"{cs.name} has no {timing_type} arc on {pin} from {related_pin}")


def bench_slews(kit, cs, roles):
    """The bench runs at the first point of the kit's constraint grid and the least load."""
    shape = arc_of(cs, "setup_rising", roles.data, roles.clock).tables["rise_constraint"]
    first = dict(zip(kit.header.templates[shape.template].variables, (shape.index_1[0], shape.index_2[0])))
    delay = arc_of(cs, "rising_edge", roles.q, roles.clock).tables["cell_rise"]
    return first["related_pin_transition"], first["constrained_pin_transition"], delay.index_2[0]


# ----------------------------------------------------------------------------------
# flop bench


def sweep_axes(case, estimate=None):
    """Coarse axis list; with an estimate, a fine window around it too."""
    if estimate is None:
        low, high = (-100.0, 600.0) if case["axis"] == "setup" else (-300.0, 700.0)
        return list(np.arange(low, high + 0.1, SWEEP_COARSE_PS))
    return list(np.arange(math.floor(estimate) - 15.0, math.floor(estimate) + 15.1, SWEEP_FINE_PS))


def run_bench(kit, cell, build="build", jobs_count=None, searches=True, fine=True, cases=None):
    """Sweeps of the bench cases (coarse, then fine near the knee) and their figures."""
    corner = nominal(kit)
    cs = kit.cell(cell)
    roles = arcs.flop_roles(cs)
    clock_slew, data_slew, load = bench_slews(kit, cs, roles)
    names = list(cases or arcs.CASES)

    coarse = [sweep_decks.sweep_deck(kit, cell, corner, name, sweep_axes(arcs.CASES[name]),
                                     clock_slew, data_slew, load) for name in names]
    coarse_results = jobs.run_decks(coarse, build, jobs_count, label="bench sweep")
    sweeps = {name: sweep_decks.parse_sweep(result) for name, result in zip(names, coarse_results)}
    estimates = {name: flopbench.pushout(*sweeps[name]) for name in names}

    if not fine:
        transients = sum(len(r.records("POINT")) for r in coarse_results)
        return dict(corner=corner, estimates=estimates, transients=transients)

    # fine window around the coarse pushout point, merged with the coarse sweep
    fine_decks = [sweep_decks.sweep_deck(kit, cell, corner, name, sweep_axes(arcs.CASES[name], estimates[name]),
                                         clock_slew, data_slew, load) for name in names]
    fine_results = jobs.run_decks(fine_decks, build, jobs_count, label="bench fine")
    for name, result in zip(names, fine_results):
        axis, tcq = sweep_decks.parse_sweep(result)
        merged = dict(zip(*sweeps[name]))
        merged.update(zip(axis, tcq))
        keys = sorted(merged)
        sweeps[name] = (keys, [merged[k] for k in keys])
    figures = flopbench.figures({name: (np.array(a), np.array(t)) for name, (a, t) in sweeps.items()})

    searched = {name: None for name in names}
    if searches:
        built = [search_decks.search_deck(kit, cell, corner, [search_decks.SearchTable(
                     name, [search_decks.SearchPoint(clock_slew, data_slew, estimates[name])])], load)
                 for name in names]
        results = jobs.run_decks([deck for deck, _ in built], build, jobs_count, label="bench search")
        for name, result, (_, plan) in zip(names, results, built):
            values, reasons, _ = search_decks.parse_search(result, plan)
            if values[0] is None:
                raise spice.SpiceError(f"bench search {name} failed: {reasons[0]}")
            searched[name] = values[0]
    transients = sum(len(r.records("POINT")) for r in coarse_results + fine_results)
    return dict(corner=corner, sweeps=sweeps, figures=figures, searched=searched,
                estimates=estimates, clock_slew=clock_slew, data_slew=data_slew, load=load,
                transients=transients)


# ----------------------------------------------------------------------------------
# tables


def _row(corner, cell, pin, related_pin, timing_type, timing_sense, quantity, template,
         index_1, index_2, value, deck_hash, when="", crossing=math.nan):
    return dict(corner=corner, cell=cell, pin=pin, related_pin=related_pin, timing_type=timing_type,
                timing_sense=timing_sense or "", when=when, quantity=quantity, template=template,
                index_1=index_1, index_2=index_2, value=value, crossing=crossing, deck_hash=deck_hash)


def characterise_flop(kit, cell, build="build", jobs_count=None, predictions=None, selection=None):
    """CLK->Q tables, D setup and hold tables and pin capacitances of one flop; with a
    selection, only its entries."""
    corner = nominal(kit)
    cs = kit.cell(cell)
    roles = arcs.flop_roles(cs)
    rows, missing = [], []
    counts = dict(decks=0, transients=0)

    # decks
    clock_arc = arc_of(cs, "rising_edge", roles.q, roles.clock)
    shapes = {quantity: kit.table_shape(cell, clock_arc, quantity) for quantity in delays.TABLES}
    shape = shapes["cell_rise"]
    for quantity, other in shapes.items():
        if other.index_1 != shape.index_1 or other.index_2 != shape.index_2:
            raise ValueError(f"{cell}: {quantity} grid differs from cell_rise")
    delay_left_out = next((frozen.left_out for frozen in (kit.frozen_table(cell, clock_arc, quantity)
                                                          for quantity in delays.TABLES) if frozen and frozen.left_out), None)
    data_slew = shape.index_1[0]
    clock_slews, loads = shape.index_1, shape.index_2
    if selection is not None:
        clock_slews, loads = selection.clock_slews, selection.loads
    delay_decks = [delays.delay_deck(kit, cell, corner, [slew], loads, data_slew) for slew in clock_slews]

    cap_slew = capacitance.deck_slew(shape.index_1)
    cap_deck, cap_plan = capacitance.state_deck(kit, cell, corner, cap_slew)
    cap_choices = capacitance.frozen_choices(kit, cell, cap_plan)

    # constraint tables: the sample's decks run beside the delay and capacitance decks, then the
    # rest of the kit's points, then the points the structure adds
    grids = constraint_grids(kit, cell)
    searched = search_kit_points(kit, cell, grids, predictions, build, jobs_count,
                                 sample_only=selection is not None, other_decks=delay_decks + [cap_deck])
    results = searched.others
    counts["decks"] = searched.decks
    counts["transients"] += searched.transients
    found = searched.found
    missing += [Missing(cell, grid.title, searched.bad[grid.case_name]) for grid in grids
                if grid.case_name in searched.bad]

    # CLK->Q
    delay_results = results[:len(delay_decks)]
    failed = [r for r in delay_results if isinstance(r, Exception)]
    if failed:
        missing.append(Missing(cell, f"{roles.clock}->{roles.q} delay and slew", str(failed[0])))
    elif delay_left_out:
        # the grid missed between its points, so the whole timing group stays out of the Liberty
        counts["transients"] += sum(len(result.records("POINT")) for result in delay_results)
    else:
        derate = kit.header.slew_derate_from_library
        for result in delay_results:
            counts["transients"] += len(result.records("POINT"))
            for entry in delays.parse_delay(result, derate, len(loads)):
                for quantity in delays.TABLES:
                    rows.append(_row(corner.name, cell, roles.q, roles.clock, "rising_edge",
                                     clock_arc.timing_sense, quantity, shapes[quantity].template,
                                     snap_to_index(entry["slew"], shape.index_1),
                                     snap_to_index(entry["load"], shape.index_2),
                                     entry[quantity], result.deck_hash))

    # constraints on the added points, bracketed by interpolation of the kit's points
    search_tables = [(grid.case_name, arcs.CASES[grid.case_name], grid,
                      [] if selection is not None else grid.added_keys()) for grid in grids]
    entries = added_entries(cell, search_tables, found)
    added_decks = entry_decks(kit, cell, grids, entries)
    added_results = jobs.run_decks([deck for _, deck, _ in added_decks], build, jobs_count,
                                   label=f"{cell} added points", keep_errors=True) if added_decks else []
    counts["decks"] += len(added_decks)
    for (positions, _, added_plan), result in zip(added_decks, added_results):
        name = entries[positions[0]][0]
        title = next(grid.title for grid in grids if grid.case_name == name)
        if isinstance(result, Exception):
            missing.append(Missing(cell, title, str(result)))
            found.pop(name, None)
            continue
        counts["transients"] += search_decks.transients([result])
        searches_found = search_decks.parse_searches(result, added_plan)
        bad = [(planned.point.key, item.reason) for planned, item in zip(added_plan, searches_found)
               if item.reason]
        if bad:
            missing.append(Missing(cell, title, "; ".join(f"{key}: {reason}" for key, reason in bad)))
            found.pop(name, None)
        elif name in found:
            found[name].update({planned.point.key: (item.value, result.deck_hash, item.crossing)
                                for planned, item in zip(added_plan, searches_found)})

    rows += constraint_rows(corner.name, cell, roles, search_tables, found)

    # capacitance
    cap_result = results[-1]
    if isinstance(cap_result, Exception):
        missing.append(Missing(cell, "pin capacitance", str(cap_result)))
    else:
        counts["transients"] += len(cap_plan.states)
        figures = capacitance.parse_states(cap_result, cap_plan, corner.vdd)
        for pin, values in capacitance.written(figures, cap_choices).items():
            if selection is not None and pin not in selection.capacitance:
                continue
            for quantity, value in values.items():
                rows.append(_row(corner.name, cell, pin, "", "", "", quantity, "",
                                 math.nan, math.nan, value, cap_result.deck_hash))
    return Outcome(pd.DataFrame(rows), missing, counts)


def added_entries(cell, search_tables, found):
    """(case name, key, prediction ps) of every added point of the tables whose kit points were all
    found, each predicted by interpolation of those."""
    entries = []
    for name, case, grid, added in search_tables:
        if not added or name not in found:
            continue
        if len(found[name]) != len(grid.kit_keys()):
            raise KitError(f"{cell} {grid.title}: an added point needs every kit point of its table "
                           f"in the same run")
        entries += [(name, key, grid.predict(found[name], key)) for key in added]
    return entries


def constraint_rows(corner_name, cell, roles, search_tables, found):
    """Rows of the D tables from the searches found (value ps, deck hash and tcQ crossing ps by key, in
    template order)."""
    rows = []
    for name, case, grid, _ in search_tables:
        for key, (value, deck_hash, crossing) in sorted(found.get(name, {}).items()):
            rows.append(_row(corner_name, cell, roles.data, roles.clock, case["timing_type"], "",
                             case["quantity"], grid.shape.template, key[0], key[1], value / 1000.0, deck_hash,
                             crossing=crossing / 1000.0))
    return rows


def frozen_structure(kit, corner_name, cells):
    """Index sets of every table of the cells, on the frozen structure's grids."""
    return tables.structure_of(corner_name, [kit.cell(cell) for cell in cells], kit.table_shape)


# searches a deck off the kit's points, so they spread over the cores
ENTRIES_A_DECK = 10


def entry_decks(kit, cell, grids, entries, size=ENTRIES_A_DECK, tag="added", bracket="given", step=None):
    """Decks of (case name, key, prediction ps) entries, a few of one table each, every search
    bracketing its own prediction with the half width of the bracket kind; returns (entry positions,
    deck, plan) a deck, the longest first. A caller that makes decks more than once in a build gives
    each call its own tag. step sets the largest time step of the searches, other than the usual."""
    steps = {} if step is None else dict(step=step)
    by_case = {grid.case_name: grid for grid in grids}
    unknown = sorted({entry[0] for entry in entries} - set(by_case))
    if unknown:
        raise KitError(f"{cell} has no D table {unknown} to search")
    corner, load = nominal(kit), first_load(kit, cell)
    decks = []
    for case_name in search_decks.TABLE_ORDER:
        mine = [position for position, entry in enumerate(entries) if entry[0] == case_name]
        # as few decks as size allows, of about equal length
        count = math.ceil(len(mine) / size)
        for part in range(count):
            positions = mine[part * len(mine) // count:(part + 1) * len(mine) // count]
            points = [by_case[case_name].point(*entries[position][1:]) for position in positions]
            # each deck its own name, so its run log is kept beside the others
            deck, plan = search_decks.search_deck(kit, cell, corner, [search_decks.SearchTable(case_name, points)],
                                                  load, given=True, bracket=bracket,
                                                  name=f"search_{cell}_{case_name}_{tag}_{len(decks)}", **steps)
            decks.append((positions, deck, plan))
    return sorted(decks, key=lambda item: -len(item[0]))


@dataclass
class ConstraintGrid:
    """One constraint table's grid: the kit's index values and those of the frozen structure."""
    case_name: str
    title: str
    variables: list
    kit_shape: object
    shape: object
    left_out: str | None = None

    @classmethod
    def of(cls, kit, cell, arc, quantity, case_name, frozen=True):
        kit_shape = arc.tables[quantity]
        shape = kit.table_shape(cell, arc, quantity) if frozen else kit_shape
        frozen = kit.frozen_table(cell, arc, quantity) if frozen else None
        title = f"{arc.pin} {arc.timing_type} {quantity}"
        grid = cls(case_name, title, list(kit.header.templates[kit_shape.template].variables), kit_shape,
                   shape, frozen.left_out if frozen else None)
        lost = set(grid.kit_keys()) - set(grid.keys())
        if lost:
            raise KitError(f"{cell} {title}: the frozen grid lacks the kit's points {sorted(lost)}")
        return grid

    @property
    def timing_type(self):
        return arcs.CASES[self.case_name]["timing_type"]

    @property
    def quantity(self):
        return arcs.CASES[self.case_name]["quantity"]

    def keys(self):
        return [(a, b) for a in self.shape.index_1 for b in self.shape.index_2]

    def kit_keys(self):
        return [(a, b) for a in self.kit_shape.index_1 for b in self.kit_shape.index_2]

    def added_keys(self):
        kit_keys = set(self.kit_keys())
        return [key for key in self.keys() if key not in kit_keys]

    def slews(self, key):
        """(CLK slew, D slew) of an entry."""
        named = dict(zip(self.variables, key))
        return named["related_pin_transition"], named["constrained_pin_transition"]

    def point(self, key, prediction):
        return search_decks.SearchPoint(*self.slews(key), prediction, key)

    def predict(self, values, key):
        """Bilinear interpolation of the kit's points (values in ps by key) at key."""
        index_1, index_2 = self.kit_shape.index_1, self.kit_shape.index_2
        grid = np.array([[values[(a, b)][0] for b in index_2] for a in index_1])
        return float(interpolate(index_1, index_2, grid, *key))


def constraint_grids(kit, cell, frozen=True):
    """The D tables of a flop in search order, on the frozen structure's grids or the kit's; a
    table that the structure leaves out is dropped."""
    cs = kit.cell(cell)
    roles = arcs.flop_roles(cs)
    grids = []
    for name in search_decks.TABLE_ORDER:
        case = arcs.CASES[name]
        arc = arc_of(cs, case["timing_type"], roles.data, roles.clock)
        grid = ConstraintGrid.of(kit, cell, arc, case["quantity"], name, frozen)
        if not grid.left_out:
            grids.append(grid)
    return grids


def clock_shape(kit, cell):
    """The grid of the CLK->Q tables of a flop."""
    cs = kit.cell(cell)
    roles = arcs.flop_roles(cs)
    return arc_of(cs, "rising_edge", roles.q, roles.clock).tables["cell_rise"]


def first_load(kit, cell):
    cs = kit.cell(cell)
    roles = arcs.flop_roles(cs)
    return arc_of(cs, "rising_edge", roles.q, roles.clock).tables["cell_rise"].index_2[0]


# The kit's points of a flop's D tables run in a fixed partition of decks. The sample decks hold
# every kit point of the whole table and the four corners of every other table, and CI runs them
# again as they are, so each fresh row has its committed row's deck hash. The rest of the kit's
# points are predicted from the sample and searched after it.
WHOLE_TABLE = "DR-QR"


def corner_keys(grid):
    index_1, index_2 = grid.kit_shape.index_1, grid.kit_shape.index_2
    return [(a, b) for a in (index_1[0], index_1[-1]) for b in (index_2[0], index_2[-1])]


def sample_keys(grid):
    """The kit points of a table that the sample decks search."""
    return grid.kit_keys() if grid.case_name == WHOLE_TABLE else corner_keys(grid)


def sample_decks(kit, cell, grids, predictions=None):
    """(deck, plan) of the whole table and of the corners of the others, the longer first. Each
    deck's first entry is bracketed from the bench estimate of its table, later ones from finished
    neighbours and partners in the same deck."""
    parts = (("whole", [grid for grid in grids if grid.case_name == WHOLE_TABLE]),
             ("corners", [grid for grid in grids if grid.case_name != WHOLE_TABLE]))
    decks = []
    for part, group in parts:
        if not group:
            continue
        tables = [search_decks.SearchTable(grid.case_name, [
            grid.point(key, predictions[grid.case_name] if predictions else 0.0) for key in sample_keys(grid)])
            for grid in group]
        decks.append(search_decks.search_deck(kit, cell, nominal(kit), tables, first_load(kit, cell),
                                              partners=search_decks.PARTNERS, name=f"search_{cell}_kit_{part}"))
    return sorted(decks, key=lambda item: -len(item[1]))


def sample_prediction(grids, found, name, key):
    """A kit point of a table predicted from the sample, in ps. The whole table is interpolated.
    Another table takes the bilinear surface through its corners, and where its partner is known
    the surface goes through the corners of the window or offset to the partner instead, with the
    partner's own prediction added back, because those change far less across a table."""
    grid = next(grid for grid in grids if grid.case_name == name)
    if name == WHOLE_TABLE:
        return grid.predict(found[name], key)
    corners = corner_keys(grid)
    index_1, index_2 = sorted({a for a, _ in corners}), sorted({b for _, b in corners})
    partner, sign = search_decks.PARTNERS.get(name, (None, 0))
    if partner not in found:
        partner, sign = None, 0

    def shifted(at):
        value = found[name][at][0]
        return value + sign * sample_prediction(grids, found, partner, at) if partner else value

    surface = np.array([[shifted((a, b)) for b in index_2] for a in index_1])
    value = float(interpolate(index_1, index_2, surface, *key))
    return value - sign * sample_prediction(grids, found, partner, key) if partner else value


def rest_entries(grids, found):
    """(case name, key, prediction ps) of every kit point the sample decks leave, for the tables
    whose sample was found whole."""
    entries = []
    for grid in grids:
        name = grid.case_name
        if name not in found:
            continue
        sampled = set(sample_keys(grid))
        entries += [(name, key, sample_prediction(grids, found, name, key))
                    for key in grid.kit_keys() if key not in sampled]
    return entries


@dataclass
class KitPoints:
    found: dict                  # ps and deck hash by key, by case name, of the tables found whole
    bad: dict                    # reason by case name
    transients: int = 0
    decks: int = 0
    others: list = field(default_factory=list)


def _take(decks, results, searched):
    """Values of search decks into searched; a table with a failed deck or search goes to bad."""
    for (_, plan), result in zip(decks, results):
        names = list(dict.fromkeys(planned.case_name for planned in plan))
        if isinstance(result, Exception):
            for name in names:
                searched.bad.setdefault(name, str(result))
            continue
        searched.transients += search_decks.transients([result])
        for planned, item in zip(plan, search_decks.parse_searches(result, plan)):
            if item.reason:
                searched.bad[planned.case_name] = "; ".join(filter(None, [
                    searched.bad.get(planned.case_name), f"{planned.point.key}: {item.reason}"]))
            else:
                searched.found.setdefault(planned.case_name, {})[planned.point.key] = (
                    item.value, result.deck_hash, item.crossing)
    for name in searched.bad:
        searched.found.pop(name, None)


def search_kit_points(kit, cell, grids, predictions, build="build", jobs_count=None, sample_only=False,
                      other_decks=()):
    """Every kit point of the D tables, or with sample_only those of the sample decks. other_decks
    run beside the sample decks, after them, and their results (a SpiceError for a failed one) come
    back in others."""
    sample = sample_decks(kit, cell, grids, predictions) if grids else []
    results = jobs.run_decks([deck for deck, _ in sample] + list(other_decks), build, jobs_count,
                             label=f"{cell} sample", keep_errors=True)
    searched = KitPoints({}, {}, decks=len(results), others=results[len(sample):])
    _take(sample, results[:len(sample)], searched)
    if sample_only:
        return searched

    entries = rest_entries(grids, searched.found)
    rest = entry_decks(kit, cell, grids, entries, tag="kit")
    results = jobs.run_decks([deck for _, deck, _ in rest], build, jobs_count, label=f"{cell} kit points",
                             keep_errors=True) if rest else []
    searched.decks += len(rest)
    _take([(deck, plan) for _, deck, plan in rest], results, searched)
    return searched


def snap_to_index(value, index):
    """The echoed index value, printed to six digits, back to the exact grid value."""
    best = min(index, key=lambda candidate: abs(candidate - value))
    if abs(best - value) > 1e-5 * max(abs(best), 1e-9):
        raise spice.SpiceError(f"index value {value} is not on the grid {index}")
    return best


def case_of(timing_type, quantity):
    """The search case of a D constraint table."""
    for name, case in arcs.CASES.items():
        if case["timing_type"] == timing_type and case["quantity"] == quantity:
            return name
    raise ValueError(f"no search case for {timing_type} {quantity}")


def entry_point(kit, cell, case_name, key, prediction):
    """The search point of one entry of a D table, from its index values in template order."""
    grid = next(grid for grid in constraint_grids(kit, cell, frozen=False) if grid.case_name == case_name)
    return grid.point(key, prediction)


def fine_searches(kit, cell, entries, build="build", jobs_count=None, resolution_ps=0.1, gaps=None):
    """Bisect single constraint entries (case name, index values, prediction in ps) to a finer
    resolution, each with its own rest before the test when gaps (ns) are given; returns the
    pass ends in ps."""
    corner = nominal(kit)
    cs = kit.cell(cell)
    roles = arcs.flop_roles(cs)
    load = arc_of(cs, "rising_edge", roles.q, roles.clock).tables["cell_rise"].index_2[0]
    built = []
    gaps = gaps or [search_decks.GAP_NS] * len(entries)
    for (case_name, key, prediction), gap in zip(entries, gaps):
        point = entry_point(kit, cell, case_name, key, prediction)
        built.append(search_decks.search_deck(kit, cell, corner, [search_decks.SearchTable(case_name, [point])],
                                              load, resolution_ps=resolution_ps, gap_ns=gap))
    results = jobs.run_decks([deck for deck, _ in built], build, jobs_count, label="fine searches")
    found = []
    for (case_name, key, _), result, (_, plan) in zip(entries, results, built):
        values, reasons, _ = search_decks.parse_search(result, plan)
        if values[0] is None:
            raise spice.SpiceError(f"fine search {case_name} at {key}: {reasons[0]}")
        found.append(values[0])
    return found
