"""Grid points of a constraint table placed where line scans of the table bend."""

import math
from dataclasses import dataclass

import numpy as np

from ocflop.liberty.interp import interpolate

SCAN_RESOLUTION_PS = 0.1
# the placement's bound leaves 0.5 ps of the judged 2 ps to the search lattice
BOUND_PS = 1.5
MAX_POINTS = 13
# scan slews: DENSE from the first slew to DENSE_BELOW_NS, SPARSE from there to the last
DENSE_BELOW_NS = 0.5
DENSE = 16
SPARSE = 9
# the bound is shared out between the axes in steps of this
BUDGET_STEP_PS = 0.05
# the placement gives up past the specification's 4 ps bound on constraints
MOST_PS = 4.0
# slews closer than this are the same slew
SAME_NS = 1e-9


class PlacementError(ValueError):
    pass


def rounded(value):
    """A scan slew to the kit's five significant digits."""
    return float(f"{value:.5g}")


def scan_slews(kit_index):
    """About 25 slews from the kit's first to its last, dense below 0.5 ns, with every kit point."""
    first, last = kit_index[0], kit_index[-1]
    if first < DENSE_BELOW_NS < last:
        made = list(np.linspace(first, DENSE_BELOW_NS, DENSE)) + list(np.linspace(DENSE_BELOW_NS, last, SPARSE))
    else:
        made = list(np.linspace(first, last, DENSE + SPARSE - 1))
    slews = list(kit_index)
    for value in (rounded(value) for value in made):
        if all(abs(value - known) > SAME_NS for known in slews):
            slews.append(value)
    return sorted(slews)


def line_positions(index):
    """Where the lines of the other axis are scanned: the kit's first, middle and last slew."""
    return list(dict.fromkeys([index[0], index[(len(index) - 1) // 2], index[-1]]))


@dataclass
class Line:
    axis: int        # the axis the line runs along, 1 or 2
    at: float        # the slew of the other axis
    slews: list

    def keys(self):
        """Index values of the line's points in the template's order."""
        return [(slew, self.at) if self.axis == 1 else (self.at, slew) for slew in self.slews]


def scan_lines(index_1, index_2):
    """Three lines along each axis of a table with the kit's index values."""
    lines = []
    for axis, along, other in ((1, index_1, index_2), (2, index_2, index_1)):
        slews = scan_slews(along)
        lines += [Line(axis, at, slews) for at in line_positions(other)]
    return lines


@dataclass
class Scan:
    axis: int
    at: float
    slews: list
    values: list     # ps

    def value(self, slew):
        """The scanned value, or linear interpolation between the two scanned slews around it."""
        return float(np.interp(slew, self.slews, self.values))


def checked(scan, kit_index):
    """A scan fit to place from: a finite value at every slew, slews increasing and holding the
    kit's points."""
    name = f"scan along axis {scan.axis} at {scan.at:g} ns"
    if len(scan.slews) != len(scan.values):
        raise PlacementError(f"{name}: {len(scan.slews)} slews and {len(scan.values)} values")
    if len(scan.slews) < 3:
        raise PlacementError(f"{name}: {len(scan.slews)} slews, a scan needs at least 3")
    for slew, value in zip(scan.slews, scan.values):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise PlacementError(f"{name}: no value at {slew:g} ns ({value!r})")
    if any(b - a <= SAME_NS for a, b in zip(scan.slews, scan.slews[1:])):
        raise PlacementError(f"{name}: slews do not increase")
    for point in kit_index:
        if not any(abs(point - slew) <= SAME_NS for slew in scan.slews):
            raise PlacementError(f"{name}: the kit point {point:g} ns was not scanned")
    if abs(scan.slews[0] - kit_index[0]) > SAME_NS or abs(scan.slews[-1] - kit_index[-1]) > SAME_NS:
        raise PlacementError(f"{name}: the scan does not end on the kit's first and last slews")
    return scan


def _deviations(scan, low, high):
    """(slew, interpolation less scan) at every scanned slew inside the interval."""
    start, end = scan.value(low), scan.value(high)
    for slew, value in zip(scan.slews, scan.values):
        if low + SAME_NS < slew < high - SAME_NS:
            yield slew, start + (slew - low) / (high - low) * (end - start) - value


def interval_error(scans, low, high):
    """How far linear interpolation between low and high lies above and below the scans inside
    the interval, at worst over the lines: (above, below), both zero or positive, in ps."""
    above = below = 0.0
    for scan in scans:
        for _, error in _deviations(scan, low, high):
            above, below = max(above, error), max(below, -error)
    return above, below


def largest_error_slew(scans, low, high):
    """The scanned slew inside an interval where interpolation lies furthest off on any line, the
    first on a tie, or None when no scanned slew lies inside."""
    worst = {}
    for scan in scans:
        for slew, error in _deviations(scan, low, high):
            worst[slew] = max(worst.get(slew, 0.0), abs(error))
    return max(worst, key=lambda slew: (worst[slew], -slew)) if worst else None


@dataclass
class Axis:
    points: list
    above: float     # worst interpolation error above the scans, ps
    below: float


def _errors(scans):
    slews = scans[0].slews
    for scan in scans:
        if scan.slews != slews:
            raise PlacementError("the scans of one axis must share their slews")
    count = len(slews)
    return slews, {(low, high): interval_error(scans, slews[low], slews[high])
                   for low in range(count) for high in range(low + 1, count)}


def place_axis(slews, errors, fixed, above, below, max_points=MAX_POINTS):
    """The fewest scanned slews, both ends and the fixed ones among them, whose every interval
    lies within above and below on the scans; the least worst error breaks a tie. None when more
    than max_points are needed."""
    is_fixed = [any(abs(slew - point) <= SAME_NS for point in fixed) for slew in slews]
    best = [None] * len(slews)
    best[0] = (1, 0.0, None)
    for high in range(1, len(slews)):
        for low in range(high - 1, -1, -1):
            error_above, error_below = errors[(low, high)]
            if best[low] is not None and error_above <= above + 1e-9 and error_below <= below + 1e-9:
                candidate = (best[low][0] + 1, max(best[low][1], error_above, error_below), low)
                if best[high] is None or candidate[:2] < best[high][:2]:
                    best[high] = candidate
            # no interval steps over a fixed point
            if is_fixed[low]:
                break
    if best[-1] is None or best[-1][0] > max_points:
        return None
    chosen = [len(slews) - 1]
    while best[chosen[-1]][2] is not None:
        chosen.append(best[chosen[-1]][2])
    chosen.reverse()
    intervals = [errors[(low, high)] for low, high in zip(chosen, chosen[1:])]
    return Axis([slews[i] for i in chosen], max(error[0] for error in intervals),
                max(error[1] for error in intervals))


@dataclass
class Placement:
    index_1: list
    index_2: list
    axes: tuple          # Axis of each axis
    bound: float         # the bound this grid meets on the scans

    @property
    def combined(self):
        """A cell's worst error on the scans: errors of one sign add over the two axes."""
        first, second = self.axes
        return max(first.above + second.above, first.below + second.below)


def by_axis(scans):
    grouped = {1: [scan for scan in scans if scan.axis == 1], 2: [scan for scan in scans if scan.axis == 2]}
    if not grouped[1] or not grouped[2]:
        raise PlacementError("a placement needs scans along both axes")
    return grouped


class Planner:
    """The two-dimensional placement of one table's scans, each axis placed once for every share
    of the bound it is tried at."""

    def __init__(self, scans, fixed_1, fixed_2, max_points=MAX_POINTS, step=BUDGET_STEP_PS):
        grouped = by_axis(scans)
        self.errors = {axis: _errors(grouped[axis]) for axis in (1, 2)}
        self.fixed = {1: fixed_1, 2: fixed_2}
        self.max_points, self.step = max_points, step
        self.cache = {}

    def axis(self, axis, above_steps, below_steps):
        key = (axis, above_steps, below_steps)
        if key not in self.cache:
            slews, table = self.errors[axis]
            self.cache[key] = place_axis(slews, table, self.fixed[axis], above_steps * self.step,
                                         below_steps * self.step, self.max_points)
        return self.cache[key]

    def place(self, bound):
        """The smallest grid, by entries and then by points, whose cells stay within bound on the
        scans, with errors of one sign added over the axes; None when no grid of at most
        max_points an axis does."""
        steps = round(bound / self.step)
        best = None
        for above in range(steps + 1):
            for below in range(steps + 1):
                first = self.axis(1, above, below)
                second = self.axis(2, steps - above, steps - below)
                if first is None or second is None:
                    continue
                placement = Placement(first.points, second.points, (first, second), round(steps * self.step, 6))
                rank = (len(first.points) * len(second.points), len(first.points) + len(second.points),
                        placement.combined, first.points, second.points)
                if best is None or rank < best[0]:
                    best = (rank, placement)
        return best[1] if best else None


def place(scans, fixed_1, fixed_2, bound=BOUND_PS, max_points=MAX_POINTS, step=BUDGET_STEP_PS):
    """The smallest grid within bound on the scans; the bound is shared out in steps of step."""
    return Planner(scans, fixed_1, fixed_2, max_points, step).place(bound)


def place_within(scans, fixed_1, fixed_2, bound=BOUND_PS, max_points=MAX_POINTS, step=BUDGET_STEP_PS,
                 most=MOST_PS):
    """The placement at bound, or when no grid of max_points an axis meets it, at the least bound
    in steps of step that one meets, up to most."""
    planner = Planner(scans, fixed_1, fixed_2, max_points, step)
    tries = bound
    while tries <= most + 1e-9:
        found = planner.place(tries)
        if found:
            return found
        tries = round(tries + step, 6)
    raise PlacementError(f"no grid of at most {max_points} points an axis meets {most:g} ps on the scans")


def place_alone(scans, fixed, bound=BOUND_PS, max_points=MAX_POINTS):
    """One axis placed by itself: each interval within bound on that axis's scans, whatever the
    other axis adds."""
    slews, table = _errors(scans)
    return place_axis(slews, table, fixed, bound, bound, max_points)


def cell_errors(scans, index_1, index_2):
    """Every cell's error on the scans, keyed by cell: errors of one sign of its two intervals
    added, the worse sign kept."""
    grouped = by_axis(scans)
    first = [interval_error(grouped[1], low, high) for low, high in zip(index_1, index_1[1:])]
    second = [interval_error(grouped[2], low, high) for low, high in zip(index_2, index_2[1:])]
    return {(i, j): max(a[0] + b[0], a[1] + b[1]) for i, a in enumerate(first) for j, b in enumerate(second)}


def move_target(scans, index, interval, frozen, bound=BOUND_PS):
    """Where a neighbouring point of a missing interval could move to narrow it: a scanned slew
    inside the interval, chosen so the two intervals the point then bounds lie least off on the
    scans. Points in frozen never move. Returns (point, slew, error ps) or None when no move stays
    within bound."""
    low, high = index[interval], index[interval + 1]
    best = None
    for end in (interval, interval + 1):
        point = index[end]
        if end in (0, len(index) - 1) or any(abs(point - other) <= SAME_NS for other in frozen):
            continue
        left = index[end - 1] if end == interval else low
        right = high if end == interval else index[end + 1]
        for slew in scans[0].slews:
            if not low + SAME_NS < slew < high - SAME_NS or abs(slew - point) <= SAME_NS:
                continue
            error = max(*interval_error(scans, left, slew), *interval_error(scans, slew, right))
            if best is None or error < best[2]:
                best = (point, slew, error)
    return best if best and best[2] <= bound else None


class Predictor:
    """Bracket centres for searches off the kit's points: bilinear interpolation of the kit's
    points, corrected along each axis by what the scans of that axis found beyond it."""

    def __init__(self, index_1, index_2, values, scans):
        self.index_1, self.index_2 = list(index_1), list(index_2)
        self.grid = np.array([[values[(a, b)] for b in index_2] for a in index_1])
        self.scans = by_axis(scans)

    def kit(self, key):
        return float(interpolate(self.index_1, self.index_2, self.grid, *key))

    def _residual(self, axis, key):
        """The scans' residual over the kit interpolation along axis, linear between the lines."""
        along, across = (key[0], key[1]) if axis == 1 else (key[1], key[0])
        lines = sorted(self.scans[axis], key=lambda scan: scan.at)
        ats = [scan.at for scan in lines]
        residuals = []
        for scan in lines:
            at_key = (along, scan.at) if axis == 1 else (scan.at, along)
            residuals.append(scan.value(along) - self.kit(at_key))
        return float(np.interp(across, ats, residuals))

    def __call__(self, key):
        return self.kit(key) + self._residual(1, key) + self._residual(2, key)
