import json
import math
import os

import pytest

from jig_orbit.engine import cells, config, decks, kit, spice
from jig_orbit.tables import measure, stimulus
from jig_orbit.tables.stimulus import FF, PS, SEQUENCES, clocked_sequence, inverter_sequence

CELL = "INVx1_ASAP7_75t_R"
SLEW, LOAD = 5.0, 0.72


@pytest.fixture(scope="module")
def inverter():
    corner = config.corner("tt_0p70v_25c")
    header = kit.read_header()
    deck = decks.render("edge", CELL, corner, header, ["A"], ["Y"])
    plan = inverter_sequence(config.cell(CELL), corner, header, SLEW, "rise", 30.0)
    stimulus, start = plan.stimulus, plan.start
    alters = stimulus.alters() + [f"alter cload_y = {LOAD * FF:.6e}"]
    return deck, alters, start, measure.threshold_values(corner, header, "rise")


def fresh_runner(inverter, folder):
    runner = spice.Runner(folder / "run", folder / "cache")
    runner.load(inverter[0], f"edge/{CELL}/test")
    return runner


def tran(start, max_step=0.05):
    return f"tran {0.05 * PS:.4e} {(start + 60) * PS:.6e} 0 {max_step * PS:.4e} uic"


def values(inverter, trigger_edge="fall"):
    _, _, start, (low, high) = inverter
    return {"trigger": "a", "trigger_edge": trigger_edge, "t_trigger": f"{(start - 1) * PS:.6e}",
            "output": "y", "output_edge": "rise", "slew_from": f"{low:.6g}", "slew_to": f"{high:.6g}",
            "t_start": f"{(start - 0.5) * PS:.6e}", "t_stop": f"{(start + 59.5) * PS:.6e}"}


def cached(runner):
    return sorted(runner.cache.rglob("*.json"))


def test_failed_measure(inverter, tmp_path):
    runner = fresh_runner(inverter, tmp_path)
    _, alters, start, _ = inverter
    good = runner.point("good point", alters, tran(start), values(inverter))
    assert 0 < good["delay"] < 50 * PS

    # the input falls once after the supply ramp, so a rise trigger never comes
    with pytest.raises(spice.MeasureError) as error:
        runner.point("rise trigger", alters, tran(start), values(inverter, "rise"))
    message = str(error.value)
    assert f"edge/{CELL}/test" in message
    assert "point rise trigger" in message
    assert "measure delay failed" in message
    assert runner.runs == 1
    assert len(cached(runner)) == 1


def test_cache(inverter, tmp_path):
    runner = fresh_runner(inverter, tmp_path)
    _, alters, start, _ = inverter
    first = runner.point("first", alters, tran(start), values(inverter))
    again = runner.point("again", alters, tran(start), values(inverter))
    assert again == first
    assert (runner.runs, runner.hits) == (1, 1)

    runner.point("finer", alters, tran(start, 0.04), values(inverter))
    assert (runner.runs, runner.hits) == (2, 1)
    assert len(cached(runner)) == 2


def test_aborted_run(inverter, tmp_path):
    runner = fresh_runner(inverter, tmp_path)
    _, alters, start, _ = inverter
    with pytest.raises(spice.SpiceError, match="the transient was aborted") as error:
        runner.point("negative step", alters, tran(start, -0.05), values(inverter))
    assert f"edge/{CELL}/test, point negative step" in str(error.value)
    assert cached(runner) == []

    # the engine must still run the next point
    assert runner.point("after abort", alters, tran(start), values(inverter))["final"] > 0.9 * 0.7
    assert runner.runs == 1


# cache key and progress

def test_library_digest_is_the_loaded_file():
    path = spice.loaded_file(spice.LIBRARY)
    assert path.name.startswith("libngspice.so")
    assert spice.library_digest() == spice.file_digest(path)


def test_other_library_misses_the_cache(inverter, tmp_path, monkeypatch):
    runner = fresh_runner(inverter, tmp_path)
    _, alters, start, _ = inverter
    first = runner.key(alters, tran(start), {})
    monkeypatch.setattr(spice, "library_digest", lambda name=spice.LIBRARY: "0" * 64)
    assert runner.key(alters, tran(start), {}) != first


def test_unknown_library_fails(monkeypatch):
    with pytest.raises(spice.SpiceError, match="nolibrary"):
        spice.library_digest.__wrapped__("libnolibrary.so.0")
    monkeypatch.setattr(spice.Path, "read_text", lambda self, *args, **kwargs: "")
    with pytest.raises(spice.SpiceError, match="no mapped files"):
        spice.loaded_file(spice.LIBRARY)


def test_estimate():
    assert spice.estimate(20.0, 9, 100) is None
    assert spice.estimate(20.0, 10, 100) == pytest.approx(180.0)
    assert spice.estimate(20.0, 50, 100) == pytest.approx(20.0)
    assert spice.estimate(20.0, 100, 100) == 0.0


class Terminal:
    def __init__(self, terminal):
        self.terminal, self.text = terminal, ""

    def isatty(self):
        return self.terminal

    def write(self, text):
        self.text += text

    def flush(self):
        pass


def test_progress_on_a_terminal(monkeypatch):
    screen = Terminal(True)
    monkeypatch.setattr(spice.sys, "stderr", screen)
    monkeypatch.setattr(spice.time, "monotonic", lambda: 1000.0 + 20.0)
    spice._progress("runs", 5, 100, 1000.0)
    assert "5/100" in screen.text and "left" not in screen.text
    spice._progress("runs", 50, 100, 1000.0)
    assert screen.text.endswith("50/100, about 20 s left")


def test_progress_in_a_log(monkeypatch):
    log = Terminal(False)
    monkeypatch.setattr(spice.sys, "stderr", log)
    monkeypatch.setattr(spice.time, "monotonic", lambda: 1000.0 + 20.0)
    for done in range(1, 101):
        spice._progress("runs", done, 100, 1000.0)
    assert log.text == "runs: 100 done in 20 s\n"


def test_runner_leaves_the_working_folder(inverter, tmp_path):
    runner = fresh_runner(inverter, tmp_path)
    _, alters, start, _ = inverter
    before = os.getcwd()
    runner.point("in place", alters, tran(start), values(inverter))
    assert os.getcwd() == before and runner.runs == 1


# trials from a stored state

FLOP = "DFFHQNx2_ASAP7_75t_R"
FLOP_SLEW = 40.0


@pytest.fixture(scope="module")
def flop():
    corner, header = config.corner("tt_0p70v_25c"), kit.read_header()
    cell = config.cell(FLOP)
    deck = decks.render("edge", FLOP, corner, header, ["CLK", "D"], ["QN"])
    plan = clocked_sequence(cell, corner, header, FLOP_SLEW, "rise", 100.0)
    return corner, header, deck, plan


def flop_runner(flop, folder, cache="cache"):
    runner = spice.Runner(folder / "run", folder / cache)
    runner.load(flop[2], f"edge/{FLOP}/test")
    return runner


def flop_trial(runner, flop):
    corner, header, deck, plan = flop
    return measure.simulate(runner, "trial", plan, corner, header, LOAD, "QN", plan.stimulus.last() + 100.0, FLOP_SLEW)


def test_trial_from_the_stored_state_matches_the_whole_run(flop, tmp_path):
    corner, header, deck, plan = flop
    runner = flop_runner(flop, tmp_path)
    trial = flop_trial(runner, flop)

    # the same sequence from the supply ramp with uic, at the trial's own largest step of 2 ps
    stop = plan.stimulus.last() + 100.0
    low, high = measure.threshold_values(corner, header, "rise")
    values = {"trigger": "clk", "trigger_edge": "rise", "t_trigger": f"{(plan.start - 1) * PS:.6e}", "output": "qn",
              "output_edge": "rise", "slew_from": f"{low:.6g}", "slew_to": f"{high:.6g}", "t_stop": f"{(stop - 0.5) * PS:.6e}",
              "t_start": f"{(plan.start - 0.5) * PS:.6e}"}
    whole = runner.point("whole", plan.stimulus.alters() + [f"alter cload_qn = {LOAD * FF:.6e}"],
                         measure.tran(stop, plan.stimulus.ramp(FLOP_SLEW) / 20, uic=True), values)
    for name in ("delay", "slew"):
        assert trial[name] == pytest.approx(whole[name], rel=1e-4), name
    assert (runner.runs, runner.settlings) == (2, 1)


def test_cached_trial_needs_no_settling_run(flop, tmp_path):
    first = flop_runner(flop, tmp_path)
    found = flop_trial(first, flop)
    assert flop_trial(first, flop) == found
    assert (first.runs, first.hits, first.settlings) == (1, 1, 1)

    again = flop_runner(flop, tmp_path)
    assert flop_trial(again, flop) == found
    assert (again.runs, again.hits, again.settlings) == (0, 1, 0)


def test_initial_state_leaves_out_driven_and_device_nodes(flop, tmp_path):
    runner = flop_runner(flop, tmp_path)
    flop_trial(runner, flop)
    entries = [entry for line in runner.engine.deck.split("\n") if line.startswith(".ic ") for entry in line.split()[1:]]
    nodes = {entry.split(")=")[0][2:] for entry in entries}
    assert len(nodes) == len(entries) > 300
    assert "qn" in nodes and any("%" in node for node in nodes)
    # the BSIM-CMG device nodes (named with a #) are left to the operating point
    assert not any("#" in node for node in nodes)
    assert not nodes & {"vdd", "vss", "clk", "d"}


def add_to_state(monkeypatch, extra):
    at = spice.StoredState.at
    monkeypatch.setattr(spice.StoredState, "at", lambda self, time: at(self, time) | extra)


def test_unknown_node_in_the_stored_state_fails(flop, tmp_path, monkeypatch):
    add_to_state(monkeypatch, {"xdut.nosuchnode": 0.3})
    runner = flop_runner(flop, tmp_path)
    with pytest.raises(spice.SpiceError, match="IC on non-existent node"):
        flop_trial(runner, flop)
    assert cached(runner) == []


def test_initial_voltage_that_is_not_taken_fails(flop, tmp_path, monkeypatch):
    # CLK is held low by its source, so an .ic of half the supply cannot hold
    add_to_state(monkeypatch, {"clk": 0.35})
    runner = flop_runner(flop, tmp_path)
    with pytest.raises(spice.SpiceError, match=r"point trial: clk started at [-0-9.e]+ V, not at its .ic of 0.35 V"):
        flop_trial(runner, flop)
    assert cached(runner) == []


@pytest.mark.parametrize("fault, message", [("nan", "is not finite"), ("none", "holds no node voltages")])
def test_garbled_or_missing_settling_run_fails(flop, tmp_path, monkeypatch, fault, message):
    if fault == "nan":
        waveform = spice.Engine.waveform

        def garbled(self, name):
            found = waveform(self, name)
            if name == "qn" and found is not None:
                found[len(found) // 2] = float("nan")
            return found
        monkeypatch.setattr(spice.Engine, "waveform", garbled)
    else:
        monkeypatch.setattr(spice.Engine, "node_voltages", lambda self: [])
    runner = flop_runner(flop, tmp_path)
    with pytest.raises(spice.SpiceError, match=message):
        flop_trial(runner, flop)
    assert cached(runner) == [] and runner.states == {}


def test_state_at_a_cut_does_not_depend_on_the_length_of_the_settling_run(flop, tmp_path):
    corner, header, deck, plan = flop
    runner = flop_runner(flop, tmp_path)
    alters = tuple(plan.stimulus.settling_alters())
    early = spice.Settling(alters, 2 * PS, 300 * PS)
    short = runner.stored_state(early, "short").at(early.cut)
    runner.stored_state(spice.Settling(alters, early.step, 900 * PS), "long")
    assert runner.settlings == 2
    assert runner.stored_state(early, "again").at(early.cut) == short


def test_delay_point_from_a_coarse_settling_run_agrees_with_the_whole_run(flop, tmp_path):
    # at 5 ps the trial steps by 0.3125 ps, and the settling run of a delay point by 2 ps
    corner, header, deck, _ = flop
    plan = clocked_sequence(config.cell(FLOP), corner, header, 5.0, "fall", 100.0)
    runner = flop_runner(flop, tmp_path)
    stop = plan.stimulus.last() + 100.0
    trial = measure.simulate(runner, "trial", plan, corner, header, LOAD, "QN", stop, 5.0,
                                  settling_step=measure.SETTLING_STEP)

    low, high = measure.threshold_values(corner, header, "fall")
    values = {"trigger": "clk", "trigger_edge": "rise", "t_trigger": f"{(plan.start - 1) * PS:.6e}", "output": "qn",
              "output_edge": "fall", "slew_from": f"{low:.6g}", "slew_to": f"{high:.6g}", "t_stop": f"{(stop - 0.5) * PS:.6e}",
              "t_start": f"{(plan.start - 0.5) * PS:.6e}"}
    whole = runner.point("whole", plan.stimulus.alters() + [f"alter cload_qn = {LOAD * FF:.6e}"],
                         measure.tran(stop, plan.stimulus.ramp(5.0) / 20, uic=True), values)
    for name in ("delay", "slew"):
        assert trial[name] == pytest.approx(whole[name], rel=5e-4), name


def test_delay_point_lead_lets_the_cell_settle(tmp_path):
    # DHLx1 CLK to Q fall at 20 ps and 46.08 fF came out 2 % low when its lead was the window guess itself, with Q
    # already within the settled limit; the table's lead must give the value of a lead twice as long within 0.05 %
    name, slew, load = "DHLx1_ASAP7_75t_R", 20.0, 46.08
    corner, header, cell = config.corner("tt_0p70v_25c"), kit.read_header(), config.cell(name)
    task = measure.TableTask(name, corner, tuple(header.items()), "fall", (slew,), (load,))
    runner = spice.Runner(tmp_path / "run", tmp_path / "cache")
    table = measure.delay_table(runner, task)["delay"][0][0]

    arc = cells.arcs(cell)[0]
    build = lambda lead: SEQUENCES[arc.sequence](cell, corner, header, slew, "fall", lead, arc.variants[0])
    guess = 60.0 + 8.0 * load + 10.0
    longer, _, _ = measure.measure_edge(runner, "longer", build, corner, header, slew, load, arc.pin, guess,
                                             measure.SETTLING_STEP, lead=2 * measure.LEAD_FACTOR * guess)
    short, _, _ = measure.measure_edge(runner, "short", build, corner, header, slew, load, arc.pin, guess,
                                            measure.SETTLING_STEP, lead=guess)
    assert table == pytest.approx(longer, rel=5e-4)
    # the short lead is the fault this guards against
    assert short < longer * 0.99


# runs that ngspice aborts at their time step

class StepEngine:
    """Aborts every run whose largest step is above `finest` seconds, as ngspice does with a time step too small."""

    def __init__(self, finest):
        self.finest, self.trans, self.deck, self.version = finest, [], None, "test"

    def load(self, deck, name):
        self.deck = deck

    def _run(self, point, tran):
        self.trans.append(tran)
        if float(tran.split()[4]) > self.finest:
            raise spice.StepError(f"deck, point {point}: the transient was aborted: Timestep too small")

    def simulate(self, point, alters, tran, measures, optional=(), initial=None, rest=None):
        self._run(point, tran)
        return {"delay": 1e-11}

    def settle(self, point, alters, tran, driven):
        self._run(point, tran)
        return spice.StoredState(point, [0.0, 1e-9, 2e-9], {"q": [0.0, 0.7, 0.7]})


def step_runner(tmp_path, monkeypatch, finest):
    monkeypatch.setattr(spice, "library_digest", lambda: "test")
    runner = spice.Runner(tmp_path / "run", tmp_path / "cache")
    runner.load("* step test\n.end\n", "edge/INVx1_ASAP7_75t_R/tt_0p70v_25c/test")
    runner.engine = StepEngine(finest)
    runner.engine.deck = runner.deck
    return runner


TRAN = "tran 1.0000e-13 2.000000e-10 0 4.0000e-13"


def test_a_run_aborted_at_its_step_runs_at_a_quarter_of_it(tmp_path, monkeypatch):
    runner = step_runner(tmp_path, monkeypatch, 1e-13)
    assert runner.point("p", [], TRAN, {})["delay"] == 1e-11
    assert runner.engine.trans == [TRAN, "tran 1.0000e-13 2.000000e-10 0 1.0000e-13"]
    assert (runner.runs, runner.retries) == (1, 1)
    logged = [json.loads(line) for line in (tmp_path / "run" / "runs.jsonl").read_text().splitlines()]
    assert logged[-1]["retried"] is True


def test_the_retry_is_cached_under_a_key_of_its_own(tmp_path, monkeypatch):
    runner = step_runner(tmp_path, monkeypatch, 1e-13)
    runner.point("p", [], TRAN, {})
    first, retry = (runner.key([], tran, {}, None) for tran in (TRAN, spice.finer(TRAN)))
    assert first != retry
    assert [path.stem for path in cached(runner)] == [retry]
    # the next lookup finds the retry without running the aborting step again
    runner.point("p", [], TRAN, {})
    assert (runner.runs, runner.hits, len(runner.engine.trans)) == (1, 1, 2)


def test_a_run_that_aborts_again_raises_and_caches_nothing(tmp_path, monkeypatch):
    runner = step_runner(tmp_path, monkeypatch, 1e-14)
    with pytest.raises(spice.StepError, match="at a quarter of the step: the transient was aborted"):
        runner.point("p", [], TRAN, {})
    assert len(runner.engine.trans) == 2 and cached(runner) == [] and runner.runs == 0


def test_a_settling_run_aborted_at_its_step_runs_at_a_quarter_of_it(tmp_path, monkeypatch):
    runner = step_runner(tmp_path, monkeypatch, 0.5e-12)
    state = runner.stored_state(spice.Settling(("alter a",), 2e-12, 1e-9), "p")
    assert state.at(1e-9)["q"] == pytest.approx(0.7)
    assert [float(tran.split()[4]) for tran in runner.engine.trans] == pytest.approx([2e-12, 0.5e-12])
    assert (runner.settlings, runner.retries) == (1, 1)


def test_a_settling_run_that_aborts_again_raises(tmp_path, monkeypatch):
    runner = step_runner(tmp_path, monkeypatch, 1e-14)
    with pytest.raises(spice.StepError):
        runner.stored_state(spice.Settling(("alter a",), 2e-12, 1e-9), "p")


@pytest.mark.parametrize("tran, expected", [("tran 1e-13 1e-10 0 4e-13 uic", "tran 1e-13 1e-10 0 1.0000e-13 uic"),
                                            ("tran 0.25p 1050p 0 0.5p uic", "tran 0.25p 1050p 0 1.2500e-01p uic")])
def test_finer_divides_the_largest_step_alone(tran, expected):
    assert spice.finer(tran) == expected


@pytest.mark.parametrize("tran", ["tran 1e-13 1e-10", "op", "tran 1e-13 1e-10 0 fast"])
def test_finer_refuses_a_tran_without_a_largest_step(tran):
    with pytest.raises(spice.SpiceError, match="not a tran command"):
        spice.finer(tran)


# the two runs that stopped a cell in the first release

def test_the_sdfhx1_se_hold_settling_run_at_m40c_runs_after_one_retry(tmp_path):
    from jig_orbit.tables import constraints, run

    name, corner = "SDFHx1_ASAP7_75t_R", config.corner("tt_0p70v_m40c")
    header = tuple(kit.read_header().items())
    cell = config.cell(name)
    load = run.loads_for(cell, run.profile("release"))[0]
    task = constraints.ConstraintTask(name, corner, header, "hold", "fall", (5.0, 40.0, 320.0), (5.0, 40.0, 320.0), load, pin="SE", variant=0)
    runner = spice.Runner(tmp_path / "run", tmp_path / "cache")
    runner.load(decks.render("edge", name, corner, dict(header), cells.inputs(cell), cells.outputs(cell)), f"edge/{name}/{corner.name}/hold")
    reference = constraints.Races(runner, cell, task, "QN", "proof")(5.0, 320.0).relaxed
    # the relaxing edge at the point's own data slew, as the first release placed it
    race = constraints.Race(runner, cell, task, 5.0, 320.0, "QN", "proof", reference, relaxed_slew=5.0)
    assert math.isfinite(race.margin(60.97))
    assert runner.retries == 1


def test_the_dhlx1_clock_to_q_run_at_m55c_runs_after_one_retry(tmp_path):
    name, corner = "DHLx1_ASAP7_75t_R", config.corner("tt_0p56v_m55c")
    cell = config.cell(name)
    number = next(at for at, arc in enumerate(cells.arcs(cell)) if arc.related_pin == "CLK")
    runner = spice.Runner(tmp_path / "run", tmp_path / "cache")
    found = measure.delay_table(runner, measure.TableTask(name, corner, tuple(kit.read_header().items()), "rise", (10.0,), (46.08,), number))
    assert 0 < found["delay"][0][0] < 1000 and runner.retries == 1
