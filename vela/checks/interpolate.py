import numpy as np


class InterpolationError(Exception):
    pass


def _interval(axis, value, name):
    axis = np.asarray(axis, dtype=float)
    if axis.ndim != 1 or len(axis) < 2 or not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
        raise InterpolationError(f"{name} axis is not strictly increasing: {axis}")
    if not np.isfinite(value) or not axis[0] <= value <= axis[-1]:
        raise InterpolationError(f"{name} {value:.4g} lies outside {axis[0]:.4g} to {axis[-1]:.4g}")
    index = min(int(np.searchsorted(axis, value, side="right")) - 1, len(axis) - 2)
    fraction = (value - axis[index]) / (axis[index + 1] - axis[index])
    return index, fraction


def linear(axis, values, x):
    """Table lookup as STA does it: linear in the index values, no extrapolation."""
    values = np.asarray(values, dtype=float).ravel()
    if len(values) != len(axis):
        raise InterpolationError(f"{len(values)} values for an axis of {len(axis)}")
    if not np.all(np.isfinite(values)):
        raise InterpolationError(f"values are not all finite: {values}")
    index, fraction = _interval(axis, x, "index_1")
    return float(values[index] * (1 - fraction) + values[index + 1] * fraction)


def bilinear(axis_1, axis_2, table, x, y):
    """Two-dimensional table lookup, index_1 along rows and index_2 along columns."""
    table = np.asarray(table, dtype=float)
    if table.shape != (len(axis_1), len(axis_2)):
        raise InterpolationError(f"table {table.shape} does not fit axes {len(axis_1)} x {len(axis_2)}")
    if not np.all(np.isfinite(table)):
        raise InterpolationError("table values are not all finite")
    row, u = _interval(axis_1, x, "index_1")
    column, v = _interval(axis_2, y, "index_2")
    return float(table[row, column] * (1 - u) * (1 - v) + table[row + 1, column] * u * (1 - v)
                 + table[row, column + 1] * (1 - u) * v + table[row + 1, column + 1] * u * v)
