import re

import pytest

from jig_orbit.engine import cells, config, decks, kit
from jig_orbit.tables.stimulus import PS, RACES, SEQUENCES, Stimulus

CELLS = ("SDFHx1_ASAP7_75t_R", "ICGx2_ASAP7_75t_R")
# two supplies, so that a level off by a factor cannot land on a rail at both
CORNERS = ("tt_0p70v_25c", "tt_0p56v_m40c")
SLEW = 20.0
LEAD = 50.0
GAPS = (-30.0, 30.0)
RAIL = 1e-9  # V
PWL = re.compile(r"alter @v(\w+)\[pwl\] = \[ ((?:\S+ \S+ )+)\]")


@pytest.fixture(scope="module")
def header():
    return kit.read_header()


def read_pwl(line):
    """Node and (time in ps, volts) points of one alter line."""
    found = PWL.fullmatch(line)
    assert found, f"unparsed alter line: {line}"
    numbers = [float(word) for word in found[2].split()]
    return found[1], [(time / PS, volts) for time, volts in zip(numbers[0::2], numbers[1::2])]


def renders(stimulus):
    """Every node's points as the stimulus holds them and as each set of alter lines writes them."""
    found = {"points": {decks.node(pin): points for pin, points in stimulus.points.items()}}
    for name, lines in (("alters", stimulus.alters()), ("settling", stimulus.settling_alters()),
                        ("trial", stimulus.trial_alters(stimulus.cut()))):
        found[name] = dict(read_pwl(line) for line in lines)
        assert len(found[name]) == len(lines), f"{name}: a node is written twice"
    return found


def side_levels(label, stimulus, side):
    """The level (0 or 1) that each side pin holds in every render. Every point of every node must lie between the rails."""
    vdd = stimulus.vdd
    pins = {decks.node(pin) for pin in stimulus.points}
    levels = {pin: set() for pin in side}
    for render, nodes in renders(stimulus).items():
        assert set(nodes) - {"vdd"} == pins, f"{label}, {render}: writes {sorted(nodes)}, not the pins {sorted(pins)}"
        for node, points in nodes.items():
            outside = [volts for time, volts in points if not -RAIL <= volts <= vdd + RAIL]
            assert not outside, f"{label}, {render}: {node} reaches {outside[0]:g} V, outside the rails of {vdd:g} V"
        for pin in side:
            # after the supply ramp starts, a side pin holds one level
            held = {volts for time, volts in nodes[decks.node(pin)] if time > 0}
            assert len(held) == 1, f"{label}, {render}: side pin {pin} moves through {sorted(held)} V"
            volts = held.pop()
            assert min(abs(volts), abs(volts - vdd)) <= RAIL, f"{label}, {render}: side pin {pin} holds {volts:g} V, not a rail of {vdd:g} V"
            levels[pin].add(round(volts / vdd))
    assert all(len(found) == 1 for found in levels.values()), f"{label}: the renders disagree on the side levels {levels}"
    return {pin: found.pop() for pin, found in levels.items()}


def stores(cell, levels):
    """What the cell stores from these levels: the flop's next state, or the enable of a clock gate's latch."""
    if cell["kind"] == "clock_gate":
        return int(levels[cell["enable"]] or levels[cell["test"]])
    return cells.next_state(cell, levels)


def check_variant(label, cell, stimulus, variant, moving):
    side = [pin for pin, level in variant if pin != "data"]
    levels = side_levels(label, stimulus, side)

    # the side pins pass the clock, or leave the moving pin in control of the stored value
    if moving == cell["clock"]:
        assert stores(cell, levels) == 1, f"{label}: {levels} keep the gate closed"
    else:
        assert stores(cell, levels | {moving: 0}) != stores(cell, levels | {moving: 1}), \
            f"{label}: {moving} does not decide the stored value with {levels}"

    # A from pin is the unselected data pin. It holds the level that the moving pin leaves at its last edge, so the
    # unselected path stores what the selected one stored before that edge.
    points = stimulus.points[moving]
    assert len(points) >= 4, f"{label}: {moving} makes no edge"
    before = round(points[-2][1] / stimulus.vdd)
    for pin in [pin for pin, level in variant if level == "from"]:
        select = cell["scan_enable"]
        selected = cells.next_state(cell, levels | {moving: before})
        unselected = cells.next_state(cell, levels | {moving: before, select: 1 - levels[select]})
        assert unselected == selected, f"{label}: {pin} holds {levels[pin]} while {moving} leaves {before}"


# every side state of the delay arcs and of the checks

@pytest.mark.parametrize("corner_name", CORNERS)
@pytest.mark.parametrize("name", CELLS)
def test_delay_sequences_hold_side_pins_at_a_rail(header, name, corner_name):
    cell, corner = config.cell(name), config.corner(corner_name)
    rendered = 0
    for arc in cells.arcs(cell):
        for variant in arc.variants:
            for output_edge in ("rise", "fall"):
                label = f"{name} {corner_name} {arc.related_pin} to {arc.pin} {output_edge} with {variant}"
                plan = SEQUENCES[arc.sequence](cell, corner, header, SLEW, output_edge, LEAD, variant)
                check_variant(label, cell, plan.stimulus, variant, dict(variant).get("data", arc.related_pin))
                rendered += 1
    assert rendered


@pytest.mark.parametrize("corner_name", CORNERS)
@pytest.mark.parametrize("name", CELLS)
def test_race_sequences_hold_side_pins_at_a_rail(header, name, corner_name):
    cell, corner = config.cell(name), config.corner(corner_name)
    rendered = 0
    for check in cells.checks(cell):
        for variant in check.variants:
            for data_edge in ("rise", "fall"):
                for gap in GAPS:
                    label = f"{name} {corner_name} {check.kind} of {check.pin} {data_edge} at {gap:g} ps with {variant}"
                    plan = RACES[check.race](cell, corner, header, check.kind, check.pin, data_edge, variant, SLEW, SLEW, gap, LEAD)
                    check_variant(label, cell, plan.stimulus, variant, check.pin)
                    rendered += 1
    assert rendered


# the level reader itself, on stimuli made here

THROUGH_DATA = (("data", "D"), ("SE", 0), ("SI", "from"))


def scan_write(header, select, unselected):
    """D falls from 1 while SE and SI hold, then CLK rises."""
    stimulus = Stimulus(0.7, header)
    stimulus.start("CLK", 0)
    stimulus.start("D", 1)
    stimulus.start("SE", select)
    stimulus.start("SI", unselected)
    stimulus.edge("D", 100.0, 0, SLEW)
    stimulus.settle()
    stimulus.edge("CLK", 200.0, 1, SLEW)
    return stimulus


@pytest.mark.parametrize("level", [2, 1.00001, -0.00001, 0.5])
def test_side_pin_off_a_rail_fails(header, level):
    with pytest.raises(AssertionError, match=r"(?i)\bsi\b"):
        side_levels("made up", scan_write(header, 0, level), ["SE", "SI"])


def test_side_pin_on_a_rail_passes(header):
    assert side_levels("made up", scan_write(header, 0, 1), ["SE", "SI"]) == {"SE": 0, "SI": 1}


def test_garbled_alter_line_fails():
    with pytest.raises(AssertionError, match="unparsed"):
        read_pwl("alter @vsi[pwl] = [ 0 0 2e-11 ]")


def test_unselected_pin_at_the_level_data_leaves_passes(header):
    check_variant("made up", config.cell("SDFHx1_ASAP7_75t_R"), scan_write(header, 0, 1), THROUGH_DATA, "D")


def test_unselected_pin_at_the_new_level_fails(header):
    with pytest.raises(AssertionError, match="SI holds 0 while D leaves 1"):
        check_variant("made up", config.cell("SDFHx1_ASAP7_75t_R"), scan_write(header, 0, 0), THROUGH_DATA, "D")


def test_select_of_the_other_path_fails(header):
    with pytest.raises(AssertionError, match="D does not decide"):
        check_variant("made up", config.cell("SDFHx1_ASAP7_75t_R"), scan_write(header, 1, 1), THROUGH_DATA, "D")


def test_closed_clock_gate_fails(header):
    stimulus = Stimulus(0.7, header)
    for pin in ("CLK", "ENA", "SE"):
        stimulus.start(pin, 0)
    stimulus.settle()
    stimulus.edge("CLK", 100.0, 1, SLEW)
    with pytest.raises(AssertionError, match="keep the gate closed"):
        check_variant("made up", config.cell("ICGx2_ASAP7_75t_R"), stimulus, (("ENA", 0), ("SE", 0)), "CLK")
