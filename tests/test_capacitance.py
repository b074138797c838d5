from jig_orbit import characterize, config, kit, spice
from jig_orbit.decks import netlist_path

CELL = "INVx1_ASAP7_75t_R"
RESISTANCE = 20e3


def rc_deck():
    return "\n".join([
        "* INVx1 input charged through a resistor",
        f".include {kit.model_file()}",
        f".include {netlist_path(CELL)}",
        ".options klu method=gear reltol=1e-3 abstol=1e-10",
        ".temp 25",
        "vvdd vdd 0 0.7",
        "vs s 0 pwl(0 0 100p 0 100.1p 0.7)",
        f"rs s a {RESISTANCE:g}",
        f"xdut 0 vdd a y {CELL}",
        "cload_y y 0 0.72f",
        ".measure tran charge integ i(vs) from=90p to=1000p",
        ".end",
    ])


def test_input_capacitance_agrees_with_an_rc_charge(tmp_path):
    corner = config.corner("tt_0p70v_25c")
    header = tuple(kit.read_header().items())
    runner = spice.Runner(tmp_path / "run", tmp_path / "cache")
    measured = characterize.capacitance(runner, characterize.CapacitanceTask(CELL, corner, header, "A", 40.0, 0.72))

    # second simulation: a step through 20 kohm, with the charge the step source delivers over the whole swing
    runner.load(rc_deck(), "rc")
    delivered = abs(runner.point("rc", [], "tran 0.1p 1000p 0 0.5p", {})["charge"]) / 0.7
    ramped = measured["rise_capacitance"] * 1e-15
    assert abs(ramped / delivered - 1) < 0.10, f"ramp {ramped * 1e15:.3f} fF, resistor step {delivered * 1e15:.3f} fF"
    assert 0.2e-15 < delivered < 2e-15
