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
