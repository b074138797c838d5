import pytest

from jig_orbit.engine import config, decks, kit, spice
from jig_orbit.tables import measure, stimulus
from jig_orbit.engine.decks import netlist_path

CELL = "INVx1_ASAP7_75t_R"
FLOP = "DFFHQNx2_ASAP7_75t_R"
RESISTANCE = 20e3
CORNER = "tt_0p70v_25c"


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


def flop_rc_deck(clock, edge):
    """D of DFFHQNx2 stepped through a resistor after a clock pulse (CLK 0) or a rising clock edge (CLK 1) has stored its start level."""
    start, end = (0.0, 0.7) if edge == "rise" else (0.7, 0.0)
    clock_source = "pwl(0 0 50p 0 60p 0.7 100p 0.7 110p 0)" if clock == 0 else "pwl(0 0 50p 0 60p 0.7)"
    return "\n".join([
        "* DFFHQNx2 D charged through a resistor",
        f".include {kit.model_file()}",
        f".include {netlist_path(FLOP)}",
        ".options klu method=gear reltol=1e-3 abstol=1e-10",
        ".temp 25",
        "vvdd vdd 0 0.7",
        f"vclk clk 0 {clock_source}",
        f"vs s 0 pwl(0 {start} 200p {start} 200.1p {end})",
        f"rs s d {RESISTANCE:g}",
        f"xdut 0 vdd clk d qn {FLOP}",
        "cload_qn qn 0 0.72f",
        ".measure tran charge integ i(vs) from=190p to=1100p",
        ".end",
    ])


def test_input_capacitance_agrees_with_an_rc_charge(tmp_path):
    corner = config.corner(CORNER)
    header = tuple(kit.read_header().items())
    runner = spice.Runner(tmp_path / "run", tmp_path / "cache")
    measured = measure.capacitance(runner, measure.CapacitanceTask(CELL, corner, header, "A", 40.0, 0.72))

    # second simulation: a step through 20 kohm, with the charge the step source delivers over the whole swing
    runner.load(rc_deck(), "rc")
    delivered = abs(runner.point("rc", [], "tran 0.1p 1000p 0 0.5p", {})["charge"]) / 0.7
    ramped = measured["rise_capacitance"] * 1e-15
    assert abs(ramped / delivered - 1) < 0.10, f"ramp {ramped * 1e15:.3f} fF, resistor step {delivered * 1e15:.3f} fF"
    assert 0.2e-15 < delivered < 2e-15
    assert measured["rise_capacitance_range"] == [measured["rise_capacitance"]] * 2


def test_flop_data_capacitance_over_states_agrees_with_rc_charges(tmp_path):
    corner = config.corner(CORNER)
    header = tuple(kit.read_header().items())
    runner = spice.Runner(tmp_path / "run", tmp_path / "cache")
    measured = measure.capacitance(runner, measure.CapacitanceTask(FLOP, corner, header, "D", 40.0, 0.72))
    assert [state["held"] for state in measured["capacitance_states"]] == [{"CLK": 0}, {"CLK": 1}]

    # second simulation of every state and edge; the written values are the largest and least of each edge
    delivered = {}
    for clock in (0, 1):
        for edge in ("rise", "fall"):
            runner.load(flop_rc_deck(clock, edge), f"rc/{clock}/{edge}")
            delivered[clock, edge] = abs(runner.point("rc", [], "tran 0.1p 1100p 0 0.5p", {})["charge"]) / 0.7 * 1e15
    # these runs gave ratios of 0.960 to 0.979, and the two edges of the CLK 1 state differ by 8 %, so a swapped edge fails
    for edge in ("rise", "fall"):
        states = [delivered[clock, edge] for clock in (0, 1)]
        low, high = measured[f"{edge}_capacitance_range"]
        assert measured[f"{edge}_capacitance"] == high
        for written, expected in ((high, max(states)), (low, min(states))):
            assert abs(written / expected - 1) < 0.06, f"{edge}: ramp {written:.4f} fF, resistor step {expected:.4f} fF"
        for state, clock in zip(measured["capacitance_states"], (0, 1)):
            assert abs(state[edge] / delivered[clock, edge] - 1) < 0.06, f"{edge} with CLK {clock}"


class FakeRunner:
    """Charges by edge and held state, as an ngspice run would return them, with no ngspice."""

    def __init__(self, charges):
        self.charges, self.points = charges, []

    def load(self, deck, name):
        self.name = name

    def point(self, point, alters, tran, values, optional=()):
        self.points.append(point)
        edge = "rise" if " rise," in point else "fall"
        held = point.split("held ", 1)[1]
        return {"charge": self.charges[edge][held]}


def fake_capacitance(monkeypatch, cell, pin, charges):
    monkeypatch.setattr(decks, "render", lambda *arguments: "* no deck")
    corner = config.corner(CORNER)
    runner = FakeRunner(charges)
    task = measure.CapacitanceTask(cell, corner, tuple(kit.read_header().items()), pin, 40.0, 0.72)
    return measure.capacitance(runner, task), runner


@pytest.mark.parametrize("idle, active", [(0.52, 0.47), (0.47, 0.52)])
def test_largest_over_states_in_either_order(monkeypatch, idle, active):
    # charge in coulombs at 0.7 V: drawn on a rise, returned on a fall
    volts = 0.7e-15
    charges = {"rise": {"{'CLK': 0}": -idle * volts, "{'CLK': 1}": -active * volts},
               "fall": {"{'CLK': 0}": (idle + 0.05) * volts, "{'CLK': 1}": (active - 0.02) * volts}}
    found, runner = fake_capacitance(monkeypatch, FLOP, "D", charges)
    assert len(runner.points) == 4
    assert found["rise_capacitance"] == pytest.approx(max(idle, active))
    assert found["rise_capacitance_range"] == pytest.approx([min(idle, active), max(idle, active)])
    fall = [idle + 0.05, active - 0.02]
    assert found["fall_capacitance"] == pytest.approx(max(fall))
    assert found["fall_capacitance_range"] == pytest.approx([min(fall), max(fall)])
    assert [state["rise"] for state in found["capacitance_states"]] == pytest.approx([idle, active])


def test_largest_of_eight_states_in_the_middle(monkeypatch):
    from jig_orbit.engine import cells
    scan = config.cell("SDFHx1_ASAP7_75t_R")
    states = [str(held) for held in cells.capacitance_states(scan, "SI")]
    assert len(states) == 8
    values = [0.40, 0.41, 0.39, 0.56, 0.38, 0.49, 0.40, 0.50]
    charges = {edge: {held: value * 0.7e-15 for held, value in zip(states, values)} for edge in ("rise", "fall")}
    found, _ = fake_capacitance(monkeypatch, "SDFHx1_ASAP7_75t_R", "SI", charges)
    assert found["rise_capacitance"] == found["fall_capacitance"] == pytest.approx(0.56)
    assert found["rise_capacitance_range"] == pytest.approx([0.38, 0.56])


@pytest.mark.parametrize("charge", [0.0, None])
def test_no_charge_fails(monkeypatch, charge):
    charges = {edge: {"{'CLK': 0}": 0.5 * 0.7e-15, "{'CLK': 1}": charge} for edge in ("rise", "fall")}
    with pytest.raises(stimulus.CharacterizeError, match="D rise, held {'CLK': 1}: no charge was drawn"):
        fake_capacitance(monkeypatch, FLOP, "D", charges)
