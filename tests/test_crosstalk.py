import json
import os
import re
import shutil
import subprocess
import sys
import types
from dataclasses import replace
from pathlib import Path

import pytest

from jig_orbit.engine import config, kit, pending, spice
from jig_orbit.wires import crosstalk, wire

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "crosstalk"
SAMPLE_LIB = ROOT / "lib" / "jig_orbit_sample_tt_0p70v_25c.lib"
FLOP = "DFFHQNx2_ASAP7_75t_R"
VDD = 0.7

# the M2 values of tests/cases/wire_tech.lef
M2 = {"width_um": 0.018, "r_kohm_per_um": 0.8 / 0.018 / 1000, "cg_ff_per_um": 0.0011 * 0.018 * 1000, "cc_ff_per_um": 0.05}


def task(edge="rise", patterns=("in_phase", "quiet", "out_of_phase"), length=10.0, cell=FLOP, arc=("CLK", "QN")):
    return crosstalk.DirectTask(cell, *arc, edge, config.corner("tt_0p70v_25c"), tuple(kit.read_header().items()), "M2",
                                tuple(sorted(M2.items())), length, 0.55, tuple((pattern, 4) for pattern in patterns))


def ramps(alters):
    """{node: [(ps, volts), ...]} of the pwl alter lines."""
    found = {}
    for line in alters:
        match = re.fullmatch(r"alter @v(\w+)\[pwl\] = \[ (.*) \]", line)
        words = [float(word) for word in match.group(2).split()]
        found[match.group(1)] = [(time / 1e-12, volts) for time, volts in zip(words[::2], words[1::2])]
    return found


def level(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1 and t1 > t0:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1] if time >= points[-1][0] else points[0][1]


def crossing(points, after):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t1 > after and (v0 - VDD / 2) * (v1 - VDD / 2) < 0:
            return t0 + (VDD / 2 - v0) * (t1 - t0) / (v1 - v0)
    return None


class Circuit:
    """Stands in for ngspice: each INVx1 output is the inverse of its input, the victim's far end makes its edge, and the
    alignment delays are fixed. `settles` judges the lead and the tail of a run."""

    def __init__(self, near=60.0, rise=20.0, fall=15.0, settles=lambda before, stop: (True, True), fails=None):
        self.near, self.rise, self.fall, self.settles, self.fails = near, rise, fall, settles, fails
        self.runs = []

    def load(self, deck, name):
        self.deck = deck

    def point(self, label, alters, tran, fields, optional=()):
        if self.fails and self.fails(float(tran.split()[1]) / 1e-12):
            self.runs.append({"failed": tran})
            raise self.fails.error
        nodes = ramps(alters)
        before, stop = float(fields["t_before"]) / 1e-12, float(fields["t_stop"]) / 1e-12
        self.runs.append({"deck": self.deck, "nodes": nodes, "fields": fields, "tran": tran})
        lead, tail = self.settles(before, stop)
        rising = fields["edge"] == "rise"
        values = {"delay": 100e-12, "slew": 30e-12, "near": self.near * 1e-12, "left_delay": self.rise * 1e-12,
                  "right_delay": self.fall * 1e-12,
                  "far_before": (0.0 if rising else VDD) if lead else VDD / 2, "far_after": (VDD if rising else 0.0) if tail else VDD / 2}
        for side in crosstalk.SIDES:
            values[f"{side}_before"] = VDD - level(nodes[f"{side}_in"], before) if lead else VDD / 2
            values[f"{side}_after"] = VDD - level(nodes[f"{side}_in"], stop) if tail else VDD / 2
        return values


def coupled_runs(circuit):
    return [run for run in circuit.runs if "deck" in run and "direct coupled run" in run["deck"].splitlines()[0]]


# patterns

@pytest.mark.parametrize("victim, expected", [
    ("rise", {"in_phase": "rise", "quiet": None, "out_of_phase": "fall"}),
    ("fall", {"in_phase": "fall", "quiet": None, "out_of_phase": "rise"}),
])
def test_neighbour_edges_of_each_pattern(victim, expected):
    assert {pattern: crosstalk.neighbour_edge(pattern, victim) for pattern in crosstalk.PATTERNS} == expected


def test_unknown_pattern_fails():
    with pytest.raises(crosstalk.CrosstalkError, match="against"):
        crosstalk.neighbour_edge("against", "rise")


@pytest.mark.parametrize("victim", ["rise", "fall"])
def test_the_direct_deck_drives_each_pattern(victim):
    circuit = Circuit()
    crosstalk.direct_point(circuit, task(victim))
    runs = coupled_runs(circuit)
    assert len(runs) == 3
    start = 0.0 if victim == "rise" else VDD
    for run, pattern in zip(runs, ("in_phase", "quiet", "out_of_phase")):
        for side in crosstalk.SIDES:
            # INVx1 output levels after the supply ramp and at the end
            outputs = [VDD - volts for _, volts in run["nodes"][f"{side}_in"][1:]]
            if pattern == "quiet":
                assert set(outputs) == {start}
            elif pattern == "in_phase":
                assert (outputs[0], outputs[-1]) == (start, VDD - start)
            else:
                assert (outputs[0], outputs[-1]) == (VDD - start, start)


def test_the_alignment_deck_has_its_couplings_to_ground():
    circuit = Circuit()
    crosstalk.direct_point(circuit, task())
    alignment = [run["deck"] for run in circuit.runs if "alignment run" in run["deck"].splitlines()[0]]
    coupled = [run["deck"] for run in coupled_runs(circuit)]
    assert len(alignment) == 1
    assert re.search(r"^cline_cc_left_0 near left_near ", coupled[0], re.M)
    assert not re.search(r"^cline_cc_\S+ near left_near ", alignment[0], re.M)
    assert re.search(r"^cline_cc_left_0_a near 0 ", alignment[0], re.M)
    assert re.search(r"^cline_cc_left_0_b left_near 0 ", alignment[0], re.M)
    # every line carries Cg + 2 Cc to ground and its receiver
    nodes = {"victim": ("near", "far", "line_victim_"), "left": ("left_near", "left_far", "line_left_"),
             "right": ("right_near", "right_far", "line_right_")}
    for line, names in nodes.items():
        found = sum(float(value[:-1]) for node, value in re.findall(r"^c\S+ (\S+) 0 (\S+f)$", alignment[0], re.M)
                    if node in names[:2] or node.startswith(names[2]))
        assert found == pytest.approx((M2["cg_ff_per_um"] + 2 * M2["cc_ff_per_um"]) * 10.0 + 0.55, rel=1e-9)


def test_grounded_refuses_lines_without_coupling():
    with pytest.raises(crosstalk.CrosstalkError, match="no capacitor"):
        crosstalk.grounded(["rline_victim_1 near far 1k"])


def test_the_direct_patterns_do_not_read_the_reduced_model(monkeypatch):
    # the planted fault sets the reduced model's out-of-phase factor to 1; the direct runs must still switch against the victim
    faulty = types.SimpleNamespace(MILLER={"in_phase": 0, "quiet": 1, "out_of_phase": 1})
    faulty.reduced_point = lambda *arguments: {"delay_ps": 100.0, "slew_ps": 30.0, "sections": 8}
    monkeypatch.setattr(crosstalk, "reduced_model", lambda: faulty)
    circuit = Circuit()
    unit = crosstalk.SampleUnit(str(SAMPLE_LIB), replace(task(), sections=()), ("quiet", "out_of_phase"))
    rows = crosstalk.sample_unit(circuit, unit)
    against = coupled_runs(circuit)[1]["nodes"]["left_in"]
    assert (against[1][1], against[-1][1]) == (0.0, VDD)
    assert [row["sections"] for row in rows] == [8, 8]
    assert "in 8 sections" in coupled_runs(circuit)[0]["deck"].splitlines()[0]


# alignment

def test_offsets_give_each_neighbour_edge_its_own_delay():
    found = crosstalk.offsets({"near": 60e-12, "left_delay": 20e-12, "right_delay": 15e-12})
    assert crosstalk.neighbour_middle(1000.0, found, "rise") == pytest.approx(1040.0)
    assert crosstalk.neighbour_middle(1000.0, found, "fall") == pytest.approx(1045.0)


@pytest.mark.parametrize("victim, pattern, lag", [("rise", "in_phase", 40.0), ("rise", "out_of_phase", 45.0),
                                                   ("fall", "in_phase", 45.0), ("fall", "out_of_phase", 40.0)])
def test_neighbour_inputs_cross_at_the_aligned_time(victim, pattern, lag):
    circuit = Circuit(near=60.0, rise=20.0, fall=15.0)
    crosstalk.direct_point(circuit, task(victim, (pattern,)))
    run = coupled_runs(circuit)[0]
    trigger = crossing(run["nodes"]["clk"], float(run["fields"]["t_trigger"]) / 1e-12)
    for side in crosstalk.SIDES:
        assert crossing(run["nodes"][f"{side}_in"], 100.0) - trigger == pytest.approx(lag, abs=1e-3)


def test_an_early_neighbour_grows_the_lead():
    # a neighbour 900 ps slower than the victim must start its edge before the victim's trigger
    circuit = Circuit(near=60.0, rise=960.0, fall=960.0)
    crosstalk.direct_point(circuit, task("rise", ("in_phase",)))
    run = coupled_runs(circuit)[0]
    for side in crosstalk.SIDES:
        points = run["nodes"][f"{side}_in"]
        assert points[2][0] >= 20.0 + crosstalk.QUIET_PS
    assert float(run["fields"]["t_before"]) / 1e-12 >= 20.0 + crosstalk.QUIET_PS - 1


# side states

class Scan(Circuit):
    """SDFHx1 with its delay and slew set by the level of SE."""

    def __init__(self, figures):
        super().__init__()
        self.figures = figures

    def point(self, label, alters, tran, fields, optional=()):
        values = super().point(label, alters, tran, fields, optional)
        delay, slew = self.figures[int(ramps(alters)["se"][-1][1] > VDD / 2)]
        return values | {"delay": delay * 1e-12, "slew": slew * 1e-12}


@pytest.mark.parametrize("figures", [((100.0, 40.0), (120.0, 30.0)), ((120.0, 30.0), (100.0, 40.0))])
def test_the_larger_delay_and_slew_of_the_side_states_are_kept(figures):
    found = crosstalk.direct_point(Scan(figures), task("rise", ("quiet",), cell="SDFHx1_ASAP7_75t_R", arc=("CLK", "QN")))
    assert [run["variant"] for run in found["variants"]] == [0, 1]
    assert found["patterns"]["quiet"]["delay_ps"] == pytest.approx(120.0)
    assert found["patterns"]["quiet"]["slew_ps"] == pytest.approx(40.0)


# windows

def test_a_far_end_off_its_rail_before_the_edge_doubles_the_lead():
    runs = []
    circuit = Circuit(settles=lambda before, stop: (runs.append(before) or before > 3000.0, True))
    crosstalk.direct_point(circuit, task("rise", ("quiet",)))
    assert runs[0] < 3000.0 < runs[-1]
    assert len(coupled_runs(circuit)) == 1


def test_a_far_end_off_its_rail_at_the_stop_doubles_the_tail():
    first = {}
    circuit = Circuit(settles=lambda before, stop: (True, stop - first.setdefault("stop", stop) > 100.0))
    crosstalk.direct_point(circuit, task("rise", ("quiet",)))
    stops = [float(run["fields"]["t_stop"]) for run in circuit.runs]
    assert stops[1] > stops[0]


def test_a_far_end_that_never_settles_fails():
    with pytest.raises(crosstalk.CrosstalkError, match="did not settle"):
        crosstalk.direct_point(Circuit(settles=lambda before, stop: (True, False)), task("rise", ("quiet",)))


def test_the_edge_comes_a_nanosecond_after_the_supply_ramp():
    circuit = Circuit()
    crosstalk.direct_point(circuit, task("fall"))
    for run in circuit.runs:
        assert float(run["fields"]["t_trigger"]) / 1e-12 + 1 >= 20.0 + crosstalk.QUIET_PS
        assert run["tran"].endswith(" uic")


def test_a_long_line_takes_a_longer_step_up_to_its_limit():
    assert crosstalk.largest_step(task(length=10.0)) == pytest.approx(2.0)
    assert 2.0 < crosstalk.largest_step(task(length=500.0)) <= crosstalk.STEP_PS
    assert crosstalk.largest_step(task(length=5000.0)) == crosstalk.STEP_PS


def failing(error, above=2.5):
    check = lambda step: step > above
    check.error = error
    return check


def test_an_aborted_run_on_the_longer_step_is_run_again_on_the_cell_step():
    circuit = Circuit(fails=failing(spice.SpiceError("a deck, point p: the transient was aborted: Timestep too small")))
    found = crosstalk.direct_point(circuit, task("rise", ("quiet",), length=500.0))
    steps = [float((run.get("failed") or run["tran"]).split()[1]) / 1e-12 for run in circuit.runs]
    assert steps[0] == pytest.approx(crosstalk.largest_step(task(length=500.0)))
    assert steps[1] == pytest.approx(2.0)
    assert found["variants"][0]["patterns"]["quiet"]["step_ps"] == pytest.approx(2.0)


@pytest.mark.parametrize("error", [spice.MeasureError("a deck, point p: measure delay failed"), spice.SpiceError("could not load")])
def test_other_failures_are_not_run_again(error):
    circuit = Circuit(fails=failing(error))
    with pytest.raises(spice.SpiceError):
        crosstalk.direct_point(circuit, task("rise", ("quiet",), length=500.0))
    assert len(circuit.runs) == 1


def test_an_abort_on_the_cell_step_is_not_run_again():
    circuit = Circuit(fails=failing(spice.SpiceError("a deck, point p: the transient was aborted"), above=0.0))
    with pytest.raises(spice.SpiceError, match="aborted"):
        crosstalk.direct_point(circuit, task("rise", ("quiet",), length=10.0))
    assert len(circuit.runs) == 1


# comparison

def row(pattern="quiet", layer="M2", delay=0.0, slew=0.0, length=100.0):
    return {"cell": FLOP, "related_pin": "CLK", "pin": "QN", "edge": "rise", "layer": layer, "length_um": length, "pattern": pattern,
            "direct": {"delay_ps": 100.0, "slew_ps": 50.0},
            "reduced": {"delay_ps": 100.0 * (1 + delay / 100), "slew_ps": 50.0 * (1 + slew / 100)}}


@pytest.mark.parametrize("figure", ["delay", "slew"])
@pytest.mark.parametrize("error, miss", [(4.99, False), (5.01, True), (-4.99, False), (-5.01, True)])
def test_compare_fails_just_past_5_percent(figure, error, miss):
    found = crosstalk.compare([row(**{figure: error})])
    assert found["rows"][0]["miss"] is miss
    assert found["rows"][0][f"{figure}_error_pct"] == pytest.approx(error)
    assert len(found["misses"]) == int(miss)
    assert len(crosstalk.miss_lines(found)) == int(miss)


@pytest.mark.parametrize("order", [1, -1])
def test_compare_names_its_worst_point_in_either_order(order):
    rows = [row(length=10.0, delay=2.0, slew=-3.0), row(length=500.0, delay=-1.0, slew=-4.5), row(length=100.0, delay=4.0)][::order]
    worst = crosstalk.compare(rows)["worst"]
    assert worst["point"].startswith(f"{FLOP} CLK to QN rise, 500 um of M2")
    assert (worst["figure"], worst["error_pct"]) == ("slew", pytest.approx(-4.5))


@pytest.mark.parametrize("order", [1, -1])
def test_compare_names_the_worst_of_each_pattern_and_layer(order):
    rows = [row("quiet", "M2", delay=1.0), row("quiet", "M2", slew=-2.0), row("quiet", "M3", delay=3.0),
            row("out_of_phase", "M2", delay=-0.5, length=10.0), row("out_of_phase", "M2", slew=0.7, length=500.0)][::order]
    found = crosstalk.compare(rows)["worst_by"]
    assert [(entry["pattern"], entry["layer"], entry["figure"], round(entry["error_pct"], 6)) for entry in found] == [
        ("quiet", "M2", "slew", -2.0), ("quiet", "M3", "delay", 3.0), ("out_of_phase", "M2", "slew", 0.7)]


def test_compare_lists_every_miss_with_its_error():
    found = crosstalk.compare([row(length=10.0, delay=6.0), row(length=100.0), row(length=500.0, slew=-7.5)])
    lines = crosstalk.miss_lines(found)
    assert len(lines) == 2
    assert "10 um of M2" in lines[0] and "+6.00 %" in lines[0]
    assert "500 um of M2" in lines[1] and "-7.50 %" in lines[1]


@pytest.mark.parametrize("broken", [{"delay_ps": None}, {"delay_ps": 0.0}, {"slew_ps": float("nan")}, {"slew_ps": "50"}])
def test_compare_refuses_a_missing_figure(broken):
    bad = row()
    bad["direct"] |= broken
    with pytest.raises(crosstalk.CrosstalkError):
        crosstalk.compare([bad])


def test_compare_refuses_no_point():
    with pytest.raises(crosstalk.CrosstalkError):
        crosstalk.compare([])


@pytest.mark.parametrize("found", [None, {"delay_ps": 100.0, "slew_ps": 30.0}, {"delay_ps": -1.0, "slew_ps": 30.0, "sections": 4},
                                   {"delay_ps": 100.0, "slew_ps": 30.0, "sections": 0}])
def test_a_garbled_reduced_point_fails(found):
    with pytest.raises(crosstalk.CrosstalkError):
        crosstalk.reduced_figures(found, "a test point")


# sample selection

def test_the_fixed_sample_holds_every_arc_of_the_flop_and_inverter_and_one_of_each_other_cell():
    arcs = crosstalk.sample_arcs()
    assert len(arcs) == 7
    assert (FLOP, "CLK", "QN") in arcs and ("INVx1_ASAP7_75t_R", "A", "Y") in arcs
    assert ("DHLx1_ASAP7_75t_R", "CLK", "Q") in arcs and ("DHLx1_ASAP7_75t_R", "D", "Q") not in arcs


def test_an_arc_that_no_cell_has_fails():
    with pytest.raises(crosstalk.CrosstalkError, match="--arc D:QN"):
        crosstalk.sample_arcs([FLOP], ["D:QN"])


# missing inputs

def library_without(tmp_path, cell, table):
    text = SAMPLE_LIB.read_text()
    at = text.index(f"cell ({cell})")
    position = text.index(f"{table} (", at)
    path = tmp_path / "broken.lib"
    path.write_text(text[:position] + "x" + text[position:])
    return path


@pytest.mark.parametrize("table", ["cell_rise", "fall_transition"])
def test_a_missing_table_fails(tmp_path, table):
    path = library_without(tmp_path, "INVx1_ASAP7_75t_R", table)
    library, _, _ = crosstalk.read_library(path)
    with pytest.raises(crosstalk.CrosstalkError, match=f"INVx1_ASAP7_75t_R A to Y has no {table} table"):
        crosstalk.check_tables(library, path, "INVx1_ASAP7_75t_R", "A", "Y")


def test_a_cell_missing_from_the_library_fails():
    library, _, _ = crosstalk.read_library(SAMPLE_LIB)
    with pytest.raises(crosstalk.CrosstalkError, match="0 cells named DHLx1_ASAP7_75t_R"):
        crosstalk.check_tables(library, SAMPLE_LIB, "DHLx1_ASAP7_75t_R", "CLK", "Q")


@pytest.mark.parametrize("field", ["cc_ff_per_um", "r_kohm_per_um"])
def test_a_missing_lef_value_fails(tmp_path, field):
    path = tmp_path / "params.json"
    path.write_text(json.dumps({"layers": {"M2": {key: value for key, value in M2.items() if key != field}}}))
    with pytest.raises(crosstalk.CrosstalkError, match=field):
        crosstalk.read_params(path, ("M2",))


def run(*words, cwd=ROOT, path=ROOT, env=None):
    return subprocess.run([sys.executable, "-m", "jig_orbit.wires.crosstalk", *map(str, words)], cwd=cwd,
                          env=os.environ | {"PYTHONPATH": str(path)} | (env or {}), capture_output=True, text=True, timeout=600)


def test_the_sample_command_stops_on_a_missing_lef_value(tmp_path):
    params = tmp_path / "params.json"
    params.write_text(json.dumps({"layers": {"M2": {key: value for key, value in M2.items() if key != "cc_ff_per_um"}}}))
    out = tmp_path / "out.json"
    found = run("sample", SAMPLE_LIB, params, out, "--cell", FLOP, "--layer", "M2")
    assert found.returncode == 1
    assert found.stderr.strip().splitlines() == [line for line in found.stderr.strip().splitlines() if line.startswith("jig_orbit.wires.crosstalk: ")]
    assert "cc_ff_per_um" in found.stderr and len(found.stderr.strip().splitlines()) == 1
    assert not out.exists() and not list(tmp_path.glob("*.tmp"))


def test_the_sample_command_stops_on_a_missing_table(tmp_path):
    params = tmp_path / "params.json"
    params.write_text(json.dumps({"layers": {"M2": M2}}))
    out = tmp_path / "out.json"
    found = run("sample", library_without(tmp_path, FLOP, "rise_transition"), params, out, "--cell", FLOP, "--layer", "M2")
    assert found.returncode == 1
    assert found.stderr.strip().splitlines() == [f"jig_orbit.wires.crosstalk: {tmp_path / 'broken.lib'}: {FLOP} CLK to QN has no rise_transition table"]
    assert not out.exists()


# planted Miller fault

def stored(tmp_path, out_of_phase=130.0, quiet=100.0, drop=None):
    _, corner, load = crosstalk.read_library(SAMPLE_LIB)
    rows = []
    for edge in crosstalk.EDGES:
        for pattern, delay in (("out_of_phase", out_of_phase), ("quiet", quiet), ("in_phase", 80.0)):
            if (edge, pattern) == drop:
                continue
            rows.append({"cell": FLOP, "related_pin": "CLK", "pin": "QN", "edge": edge, "layer": "M2", "length_um": 500.0,
                         "pattern": pattern, "direct": {"delay_ps": delay, "slew_ps": delay * 2}})
    path = tmp_path / "direct.json"
    path.write_text(json.dumps({"corner": {"name": corner.name}, "layers": {"M2": M2}, "receiver": {"capacitance_ff": load}, "rows": rows}))
    params = tmp_path / "params.json"
    params.write_text(json.dumps({"layers": {"M2": M2, "M3": M2}}))
    return path, params


def stand_in(out_of_phase):
    """A reduced model whose figures grow with its Miller factor: 100 ps held, 130 ps against the victim."""
    model = types.SimpleNamespace(MILLER={"in_phase": 0, "quiet": 1, "out_of_phase": out_of_phase})

    def reduced_point(library, corner, cell, related_pin, pin, edge, layer_params, length_um, pattern, sections=None):
        delay = 70.0 + 30.0 * model.MILLER[pattern]
        return {"delay_ps": delay, "slew_ps": 2 * delay, "sections": 16}
    model.reduced_point = reduced_point
    return model


def test_fault_check_passes_with_the_stand_in(monkeypatch, tmp_path):
    monkeypatch.setattr(crosstalk, "reduced_model", lambda: stand_in(2))
    direct, params = stored(tmp_path)
    found = crosstalk.fault_check(direct, SAMPLE_LIB, params)
    assert not found["misses"]
    assert [row["gap_pct"] for row in found["rows"]] == [pytest.approx(30.0)] * 2


def test_fault_check_fails_with_the_stand_in_held_against_the_victim(monkeypatch, tmp_path):
    monkeypatch.setattr(crosstalk, "reduced_model", lambda: stand_in(1))
    direct, params = stored(tmp_path)
    found = crosstalk.fault_check(direct, SAMPLE_LIB, params)
    assert len(found["misses"]) == 2
    assert found["worst"]["error_pct"] == pytest.approx(100.0 / 130.0 * 100 - 100)


def test_fault_check_refuses_a_gap_that_cannot_show_the_fault(monkeypatch, tmp_path):
    monkeypatch.setattr(crosstalk, "reduced_model", lambda: stand_in(2))
    direct, params = stored(tmp_path, out_of_phase=104.9)
    with pytest.raises(crosstalk.CrosstalkError, match="not more than 5 %"):
        crosstalk.fault_check(direct, SAMPLE_LIB, params)


def test_fault_check_refuses_a_report_without_the_quiet_run(monkeypatch, tmp_path):
    monkeypatch.setattr(crosstalk, "reduced_model", lambda: stand_in(2))
    direct, params = stored(tmp_path, drop=("fall", "quiet"))
    with pytest.raises(crosstalk.CrosstalkError, match="fall, 500 um of M2, quiet"):
        crosstalk.fault_check(direct, SAMPLE_LIB, params)


def test_fault_check_refuses_other_wire_values(monkeypatch, tmp_path):
    monkeypatch.setattr(crosstalk, "reduced_model", lambda: stand_in(2))
    direct, params = stored(tmp_path)
    params.write_text(json.dumps({"layers": {"M2": M2 | {"cc_ff_per_um": 0.02}}}))
    with pytest.raises(crosstalk.CrosstalkError, match="M2 values differ"):
        crosstalk.fault_check(direct, SAMPLE_LIB, params)


def test_fault_check_reads_only_the_delay(monkeypatch, tmp_path):
    # the clean reduced model misses the slew at 500 um, so a slew error alone must not fail the check
    model = stand_in(2)
    plain = model.reduced_point
    model.reduced_point = lambda *arguments, **keywords: plain(*arguments, **keywords) | {"slew_ps": 1000.0}
    monkeypatch.setattr(crosstalk, "reduced_model", lambda: model)
    direct, params = stored(tmp_path)
    assert not crosstalk.fault_check(direct, SAMPLE_LIB, params)["misses"]


def copy_of_the_package(folder, patched):
    for name in ("jig_orbit", "decks", "config"):
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    if patched:
        with (ROOT / "tests" / "faults" / "miller_factor.patch").open() as patch:
            applied = subprocess.run(["patch", "-p1", "-d", str(folder)], stdin=patch, capture_output=True, text=True, timeout=60)
        assert applied.returncode == 0, applied.stdout + applied.stderr
        assert "fuzz" not in applied.stdout and "FAILED" not in applied.stdout
    return folder


def test_the_miller_patch_applies_to_a_copy_only(tmp_path):
    before = (ROOT / "jig_orbit" / "wires" / "coupled.py").read_text()
    copy = copy_of_the_package(tmp_path / "patched", True)
    text = (copy / "jig_orbit" / "wires" / "coupled.py").read_text()
    assert '"out_of_phase": 1}' in text and "deliberate test bug" in text
    assert (ROOT / "jig_orbit" / "wires" / "coupled.py").read_text() == before
    assert (ROOT / "tests" / "faults" / "miller_factor.patch").read_text().startswith("deliberate test bug")


def test_the_miller_patch_turns_the_fault_check_from_pass_to_fail(tmp_path):
    params = tmp_path / "params.json"
    params.write_text(json.dumps(wire.read_lef(ROOT / "tests" / "cases" / "wire_tech.lef")))
    found = {}
    for name, patched in (("clean", False), ("patched", True)):
        copy = copy_of_the_package(tmp_path / name, patched)
        # the copy is run from its own folder, so that python -m finds it before the tree; netlists and cache are shared
        found[name] = run("fault-check", CASES / "direct_m2_500.json", SAMPLE_LIB, params, cwd=copy, path=copy,
                          env={"JIG_BUILD": str(ROOT / "build")})
    assert found["clean"].returncode == 0, found["clean"].stderr
    assert found["patched"].returncode == 1, found["patched"].stderr
    misses = [line for line in found["patched"].stderr.splitlines() if line.startswith("jig_orbit.wires.crosstalk: ")]
    assert [line.split(":")[1].strip() for line in misses] == [f"{FLOP} CLK to QN {edge}, 500 um of M2, out_of_phase" for edge in ("rise", "fall")]
    assert all("more than 5 %" in line for line in misses)


# maximum usable length

def bounded(status="bound", slew=31.2, passed=True):
    model = types.SimpleNamespace(PERIOD=1000.0)
    model.max_length = lambda *arguments, **keywords: {
        "status": status, "bound_um": None if status == "none" else 150.0, "edge": "fall", "sections": 8,
        "slew_ps": None if status == "none" else slew, "check": {"passed": passed}, "period_ps": 1000.0, "limit_ps": 1000.0 / 3,
        "edges": {}}
    return model


def test_the_bound_is_run_on_the_worse_edge_out_of_phase(monkeypatch):
    monkeypatch.setattr(crosstalk, "reduced_model", lambda: bounded())
    circuit = Circuit()
    row = crosstalk.bound_unit(circuit, crosstalk.BoundUnit(str(SAMPLE_LIB), replace(task(), sections=()), 1000.0))
    title = coupled_runs(circuit)[0]["deck"].splitlines()[0]
    assert "QN fall, 150 um of M2 in 8 sections" in title
    # out of phase with a falling victim: the neighbours rise, so their inputs fall
    inputs = coupled_runs(circuit)[0]["nodes"]["left_in"]
    assert (inputs[1][1], inputs[-1][1]) == (VDD, 0.0)
    report = crosstalk.compare([row], figures=("slew",))
    assert report["rows"][0]["slew_error_pct"] == pytest.approx(4.0)
    assert not report["misses"] and not crosstalk.bound_lines(report)


@pytest.mark.parametrize("status, passed, says", [("none", True, "no usable length"), ("bound", False, "does not change side")])
def test_a_bound_that_cannot_be_checked_fails(monkeypatch, status, passed, says):
    monkeypatch.setattr(crosstalk, "reduced_model", lambda: bounded(status, passed=passed))
    row = crosstalk.bound_unit(Circuit(), crosstalk.BoundUnit(str(SAMPLE_LIB), replace(task(), sections=()), 1000.0))
    lines = crosstalk.bound_lines({"rows": [row]})
    assert len(lines) == 1 and says in lines[0]


# misses that stand in the pending list

def _report(rows):
    return {"kind": "sample", "corner": {"name": "tt_0p70v_25c"}, "figures": ["delay", "slew"], "bound_pct": 5.0, "run": "a test run",
            "rows": rows}


def _row(length, miss, slew=1.0):
    return {"cell": "DFFHQNx2_ASAP7_75t_R", "related_pin": "CLK", "pin": "QN", "edge": "rise", "layer": "M2", "length_um": length,
            "pattern": "quiet", "miss": miss, "delay_error_pct": 0.5, "slew_error_pct": slew}


def test_row_key_names_the_point():
    assert crosstalk.row_key(_report([]), _row(500.0, True), "sample") == (
        "own:figures:wire_coupled:sample/tt_0p70v_25c/DFFHQNx2_ASAP7_75t_R/CLK-QN/rise/M2/500um/quiet")


def test_pending_rows_give_the_measured_errors():
    report = _report([_row(10.0, False), _row(500.0, True, slew=7.07)])
    missed = {crosstalk.row_key(report, report["rows"][1], "sample")}
    rows = crosstalk.pending_rows(report, "sample", missed)
    assert len(rows) == 1 and "500um" in rows[0] and "slew +7.07 %" in rows[0] and "a test run" in rows[0]


@pytest.mark.parametrize("listed_lengths, problems", [((500.0,), 0), ((), 1), ((500.0, 10.0), 1), ((500.0, 100.0), 0)])
def test_reconcile_needs_each_miss_listed_and_no_passing_point(tmp_path, listed_lengths, problems):
    report = _report([_row(10.0, False), _row(500.0, True)])
    missed = {crosstalk.row_key(report, report["rows"][1], "sample")}
    path = tmp_path / "pending"
    path.write_text("# rows\n" + "".join(f"{crosstalk.row_key(report, _row(length, True), 'sample')}  a reason\n" for length in listed_lengths))
    listed = pending.keys(path, crosstalk.CrosstalkError)
    assert len(crosstalk.reconcile(report, "sample", missed, listed, path)) == problems


def test_reconcile_names_the_row_as_the_other_wire_checks_do():
    report = _report([_row(10.0, False)])
    key = crosstalk.row_key(report, report["rows"][0], "sample")
    assert crosstalk.reconcile(report, "sample", set(), {key}, "pending") == [f"{key} stands in pending, but no longer misses; remove the row"]


@pytest.mark.parametrize("command, words", [
    ("sample", ("--length", "10", "--pattern", "quiet")),
    ("bound", ()),
])
def test_a_misspelled_pending_list_stops_the_entry_point_before_it_writes(tmp_path, command, words):
    params = tmp_path / "params.json"
    params.write_text(json.dumps({"layers": {"M2": M2}}))
    out = tmp_path / "out.json"
    out.write_text('{"kind": "sample", "rows": []}\n')
    before = out.read_bytes()
    found = run(command, SAMPLE_LIB, params, out, "--cell", FLOP, "--arc", "CLK:QN", "--layer", "M2", *words, "-j", "2", "--scope", "sample",
                "--pending", "signoff/pendng")
    assert found.returncode != 0
    assert found.stderr.splitlines() == ["jig_orbit.wires.crosstalk: signoff/pendng: No such file or directory"]
    assert out.read_bytes() == before
