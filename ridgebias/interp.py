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
