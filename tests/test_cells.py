import pytest

from jig_orbit.engine import cells, config


def cell(name):
    return config.cell(f"{name}_ASAP7_75t_R")


def test_every_configured_cell_has_arcs_and_known_checks():
    kinds = {"DFFHQNx2": 2, "DFFLQx4": 2, "DHLx1": 2, "DLLx3": 2, "ICGx2": 4, "SDFHx1": 6, "INVx1": 0}
    for name, count in kinds.items():
        assert cells.arcs(cell(name))
        assert len(cells.checks(cell(name))) == count


def test_constraint_edges_follow_the_storing_edge():
    assert {check.timing_type for check in cells.checks(cell("DFFHQNx2"))} == {"setup_rising", "hold_rising"}
    assert {check.timing_type for check in cells.checks(cell("DFFLQx4"))} == {"setup_falling", "hold_falling"}
    # latches store at their closing edge
    assert {check.timing_type for check in cells.checks(cell("DHLx1"))} == {"setup_falling", "hold_falling"}
    assert {check.timing_type for check in cells.checks(cell("DLLx3"))} == {"setup_rising", "hold_rising"}


def test_scan_select_runs_both_stored_levels():
    select = [check for check in cells.checks(cell("SDFHx1")) if check.pin == "SE"]
    assert len(select) == 2
    for check in select:
        stored = {cells.next_state(cell("SDFHx1"), dict(variant) | {"SE": 1}) for variant in check.variants}
        assert stored == {0, 1}


def test_side_states_of_the_scan_flop_and_clock_gate():
    through = [dict(variant) for variant in cells.arcs(cell("SDFHx1"))[0].variants]
    assert {state["data"] for state in through} == {"D", "SI"}
    assert {state["SE"] for state in through} == {0, 1}
    enables = [dict(variant) for variant in cells.arcs(cell("ICGx2"))[0].variants]
    assert enables == [{"ENA": 1, "SE": 0}, {"ENA": 0, "SE": 1}]


def test_next_state_of_the_scan_flop():
    scan = cell("SDFHx1")
    assert cells.next_state(scan, {"D": 1, "SI": 0, "SE": 0}) == 1
    assert cells.next_state(scan, {"D": 1, "SI": 0, "SE": 1}) == 0


def test_capacitance_states_hold_the_output():
    latch = cell("DHLx1")
    assert cells.capacitance_states(latch, "D") == [{"CLK": 0}]
    gate = cell("ICGx2")
    assert cells.capacitance_states(gate, "CLK") == [{"ENA": 0, "SE": 0}]
    assert cells.capacitance_states(gate, "ENA") == [{"CLK": 0, "SE": 0}, {"CLK": 0, "SE": 1}, {"CLK": 1, "SE": 0}, {"CLK": 1, "SE": 1}]
    assert cells.capacitance_states(cell("DFFLQx4"), "D") == [{"CLK": 1}, {"CLK": 0}]
    assert cells.capacitance_states(cell("DFFHQNx2"), "CLK") == [{"D": 0}, {"D": 1}]


def test_scan_pins_are_held_in_every_state_of_the_others():
    # SI only reaches the flop with SE high, so a state set without it misses the largest SI capacitance
    scan = cell("SDFHx1")
    for pin in ("D", "SI", "SE"):
        states = cells.capacitance_states(scan, pin)
        others = sorted({"CLK", "D", "SI", "SE"} - {pin})
        assert len(states) == 8 and all(sorted(held) == others for held in states)
        assert len({tuple(sorted(held.items())) for held in states}) == 8
    assert {"CLK": 0, "D": 0, "SE": 1} in cells.capacitance_states(scan, "SI")
    assert len(cells.capacitance_states(scan, "CLK")) == 8


def test_capacitance_states_hold_only_other_pins_at_rail_levels():
    for name in ("DFFHQNx2", "DFFLQx4", "DHLx1", "DLLx3", "ICGx2", "SDFHx1", "INVx1"):
        found = cell(name)
        for pin in cells.inputs(found):
            states = cells.capacitance_states(found, pin)
            assert states
            for state in states:
                assert pin not in state and set(state) <= set(cells.inputs(found))
                assert set(state.values()) <= {0, 1}


def test_unknown_cell_and_kind_fail():
    with pytest.raises(config.ConfigError):
        config.cell("NOSUCHx1_ASAP7_75t_R")
    with pytest.raises(config.ConfigError):
        cells.arcs({"kind": "nokind"})
