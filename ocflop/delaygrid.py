"""Delay and slew grids of an arc, judged between their points at the nominal corner and mended."""

from collections import defaultdict
from dataclasses import dataclass, field

import numpy as np

from ocflop import jobs, refine
from ocflop.liberty.interp import interpolate
from ocflop.liberty.write import format_index
from ocflop.measure import delays

# a judged point may lie this far from interpolation, whichever is larger
ALLOWANCE_PCT = 1.5
ALLOWANCE_PS = 0.6
MAX_POINTS = refine.MAX_POINTS
TIMING_TABLES = delays.TABLES
VARIABLES = ("input_net_transition", "total_output_net_capacitance")
CENTRE = refine.CENTRE


class DelayGridError(ValueError):
    pass


def allowance(simulated):
    return max(ALLOWANCE_PCT / 100 * abs(simulated), ALLOWANCE_PS)


def excess(row):
    """How many allowances a judged point lies from interpolation."""
    return abs(row["difference"]) / allowance(row["simulated"])


def missed(row):
    return excess(row) > 1


def interpolated(index_1, index_2, grid, key):
    """What STA reads between the points: bilinear in the index values themselves."""
    return float(interpolate(index_1, index_2, grid, *key))


def judge_rows(index_1, index_2, values):
    """Every cell centre and edge midpoint of one table with its interpolation and simulation; values
    maps (slew, load) to the simulated entry in ps."""
    missing = [key for key in ((a, b) for a in index_1 for b in index_2) if key not in values]
    if missing:
        raise DelayGridError(f"grid entries without a simulation: {missing[:3]}")
    grid = np.array([[values[(a, b)] for b in index_2] for a in index_1])
    rows = []
    for point in refine.judged_points(index_1, index_2):
        if point["key"] not in values:
            raise DelayGridError(f"judged point {point['key']} has no simulation")
        simulated = values[point["key"]]
        value = interpolated(index_1, index_2, grid, point["key"])
        rows.append(dict(point, interpolated=value, simulated=simulated, difference=value - simulated))
    return rows


def worst(rows):
    """The judged point furthest off in allowances, its sign kept; the first one on a tie."""
    if not rows:
        raise DelayGridError("no judged points")
    return max(rows, key=excess)


def miss_axes(row, edges):
    """The axes whose interval a missing point may mend, in the order tried. An edge midpoint needs
    its own axis. A centre waits while one of its edge midpoints misses, else it tries the axis whose
    edge midpoints lie further off in allowances, then the other."""
    if row["axis"] != CENTRE:
        return (row["axis"],)
    pairs = refine.cell_edges(row["cell"], edges)
    if any(missed(edge) for pair in pairs.values() for edge in pair):
        return ()
    offsets = {axis: sum(excess(edge) for edge in pair) / 2 for axis, pair in pairs.items()}
    first = min((1, 2), key=lambda axis: (-offsets[axis], axis))
    return (first, 3 - first)


@dataclass
class Round:
    index_1: list
    index_2: list
    rows: dict
    simulated: int = 0
    added_1: list = field(default_factory=list)
    added_2: list = field(default_factory=list)


@dataclass
class ArcGrid:
    """The tables of one arc on one grid while it is judged. values maps (slew, load) to the four
    tables' simulated entries in ps; one transient gives all four."""
    title: str
    index_1: list
    index_2: list
    quantities: tuple = TIMING_TABLES
    values: dict = field(default_factory=dict)
    rounds: list = field(default_factory=list)
    left_out: str | None = None
    done: bool = False

    def wanted(self):
        keys = [(a, b) for a in self.index_1 for b in self.index_2]
        keys += [point["key"] for point in refine.judged_points(self.index_1, self.index_2)]
        return [key for key in dict.fromkeys(keys) if key not in self.values]

    def take(self, found, max_points=MAX_POINTS):
        for key, entry in found.items():
            absent = [quantity for quantity in self.quantities if quantity not in entry]
            if absent:
                raise DelayGridError(f"{self.title} at {key}: no {', '.join(absent)}")
        self.values.update(found)
        rows = {quantity: judge_rows(self.index_1, self.index_2, self.table(quantity))
                for quantity in self.quantities}
        self.rounds.append(Round(list(self.index_1), list(self.index_2), rows, len(found)))
        if any(missed(row) for table in rows.values() for row in table):
            self._mend(max_points)
        else:
            self.done = True

    def table(self, quantity):
        return {key: entry[quantity] for key, entry in self.values.items()}

    def _mend(self, max_points):
        """Worst miss first, in allowances: each interval it asks for gains its midpoint while the
        axis holds fewer than max_points."""
        this = self.rounds[-1]
        grid = {1: list(self.index_1), 2: list(self.index_2)}
        touched = {1: set(), 2: set()}
        added = {1: this.added_1, 2: this.added_2}
        misses = sorted(((quantity, row) for quantity, table in this.rows.items() for row in table if missed(row)),
                        key=lambda item: -excess(item[1]))
        edges = {quantity: refine.edge_rows(table) for quantity, table in this.rows.items()}
        for quantity, row in misses:
            for axis in miss_axes(row, edges[quantity]):
                interval = refine.interval_of(row, axis)
                if interval in touched[axis]:
                    break
                if len(grid[axis]) + len(added[axis]) < max_points:
                    added[axis].append(refine.midpoint(grid[axis][interval], grid[axis][interval + 1]))
                    touched[axis].add(interval)
                    break
        this.added_1.sort()
        this.added_2.sort()
        if not this.added_1 and not this.added_2:
            self.left_out = (f"{self.summary()}, and no interval that misses could gain a point "
                             f"(at most {max_points} an axis)")
            self.done = True
            return
        self.index_1 = sorted(grid[1] + this.added_1)
        self.index_2 = sorted(grid[2] + this.added_2)

    def worst_centre(self, quantity):
        return worst([row for row in self.rounds[-1].rows[quantity] if row["axis"] == CENTRE])

    def worst_edge(self, quantity):
        return worst([row for row in self.rounds[-1].rows[quantity] if row["axis"] != CENTRE])

    def summary(self):
        """The worst centre and edge midpoint of every table that misses, at the last round."""
        this = self.rounds[-1]
        parts = []
        for quantity in self.quantities:
            if not any(missed(row) for row in this.rows[quantity]):
                continue
            centre, edge = self.worst_centre(quantity), self.worst_edge(quantity)
            parts.append(f"{quantity} worst centre {_signed(centre)} and worst edge midpoint {_signed(edge)}")
        return "; ".join(parts) + f" with {len(this.index_1)} x {len(this.index_2)} points"


def _signed(row):
    share = 100 * row["difference"] / abs(row["simulated"]) if row["simulated"] else float("inf")
    return f"{row['difference']:+.2f} ps ({share:+.2f} %) at {_point(row['key'][0])} ns, {_point(row['key'][1])} pF"


def judge(arcs, simulate, max_points=MAX_POINTS, progress=None):
    """Judge and mend every arc's grid round by round. simulate takes a list of (arc, key) and
    returns one {quantity: ps} a key; each round of every arc goes in one call."""
    number = 0
    while not all(arc.done for arc in arcs):
        number += 1
        active = [arc for arc in arcs if not arc.done]
        wanted = [(arc, key) for arc in active for key in arc.wanted()]
        found = simulate(wanted)
        if len(found) != len(wanted):
            raise DelayGridError(f"round {number}: {len(wanted)} points simulated, {len(found)} came back")
        by_arc = defaultdict(dict)
        for (arc, key), entry in zip(wanted, found):
            by_arc[id(arc)][key] = entry
        for arc in active:
            arc.take(by_arc[id(arc)], max_points)
        if progress:
            progress(number, arcs)
    return arcs


# ngspice

def clock_to_q(kit, cell, build="build", jobs_count=None, step=None, costs=None):
    """A simulate function for the CLK->Q arc of a flop: one deck a clock slew, one transient a load,
    the other output unloaded."""
    from ocflop import char

    corner = char.nominal(kit)
    data_slew = char.clock_shape(kit, cell).index_1[0]
    derate = kit.header.slew_derate_from_library

    def simulate(wanted):
        loads = defaultdict(list)
        for _, (slew, load) in wanted:
            if load not in loads[slew]:
                loads[slew].append(load)
        decks = [delays.delay_deck(kit, cell, corner, [slew], loads[slew], data_slew, step=step,
                                   name=f"judge_{cell}_{number}")
                 for number, slew in enumerate(loads)]
        results = jobs.run_decks(decks, build, jobs_count, label=f"{cell} CLK->Q points")
        found = {}
        for slew, result in zip(loads, results):
            for load, row in zip(loads[slew], delays.parse_delay(result, derate, len(loads[slew]))):
                found[(slew, load)] = {quantity: row[quantity] * 1000 for quantity in TIMING_TABLES}
        if costs is not None:
            costs.append((len(found), len(decks)))
        return [found[key] for _, key in wanted]

    return simulate


# report

def report_lines(kit, grids, made_by, costs):
    lines = [f"# Delay and slew grids of {kit.name}", "", f"Made by {made_by}.", "",
             f"Each arc's four tables share one grid, and one transient at a (slew, load) point gives all "
             f"four entries, with every other output of the cell unloaded. Each round simulates every cell "
             f"centre and the midpoint of every interval on every grid line at the nominal corner, and "
             f"compares it with what STA reads there, bilinear interpolation in the index values. A point "
             f"more than {ALLOWANCE_PCT:g} % or {ALLOWANCE_PS:g} ps off, whichever is larger, misses. A "
             f"midpoint that misses adds the midpoint of its interval, and a centre that misses while its "
             f"four edge midpoints pass adds the midpoint of its interval of the axis whose edge midpoints "
             f"lie further off, while the axis holds fewer than {MAX_POINTS} points. The next round judges "
             f"the new grid. Slews are in ns, loads in pF and times in ps. The difference is the "
             f"interpolated value less the simulated one, and a table's worst point is the one furthest "
             f"off in allowances, so a small miss at a fast entry can rank above a larger one in ps.", "",
             "### Cost", "", "| round | points simulated | decks | transients |", "|---|---|---|---|"]
    lines += [f"| {number} | {points} | {decks} | {points} |" for number, (points, decks) in enumerate(costs, 1)]
    lines += [f"| all | {sum(points for points, _ in costs)} | {sum(decks for _, decks in costs)} | "
              f"{sum(points for points, _ in costs)} |", ""]
    for grid in grids:
        lines += [f"## {grid.title}", ""]
        for number, this in enumerate(grid.rounds, 1):
            lines += [f"### Round {number}, {len(this.index_1)} x {len(this.index_2)}", "",
                      f"{VARIABLES[0]}: {_values(this.index_1)}", "",
                      f"{VARIABLES[1]}: {_values(this.index_2)}", "",
                      *_worst_table(grid, this), "",
                      *_point_table(grid, this), ""]
            if this.added_1 or this.added_2:
                lines += [f"Added: {VARIABLES[0]} {_values(this.added_1) or 'none'}; "
                          f"{VARIABLES[1]} {_values(this.added_2) or 'none'}.", ""]
        if grid.left_out:
            lines += [f"Left out of the Liberty: {grid.left_out}.", ""]
        else:
            last = grid.rounds[-1]
            lines += [f"Final grid: {len(last.index_1)} x {len(last.index_2)}, every judged point within the "
                      f"allowance.", ""]
    return lines


def _values(values):
    return ", ".join(format_index(value) for value in values)


def _kind(row):
    return "centre" if row["axis"] == CENTRE else f"midpoint of {VARIABLES[row['axis'] - 1]}"


def _worst_table(grid, this):
    lines = ["| table | worst centre (ps) | at | worst edge midpoint (ps) | at | misses |", "|---|---|---|---|---|---|"]
    for quantity in grid.quantities:
        rows = this.rows[quantity]
        centre = worst([row for row in rows if row["axis"] == CENTRE])
        edge = worst([row for row in rows if row["axis"] != CENTRE])
        lines.append(f"| {quantity} | {centre['difference']:+.2f} ({_share(centre)}) | {_at(centre)} | "
                     f"{edge['difference']:+.2f} ({_share(edge)}) | {_at(edge)} | "
                     f"{sum(missed(row) for row in rows)} of {len(rows)} |")
    return lines


def _share(row):
    return f"{100 * row['difference'] / abs(row['simulated']):+.2f} %" if row["simulated"] else "n/a"


def _at(row):
    return f"{_point(row['key'][0])}, {_point(row['key'][1])}"


def _point(value):
    # a cell centre is an unrounded mean of two index values
    return f"{value:.6g}"


def _point_table(grid, this):
    head = "| point | slew | load | " + " | ".join(f"{quantity} ngspice | diff" for quantity in grid.quantities) + " |"
    lines = [head, "|" + "---|" * (3 + 2 * len(grid.quantities))]
    count = len(this.rows[grid.quantities[0]])
    for position in range(count):
        first = this.rows[grid.quantities[0]][position]
        cells = []
        for quantity in grid.quantities:
            row = this.rows[quantity][position]
            mark = " miss" if missed(row) else ""
            cells += [f"{row['simulated']:.2f}", f"{row['difference']:+.2f}{mark}"]
        lines.append(f"| {_kind(first)} | {_point(first['key'][0])} | {_point(first['key'][1])} | "
                     + " | ".join(cells) + " |")
    return lines
