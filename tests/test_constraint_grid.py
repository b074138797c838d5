import math

import pytest

from jig_orbit.engine import config, spice
from jig_orbit.tables import constraints, run, stimulus


def serial(function, arguments, jobs=None, label=""):
    return [function(None, argument) for argument in arguments]


def install(monkeypatch, surface, width=lambda task: 0.5):
    """Stand-ins for the ngspice work: the table and the check read the true constraint of a task off `surface`, and the
    last bracket of a point is `width(task)` wide."""

    def table(runner, task):
        values = [[surface(task, x, y) for y in task.clock_slews] for x in task.data_slews]
        failing = tuple(((x, y), value - width(task)) for x, row in zip(task.data_slews, values)
                        for y, value in zip(task.clock_slews, row) if (x, y) not in dict(task.known))
        return {"values": values, "failing": failing, "trials": 0, "references": ()}

    def check(runner, task):
        found = []
        for x, y, estimate in task.points:
            true = surface(task.table, x, y)
            found.append({"data_slew": x, "clock_slew": y, "table": estimate,
                          "passes_above": estimate + task.bound >= true, "fails_below": estimate - task.bound < true})
        return found

    monkeypatch.setattr(spice, "fan_out", serial)
    monkeypatch.setattr(constraints, "constraint_table", table)
    monkeypatch.setattr(constraints, "constraint_check", check)


def groups(monkeypatch, surface, slews=(5, 40, 320)):
    install(monkeypatch, lambda task, x, y: surface(task.kind, task.data_edge, x, y))
    cell = config.cell("DFFHQNx2_ASAP7_75t_R")
    corner = config.corner("tt_0p70v_25c")
    return {group["timing_type"]: group for group in
            run.constraint_groups("DFFHQNx2_ASAP7_75t_R", cell, corner, (), {"constraint_slew": list(slews)}, 0.72, 1)}


def test_planar_surface_adds_nothing(monkeypatch):
    found = groups(monkeypatch, lambda kind, edge, x, y: 0.05 * x - 0.03 * y + (2 if edge == "rise" else -1))
    for group in found.values():
        assert group["index_1"] == [5, 40, 320] and group["index_2"] == [5, 40, 320]
        assert len(group["check"]) == 1 and not group["check"][0]["missed"]


def test_bend_along_data_slew_adds_its_midpoint(monkeypatch):
    # flat from 40 ps up, rising before: the 5 to 40 ps interval is concave in linear slew
    surface = lambda kind, edge, x, y: (12.0 * min(x, 40) / 40) ** 0.5 * 12 if kind == "setup" else 0.0
    found = groups(monkeypatch, surface)
    setup = found["setup_rising"]
    assert 14.1 in setup["index_1"]
    assert setup["index_2"] == [5, 40, 320]
    assert found["hold_rising"]["index_1"] == [5, 40, 320]


def test_bend_along_clock_slew_adds_its_midpoint(monkeypatch):
    surface = lambda kind, edge, x, y: -(12.0 * min(y, 40) / 40) ** 0.5 * 12 if kind == "hold" and edge == "fall" else 0.0
    found = groups(monkeypatch, surface)
    hold = found["hold_rising"]
    assert 14.1 in hold["index_2"] and hold["index_1"] == [5, 40, 320]


def miss_at_middle(size):
    """A kink at the geometric middle of 40 to 320 ps along data slew, missing linear interpolation there by `size` ps."""
    middle = math.sqrt(40 * 320)
    share = (middle - 40) / 280
    def surface(kind, edge, x, y):
        if kind != "setup" or edge != "rise":
            return 0.0
        line = 0.0
        if 40 <= x <= 320:
            line = size / (1 - share) * (x - 40) / (middle - 40) if x <= middle else size / (1 - share) * (320 - x) / (320 - middle)
            line *= (1 - share)
        return line
    return surface


def test_miss_just_inside_the_bound_passes(monkeypatch):
    found = groups(monkeypatch, miss_at_middle(1.9))
    assert found["setup_rising"]["index_1"] == [5, 40, 320]


def test_miss_just_past_the_bound_grows_the_index(monkeypatch):
    found = groups(monkeypatch, miss_at_middle(2.1))
    assert 113.1 in found["setup_rising"]["index_1"]
    assert found["setup_rising"]["check"][0]["missed"]
    assert not found["setup_rising"]["check"][-1]["missed"]


def test_optimistic_and_pessimistic_misses_both_count(monkeypatch):
    for sign in (1, -1):
        found = groups(monkeypatch, lambda kind, edge, x, y, sign=sign: sign * miss_at_middle(3.0)(kind, edge, x, y))
        words = found["setup_rising"]["check"][0]["missed"][0]
        assert ("optimistic" if sign > 0 else "pessimistic") in words


def test_miss_that_never_closes_fails_the_build(monkeypatch):
    # every point off the first index sits 10 ps away, so no added point closes the gap
    surface = lambda kind, edge, x, y: 0.0 if kind != "setup" or x in (5, 40, 320) else 10.0
    with pytest.raises(stimulus.CharacterizeError, match="still misses after"):
        groups(monkeypatch, surface)


def test_geometric_midpoints():
    assert run.geometric_midpoints([5, 40, 320]) == [14.1, 113.1]
    assert run.geometric_midpoints([5, 80]) == [20.0]


def test_centre_miss_with_straight_edges_adds_both_midpoints(monkeypatch):
    # zero on every index line, so only the centres of cells see it
    surface = lambda kind, edge, x, y: (5.0 * math.sin(math.pi * (x - 5) / 35) * math.sin(math.pi * (y - 5) / 35)
                                        if kind == "hold" and x <= 40 and y <= 40 else 0.0)
    found = groups(monkeypatch, surface)
    hold = found["hold_rising"]
    assert 14.1 in hold["index_1"] and 14.1 in hold["index_2"]
    assert found["setup_rising"]["index_1"] == [5, 40, 320]


# side states of the scan select

def select_groups(monkeypatch, states, widths=(0.5, 0.5)):
    """Groups of SDFHx1, with the rising setup of SE read off `states[variant]` and every other table flat."""
    install(monkeypatch, lambda task, x, y: states[task.variant](x, y) if (task.pin, task.kind, task.data_edge) == ("SE", "setup", "rise")
            else 0.0, lambda task: widths[task.variant])
    name = "SDFHx1_ASAP7_75t_R"
    found = run.constraint_groups(name, config.cell(name), config.corner("tt_0p70v_25c"), (), {"constraint_slew": [5, 40, 320]}, 0.72, 1)
    return {(group["pin"], group["timing_type"]): group for group in found}


def plane(x, y):
    return 0.02 * x - 0.01 * y + 3.0


def raised(x, y):
    return plane(x, y) + 10.0


def peaked(x, y):
    """5 ps under the plane on the index, rising to 3 ps over it at the middle of 40 to 320 ps data slew."""
    middle = 113.1
    rise = 8.0 * ((x - 40) / (middle - 40) if 40 <= x <= middle else (320 - x) / (320 - middle) if middle < x <= 320 else 0.0)
    return plane(x, y) - 5.0 + rise


@pytest.mark.parametrize("order", [0, 1])
def test_kept_table_follows_the_worse_state_point_by_point(monkeypatch, order):
    states = [lambda x, y: 0.01 * x, lambda x, y: 0.01 * y][::1 if order == 0 else -1]
    select = select_groups(monkeypatch, states)[("SE", "setup_rising")]
    assert select["side_states"] == 2
    assert select["rise_constraint"] == [[max(0.01 * x, 0.01 * y) for y in (5, 40, 320)] for x in (5, 40, 320)]
    assert select["index_1"] == [5, 40, 320] and not select["check"][-1]["missed"]


@pytest.mark.parametrize("order", [0, 1])
def test_check_passes_when_the_table_fails_below_only_the_worse_state(monkeypatch, order):
    # the lower state sits 10 ps under the kept table, which is no miss because the worse state bounds it
    select = select_groups(monkeypatch, [raised, plane][::1 if order == 0 else -1])[("SE", "setup_rising")]
    assert select["rise_constraint"] == [[raised(x, y) for y in (5, 40, 320)] for x in (5, 40, 320)]
    assert len(select["check"]) == 1 and not select["check"][0]["missed"]


@pytest.mark.parametrize("order", [0, 1])
def test_check_judges_the_table_against_every_state(monkeypatch, order):
    # the peaked state is under the kept table at every index point but over it by 3 ps between two of them
    select = select_groups(monkeypatch, [plane, peaked][::1 if order == 0 else -1])[("SE", "setup_rising")]
    first = select["check"][0]["missed"]
    assert first and all("optimistic" in words for words in first)
    assert 113.1 in select["index_1"] and select["index_2"] == [5, 40, 320]
    assert not select["check"][-1]["missed"]
    assert select["rise_constraint"][select["index_1"].index(113.1)] == [pytest.approx(peaked(113.1, y)) for y in (5, 40, 320)]


@pytest.mark.parametrize("order", [0, 1])
def test_failing_ends_are_kept_for_every_state_and_round(monkeypatch, order):
    # brackets 0.5 ps wide in one state and 0.2 ps in the other, so each failing end shows its state; the peaked state
    # is the larger only on the row that the second round adds
    states, widths = [plane, peaked][::1 if order == 0 else -1], (0.5, 0.2)[::1 if order == 0 else -1]
    select = select_groups(monkeypatch, states, widths)[("SE", "setup_rising")]
    assert select["index_1"] == [5, 40, 113.1, 320] and len(select["check"]) == 2
    kept = [[(peaked(x, y) - 0.2 if x == 113.1 else plane(x, y) - 0.5) for y in select["index_2"]] for x in select["index_1"]]
    assert select["rise_constraint_failing"] == [[pytest.approx(value) for value in row] for row in kept]
    for state, width, own in zip(select["state_tables"], widths, states):
        assert state["rise_constraint_failing"] == [[pytest.approx(own(x, y) - width) for y in select["index_2"]] for x in select["index_1"]]
        assert state["fall_constraint_failing"] == [[-width] * 3] * 4
    assert select["fall_constraint_failing"] == [[-0.2] * 3] * 4


# reference runs shared by a table, its check and its next round

def test_references_go_to_the_check_and_the_next_round(monkeypatch):
    install(monkeypatch, lambda task, x, y: miss_at_middle(2.1)(task.kind, task.data_edge, x, y))
    tables, checks = [], []

    def table(runner, task):
        tables.append(task)
        ran = tuple((y, 50.0 + y, 10.0, 400.0) for y in task.clock_slews if y not in {entry[0] for entry in task.references})
        values = [[miss_at_middle(2.1)(task.kind, task.data_edge, x, y) for y in task.clock_slews] for x in task.data_slews]
        failing = tuple(((x, y), value - 0.5) for x, row in zip(task.data_slews, values) for y, value in zip(task.clock_slews, row))
        return {"values": values, "failing": failing, "trials": len(ran), "references": tuple(sorted(task.references + ran))}

    check = constraints.constraint_check

    def recorded(runner, task):
        checks.append(task)
        return check(runner, task)

    monkeypatch.setattr(constraints, "constraint_table", table)
    monkeypatch.setattr(constraints, "constraint_check", recorded)
    run.constraint_groups("DFFHQNx2_ASAP7_75t_R", config.cell("DFFHQNx2_ASAP7_75t_R"), config.corner("tt_0p70v_25c"), (),
                          {"constraint_slew": [5, 40, 320]}, 0.72, 1)
    shared = tuple((y, 50.0 + y, 10.0, 400.0) for y in (5, 40, 320))
    first = [task for task in tables if not task.references]
    assert len(first) == 4
    assert all(task.table.references == shared for task in checks)
    later = [task for task in tables if task.references]
    assert len(later) == 2 and all(task.references == shared and task.kind == "setup" for task in later)


def test_centres_of_a_built_corner_reach_every_side_state(monkeypatch):
    install(monkeypatch, lambda task, x, y: 0.0)
    tables = []
    table = constraints.constraint_table

    def recorded(runner, task):
        tables.append(task)
        return table(runner, task)

    monkeypatch.setattr(constraints, "constraint_table", recorded)
    name = "SDFHx1_ASAP7_75t_R"
    built = [{"pin": "SE", "timing_type": "setup_rising", "index_1": [5, 40], "index_2": [5, 80],
              "rise_constraint": [[1.0, 2.0], [3.0, 4.0]], "fall_constraint": [[-1.0, -2.0], [-3.0, -4.0]]}]
    centres = run.corner_centres(built)
    assert centres == {("SE", "setup"): {"rise": (((5, 5), 1.0), ((5, 80), 2.0), ((40, 5), 3.0), ((40, 80), 4.0)),
                                         "fall": (((5, 5), -1.0), ((5, 80), -2.0), ((40, 5), -3.0), ((40, 80), -4.0))}}
    run.constraint_groups(name, config.cell(name), config.corner("tt_0p70v_25c"), (), {"constraint_slew": [5, 80]}, 0.72, 1,
                          centres=centres)
    select = [task for task in tables if (task.pin, task.kind) == ("SE", "setup")]
    assert len(select) == 4 and {task.variant for task in select} == {0, 1}
    assert all(task.centres == centres["SE", "setup"][task.data_edge] for task in select)
    assert all(task.centres == () for task in tables if (task.pin, task.kind) != ("SE", "setup"))
