"""Setup, hold and clock-to-Q figures from the flop bench sweeps."""

import numpy as np

PUSHOUT = 1.10
PLATEAU_SPREAD = 0.02
MIN_SAMPLES = 4

CASES = {
    "DR-QR": {
        "d_edge": "rise", "q_before": 0, "q_after": 1, "axis": "setup",
        "timing_type": "setup_rising", "table": "rise_constraint", "paired_setup": None,
    },
    "DF-QF": {
        "d_edge": "fall", "q_before": 1, "q_after": 0, "axis": "setup",
        "timing_type": "setup_rising", "table": "fall_constraint", "paired_setup": None,
    },
    "DR-QF": {
        "d_edge": "rise", "q_before": 1, "q_after": 0, "axis": "hold",
        "timing_type": "hold_rising", "table": "rise_constraint", "paired_setup": "DF-QF",
    },
    "DF-QR": {
        "d_edge": "fall", "q_before": 0, "q_after": 1, "axis": "hold",
        "timing_type": "hold_rising", "table": "fall_constraint", "paired_setup": "DR-QR",
    },
}


class SweepError(ValueError):
    pass


def check_sweep(axis, tcq):
    axis = np.asarray(axis, dtype=float)
    tcq = np.asarray(tcq, dtype=float)

    if axis.ndim != 1 or tcq.shape != axis.shape:
        raise SweepError(f"axis {axis.shape} and tcq {tcq.shape} must be 1-D and of equal length")
    if axis.size == 0:
        raise SweepError("empty sweep")
    if axis.size < MIN_SAMPLES:
        raise SweepError(f"sweep has {axis.size} samples, at least {MIN_SAMPLES} are needed")
    if not np.all(np.isfinite(axis)):
        raise SweepError("axis holds a NaN or infinite value")

    steps = np.diff(axis)
    if np.any(steps == 0):
        raise SweepError(f"duplicate axis value {axis[1:][steps == 0][0]:g} ps")
    if np.any(steps < 0):
        raise SweepError(f"axis is not increasing at {axis[1:][steps < 0][0]:g} ps")

    valid = tcq[~np.isnan(tcq)]
    if np.any(np.isinf(valid)) or np.any(valid <= 0):
        raise SweepError("tcq holds an infinite, zero or negative value")
    return axis, tcq


def tccq(axis, tcq):
    """The least tcQ over the far half of the axis range, which must be flat and free of NaN."""
    axis, tcq = check_sweep(axis, tcq)

    far = axis >= 0.5 * (axis[0] + axis[-1])
    if np.count_nonzero(far) < 2:
        raise SweepError("the far half of the sweep holds fewer than 2 samples")
    plateau = tcq[far]
    if np.any(np.isnan(plateau)):
        raise SweepError(f"NaN on the plateau at {axis[far][np.isnan(plateau)][0]:g} ps")

    least = float(plateau.min())
    if plateau.max() > (1 + PLATEAU_SPREAD) * least:
        raise SweepError(
            f"sweep does not reach the plateau: tcQ runs from {least:.2f} to {plateau.max():.2f} ps "
            f"over its far half, more than {PLATEAU_SPREAD:.0%} apart"
        )
    return least


def _valid_start(tcq):
    failed = np.flatnonzero(np.isnan(tcq))
    return int(failed[-1]) + 1 if failed.size else 0


def _vertex(x, y):
    (x0, x1, x2), (y0, y1, y2) = x, y
    numerator = (x1 - x0) ** 2 * (y1 - y2) - (x1 - x2) ** 2 * (y1 - y0)
    denominator = (x1 - x0) * (y1 - y2) - (x1 - x2) * (y1 - y0)
    if denominator == 0:
        return float(x1)
    return float(min(max(x1 - 0.5 * numerator / denominator, x0), x2))


def setup_paper(axis, tcq):
    """Return (setup, tpcq) at the least tDQ = tDC + tcQ, refined by a parabola."""
    axis, tcq = check_sweep(axis, tcq)
    tccq(axis, tcq)

    # Only the unbroken valid run next to the plateau counts, because a
    # capture beyond the first failure is not part of the same curve.
    start = _valid_start(tcq)
    times = axis[start:]
    delays = tcq[start:]
    tdq = times + delays

    k = int(np.argmin(tdq))
    if k == 0:
        raise SweepError(
            f"tcQ slope never reaches -1: tDQ is least at the last valid sample ({times[0]:g} ps) "
            "before the flop fails"
        )
    if k == len(times) - 1:
        raise SweepError("tcQ slope never reaches -1: tDQ is least at the far end of the sweep")

    setup = _vertex(times[k - 1:k + 2], tdq[k - 1:k + 2])
    return setup, float(np.interp(setup, times, delays))


def _crossing(axis, tcq, limit, criterion):
    if not tcq[-1] <= limit:
        raise SweepError(f"plateau tcQ {tcq[-1]:.2f} ps is already above the {criterion} limit {limit:.2f} ps")

    # Walk from the plateau towards CLK to the first failing sample.
    for i in range(len(axis) - 1, 0, -1):
        inner = tcq[i - 1]
        if np.isnan(inner):
            return float(axis[i])
        if inner > limit:
            return float(axis[i] + (limit - tcq[i]) * (axis[i - 1] - axis[i]) / (inner - tcq[i]))

    raise SweepError(
        f"tcQ never crosses the {criterion} limit {limit:.2f} ps: the sweep passes down to {axis[0]:g} ps"
    )


def pushout(axis, tcq):
    """The axis value where tcQ reaches PUSHOUT x tccq, interpolated on the pass side."""
    axis, tcq = check_sweep(axis, tcq)
    return _crossing(axis, tcq, PUSHOUT * tccq(axis, tcq), "pushout")


def hold_paper(axis, tcq, tpcq):
    """The least th at which tcQ <= tpcq of the paired setup case still holds."""
    axis, tcq = check_sweep(axis, tcq)
    if not np.isfinite(tpcq) or tpcq <= 0:
        raise SweepError(f"tpcq {tpcq} ps is not a positive number")
    tccq(axis, tcq)
    return _crossing(axis, tcq, float(tpcq), "tpcq")


def figures(sweeps):
    if not sweeps:
        raise SweepError("no sweeps given")
    unknown = sorted(set(sweeps) - set(CASES))
    if unknown:
        raise SweepError(f"unknown cases {unknown}, known are {sorted(CASES)}")

    result = {}
    ordered = sorted(sweeps, key=lambda case: CASES[case]["axis"] != "setup")
    for case in ordered:
        axis, tcq = sweeps[case]
        try:
            if CASES[case]["axis"] == "setup":
                setup, tpcq = setup_paper(axis, tcq)
                result[case] = {
                    "tccq": tccq(axis, tcq),
                    "setup_paper": setup,
                    "tpcq": tpcq,
                    "setup_pushout": pushout(axis, tcq),
                }
            else:
                paired = CASES[case]["paired_setup"]
                if paired not in result:
                    raise SweepError(f"the hold criterion needs tpcq from the {paired} sweep, which is missing")
                result[case] = {
                    "tccq": tccq(axis, tcq),
                    "hold_paper": hold_paper(axis, tcq, result[paired]["tpcq"]),
                    "hold_pushout": pushout(axis, tcq),
                }
        except SweepError as error:
            raise SweepError(f"{case}: {error}") from error
    return {case: result[case] for case in sweeps}
