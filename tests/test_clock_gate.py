import pytest

from jig_orbit.engine import cells, config, decks, kit, spice
from jig_orbit.tables.constraints import GLITCH, PUSHOUT, ConstraintTask, Race, constraint_table, task_check
from jig_orbit.tables.measure import tran
from jig_orbit.tables.stimulus import FF, PS, gate_race, relaxed_gap

CELL = "ICGx2_ASAP7_75t_R"
SLEW, LOAD = 5.0, 0.72
HIGH = 400.0  # ps of CLK high phase, about 30 times the relaxed CLK to GCLK delay
TAIL = 100.0


# gated clock pulse, judged on its own measures

def load_pulse_deck(runner, task):
    cell = config.cell(task.cell)
    deck = decks.render("gate_pulse", task.cell, task.corner, dict(task.header), cells.inputs(cell), cells.outputs(cell))
    runner.load(deck, f"gate_pulse/{task.cell}/{task.pin}/{task.data_edge}")


def product_lead(runner, task, data_slew=SLEW, clock_slew=SLEW):
    """The lead of the product's own trials at this point, from the runner that built the table."""
    cell = config.cell(task.cell)
    runner.load(decks.render("edge", task.cell, task.corner, dict(task.header), cells.inputs(cell), cells.outputs(cell)), "lead")
    return Race(runner, cell, task, data_slew, clock_slew, cell["output"], "lead").lead


def pulse_trial(runner, task, kind, data_edge, gap, lead, data_slew=SLEW, clock_slew=SLEW):
    """The product's race stimulus with a CLK fall added HIGH ps after the rise; returns the measures and the CLK fall crossing in ps."""
    cell = config.cell(task.cell)
    header = dict(task.header)
    check = task_check(cell, task)
    plan = gate_race(cell, task.corner, header, kind, check.pin, data_edge, check.variants[task.variant], data_slew, clock_slew,
                     gap, lead)
    stimulus = plan.stimulus
    rise = plan.start + stimulus.ramp(clock_slew) / 2
    fall = rise + HIGH
    fall_start = stimulus.edge(cell["clock"], fall, 0, clock_slew)
    stop = stimulus.last() + TAIL
    vdd = task.corner.vdd
    values = {"clock": decks.node(cell["clock"]), "output": decks.node(cell["output"]), "upper": f"{(1 - GLITCH) * vdd:.6g}",
              "t_rise": f"{(plan.start - 1) * PS:.6e}", "t_fall": f"{(fall_start - 1) * PS:.6e}", "t_stop": f"{(stop - 0.5) * PS:.6e}"}
    alters = stimulus.alters() + [f"alter cload_{decks.node(cell['output'])} = {task.load * FF:.6e}"]
    point = f"pulse {kind} {check.pin} {data_edge}, data slew {data_slew:g} ps, clock slew {clock_slew:g} ps, gap {gap:.4g} ps"
    measured = runner.point(point, alters, tran(stop, min(stimulus.ramp(min(data_slew, clock_slew)), 40.0) / 20, uic=True), values,
                            optional=("delay", "dropped", "release"))
    return measured, fall


def relaxed_delay(runner, task, lead, data_slew=SLEW, clock_slew=SLEW):
    measured, _ = pulse_trial(runner, task, "setup", "rise", relaxed_gap(data_slew, clock_slew), lead, data_slew, clock_slew)
    if measured["delay"] is None:
        raise AssertionError("the relaxed pulse trial gave no GCLK rise")
    return measured["delay"] / PS


def whole_pulse(measured, reference, fall, vdd):
    """GCLK rises within the push-out bound, stays above 90 % of the supply until CLK falls through 50 %, then falls after CLK."""
    if measured["delay"] is None or measured["delay"] / PS > PUSHOUT * reference:
        return False
    if measured["dropped"] is None or measured["dropped"] / PS < fall:
        return False
    if measured["release"] is None or measured["release"] <= 0:
        return False
    return abs(measured["final"]) < GLITCH * vdd


def kept_low(measured, vdd):
    """GCLK stays within 10 % of the supply of ground from the CLK rise until after CLK has fallen."""
    return measured["peak"] < GLITCH * vdd and measured["trough"] > -GLITCH * vdd and abs(measured["final"]) < GLITCH * vdd


def figures(measured, reference, fall, vdd):
    delay = "none" if measured["delay"] is None else f"{measured['delay'] / PS / reference:.3f}"
    dropped = "never" if measured["dropped"] is None else f"{measured['dropped'] / PS - fall:+.1f} ps"
    release = "none" if measured["release"] is None else f"{measured['release'] / PS:.1f} ps"
    return (f"push-out {delay}, below 90 % at {dropped} from the CLK fall, GCLK fall {release} after CLK, "
            f"peak {measured['peak'] / vdd:.3f}, trough {measured['trough'] / vdd:.3f}, final {measured['final'] / vdd:.3f} of the supply")


@pytest.fixture(scope="module")
def header():
    return tuple(kit.read_header().items())


# second simulation of the written hold

@pytest.mark.parametrize("pin, data_edge", [("ENA", "fall"), ("ENA", "rise"), ("SE", "fall"), ("SE", "rise")])
def test_written_hold_keeps_pulse(pin, data_edge, header, tmp_path):
    corner = config.corner("tt_0p70v_25c")
    task = ConstraintTask(CELL, corner, header, "hold", data_edge, (SLEW,), (SLEW,), LOAD, pin=pin)
    table = spice.Runner(tmp_path / "run", tmp_path / "table")
    written = constraint_table(table, task)["values"][0][0]

    # The trials keep the product's lead because the cell still drifts after the supply ramp. At 5 ps data and 40 ps
    # clock slew the ENA rise cliff moved by 0.02 ps between leads of 100 and 160 ps, and by 0.23 ps out to 2000 ps.
    lead = product_lead(table, task)

    # a separate cache, so that every run below is simulated again
    check = spice.Runner(tmp_path / "run", tmp_path / "check")
    load_pulse_deck(check, task)
    reference = relaxed_delay(check, task, lead)
    vdd = corner.vdd
    for gap, expected in ((written, True), (written - 1.0, False)):
        measured, fall = pulse_trial(check, task, "hold", data_edge, gap, lead)
        # a late disable must keep the pulse, a late enable must keep GCLK low
        kept = whole_pulse(measured, reference, fall, vdd) if data_edge == "fall" else kept_low(measured, vdd)
        assert kept == expected, f"{pin} hold {data_edge} at {gap:.3f} ps: {figures(measured, reference, fall, vdd)}"
    assert check.hits == 0 and check.runs == 3


# pulse criteria just either side of their limits

def pulse(delay=13.0, dropped=420.0, release=13.0, final=0.0, peak=0.7, trough=0.0):
    return {"delay": None if delay is None else delay * PS, "dropped": None if dropped is None else dropped * PS,
            "release": None if release is None else release * PS, "final": final, "peak": peak, "trough": trough}


def test_whole_pulse_pushout_limit():
    reference, fall, vdd = 12.0, 400.0, 0.7
    assert whole_pulse(pulse(delay=reference * PUSHOUT - 0.01), reference, fall, vdd)
    assert not whole_pulse(pulse(delay=reference * PUSHOUT + 0.01), reference, fall, vdd)
    assert not whole_pulse(pulse(delay=None), reference, fall, vdd)


def test_whole_pulse_cut_before_clock_falls():
    reference, fall, vdd = 12.0, 400.0, 0.7
    assert whole_pulse(pulse(dropped=fall + 0.1), reference, fall, vdd)
    assert not whole_pulse(pulse(dropped=fall - 0.1), reference, fall, vdd)
    # a pulse that never reaches 90 % of the supply is not whole
    assert not whole_pulse(pulse(dropped=None), reference, fall, vdd)


def test_whole_pulse_ends_with_clock():
    reference, fall, vdd = 12.0, 400.0, 0.7
    assert whole_pulse(pulse(release=0.1), reference, fall, vdd)
    assert not whole_pulse(pulse(release=-0.1), reference, fall, vdd)
    assert not whole_pulse(pulse(release=None), reference, fall, vdd)
    assert whole_pulse(pulse(final=GLITCH * vdd - 0.001), reference, fall, vdd)
    assert not whole_pulse(pulse(final=GLITCH * vdd + 0.001), reference, fall, vdd)


def test_kept_low_limits_both_senses():
    vdd = 0.7
    assert kept_low(pulse(peak=GLITCH * vdd - 0.001), vdd)
    assert not kept_low(pulse(peak=GLITCH * vdd + 0.001), vdd)
    assert kept_low(pulse(peak=0.0, trough=-GLITCH * vdd + 0.001), vdd)
    assert not kept_low(pulse(peak=0.0, trough=-GLITCH * vdd - 0.001), vdd)
    assert not kept_low(pulse(peak=0.0, final=GLITCH * vdd + 0.001), vdd)
