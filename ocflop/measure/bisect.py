"""Constraint bisection: the rules the deck's .control loop follows, and the re-check of its step log."""

import math
from dataclasses import dataclass, field

RESOLUTION_PS = 0.5
HALF_WIDTH_PS = 8.0
MAX_WIDEN = 6

# Brackets of a power of two times the resolution end exactly on it, where rounding in the
# deck's arithmetic in seconds could add one halving; both sides compare with this slack.
SLACK = 1e-6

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
    return math.ceil(math.log2(width / resolution) - SLACK) + 1


def snap(prediction, resolution=RESOLUTION_PS):
    """A prediction moved onto the resolution's lattice. With half widths of a power of two
    times the resolution, every step and both ends of the last bracket then lie on that lattice,
    so the search ends on the same bracket whatever the prediction was."""
    return round(prediction / resolution) * resolution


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
        if phase == 2 and abs(pass_end - fail_end) <= resolution * (1 + SLACK):
            return Search(steps, 1, pass_end, fail_end, widen, halve, pass_side)
        if phase == 2 and halve >= limit:
            return Search(steps, 4, pass_end, fail_end, widen, halve, pass_side)


def _echoed(a, b):
    """Equal as far as ngspice's echo of six significant digits lets us tell."""
    return abs(a - b) <= 1e-3 + 2e-5 * max(abs(a), abs(b))


def replay(steps, pass_side="high", half_width=HALF_WIDTH_PS, resolution=RESOLUTION_PS,
           max_widen=MAX_WIDEN):
    """Run the search rules again on the logged outcomes and return the Search they give.

    The first two steps are always the bracket around the prediction, so the prediction and
    half width come from them. Every later step must sit where the rules put it, and the log
    must end where the rules stop."""
    sign = sign_of(pass_side)
    if len(steps) < 2:
        raise SearchError(f"the step log has {len(steps)} steps, a search starts with two")
    half = sign * (steps[0].t - steps[1].t) / 2
    if not _echoed(half, half_width):
        raise SearchError(f"the first two steps ({steps[0].t:.3f} and {steps[1].t:.3f} ps) are not "
                          f"the prediction ± {half_width:g} ps on the {pass_side} pass side")
    remaining = list(steps)

    def logged(t):
        if not remaining:
            raise SearchError(f"the step log ends where the search rules take a step at {t:.3f} ps")
        step = remaining.pop(0)
        if not _echoed(step.t, t):
            raise SearchError(f"step {len(steps) - len(remaining)} lies at {step.t:.3f} ps where the "
                              f"search rules put it at {t:.3f} ps")
        return step.ok

    found = bisect(logged, (steps[0].t + steps[1].t) / 2, pass_side, half_width, resolution, max_widen)
    if remaining:
        raise SearchError(f"the step log goes on for {len(remaining)} steps after the search rules stop")
    return found


def check(search, resolution=RESOLUTION_PS, max_widen=MAX_WIDEN, half_width=HALF_WIDTH_PS):
    """Re-check a finished search from its step log; return the passing end or raise.

    The status, counts and final bracket of the deck's RESULT line must be the ones that the
    search rules give when run again on the logged outcomes. A log that passes this is ordered
    as its pass side says and ends on a simulated pass and fail at most the resolution apart."""
    if not search.steps:
        raise SearchError("empty step log")
    again = replay(search.steps, search.pass_side, half_width, resolution, max_widen)
    claimed = dict(status=search.status, widen=search.widen, halve=search.halve)
    recounted = dict(status=again.status, widen=again.widen, halve=again.halve)
    if claimed != recounted:
        raise SearchError("RESULT line disagrees with its step log: " + ", ".join(
            f"{name} {claimed[name]} in RESULT, {recounted[name]} in the log"
            for name in claimed if claimed[name] != recounted[name]))
    if not (_echoed(search.pass_end, again.pass_end) and _echoed(search.fail_end, again.fail_end)):
        raise SearchError(f"RESULT bracket {search.pass_end:.3f}/{search.fail_end:.3f} ps is not the "
                          f"log's {again.pass_end:.3f}/{again.fail_end:.3f} ps")
    if search.status != 1:
        raise SearchError(STATUS.get(search.status, f"unknown status {search.status}"))
    return search.pass_end


def crossing(search, limit):
    """Time in ps where tcQ crosses its pass limit, interpolated between the two simulated ends of
    the final bracket. A result sits on the resolution's lattice; this does not, so it shows how a
    boundary moves by less than a step. Both ends must have captured, the pass end at or below the
    limit and the fail end above it."""
    if not math.isfinite(limit) or limit <= 0:
        raise SearchError(f"pass limit {limit} ps is not a positive number")
    ends = {}
    for name, t in (("pass", search.pass_end), ("fail", search.fail_end)):
        simulated = [step for step in search.steps if _echoed(step.t, t)]
        if not simulated:
            raise SearchError(f"the {name} end {t:.3f} ps of the final bracket was never simulated")
        step = simulated[-1]
        if step.ok != (name == "pass"):
            raise SearchError(f"the {name} end {t:.3f} ps of the final bracket has the other outcome")
        if not math.isfinite(step.tcq) or step.tcq <= 0:
            raise SearchError(f"the {name} end {t:.3f} ps of the final bracket has no tcQ")
        ends[name] = step
    low, high = ends["pass"], ends["fail"]
    # the deck judged on its own limit, which its echo rounds to six digits
    if not (low.tcq < high.tcq and _echoed(min(low.tcq, limit), low.tcq)
            and _echoed(max(high.tcq, limit), high.tcq)):
        raise SearchError(f"tcQ {low.tcq:.3f} ps at the pass end and {high.tcq:.3f} ps at the fail end "
                          f"do not straddle the limit {limit:.3f} ps")
    share = min(max((limit - low.tcq) / (high.tcq - low.tcq), 0.0), 1.0)
    return low.t + share * (high.t - low.t)
