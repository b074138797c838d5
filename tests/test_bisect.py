import pytest

from jig_orbit.tables.search import BISECTION_STEPS, RESOLUTION, BracketError, bisect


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


def test_reach_of_the_doublings():
    # four doublings of a 20 ps bracket from -10 ps reach 310 ps
    passes = Criterion(309.9)
    high, low, trials = bisect(passes, -10.0, 10.0)
    assert 309.9 <= high <= 309.9 + RESOLUTION and low < 309.9
    assert passes.calls == trials
    with pytest.raises(BracketError, match="no passing value up to 310"):
        bisect(Criterion(310.1), -10.0, 10.0)


def test_reach_of_the_doublings_downwards():
    passes = Criterion(-309.9)
    high, low, _ = bisect(passes, -10.0, 10.0)
    assert -309.9 <= high <= -309.9 + RESOLUTION
    with pytest.raises(BracketError, match="no failing value down to -310"):
        bisect(Criterion(-310.1), -10.0, 10.0)


def test_widened_end_is_not_tried_again():
    # 10 ps failed, so the bracket moves to [10, 30] with no second trial at 10 ps
    passes = Criterion(20.0)
    tried = []
    bisect(lambda x: tried.append(x) or passes(x), -10.0, 10.0)
    assert tried[:3] == [10.0, 30.0, 20.0]
    assert tried.count(10.0) == 1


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
