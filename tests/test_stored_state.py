import math

import numpy as np
import pytest

from jig_orbit.engine import cells, config, decks, kit, spice
from jig_orbit.tables import constraints, measure, stimulus
from jig_orbit.tables.constraints import GLITCH, PUSHOUT, TAIL, ConstraintTask, Race, Reference, decision_time
from jig_orbit.tables.measure import SETTLE, WINDOW_DOUBLINGS
from jig_orbit.tables.stimulus import CUT, CharacterizeError, PS, SEQUENCES, Stimulus, clocked_race, gate_race, latch_race
from jig_orbit.engine.spice import Settling, SpiceError, StoredState

CORNER = "tt_0p70v_25c"


@pytest.fixture(scope="module")
def header():
    return kit.read_header()


def cell(name):
    return config.cell(f"{name}_ASAP7_75t_R")


def two_pins(header):
    stimulus = Stimulus(0.7, header)
    stimulus.start("A", 0)
    stimulus.start("B", 1)
    stimulus.edge("A", 100.0, 1, 10.0)
    stimulus.settle()
    return stimulus


# cut time

@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_cut_is_before_whichever_edge_comes_first(header, first, second):
    # the later edge is made first, so the order of the calls does not decide
    stimulus = two_pins(header)
    stimulus.edge(second, 400.0, 1 - stimulus.levels[second], 40.0)
    begin = stimulus.edge(first, 300.0, 1 - stimulus.levels[first], 40.0)
    assert stimulus.cut() == pytest.approx(begin - CUT)
    assert begin == pytest.approx(300.0 - 25.0)


def test_cut_needs_a_prefix_and_an_edge_after_it(header):
    stimulus = Stimulus(0.7, header)
    stimulus.start("A", 0)
    stimulus.edge("A", 100.0, 1, 10.0)
    with pytest.raises(CharacterizeError, match="no prefix"):
        stimulus.cut()
    stimulus.settle()
    with pytest.raises(CharacterizeError, match="no edge follows the prefix"):
        stimulus.cut()


def test_edge_within_the_cut_of_the_prefix_fails(header):
    # the prefix ends at 106.25 ps; an edge starting 10 ps later just fits, one starting 9.9 ps later does not
    fits, close = two_pins(header), two_pins(header)
    fits.edge("B", 106.25 + CUT + 6.25, 0, 10.0)
    assert fits.cut() == pytest.approx(106.25)
    close.edge("B", 106.25 + CUT - 0.1 + 6.25, 0, 10.0)
    with pytest.raises(CharacterizeError, match="within 10 ps of the prefix"):
        close.cut()


def test_edge_inside_the_prefix_fails(header):
    stimulus = two_pins(header)
    with pytest.raises(CharacterizeError, match="overlaps the prefix"):
        stimulus.edge("B", 100.0, 0, 10.0)


# stimulus of the settling run and of the trial

def pairs(line):
    """The PWL of an alter line as a flat list: time in ps, volts, time, volts."""
    numbers = [float(word) for word in line.split("= [")[1].split("]")[0].split()]
    return [number / PS if at % 2 == 0 else number for at, number in enumerate(numbers)]


def test_settling_stimulus_is_the_prefix_held(header):
    stimulus = two_pins(header)
    stimulus.edge("B", 300.0, 0, 40.0)
    lines = stimulus.settling_alters()
    assert lines[0].startswith("alter @vvdd[pwl]")
    assert pairs(lines[0]) == pytest.approx([0.0, 0.0, 20.0, 0.7])
    found = {line.split("[")[0]: pairs(line) for line in lines[1:]}
    assert found["alter @va"] == pytest.approx([0.0, 0.0, 20.0, 0.0, 93.75, 0.0, 106.25, 0.7])
    assert found["alter @vb"] == pytest.approx([0.0, 0.0, 20.0, 0.7])


def test_trial_stimulus_starts_at_the_cut(header):
    stimulus = two_pins(header)
    stimulus.edge("B", 300.0, 0, 40.0)
    cut = stimulus.cut()
    lines = stimulus.trial_alters(cut)
    assert pairs(lines[0]) == pytest.approx([0.0, 0.7, CUT, 0.7])
    found = {line.split("[")[0]: pairs(line) for line in lines[1:]}
    # A is held at its level from the prefix, B carries its edge moved back by the cut
    assert found["alter @va"] == pytest.approx([0.0, 0.7, CUT, 0.7])
    assert found["alter @vb"] == pytest.approx([0.0, 0.7, CUT, 0.7, CUT + 50.0, 0.0])


# prefixes of the sequences and races

def race_plans(found, race, kind, pin, data_edge, variant, slews, gaps, header, lead=300.0):
    corner = config.corner(CORNER)
    return [race(found, corner, header, kind, pin, data_edge, variant, data_slew, clock_slew, gap, lead)
            for data_slew, clock_slew in slews for gap in gaps]


def shared(plans):
    return len({tuple(plan.stimulus.settling_alters()) for plan in plans}) == 1


GAPS = (-40.0, -3.0, 0.0, 3.0, 40.0)


def test_setup_trials_of_a_table_share_one_prefix(header):
    flop = cell("DFFHQNx2")
    plans = race_plans(flop, clocked_race, "setup", "D", "rise", (), [(5.0, 5.0), (40.0, 320.0), (320.0, 5.0)], GAPS, header)
    assert shared(plans)
    for plan in plans:
        assert [edge.pin for edge in plan.stimulus.trial_edges()] in (["D", "CLK"], ["CLK", "D"])


def test_hold_trials_of_a_point_share_one_prefix(header):
    flop = cell("DFFHQNx2")
    for slews in [(5.0, 5.0), (320.0, 40.0)]:
        plans = race_plans(flop, clocked_race, "hold", "D", "fall", (), [slews], GAPS, header)
        assert shared(plans)
        for plan in plans:
            # the relaxing data edge is in the prefix, and only the clock and the late data edge are simulated
            assert sorted(edge.pin for edge in plan.stimulus.trial_edges()) == ["CLK", "D"]
    assert not shared(race_plans(flop, clocked_race, "hold", "D", "fall", (), [(5.0, 5.0), (320.0, 40.0)], (0.0,), header))


@pytest.mark.parametrize("gap, first", [(20.0, "D"), (-20.0, "CLK")])
def test_setup_cut_follows_the_order_of_the_edges(header, gap, first):
    (plan,) = race_plans(cell("DFFHQNx2"), clocked_race, "setup", "D", "rise", (), [(40.0, 40.0)], (gap,), header)
    edges = plan.stimulus.trial_edges()
    earliest = min(edges, key=lambda edge: edge.begin)
    assert earliest.pin == first
    assert plan.stimulus.cut() == pytest.approx(earliest.begin - CUT)


@pytest.mark.parametrize("gap, first", [(20.0, "CLK"), (-20.0, "D")])
def test_hold_cut_follows_the_order_of_the_edges(header, gap, first):
    (plan,) = race_plans(cell("DFFHQNx2"), clocked_race, "hold", "D", "rise", (), [(5.0, 5.0)], (gap,), header)
    earliest = min(plan.stimulus.trial_edges(), key=lambda edge: edge.begin)
    assert earliest.pin == first
    assert plan.stimulus.cut() == pytest.approx(earliest.begin - CUT)


def test_latch_and_gate_trials_of_a_table_share_one_prefix(header):
    slews = [(5.0, 5.0), (320.0, 40.0)]
    for kind in ("setup", "hold"):
        assert shared(race_plans(cell("DHLx1"), latch_race, kind, "D", "rise", (), slews, GAPS, header))
        check = constraints.task_check(cell("ICGx2"), ConstraintTask("ICGx2_ASAP7_75t_R", None, (), kind, "rise", (), (), 0.0, pin="ENA"))
        assert shared(race_plans(cell("ICGx2"), gate_race, kind, "ENA", "rise", check.variants[0], slews, GAPS, header))


def test_every_sequence_has_a_prefix_before_its_measured_edge(header):
    corner = config.corner(CORNER)
    for name in ("DFFHQNx2", "SDFHx1", "DHLx1", "DLLx3", "ICGx2", "INVx1"):
        found = cell(name)
        for arc in cells.arcs(found):
            for variant in arc.variants:
                for output_edge in ("rise", "fall"):
                    plan = SEQUENCES[arc.sequence](found, corner, header, 40.0, output_edge, 150.0, variant)
                    (edge,) = plan.stimulus.trial_edges()
                    assert edge.begin == plan.start and edge.pin == plan.trigger
                    assert plan.stimulus.prefix < plan.stimulus.cut() == plan.start - CUT


# decision time and stop of a trial

def test_decision_takes_the_later_edge_in_both_orders(header):
    reference = 50.0
    for first, second in (("A", "B"), ("B", "A")):
        stimulus = two_pins(header)
        stimulus.edge(first, 300.0, 1 - stimulus.levels[first], 5.0)
        stimulus.edge(second, 340.0, 1 - stimulus.levels[second], 5.0)
        assert decision_time(stimulus, reference) == pytest.approx(340.0 + PUSHOUT * reference)


def test_decision_waits_for_a_slow_edge_to_end(header):
    # a 320 ps ramp ends 200 ps after its crossing, past the 55 ps push-out bound of a fast edge 100 ps later
    for slow_first in (True, False):
        stimulus = two_pins(header)
        if slow_first:
            stimulus.edge("B", 500.0, 0, 320.0)
            stimulus.edge("A", 600.0, 0, 5.0)
        else:
            stimulus.edge("A", 600.0, 0, 5.0)
            stimulus.edge("B", 500.0, 0, 320.0)
        assert decision_time(stimulus, 50.0) == pytest.approx(500.0 + 200.0)


class TrialRunner:
    """Answers the reference run with a settled edge and each trial with the next of `answers`."""

    def __init__(self, vdd, answers, reference=50.0, slew=20.0):
        self.vdd, self.answers, self.calls, self.rests, self.settlings = vdd, list(answers), [], [], []
        self.reference, self.slew = reference, slew

    def load(self, deck, name):
        pass

    def point(self, point, alters, tran, values, optional=(), settling=None, rest=None):
        self.rests.append(rest)
        self.settlings.append(settling)
        times = {name: float(values[name]) / PS + settling.cut / PS for name in ("t_stop", "t_trigger") if name in values}
        if "t_watch" in values:
            times["t_watch"] = float(values["t_watch"]) / PS + settling.cut / PS
        self.calls.append((point, times))
        if "reference" in point or "load" in point:
            level = 1.0 if values["output_edge"] == "rise" else 0.0
            return {"initial": (1 - level) * self.vdd, "final": level * self.vdd, "delay": self.reference * PS, "slew": self.slew * PS}
        delay, final, lowest, highest, *motion = self.answers.pop(0)
        return {"delay": None if delay is None else delay * PS, "final": final * self.vdd, "lowest": lowest * self.vdd,
                "highest": highest * self.vdd, "motion": (motion[0] if motion else 0.0) * self.vdd}


def race_with(answers, kind="setup"):
    corner = config.corner(CORNER)
    task = ConstraintTask("DFFHQNx2_ASAP7_75t_R", corner, tuple(kit.read_header().items()), kind, "rise", (5.0,), (5.0,), 0.72)
    runner = TrialRunner(corner.vdd, answers)
    return Race(runner, cell("DFFHQNx2"), task, 5.0, 5.0, "QN", "test"), runner


def clock_crossing(race, plan):
    return plan.start + plan.stimulus.ramp(race.clock_slew) / 2


# DFFHQNx2 stores a rising D as a falling QN, so a trial that passes ends low
PASS = (52.0, 0.0, 0.0, 0.0)


def test_setup_stop_is_the_watched_span_after_the_clock(header):
    race, runner = race_with([PASS])
    plan, values = race.trial(20.0)
    clock = clock_crossing(race, plan)
    # the clock crosses after the data, so its push-out bound decides, and the output is watched for TAIL slews after it settles
    assert runner.calls[-1][1]["t_watch"] == pytest.approx(clock + PUSHOUT * 50.0 + 2 * 20.0)
    assert runner.calls[-1][1]["t_stop"] + 0.5 == pytest.approx(clock + PUSHOUT * 50.0 + 2 * 20.0 + TAIL * 20.0)


@pytest.mark.parametrize("gap", [30.0, 60.0])
def test_hold_stop_waits_for_the_late_data_edge(header, gap):
    race, runner = race_with([(52.0, 0.7, 0.7, 0.7)], "hold")
    plan, values = race.trial(gap)
    clock = clock_crossing(race, plan)
    watch = clock + PUSHOUT * 50.0 + 2 * 20.0
    data = clock + gap
    # at 30 ps the watch starts after the data edge's bound, at 60 ps before it
    expected = max(watch, data + PUSHOUT * 50.0) + TAIL * 20.0
    assert (data + PUSHOUT * 50.0 > watch) == (gap == 60.0)
    assert runner.calls[-1][1]["t_stop"] + 0.5 == pytest.approx(expected)


def test_unsettled_passing_trial_is_run_longer(header):
    unsettled = (52.0, (SETTLE + 0.001), 0.0, SETTLE + 0.001)
    race, runner = race_with([unsettled, PASS])
    plan, values = race.trial(20.0)
    assert values["final"] == 0.0
    first, second = runner.calls[-2][1], runner.calls[-1][1]
    assert second["t_stop"] - second["t_watch"] == pytest.approx(2 * (first["t_stop"] + 0.5 - first["t_watch"]) - 0.5)


def test_race_settles_at_the_coarse_step(header):
    race, runner = race_with([PASS])
    race.trial(20.0)
    # 5 ps slews give trial steps of 0.3125 ps, but the settling runs take the coarse step, and the reference and the
    # trial share the prefix of a setup race
    assert [settling.step / PS for settling in runner.settlings] == pytest.approx([measure.SETTLING_STEP] * 2)
    assert len({settling.alters for settling in runner.settlings}) == 1


def test_setup_races_of_other_slews_share_one_settling_run(header):
    corner = config.corner(CORNER)
    task = ConstraintTask("DFFHQNx2_ASAP7_75t_R", corner, tuple(kit.read_header().items()), "setup", "rise", (5.0, 320.0), (40.0, 320.0), 0.72)
    runner = TrialRunner(corner.vdd, [PASS, PASS])
    for data_slew, clock_slew in ((5.0, 320.0), (320.0, 40.0)):
        Race(runner, cell("DFFHQNx2"), task, data_slew, clock_slew, "QN", "test").trial(20.0)
    assert len({(settling.alters, settling.step) for settling in runner.settlings}) == 1


def hold_settlings(data_slews, points):
    corner = config.corner(CORNER)
    task = ConstraintTask("DFFHQNx2_ASAP7_75t_R", corner, tuple(kit.read_header().items()), "hold", "fall", data_slews, (5.0, 40.0), 0.72)
    runner = TrialRunner(corner.vdd, [(52.0, 0.7, 0.7, 0.7)] * len(points))
    for data_slew, clock_slew in points:
        Race(runner, cell("DFFHQNx2"), task, data_slew, clock_slew, "QN", "test").trial(10.0)
    # the reference runs settle first, so only the trials' settling runs are kept
    return [settling.alters for settling, (point, _) in zip(runner.settlings, runner.calls) if "reference" not in point]


def test_hold_trials_of_one_clock_slew_share_one_settling_run(header):
    assert len(set(hold_settlings((5.0, 40.0, 320.0), [(5.0, 40.0), (40.0, 40.0), (320.0, 40.0)]))) == 1


def test_hold_trials_of_other_clock_slews_settle_apart(header):
    assert len(set(hold_settlings((5.0, 40.0, 320.0), [(40.0, 5.0), (40.0, 40.0)]))) == 2


def test_hold_tables_with_another_largest_data_slew_settle_apart(header):
    (wide,) = set(hold_settlings((5.0, 40.0, 320.0), [(40.0, 40.0)]))
    (narrow,) = set(hold_settlings((5.0, 40.0), [(40.0, 40.0)]))
    assert wide != narrow


def test_only_flop_hold_trials_take_the_largest_data_slew(header):
    corner = config.corner(CORNER)
    found = {}
    for name, kind, pin in (("DFFHQNx2", "hold", "D"), ("DFFHQNx2", "setup", "D"), ("DHLx1", "hold", "D"), ("ICGx2", "hold", "ENA")):
        task = ConstraintTask(f"{name}_ASAP7_75t_R", corner, tuple(kit.read_header().items()), kind, "rise", (5.0, 320.0), (40.0,), 0.72,
                              pin=pin)
        race = Race(None, cell(name), task, 5.0, 40.0, cells.outputs(cell(name))[0], "test", relaxed=Reference(50.0, 20.0, 100.0))
        found[name, kind] = race.relaxed_slew
    assert found == {("DFFHQNx2", "hold"): 320.0, ("DFFHQNx2", "setup"): None, ("DHLx1", "hold"): None, ("ICGx2", "hold"): None}


def test_delay_point_settles_at_the_coarsest_step(header):
    corner = config.corner(CORNER)
    runner = TrialRunner(corner.vdd, [])
    task = measure.TableTask("DFFHQNx2_ASAP7_75t_R", corner, tuple(header.items()), "rise", (5.0,), (0.72,))
    measure.delay_table(runner, task)
    (settling,) = runner.settlings
    assert settling.step / PS == pytest.approx(measure.SETTLING_STEP)


@pytest.mark.parametrize("loads", [(0.72, 46.08), (46.08, 0.72)])
def test_delay_points_of_a_load_column_share_one_settling_run(header, loads):
    corner = config.corner(CORNER)
    runner = TrialRunner(corner.vdd, [])
    task = measure.TableTask("DFFHQNx2_ASAP7_75t_R", corner, tuple(header.items()), "rise", (5.0, 80.0, 320.0), loads)
    measure.delay_table(runner, task)
    columns = {}
    for settling in runner.settlings:
        columns.setdefault(settling.alters, []).append(settling)
    # one prefix a load, whatever the slew, and the first row's run reaches the cut of the largest slew
    assert len(columns) == 2
    for settlings in columns.values():
        assert len(settlings) == 3
        assert settlings[0].reach() >= max(settling.cut for settling in settlings)
        # and no further than twice the slew step past its own cut, which bounds how far a cut moves with the slew
        assert settlings[0].reach() == pytest.approx(settlings[0].cut + 2 * (320.0 - 5.0) * PS)


def test_settled_just_inside_the_bound_is_returned(header):
    race, runner = race_with([(52.0, SETTLE - 0.001, 0.0, SETTLE - 0.001, SETTLE - 0.001)])
    plan, values = race.trial(20.0)
    assert len(runner.calls) == 2
    # the nodes are watched over the last reference slew
    assert runner.rests[-1] == pytest.approx(20.0 * PS)


def test_moving_node_runs_the_trial_longer(header):
    # the output has settled, but a node moved by just past the settled limit over the last reference slew
    race, runner = race_with([(52.0, 0.0, 0.0, 0.0, SETTLE + 0.001), PASS])
    race.trial(20.0)
    assert len(runner.calls) == 3


@pytest.mark.parametrize("answer", [(None, 0.5, 0.0, 1.0), (PUSHOUT * 50.0 + 0.01, 0.05, 0.0, 0.05), (52.0, 0.05, 0.0, GLITCH)])
def test_failed_trial_is_not_run_longer(header, answer):
    # no output edge, one just past the push-out bound, or a move of exactly the glitch bound, each unsettled at the stop
    race, runner = race_with([answer])
    race.trial(20.0)
    assert len(runner.calls) == 2


@pytest.mark.parametrize("unsettled", [(52.0, 0.05, 0.0, 0.05), (52.0, 0.0, 0.0, 0.0, 0.05)])
def test_trial_that_never_comes_to_rest_fails(header, unsettled):
    race, runner = race_with([unsettled] * (WINDOW_DOUBLINGS + 1))
    plan, values = race.trial(20.0)
    assert values["unsettled"] and len(runner.calls) == 1 + WINDOW_DOUBLINGS + 1
    assert not constraints.judge(values, race.reference, plan, race.task.corner.vdd)
    assert constraints.margin(values, race.reference, plan, race.task.corner.vdd) == math.inf


@pytest.mark.parametrize("unsettled", [(52.0, 0.05, 0.0, 0.05), (52.0, 0.0, 0.0, 0.0, 0.05)])
def test_trial_that_comes_to_rest_at_the_last_doubling_passes(header, unsettled):
    race, runner = race_with([unsettled] * WINDOW_DOUBLINGS + [PASS])
    plan, values = race.trial(20.0)
    assert "unsettled" not in values and len(runner.calls) == 1 + WINDOW_DOUBLINGS + 1


# stored state

TIMES = [0.0, 1e-12, 3e-12]


def test_stored_state_interpolates_off_the_points():
    state = StoredState("test", TIMES, {"a": [0.0, 2.0, 5.0], "b": [0.7, 0.6, 0.1]})
    assert state.at(0.5e-12) == pytest.approx({"a": 1.0, "b": 0.65})
    # the last interval, and its end
    assert state.at(2.5e-12) == pytest.approx({"a": 4.25, "b": 0.225})
    assert state.at(3e-12) == pytest.approx({"a": 5.0, "b": 0.1})


@pytest.mark.parametrize("time", [-0.001e-12, 3.001e-12])
def test_stored_state_outside_its_run_fails(time):
    state = StoredState("test", TIMES, {"a": [0.0, 2.0, 5.0]})
    with pytest.raises(SpiceError, match="so it has no state at"):
        state.at(time)


@pytest.mark.parametrize("times, voltages, message", [
    (TIMES, {}, "holds no node voltages"),
    (TIMES, {"a": [0.0, math.nan, 5.0]}, "state of a is not finite"),
    (TIMES, {"a": [0.0, math.inf, 5.0]}, "state of a is not finite"),
    (TIMES, {"a": [0.0, 2.0]}, "state of a has 2 values for 3 times"),
    ([0.0, 2e-12, 1e-12], {"a": [0.0, 2.0, 5.0]}, "no rising time axis"),
    ([0.0, 1e-12, 1e-12], {"a": [0.0, 2.0, 5.0]}, "no rising time axis"),
    ([0.0], {"a": [0.0]}, "no rising time axis"),
    ([0.0, math.nan, 3e-12], {"a": [0.0, 2.0, 5.0]}, "no rising time axis"),
])
def test_garbled_stored_state_fails(times, voltages, message):
    with pytest.raises(SpiceError, match=message):
        StoredState("test", times, voltages)


def test_stored_state_covers_only_clear_of_its_last_step():
    state = StoredState("test", [0.0, 100e-12, 200e-12], {"a": [0.0, 0.0, 0.0]})
    assert state.covers(196e-12, 2e-12)
    assert not state.covers(196.01e-12, 2e-12)


def test_settling_reach():
    step = 2e-12
    assert Settling((), step, 300e-12).reach() / PS == pytest.approx(340.0)
    assert Settling((), step, 100e-12).reach() / PS == pytest.approx(200.0)
    # a run that fell short is run at least twice as long, or further when the cut needs it
    assert Settling((), step, 500e-12).reach(400e-12) / PS == pytest.approx(800.0)
    assert Settling((), step, 900e-12).reach(400e-12) / PS == pytest.approx(940.0)
    # a setup or hold point asks for a ramp past its cut, and never less than 20 steps
    assert Settling((), step, 300e-12, 100e-12).reach() / PS == pytest.approx(400.0)
    assert Settling((), step, 300e-12, 10e-12).reach() / PS == pytest.approx(340.0)


class SettlingEngine:
    """Stands in for ngspice: a settling run gives a flat state over its own span."""

    def __init__(self):
        self.runs = []

    def settle(self, point, alters, tran, driven):
        stop = float(tran.split()[2])
        self.runs.append(stop)
        times = np.linspace(0.0, stop, 11)
        return StoredState(point, times, {"a": np.full(11, 0.5)})


def settling_runner(tmp_path, monkeypatch):
    runner = spice.Runner(tmp_path / "run", tmp_path / "cache")
    runner.load("* deck\nvvdd vdd 0 0.7\n.end", "test")
    engine = SettlingEngine()
    monkeypatch.setattr(runner, "_engine", lambda deck=None: engine)
    return runner, engine


def test_settling_run_is_kept_and_run_longer_when_short(tmp_path, monkeypatch):
    runner, engine = settling_runner(tmp_path, monkeypatch)
    step = 2e-12
    for cut in (300e-12, 250e-12, 336e-12):
        runner.stored_state(Settling(("a",), step, cut), "point")
    assert [stop / PS for stop in engine.runs] == pytest.approx([340.0])
    # 336 ps is still clear of the last step of a run to 340 ps; 337 ps is not
    runner.stored_state(Settling(("a",), step, 337e-12), "point")
    assert [stop / PS for stop in engine.runs] == pytest.approx([340.0, 680.0])
    runner.stored_state(Settling(("b",), step, 300e-12), "point")
    assert len(engine.runs) == 3 and runner.settlings == 3


def test_stored_states_are_bounded_and_dropped_with_the_deck(tmp_path, monkeypatch):
    runner, engine = settling_runner(tmp_path, monkeypatch)
    # each state of the stand-in engine holds 2 x 11 values of 8 bytes
    monkeypatch.setattr(spice, "STORED_BYTES", 3 * 176)
    for number in range(4):
        runner.stored_state(Settling((str(number),), 2e-12, 300e-12), "point")
    assert [key[1] for key in runner.states] == [("1",), ("2",), ("3",)]
    runner.stored_state(Settling(("0",), 2e-12, 300e-12), "point")
    assert len(engine.runs) == 5

    # one state larger than the bound is still kept
    monkeypatch.setattr(spice, "STORED_BYTES", 100)
    runner.stored_state(Settling(("4",), 2e-12, 300e-12), "point")
    assert [key[1] for key in runner.states] == [("4",)]
    runner.load("* another deck\n.end", "other")
    assert runner.states == {}


# deck text of a trial

def test_initial_state_goes_before_the_end(header):
    voltages = {f"xdut.n{number}": number / 100 for number in range(20)}
    deck = spice.with_initial("* deck\nr1 a b 1\n.end\n", voltages)
    lines = deck.split("\n")
    assert lines[-1] == ".end" and lines[:2] == ["* deck", "r1 a b 1"]
    ic = [line for line in lines if line.startswith(".ic ")]
    assert len(ic) == 3
    entries = [entry for line in ic for entry in line.split()[1:]]
    assert sorted(entries) == sorted(f"v({node})={volts:.9g}" for node, volts in voltages.items())


def test_driven_nodes_of_the_edge_deck(header):
    corner = config.corner(CORNER)
    found = cell("SDFHx1")
    deck = decks.render("edge", "SDFHx1_ASAP7_75t_R", corner, header, cells.inputs(found), cells.outputs(found))
    assert spice.driven_nodes(deck) == {"vdd", "vss", "clk", "d", "si", "se"}


# a latch left near its balance point

def test_unresolved_latch_is_not_passed_on_its_output_alone(tmp_path, monkeypatch):
    # ENA falls 28.5 ps before CLK, about 0.3 ps inside the setup limit; GCLK stays low past the first stop, then rises
    corner = config.corner(CORNER)
    task = ConstraintTask("ICGx2_ASAP7_75t_R", corner, tuple(kit.read_header().items()), "setup", "fall", (5.0,), (40.0,), 0.72, pin="ENA")
    found = cell("ICGx2")

    def trial(folder):
        runner = spice.Runner(tmp_path / "run", tmp_path / folder)
        runner.load(decks.render("edge", task.cell, corner, dict(task.header), cells.inputs(found), cells.outputs(found)), "latch")
        race = Race(runner, found, task, 5.0, 40.0, "GCLK", "latch")
        plan, values = race.trial(28.5)
        return constraints.failed(values, race.reference, plan, corner.vdd), values, runner

    failed, values, runner = trial("product")
    assert failed and values["highest"] > GLITCH * corner.vdd
    assert runner.runs > 2

    monkeypatch.setattr(constraints, "at_rest", lambda values, plan, vdd: measure.settled(values, plan.level, vdd, "final"))
    failed, values, runner = trial("output")
    assert not failed and values["highest"] < GLITCH * corner.vdd
