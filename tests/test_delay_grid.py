import math

import pytest

from jig_orbit.engine import cells, config, kit, spice
from jig_orbit.tables import measure, run, stimulus

CORNER = "tt_0p70v_25c"
TABLES = [(edge, kind) for edge in run.EDGES for kind in ("delay", "slew")]


def planar(x, y):
    return 20.0 + 0.1 * x + 2.0 * y


def install(monkeypatch, surface, labels=None):
    """Stand-ins for the ngspice work: every table row reads (side state, edge, kind, slew, load) off `surface`."""

    def serial(function, arguments, jobs=None, label=""):
        if labels is not None:
            labels.append(label.split(" ", 2)[-1])
        return [function(None, argument) for argument in arguments]

    def table(runner, task):
        return {kind: [[surface(task.variant, task.output_edge, kind, slew, load) for load in task.loads] for slew in task.slews]
                for kind in ("delay", "slew")}

    monkeypatch.setattr(spice, "fan_out", serial)
    monkeypatch.setattr(measure, "delay_table", table)


def arcs(monkeypatch, surface, slews, loads, cell="INVx1_ASAP7_75t_R", refine_grid=True, labels=None):
    install(monkeypatch, surface, labels)
    grid = {"delay_slew": list(slews), "load": list(loads), "load_large": list(loads)}
    return run.arc_tables(cell, config.cell(cell), config.corner(CORNER), (), grid, 1, refine_grid)


def measure_of(surface):
    def measure(slews, loads, label):
        return {edge: {kind: [[surface(edge, kind, x, y) for y in loads] for x in slews] for kind in ("delay", "slew")}
                for edge in run.EDGES}
    return measure


def tent(x, low, high):
    """1 at the middle of low to high, falling to 0 at both ends and staying 0 outside."""
    middle = (low + high) / 2
    if x <= low or x >= high:
        return 0.0
    return (x - low) / (middle - low) if x <= middle else (high - x) / (high - middle)


# the 2 % bound at the centre of a table cell

def centre_miss(size, table):
    """Planar everywhere but `table`, whose 40 to 320 ps slew interval bows out so that its centres miss by `size`."""
    bow = size / (1 - size)

    def surface(variant, edge, kind, x, y):
        base = 30.0 + 4.0 * y
        return base * (1 + bow * tent(x, 40, 320)) if (edge, kind) == table else planar(x, y)
    return surface


@pytest.mark.parametrize("table", TABLES)
def test_miss_just_inside_the_bound_passes(monkeypatch, table):
    arc = arcs(monkeypatch, centre_miss(0.019, table), (5, 40, 320), (1, 2, 4))[0]
    assert arc["index_1"] == [5, 40, 320] and arc["index_2"] == [1, 2, 4]
    assert len(arc["grid"]) == 1
    assert arc["grid"][0]["worst_centre_miss_pct"] == pytest.approx(1.9)
    assert arc["grid"][0]["cells_missing"] == 0


@pytest.mark.parametrize("table", TABLES)
def test_miss_just_past_the_bound_grows_the_index(monkeypatch, table):
    arc = arcs(monkeypatch, centre_miss(0.021, table), (5, 40, 320), (1, 2, 4))[0]
    assert arc["index_1"] == [5, 40, 180, 320] and arc["index_2"] == [1, 2, 4]
    first, last = arc["grid"][0], arc["grid"][-1]
    assert first["worst_centre_miss_pct"] == pytest.approx(2.1) and first["cells_missing"] == 2
    assert len(arc["grid"]) == 2 and last["cells_missing"] == 0 and last["worst_centre_miss_pct"] < 1e-6


# three rounds of growth, then a final check that only judges

def bowed(curvature):
    """Delay rising with the square of slew: each halving of an interval cuts its centre miss by four."""
    def surface(variant, edge, kind, x, y):
        return 100.0 + curvature * (x - 10) ** 2 if (edge, kind) == ("rise", "delay") else planar(x, y)
    return surface


def test_miss_closed_by_the_third_round_passes(monkeypatch):
    labels = []
    arc = arcs(monkeypatch, bowed(0.003), (10, 330), (1, 2), labels=labels)[0]
    assert [entry["cells_missing"] > 0 for entry in arc["grid"]] == [True, True, True, False]
    assert arc["index_1"][:4] == [10, 50, 90, 130]
    assert labels.count("grid check") == run.REFINE_ROUNDS + 1


def test_miss_that_never_closes_fails(monkeypatch):
    labels = []
    with pytest.raises(stimulus.CharacterizeError, match=r"misses the centre runs by up to 2\.3\d % in 1 table cells after 3 rounds"):
        arcs(monkeypatch, bowed(0.006), (10, 330), (1, 2), labels=labels)
    assert labels.count("grid check") == run.REFINE_ROUNDS + 1

    # the last check adds no probe, so the table it judged is the one reported
    assert labels[-1] == "grid check"


def test_fixed_indices_are_checked_once_and_never_grown(monkeypatch):
    install(monkeypatch, centre_miss(0.021, ("fall", "delay")))
    fixed = [{"index_1": [5, 40, 320], "index_2": [1, 2, 4]}]
    grid = {"delay_slew": [5, 320], "load": [1, 4], "load_large": [1, 4]}
    name = "INVx1_ASAP7_75t_R"
    with pytest.raises(stimulus.CharacterizeError, match="after 0 rounds"):
        run.arc_tables(name, config.cell(name), config.corner(CORNER), (), grid, 1, True, fixed)
    install(monkeypatch, centre_miss(0.019, ("fall", "delay")))
    arc = run.arc_tables(name, config.cell(name), config.corner(CORNER), (), grid, 1, True, fixed)[0]
    assert arc["index_1"] == [5, 40, 320] and len(arc["grid"]) == 1


# which midpoints a suspect cell adds

SLEWS, LOADS = [10, 20, 40], [1, 2, 4]


def feature(shape, cell):
    """A bump confined to one table cell: bent along slew or load (seen by that axis' probe) or twisted (seen by neither)."""
    i, j = cell
    low_x, high_x, low_y, high_y = SLEWS[i], SLEWS[i + 1], LOADS[j], LOADS[j + 1]

    def bump(x, y):
        if not (low_x <= x <= high_x and low_y <= y <= high_y):
            return 0.0
        if shape == "slew":
            return 5.0 * tent(x, low_x, high_x) * (high_y - y) / (high_y - low_y)
        if shape == "load":
            return 5.0 * tent(y, low_y, high_y) * (high_x - x) / (high_x - low_x)
        return 5.0 * math.sin(math.pi * (x - low_x) / (high_x - low_x)) * math.sin(math.pi * (y - low_y) / (high_y - low_y))
    return bump


def refined(*features):
    surface = lambda edge, kind, x, y: planar(x, y) + sum(bump(x, y) for bump in features)
    measure = measure_of(surface)
    tables = measure(SLEWS, LOADS, "delay")
    return run.refine(measure, SLEWS, LOADS, tables)


def test_bend_along_one_axis_adds_only_its_midpoint():
    assert refined(feature("slew", (1, 0)))[:2] == ([10, 20, 30, 40], LOADS)
    assert refined(feature("load", (0, 1)))[:2] == (SLEWS, [1, 2, 3, 4])


def test_twisted_cell_adds_both_midpoints():
    assert refined(feature("twist", (1, 1)))[:2] == ([10, 20, 30, 40], [1, 2, 3, 4])


@pytest.mark.parametrize("bent, twisted", [((0, 0), (1, 0)), ((1, 0), (0, 0))])
def test_twisted_cell_beside_a_slew_bend_adds_both_midpoints(bent, twisted):
    slews, loads, worst, suspects = refined(feature("slew", bent), feature("twist", twisted))
    assert suspects == 2
    assert slews == [10, 15, 20, 30, 40] and loads == [1, 1.5, 2, 4]


@pytest.mark.parametrize("bent, twisted", [((0, 0), (0, 1)), ((0, 1), (0, 0))])
def test_twisted_cell_beside_a_load_bend_adds_both_midpoints(bent, twisted):
    slews, loads, worst, suspects = refined(feature("load", bent), feature("twist", twisted))
    assert suspects == 2
    assert slews == [10, 15, 20, 40] and loads == [1, 1.5, 2, 3, 4]


# side states of one arc

def crossing(first, second):
    """Two side states whose delays cross, the first slower at short slews and the second at long ones, with slews the other way."""
    states = {0: first, 1: second}

    def surface(variant, edge, kind, x, y):
        lines = {"slow_short": 40.0 - 0.05 * x + y, "slow_long": 30.0 + 0.05 * x + y}
        names = states[variant]
        return lines[names[0]] if kind == "delay" else lines[names[1]] + (1.0 if edge == "fall" else 0.0)
    return surface


@pytest.mark.parametrize("first, second", [(("slow_short", "slow_long"), ("slow_long", "slow_short")),
                                           (("slow_long", "slow_short"), ("slow_short", "slow_long"))])
def test_slower_side_state_is_kept_point_by_point(monkeypatch, first, second):
    slews, loads = (5, 100, 320), (1, 4)
    arc = arcs(monkeypatch, crossing(first, second), slews, loads, cell="ICGx2_ASAP7_75t_R", refine_grid=False)[0]
    assert arc["side_states"] == 2
    expected = [[max(40.0 - 0.05 * x + y, 30.0 + 0.05 * x + y) for y in loads] for x in slews]
    for name in ("cell_rise", "cell_fall", "rise_transition"):
        assert arc[name] == expected
    assert arc["fall_transition"] == [[value + 1.0 for value in row] for row in expected]

    # each state wins at some point, so neither state alone gives the kept table
    assert expected[0][0] == 40.0 - 0.25 + 1 and expected[-1][0] == 30.0 + 16.0 + 1


def test_delay_tasks_are_load_columns_run_only_where_a_point_is_missing(monkeypatch):
    tasks = []

    def serial(function, arguments, jobs=None, label=""):
        return [function(None, argument) for argument in arguments]

    def table(runner, task):
        tasks.append(task)
        return {kind: [[(1.0 if kind == "delay" else 2.0) * (slew + 1000.0 * load) for load in task.loads] for slew in task.slews]
                for kind in ("delay", "slew")}

    monkeypatch.setattr(spice, "fan_out", serial)
    monkeypatch.setattr(measure, "delay_table", table)
    cell = config.cell("INVx1_ASAP7_75t_R")
    header = tuple(kit.read_header().items())
    measured = run.arc_measure("INVx1_ASAP7_75t_R", 0, cells.arcs(cell)[0],
                               config.corner(CORNER), header, 1)
    known = {(0, "rise"): {(5, 1): (9.0, 9.0), (40, 1): (9.0, 9.0), (320, 1): (9.0, 9.0)}}
    found = measured((5, 40, 320), (1, 2), "delay", known)
    # the rise column at 1 fF is known whole, so three columns run, each over every slew at one load
    assert sorted((task.output_edge, task.loads) for task in tasks) == [("fall", (1,)), ("fall", (2,)), ("rise", (2,))]
    assert all(task.slews == (5, 40, 320) for task in tasks)
    assert found["rise"]["delay"] == [[9.0, 2005.0], [9.0, 2040.0], [9.0, 2320.0]]
    assert found["fall"]["slew"] == [[2 * 1005.0, 2 * 2005.0], [2 * 1040.0, 2 * 2040.0], [2 * 1320.0, 2 * 2320.0]]
    assert known[0, "fall"][320, 2] == (2320.0, 4640.0)
