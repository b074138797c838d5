import pytest

from jig_orbit.tables.interpolate import lookup

SLEWS = [5, 10, 20]
LOADS = [1, 2, 4]
DELAYS = [[10, 12, 16],
          [14, 17, 23],
          [22, 27, 37]]


def test_grid_points():
    assert lookup(SLEWS, LOADS, DELAYS, 10, 2) == 17
    assert lookup(SLEWS, LOADS, DELAYS, 20, 4) == 37


def test_between_points_in_last_interval():
    # corners 17, 27, 23, 37 at t = 0.75, u = 0.25
    # along slew: 17 + 0.75 * 10 = 24.5 and 23 + 0.75 * 14 = 33.5
    # along load: 24.5 + 0.25 * 9 = 26.75
    assert lookup(SLEWS, LOADS, DELAYS, 17.5, 2.5) == pytest.approx(26.75)


def test_past_last_point():
    # t = u = 2 on the last intervals: 17 + 2 * 10 = 37, 23 + 2 * 14 = 51, 37 + 2 * 14 = 65
    assert lookup(SLEWS, LOADS, DELAYS, 30, 6) == pytest.approx(65)


def test_before_first_point():
    # t = -1, u = -0.5 on the first intervals: 10 - 4 = 6, 12 - 5 = 7, 6 - 0.5 * 1 = 5.5
    assert lookup(SLEWS, LOADS, DELAYS, 0, 0.5) == pytest.approx(5.5)


def test_shape_mismatch():
    with pytest.raises(ValueError):
        lookup(SLEWS, LOADS[:2], DELAYS, 10, 2)
