import math

import pytest

from jig_orbit.engine import config, decks, kit, spice
from jig_orbit.tables.constraints import GLITCH, PUSHOUT, ConstraintTask, Race, constraint_table, judge, margin
from jig_orbit.tables.measure import worst_of
from jig_orbit.tables.stimulus import PS, CharacterizeError, arc_pins, Plan

CELL = "DFFHQNx2_ASAP7_75t_R"
LATCH = "DHLx1_ASAP7_75t_R"
SLEW, LOAD = 5.0, 0.72


# point-by-point worst

def test_worst_of():
    first = [[1.0, 5.0], [3.0, -2.0]]
    second = [[2.0, 4.0], [3.0, -1.0]]
    assert worst_of([first, second]) == [[2.0, 5.0], [3.0, -1.0]]
    assert worst_of([second, first]) == worst_of([first, second])


def test_worst_of_bad_shapes():
    with pytest.raises(CharacterizeError):
        worst_of([])
    with pytest.raises(CharacterizeError):
        worst_of([[[1.0, 2.0]], [[1.0], [2.0]]])
    with pytest.raises(CharacterizeError):
        worst_of([[[1.0, 2.0]], [[1.0, 2.0, 3.0]]])


# second simulation of reported constraints

@pytest.fixture(scope="module")
def header():
    return tuple(kit.read_header().items())


def race(runner, task, clock_slew=SLEW):
    """A trial function over the gap on the product's own constraint point."""
    cell = config.cell(task.cell)
    inputs, outputs = arc_pins(task.cell, cell)
    runner.load(decks.render("edge", task.cell, task.corner, dict(task.header), inputs, outputs), f"recheck/{task.kind}/{task.data_edge}")
    point = Race(runner, cell, task, SLEW, clock_slew, outputs[0], "recheck")
    vdd = task.corner.vdd

    def trial(gap):
        plan, values = point.trial(gap)
        ratio = 0.0 if not plan.output_edge else math.inf if values["delay"] is None else values["delay"] / PS / point.reference
        level = vdd if plan.level else 0.0
        away = level - values["lowest"] if plan.level else values["highest"] - level
        kept = abs(values["final"] - level) <= GLITCH * vdd and away < GLITCH * vdd
        passed = judge(values, point.reference, plan, vdd)
        assert (margin(values, point.reference, plan, vdd) <= 0) == passed
        return ratio, kept, passed

    return trial


# the last case is searched from a bracket predicted by the point before it
@pytest.mark.parametrize("cell, kind, data_edge, clock_slews", [(CELL, "setup", "rise", (SLEW,)), (CELL, "setup", "fall", (SLEW,)),
                                                                (CELL, "hold", "rise", (SLEW,)), (CELL, "hold", "fall", (SLEW,)),
                                                                (LATCH, "setup", "rise", (SLEW,)), (LATCH, "hold", "fall", (SLEW,)),
                                                                (CELL, "setup", "fall", (SLEW, 40.0))])
def test_reported_value_holds(cell, kind, data_edge, clock_slews, header, tmp_path):
    corner = config.corner("tt_0p70v_25c")
    task = ConstraintTask(cell, corner, header, kind, data_edge, (SLEW,), clock_slews, LOAD)
    table = constraint_table(spice.Runner(tmp_path / "run", tmp_path / "table"), task)
    reported = table["values"][0][-1]

    # a separate cache, so that every check below is simulated again
    check = spice.Runner(tmp_path / "run", tmp_path / "check")
    trial = race(check, task, clock_slews[-1])
    ratio, kept, passed = trial(reported)
    assert passed and kept and ratio <= PUSHOUT, f"{kind} {data_edge} at {reported:.2f} ps: push-out {ratio:.3f}, kept {kept}"
    ratio, kept, passed = trial(reported - 1.0)
    assert not passed and (ratio > PUSHOUT or not kept), f"{kind} {data_edge} at {reported - 1:.2f} ps: push-out {ratio:.3f}, kept {kept}"
    assert check.hits == 0 and check.runs >= 3


# pass criteria just either side of their limits

def plan_for(output_edge, level):
    return Plan(None, "CLK", "rise", 0.0, output_edge, level)


def values(delay, final, lowest, highest):
    return {"delay": None if delay is None else delay * PS, "final": final, "lowest": lowest, "highest": highest}


def test_pushout_limit():
    plan, vdd, reference = plan_for("rise", 1), 0.7, 50.0
    assert judge(values(reference * PUSHOUT - 0.01, vdd, vdd, vdd), reference, plan, vdd)
    assert not judge(values(reference * PUSHOUT + 0.01, vdd, vdd, vdd), reference, plan, vdd)
    assert not judge(values(None, vdd, vdd, vdd), reference, plan, vdd)


def test_kept_level_limit_both_senses():
    vdd = 0.7
    high, low = plan_for(None, 1), plan_for(None, 0)
    assert judge(values(None, vdd, vdd * (1 - GLITCH) + 0.001, vdd), 50.0, high, vdd)
    assert not judge(values(None, vdd, vdd * (1 - GLITCH) - 0.001, vdd), 50.0, high, vdd)
    assert judge(values(None, 0.0, 0.0, vdd * GLITCH - 0.001), 50.0, low, vdd)
    assert not judge(values(None, 0.0, 0.0, vdd * GLITCH + 0.001), 50.0, low, vdd)
    # a dip judged against the wrong level must not pass
    assert not judge(values(None, 0.0, 0.0, 0.0), 50.0, high, vdd)


def test_final_level_limit():
    plan, vdd = plan_for("fall", 0), 0.7
    assert judge(values(40.0, vdd * GLITCH - 0.001, 0.0, vdd * GLITCH - 0.001), 50.0, plan, vdd)
    assert not judge(values(40.0, vdd * GLITCH + 0.001, 0.0, vdd * GLITCH + 0.001), 50.0, plan, vdd)
