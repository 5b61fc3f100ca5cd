"""Bilinear interpolation in a Liberty table, as timing tools do inside the grid."""

import bisect as _bisect


class InterpolationError(ValueError):
    pass


def locate(index, value):
    """The interval (lower position, share along it) that holds value."""
    if len(index) < 2:
        raise InterpolationError("an axis needs two index values")
    if any(after <= before for before, after in zip(index, index[1:])):
        raise InterpolationError(f"index values do not increase: {index}")
    if not index[0] <= value <= index[-1]:
        raise InterpolationError(f"{value} lies outside the index {index[0]} to {index[-1]}")
    position = min(_bisect.bisect_right(index, value) - 1, len(index) - 2)
    share = (value - index[position]) / (index[position + 1] - index[position])
    return position, share


def bilinear(index_1, index_2, values, x, y):
    """The table's value at (x, y); rows follow index_1 and columns index_2."""
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise InterpolationError(f"values are not {len(index_1)} x {len(index_2)}")
    row, share_1 = locate(index_1, x)
    column, share_2 = locate(index_2, y)
    low = values[row][column] * (1 - share_2) + values[row][column + 1] * share_2
    high = values[row + 1][column] * (1 - share_2) + values[row + 1][column + 1] * share_2
    return low * (1 - share_1) + high * share_1


def bound(value_ns, fraction=0.05, floor_ns=0.002):
    """The bound between grid points: 5% of the value or 2 ps, whichever is larger."""
    return max(fraction * abs(value_ns), floor_ns)
