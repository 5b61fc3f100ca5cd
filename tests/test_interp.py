import pytest

from vicorner.interp import InterpolationError, bilinear, bound, locate

# corners all differ, and the surface is not a plane, so a swapped axis shows
INDEX_1 = [0.01, 0.5, 1.5]
INDEX_2 = [0.01, 0.2, 1.0]
VALUES = [[0.10, 0.30, 0.60],
          [0.05, 0.22, 0.70],
          [-0.02, 0.15, 0.95]]


def by_hand(x, y):
    # the last interval of both axes, written out
    x0, x1, y0, y1 = 0.5, 1.5, 0.2, 1.0
    a, b = (x - x0) / (x1 - x0), (y - y0) / (y1 - y0)
    return (0.22 * (1 - a) * (1 - b) + 0.70 * (1 - a) * b + 0.15 * a * (1 - b) + 0.95 * a * b)


def test_grid_points_are_returned_exactly():
    for row, x in enumerate(INDEX_1):
        for column, y in enumerate(INDEX_2):
            assert bilinear(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(VALUES[row][column], abs=1e-15)


def test_off_grid_in_both_axes_in_the_last_interval():
    assert bilinear(INDEX_1, INDEX_2, VALUES, 1.2, 0.7) == pytest.approx(by_hand(1.2, 0.7), abs=1e-12)
    assert bilinear(INDEX_1, INDEX_2, VALUES, 1.2, 0.7) == pytest.approx(0.611, abs=1e-12)


def test_off_grid_in_the_first_axis_only():
    # halfway from 0.01 to 0.5 on the 0.2 column: (0.30 + 0.22) / 2
    assert bilinear(INDEX_1, INDEX_2, VALUES, 0.255, 0.2) == pytest.approx(0.26, abs=1e-12)


def test_off_grid_in_the_second_axis_only():
    # a quarter from 0.2 to 1.0 on the 1.5 row: 0.15 + 0.25 * 0.80
    assert bilinear(INDEX_1, INDEX_2, VALUES, 1.5, 0.4) == pytest.approx(0.35, abs=1e-12)


def test_axes_are_not_exchanged():
    assert bilinear(INDEX_1, INDEX_2, VALUES, 0.01, 0.5) != pytest.approx(
        bilinear(INDEX_1, INDEX_2, VALUES, 0.5, 0.01))


@pytest.mark.parametrize("x, y", [(0.009, 0.2), (1.501, 0.2), (0.5, 0.009), (0.5, 1.001)])
def test_a_point_just_outside_the_grid_raises(x, y):
    with pytest.raises(InterpolationError):
        bilinear(INDEX_1, INDEX_2, VALUES, x, y)


def test_a_garbled_table_raises():
    with pytest.raises(InterpolationError):
        bilinear(INDEX_1, INDEX_2, VALUES[:2], 0.5, 0.5)
    with pytest.raises(InterpolationError):
        bilinear([0.5, 0.01, 1.5], INDEX_2, VALUES, 0.6, 0.5)
    with pytest.raises(InterpolationError):
        locate([0.5], 0.5)


@pytest.mark.parametrize("value, expected", [(0.0399, 0.002), (0.0401, 0.002005), (-0.1, 0.005), (0.0, 0.002)])
def test_bound_is_five_percent_or_two_ps(value, expected):
    assert bound(value) == pytest.approx(expected)
