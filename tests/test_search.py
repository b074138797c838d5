import dataclasses
import math

import pytest

from jig_orbit.engine import config
from jig_orbit.tables import constraints, stimulus
from jig_orbit.tables.constraints import GLITCH, PUSHOUT, ConstraintTask, Races, Reference, judge, margin
from jig_orbit.tables.search import BISECTION_STEPS, RESOLUTION, BracketError, bisect, prediction, reach, search, search_table
from jig_orbit.tables.stimulus import PS, Plan

VDD, REFERENCE = 0.7, 50.0


class Margin:
    """A synthetic margin over the gap that records every trial."""

    def __init__(self, shape):
        self.shape, self.tried = shape, []

    def __call__(self, gap):
        self.tried.append(gap)
        return self.shape(gap)


def pushout(bound, cliff):
    """Push-out that grows without limit towards a cliff, below which nothing is stored; 1.10 at `bound`."""
    scale = (PUSHOUT - 1.0) * (bound - cliff)
    return lambda gap: math.inf if gap <= cliff else scale / (gap - cliff) - 0.1


def bisection_trials(shape, low, high):
    return bisect(lambda gap: shape(gap) <= 0, low, high)[2]


# the search on synthetic margins

def test_smooth_margin():
    shape = pushout(3.3, 1.0)
    found = Margin(shape)
    high, low, trials = search(found, -10.0, 10.0, 320.0)
    assert 3.3 <= high <= 3.3 + RESOLUTION and low < 3.3
    assert trials == len(found.tried) <= bisection_trials(shape, -10.0, 10.0)


def test_linear_margin_closes_past_the_estimate():
    # the secant lands on the transition at once, so the next trial goes past it and closes the bracket
    found = Margin(lambda gap: (2.0 - gap) / 10)
    high, low, trials = search(found, -10.0, 10.0, 320.0)
    assert 2.0 <= high <= 2.0 + RESOLUTION and low < 2.0
    assert trials <= 5


def test_flat_stretch():
    # a passing side flat at -0.1 and a failing plateau: the secant alone would creep towards the transition
    shape = lambda gap: -0.1 if gap >= 4.2 else 0.3 if gap > -5.0 else math.inf
    found = Margin(shape)
    high, low, trials = search(found, -10.0, 40.0, 800.0)
    assert 4.2 <= high <= 4.2 + RESOLUTION and low < 4.2
    assert trials <= bisection_trials(shape, -10.0, 40.0) + 2


def test_trial_that_does_not_store_takes_a_bisection_step():
    found = Margin(lambda gap: -0.1 if gap >= 6.1 else math.inf)
    high, low, trials = search(found, -10.0, 10.0, 320.0)
    assert 6.1 <= high <= 6.1 + RESOLUTION and low < 6.1
    assert found.tried == [10.0, -10.0, 0.0, 5.0, 7.5, 6.25, 5.625, 5.9375]
    assert trials == bisection_trials(found.shape, -10.0, 10.0)


def test_hold_that_fails_on_its_glitch_alone():
    # 1.5 ps inside the limit the output switches at 1.03 times the reference and is pulled back by a quarter of the supply
    limit = -4.9
    plan = Plan(None, "CLK", "rise", 0.0, "rise", 1)

    def values(gap):
        if gap >= limit:
            return {"delay": REFERENCE * PS, "final": VDD, "lowest": VDD, "highest": VDD}
        if gap >= limit - 1.5:
            return {"delay": 1.03 * REFERENCE * PS, "final": VDD, "lowest": 0.75 * VDD, "highest": VDD}
        return {"delay": None, "final": 0.0, "lowest": 0.0, "highest": VDD}

    glitch = values(limit - 1.0)
    assert 1.03 - PUSHOUT < 0 and margin(glitch, REFERENCE, plan, VDD) == pytest.approx(0.15)
    assert not judge(glitch, REFERENCE, plan, VDD)
    found = Margin(lambda gap: margin(values(gap), REFERENCE, plan, VDD))
    high, low, _ = search(found, limit - 2.5, limit + 0.5, 64.0)
    assert limit <= high <= limit + RESOLUTION
    assert all(not judge(values(gap), REFERENCE, plan, VDD) for gap in found.tried if gap < limit)


def test_bracket_that_never_holds_raises():
    always = Margin(lambda gap: -0.1)
    with pytest.raises(BracketError, match="no failing gap down to -310"):
        search(always, -10.0, 10.0, 320.0)
    assert len(always.tried) == 6
    never = Margin(lambda gap: 0.2)
    with pytest.raises(BracketError, match="no passing gap up to 310"):
        search(never, -10.0, 10.0, 320.0)
    assert len(never.tried) == 5


def test_margin_that_is_not_a_number_raises():
    with pytest.raises(stimulus.CharacterizeError, match="not a number"):
        search(lambda gap: math.nan if gap < 0 else -0.1, -10.0, 10.0, 320.0)


def test_empty_bracket_raises():
    with pytest.raises(BracketError, match="empty"):
        search(lambda gap: 0.0, 1.0, 1.0, 320.0)


def test_resolution_stop_just_past_its_limit():
    found = Margin(lambda gap: -0.1 if gap >= 0.2 else 0.1)
    assert search(found, 0.0, RESOLUTION, 320.0) == (RESOLUTION, 0.0, 2)
    found = Margin(lambda gap: -0.1 if gap >= 0.2 else 0.1)
    _, _, trials = search(found, 0.0, RESOLUTION + 1e-9, 320.0)
    assert trials == 3


def test_step_stop_just_past_its_limit():
    shape = lambda gap: -0.1 if gap >= 1.234567 else math.inf
    found = Margin(shape)
    high, low, trials = search(found, -10.0, 10.0, 320.0, resolution=1e-12)
    assert trials == len(found.tried) == 2 + BISECTION_STEPS
    assert low < 1.234567 <= high and high - low > 1e-12
    _, _, more = search(Margin(shape), -10.0, 10.0, 320.0, resolution=1e-12, steps=BISECTION_STEPS + 1)
    assert more == 3 + BISECTION_STEPS


@pytest.mark.parametrize("sign", [1, -1])
def test_widening_reach(sign):
    # a predicted bracket of plus and minus 1 ps doubles its span from the end that holds, up to the limit
    centre, limit = 20.0, 384.0
    edge = centre - sign + sign * limit
    inside, outside = edge - 0.01 * sign, edge + 0.01 * sign
    high, low, _ = search(Margin(lambda gap: inside - gap), centre - 1, centre + 1, limit)
    assert inside <= high <= inside + RESOLUTION
    with pytest.raises(BracketError, match=f"{edge:g} ps"):
        search(Margin(lambda gap: outside - gap), centre - 1, centre + 1, limit)


def test_reach_is_the_first_point_bracket_after_its_doublings():
    assert reach(5, 5) == 320 and reach(5, 6) == 384 and reach(320, 40) == 20480
    # point (5, 6) is centred on (5, 5) and may reach 383 ps
    for transition, fits in ((382.99, True), (383.01, False)):
        def point(x, y):
            return lambda gap: (transition - gap) if y == 6 else -0.1
        if fits:
            rows, _ = search_table(point, (5,), (5, 6), known={(5, 5): 0.0})
            assert abs(rows[0][1] - transition) <= RESOLUTION
        else:
            with pytest.raises(BracketError, match="data slew 5 ps, clock slew 6 ps: no passing gap up to 383 ps"):
                search_table(point, (5,), (5, 6), known={(5, 5): 0.0})


# predicted brackets

@pytest.mark.parametrize("rows", [(5, 40, 320), (5, 300, 320)])
def test_prediction_in_proportion_to_the_slew_step(rows):
    found = {(rows[0], 5): 0.0, (rows[1], 5): 10.0}
    step = (rows[2] - rows[1]) / (rows[1] - rows[0])
    assert prediction(found, {}, rows, (5,), 2, 0) == pytest.approx(10.0 + 10.0 * step)
    along = {(5, rows[0]): 0.0, (5, rows[1]): -10.0}
    assert prediction(along, {}, (5,), rows, 0, 2) == pytest.approx(-10.0 - 10.0 * step)


def test_prediction_with_one_row_or_point_before():
    found = {(5, 5): 3.0, (5, 40): 7.0}
    assert prediction(found, {}, (5, 40), (5, 40), 0, 0) is None
    assert prediction(found, {}, (5, 40), (5, 40), 0, 1) == 3.0
    assert prediction(found, {}, (5, 40), (5, 40), 1, 0) == 3.0
    # the row's own miss at the point before is added: (40, 5) came out 2 ps over the row above
    assert prediction(found | {(40, 5): 5.0}, {}, (5, 40), (5, 40), 1, 1) == 9.0


def test_prediction_adds_the_miss_of_the_row():
    data, clock = (5, 40, 320), (5, 40)
    found = {(5, 5): 0.0, (40, 5): 7.0, (320, 5): 40.0, (5, 40): -10.0, (40, 40): -3.0}
    # 63 ps by extrapolation at (320, 5), which came out 23 ps lower, so (320, 40) is centred at 53 - 23 ps
    assert prediction(found, {}, data, clock, 2, 1) == pytest.approx(53.0 - 23.0)


def test_prediction_from_another_corner():
    data, clock = (5, 40), (5, 40)
    centres = {(5, 5): 20.0, (5, 40): 12.0, (40, 5): 30.0, (40, 40): 25.0}
    assert prediction({}, centres, data, clock, 0, 0) == 20.0
    found = {(5, 5): 14.0}
    assert prediction(found, centres, data, clock, 0, 1) == 6.0
    assert prediction(found, centres, data, clock, 1, 0) == 24.0
    found |= {(5, 40): 6.5, (40, 5): 23.0}
    assert prediction(found, centres, data, clock, 1, 1) == 18.0


def kit_like(x, y):
    """Setup that moves 29 ps from the 40 to the 320 ps data slew row, concave in data slew as the kit's DFFHQNx2 setup fall."""
    rise = 29.2 * ((x - 40) / 280) ** 0.8 if x >= 40 else -6.5 * (40 - x) / 35
    return 9.3 + rise - 0.04 * y


def test_29_ps_step_between_rows():
    index = (5, 40, 320)
    count = {}

    def point(x, y):
        true = kit_like(x, y)
        count[x, y] = 0

        def shape(gap):
            count[x, y] += 1
            return pushout(true, true - 2.0)(gap)
        return shape

    rows, trials = search_table(point, index, index)
    assert kit_like(320, 5) - kit_like(40, 5) == pytest.approx(29.2)
    for i, x in enumerate(index):
        for j, y in enumerate(index):
            assert kit_like(x, y) <= rows[i][j] <= kit_like(x, y) + RESOLUTION
    assert trials == sum(count.values())


def test_another_corner_shifted_by_15_ps():
    # the first point widens to find the shift, and every later point is centred on it
    index = (5, 40, 320)
    centres = {(x, y): kit_like(x, y) - 15.0 for x in index for y in index}
    count = {}

    def point(x, y):
        true = kit_like(x, y)
        count[x, y] = 0

        def shape(gap):
            count[x, y] += 1
            return pushout(true, true - 2.0)(gap)
        return shape

    rows, _ = search_table(point, index, index, centres=centres)
    for i, x in enumerate(index):
        for j, y in enumerate(index):
            assert kit_like(x, y) <= rows[i][j] <= kit_like(x, y) + RESOLUTION
    assert count[5, 5] >= 6 and max(count[key] for key in count if key != (5, 5)) <= 4


def test_known_points_are_kept():
    rows, trials = search_table(lambda x, y: (lambda gap: 3.0 - gap), (5, 40), (5,), known={(5, 5): 7.25})
    assert rows[0][0] == 7.25 and abs(rows[1][0] - 3.0) <= RESOLUTION and trials > 0


def test_failing_ends_leave_the_trials_as_they_were():
    # results written before the failing ends were kept are brought up to date from the cache only if every gap is the same
    index = (5, 40, 320)
    tried = {True: [], False: []}

    def point(kept):
        def margin(x, y):
            true = kit_like(x, y)
            return lambda gap: tried[kept].append((x, y, gap)) or pushout(true, true - 2.0)(gap)
        return margin

    failing = {}
    with_ends = search_table(point(True), index, index, centres={(5, 5): 3.0}, failing=failing)
    assert search_table(point(False), index, index, centres={(5, 5): 3.0}) == with_ends and tried[True] == tried[False]
    for i, x in enumerate(index):
        for j, y in enumerate(index):
            assert failing[x, y] < with_ends[0][i][j] <= failing[x, y] + RESOLUTION
            assert failing[x, y] < kit_like(x, y) <= with_ends[0][i][j]


# margin against the pass rule

def plan(output_edge, level):
    return Plan(None, "CLK", "rise", 0.0, output_edge, level)


def measured(delay, final, lowest, highest):
    return {"delay": None if delay is None else delay * PS, "final": final, "lowest": lowest, "highest": highest}


def cases():
    """Values either side of, and at, every limit, for every kind of plan."""
    tiny = 1e-6
    limit = GLITCH * VDD
    found = []
    for edge, level in (("rise", 1), ("fall", 0), (None, 1), (None, 0)):
        rail = VDD if level else 0.0
        toward = -1 if level else 1
        delays = [REFERENCE] if edge is None else [REFERENCE * PUSHOUT * (1 + step) for step in (-tiny, 0.0, tiny)] + [None, REFERENCE]
        for delay in delays:
            for final in (rail, rail + toward * (limit - tiny), rail + toward * limit, rail + toward * (limit + tiny)):
                for away in (0.0, limit - tiny, limit, limit + tiny, -0.01):
                    dip = rail + toward * away
                    lowest, highest = (min(dip, final), VDD) if level else (0.0, max(dip, final))
                    found.append((plan(edge, level), measured(delay, final, lowest, highest)))
    return found


def test_margin_sign_is_the_pass_rule():
    outcomes = set()
    for trial_plan, values in cases():
        passed = judge(values, REFERENCE, trial_plan, VDD)
        assert (margin(values, REFERENCE, trial_plan, VDD) <= 0) == passed, (trial_plan, values)
        outcomes.add(passed)
    assert outcomes == {True, False}


def test_margin_is_the_largest_criterion():
    rising = plan("rise", 1)
    assert margin(measured(REFERENCE * 1.05, VDD, VDD - 0.02 * VDD, VDD), REFERENCE, rising, VDD) == pytest.approx(-0.05)
    assert margin(measured(REFERENCE, VDD, VDD - 0.04 * VDD, VDD), REFERENCE, rising, VDD) == pytest.approx(-0.06)
    assert margin(measured(None, VDD, VDD, VDD), REFERENCE, rising, VDD) == math.inf
    assert margin(measured(REFERENCE, 0.5 * VDD, VDD, VDD), REFERENCE, rising, VDD) == math.inf
    assert margin(measured(None, 0.0, 0.0, 0.03 * VDD), REFERENCE, plan(None, 0), VDD) == pytest.approx(-0.07)


@pytest.mark.parametrize("name, value", [("final", None), ("lowest", math.nan), ("highest", math.inf), ("delay", math.nan),
                                         ("final", "0.7"), ("final", True)])
def test_garbled_measure_fails(name, value):
    values = measured(REFERENCE, VDD, VDD, VDD) | {name: value}
    for function in (judge, margin):
        with pytest.raises(stimulus.CharacterizeError, match=f"measure {name}"):
            function(values, REFERENCE, plan("rise", 1), VDD)


def test_missing_measure_fails():
    values = measured(REFERENCE, VDD, VDD, VDD)
    del values["lowest"]
    with pytest.raises(stimulus.CharacterizeError, match="measure lowest"):
        margin(values, REFERENCE, plan("rise", 1), VDD)


# one reference run per slew

class StubRace:
    def __init__(self, runner, cell, task, data_slew, clock_slew, output, point, relaxed=None):
        self.data_slew, self.clock_slew, self.given = data_slew, clock_slew, relaxed
        self.relaxed = relaxed or Reference(50.0 + data_slew + clock_slew / 1000, 10.0, 400.0)


@pytest.mark.parametrize("name, pin, follows", [("DFFHQNx2_ASAP7_75t_R", None, 1), ("DHLx1_ASAP7_75t_R", None, 0),
                                                ("ICGx2_ASAP7_75t_R", "ENA", 1)])
def test_one_reference_per_slew(monkeypatch, name, pin, follows):
    monkeypatch.setattr(constraints, "Race", StubRace)
    index = (5.0, 40.0, 320.0)
    task = ConstraintTask(name, config.corner("tt_0p70v_25c"), (), "hold", "fall", index, index, 0.72, pin=pin)
    races = Races(None, config.cell(name), task, "Q", "test")
    made = [races(x, y) for x in index for y in index]
    assert races.runs == 3 and sum(race.given is None for race in made) == 3
    for race in made:
        slew = (race.data_slew, race.clock_slew)[follows]
        assert race.relaxed == dict((entry[0], Reference(*entry[1:])) for entry in races.shared())[slew]

    # a later table or its check runs none again
    again = Races(None, config.cell(name), dataclasses.replace(task, references=races.shared()), "Q", "test")
    assert all(again(x, y).given for x in index for y in index) and again.runs == 0
