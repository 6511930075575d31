import math

import numpy as np


def _axis(index, label):
    axis = np.asarray(index, dtype=float)
    if axis.ndim != 1 or axis.size == 0:
        raise ValueError(f"{label} must be a non-empty list of numbers")
    if not np.isfinite(axis).all():
        raise ValueError(f"{label} holds a non-finite value: {list(axis)}")
    if (np.diff(axis) <= 0).any():
        raise ValueError(f"{label} is not strictly increasing: {list(axis)}")
    return axis


def _table(index_1, index_2, values):
    axis_1 = _axis(index_1, "index_1")
    axis_2 = _axis(index_2, "index_2")
    table = np.asarray(values, dtype=float)
    if table.shape != (axis_1.size, axis_2.size):
        raise ValueError(f"values shape {table.shape} does not match the "
                         f"{axis_1.size}x{axis_2.size} grid")
    if np.isnan(table).any():
        raise ValueError("values hold NaN")
    return axis_1, axis_2, table


def _weights(axis, point):
    if axis.size == 1:
        return [(0, 1.0)]

    # clamp to the end intervals so points beyond the grid extrapolate linearly
    lower = int(np.clip(np.searchsorted(axis, point, side="right") - 1, 0, axis.size - 2))
    fraction = (point - axis[lower]) / (axis[lower + 1] - axis[lower])
    return [(lower, 1.0 - fraction), (lower + 1, fraction)]


def _lookup(axis_1, axis_2, table, x, y):
    if math.isnan(x) or math.isnan(y):
        raise ValueError(f"lookup point ({x}, {y}) holds NaN")
    return float(sum(weight_1 * weight_2 * table[row, column]
                     for row, weight_1 in _weights(axis_1, x)
                     for column, weight_2 in _weights(axis_2, y)))


def bilinear(index_1, index_2, values, x, y):
    return _lookup(*_table(index_1, index_2, values), float(x), float(y))


def midpoints(index):
    axis = _axis(index, "index")
    return [float(value) for value in (axis[:-1] + axis[1:]) / 2]


def _interval(axis, point, label):
    if not axis[0] <= point <= axis[-1]:
        raise ValueError(f"probe at {point} lies outside {label} {list(axis)}")
    if point in axis:
        return None
    return int(np.searchsorted(axis, point)) - 1


def split_intervals(index_1, index_2, values, probes, rel_tol, abs_tol):
    for label, tolerance in (("rel_tol", rel_tol), ("abs_tol", abs_tol)):
        if not tolerance >= 0:
            raise ValueError(f"{label} must be a non-negative number, got {tolerance}")
    axis_1, axis_2, table = _table(index_1, index_2, values)

    split_1, split_2 = set(), set()
    for x, y, direct in probes:
        if math.isnan(direct):
            raise ValueError(f"direct value at ({x}, {y}) is NaN")
        interval_1 = _interval(axis_1, x, "index_1")
        interval_2 = _interval(axis_2, y, "index_2")
        error = abs(_lookup(axis_1, axis_2, table, float(x), float(y)) - direct)
        if error <= max(rel_tol * abs(direct), abs_tol):
            continue

        # a probe on a grid line is exact along that axis and flags only the other
        if interval_1 is not None:
            split_1.add(interval_1)
        if interval_2 is not None:
            split_2.add(interval_2)
    return split_1, split_2


def refine_index(index, intervals):
    axis = _axis(index, "index")
    bad = [number for number in intervals
           if not isinstance(number, (int, np.integer)) or not 0 <= number < axis.size - 1]
    if bad:
        raise ValueError(f"no intervals {bad} in an index of {axis.size} points")
    centres = midpoints(axis)
    return sorted([float(value) for value in axis] + [centres[number] for number in set(intervals)])
