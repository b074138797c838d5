import os

import pytest

from jig_orbit import characterize, config, decks, kit, spice
from jig_orbit.characterize import PS

CELL = "INVx1_ASAP7_75t_R"
SLEW, LOAD = 5.0, 0.72


@pytest.fixture(scope="module")
def inverter():
    corner = config.corner("tt_0p70v_25c")
    header = kit.read_header()
    deck = decks.render("edge", CELL, corner, header, ["A"], ["Y"])
    plan = characterize.inverter_sequence(config.cell(CELL), corner, header, SLEW, "rise", 30.0)
    stimulus, start = plan.stimulus, plan.start
    alters = stimulus.alters() + [f"alter cload_y = {LOAD * characterize.FF:.6e}"]
    return deck, alters, start, characterize.threshold_values(corner, header, "rise")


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
