import pytest

from jig_orbit.characterize import BISECTION_STEPS, RESOLUTION, BracketError, bisect


class Criterion:
    def __init__(self, bound):
        self.bound, self.calls = bound, 0

    def __call__(self, x):
        self.calls += 1
        return x >= self.bound


def test_found_within_resolution():
    passes = Criterion(3.3)
    high, low, trials = bisect(passes, -10.0, 10.0)
    assert 3.3 <= high <= 3.3 + RESOLUTION
    assert low < 3.3
    assert trials == passes.calls


def test_widened_past_upper_end():
    passes = Criterion(10.1)
    high, low, _ = bisect(passes, -10.0, 10.0)
    assert 10.1 <= high <= 10.1 + RESOLUTION


def test_bound_beyond_doublings():
    # the upper end after four doublings of a 20 ps bracket is 310 ps
    with pytest.raises(BracketError, match="no passing value"):
        bisect(Criterion(311.0), -10.0, 10.0)


def test_passes_everywhere():
    with pytest.raises(BracketError, match="no failing value"):
        bisect(Criterion(float("-inf")), -10.0, 10.0)


def test_bracket_inside_resolution():
    passes = Criterion(0.2)
    assert bisect(passes, 0.0, 0.4) == (0.4, 0.0, 2)
    assert passes.calls == 2


def test_step_limit():
    passes = Criterion(1.234567)
    high, low, trials = bisect(passes, -10.0, 10.0, resolution=1e-12)
    assert passes.calls == trials == 2 + BISECTION_STEPS
    assert low < 1.234567 <= high
