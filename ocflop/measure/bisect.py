"""Constraint bisection: the rules the deck's .control loop follows, and the re-check of its step log."""

import math
from dataclasses import dataclass, field

RESOLUTION_PS = 0.5
HALF_WIDTH_PS = 10.0
MAX_WIDEN = 6

# status codes written by the deck's RESULT line
STATUS = {
    1: "converged",
    2: "no straddle after the widening limit",
    3: "outcomes out of order (fail on the pass side)",
    4: "halving limit reached before the resolution",
}


class SearchError(Exception):
    pass


@dataclass
class Step:
    t: float
    ok: bool
    tcq: float = float("nan")
    qend: float = float("nan")


@dataclass
class Search:
    """A finished search: its steps in the order they ran and the deck's final bracket."""

    steps: list
    status: int
    pass_end: float
    fail_end: float
    widen: int
    halve: int
    pass_side: str = "high"
    extra: dict = field(default_factory=dict)


def sign_of(pass_side):
    if pass_side == "high":
        return 1.0
    if pass_side == "low":
        return -1.0
    raise SearchError(f"pass side must be 'high' or 'low', not {pass_side!r}")


def halving_limit(width, resolution=RESOLUTION_PS):
    if width <= resolution:
        return 0
    return math.ceil(math.log2(width / resolution)) + 1


def bisect(evaluate, prediction, pass_side="high", half_width=HALF_WIDTH_PS,
           resolution=RESOLUTION_PS, max_widen=MAX_WIDEN):
    """The deck's search in Python, on any evaluate(t) -> bool; used to test the rules."""
    sign = sign_of(pass_side)
    pass_end = prediction + sign * half_width
    fail_end = prediction - sign * half_width
    width = 2 * half_width
    steps = []
    pass_ok = fail_ok = None
    widen = halve = 0
    limit = 0
    phase = 0
    while True:
        t = pass_end if phase == 0 else fail_end if phase == 1 else (pass_end + fail_end) / 2
        ok = bool(evaluate(t))
        steps.append(Step(t, ok))
        if phase == 2:
            if ok:
                pass_end = t
            else:
                fail_end = t
            halve += 1
        else:
            if phase == 0:
                pass_ok = ok
            else:
                fail_ok = ok
            if fail_ok is None:
                phase = 1
            elif pass_ok and not fail_ok:
                phase = 2
                limit = halving_limit(abs(pass_end - fail_end), resolution)
            elif pass_ok and fail_ok:
                width *= 2
                pass_end, fail_end = fail_end, fail_end - sign * width
                widen += 1
                phase = 1
            elif fail_ok:
                return Search(steps, 3, pass_end, fail_end, widen, halve, pass_side)
            else:
                width *= 2
                fail_end, pass_end = pass_end, pass_end + sign * width
                widen += 1
                phase = 0
        if widen > max_widen:
            return Search(steps, 2, pass_end, fail_end, widen, halve, pass_side)
        if phase == 2 and abs(pass_end - fail_end) <= resolution:
            return Search(steps, 1, pass_end, fail_end, widen, halve, pass_side)
        if phase == 2 and halve >= limit:
            return Search(steps, 4, pass_end, fail_end, widen, halve, pass_side)


def check(search, resolution=RESOLUTION_PS, max_widen=MAX_WIDEN, tolerance=1e-6):
    """Re-check a finished search from its step log; return the passing end or raise."""
    if search.status != 1:
        raise SearchError(STATUS.get(search.status, f"unknown status {search.status}"))
    if not search.steps:
        raise SearchError("empty step log")
    sign = sign_of(search.pass_side)

    passes = [sign * step.t for step in search.steps if step.ok]
    fails = [sign * step.t for step in search.steps if not step.ok]
    if not passes or not fails:
        raise SearchError("the step log has no pass or no fail, so nothing straddles")
    if min(passes) <= max(fails):
        raise SearchError("step log out of order: a fail lies on the pass side of a pass")

    def simulated(t, ok):
        return any(abs(step.t - t) <= tolerance and step.ok == ok for step in search.steps)

    if not simulated(search.pass_end, True) or not simulated(search.fail_end, False):
        raise SearchError("the final bracket ends were not both simulated")
    if abs(search.pass_end - search.fail_end) > resolution + tolerance:
        raise SearchError(f"final bracket {abs(search.pass_end - search.fail_end):.3f} ps "
                          f"is wider than {resolution} ps")
    if sign * (search.pass_end - search.fail_end) <= 0:
        raise SearchError("final bracket does not straddle")
    if search.widen > max_widen:
        raise SearchError(f"{search.widen} widenings, more than {max_widen}")

    # the halvings are the steps after the bracket first straddled
    bracket = _straddle_width(search.steps, sign)
    if search.halve > halving_limit(bracket, resolution):
        raise SearchError(f"{search.halve} halvings, more than the limit for a "
                          f"{bracket:.2f} ps bracket")
    return search.pass_end


def _straddle_width(steps, sign):
    passes, fails = [], []
    for step in steps:
        (passes if step.ok else fails).append(sign * step.t)
        if passes and fails and min(passes) > max(fails):
            return min(passes) - max(fails)
    raise SearchError("the step log never straddles")
