import argparse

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
