"""Judging rounds on the frozen constraint grids, their entries taken from a build's data."""

import itertools

import numpy as np

from ocflop import char, refine, tables
from ocflop.liberty.interp import interpolate
from ocflop.offgrid import read_report

# two keys printed to seven digits in the report are one point
KEY_MATCH = 1e-6


class JudgeError(ValueError):
    pass


def grid_values(frame, cell, grid):
    """The built entries of one frozen grid in ps, by key; every entry must be there."""
    rows = frame[(frame["cell"] == cell) & (frame["timing_type"] == grid.timing_type)
                 & (frame["quantity"] == grid.quantity)]
    values = {(row.index_1, row.index_2): row.value * 1000.0 for row in rows.itertuples()}
    lacking = [key for key in grid.keys() if key not in values]
    if lacking or len(values) != len(grid.keys()):
        raise JudgeError(f"{cell} {grid.title}: the data holds {len(values)} entries where the frozen grid "
                         f"has {len(grid.keys())}" + (f", none at {lacking[0]}" if lacking else ""))
    return values


def earlier(section):
    """Simulated values of the judged points of an earlier report's section, by key."""
    return {} if section is None else {point.key: point.simulated for point in section.points}


class Predictor:
    """A judged point's earlier simulated value where the earlier report holds it, otherwise
    bilinear interpolation of the grid."""

    def __init__(self, index_1, index_2, values, before):
        self.index_1, self.index_2 = list(index_1), list(index_2)
        self.grid = np.array([[values[(a, b)] for b in index_2] for a in index_1])
        self.before = before

    def __call__(self, key):
        for known, value in self.before.items():
            if all(abs(a - b) <= KEY_MATCH * max(1.0, abs(b)) for a, b in zip(key, known)):
                return value
        return float(interpolate(self.index_1, self.index_2, self.grid, *key))


def judge_flop(kit, cell, frame, previous=None, build="build", jobs_count=None):
    """Judge every frozen D table of a flop on its built entries; returns the grids, the tables and
    the cost of each round. previous is an earlier report whose simulated values bracket the
    searches."""
    frame = tables.validate(frame, require_hash=True)
    before = read_report(previous) if previous else {}
    grids = char.constraint_grids(kit, cell)
    refinements = []
    for grid in grids:
        values = grid_values(frame, cell, grid)
        index_1, index_2 = list(grid.shape.index_1), list(grid.shape.index_2)
        table = refine.TableRefinement(
            grid.case_name, grid.title, grid.variables, index_1, index_2,
            fixed=(list(grid.kit_shape.index_1), list(grid.kit_shape.index_2)),
            predict=Predictor(index_1, index_2, values, earlier(before.get((cell, grid.case_name)))))
        table.values = dict(values)
        refinements.append(table)

    costs, round_costs = [], []
    number = itertools.count(1)

    def simulate(entries):
        this = next(number)
        found = refine.search_entries(kit, cell, entries, build, jobs_count, label=f"{cell} judging {this}",
                                      tag=f"judge{this}", bracket="scanned", costs=round_costs)
        costs.append((f"round {this}", *round_costs[-1]))
        return found

    def progress(this, done):
        sizes = ", ".join(f"{table.case_name} {len(table.index_1)}x{len(table.index_2)}"
                          f"{'' if table.done else ' open'}" for table in done)
        print(f"{cell} judging round {this}: {sizes}", flush=True)

    return grids, refine.refine(refinements, simulate, progress=progress), costs


def intro(bound=refine.BOUND_PS):
    return (f"The grids are the kit file's frozen structure, as placed by `ocflop midpoints`, and their "
            f"entries are those of the build's data. Each round bisects every cell centre and the "
            f"midpoint of every interval on every grid line, bracketed by the earlier report's value "
            f"there, and compares each with what STA reads there, bilinear interpolation of the grid. A "
            f"point \"midpoint of X\" halves an interval of the slew X on a grid line of the other slew. "
            f"A grid with a point more than {bound:g} ps off gains the midpoint of the interval that "
            f"misses, and the next round judges the new grid. Times are in ps and slews in ns. The "
            f"difference is the interpolated value less the simulated one.")
