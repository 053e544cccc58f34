"""Constraint grids refined at the nominal corner until every cell centre and every midpoint on
a grid line meets interpolation."""

import itertools
from dataclasses import dataclass, field

import numpy as np

from ocflop import jobs, spice
from ocflop.kit import FrozenTable
from ocflop.liberty.interp import interpolate
from ocflop.liberty.write import format_index, format_value
from ocflop.measure import searches

# a judged point may lie this far from bilinear interpolation of the grid
BOUND_PS = 2.0
MAX_POINTS = 9
# an axis that is full may give up an added point this many times a table
MAX_MOVES = 4
# the axis of a cell centre's row; an edge midpoint's row gives the axis whose interval it halves
CENTRE = 0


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
    keyed by index values: grid entries, cell centres and midpoints on grid lines."""
    case_name: str
    title: str
    variables: list
    index_1: list
    index_2: list
    values: dict = field(default_factory=dict)
    rounds: list = field(default_factory=list)
    left_out: str | None = None
    done: bool = False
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
        full: new grid entries, every cell centre and every midpoint on a grid line, or the
        points that judge a move."""
        if self.move:
            needed = [key for point in self.move["candidates"] for key in merged_points(
                self.index_1, self.index_2, self.move["axis"], point)]
            known_1, known_2 = self.index_1, self.index_2
        else:
            needed = self.keys() + [row["key"] for row in judged_points(self.index_1, self.index_2)]
            known_1, known_2 = self._known or (self.index_1, self.index_2)
        grid = np.array([[self.values[(a, b)] for b in known_2] for a in known_1])
        needed = list(dict.fromkeys(key for key in needed if key not in self.values))
        return [(self.case_name, key, float(interpolate(known_1, known_2, grid, *key))) for key in needed]

    def take(self, found, bound=BOUND_PS, max_points=MAX_POINTS):
        """Store a step's results, judge the grid and grow it where a point misses."""
        self.values.update(found)
        if self.move:
            self._move(bound)
            return
        rows = judge_rows(self.index_1, self.index_2, self.values)
        self.rounds.append(Round(list(self.index_1), list(self.index_2), rows))
        if any(abs(row["difference"]) > bound for row in rows):
            self._grow(bound, max_points)
        else:
            self.done = True

    def _grow(self, bound, max_points):
        """An edge midpoint that misses splits its own interval. A centre that misses while its
        four edge midpoints pass splits the axis whose edges lie further off, or the other axis
        when that one is full."""
        this = self.rounds[-1]
        edges = edge_rows(this.rows)
        open_axes = [axis for axis, index in ((1, self.index_1), (2, self.index_2)) if len(index) < max_points]
        votes = {1: ([], []), 2: ([], [])}
        for row in this.rows:
            if abs(row["difference"]) <= bound:
                continue
            this.axes[row["key"]] = axes = split_axes(row, edges, bound, open_axes)
            for axis in axes:
                votes[axis][0].append(interval_of(row, axis))
                votes[axis][1].append(row)
        this.added_1 = split_points(self.index_1, *votes[1], max_points)
        this.added_2 = split_points(self.index_2, *votes[2], max_points)
        if not this.added_1 and not this.added_2:
            if self.moves < MAX_MOVES and self._plan_move(this, bound, edges, max_points):
                return
            self.left_out = f"{self.summary(this)}, the most an axis may hold is {max_points}"
            self.done = True
            return
        self._known = (list(self.index_1), list(self.index_2))
        self.index_1 = sorted(self.index_1 + this.added_1)
        self.index_2 = sorted(self.index_2 + this.added_2)

    def _plan_move(self, this, bound, edges, max_points):
        """No axis can take the wanted points. The worst missing point wants its axis split, so
        the added points of that axis that could make room are judged: each one's two intervals
        merge, and the merged cells' centres and the merged intervals' midpoints are bisected."""
        worst = worst_row([row for row in this.rows if abs(row["difference"]) > bound])
        axis = wanted_axis(worst, edges)
        index = self.index_1 if axis == 1 else self.index_2
        interval = interval_of(worst, axis)
        ends = (index[interval], index[interval + 1])
        candidates = [point for point in index[1:-1] if point not in self.fixed[axis - 1] and point not in ends]
        if not candidates:
            return False
        self.move = dict(axis=axis, split=midpoint(*ends), candidates=candidates, max_points=max_points)
        return True

    def _move(self, bound):
        """Take out the candidate whose merged points lie nearest to interpolation, if they are all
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
                        for key in merged_points(self.index_1, self.index_2, axis, point))
            if worst <= bound and (best is None or worst < best[1]):
                best = (point, worst, index_1, index_2)
        if best is None:
            self.left_out = (f"{self.summary(this)}, the most an axis may hold is {move['max_points']}, "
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

    def summary(self, this):
        """The worst centre and the worst edge midpoint of a round, for the left-out reason."""
        centre = worst_row(centre_rows(this.rows))
        edge = worst_row(edge_list(this.rows))
        return (f"worst cell centre {centre['difference']:+.1f} ps and worst edge midpoint "
                f"{edge['difference']:+.1f} ps ({self.variables[edge['axis'] - 1]}) with "
                f"{len(this.index_1)} x {len(this.index_2)} points")

    def worst(self):
        """The worst judged point of the last round, centre or edge midpoint."""
        return worst_row(self.rounds[-1].rows)

    def worst_centre(self):
        return worst_row(centre_rows(self.rounds[-1].rows))

    def worst_edge(self, axis=None):
        return worst_row(edge_list(self.rounds[-1].rows, axis))

    def frozen(self, cell, pin, related_pin, timing_type, quantity):
        return FrozenTable(cell, pin, related_pin, timing_type, quantity,
                           dict(zip(self.variables, (list(self.index_1), list(self.index_2)))),
                           round(self.worst_centre()["difference"], 3), self.left_out,
                           round(self.worst_edge()["difference"], 3))


def midpoint(low, high):
    """An added index value, to the kit's five significant digits."""
    return float(f"{(low + high) / 2:.5g}")


def cell_centres(index_1, index_2):
    return [dict(axis=CENTRE, cell=(i, j), key=((index_1[i] + index_1[i + 1]) / 2, (index_2[j] + index_2[j + 1]) / 2))
            for i in range(len(index_1) - 1) for j in range(len(index_2) - 1)]


def line_midpoints(index_1, index_2):
    """The midpoint of every interval of axis 1 on every grid line of axis 2, then those of axis 2.
    Each is the point that splitting its interval adds, so a split reuses the line's values."""
    rows = []
    for i in range(len(index_1) - 1):
        middle = midpoint(index_1[i], index_1[i + 1])
        rows += [dict(axis=1, interval=i, line=j, key=(middle, value)) for j, value in enumerate(index_2)]
    for j in range(len(index_2) - 1):
        middle = midpoint(index_2[j], index_2[j + 1])
        rows += [dict(axis=2, interval=j, line=i, key=(value, middle)) for i, value in enumerate(index_1)]
    return rows


def judged_points(index_1, index_2):
    """Every point a round judges: the cell centres, then the midpoints on the grid lines."""
    return cell_centres(index_1, index_2) + line_midpoints(index_1, index_2)


def judge_rows(index_1, index_2, values):
    """Every judged point with STA's bilinear interpolation of the grid and the simulated value."""
    grid = np.array([[values[(a, b)] for b in index_2] for a in index_1])
    rows = []
    for point in judged_points(index_1, index_2):
        interpolated = float(interpolate(index_1, index_2, grid, *point["key"]))
        simulated = values[point["key"]]
        rows.append(dict(point, interpolated=interpolated, simulated=simulated,
                         difference=interpolated - simulated))
    return rows


def centre_rows(rows):
    return [row for row in rows if row["axis"] == CENTRE]


def edge_list(rows, axis=None):
    return [row for row in rows if row["axis"] != CENTRE and (axis is None or row["axis"] == axis)]


def edge_rows(rows):
    """Edge midpoint rows keyed by (axis, interval, line)."""
    return {(row["axis"], row["interval"], row["line"]): row for row in edge_list(rows)}


def cell_edges(cell, edges):
    """The two midpoints of a cell's edges along each axis: axis 1's lie on the cell's two grid
    lines of axis 2, and the other way round."""
    i, j = cell
    return {1: [edges[(1, i, j)], edges[(1, i, j + 1)]], 2: [edges[(2, j, i)], edges[(2, j, i + 1)]]}


def interval_of(row, axis):
    """The interval of the given axis that holds a judged point."""
    return row["cell"][axis - 1] if row["axis"] == CENTRE else row["interval"]


def edge_offsets(cell, edges):
    """How far each axis's two edge midpoints of a cell lie from interpolation, on average."""
    return {axis: sum(abs(row["difference"]) for row in pair) / 2 for axis, pair in cell_edges(cell, edges).items()}


def wanted_axis(row, edges):
    """The axis a missing point asks to split, whatever room it has: an edge midpoint's own axis,
    or for a centre the axis whose edges lie further off, the first on a tie."""
    if row["axis"] != CENTRE:
        return row["axis"]
    offsets = edge_offsets(row["cell"], edges)
    return min((1, 2), key=lambda axis: (-offsets[axis], axis))


def split_axes(row, edges, bound, open_axes):
    """The axis whose interval a missing point splits this round. Near a bilinear cell the error
    is a*x(h-x) + b*y(k-y): a centre carries both terms, each edge midpoint one. So an edge that
    misses needs its own axis, and a full axis there can only be helped by a move. A centre with an
    edge that misses waits for that edge's split. A centre whose edges pass splits the axis whose
    edges lie further off, or the other one when that is full."""
    if row["axis"] != CENTRE:
        return (row["axis"],) if row["axis"] in open_axes else ()
    if any(abs(edge["difference"]) > bound for pair in cell_edges(row["cell"], edges).values() for edge in pair):
        return ()
    first = wanted_axis(row, edges)
    for axis in (first, 3 - first):
        if axis in open_axes:
            return (axis,)
    return ()


def merged_points(index_1, index_2, axis, point):
    """What judges a move: the centres of the cells that form when point leaves the given axis,
    and the midpoints of the merged interval on every grid line of the other axis."""
    index, other = (index_1, index_2) if axis == 1 else (index_2, index_1)
    position = index.index(point)
    low, high = index[position - 1], index[position + 1]
    across = [(a + b) / 2 for a, b in zip(other, other[1:])] + list(other)
    middles = [(low + high) / 2] * (len(other) - 1) + [midpoint(low, high)] * len(other)
    return [(middle, value) if axis == 1 else (value, middle) for middle, value in zip(middles, across)]


def worst_row(rows):
    """The judged point furthest from interpolation, its sign kept; the first one on a tie."""
    if not rows:
        raise RefineError("no judged points")
    return max(rows, key=lambda row: abs(row["difference"]))


def split_points(index, intervals, misses, max_points=MAX_POINTS):
    """Midpoints of the intervals that hold a missing point, the worst intervals first while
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

def search_entries(kit, cell, entries, build="build", jobs_count=None, label="searches", tag="added"):
    """Values in ps of (case name, key, prediction ps) entries of one flop's D tables."""
    from ocflop import char

    decks = char.entry_decks(kit, cell, char.constraint_grids(kit, cell, frozen=False), entries, tag=tag)
    results = jobs.run_decks([deck for _, deck, _ in decks], build, jobs_count, label=label)
    values = [None] * len(entries)
    for (positions, _, plan), result in zip(decks, results):
        found, reasons, _ = searches.parse_search(result, plan)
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
    found, reasons, _ = searches.parse_search(result, plan)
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

    steps = itertools.count(1)

    def simulate(entries):
        # the decks of every step are named for it, so no step's run logs are written over
        return search_entries(kit, cell, entries, build, jobs_count, label=f"{cell} round",
                              tag=f"step{next(steps)}")

    def progress(number, tables):
        sizes = ", ".join(f"{table.case_name} {len(table.index_1)}x{len(table.index_2)}"
                          f"{'' if table.done else ' growing'}" for table in tables)
        print(f"{cell} step {number}: {sizes}", flush=True)

    return grids, refine(tables, simulate, bound, max_points, progress)


# report

def report_lines(cell, tables, grids, made_by, bound=BOUND_PS, max_points=MAX_POINTS):
    lines = [f"# Constraint grids of {cell}", "", f"Made by {made_by}.", "",
             f"Each round bisects every cell centre of a table and the midpoint of every interval on "
             f"every grid line, and compares each with what STA reads there, bilinear interpolation of "
             f"the grid. A point \"midpoint of X\" halves an interval of the slew X on a grid line of the "
             f"other slew. Where a midpoint lies more than {bound:g} ps off, its interval gains that "
             f"midpoint. Where a centre lies more than {bound:g} ps off while its four edge midpoints "
             f"pass, the axis whose two edge midpoints lie further off on average gains the midpoint of "
             f"the cell's interval, or the other axis when that one holds {max_points} points, the most "
             f"an axis may hold. The next round judges the new grid. When no axis can take a wanted "
             f"point, an added point whose two intervals merge within {bound:g} ps at the merged "
             f"centres and midpoints makes room for it, at most {MAX_MOVES} times a table. The kit's own "
             f"points come from the same deck as in `ocflop char`, every other entry from a search "
             f"bracketed by interpolation. Times are in ps and slews in ns. The difference is the "
             f"interpolated value less the simulated one.",
             ""]
    for table, grid in zip(tables, grids):
        name_1, name_2 = table.variables
        lines += [f"## {table.case_name}: {grid.timing_type} {grid.quantity}", ""]
        for number, this in enumerate(table.rounds, 1):
            misses = [row for row in this.rows if abs(row["difference"]) > bound]
            centres, edges = centre_rows(this.rows), edge_list(this.rows)
            missed_centres = sum(abs(row["difference"]) > bound for row in centres)
            lines += [f"### Round {number}, {len(this.index_1)} x {len(this.index_2)}", "",
                      f"{name_1}: {_values(this.index_1)}", "",
                      f"{name_2}: {_values(this.index_2)}", "",
                      *_worst_lines(table, this.rows), "",
                      f"{missed_centres} of {len(centres)} centres and {len(misses) - missed_centres} of "
                      f"{len(edges)} midpoints on grid lines lie more than {bound:g} ps from interpolation."]
            if misses:
                lines += ["", *_table(table, misses)]
            if this.added_1 or this.added_2:
                lines += ["", f"Added: {name_1} {_values(this.added_1) or 'none'}; "
                              f"{name_2} {_values(this.added_2) or 'none'}."]
            if this.moved:
                axis, point, split, worst = this.moved
                lines += ["", f"No axis can take the wanted point. Moved: {table.variables[axis - 1]} "
                              f"{format_index(point)} to {format_index(split)}, where its two intervals merge "
                              f"within {worst:.1f} ps."]
            lines.append("")
        if table.left_out:
            lines += [f"Left out of the Liberty: {table.left_out}.", ""]
            continue
        last = table.rounds[-1]
        lines += [f"### Final grid, {len(last.index_1)} x {len(last.index_2)}", "",
                  *_table(table, last.rows), "", *_worst_lines(table, last.rows), ""]
    return lines


def point_name(table, row):
    """How the report names a judged point: a centre, or the midpoint of an interval of a slew."""
    return "centre" if row["axis"] == CENTRE else f"midpoint of {table.variables[row['axis'] - 1]}"


def _worst_lines(table, rows):
    """The worst centre and the worst midpoint of each axis, one line each."""
    worst = [("Worst cell centre", centre_rows(rows))]
    worst += [(f"Worst midpoint of {name}", edge_list(rows, axis)) for axis, name in enumerate(table.variables, 1)]
    lines = []
    for label, chosen in worst:
        row = worst_row(chosen)
        lines.append(f"{label} {row['difference']:+.1f} ps at {_at(table, row)}.")
    return lines


def _values(values):
    return ", ".join(format_index(value) for value in values)


def _at(table, row):
    return ", ".join(f"{name} {format_value(value)}" for name, value in zip(table.variables, row["key"]))


def _table(table, rows):
    name_1, name_2 = table.variables
    lines = [f"| point | {name_1} | {name_2} | interpolated | simulated | difference |",
             "|---|---|---|---|---|---|"]
    lines += [f"| {point_name(table, row)} | {format_value(row['key'][0])} | {format_value(row['key'][1])} | "
              f"{row['interpolated']:.1f} | {row['simulated']:.1f} | {row['difference']:+.1f} |" for row in rows]
    return lines
