import math

import pytest

from jig_orbit.engine import config, spice
from jig_orbit.tables import run
from jig_orbit.tables.constraints import decide

BOUND = 2.0
NOMINAL = (0.7, 25.0)


class Margin:
    """A cell whose least passing gap is `bound`; it records every gap tried."""

    def __init__(self, bound, stores=True, aborts=()):
        self.bound, self.stores, self.aborts, self.tried = bound, stores, aborts, []

    def passes(self, gap):
        self.tried.append(gap)
        if any(math.isclose(gap, at) for at in self.aborts):
            raise spice.SpiceError(f"point, gap {gap:g} ps: the transient was aborted: timestep too small")
        return self.stores and gap >= self.bound


# the decided check

@pytest.mark.parametrize("offset", [1.9, -1.9])
def test_a_point_within_the_bound_holds(offset):
    cell = Margin(10.0 + offset)
    assert decide(cell.passes, 10.0, BOUND) == {"passes_above": True, "fails_below": True}
    assert cell.tried == [12.0, 8.0]


def test_a_point_past_the_bound_above_misses_before_the_earlier_trial():
    cell = Margin(12.1)
    assert decide(cell.passes, 10.0, BOUND) == {"passes_above": False, "fails_below": None}
    assert cell.tried == [12.0]


def test_a_point_past_the_bound_below_misses():
    cell = Margin(7.9)
    assert decide(cell.passes, 10.0, BOUND) == {"passes_above": True, "fails_below": False}
    assert cell.tried == [12.0, 8.0]


def test_a_trial_that_does_not_store_the_value_misses():
    cell = Margin(10.0, stores=False)
    assert decide(cell.passes, 10.0, BOUND)["passes_above"] is False


@pytest.mark.parametrize("aborted", [12.0, 8.0])
def test_an_aborted_trial_misses_and_is_named(aborted):
    found = decide(Margin(10.0, aborts=(aborted,)).passes, 10.0, BOUND)
    assert found["passes_above"] is False and "timestep too small" in found["aborted"]


def test_an_aborted_point_grows_the_table_and_says_why(monkeypatch):
    def table(runner, task):
        return {"values": [[0.0 for _ in task.clock_slews] for _ in task.data_slews],
                "failing": tuple(((x, y), -0.5) for x in task.data_slews for y in task.clock_slews), "trials": 0, "references": ()}

    def check(runner, task):
        found = []
        for x, y, estimate in task.points:
            outcome = {"passes_above": True, "fails_below": True}
            if (x, y) == (40, 14.1) and task.table.kind == "setup" and task.table.data_edge == "rise":
                outcome = {"passes_above": False, "fails_below": None, "aborted": "timestep too small"}
            found.append({"data_slew": x, "clock_slew": y, "table": estimate} | outcome)
        return found

    monkeypatch.setattr(spice, "fan_out", lambda function, arguments, jobs=None, label="": [function(None, argument) for argument in arguments])
    monkeypatch.setattr(run.constraints, "constraint_table", table)
    monkeypatch.setattr(run.constraints, "constraint_check", check)
    groups = run.constraint_groups("DFFHQNx2_ASAP7_75t_R", config.cell("DFFHQNx2_ASAP7_75t_R"), config.corner("tt_0p70v_25c"), (),
                                   {"constraint_slew": [5, 40, 320]}, 0.72, 1)
    setup = next(group for group in groups if group["timing_type"] == "setup_rising")
    assert setup["index_2"] == [5, 14.1, 40, 320]
    assert "undecided, a trial was aborted: timestep too small" in setup["check"][0]["missed"][0]


# bracket centres from the corners built before

def corner(name):
    return config.corner(name)


def plane(at):
    return 3.0 + 10.0 * math.log(at.vdd / 0.7) - 4.0 * (at.temp - 25.0) / 100.0


def test_two_corners_give_the_last_value():
    known = [(corner("tt_0p56v_m40c"), 5.0), (corner("tt_0p77v_125c"), 7.0)]
    assert run.centre_value(known, corner("tt_0p70v_25c"), NOMINAL) == 7.0


def test_three_corners_give_the_plane_through_them():
    built = [corner(name) for name in ("tt_0p56v_m40c", "tt_0p77v_125c", "tt_0p56v_25c")]
    for target in ("tt_0p70v_25c", "tt_0p63v_m55c"):
        found = run.centre_value([(at, plane(at)) for at in built], corner(target), NOMINAL)
        assert found == pytest.approx(plane(corner(target)), abs=1e-9)


def test_a_term_joins_when_the_corners_give_it_full_rank():
    # with four corners the u t term is fitted, so a surface with that term is met exactly off the corners
    surface = lambda at: plane(at) + 6.0 * math.log(at.vdd / 0.7) * (at.temp - 25.0) / 100.0
    built = [corner(name) for name in ("tt_0p56v_m40c", "tt_0p77v_125c", "tt_0p56v_125c", "tt_0p77v_m40c")]
    target = corner("tt_0p63v_m55c")
    assert run.centre_value([(at, surface(at)) for at in built], target, NOMINAL) == pytest.approx(surface(target), abs=1e-9)
    assert run.centre_value([(at, surface(at)) for at in built[:3]], target, NOMINAL) != pytest.approx(surface(target), abs=1e-3)


def test_corners_of_one_supply_fit_what_they_can():
    # three temperatures at one supply cannot give u, so the model falls back to the terms they fit
    built = [corner(name) for name in ("tt_0p70v_m40c", "tt_0p70v_25c", "tt_0p70v_125c")]
    line = lambda at: 4.0 + 2.0 * (at.temp - 25.0) / 100.0
    assert run.centre_value([(at, line(at)) for at in built], corner("tt_0p70v_m55c"), NOMINAL) == pytest.approx(line(corner("tt_0p70v_m55c")))


def entries(value):
    return [{"pin": "D", "timing_type": "setup_rising", "index_1": [5, 40], "index_2": [5, 40],
             "rise_constraint": [[value, value + 1], [value + 2, value + 3]], "fall_constraint": [[value] * 2] * 2}]


def test_model_centres_take_only_the_corners_that_hold_a_point():
    built = [(corner("tt_0p56v_m40c"), entries(1.0)), (corner("tt_0p77v_125c"), entries(2.0)), (corner("tt_0p56v_25c"), entries(3.0))]
    # the last corner lacks the point at 40 and 40 ps
    built[2][1][0]["index_1"], built[2][1][0]["rise_constraint"] = [5], [[3.0, 4.0]]
    found = dict(run.model_centres(built, corner("tt_0p70v_25c"), NOMINAL)[("D", "setup")]["rise"])
    assert found[40, 40] == 2.0 + 3
    assert found[5, 5] != 3.0
