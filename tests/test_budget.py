import json

import pytest

from jig_orbit.tables import budget


def log(folder, worker, lines):
    path = folder / worker / "runs.jsonl"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(line + "\n" for line in lines))


def record(kind, cell, label, seconds):
    return json.dumps({"kind": kind, "deck": f"edge/{cell}/tt_0p70v_25c/x", "activity": f"{cell} {label}", "seconds": seconds})


@pytest.mark.parametrize("label, name", [("CLK-QN delay", "delay tables"), ("CLK-QN grid check", "grid checks"),
                                         ("CLK-QN grid probe", "grid checks"), ("constraint check", "grid checks"),
                                         ("constraints", "constraint search"), ("capacitance", "capacitance")])
def test_activity_of_every_label(label, name):
    assert budget.activity(f"DHLx1_ASAP7_75t_R {label}") == name


def test_unknown_activity_fails():
    with pytest.raises(budget.BudgetError, match="held-out"):
        budget.activity("DHLx1_ASAP7_75t_R held-out delays")


def test_garbled_or_missing_log_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match="no run was logged"):
        budget.read_runs(tmp_path)
    log(tmp_path, "w1", [record("transient", "INVx1_ASAP7_75t_R", "A-Y delay", 0.5), "{not json"])
    with pytest.raises(budget.BudgetError, match="line 2"):
        budget.read_runs(tmp_path)


def result(cell, groups):
    return {"cell": cell, "constraints": [{"pin": pin, "timing_type": kind, "index_1": [0] * rows, "index_2": [0] * columns}
                                          for pin, kind, rows, columns in groups]}


def test_constraint_points_count_side_states_and_edges():
    flop = result("DFFHQNx2_ASAP7_75t_R", [("D", "setup_rising", 3, 3), ("D", "hold_rising", 4, 3)])
    scan = result("SDFHx1_ASAP7_75t_R", [("SE", "setup_rising", 2, 2)])
    assert budget.constraint_points([flop]) == (9 + 12) * 2
    assert budget.constraint_points([scan]) == 4 * 2 * 2


def test_summary_figures_and_shares_in_both_orders(tmp_path):
    inverter, latch = "INVx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_R"
    lines = [record("transient", inverter, "A-Y delay", 1.0), record("transient", latch, "constraints", 3.0),
             record("transient", latch, "constraints", 3.0), record("settling", latch, "constraints", 1.0),
             record("transient", latch, "constraint check", 2.0)]
    for name, order in (("forward", lines), ("backward", lines[::-1])):
        log(tmp_path / name, "w1", order)
    for folder in tmp_path.iterdir():
        runs = budget.read_runs(folder)
        found = budget.summary(runs, [result(latch, [("D", "setup_falling", 1, 1)])], 600.0, 7200.0, [0, 1])
        assert found[0] == "cores [0, 1], wall 10.0 min, CPU 2.000 core-hours"
        assert found[1].startswith("transients 4, settling runs 1, mean 2.250 s a transient, 1.000 s a settling run")
        assert found[2] == "constraint points 2, transients a point 1.00 (references included)"
        assert found[3] == "runs retried at a quarter of their step 0"
        assert found[4] == f"share by cell: {latch} 90.0 %, {inverter} 10.0 %"
        assert found[5] == "share by activity: constraint search 70.0 %, grid checks 20.0 %, delay tables 10.0 %"


def test_retries_are_counted_by_cell_and_corner(tmp_path):
    retried = lambda cell, corner: json.dumps({"kind": "transient", "deck": f"edge/{cell}/{corner}/x", "activity": f"{cell} constraints",
                                               "seconds": 1.0, "retried": True})
    log(tmp_path, "w1", [retried("SDFHx1_ASAP7_75t_R", "tt_0p70v_m40c"), record("transient", "INVx1_ASAP7_75t_R", "A-Y delay", 0.5)])
    log(tmp_path, "w2", [retried("SDFHx1_ASAP7_75t_R", "tt_0p70v_m40c"), retried("DHLx1_ASAP7_75t_R", "tt_0p56v_m55c")])
    assert budget.retries(tmp_path) == {("DHLx1_ASAP7_75t_R", "tt_0p56v_m55c"): 1, ("SDFHx1_ASAP7_75t_R", "tt_0p70v_m40c"): 2}
    runs = budget.read_runs(tmp_path)
    assert sum(1 for run in runs if run[4]) == 3


def test_retries_of_a_missing_or_garbled_log_fail(tmp_path):
    with pytest.raises(budget.BudgetError, match="no run log"):
        budget.retries(tmp_path)
    log(tmp_path, "w1", ['{"kind": "transient", "retried": true}'])
    with pytest.raises(budget.BudgetError, match="line 1"):
        budget.retries(tmp_path)
