import argparse
import dataclasses

import pytest

from jig_orbit.engine import config, kit
from jig_orbit.tables import constraints, searchcheck
from jig_orbit.tables.constraints import ConstraintTask
from jig_orbit.tables.search import RESOLUTION

INDEX = (5.0, 40.0, 320.0)


def true_value(x, y):
    return 0.1 * x - 0.05 * y + 3.0


class FakeRunner:
    def load(self, deck, name):
        self.name = name


class FakeRaces:
    def __init__(self, runner, cell, task, output, label):
        self.task = task

    def __call__(self, data_slew, clock_slew):
        race = type("Race", (), {})()
        race.passes = lambda gap: gap >= true_value(data_slew, clock_slew)
        return race


def task():
    return ConstraintTask("DFFHQNx2_ASAP7_75t_R", config.corner("tt_0p70v_25c"), tuple(kit.read_header().items()), "setup", "rise",
                          INDEX, INDEX, 0.72)


@pytest.mark.parametrize("offset", [0.3, -0.3])
def test_compare_finds_the_fine_value(monkeypatch, offset):
    def table(runner, job):
        values = [[true_value(x, y) + offset for y in INDEX] for x in INDEX]
        return {"values": values, "trials": 45, "references": ((5.0, 50.0, 10.0, 400.0),)}

    monkeypatch.setattr(constraints, "constraint_table", table)
    monkeypatch.setattr(constraints, "Races", FakeRaces)
    found = searchcheck.compare(FakeRunner(), (task(), ((5.0, 5.0), (320.0, 40.0))))
    assert found["points"] == 9 and found["trials"] == 45 and found["references"] == 1
    for row in found["rows"]:
        true = true_value(row["data_slew"], row["clock_slew"])
        assert true <= row["fine"] <= true + searchcheck.FINE
        assert row["search"] == pytest.approx(true + offset)


def result(difference):
    return {"rows": [{"data_slew": 5.0, "clock_slew": 5.0, "search": 10.0 + difference, "fine": 10.0, "fine_trials": 12}],
            "trials": 18, "references": 1, "points": 3}


@pytest.mark.parametrize("difference, code", [(RESOLUTION - 0.01, 0), (RESOLUTION + 0.01, 1), (-RESOLUTION + 0.01, 0),
                                              (-RESOLUTION - 0.01, 1)])
def test_difference_just_either_side_of_the_stop(capsys, difference, code):
    assert searchcheck.print_comparison([task()], [result(difference)]) == code
    text = capsys.readouterr().out
    assert f"{abs(difference):.3f} ps" in text and "6.00 transients a point" in text


def test_worst_difference_in_either_order(capsys):
    for results in ([result(0.1), result(-0.4)], [result(-0.4), result(0.1)]):
        assert searchcheck.print_comparison([task(), task()], results) == 0
        assert "worst difference 0.400 ps" in capsys.readouterr().out


def test_spread_in_either_order(capsys):
    rows = [{"slew": 5.0, "others": [5.0, 10.0], "delays": [50.0, 50.07], "follows": "clock"},
            {"slew": 40.0, "others": [5.0, 10.0], "delays": [60.02, 60.0], "follows": "clock"}]
    for order in (rows, rows[::-1]):
        assert searchcheck.print_spread([task()], [order]) == 0
        assert "largest spread 0.070 ps" in capsys.readouterr().out


@pytest.mark.parametrize("text", ["5", "5,x", "5,5,5", ""])
def test_garbled_point(text):
    with pytest.raises(argparse.ArgumentTypeError):
        searchcheck.parse_pair(text)


@pytest.mark.parametrize("text", ["5", "40,5", "5,5,40", "0,5", "5,x"])
def test_garbled_index(text):
    with pytest.raises(argparse.ArgumentTypeError):
        searchcheck.parse_index(text)


def test_point_off_the_index_fails(capsys):
    assert searchcheck.main(["--corner", "tt_0p70v_25c", "--cell", "DFFHQNx2_ASAP7_75t_R", "--point", "5,7"]) == 1
    assert "not on the index" in capsys.readouterr().err


def test_no_matching_table_fails(capsys):
    assert searchcheck.main(["--corner", "tt_0p70v_25c", "--cell", "INVx1_ASAP7_75t_R"]) == 1
    assert "no constraint table" in capsys.readouterr().err


def test_unknown_corner_fails(capsys):
    assert searchcheck.main(["--corner", "nokit_0p70v_25c", "--cell", "DFFHQNx2_ASAP7_75t_R"]) == 1


# decided check against a full search

BOUND = 2.0


def in_process(monkeypatch):
    monkeypatch.setattr(searchcheck.spice, "fan_out",
                        lambda function, arguments, jobs=None, label="": [function(FakeRunner(), argument) for argument in arguments])


def stand_in(least, crossing=None, step=False):
    """Races that pass from `least(data, clock)` on; the margin crosses 0 at `crossing` where it is given, and jumps
    from +1 to -1 there where `step` is set, as a trial that did not store the value does."""
    crossing = crossing or least

    class Races:
        runs = 0

        def __init__(self, runner, cell, task, output, label):
            pass

        def __call__(self, data_slew, clock_slew):
            race = type("Race", (), {})()
            at = crossing(data_slew, clock_slew)
            race.passes = lambda gap: gap >= least(data_slew, clock_slew)
            race.margin = (lambda gap: -1.0 if gap >= at else 1.0) if step else (lambda gap: at - gap)
            return race

    return Races


def offset_table(monkeypatch, offset):
    def table(runner, task):
        return {"values": [[true_value(x, y) + offset for y in task.clock_slews] for x in task.data_slews], "trials": 54,
                "references": ((5.0, 50.0, 10.0, 400.0),)}

    monkeypatch.setattr(constraints, "constraint_table", table)


@pytest.mark.parametrize("step", [False, True])
@pytest.mark.parametrize("offset, within", [(-4.0, False), (1.0, True)])
def test_a_point_on_each_side_of_the_line(monkeypatch, offset, within, step):
    offset_table(monkeypatch, offset)
    monkeypatch.setattr(constraints, "Races", stand_in(true_value, step=step))
    found = searchcheck.decided(FakeRunner(), task())
    assert len(found["rows"]) == 16 and found["table_points"] == 9
    for row in found["rows"]:
        assert row["table"] == pytest.approx(true_value(row["data_slew"], row["clock_slew"]) + offset)
        assert "fine" not in row
        distance, inside, held = searchcheck.verdict(row, BOUND)
        assert distance == pytest.approx(-offset, abs=RESOLUTION)
        assert (inside, held) == (within, within)
        assert row["decided_trials"] == (2 if within else 1)


@pytest.mark.parametrize("offset, within", [(-2.1, False), (-1.9, True), (2.1, False), (1.9, True)])
def test_a_point_near_the_line_is_judged_on_the_fine_value(monkeypatch, offset, within):
    offset_table(monkeypatch, offset)
    monkeypatch.setattr(constraints, "Races", stand_in(true_value))
    for row in searchcheck.decided(FakeRunner(), task())["rows"]:
        true = true_value(row["data_slew"], row["clock_slew"])
        assert true <= row["fine"] <= true + searchcheck.FINE
        assert row["fine_trials"] > 0
        assert searchcheck.verdict(row, BOUND)[1:] == (within, within)


@pytest.mark.parametrize("value, failing, near", [(2.5, 2.0, True), (2.51, 2.01, False), (1.5, 1.0, True), (1.49, 0.99, False),
                                                  (-1.5, -2.0, True), (-1.49, -1.99, False), (3.0, 2.0, True)])
def test_ambiguous_just_either_side_of_the_stop(value, failing, near):
    assert searchcheck.ambiguous(value, failing, 0.0, BOUND) is near


@pytest.mark.parametrize("value, within", [(12.0, True), (12.01, False), (8.01, True), (8.0, False)])
def test_within_the_bound_just_either_side(value, within):
    row = {"table": 10.0, "search": value, "passes_above": True, "fails_below": True}
    assert searchcheck.verdict(row, BOUND)[1] is within


@pytest.mark.parametrize("search, fine, within", [(12.3, 11.95, True), (12.2, 12.05, False)])
def test_the_fine_value_decides_over_the_search(search, fine, within):
    row = {"table": 10.0, "search": search, "fine": fine, "passes_above": True, "fails_below": True}
    assert searchcheck.verdict(row, BOUND)[1] is within


def decided_row(table, value, above=True, below=True, **more):
    return {"data_slew": 14.1, "clock_slew": 5.0, "table": table, "search": value, "passes_above": above,
            "fails_below": below if above else None, "decided_trials": 2 if above else 1, "search_trials": 8} | more


def decided_result(*rows):
    return {"rows": list(rows), "table_trials": 63, "table_points": 9, "references": 2}


def test_every_count_and_a_failure_within_the_bound_costs_only_time(capsys):
    rows = (decided_row(10.0, 13.0, above=False), decided_row(10.0, 11.0), decided_row(10.0, 11.0, below=False),
            decided_row(10.0, 10.9, fine=10.92, fine_trials=5))
    assert searchcheck.print_decided([task()], [decided_result(*rows)]) == 0
    text = capsys.readouterr().out
    assert "1 failed the check, 0 passed it (disagreements)" in text
    assert "2 passed the check, 1 failed it" in text
    assert "failed within the bound:" in text and "distance +1.000 ps, check miss below" in text
    assert "decided check: 1.75 transients a point, full search: 8.00" in text and "5.00 more at each of 1 points" in text


def test_a_disagreement_is_listed_and_fails(capsys):
    rows = (decided_row(10.0, 11.0), decided_row(10.0, 12.6, fine=12.51, fine_trials=5))
    assert searchcheck.print_decided([task()], [decided_result(*rows)]) == 1
    assert "disagreement: DFFHQNx2_ASAP7_75t_R None setup rise (side state 0) at data 14.1 ps, clock 5 ps: table 10.000 ps, " \
           "search 12.600 ps, fine 12.510 ps, distance +2.510 ps, check holds" in capsys.readouterr().out


def test_an_undecided_point_fails(capsys):
    row = {"data_slew": 14.1, "clock_slew": 5.0, "table": 10.0, "error": "the transient was aborted: timestep too small"}
    assert searchcheck.print_decided([task()], [decided_result(decided_row(10.0, 11.0), row)]) == 1
    assert "undecided: DFFHQNx2_ASAP7_75t_R" in capsys.readouterr().out


def test_no_point_fails(capsys):
    assert searchcheck.print_decided([task()], [decided_result()]) == 1


def test_worst_distances_in_either_order(capsys):
    rows = [decided_row(10.0, 11.2), decided_row(10.0, 8.5), decided_row(10.0, 13.0, above=False), decided_row(10.0, 5.0, below=False)]
    for order in (rows, rows[::-1]):
        assert searchcheck.print_decided([task()], [decided_result(*order)]) == 0
        text = capsys.readouterr().out
        assert "largest distance -5.000 ps" in text
        assert "largest distance of a point that passed -1.500 ps" in text
        assert "least distance of a point that failed +3.000 ps" in text


@pytest.mark.parametrize("crossing, code", [(None, 0), (lambda x, y: true_value(x, y) + 5.0, 1)])
def test_a_check_that_passes_far_from_the_search_fails_the_command(monkeypatch, capsys, crossing, code):
    offset_table(monkeypatch, 0.0)
    monkeypatch.setattr(constraints, "Races", stand_in(true_value, crossing))
    in_process(monkeypatch)
    assert searchcheck.main(["--decided", "--corner", "tt_0p70v_25c", "--cell", "DFFHQNx2_ASAP7_75t_R", "--kind", "setup",
                             "--edge", "rise"]) == code
    text = capsys.readouterr().out
    assert f"{16 if code else 0} passed it (disagreements)" in text
    assert ("disagreement:" in text) is bool(code)


def test_decided_takes_no_point(capsys):
    assert searchcheck.main(["--decided", "--corner", "tt_0p70v_25c", "--cell", "DFFHQNx2_ASAP7_75t_R", "--point", "5,5"]) == 1
    assert capsys.readouterr().err.startswith("jig_orbit.tables.searchcheck: --decided runs every check point")


def test_one_mode_at_a_time():
    with pytest.raises(SystemExit):
        searchcheck.main(["--decided", "--placement", "--corner", "tt_0p70v_25c", "--cell", "DFFHQNx2_ASAP7_75t_R"])


# hold placement

def hold_value(data_slew, clock_slew, relaxed_slew):
    return true_value(data_slew, clock_slew) + 0.001 * relaxed_slew


class PlacedRace:
    def __init__(self, runner, cell, task, data_slew, clock_slew, output, point, relaxed=None, relaxed_slew=None):
        self.relaxed, self.relaxed_slew = relaxed, relaxed_slew
        self.passes = lambda gap: gap >= hold_value(data_slew, clock_slew, relaxed_slew)


class PlacedRaces:
    def __init__(self, runner, cell, task, output, label):
        self.task = task

    def __call__(self, data_slew, clock_slew):
        return PlacedRace(None, None, self.task, data_slew, clock_slew, None, None, ("reference", clock_slew), max(self.task.data_slews))


def hold_task():
    return dataclasses.replace(task(), kind="hold")


def test_placement_bisects_both_placements_with_one_reference(monkeypatch):
    made = []
    monkeypatch.setattr(constraints, "Races", PlacedRaces)
    monkeypatch.setattr(constraints, "Race", lambda *given, **named: made.append(PlacedRace(*given, **named)) or made[-1])
    rows = searchcheck.placement(FakeRunner(), (hold_task(), ((5.0, 40.0), (40.0, 320.0))))
    assert [race.relaxed for race in made] == [("reference", 40.0), ("reference", 320.0)]
    for row in rows:
        x, y = row["data_slew"], row["clock_slew"]
        assert row["relaxed_slew"] == 320.0
        assert hold_value(x, y, x) <= row["own"] <= hold_value(x, y, x) + searchcheck.FINE
        assert hold_value(x, y, 320.0) <= row["shared"] <= hold_value(x, y, 320.0) + searchcheck.FINE


def placed(difference, data_slew=5.0):
    return {"data_slew": data_slew, "clock_slew": 40.0, "relaxed_slew": 320.0, "own": 0.0, "shared": difference,
            "own_trials": 14, "shared_trials": 14}


def test_largest_placement_difference_keeps_its_sign_in_either_order(capsys):
    rows = [placed(0.05), placed(-0.08, 40.0)]
    for order in (rows, rows[::-1]):
        assert searchcheck.print_placement([hold_task()], [order]) == 0
        assert "largest difference -0.080 ps, DFFHQNx2_ASAP7_75t_R None hold rise (side state 0) at data 40 ps" in capsys.readouterr().out


@pytest.mark.parametrize("difference, code", [(0.099, 0), (0.1, 1), (-0.099, 0), (-0.1, 1)])
def test_placement_difference_just_either_side_of_the_bound(capsys, difference, code):
    assert searchcheck.print_placement([hold_task()], [[placed(difference)]]) == code
    assert ("moved:" in capsys.readouterr().out) is bool(code)


def test_no_placement_point_fails():
    assert searchcheck.print_placement([hold_task()], [[]]) == 1


def test_placement_needs_a_flop_hold_table(capsys):
    assert searchcheck.main(["--placement", "--corner", "tt_0p70v_25c", "--cell", "DHLx1_ASAP7_75t_R"]) == 1
    assert "no flip-flop hold table" in capsys.readouterr().err


def test_placement_points_by_default(monkeypatch, capsys):
    given = []
    monkeypatch.setattr(searchcheck.spice, "fan_out",
                        lambda function, arguments, jobs=None, label="": given.extend(arguments) or [[] for _ in arguments])
    searchcheck.main(["--placement", "--corner", "tt_0p70v_25c", "--cell", "DFFHQNx2_ASAP7_75t_R", "--kind", "hold"])
    assert [task.data_edge for task, _ in given] == ["rise", "fall"]
    assert given[0][1] == tuple((x, y) for x in (5.0, 40.0) for y in INDEX)
