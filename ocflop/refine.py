"""Constraint grids placed from line scans at the nominal corner and judged by bisection at every
cell centre and every midpoint on a grid line."""

import itertools
from dataclasses import dataclass, field

import numpy as np

from ocflop import jobs, placement, spice
from ocflop.structure import FrozenTable
from ocflop.liberty.interp import interpolate
from ocflop.liberty.write import format_index, format_value
from ocflop.measure import searches

# a judged point may lie this far from bilinear interpolation of the grid
BOUND_PS = 2.0
MAX_POINTS = placement.MAX_POINTS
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
    moves: list = field(default_factory=list)


@dataclass
class TableRefinement:
    """One constraint table while its grid is judged and mended. values holds every simulated
    point in ps, keyed by index values: grid entries, cell centres and midpoints on grid lines.
    scans, when given, place the moved and added points and predict every search."""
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
    scans: list = field(default_factory=list)
    placed: object = None
    predict: object = None
    moved: tuple = None

    def __post_init__(self):
        # the kit's own points never move
        if self.fixed is None:
            self.fixed = (list(self.index_1), list(self.index_2))
        if self.moved is None:
            self.moved = ([], [])
        self._kit = (list(self.fixed[0]), list(self.fixed[1]))

    def keys(self):
        return [(a, b) for a in self.index_1 for b in self.index_2]

    def wanted(self):
        """Points this round still needs, each with a prediction: new grid entries, every cell
        centre and every midpoint on a grid line."""
        needed = self.keys() + [row["key"] for row in judged_points(self.index_1, self.index_2)]
        needed = list(dict.fromkeys(key for key in needed if key not in self.values))
        if self.predict is None:
            index_1, index_2 = self._kit
            grid = np.array([[self.values[(a, b)] for b in index_2] for a in index_1])
            return [(self.case_name, key, float(interpolate(index_1, index_2, grid, *key))) for key in needed]
        return [(self.case_name, key, self.predict(key)) for key in needed]

    def take(self, found, bound=BOUND_PS, max_points=MAX_POINTS):
        """Store a round's results, judge the grid and mend it where a point misses."""
        self.values.update(found)
        rows = judge_rows(self.index_1, self.index_2, self.values)
        self.rounds.append(Round(list(self.index_1), list(self.index_2), rows))
        if any(abs(row["difference"]) > bound for row in rows):
            self._mend(bound, max_points)
        else:
            self.done = True

    def _mend(self, bound, max_points):
        """Worst miss first: a neighbouring point of its interval moves to a scanned slew inside
        it, or when none can, the interval gains the scanned slew where the scans lie furthest
        from interpolation (its midpoint when no scanned slew lies inside)."""
        this = self.rounds[-1]
        edges = edge_rows(this.rows)
        grid = {1: list(self.index_1), 2: list(self.index_2)}
        index = {1: list(self.index_1), 2: list(self.index_2)}
        touched = {1: set(), 2: set()}
        scans = placement.by_axis(self.scans) if self.scans else None
        misses = sorted((row for row in this.rows if abs(row["difference"]) > bound),
                        key=lambda row: -abs(row["difference"]))
        for row in misses:
            this.axes[row["key"]] = ()
            for axis in miss_axes(row, edges, bound):
                interval = interval_of(row, axis)
                if interval in touched[axis]:
                    this.axes[row["key"]] = (axis,)
                    break
                if scans and self._move(this, axis, interval, grid[axis], index[axis], touched[axis], scans[axis], bound):
                    this.axes[row["key"]] = (axis,)
                    break
                if len(index[axis]) < max_points:
                    low, high = grid[axis][interval], grid[axis][interval + 1]
                    slew = placement.largest_error_slew(scans[axis], low, high) if scans else None
                    slew = midpoint(low, high) if slew is None else slew
                    index[axis].append(slew)
                    (this.added_1 if axis == 1 else this.added_2).append(slew)
                    touched[axis].add(interval)
                    this.axes[row["key"]] = (axis,)
                    break
        this.added_1.sort()
        this.added_2.sort()
        if not this.added_1 and not this.added_2 and not this.moves:
            self.left_out = (f"{self.summary(this)}, no point could move and the most an axis may hold "
                             f"is {max_points}")
            self.done = True
            return
        self.index_1, self.index_2 = sorted(index[1]), sorted(index[2])

    def _move(self, this, axis, interval, grid, index, touched, scans, bound):
        """Move a neighbouring point of a missing interval if the scans allow it. A point moves at
        most once, and the kit's points never do."""
        frozen = list(self.fixed[axis - 1]) + self.moved[axis - 1]
        move = placement.move_target(scans, grid, interval, frozen, placement.BOUND_PS)
        if move is None:
            return False
        point, slew, error = move
        position = grid.index(point)
        if {position - 1, position} & touched:
            return False
        touched |= {position - 1, position}
        index[index.index(point)] = slew
        self.moved[axis - 1].append(slew)
        this.moves.append((axis, point, slew, error))
        return True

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
    """The midpoint of every interval of axis 1 on every grid line of axis 2, then those of axis 2."""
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
    """The axis a missing point asks to mend first: an edge midpoint's own axis, or for a centre
    the axis whose edges lie further off, the first on a tie."""
    if row["axis"] != CENTRE:
        return row["axis"]
    offsets = edge_offsets(row["cell"], edges)
    return min((1, 2), key=lambda axis: (-offsets[axis], axis))


def miss_axes(row, edges, bound):
    """The axes whose interval a missing point may mend, in the order tried. Near a bilinear cell
    the error is a*x(h-x) + b*y(k-y): a centre carries both terms, each edge midpoint one. So an
    edge that misses needs its own axis. A centre with an edge that misses waits for that edge. A
    centre whose edges pass tries the axis whose edges lie further off, then the other."""
    if row["axis"] != CENTRE:
        return (row["axis"],)
    if any(abs(edge["difference"]) > bound for pair in cell_edges(row["cell"], edges).values() for edge in pair):
        return ()
    first = wanted_axis(row, edges)
    return (first, 3 - first)


def worst_row(rows):
    """The judged point furthest from interpolation, its sign kept; the first one on a tie."""
    if not rows:
        raise RefineError("no judged points")
    return max(rows, key=lambda row: abs(row["difference"]))


def refine(tables, simulate, bound=BOUND_PS, max_points=MAX_POINTS, progress=None):
    """Judge and mend every table's grid round by round. simulate takes (case name, key,
    prediction ps) entries and returns their values in ps; each round of every table goes in one
    call."""
    number = 0
    while not all(table.done for table in tables):
        number += 1
        active = [table for table in tables if not table.done]
        batches = [table.wanted() for table in active]
        entries = [entry for batch in batches for entry in batch]
        values = simulate(entries)
        if len(values) != len(entries):
            raise RefineError(f"round {number}: {len(entries)} entries simulated, {len(values)} values came back")
        start = 0
        for table, batch in zip(active, batches):
            found = {key: value for (_, key, _), value in zip(batch, values[start:start + len(batch)])}
            start += len(batch)
            table.take(found, bound, max_points)
        if progress:
            progress(number, tables)
    return tables


# ngspice

def search_entries(kit, cell, entries, build="build", jobs_count=None, label="searches", tag="added",
                   bracket="given", costs=None, size=None):
    """Values in ps of (case name, key, prediction ps) entries of one flop's D tables, in decks of at
    most size entries. With costs, the searches and transients they took are appended to it."""
    from ocflop import char

    decks = char.entry_decks(kit, cell, char.constraint_grids(kit, cell, frozen=False), entries,
                             size=size or char.ENTRIES_A_DECK, tag=tag, bracket=bracket)
    results = jobs.run_decks([deck for _, deck, _ in decks], build, jobs_count, label=label)
    values = [None] * len(entries)
    for (positions, _, plan), result in zip(decks, results):
        found, reasons, _ = searches.parse_search(result, plan)
        for position, value, reason in zip(positions, found, reasons):
            if value is None:
                case_name, key, _ = entries[position]
                raise spice.SpiceError(f"{cell} {case_name} at {key}: {reason}")
            values[position] = value
    if costs is not None:
        costs.append((len(entries), searches.transients(results)))
    return values


# the D edge of each pair of tables that share a scan deck, setup first
SCAN_PAIRS = (("DR", ("DR-QR", "DR-QF")), ("DF", ("DF-QF", "DF-QR")))


def scan_tables(kit, cell, grids, kit_values, build="build", jobs_count=None):
    """Scan every D table along three lines of each axis at 0.1 ps. Each deck holds one line of
    the setup and the hold table of one D edge. Returns the scans of each table by case name, and
    the searches and transients they took."""
    from ocflop import char

    corner, load = char.nominal(kit), char.first_load(kit, cell)
    by_case = {grid.case_name: grid for grid in grids}
    lines = {name: placement.scan_lines(grid.kit_shape.index_1, grid.kit_shape.index_2)
             for name, grid in by_case.items()}
    kit_grids = {}
    for name, grid in by_case.items():
        index_1, index_2 = grid.kit_shape.index_1, grid.kit_shape.index_2
        kit_grids[name] = (index_1, index_2, np.array([[kit_values[name][(a, b)] for b in index_2] for a in index_1]))
    built = []
    for edge, pair in SCAN_PAIRS:
        present = [name for name in pair if name in by_case]
        for number in range(max((len(lines[name]) for name in present), default=0)):
            tables, keys = [], []
            for name in present:
                if number >= len(lines[name]):
                    continue
                grid = by_case[name]
                # a point where two lines cross is scanned once, on the first
                mine = [key for key in lines[name][number].keys()
                        if not any(key in line.keys() for line in lines[name][:number])]
                tables.append(searches.SearchTable(name, [
                    grid.point(key, float(interpolate(*kit_grids[name], *key))) for key in mine]))
                keys += [(name, key) for key in mine]
            deck, plan = searches.search_deck(kit, cell, corner, tables, load, given=True, bracket="scan",
                                              resolution_ps=placement.SCAN_RESOLUTION_PS,
                                              name=f"scan_{cell}_{edge}_{number}")
            built.append((deck, plan, keys))
    results = jobs.run_decks([deck for deck, _, _ in built], build, jobs_count, label=f"{cell} scans")
    found = {}
    for (_, plan, keys), result in zip(built, results):
        values, reasons, _ = searches.parse_search(result, plan)
        for (name, key), value, reason in zip(keys, values, reasons):
            if value is None:
                raise spice.SpiceError(f"{cell} {name} scan at {key}: {reason}")
            found[(name, key)] = value
    scans = {}
    for name, grid in by_case.items():
        scans[name] = [placement.checked(placement.Scan(line.axis, line.at, line.slews,
                                                        [found[(name, key)] for key in line.keys()]),
                                         grid.kit_shape.index_1 if line.axis == 1 else grid.kit_shape.index_2)
                       for line in lines[name]]
    return scans, (len(found), searches.transients(results))


def refine_flop(kit, cell, build="build", jobs_count=None, bound=BOUND_PS, max_points=MAX_POINTS):
    """Place and judge the four D tables of one flop from the kit's grids. The kit's points come
    from the same decks as in char, so a shared build folder runs them once. Returns the grids, the
    tables and the cost of each stage as (stage, searches, transients)."""
    from ocflop import char

    grids = char.constraint_grids(kit, cell, frozen=False)
    bench = char.run_bench(kit, cell, build, jobs_count, searches=False, fine=False)
    searched = char.search_kit_points(kit, cell, grids, bench["estimates"], build, jobs_count)
    if searched.bad:
        raise spice.SpiceError(f"{cell}: " + "; ".join(f"{name} {reason}"
                                                       for name, reason in searched.bad.items()))
    kit_values = {name: {key: value for key, (value, *_) in found.items()}
                  for name, found in searched.found.items()}
    costs = [("kit points", sum(len(grid.kit_keys()) for grid in grids), searched.transients)]

    scans, scan_cost = scan_tables(kit, cell, grids, kit_values, build, jobs_count)
    costs.append(("scans", *scan_cost))

    tables = []
    for grid in grids:
        index_1, index_2 = list(grid.kit_shape.index_1), list(grid.kit_shape.index_2)
        placed = placement.place_within(scans[grid.case_name], index_1, index_2, placement.BOUND_PS, max_points)
        table = TableRefinement(grid.case_name, grid.title, grid.variables, list(placed.index_1),
                                list(placed.index_2), fixed=(index_1, index_2), scans=scans[grid.case_name],
                                placed=placed,
                                predict=placement.Predictor(index_1, index_2, kit_values[grid.case_name],
                                                            scans[grid.case_name]))
        table.values = dict(kit_values[grid.case_name])
        tables.append(table)

    simulate, progress = round_runner(kit, cell, costs, build, jobs_count)
    return grids, refine(tables, simulate, bound, max_points, progress), costs


def round_runner(kit, cell, costs, build="build", jobs_count=None, tag="round", label="round"):
    """simulate and progress for refine(): each round's searches bracketed ±2 ps, their cost
    appended to costs as (round N, searches, transients)."""
    rounds = itertools.count(1)
    round_costs = []

    def simulate(entries):
        # the decks of every round are named for it, so no round's run logs are written over
        number = next(rounds)
        values = search_entries(kit, cell, entries, build, jobs_count, label=f"{cell} {label} {number}",
                                tag=f"{tag}{number}", bracket="scanned", costs=round_costs)
        costs.append((f"round {number}", *round_costs[-1]))
        return values

    def progress(number, tables):
        sizes = ", ".join(f"{table.case_name} {len(table.index_1)}x{len(table.index_2)}"
                          f"{'' if table.done else ' open'}" for table in tables)
        print(f"{cell} {label} {number}: {sizes}", flush=True)

    return simulate, progress


# report

def report_lines(cell, tables, grids, made_by, bound=BOUND_PS, max_points=MAX_POINTS, costs=None, intro=None):
    lines = [f"# Constraint grids of {cell}", "", f"Made by {made_by}.", "",
             intro or f"Each table is first scanned at {placement.SCAN_RESOLUTION_PS:g} ps along three lines of each "
             f"slew, at the other slew's first, middle and last kit point. Its grid is placed from the "
             f"scans with the kit's points kept: the smallest grid, by entries, whose every cell lies "
             f"within {placement.BOUND_PS:g} ps of the scans, where a cell's error is the error of its "
             f"interval of one slew plus that of the other when the two have the same sign. Each round "
             f"then bisects every cell centre and the midpoint of every interval on every grid line, and "
             f"compares each with what STA reads there, bilinear interpolation of the grid. A point "
             f"\"midpoint of X\" halves an interval of the slew X on a grid line of the other slew. A "
             f"midpoint more than {bound:g} ps off mends its own interval, and a centre more than "
             f"{bound:g} ps off whose four edge midpoints pass mends the interval of the slew whose edge "
             f"midpoints lie further off, or of the other slew when that one cannot. An interval is "
             f"mended by moving one of its two points to a scanned slew inside it, when the two "
             f"intervals that point then bounds stay within {placement.BOUND_PS:g} ps of the scans and "
             f"the point is neither a kit point nor moved before. Otherwise it gains the scanned slew "
             f"where the scans lie furthest from interpolation, while its axis holds fewer than "
             f"{max_points} points. The next round judges the new grid. The kit's own points come from "
             f"the same decks as in `ocflop char`, every other entry from a search bracketed by the "
             f"scans. Times are in ps and slews in ns. The difference is the interpolated value less "
             f"the simulated one.",
             ""]
    if costs:
        lines += ["### Cost", "", "| stage | searches | transients |", "|---|---|---|"]
        lines += [f"| {stage} | {count} | {steps} |" for stage, count, steps in costs]
        lines += [f"| all | {sum(item[1] for item in costs)} | {sum(item[2] for item in costs)} |", ""]
    for table, grid in zip(tables, grids):
        name_1, name_2 = table.variables
        lines += [f"## {table.case_name}: {grid.timing_type} {grid.quantity}", ""]
        if table.scans:
            lines += _scan_lines(table) + (_placement_lines(table) if table.placed else [])
        for number, this in enumerate(table.rounds, 1):
            misses = [row for row in this.rows if abs(row["difference"]) > bound]
            centres, edges = centre_rows(this.rows), edge_list(this.rows)
            missed_centres = sum(abs(row["difference"]) > bound for row in centres)
            lines += [f"### Round {number}, {len(this.index_1)} x {len(this.index_2)}", "",
                      f"{name_1}: {_values(this.index_1)}", "",
                      f"{name_2}: {_values(this.index_2)}", "",
                      *worst_lines(table, this.rows), "",
                      f"{missed_centres} of {len(centres)} centres and {len(misses) - missed_centres} of "
                      f"{len(edges)} midpoints on grid lines lie more than {bound:g} ps from interpolation."]
            if misses:
                lines += ["", *point_table_lines(table, misses)]
            for axis, point, slew, error in this.moves:
                lines += ["", f"Moved: {table.variables[axis - 1]} {format_index(point)} to {format_index(slew)}, "
                              f"where its two intervals lie within {error:.1f} ps of the scans."]
            if this.added_1 or this.added_2:
                lines += ["", f"Added: {name_1} {_values(this.added_1) or 'none'}; "
                              f"{name_2} {_values(this.added_2) or 'none'}."]
            lines.append("")
        if table.left_out:
            lines += [f"Left out of the Liberty: {table.left_out}.", ""]
            continue
        last = table.rounds[-1]
        lines += [f"### Final grid, {len(last.index_1)} x {len(last.index_2)}", "",
                  *point_table_lines(table, last.rows), "", *worst_lines(table, last.rows), ""]
    return lines


def _scan_lines(table):
    """The scans of a table, one block of lines along each slew."""
    lines = ["### Scans", ""]
    for axis, name in enumerate(table.variables, 1):
        other = table.variables[2 - axis]
        mine = [scan for scan in table.scans if scan.axis == axis]
        lines += [f"Along {name}, at {other} " + ", ".join(format_index(scan.at) for scan in mine) + ":", "",
                  f"| {name} | " + " | ".join(format_index(scan.at) for scan in mine) + " |",
                  "|---|" + "---|" * len(mine)]
        lines += [f"| {format_index(slew)} | " + " | ".join(f"{scan.values[k]:.1f}" for scan in mine) + " |"
                  for k, slew in enumerate(mine[0].slews)]
        lines.append("")
    return lines


def _placement_lines(table):
    placed = table.placed
    first, second = placed.axes
    lines = ["### Placement", ""]
    if placed.bound > placement.BOUND_PS + 1e-9:
        lines += [f"No grid of at most {MAX_POINTS} points a slew lies within {placement.BOUND_PS:g} ps of the "
                  f"scans, so the smallest one within {placed.bound:g} ps is placed.", ""]
    lines += [f"Placed {len(placed.index_1)} x {len(placed.index_2)} within {placed.bound:g} ps.", "",
              "| slew | points | above the scans | below the scans |", "|---|---|---|---|"]
    for name, axis in zip(table.variables, (first, second)):
        lines.append(f"| {name} | {_values(axis.points)} | {axis.above:.2f} | {axis.below:.2f} |")
    lines += ["", f"On the scans a cell lies at worst {placed.combined:.2f} ps off.", ""]
    grouped = placement.by_axis(table.scans)
    alone = [placement.place_alone(grouped[axis], table.fixed[axis - 1], placement.BOUND_PS, MAX_POINTS)
             for axis in (1, 2)]
    if any(axis is None for axis in alone):
        lines += [f"Placed per slew alone, one slew would need more than {MAX_POINTS} points.", ""]
    else:
        worst = max(placement.cell_errors(table.scans, alone[0].points, alone[1].points).values())
        lines += [f"Placed per slew alone, each slew within {placement.BOUND_PS:g} ps of its own scans, the grid "
                  f"would be {len(alone[0].points)} x {len(alone[1].points)} with a cell {worst:.2f} ps off "
                  f"on the scans.", ""]
    return lines


def point_name(table, row):
    """How the report names a judged point: a centre, or the midpoint of an interval of a slew."""
    return "centre" if row["axis"] == CENTRE else f"midpoint of {table.variables[row['axis'] - 1]}"


def worst_lines(table, rows):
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


def point_table_lines(table, rows):
    name_1, name_2 = table.variables
    lines = [f"| point | {name_1} | {name_2} | interpolated | simulated | difference |",
             "|---|---|---|---|---|---|"]
    lines += [f"| {point_name(table, row)} | {format_value(row['key'][0])} | {format_value(row['key'][1])} | "
              f"{row['interpolated']:.1f} | {row['simulated']:.1f} | {row['difference']:+.1f} |" for row in rows]
    return lines
