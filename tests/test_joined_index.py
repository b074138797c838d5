import math
import random
from collections import Counter

import pytest

from jig_orbit.engine import config, kit, spice
from jig_orbit.tables import constraints, corners, measure, run, stimulus

FLOP = "DFFHQNx2_ASAP7_75t_R"
SAMPLE = ["tt_0p56v_25c", "tt_0p56v_125c", "tt_0p70v_25c", "tt_0p70v_125c", "tt_0p77v_25c", "tt_0p77v_125c"]
RELEASE = ["tt_0p56v_m40c", "tt_0p56v_25c", "tt_0p56v_125c", "tt_0p70v_m40c", "tt_0p70v_25c", "tt_0p70v_125c",
           "tt_0p77v_m40c", "tt_0p77v_25c", "tt_0p77v_125c"]
MIDDLE = "tt_0p70v_125c"
GRID = {"delay_slew": [5, 20, 80, 320], "load": [0.72, 2.88, 11.52, 46.08], "load_large": [0.72, 2.88, 11.52, 46.08],
        "constraint_slew": [5, 80]}


# the extreme corners of a fit list

@pytest.mark.parametrize("fit, expected", [(SAMPLE, ["tt_0p56v_25c", "tt_0p77v_125c"]), (RELEASE, ["tt_0p56v_m40c", "tt_0p77v_125c"])])
def test_extremes_in_any_order_of_the_list(fit, expected):
    orders = [list(fit), list(reversed(fit))] + [random.Random(seed).sample(fit, len(fit)) for seed in range(6)]
    for order in orders:
        assert corners.extremes(order) == expected


def test_extremes_of_a_single_corner():
    assert corners.extremes(["tt_0p70v_25c"]) == ["tt_0p70v_25c"]


@pytest.mark.parametrize("fit, named", [(["tt_0p56v_25c", "tt_0p70v_m40c", "tt_0p77v_125c"], "0.56 V and -40 C"),
                                        (["tt_0p56v_m40c", "tt_0p77v_25c", "tt_0p70v_125c"], "0.77 V and 125 C")])
def test_fit_list_without_an_extreme_corner_fails(fit, named):
    with pytest.raises(config.ConfigError, match=named):
        corners.extremes(fit)


def test_unknown_fit_corner_fails():
    with pytest.raises(config.ConfigError, match="tt_0p7v_25c"):
        corners.extremes(["tt_0p56v_25c", "tt_0p7v_25c"])


# synthetic builds of every fit corner

def planar(corner, x, y):
    """A plane that differs at every corner, so that a value taken from another corner shows."""
    return 20.0 + 0.1 * x + 2.0 * y + 3.0 * corner.vdd + 0.01 * corner.temp


def tent(x, low, peak, high):
    if x <= low or x >= high:
        return 0.0
    return (x - low) / (peak - low) if x <= peak else (high - x) / (high - peak)


def twist(x, y, size):
    """A bump inside the delay cell of 20 to 80 ps and 2.88 to 11.52 fF, zero on its edges, so that both midpoints go in."""
    if not (20 <= x <= 80 and 2.88 <= y <= 11.52):
        return 0.0
    return size * math.sin(math.pi * (x - 20) / 60) * math.sin(math.pi * (y - 2.88) / 8.64)


def pyramid(x, y, size):
    """A constraint bump peaking at 20 ps on both axes, bilinear in each quarter of the 5 to 80 ps cell, zero on its edges."""
    return size * tent(x, 5, 20, 80) * tent(y, 5, 20, 80)


class Bench:
    """Stand-ins for every ngspice run, logging each point that is run with the fan-out that ran it.

    Each value carries a small count of the runs before it, so that a value run twice would differ."""

    def __init__(self, monkeypatch, delay=None, constraint=None):
        self.delay = delay or (lambda corner, kind, x, y: planar(corner, x, y))
        self.constraint = constraint or (lambda corner, kind, edge, x, y: 0.05 * x - 0.03 * y + corner.vdd + 0.01 * corner.temp)
        self.log, self.label, self.runs = [], "", 0
        monkeypatch.setattr(spice, "fan_out", self.fan_out)
        monkeypatch.setattr(measure, "delay_table", self.delay_table)
        monkeypatch.setattr(constraints, "constraint_table", self.constraint_table)
        monkeypatch.setattr(constraints, "constraint_check", self.constraint_check)
        monkeypatch.setattr(measure, "capacitance", self.capacitance)

    def fan_out(self, function, arguments, jobs=None, label=""):
        self.label = label.split(" ", 1)[1]
        return [function(None, argument) for argument in arguments]

    def stamp(self):
        self.runs += 1
        return self.runs * 1e-9

    def delay_table(self, runner, task):
        known = dict(task.known)
        table = {"delay": [], "slew": []}
        for x in task.slews:
            rows = {"delay": [], "slew": []}
            for y in task.loads:
                if (x, y) in known:
                    values = known[x, y]
                else:
                    values = tuple(self.delay(task.corner, kind, x, y) * (1 + self.stamp()) for kind in ("delay", "slew"))
                    self.log.append((self.label, task.corner.name, "delay", (task.variant, task.output_edge), x, y, values))
                rows["delay"].append(values[0])
                rows["slew"].append(values[1])
            for kind in table:
                table[kind].append(rows[kind])
        return table

    def constraint_table(self, runner, task):
        known = dict(task.known)
        values, failing = [], []
        for x in task.data_slews:
            row = []
            for y in task.clock_slews:
                if (x, y) not in known:
                    known[x, y] = self.constraint(task.corner, task.kind, task.data_edge, x, y) + self.stamp()
                    failing.append(((x, y), known[x, y] - 0.5))
                    self.log.append((self.label, task.corner.name, task.kind, (task.variant, task.data_edge), x, y, known[x, y]))
                row.append(known[x, y])
            values.append(row)
        return {"values": values, "failing": tuple(failing), "trials": 0, "references": ()}

    def constraint_check(self, runner, task):
        found = []
        for x, y, estimate in task.points:
            true = self.constraint(task.table.corner, task.table.kind, task.table.data_edge, x, y)
            self.log.append((self.label, task.table.corner.name, task.table.kind, (task.table.variant, task.table.data_edge), x, y, true))
            found.append({"data_slew": x, "clock_slew": y, "table": estimate,
                          "passes_above": estimate + task.bound >= true, "fails_below": estimate - task.bound < true})
        return found

    def capacitance(self, runner, task):
        return {"rise_capacitance": 0.5, "fall_capacitance": 0.5, "rise_capacitance_range": [0.5, 0.5],
                "fall_capacitance_range": [0.5, 0.5], "capacitance_states": [{"held": {}, "rise": 0.5, "fall": 0.5}]}

    def points(self, label, corner, table):
        """The (side state and edge, x, y) of every point run for `table` at `corner` in fan-outs of `label`."""
        return [(state, x, y) for found, name, kind, state, x, y, _ in self.log if (found, name, kind) == (label, corner, table)]

    def values(self, corner, table):
        return {(state, x, y): value for found, name, kind, state, x, y, value in self.log
                if (name, kind) == (corner, table) and found in ("CLK-QN delay", "constraints")}


def build(monkeypatch, bench, fit=SAMPLE):
    marks = []
    catch_up = corners.CornerBuild.catch_up

    def marked(self, joined):
        marks.append((self.corner.name, len(bench.log)))
        return catch_up(self, joined)

    monkeypatch.setattr(corners.CornerBuild, "catch_up", marked)
    return corners.build_cell(FLOP, fit, GRID, 1), dict(marks)


def grid_of(index_1, index_2, states):
    return {(state, x, y) for state in states for x in index_1 for y in index_2}


DELAY_STATES = [(0, edge) for edge in run.EDGES]
CONSTRAINT_STATES = [(0, edge) for edge in run.EDGES]


def test_no_miss_runs_every_point_once_per_corner(monkeypatch):
    bench = Bench(monkeypatch)
    results, _ = build(monkeypatch, bench)
    for name in SAMPLE:
        arc = results[name]["arcs"][0]
        assert arc["index_1"] == GRID["delay_slew"] and arc["index_2"] == GRID["load"]
        run_points = bench.points("CLK-QN delay", name, "delay")
        assert Counter(run_points).most_common(1)[0][1] == 1
        assert set(run_points) == grid_of(GRID["delay_slew"], GRID["load"], DELAY_STATES)
        assert len(arc["grid"]) == 1 and arc["grid"][0]["cells_missing"] == 0
        for kind in ("setup", "hold"):
            points = bench.points("constraints", name, kind)
            assert sorted(points) == sorted(grid_of([5, 80], [5, 80], CONSTRAINT_STATES))
        for group in results[name]["constraints"]:
            assert group["index_1"] == [5, 80] and len(group["check"]) == 1

    # one grid check a corner, with the centres of a 4 x 4 table in each edge
    assert len(bench.points("CLK-QN grid check", SAMPLE[0], "delay")) == 9 * 2
    assert Counter(name for label, name, *_ in bench.log if label == "CLK-QN grid check") == {name: 18 for name in SAMPLE}


def middle_miss(delay_size=1.5, constraint_size=3.0):
    def delay(corner, kind, x, y):
        return planar(corner, x, y) + (twist(x, y, delay_size) if corner.name == MIDDLE else 0.0)

    def constraint(corner, kind, edge, x, y):
        base = 0.05 * x - 0.03 * y + corner.vdd + 0.01 * corner.temp
        return base + (pyramid(x, y, constraint_size) if corner.name == MIDDLE and kind == "hold" else 0.0)
    return delay, constraint


def test_joined_index_extension_adds_only_the_new_rows_and_columns(monkeypatch):
    bench = Bench(monkeypatch, *middle_miss())
    results, marks = build(monkeypatch, bench)
    slews, loads = [5, 20, 50, 80, 320], [0.72, 2.88, 7.2, 11.52, 46.08]
    data = clock = [5, 20, 80]
    for name in SAMPLE:
        arc = results[name]["arcs"][0]
        hold = {group["timing_type"]: group for group in results[name]["constraints"]}["hold_rising"]
        setup = {group["timing_type"]: group for group in results[name]["constraints"]}["setup_rising"]
        assert (arc["index_1"], arc["index_2"]) == (slews, loads)
        assert (hold["index_1"], hold["index_2"]) == (data, clock)
        assert (setup["index_1"], setup["index_2"]) == (GRID["constraint_slew"], GRID["constraint_slew"])

        # every point of the final tables run exactly once at every corner
        run_points = bench.points("CLK-QN delay", name, "delay")
        assert len(run_points) == len(set(run_points)) and set(run_points) == grid_of(slews, loads, DELAY_STATES)
        hold_points = bench.points("constraints", name, "hold")
        assert len(hold_points) == len(set(hold_points)) and set(hold_points) == grid_of(data, clock, CONSTRAINT_STATES)

    # corners built before the miss: after it, the new row and column only, and no new check
    new_delay = grid_of([50], loads, DELAY_STATES) | grid_of(slews, [7.2], DELAY_STATES)
    new_hold = grid_of([20], clock, CONSTRAINT_STATES) | grid_of(data, [20], CONSTRAINT_STATES)
    for name in SAMPLE[:3]:
        later = [(label, corner, kind, (state, x, y)) for label, corner, kind, state, x, y, _ in bench.log[marks[name]:] if corner == name]
        assert {point for label, _, kind, point in later if (label, kind) == ("CLK-QN delay", "delay")} == new_delay
        assert sum(1 for label, _, kind, _ in later if (label, kind) == ("CLK-QN delay", "delay")) == len(new_delay) == 2 * (5 + 5 - 1)
        assert {point for label, _, kind, point in later if (label, kind) == ("constraints", "hold")} == new_hold
        assert sum(1 for label, _, kind, _ in later if (label, kind) == ("constraints", "hold")) == len(new_hold) == 2 * (3 + 3 - 1)
        assert not [entry for entry in later if entry[0] in ("CLK-QN grid check", "CLK-QN grid probe", "constraint check")]
        arc = results[name]["arcs"][0]
        assert arc["grid"][-1] == {"slews": slews, "loads": loads, "extended": True}
        assert arc["grid"][-2]["slews"] == GRID["delay_slew"] and arc["grid"][-2]["cells_missing"] == 0

    # the corner that missed grew once, and the extreme built after it was checked on the grown index
    arc = results[MIDDLE]["arcs"][0]
    assert [entry["cells_missing"] > 0 for entry in arc["grid"]] == [True, False]
    assert [entry["slews"] for entry in results["tt_0p77v_125c"]["arcs"][0]["grid"]] == [GRID["delay_slew"], slews]


def test_known_points_are_kept_as_they_were_run(monkeypatch):
    bench = Bench(monkeypatch, *middle_miss())
    results, _ = build(monkeypatch, bench)
    for name in SAMPLE:
        arc = results[name]["arcs"][0]
        delays = bench.values(name, "delay")
        for i, x in enumerate(arc["index_1"]):
            for j, y in enumerate(arc["index_2"]):
                for state in DELAY_STATES:
                    delay, slew = delays[state, x, y]
                    edge = state[1]
                    assert arc[f"cell_{edge}"][i][j] == delay
                    assert arc[f"{edge}_transition"][i][j] == slew
                    assert delay == pytest.approx(middle_miss()[0](config.corner(name), "delay", x, y), rel=1e-4)
        holds = bench.values(name, "hold")
        hold = [group for group in results[name]["constraints"] if group["timing_type"] == "hold_rising"][0]
        for i, x in enumerate(hold["index_1"]):
            for j, y in enumerate(hold["index_2"]):
                assert hold["rise_constraint"][i][j] == holds[(0, "rise"), x, y]
                assert hold["fall_constraint"][i][j] == holds[(0, "fall"), x, y]


def test_miss_closed_in_the_last_round_at_a_middle_corner_passes(monkeypatch):
    # a bow in slew at one corner, whose miss falls by about four with each halving of the slew interval
    delay = lambda corner, kind, x, y: planar(corner, x, y) + (0.001 * (x - 5) ** 2 if corner.name == MIDDLE else 0.0)
    Bench(monkeypatch, delay)
    results = corners.build_cell(FLOP, SAMPLE, dict(GRID, delay_slew=[5, 325]), 1)
    grown = results[MIDDLE]["arcs"][0]
    assert [entry["cells_missing"] > 0 for entry in grown["grid"]] == [True, True, True, False]
    for name in SAMPLE:
        arc = results[name]["arcs"][0]
        assert (arc["index_1"], arc["index_2"]) == (grown["index_1"], grown["index_2"])
    assert results[SAMPLE[1]]["arcs"][0]["grid"][-1]["extended"]


def test_miss_past_the_round_limit_fails(monkeypatch):
    delay = lambda corner, kind, x, y: planar(corner, x, y) + (0.002 * (x - 5) ** 2 if corner.name == MIDDLE else 0.0)
    Bench(monkeypatch, delay)
    grid = dict(GRID, delay_slew=[5, 325])
    with pytest.raises(stimulus.CharacterizeError, match=f"CLK to QN at {MIDDLE}: .* after {run.REFINE_ROUNDS} rounds"):
        corners.build_cell(FLOP, SAMPLE, grid, 1)


def test_constraint_miss_past_the_round_limit_fails(monkeypatch):
    # every point off the first index of one corner sits 10 ps away, so no added point closes the gap
    constraint = lambda corner, kind, edge, x, y: 10.0 if corner.name == MIDDLE and kind == "setup" and x not in (5, 80) else 0.0
    Bench(monkeypatch, constraint=constraint)
    with pytest.raises(stimulus.CharacterizeError, match=f"setup of D at {MIDDLE}: interpolation still misses after "
                                                              f"{run.CONSTRAINT_ROUNDS} rounds"):
        corners.build_cell(FLOP, SAMPLE, GRID, 1)


# known values and their index

def test_index_that_drops_a_known_point_fails():
    cell = config.cell(FLOP)
    arc = run.ArcBuild(FLOP, 0, run.cells.arcs(cell)[0], config.corner(MIDDLE), (), 1, [5, 20, 80], [1, 2])
    with pytest.raises(stimulus.CharacterizeError, match="drops 20"):
        arc.extend(([5, 40, 80], [1, 2, 4]))
    group = run.GroupBuild(FLOP, run.cells.checks(cell)[0], config.corner(MIDDLE), (), 0.72, [5, 80], [5, 20, 80])
    with pytest.raises(stimulus.CharacterizeError, match="drops 20"):
        group.extend(([5, 20, 80], [5, 80]))


class Runner:
    """A runner whose every point settles; delay and slew follow the load, and each run is logged with its window."""

    def __init__(self):
        self.runs = []

    def load(self, deck, name):
        pass

    def point(self, point, alters, tran, values, optional=(), settling=None, rest=None):
        self.runs.append((point, tran))
        load = float(point.split("load ")[1].split(" fF")[0])
        rising = values["output_edge"] == "rise"
        return {"delay": (20.0 + 3.0 * load) * 1e-12, "slew": (10.0 + 2.0 * load) * 1e-12,
                "initial": 0.0 if rising else 0.7, "final": 0.7 if rising else 0.0}


def delay_task(known=()):
    return measure.TableTask(FLOP, config.corner("tt_0p70v_25c"), tuple(kit.read_header().items()), "rise", (40.0,),
                                  (1.0, 2.0, 4.0, 8.0), 0, 0, known)


def test_known_points_of_a_row_are_not_run_and_the_rest_run_as_in_a_whole_row():
    whole = Runner()
    table = measure.delay_table(whole, delay_task())
    known = tuple(((40.0, load), (table["delay"][0][j], table["slew"][0][j])) for j, load in enumerate((1.0, 2.0, 4.0, 8.0)) if load in (1.0, 4.0))
    part = Runner()
    assert measure.delay_table(part, delay_task(known)) == table
    assert [point for point, _ in part.runs] == ["slew 40 ps, load 2 fF", "slew 40 ps, load 8 fF"]

    # the same windows as in the whole row, so that the runs meet the cache
    assert part.runs == [run for run in whole.runs if run[0] in ("slew 40 ps, load 2 fF", "slew 40 ps, load 8 fF")]


@pytest.mark.parametrize("point", [(80.0, 1.0), (40.0, 3.0)])
def test_known_point_off_the_index_fails(point):
    with pytest.raises(stimulus.CharacterizeError, match="is not on the index"):
        measure.delay_table(Runner(), delay_task(((point, (30.0, 12.0)),)))
