import numpy as np
import pytest

from vela.checks.interpolate import InterpolationError, bilinear, linear

AXIS_1 = [1.0, 2.0, 4.0]
AXIS_2 = [10.0, 20.0, 50.0]
TABLE = [[1.0, 3.0, 8.0],
         [2.0, 7.0, 11.0],
         [5.0, 13.0, 29.0]]


def hand(x, y):
    # hand calculation in the last interval of both axes
    u = (x - 2.0) / (4.0 - 2.0)
    v = (y - 20.0) / (50.0 - 20.0)
    return 7.0 * (1 - u) * (1 - v) + 13.0 * u * (1 - v) + 11.0 * (1 - u) * v + 29.0 * u * v


def test_bilinear_off_grid_last_interval():
    assert bilinear(AXIS_1, AXIS_2, TABLE, 3.0, 35.0) == pytest.approx(hand(3.0, 35.0))
    assert bilinear(AXIS_1, AXIS_2, TABLE, 3.0, 35.0) == pytest.approx(15.0)


def test_bilinear_first_interval_and_axes_not_swapped():
    value = bilinear(AXIS_1, AXIS_2, TABLE, 1.5, 15.0)
    assert value == pytest.approx((1.0 + 3.0 + 2.0 + 7.0) / 4)
    # along index_1 only, then along index_2 only
    assert bilinear(AXIS_1, AXIS_2, TABLE, 1.5, 10.0) == pytest.approx(1.5)
    assert bilinear(AXIS_1, AXIS_2, TABLE, 1.0, 15.0) == pytest.approx(2.0)


def test_bilinear_on_grid_points():
    for row, x in enumerate(AXIS_1):
        for column, y in enumerate(AXIS_2):
            assert bilinear(AXIS_1, AXIS_2, TABLE, x, y) == pytest.approx(TABLE[row][column])


def test_bilinear_rejects_outside_and_garbled():
    with pytest.raises(InterpolationError):
        bilinear(AXIS_1, AXIS_2, TABLE, 4.5, 20.0)
    with pytest.raises(InterpolationError):
        bilinear(AXIS_1, AXIS_2, TABLE, 2.0, 5.0)
    with pytest.raises(InterpolationError):
        bilinear(AXIS_1, AXIS_2, np.array(TABLE).T[:2], 2.0, 20.0)
    with pytest.raises(InterpolationError):
        bilinear([1.0, 1.0, 4.0], AXIS_2, TABLE, 2.0, 20.0)


def test_linear_last_interval():
    assert linear(AXIS_1, [1.0, 3.0, 8.0], 3.0) == pytest.approx(5.5)
    with pytest.raises(InterpolationError):
        linear(AXIS_1, [1.0, 3.0], 3.0)


def test_interpolation_fails_on_missing_values():
    with pytest.raises(InterpolationError):
        bilinear([1.0, float("nan"), 4.0], AXIS_2, TABLE, 1.5, 20.0)
    garbled = np.array(TABLE)
    garbled[0, 0] = np.nan
    with pytest.raises(InterpolationError):
        bilinear(AXIS_1, AXIS_2, garbled, 3.0, 35.0)
    with pytest.raises(InterpolationError):
        linear(AXIS_1, [1.0, float("nan"), 8.0], 3.0)
    with pytest.raises(InterpolationError):
        linear(AXIS_1, [1.0, 3.0, 8.0], float("nan"))


def test_transposed_table_changes_the_answer():
    # the corners 1, 8, 5 and 29 all differ, so a transposed lookup moves the value
    straight = bilinear(AXIS_1, AXIS_1, TABLE, 3.5, 1.25)
    transposed = bilinear(AXIS_1, AXIS_1, np.array(TABLE).T, 3.5, 1.25)
    assert straight == pytest.approx(2.0 * 0.1875 + 5.0 * 0.5625 + 7.0 * 0.0625 + 13.0 * 0.1875)
    assert transposed == pytest.approx(7.5625)
