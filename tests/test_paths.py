import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from jig_orbit.engine import config, kit
from jig_orbit.wires import paths

ROOT = Path(__file__).resolve().parent.parent

HEADER = """*SPEF "IEEE 1481-1998"
*DESIGN "flop_wire_sample"
*DIVIDER /
*DELIMITER :
*T_UNIT 1 PS
*C_UNIT {c_unit}
*R_UNIT {r_unit}
*L_UNIT 1 HENRY
"""

NET = """
*D_NET line_m2 2.0
*CONN
*I launch:QN O
*I capture:D I
*CAP
1 launch:QN 0.5
2 line_m2:1 1.0
3 capture:D 0.5
*RES
1 launch:QN line_m2:1 2.0
2 line_m2:1 capture:D 2.0
*END
"""


def spef(tmp_path, c_unit="1 FF", r_unit="1 KOHM", net=NET):
    path = tmp_path / "design.spef"
    path.write_text(HEADER.format(c_unit=c_unit, r_unit=r_unit) + net)
    return path


def test_spef_values_in_ff_and_kohm(tmp_path):
    net = paths.read_spef(spef(tmp_path))["line_m2"]
    assert sum(value for _, _, value in net["caps"]) == pytest.approx(2.0)
    assert sum(value for _, _, value in net["res"]) == pytest.approx(4.0)


def test_spef_units_are_converted(tmp_path):
    net = paths.read_spef(spef(tmp_path, c_unit="1 PF", r_unit="1 OHM"))["line_m2"]
    assert sum(value for _, _, value in net["caps"]) == pytest.approx(2000.0)
    assert sum(value for _, _, value in net["res"]) == pytest.approx(0.004)


@pytest.mark.parametrize("c_unit, r_unit, net, named", [
    ("1 AF", "1 KOHM", NET, "C_UNIT"),
    ("1 FF", "1 KOHM", NET.replace("*END\n", ""), "has no *END"),
    ("1 FF", "1 KOHM", NET.replace("2 line_m2:1 1.0", "2 line_m2:1"), "not a *CAP entry"),
    ("1 FF", "1 KOHM", NET.replace("1 launch:QN line_m2:1 2.0", "1 launch:QN 2.0"), "not a *RES entry"),
])
def test_spef_refuses_a_garbled_file(tmp_path, c_unit, r_unit, net, named):
    with pytest.raises(paths.PathError, match=re.escape(named)):
        paths.read_spef(spef(tmp_path, c_unit, r_unit, net))


def test_spef_refuses_a_missing_file(tmp_path):
    with pytest.raises(paths.PathError, match="none.spef"):
        paths.read_spef(tmp_path / "none.spef")


def test_ladder_lines_keep_every_element(tmp_path):
    lines = paths.ladder_lines("line_m2", paths.read_spef(spef(tmp_path))["line_m2"])
    assert len([line for line in lines if line.startswith("cp_")]) == 3
    assert len([line for line in lines if line.startswith("rp_")]) == 2
    assert "rp_1 n_launch_qn n_line_m2_1 2k" in lines


def rows(path_errors, wire_errors):
    return [{"path": f"p{number}", "edge": "rise", "spice_path_ps": 100.0, "sta_path_ps": 100.0 * (1 + path / 100),
             "spice_wire_ps": 50.0, "sta_wire_ps": 50.0 * (1 + wire / 100)} for number, (path, wire) in enumerate(zip(path_errors, wire_errors))]


@pytest.mark.parametrize("error, miss", [(9.99, False), (10.01, True), (-9.99, False), (-10.01, True)])
def test_path_fails_just_past_10_percent(error, miss):
    found = paths.compare(rows([error], [0.0]))
    assert found["rows"][0]["path_miss"] is miss
    assert not found["rows"][0]["wire_miss"]


@pytest.mark.parametrize("error, miss", [(4.99, False), (5.01, True), (-5.01, True)])
def test_wire_fails_just_past_5_percent(error, miss):
    assert paths.compare(rows([0.0], [error]))["rows"][0]["wire_miss"] is miss


@pytest.mark.parametrize("order", [1, -1])
def test_compare_names_its_worst_in_either_order(order):
    found = paths.compare(rows([2.0, -7.0], [-4.0, 1.0])[::order])
    assert found["worst_path"]["path"] == "p1"
    assert found["worst_wire"]["path"] == "p0"


def test_compare_refuses_no_path():
    with pytest.raises(paths.PathError):
        paths.compare([])


def test_stimulus_edges_make_the_launch_pin_rise_then_fall():
    cell = config.cell("DFFHQNx2_ASAP7_75t_R")
    header = kit.read_header()
    clock, data, edges, period = paths._stimulus(cell, 0.7, header, 40.0, 40.0, 1.0)
    # QN is inverted, so D must be low at the first measured edge and high at the second
    def level(points, time):
        before = [volts for at, volts in points if at <= time]
        return before[-1]
    assert level(data, edges[1] - 50) == 0.0 and level(data, edges[2] - 50) == 0.7
    assert level(data, edges[0] - 50) == 0.7
    # the clock crosses 50 % at each edge
    for edge in edges:
        rising = [(at, volts) for at, volts in clock if edge - 30 <= at <= edge + 30]
        assert [volts for _, volts in rising] == [0.0, 0.7]
        assert sum(at for at, _ in rising) / 2 == pytest.approx(edge)
    assert all(later[0] > earlier[0] for earlier, later in zip(clock, clock[1:]))


def report(path_errors, wire_errors):
    return paths.compare(rows(path_errors, wire_errors))


@pytest.mark.parametrize("path_errors, wire_errors, listed, status", [
    ([3.0], [1.0], set(), 0),
    ([10.5], [1.0], set(), 1),
    ([10.5], [1.0], {paths.WIRE_ROW}, 1),
    ([3.0], [-10.2], {paths.WIRE_ROW}, 0),
    ([3.0], [-10.2], set(), 1),
    ([3.0], [1.0], {paths.WIRE_ROW}, 1),
    ([3.0], [-10.2], {"own:views:interconnect_old"}, 1),
    ([3.0], [1.0], {"own:views:interconnect_old"}, 0),
])
def test_verdict_keeps_the_path_gate_and_the_listed_wire_miss(path_errors, wire_errors, listed, status):
    assert paths.verdict(report(path_errors, wire_errors), listed, "pending") == status


@pytest.mark.parametrize("wire_errors, listed, says", [
    ([-10.2], set(), f"jig_orbit.wires.paths: {paths.WIRE_ROW} misses and is not in pending"),
    ([1.0], {paths.WIRE_ROW}, f"jig_orbit.wires.paths: {paths.WIRE_ROW} stands in pending, but no longer misses; remove the row"),
])
def test_verdict_names_the_row_as_the_other_wire_checks_do(capsys, wire_errors, listed, says):
    paths.verdict(report([3.0], wire_errors), listed, "pending")
    assert capsys.readouterr().err.splitlines()[-1] == says


def test_tasks_refuse_a_line_missing_from_the_spef(tmp_path):
    netlist = {"_3_": {"cell": "DFFHQNx2_ASAP7_75t_R", "pins": {"CLK": "clk", "D": "d", "QN": "line_m2"}},
               "_2_": {"cell": "DFFHQNx2_ASAP7_75t_R", "pins": {"CLK": "clk", "D": "line_m2", "QN": "q_n"}}}
    timing = {"paths": [{"launch": "_3_", "capture": "_2_", "net": "line_m2", "clock_slew_ps": 40, "data_slew_ps": 40}]}
    with pytest.raises(paths.PathError, match="the SPEF has no net line_m2"):
        paths.tasks(netlist, {"other": {}}, timing, config.corner("tt_0p70v_25c"))


# entry point

TOP = "flop_wire_sample"
CORNER = "tt_0p70v_25c"


def design(tmp_path):
    """A launching and a capturing DFFHQNx2 on line_m2, as Yosys and OpenSTA give them."""
    netlist = tmp_path / "design.json"
    flop = "DFFHQNx2_ASAP7_75t_R"
    netlist.write_text(json.dumps({"modules": {TOP: {
        "netnames": {"clk": {"bits": [2]}, "d": {"bits": [3]}, "line_m2": {"bits": [4]}, "q_n": {"bits": [5]}},
        "cells": {"launch": {"type": flop, "connections": {"CLK": [2], "D": [3], "QN": [4]}},
                  "capture": {"type": flop, "connections": {"CLK": [2], "D": [4], "QN": [5]}}}}}}))
    timing = tmp_path / "timing.json"
    timing.write_text(json.dumps({"paths": [{"launch": "launch", "capture": "capture", "net": "line_m2", "clock_slew_ps": 40,
                                             "data_slew_ps": 40, "rise": {"path_ps": 60.0, "wire_ps": 5.0},
                                             "fall": {"path_ps": 55.0, "wire_ps": 5.0}}]}))
    return netlist, spef(tmp_path), timing


def test_a_misspelled_pending_list_stops_the_entry_point_before_it_writes(tmp_path):
    netlist, spef_path, timing = design(tmp_path)
    # the other inputs hold a path, so only the list can stop the run
    assert len(paths.tasks(paths.read_netlist(netlist, TOP), paths.read_spef(spef_path), json.loads(timing.read_text()),
                           config.corner(CORNER))) == 1
    out = tmp_path / "paths.json"
    out.write_text('{"design": "flop_wire_sample", "rows": []}\n')
    before = out.read_bytes()
    result = subprocess.run([sys.executable, "-m", "jig_orbit.wires.paths", netlist, TOP, spef_path, timing, CORNER, out,
                             "--pending", "signoff/pendng", "-j", "1"],
                            cwd=ROOT, env=os.environ | {"PYTHONPATH": str(ROOT)}, capture_output=True, text=True, timeout=600)
    assert result.returncode != 0
    assert result.stderr.splitlines() == ["jig_orbit.wires.paths: signoff/pendng: No such file or directory"]
    assert out.read_bytes() == before
