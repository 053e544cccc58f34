"""Constraint grids refined at the nominal corner until every cell centre meets interpolation."""

import math
from dataclasses import dataclass, field

import numpy as np

from ocflop import jobs, spice
from ocflop.kit import FrozenTable
from ocflop.liberty.interp import interpolate
from ocflop.liberty.write import format_index, format_value
from ocflop.measure import arcs

# a cell centre may lie this far from bilinear interpolation of its corners
BOUND_PS = 2.0
MAX_POINTS = 9
# an axis that is full may give up an added point this many times a table
MAX_MOVES = 4


class RefineError(ValueError):
    pass


@dataclass
class Round:
    index_1: list
    index_2: list
    rows: list
    axes: dict = field(default_factory=dict)
    added_1: list = field(default_factory=list)
    added_2: list = field(default_factory=list)
    moved: tuple | None = None


@dataclass
class TableRefinement:
    """One constraint table while its grid grows. values holds every simulated point in ps,
    keyed by index values: grid entries, cell centres and the edge midpoints of missing cells."""
    case_name: str
    title: str
    variables: list
    index_1: list
    index_2: list
    values: dict = field(default_factory=dict)
    rounds: list = field(default_factory=list)
    left_out: str | None = None
    done: bool = False
    misses: list = field(default_factory=list)
    fixed: tuple = None
    moves: int = 0
    move: dict | None = None
    _known: tuple = None

    def __post_init__(self):
        # the kit's own points never move
        if self.fixed is None:
            self.fixed = (list(self.index_1), list(self.index_2))

    def keys(self):
        return [(a, b) for a in self.index_1 for b in self.index_2]

    def wanted(self):
        """Points this step still needs, each with its interpolation on the last grid known in
        full: new grid entries and centres, or the edge midpoints of the cells that missed."""
        if self.move:
            needed = [key for point in self.move["candidates"] for key in merged_centres(
                self.index_1, self.index_2, self.move["axis"], point)]
            known_1, known_2 = self.index_1, self.index_2
        elif self.misses:
            needed = [key for row in self.misses for key in edge_midpoints(self.index_1, self.index_2, row["cell"])]
            known_1, known_2 = self.index_1, self.index_2
        else:
            needed = [key for key in self.keys()]
            needed += [row["key"] for row in cell_centres(self.index_1, self.index_2)]
            known_1, known_2 = self._known or (self.index_1, self.index_2)
        grid = np.array([[self.values[(a, b)] for b in known_2] for a in known_1])
        needed = list(dict.fromkeys(key for key in needed if key not in self.values))
        return [(self.case_name, key, float(interpolate(known_1, known_2, grid, *key))) for key in needed]

    def take(self, found, bound=BOUND_PS, max_points=MAX_POINTS):
        """Store a step's results. After the centres, judge them; after the edge midpoints, grow
        the grid along the axes that bend."""
        self.values.update(found)
        if self.move:
            self._move(bound)
            return
        if self.misses:
            self._grow(bound, max_points)
            return
        rows = centre_rows(self.index_1, self.index_2, self.values)
        self.rounds.append(Round(list(self.index_1), list(self.index_2), rows))
        self.misses = [row for row in rows if abs(row["difference"]) > bound]
        if not self.misses:
            self.done = True

    def _grow(self, bound, max_points):
        this = self.rounds[-1]
        votes_1, votes_2 = [], []
        for row in self.misses:
            this.axes[row["key"]] = axes = split_axes(self.index_1, self.index_2, self.values, row, max_points)
            if 1 in axes:
                votes_1.append(row)
            if 2 in axes:
                votes_2.append(row)
        this.added_1 = split_points(self.index_1, [row["cell"][0] for row in votes_1], votes_1, max_points)
        this.added_2 = split_points(self.index_2, [row["cell"][1] for row in votes_2], votes_2, max_points)
        self.misses = []
        if not this.added_1 and not this.added_2:
            if self.moves < MAX_MOVES and self._plan_move(this, bound, max_points):
                return
            worst = worst_row(this.rows)
            self.left_out = (f"worst cell centre {worst['difference']:+.1f} ps with {len(self.index_1)} x "
                             f"{len(self.index_2)} points, the most an axis may hold is {max_points}")
            self.done = True
            return
        self._known = (list(self.index_1), list(self.index_2))
        self.index_1 = sorted(self.index_1 + this.added_1)
        self.index_2 = sorted(self.index_2 + this.added_2)

    def _plan_move(self, this, bound, max_points):
        """Both axes are full. The worst missing cell wants its best axis split, so the added
        points of that axis that could make room are judged: each one's two cells merge, and the
        centres of the merged cells are bisected."""
        worst = worst_row([row for row in this.rows if abs(row["difference"]) > bound])
        axis = this.axes[worst["key"]][0] if this.axes.get(worst["key"]) else \
            split_axes(self.index_1, self.index_2, self.values, worst, max_points=math.inf)[0]
        index = self.index_1 if axis == 1 else self.index_2
        interval = worst["cell"][axis - 1]
        ends = (index[interval], index[interval + 1])
        candidates = [point for point in index[1:-1] if point not in self.fixed[axis - 1] and point not in ends]
        if not candidates:
            return False
        self.move = dict(axis=axis, split=midpoint(*ends), candidates=candidates, max_points=max_points)
        return True

    def _move(self, bound):
        """Take out the candidate whose merged cells lie nearest to interpolation, if they are all
        within the bound, and put the wanted point in its place."""
        this, move = self.rounds[-1], self.move
        self.move = None
        axis = move["axis"]
        best = None
        for point in move["candidates"]:
            reduced = [value for value in (self.index_1 if axis == 1 else self.index_2) if value != point]
            index_1, index_2 = (reduced, self.index_2) if axis == 1 else (self.index_1, reduced)
            grid = np.array([[self.values[(a, b)] for b in index_2] for a in index_1])
            worst = max(abs(float(interpolate(index_1, index_2, grid, *key)) - self.values[key])
                        for key in merged_centres(self.index_1, self.index_2, axis, point))
            if worst <= bound and (best is None or worst < best[1]):
                best = (point, worst, index_1, index_2)
        if best is None:
            worst = worst_row(this.rows)
            self.left_out = (f"worst cell centre {worst['difference']:+.1f} ps with {len(self.index_1)} x "
                             f"{len(self.index_2)} points, the most an axis may hold is {move['max_points']}, "
                             f"and no added point could make room")
            self.done = True
            return
        point, worst, index_1, index_2 = best
        this.moved = (axis, point, move["split"], worst)
        self.moves += 1
        self._known = (list(index_1), list(index_2))
        if axis == 1:
            self.index_1 = sorted(index_1 + [move["split"]])
        else:
            self.index_2 = sorted(index_2 + [move["split"]])

    def worst(self):
        return worst_row(self.rounds[-1].rows)

    def frozen(self, cell, pin, related_pin, timing_type, quantity):
        return FrozenTable(cell, pin, related_pin, timing_type, quantity,
                           dict(zip(self.variables, (list(self.index_1), list(self.index_2)))),
                           round(self.worst()["difference"], 3), self.left_out)


def midpoint(low, high):
    """An added index value, to the kit's five significant digits."""
    return float(f"{(low + high) / 2:.5g}")


def cell_centres(index_1, index_2):
    return [dict(cell=(i, j), key=((index_1[i] + index_1[i + 1]) / 2, (index_2[j] + index_2[j + 1]) / 2))
            for i in range(len(index_1) - 1) for j in range(len(index_2) - 1)]


def edge_midpoints(index_1, index_2, cell):
    """The two points that splitting axis 1 adds to a cell, then the two of axis 2."""
    i, j = cell
    middle_1, middle_2 = midpoint(index_1[i], index_1[i + 1]), midpoint(index_2[j], index_2[j + 1])
    return [(middle_1, index_2[j]), (middle_1, index_2[j + 1]), (index_1[i], middle_2), (index_1[i + 1], middle_2)]


def merged_centres(index_1, index_2, axis, point):
    """Centres of the cells that form when point leaves the given axis."""
    index, other = (index_1, index_2) if axis == 1 else (index_2, index_1)
    position = index.index(point)
    middle = (index[position - 1] + index[position + 1]) / 2
    across = [(low + high) / 2 for low, high in zip(other, other[1:])]
    return [(middle, value) if axis == 1 else (value, middle) for value in across]


def centre_rows(index_1, index_2, values):
    """Every cell centre with STA's bilinear interpolation of the grid and the simulated value."""
    grid = np.array([[values[(a, b)] for b in index_2] for a in index_1])
    rows = []
    for centre in cell_centres(index_1, index_2):
        interpolated = float(interpolate(index_1, index_2, grid, *centre["key"]))
        simulated = values[centre["key"]]
        rows.append(dict(centre, interpolated=interpolated, simulated=simulated,
                         difference=interpolated - simulated))
    return rows


def split_axes(index_1, index_2, values, row, max_points=MAX_POINTS):
    """The interval of a missing cell to split: the axis whose split alone leaves the centre
    closer to interpolation. That split leaves the centre at the mean of the axis's two edge
    midpoints, which are simulated. An axis that holds max_points already takes no more, and the
    next round judges the smaller cells again, so a cell that bends both ways gets its second
    axis then."""
    edges = [values[key] for key in edge_midpoints(index_1, index_2, row["cell"])]
    left = {1: (edges[0] + edges[1]) / 2 - row["simulated"], 2: (edges[2] + edges[3]) / 2 - row["simulated"]}
    open_axes = [axis for axis, index in ((1, index_1), (2, index_2)) if len(index) < max_points]
    if not open_axes:
        return ()
    return (min(open_axes, key=lambda axis: (abs(left[axis]), axis)),)


def worst_row(rows):
    """The centre furthest from interpolation, its sign kept."""
    if not rows:
        raise RefineError("no cell centres to judge")
    return max(rows, key=lambda row: abs(row["difference"]))


def split_points(index, intervals, misses, max_points=MAX_POINTS):
    """Midpoints of the intervals that hold a missing centre, the worst intervals first while
    the axis has room."""
    room = max_points - len(index)
    worst = {}
    for interval, row in zip(intervals, misses):
        worst[interval] = max(worst.get(interval, 0.0), abs(row["difference"]))
    chosen = sorted(worst, key=lambda interval: (-worst[interval], interval))[:max(room, 0)]
    return sorted(midpoint(index[i], index[i + 1]) for i in chosen)


def refine(tables, simulate, bound=BOUND_PS, max_points=MAX_POINTS, progress=None):
    """Grow every table's grid round by round. simulate takes (case name, key, prediction ps)
    entries and returns their values in ps; each step of every table goes in one call."""
    number = 0
    while not all(table.done for table in tables):
        number += 1
        active = [table for table in tables if not table.done]
        batches = [table.wanted() for table in active]
        entries = [entry for batch in batches for entry in batch]
        values = simulate(entries)
        if len(values) != len(entries):
            raise RefineError(f"step {number}: {len(entries)} entries simulated, {len(values)} values came back")
        start = 0
        for table, batch in zip(active, batches):
            found = {key: value for (_, key, _), value in zip(batch, values[start:start + len(batch)])}
            start += len(batch)
            table.take(found, bound, max_points)
        if progress:
            progress(number, tables)
    return tables


# ngspice

def search_entries(kit, cell, entries, build="build", jobs_count=None, label="searches"):
    """Values in ps of (case name, key, prediction ps) entries of one flop's D tables."""
    from ocflop import char

    decks = char.entry_decks(kit, cell, char.constraint_grids(kit, cell, frozen=False), entries)
    results = jobs.run_decks([deck for _, deck, _ in decks], build, jobs_count, label=label)
    values = [None] * len(entries)
    for (positions, _, plan), result in zip(decks, results):
        found, reasons, _ = arcs.parse_search(result, plan)
        for position, value, reason in zip(positions, found, reasons):
            if value is None:
                case_name, key, _ = entries[position]
                raise spice.SpiceError(f"{cell} {case_name} at {key}: {reason}")
            values[position] = value
    return values


def refine_flop(kit, cell, build="build", jobs_count=None, bound=BOUND_PS, max_points=MAX_POINTS):
    """Refine the four D tables of one flop from the kit's grids. The kit's points come from the
    same deck as in char, so a shared build folder runs it once."""
    from ocflop import char

    grids = char.constraint_grids(kit, cell, frozen=False)
    bench = char.run_bench(kit, cell, build, jobs_count, searches=False, fine=False)
    deck, plan, _ = char.kit_points_deck(kit, cell, grids, bench["estimates"])
    result = jobs.run_decks([deck], build, jobs_count, label=f"{cell} kit points")[0]
    found, reasons, _ = arcs.parse_search(result, plan)
    bad = [f"{planned.case_name} at {planned.point.key}: {reason}" for planned, reason in zip(plan, reasons)
           if reason]
    if bad:
        raise spice.SpiceError(f"{cell}: " + "; ".join(bad))

    tables = []
    for grid in grids:
        table = TableRefinement(grid.case_name, grid.title, grid.variables, list(grid.shape.index_1),
                                list(grid.shape.index_2))
        table.values = {planned.point.key: value for planned, value in zip(plan, found)
                        if planned.case_name == grid.case_name}
        tables.append(table)

    def simulate(entries):
        return search_entries(kit, cell, entries, build, jobs_count, label=f"{cell} round")

    def progress(number, tables):
        sizes = ", ".join(f"{table.case_name} {len(table.index_1)}x{len(table.index_2)}"
                          f"{'' if table.done else ' growing'}" for table in tables)
        print(f"{cell} step {number}: {sizes}", flush=True)

    return grids, refine(tables, simulate, bound, max_points, progress)


# report

def report_lines(cell, tables, grids, made_by, bound=BOUND_PS, max_points=MAX_POINTS):
    lines = [f"# Constraint grids of {cell}", "", f"Made by {made_by}.", "",
             f"Each round bisects the centre of every new cell of a table and compares it with what STA "
             f"reads there, bilinear interpolation of the cell's corners. Where a centre lies more than "
             f"{bound:g} ps off, the four midpoints of the cell's edges are bisected too, and the interval "
             f"whose split alone brings the centre nearer to interpolation gains its midpoint, up to "
             f"{max_points} points an axis. The next round checks the new cells. When both axes are full, "
             f"an added point whose two cells merge within {bound:g} ps makes room for the wanted one, "
             f"at most {MAX_MOVES} times a table. The kit's own points come from the same "
             f"deck as in `ocflop char`, every other entry from a search bracketed by interpolation. Times "
             f"are in ps and slews in ns. The difference is the interpolated value less the simulated one.",
             ""]
    for table, grid in zip(tables, grids):
        name_1, name_2 = table.variables
        lines += [f"## {table.case_name}: {grid.timing_type} {grid.quantity}", ""]
        for number, this in enumerate(table.rounds, 1):
            misses = [row for row in this.rows if abs(row["difference"]) > bound]
            worst = worst_row(this.rows)
            lines += [f"### Round {number}, {len(this.index_1)} x {len(this.index_2)}", "",
                      f"{name_1}: {_values(this.index_1)}", "",
                      f"{name_2}: {_values(this.index_2)}", "",
                      f"Worst cell centre {worst['difference']:+.1f} ps at {_at(table, worst)}. "
                      f"{len(misses)} of {len(this.rows)} centres lie more than {bound:g} ps from "
                      f"interpolation."]
            if misses:
                lines += ["", *_table(table, misses)]
            if this.added_1 or this.added_2:
                lines += ["", f"Added: {name_1} {_values(this.added_1) or 'none'}; "
                              f"{name_2} {_values(this.added_2) or 'none'}."]
            if this.moved:
                axis, point, split, worst = this.moved
                lines += ["", f"Both axes are full. Moved: {table.variables[axis - 1]} {format_index(point)} "
                              f"to {format_index(split)}, where its two cells merge within {worst:.1f} ps."]
            lines.append("")
        if table.left_out:
            lines += [f"Left out of the Liberty: {table.left_out}.", ""]
            continue
        last = table.rounds[-1]
        worst = worst_row(last.rows)
        lines += [f"### Final grid, {len(last.index_1)} x {len(last.index_2)}", "",
                  *_table(table, last.rows), "",
                  f"Worst cell centre {worst['difference']:+.1f} ps at {_at(table, worst)}.", ""]
    return lines


def _values(values):
    return ", ".join(format_index(value) for value in values)


def _at(table, row):
    return ", ".join(f"{name} {format_value(value)}" for name, value in zip(table.variables, row["key"]))


def _table(table, rows):
    name_1, name_2 = table.variables
    lines = [f"| {name_1} | {name_2} | interpolated | simulated | difference |", "|---|---|---|---|---|"]
    lines += [f"| {format_value(row['key'][0])} | {format_value(row['key'][1])} | {row['interpolated']:.1f} | "
              f"{row['simulated']:.1f} | {row['difference']:+.1f} |" for row in rows]
    return lines
