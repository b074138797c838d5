import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jig_orbit.engine import config, kit
from jig_orbit.views import ladder
from jig_orbit.wires import coupled, wire
from jig_orbit.figures import rs

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = "lib/jig_orbit_sample_tt_0p70v_25c.lib"
CORNER = "tt_0p70v_25c"
FLOP = ("DFFHQNx2_ASAP7_75t_R", "CLK", "QN")
INVERTER = ("INVx1_ASAP7_75t_R", "A", "Y")
TEST_LEF = "tests/cases/wire_tech.lef"
VDD = 0.7


def run(*words):
    return subprocess.run([sys.executable, "-m", "jig_orbit.wires.coupled", *map(str, words)], cwd=ROOT,
                          env=os.environ | {"PYTHONPATH": str(ROOT)}, capture_output=True, text=True, timeout=900)


@pytest.fixture(scope="module")
def params():
    return wire.read_lef(TEST_LEF)


@pytest.fixture(scope="module")
def header():
    return kit.read_header()


@pytest.fixture(scope="module")
def params_file(tmp_path_factory, params):
    path = tmp_path_factory.mktemp("params") / "test_lef.json"
    path.write_text(json.dumps(params))
    return path


def without_group(text, cell, group):
    """The library text less the first `group` inside `cell`."""
    begin = text.index(f"cell ({cell})")
    at = text.index(f"{group} (", begin)
    depth, end = 0, text.index("{", at)
    while True:
        if text[end] == "{":
            depth += 1
        elif text[end] == "}":
            depth -= 1
            if depth == 0:
                break
        end += 1
    return text[:at] + text[end + 1:]


# patterns

def test_the_miller_factors_of_the_patterns():
    assert coupled.MILLER == {"in_phase": 0, "quiet": 1, "out_of_phase": 2}


@pytest.mark.parametrize("pattern, rising, falling", [
    ("in_phase", (0.0, VDD), (VDD, 0.0)),
    ("quiet", (0.0, 0.0), (VDD, VDD)),
    ("out_of_phase", (VDD, 0.0), (0.0, VDD)),
])
def test_a_neighbour_swings_one_less_the_factor_times_the_victim(pattern, rising, falling):
    factor = coupled.MILLER[pattern]
    assert coupled.neighbour_levels(0.0, VDD, factor) == rising
    assert coupled.neighbour_levels(VDD, 0.0, factor) == falling
    start, end = rising
    assert end - start == pytest.approx((1 - factor) * VDD)


@pytest.mark.parametrize("factor", [3, 0.5, -1])
def test_a_factor_that_leaves_the_rails_is_refused(factor):
    with pytest.raises(coupled.CoupledError, match="must be 0, 1 or 2"):
        coupled.neighbour_levels(0.0, VDD, factor)


def test_effective_coupling_is_k_cc_to_each_side(params):
    layer = params["layers"]["M2"]
    found = {pattern: coupled.effective_coupling(layer, pattern) for pattern in coupled.MILLER}
    assert found == pytest.approx({"in_phase": 0.0, "quiet": 0.05, "out_of_phase": 0.1})
    with pytest.raises(coupled.CoupledError, match="no neighbour pattern"):
        coupled.effective_coupling(layer, "against")


@pytest.mark.parametrize("edge, pattern, neighbour", [
    ("rise", "in_phase", (0.0, VDD)),
    ("rise", "quiet", (0.0, 0.0)),
    ("rise", "out_of_phase", (VDD, 0.0)),
    ("fall", "in_phase", (VDD, 0.0)),
    ("fall", "quiet", (VDD, VDD)),
    ("fall", "out_of_phase", (0.0, VDD)),
])
def test_the_coupled_run_drives_the_neighbours_as_the_pattern_says(monkeypatch, params, edge, pattern, neighbour):
    seen = []
    real = coupled.line_run

    def spy(layer_params, length_um, sections, drives, receiver_ff, header, coupled=True):
        seen.append((coupled, drives))
        return real(layer_params, length_um, sections, drives, receiver_ff, header, coupled)

    monkeypatch.setattr(coupled, "line_run", spy)
    point = coupled.setup(LIBRARY, CORNER, *FLOP, edge, params["layers"]["M2"])
    coupled.solve_point(point, 50.0, pattern, 4)
    held = coupled.held_resistance(config.corner(CORNER))
    for is_coupled, drives in seen:
        assert drives["left"] == drives["right"]
        assert (drives["left"].start_v, drives["left"].end_v) == neighbour
        if pattern == "quiet":
            assert drives["left"].kohm == held["low" if edge == "rise" else "high"]["kohm"]
    assert [is_coupled for is_coupled, _ in seen][-1] is True
    assert (pattern == "quiet") == all(is_coupled for is_coupled, _ in seen)


@pytest.mark.parametrize("pattern", ["in_phase", "out_of_phase"])
def test_the_neighbours_cross_50_pct_with_the_victim_when_uncoupled(monkeypatch, params, header, pattern):
    seen = []
    real = coupled.line_run

    def spy(layer_params, length_um, sections, drives, receiver_ff, header, coupled=True):
        seen.append((coupled, drives))
        return real(layer_params, length_um, sections, drives, receiver_ff, header, coupled)

    monkeypatch.setattr(coupled, "line_run", spy)
    layer = params["layers"]["M2"]
    point = coupled.setup(LIBRARY, CORNER, *FLOP, "fall", layer)
    coupled.solve_point(point, 200.0, pattern, 8)
    _, drives = seen[-1]
    found = real(layer, 200.0, 8, drives, point.receiver_ff, header, coupled=False)
    assert found["side_middle"] == pytest.approx(found["near_middle"], abs=0.01)
    assert abs(drives["left"].begin_ps - seen[-2][1]["left"].begin_ps) > 1.0


def test_every_figure_follows_the_miller_table(monkeypatch, params):
    layer = params["layers"]["M2"]
    clean = {pattern: coupled.reduced_point(LIBRARY, CORNER, *FLOP, "rise", layer, 100.0, pattern, sections=8)
             for pattern in ("quiet", "out_of_phase")}
    assert clean["out_of_phase"]["delay_ps"] > 1.05 * clean["quiet"]["delay_ps"]
    monkeypatch.setitem(coupled.MILLER, "out_of_phase", 1)
    faulty = coupled.reduced_point(LIBRARY, CORNER, *FLOP, "rise", layer, 100.0, "out_of_phase", sections=8)
    assert faulty["delay_ps"] == pytest.approx(clean["quiet"]["delay_ps"], rel=1e-9)
    assert faulty["slew_ps"] == pytest.approx(clean["quiet"]["slew_ps"], rel=1e-9)


# section doubling

def delays(table):
    return lambda sections: {"delay_ps": table[sections]}


def test_doubling_stops_at_the_first_move_under_1_pct():
    found = coupled.converge_sections(delays({4: 100.0, 8: 101.01, 16: 101.01 * 1.0099}))
    assert (found["sections"], found["doublings"]) == (16, 2)
    assert found["move_pct"] == pytest.approx(0.99)
    assert [run["sections"] for run in found["runs"]] == [4, 8, 16]


def test_a_move_just_past_1_pct_doubles_again():
    found = coupled.converge_sections(delays({4: 100.0, 8: 98.99, 16: 98.99}))
    assert found["sections"] == 16


def test_doubling_gives_up_after_7_doublings():
    table = {4 * 2 ** count: 100.0 * 1.02 ** count for count in range(9)}
    with pytest.raises(coupled.CoupledError, match="after 7 doublings"):
        coupled.converge_sections(delays(table))
    table[512] = table[256] * 1.009
    assert coupled.converge_sections(delays(table))["sections"] == 512


# length search

def test_the_search_stops_just_past_0_5_um():
    found = coupled.bisect_length(lambda length: length <= 11.0, 10.0, 10.0 + 8 * 0.5 * 1.001)
    assert found["steps"] == 4 and found["width_um"] <= 0.5
    found = coupled.bisect_length(lambda length: length <= 11.0, 10.0, 14.0)
    assert found["steps"] == 3 and found["width_um"] == 0.5


def test_the_search_stops_at_14_steps():
    found = coupled.bisect_length(lambda length: length <= 1234.5, resolution=1e-9)
    assert found["steps"] == 14
    assert found["width_um"] == pytest.approx(4990 / 2 ** 14)


def test_the_default_search_brackets_its_bound():
    found = coupled.bisect_length(lambda length: length <= 1234.5)
    assert found["status"] == "bound" and found["steps"] == 14
    assert found["bound_um"] <= 1234.5 < found["failing_um"]
    assert found["width_um"] <= 0.5


def test_no_usable_length_when_10_um_fails():
    tried = []
    found = coupled.bisect_length(lambda length: tried.append(length) or length < 10.0)
    assert found["status"] == "none" and found["bound_um"] is None
    assert tried == [10.0]
    assert coupled.bisect_length(lambda length: length <= 10.0)["status"] == "bound"


def test_the_whole_range_when_5000_um_passes():
    found = coupled.bisect_length(lambda length: length <= 5000.0)
    assert found["status"] == "whole" and found["bound_um"] == 5000.0


def test_the_check_takes_the_slew_1_um_either_side():
    limit = 300.0
    found = coupled.bisect_length(lambda length: 2 * length <= limit)
    check = coupled.bound_check(found, lambda length: 2 * length, limit)
    assert [row["length_um"] for row in check["rows"]] == [found["bound_um"] - 1, found["bound_um"] + 1]
    assert check["passed"]
    bumpy = coupled.bound_check(found, lambda length: 2 * length if length < 149 else 290.0, limit)
    assert not bumpy["passed"]


def test_the_worse_edge_is_the_shorter_bound_in_both_orders():
    short, long = {"status": "bound", "bound_um": 90.0}, {"status": "bound", "bound_um": 100.0}
    assert coupled.worst_bound({"rise": short, "fall": long})["edge"] == "rise"
    assert coupled.worst_bound({"rise": long, "fall": short})["edge"] == "fall"
    none, whole = {"status": "none", "bound_um": None}, {"status": "whole", "bound_um": 5000.0}
    assert coupled.worst_bound({"rise": long, "fall": none})["edge"] == "fall"
    assert coupled.worst_bound({"rise": whole, "fall": long})["edge"] == "fall"


# ramp and resistor

def synthetic(kohm, ramp, start, loads, header, edge):
    """Delay and transition tables of a known ramp behind a known resistor, with rows that differ by input slew."""
    first, middle, second = coupled.shares(header, edge)
    slews = [20.0, 40.0, 80.0]
    delay = [[start + (slew - 40.0) / 10 + coupled.crossing(middle, ramp, kohm * load) for load in loads] for slew in slews]
    # only the 40 ps row holds the model itself
    transition = [[(0.9 + slew / 400) * (coupled.crossing(second, ramp, kohm * load) - coupled.crossing(first, ramp, kohm * load))
                   for load in loads] for slew in slews]
    return (slews, loads, delay), (slews, loads, transition)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_the_fit_recovers_a_known_resistor_and_ramp(header, edge):
    load = 6.0
    tables = synthetic(2.5, 30.0, 12.0, [1.0, load * 0.95, load, load * 1.05, 20.0], header, edge)
    fitted = coupled.fit_thevenin(*tables, load, edge, header)
    assert fitted.kohm == pytest.approx(2.5, rel=1e-6)
    assert fitted.ramp_ps == pytest.approx(30.0, rel=1e-6)
    assert fitted.start_ps == pytest.approx(12.0, rel=1e-6)


def test_the_fit_reproduces_the_table_off_its_grid(header):
    tables = synthetic(2.5, 30.0, 12.0, [1.0, 4.0, 8.0, 16.0], header, "rise")
    delay_table, slew_table = tables
    load, slew = 13.0, 55.0
    fitted = coupled.fit_thevenin(delay_table, slew_table, load, "rise", header, slew)
    first, middle, second = fitted.times(load, header)
    assert middle == pytest.approx(coupled._value(delay_table, slew, load), rel=1e-9)
    assert second - first == pytest.approx(coupled._value(slew_table, slew, load), rel=1e-9)


def test_a_table_whose_slew_outgrows_the_load_has_no_fit(header):
    loads = [1.0, 2.0, 4.0]
    delay = ([40.0], loads, [[10.0, 20.0, 40.0]])
    transition = ([40.0], loads, [[5.0, 10.0, 30.0]])
    with pytest.raises(coupled.CoupledError, match="faster than a ramp behind any resistor"):
        coupled.fit_thevenin(delay, transition, 3.0, "rise", header)


def test_the_closed_form_agrees_with_ngspice(header):
    loads = (2.0, 11.52)
    ramp = 40.0 / 0.8
    found = rs.ideal_delays(3.0, loads, 40.0, VDD)
    # the ideal deck takes steps of up to 2 ps, which leaves its crossings a few tens of fs off
    for load, delay in zip(loads, found):
        assert coupled.crossing(0.5, ramp, 3.0 * load) - ramp / 2 == pytest.approx(delay, rel=2e-3)


def test_the_lumped_load_gives_back_its_crossing(header):
    tables = synthetic(2.5, 30.0, 12.0, [1.0, 4.0, 8.0, 16.0], header, "rise")
    fitted = coupled.fit_thevenin(*tables, 8.0, "rise", header)
    for load in (0.5, 8.0, 50.0):
        assert coupled.lumped_load(fitted, fitted.times(load, header)[1], 0.5) == pytest.approx(load, rel=1e-9)
    with pytest.raises(coupled.CoupledError, match="before the Thevenin model can reach it"):
        coupled.lumped_load(fitted, fitted.start_ps + 1.0, 0.5)


# effective capacitance

def test_effective_capacitance_is_about_the_total_on_a_short_line(params):
    layer = params["layers"]["M2"]
    point = coupled.setup(LIBRARY, CORNER, *FLOP, "rise", layer)
    found = coupled.solve_point(point, 2.0, "quiet", 4)
    total = ladder.unit_capacitance(layer) * 2.0 + point.receiver_ff
    assert found["ceff_ff"] == pytest.approx(total, rel=0.02)
    loads = found["thevenin"]["loads"]
    assert loads[-1]["move_pct"] < coupled.CEFF_MOVE_PCT


def test_effective_capacitance_is_well_under_the_total_on_a_long_line(params):
    layer = params["layers"]["M2"]
    point = coupled.setup(LIBRARY, CORNER, *FLOP, "rise", layer)
    found = coupled.solve_point(point, 500.0, "quiet", 8)
    total = ladder.unit_capacitance(layer) * 500.0 + point.receiver_ff
    assert found["ceff_ff"] < 0.5 * total
    assert all(entry["move_pct"] >= coupled.CEFF_MOVE_PCT for entry in found["thevenin"]["loads"][:-1])


def test_effective_capacitance_that_never_rests_raises(monkeypatch, params):
    monkeypatch.setattr(coupled, "CEFF_ROUNDS", 1)
    point = coupled.setup(LIBRARY, CORNER, *FLOP, "rise", params["layers"]["M2"])
    with pytest.raises(coupled.CoupledError, match="still moves .* after 1 rounds"):
        coupled.solve_point(point, 500.0, "quiet", 8)


def test_the_reduced_point_converges_its_sections(params):
    found = coupled.reduced_point(LIBRARY, CORNER, *FLOP, "fall", params["layers"]["M3"], 100.0, "in_phase")
    assert set(found) >= {"delay_ps", "slew_ps", "sections", "ceff_ff", "thevenin"}
    assert found["sections"] >= 8 and found["move_pct"] < 1.0
    assert found["runs"][-1]["delay_ps"] == found["delay_ps"]


def test_a_far_end_that_touches_10_pct_and_falls_back_is_marked(params):
    # on the test LEF the SDFHx1 far end reaches 10 % early against falling neighbours up to about 118 um of M2
    point = coupled.setup("lib/jig_orbit_tt_0p70v_25c.lib", CORNER, "SDFHx1_ASAP7_75t_R", "CLK", "QN", "rise", params["layers"]["M2"])
    touched, clear = (coupled.solve_point(point, length, "out_of_phase", 8) for length in (115.0, 120.0))
    assert touched["rebound"] and not clear["rebound"]
    assert touched["slew_ps"] > touched["last_crossing_slew_ps"]
    assert clear["slew_ps"] == clear["last_crossing_slew_ps"]
    assert touched["slew_ps"] > clear["slew_ps"]


# hand checks

def grounded_drives(kohm, ramp):
    victim = coupled.Drive(0.0, VDD, -ramp / 2, ramp, kohm)
    return {"left": coupled.Drive(0.0, 0.0), "victim": victim, "right": coupled.Drive(0.0, 0.0)}


def test_ideal_grounds_for_neighbours_give_the_shielded_ladder(params, header):
    layer, length, sections, load = params["layers"]["M2"], 200.0, 8, 0.5
    slew = 1.0
    ramp = slew / 0.8
    ladder = wire.far_delay(layer, length, sections, 0.0, load, slew, VDD)
    found = coupled.line_run(layer, length, sections, grounded_drives(0.0, ramp), load, header, coupled=False)
    assert found["far_middle"] == pytest.approx(ladder, rel=2e-3)


def test_held_neighbours_behind_the_inverter_differ_from_the_shielded_ladder(params, header):
    layer, length, sections, load = params["layers"]["M2"], 200.0, 8, 0.5
    ramp = 1.0 / 0.8
    ladder = wire.far_delay(layer, length, sections, 0.0, load, 1.0, VDD)
    held = coupled.held_resistance(config.corner(CORNER))["low"]["kohm"]
    drives = grounded_drives(0.0, ramp) | {"left": coupled.Drive(0.0, 0.0, kohm=held), "right": coupled.Drive(0.0, 0.0, kohm=held)}
    found = coupled.line_run(layer, length, sections, drives, load, header)
    assert found["far_middle"] < 0.95 * ladder


def one_section(layer, length, kohm, load, ramp, victim, side):
    """Far-end 50 % crossing of the victim of three coupled single pi sections, solved by hand."""
    resistance = layer["r_kohm_per_um"] * length
    ground, coupling = layer["cg_ff_per_um"] * length / 2, layer["cc_ff_per_um"] * length / 2
    # nodes: near left, victim, right, then far left, victim, right
    capacitance = np.zeros((6, 6))
    conductance = np.zeros((6, 6))
    for end in (0, 3):
        for line in range(3):
            node = end + line
            capacitance[node, node] += ground + (load if end else 0.0) + (coupling if line != 1 else 0.0)
        for line in (0, 2):
            a, b = end + 1, end + line
            capacitance[a, a] += coupling
            capacitance[b, b] += coupling
            capacitance[a, b] -= coupling
            capacitance[b, a] -= coupling
    for line in range(3):
        near, far = line, 3 + line
        conductance[near, near] += 1 / kohm + 1 / resistance
        conductance[far, far] += 1 / resistance
        conductance[near, far] -= 1 / resistance
        conductance[far, near] -= 1 / resistance
    swing = np.array([side[1] - side[0], victim[1] - victim[0], side[1] - side[0]])
    drive = np.zeros(6)
    drive[:3] = swing / kohm
    matrix = -np.linalg.solve(capacitance, conductance)
    final = np.linalg.solve(conductance, drive)
    values, vectors = np.linalg.eig(matrix)
    values, vectors = values.real, vectors.real
    inverse = np.linalg.inv(vectors)

    def integral(time):
        if time <= 0:
            return np.zeros(6)
        decay = vectors @ np.diag(np.expm1(values * time) / values) @ inverse
        return time * final - decay @ final

    def far(time):
        return victim[0] + (integral(time) - integral(time - ramp))[4] / ramp

    middle = (victim[0] + victim[1]) / 2
    low, high = 0.0, 1.0
    while (far(high) - middle) * (victim[1] - victim[0]) < 0:
        high *= 2
    for _ in range(80):
        time = (low + high) / 2
        if (far(time) - middle) * (victim[1] - victim[0]) < 0:
            low = time
        else:
            high = time
    return (low + high) / 2


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("pattern", list(coupled.MILLER))
def test_one_pi_section_agrees_with_a_hand_solution(params, header, pattern, edge):
    layer, length, kohm, load, ramp = params["layers"]["M2"], 200.0, 2.0, 0.5, 20.0
    victim = (0.0, VDD) if edge == "rise" else (VDD, 0.0)
    side = coupled.neighbour_levels(*victim, coupled.MILLER[pattern])
    neighbour = coupled.Drive(*side, 0.0, ramp, kohm)
    drives = {"left": neighbour, "victim": coupled.Drive(*victim, 0.0, ramp, kohm), "right": neighbour}
    found = coupled.line_run(layer, length, 1, drives, load, header)
    assert found["far_middle"] == pytest.approx(one_section(layer, length, kohm, load, ramp, victim, side), rel=2e-3)


# held neighbour

def test_the_held_inverter_has_an_on_resistance_at_each_rail():
    corner = config.corner(CORNER)
    found = coupled.held_resistance(corner)
    assert set(found) == {"low", "high"}
    for rail, entry in found.items():
        assert 0.5 < entry["kohm"] < 20.0
        low, high = entry["forced_v"]
        assert (high > low) == (rail == "low")
        assert entry["kohm"] == pytest.approx((high - low) / (entry["current_a"][0] - entry["current_a"][1]) / 1000)


# interpolation over length

def test_interpolation_miss_is_taken_against_the_run():
    low, high = {"length_um": 10.0, "delay_ps": 100.0}, {"length_um": 30.0, "delay_ps": 300.0}
    assert coupled.interpolation_miss(low, high, {"length_um": 20.0, "delay_ps": 190.0}, "delay_ps") == pytest.approx(100 * (200 / 190 - 1))
    assert coupled.interpolation_miss(high | {"length_um": 10.0}, low | {"length_um": 30.0},
                                      {"length_um": 25.0, "delay_ps": 150.0}, "delay_ps") == pytest.approx(0.0)


def straight(key, length):
    return {"delay_ps": 10.0 * length, "slew_ps": 20.0 * length}


@pytest.mark.parametrize("sign", [1, -1])
def test_a_middle_just_past_5_pct_is_added_and_one_just_under_is_not(sign):
    series = {key: {10.0: straight(key, 10.0), 20.0: straight(key, 20.0)} for key in ("past", "under")}

    def run(wanted):
        found = []
        for key, length in wanted:
            figures = straight(key, length)
            if length == 15.0:
                miss = 5.01 if key == "past" else 4.99
                figures["slew_ps"] = figures["slew_ps"] / (1 + sign * miss / 100)
            found.append(figures)
        return found

    checks, added, unchecked = coupled.refine(series, [10.0, 20.0], run)
    assert [row["key"] for row in added] == ["past"]
    assert added[0]["slew_miss_pct"] == pytest.approx(sign * 5.01)
    assert sorted(series["past"]) == [10.0, 15.0, 20.0] and sorted(series["under"]) == [10.0, 20.0]
    assert [(row["key"], row["round"], row["interval_um"]) for row in checks if row["round"] == 2] == [
        ("past", 2, [10.0, 15.0]), ("past", 2, [15.0, 20.0])]
    assert unchecked == []


def test_refinement_stops_after_3_rounds_and_lists_what_is_left():
    series = {"bent": {0.0: {"delay_ps": 1.0, "slew_ps": 1.0}, 8.0: {"delay_ps": 4097.0, "slew_ps": 4097.0}}}

    def run(wanted):
        return [{"delay_ps": 1.0 + length ** 4, "slew_ps": 1.0 + length ** 4} for _, length in wanted]

    checks, added, unchecked = coupled.refine(series, [0.0, 8.0], run)
    assert max(row["round"] for row in checks) == 3
    assert len(added) == 1 + 2 + 4
    assert len(unchecked) == 8


# missing or garbled inputs

def test_the_arcs_can_be_chosen_by_cell_and_pin():
    library = coupled.read_library("lib/jig_orbit_tt_0p70v_25c.lib")
    assert coupled.library_arcs(library, ["DHLx1_ASAP7_75t_R"], {("D", "Q")}) == [("DHLx1_ASAP7_75t_R", "D", "Q")]
    assert [arc[0] for arc in coupled.library_arcs(library)] == [
        "DFFHQNx2_ASAP7_75t_R", "DFFLQx4_ASAP7_75t_R", "DHLx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_R", "DLLx3_ASAP7_75t_R",
        "DLLx3_ASAP7_75t_R", "ICGx2_ASAP7_75t_R", "SDFHx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R"]
    with pytest.raises(coupled.CoupledError, match="no output arc matches"):
        coupled.library_arcs(library, ["INVx1_ASAP7_75t_R"], {("CLK", "Q")})
    with pytest.raises(coupled.CoupledError, match="has no cell NOCELL"):
        coupled.library_arcs(library, ["NOCELL"])


def test_a_missing_transition_table_is_named(tmp_path, params):
    path = tmp_path / "no_transition.lib"
    path.write_text(without_group((ROOT / LIBRARY).read_text(), FLOP[0], "rise_transition"))
    with pytest.raises(coupled.CoupledError, match=f"{FLOP[0]} CLK to QN has no rise_transition table"):
        coupled.setup(str(path), CORNER, *FLOP, "rise", params["layers"]["M2"])


def test_a_missing_inverter_table_is_named(tmp_path, params):
    path = tmp_path / "no_inverter_fall.lib"
    path.write_text(without_group((ROOT / LIBRARY).read_text(), INVERTER[0], "cell_fall"))
    with pytest.raises(coupled.CoupledError, match=f"{INVERTER[0]} A to Y has no cell_fall table"):
        coupled.setup(str(path), CORNER, *FLOP, "rise", params["layers"]["M2"])


def test_a_library_of_another_corner_is_refused(params):
    with pytest.raises(coupled.CoupledError, match="is of corner tt_0p70v_25c, not tt_0p56v_25c"):
        coupled.setup(LIBRARY, "tt_0p56v_25c", *FLOP, "rise", params["layers"]["M2"])


def test_a_garbled_library_fails(tmp_path, params):
    path = tmp_path / "garbled.lib"
    text = (ROOT / LIBRARY).read_text()
    path.write_text(text[:len(text) // 2])
    with pytest.raises(coupled.CoupledError, match="liberty-parser cannot read it"):
        coupled.setup(str(path), CORNER, *FLOP, "rise", params["layers"]["M2"])


def test_the_entry_point_stops_on_a_missing_table_with_one_line(tmp_path, params_file):
    path = tmp_path / "no_transition.lib"
    path.write_text(without_group((ROOT / LIBRARY).read_text(), FLOP[0], "fall_transition"))
    out = tmp_path / "figures.json"
    result = run("figures", path, params_file, out, "--cell", FLOP[0], "--layer", "M2", "--length", "10")
    assert result.returncode != 0
    assert result.stderr.strip().splitlines() == [f"jig_orbit.wires.coupled: {path}: {FLOP[0]} CLK to QN has no fall_transition table"]
    assert list(tmp_path.iterdir()) == [path]


def test_the_entry_point_stops_on_a_missing_lef_value_with_one_line(tmp_path, params):
    broken = json.loads(json.dumps(params))
    del broken["layers"]["M3"]["cc_ff_per_um"]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(broken))
    out = tmp_path / "figures.json"
    result = run("figures", LIBRARY, path, out, "--length", "10")
    assert result.returncode != 0
    assert result.stderr.strip().splitlines() == [f"jig_orbit.wires.coupled: {path}: M3: cc_ff_per_um is None, not a number above zero"]
    assert not out.exists() and not out.with_name(out.name + ".tmp").exists()


def test_the_entry_point_names_a_garbled_params_file(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"layers": ')
    result = run("figures", LIBRARY, path, tmp_path / "figures.json")
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"jig_orbit.wires.coupled: {path}: not JSON")


def test_a_misspelled_pending_list_stops_the_entry_point_before_it_writes(tmp_path, params_file):
    out = tmp_path / "figures.json"
    out.write_text('{"run": "an earlier run"}\n')
    before = out.read_bytes()
    result = run("figures", LIBRARY, params_file, out, "--cell", INVERTER[0], "--layer", "M2", "--length", "10", "--length", "20",
                 "--period", "600", "-j", "2", "--pending", "signoff/pendng")
    assert result.returncode != 0
    assert result.stderr.splitlines() == ["jig_orbit.wires.coupled: signoff/pendng: No such file or directory"]
    assert out.read_bytes() == before


# pending list

ASIDE = "own:figures:max_length_aside:release/tt_0p70v_25c/INVx1_ASAP7_75t_R/A-Y/rise/M2"


def stand_in_figures(passed):
    """What figures() returns for one bound of INVx1 A to Y on M2 whose rising check passes or not."""
    def figures(*arguments):
        return {"corner": {"name": CORNER}, "run": "test", "points": [], "seconds": {"total": 1.0},
                "interpolation": {"unchecked": [], "added": []},
                "max_length": [{"cell": INVERTER[0], "related_pin": "A", "pin": "Y", "layer": "M2", "limit_ps": 200.0,
                                "worst": {"status": "bound", "bound_um": 150.0, "edge": "rise"},
                                "edges": {"rise": {"check": {"passed": passed}}, "fall": {"check": {"passed": True}}}}]}
    return figures


@pytest.mark.parametrize("passed, listed, status, says", [
    (False, ASIDE, 0, "listed miss: INVx1_ASAP7_75t_R A to Y rise on M2: the slew 1 um either side of the bound does not change side of 200 ps"),
    (False, "", 1, f"jig_orbit.wires.coupled: {ASIDE} misses and is not in {{list}}"),
    (True, ASIDE, 1, f"jig_orbit.wires.coupled: {ASIDE} stands in {{list}}, but no longer misses; remove the row"),
    (True, ASIDE.replace("tt_0p70v_25c", "tt_0p77v_25c"), 0, "0 points, 0 added, in 1 s"),
])
def test_the_figures_pass_only_as_the_pending_list_says(monkeypatch, capsys, tmp_path, passed, listed, status, says):
    monkeypatch.setattr(coupled, "figures", stand_in_figures(passed))
    path = tmp_path / "pending"
    path.write_text(f"# rows\n{listed}  a reason\n" if listed else "# rows\n")
    assert coupled.main(["figures", LIBRARY, "params.json", str(tmp_path / "figures.json"), "--pending", str(path)]) == status
    assert capsys.readouterr().err.splitlines()[-1] == says.format(list=path)


# whole command

def test_the_figures_of_the_inverter(tmp_path, params_file):
    out = tmp_path / "figures.json"
    result = run("figures", LIBRARY, params_file, out, "--cell", INVERTER[0], "--layer", "M2", "--length", "10", "--length", "20",
                 "--period", "600", "-j", "2", "--run", "test")
    assert result.returncode == 0, result.stderr
    found = json.loads(out.read_text())
    assert found["test_values"] is True and found["run"] == "test" and found["miller"] == coupled.MILLER
    assert set(found["held"]) == {"low", "high"}
    assert {(row["layer"], row["length_um"]) for row in found["sections"]} >= {("M2", 10.0), ("M2", 20.0)}
    given = [row for row in found["points"] if not row["added"]]
    assert len(given) == 2 * 3 * 2
    assert all(row["delay_ps"] > 0 and row["slew_ps"] > 0 and row["thevenin"]["victim"]["kohm"] > 0 for row in found["points"])
    for row in found["points"]:
        if row["pattern"] == "quiet":
            assert row["thevenin"]["neighbour"] is None and row["thevenin"]["held"]["kohm"] > 0
    [bound] = found["max_length"]
    assert bound["limit_ps"] == pytest.approx(200.0)
    for entry in (bound["worst"], *bound["edges"].values()):
        assert entry["check"]["passed"]
    assert bound["worst"]["bound_um"] == min(entry["bound_um"] for entry in bound["edges"].values())
