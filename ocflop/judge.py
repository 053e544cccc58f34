"""Judging rounds on the frozen constraint grids, their entries taken from a build's data."""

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


def judge_flop(kit, cell, frame, previous=None, build="build", jobs_count=None, scan=()):
    """Judge every frozen D table of a flop on its built entries; returns the grids, the tables and
    the cost of each stage. previous is an earlier report whose simulated values bracket the
    searches. The tables named in scan are scanned first, so that a miss can move a point to a
    scanned slew as the refinement does; the others can only gain midpoints."""
    frame = tables.validate(frame, require_hash=True)
    before = read_report(previous) if previous else {}
    grids = char.constraint_grids(kit, cell)
    unknown = sorted(set(scan) - {grid.case_name for grid in grids})
    if unknown:
        raise JudgeError(f"{cell} has no frozen D table {unknown} to scan")
    built = {grid.case_name: grid_values(frame, cell, grid) for grid in grids}

    costs = []
    scans = {}
    if scan:
        scanned = [grid for grid in char.constraint_grids(kit, cell, frozen=False) if grid.case_name in scan]
        kit_values = {grid.case_name: {key: built[grid.case_name][key] for key in grid.kit_keys()}
                      for grid in scanned}
        scans, cost = refine.scan_tables(kit, cell, scanned, kit_values, build, jobs_count)
        costs.append(("scans", *cost))

    refinements = []
    for grid in grids:
        values = built[grid.case_name]
        index_1, index_2 = list(grid.shape.index_1), list(grid.shape.index_2)
        table = refine.TableRefinement(
            grid.case_name, grid.title, grid.variables, index_1, index_2,
            fixed=(list(grid.kit_shape.index_1), list(grid.kit_shape.index_2)),
            scans=scans.get(grid.case_name, []),
            predict=Predictor(index_1, index_2, values, earlier(before.get((cell, grid.case_name)))))
        table.values = dict(values)
        refinements.append(table)

    simulate, progress = refine.round_runner(kit, cell, costs, build, jobs_count, tag="judge", label="judging")
    return grids, refine.refine(refinements, simulate, progress=progress), costs


def intro(bound=refine.BOUND_PS):
    return (f"The grids are the kit file's frozen structure, as placed by `ocflop midpoints`, and their "
            f"entries are those of the build's data. Each round bisects every cell centre and the "
            f"midpoint of every interval on every grid line, bracketed by the earlier report's value "
            f"there, and compares each with what STA reads there, bilinear interpolation of the grid. A "
            f"point \"midpoint of X\" halves an interval of the slew X on a grid line of the other slew. "
            f"A grid with a point more than {bound:g} ps off is mended by the refinement's rule: where the "
            f"table was scanned, a neighbouring point of the interval that misses moves to a scanned "
            f"slew inside it when the scans allow, and otherwise the interval gains a point (its "
            f"midpoint, without scans) while its axis holds fewer than {refine.MAX_POINTS} points. The "
            f"next round judges the new grid. Times are in ps and slews in ns. The difference is the "
            f"interpolated value less the simulated one.")
