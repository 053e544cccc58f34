"""Table lookup as OpenSTA does it for Liberty NLDM tables."""

import numpy as np


def _axis(index, name):
    axis = np.asarray(index, dtype=float)
    if axis.ndim != 1 or axis.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D sequence")
    if not np.all(np.isfinite(axis)):
        raise ValueError(f"{name} has a NaN or infinite value")
    if np.any(np.diff(axis) <= 0):
        raise ValueError(f"{name} must be strictly increasing: {axis.tolist()}")
    return axis


def _interval(axis, x):
    """Lower point of the interval used for x and the fraction along it.

    Below the first point the first interval is used and above the last point
    the last one, so the fraction goes outside [0, 1] and the result is a
    linear extrapolation from the edge interval.
    """
    lower = np.clip(np.searchsorted(axis, x, side="right") - 1, 0, axis.size - 2)
    fraction = (x - axis[lower]) / (axis[lower + 1] - axis[lower])
    return lower, fraction


def _along(axis, line, x):
    if axis.size == 1:
        return np.broadcast_to(line[0], np.shape(x)).astype(float)
    lower, fraction = _interval(axis, x)
    return (1 - fraction) * line[lower] + fraction * line[lower + 1]


def interpolate(index_1, index_2, values, x1, x2=None):
    """Look up a 1-D (index_2 None) or 2-D table at x1 (and x2).

    Inside the grid this is bilinear on the enclosing cell. Outside it the
    edge interval of each axis is extended linearly, with no clamping. An axis
    with one point gives a constant along that axis. x1 and x2 may be arrays.
    """
    axis_1 = _axis(index_1, "index_1")
    table = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(table)):
        raise ValueError("values has a NaN or infinite entry")
    x1 = np.asarray(x1, dtype=float)

    if index_2 is None:
        if x2 is not None:
            raise ValueError("x2 given for a 1-D table")
        if table.shape != (axis_1.size,):
            raise ValueError(f"values shape {table.shape} does not match index_1 ({axis_1.size})")
        result = _along(axis_1, table, x1)
        return float(result) if result.ndim == 0 else result

    axis_2 = _axis(index_2, "index_2")
    if x2 is None:
        raise ValueError("x2 is needed for a 2-D table")
    if table.shape != (axis_1.size, axis_2.size):
        raise ValueError(
            f"values shape {table.shape} does not match index_1 x index_2 ({axis_1.size} x {axis_2.size})"
        )
    x2 = np.asarray(x2, dtype=float)
    x1, x2 = np.broadcast_arrays(x1, x2)

    if axis_1.size == 1:
        result = _along(axis_2, table[0], x2)
    elif axis_2.size == 1:
        result = _along(axis_1, table[:, 0], x1)
    else:
        low_1, dx1 = _interval(axis_1, x1)
        low_2, dx2 = _interval(axis_2, x2)
        y00 = table[low_1, low_2]
        y10 = table[low_1 + 1, low_2]
        y01 = table[low_1, low_2 + 1]
        y11 = table[low_1 + 1, low_2 + 1]
        result = (
            (1 - dx1) * (1 - dx2) * y00
            + dx1 * (1 - dx2) * y10
            + dx1 * dx2 * y11
            + (1 - dx1) * dx2 * y01
        )
    result = np.asarray(result, dtype=float)
    return float(result) if result.ndim == 0 else result
