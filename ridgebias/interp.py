import numpy as np


class InterpolationError(Exception):
    pass


def _segment(axis, x):
    axis = np.asarray(axis, dtype=float)
    if axis.ndim != 1 or axis.size < 2 or not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
        raise InterpolationError("index must rise strictly with two points or more")
    if not np.isfinite(x):
        raise InterpolationError(f"lookup point {x} is not finite")
    index = int(np.clip(np.searchsorted(axis, x, side="right") - 1, 0, axis.size - 2))
    return index, (x - axis[index]) / (axis[index + 1] - axis[index])


def bilinear(index_1, index_2, values, x, y):
    """Liberty-style lookup: bilinear inside the grid, linear extrapolation from the edge segment outside."""
    values = np.asarray(values, dtype=float)
    if values.shape != (len(index_1), len(index_2)):
        raise InterpolationError(f"table shape {values.shape} does not match its indices "
                                 f"({len(index_1)}, {len(index_2)})")
    if not np.all(np.isfinite(values)):
        raise InterpolationError("table holds a non-finite value")
    i, u = _segment(index_1, x)
    j, v = _segment(index_2, y)
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def largest_load(index_1, index_2, values, slew_limit, limit):
    """Largest load, from the first load index on, at which no slew up to slew_limit gives a value above limit.

    The worst over slews at a load is taken at every slew index below slew_limit and at slew_limit itself, which
    bounds it under bilinear interpolation. Returns the last load index when the limit is never reached, and
    None when the first load already passes it."""
    index_1 = np.asarray(index_1, dtype=float)
    index_2 = np.asarray(index_2, dtype=float)
    values = np.asarray(values, dtype=float)
    bilinear(index_1, index_2, values, index_1[0], index_2[0])
    if not (np.isfinite(slew_limit) and np.isfinite(limit)):
        raise InterpolationError("slew limit and limit must be finite")
    if slew_limit > index_1[-1] or slew_limit < index_1[0]:
        raise InterpolationError(f"slew limit {slew_limit:g} lies outside the slew index "
                                 f"{index_1[0]:g} to {index_1[-1]:g}")
    slews = [s for s in index_1 if s < slew_limit] + [slew_limit]
    rows = np.array([[bilinear(index_1, index_2, values, s, load) for load in index_2] for s in slews])
    if np.any(rows[:, 0] > limit):
        return None
    for j in range(len(index_2) - 1):
        ahead = rows[:, j + 1]
        if np.all(ahead <= limit):
            continue
        crossings = [index_2[j] + (limit - rows[k, j]) / (ahead[k] - rows[k, j]) * (index_2[j + 1] - index_2[j])
                     for k in range(len(slews)) if ahead[k] > limit]
        return float(min(crossings))
    return float(index_2[-1])
