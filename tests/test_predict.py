import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from jig_orbit.engine import config
from jig_orbit.tables import index
from jig_orbit.model import heldout, predict

CASE = json.loads((Path(__file__).resolve().parent / "cases" / "DFFHQNx2_ASAP7_75t_R.json").read_text())
FIT = ["tt_0p56v_25c", "tt_0p56v_125c", "tt_0p70v_25c", "tt_0p70v_125c", "tt_0p77v_25c", "tt_0p77v_125c"]
# six terms pass through the six corners, so the checks of the residual at the fit corners take the five of the first release
FIVE = predict.fit.FIVE


def scaled(name, c01=0.12):
    """The test case moved to a corner by the scaling model itself, with a known temperature coefficient."""
    corner = config.corner(name)
    u, dt = math.log(corner.vdd / 0.7), corner.temp - 25
    factor = math.exp(-1.5 * u + 0.8 * u * u + (c01 + 0.2 * u) * dt / 100)
    result = copy.deepcopy(CASE)
    result["corner"] = {"name": name, "vdd": corner.vdd, "temp": corner.temp}
    for arc in result["arcs"]:
        for key in predict.DELAY_TABLES:
            arc[key] = (np.array(arc[key]) * factor).tolist()
    for check in result["constraints"]:
        for key in predict.CONSTRAINT_TABLES:
            for end in (key, f"{key}_failing"):
                check[end] = (np.array(check[end]) + 0.04 * dt + 12 * u).tolist()
    for pin in result["pins"].values():
        for state in pin.get("capacitance_states", []):
            for edge in predict.EDGES:
                state[edge] *= 1 + 0.1 * u
        restate(pin)
    return result


def middle(check, key):
    """The middle of the last bracket at every point of a constraint table."""
    return (np.array(check[key]) + np.array(check[f"{key}_failing"])) / 2


def restate(pin):
    """The written capacitances of a pin from its held states."""
    for edge in predict.EDGES:
        values = [state[edge] for state in pin.get("capacitance_states", [])]
        if values:
            pin[f"{edge}_capacitance"], pin[f"{edge}_capacitance_range"] = max(values), [min(values), max(values)]


def test_prediction_matches_the_model_at_a_held_corner():
    found = predict.predict_cell([scaled(name) for name in FIT], config.corner("tt_0p63v_125c"))
    truth = scaled("tt_0p63v_125c")
    for arc, expected in zip(found["arcs"], truth["arcs"]):
        for key in predict.DELAY_TABLES:
            assert np.array(arc[key]) == pytest.approx(np.array(expected[key]), rel=1e-9)
    for check, expected in zip(found["constraints"], truth["constraints"]):
        for key in predict.CONSTRAINT_TABLES:
            assert np.array(check[key]) == pytest.approx(middle(expected, key), abs=1e-9)
            assert f"{key}_failing" not in check
    for pin in ("CLK", "D"):
        for edge in predict.EDGES:
            key = f"{edge}_capacitance"
            assert found["pins"][pin][key] == pytest.approx(truth["pins"][pin][key], rel=1e-3)
            assert found["pins"][pin][f"{key}_range"] == pytest.approx(truth["pins"][pin][f"{key}_range"], rel=1e-3)
            assert found["pins"][pin][f"{key}_range"][1] == found["pins"][pin][key]
        states = found["pins"][pin]["capacitance_states"]
        assert [state["held"] for state in states] == [state["held"] for state in truth["pins"][pin]["capacitance_states"]]
        for edge in predict.EDGES:
            values = [state[edge] for state in states]
            assert found["pins"][pin][f"{edge}_capacitance_range"] == [min(values), max(values)]
    assert found["pins"]["QN"] == truth["pins"]["QN"]
    assert found["corner"]["name"] == "tt_0p63v_125c" and found["predicted_from"] == FIT


def perturbed(factor):
    results = [scaled(name) for name in FIT]
    results[2]["arcs"][0]["cell_rise"][1][1] *= factor
    return results


def residual_ps(factor):
    results = perturbed(factor)
    corners = [config.corner(name) for name in FIT]
    tables = [result["arcs"][0]["cell_rise"] for result in results]
    coefficients = predict.fit.fit(corners, tables, terms=FIVE)
    return predict.fit.residuals(coefficients, corners, tables, terms=FIVE)["tt_0p70v_25c"][1]


def test_fit_corner_miss_just_past_the_bound_fails():
    # an entry of 31 ps is bound by the 2 ps floor; find the factor whose residual is exactly 2 ps
    low, high = 1.0, 2.0
    for step in range(40):
        middle = (low + high) / 2
        low, high = (middle, high) if residual_ps(middle) < predict.DELAY_BOUND_PS else (low, middle)
    predict.predict_cell(perturbed(low * 0.999), config.corner("tt_0p63v_125c"), FIVE)
    with pytest.raises(predict.PredictError, match="misses its own fit corners"):
        predict.predict_cell(perturbed(high * 1.001), config.corner("tt_0p63v_125c"), FIVE)
    # the same entry moved down instead
    assert residual_ps(1 / high ** 1.5) > predict.DELAY_BOUND_PS
    with pytest.raises(predict.PredictError, match="misses its own fit corners"):
        predict.predict_cell(perturbed(1 / high ** 1.5), config.corner("tt_0p63v_125c"), FIVE)


def capacitance_perturbed(factor):
    """CLK's capacitance in its first held state, rising, moved by `factor` at tt_0p70v_25c."""
    results = [scaled(name) for name in FIT]
    entry = results[2]["pins"]["CLK"]
    entry["capacitance_states"][0]["rise"] *= factor
    restate(entry)
    return results


def worst_residual(results, path, logarithmic=True):
    """The largest residual of one table over the fit corners, relative (or in ps for constraints)."""
    corners = [config.corner(name) for name in FIT]
    tables = [path(result) for result in results]
    found = predict.fit.residuals(predict.fit.fit(corners, tables, logarithmic, terms=FIVE), corners, tables, logarithmic, terms=FIVE)
    return max(relative if logarithmic else absolute for relative, absolute in found.values())


def capacitance_residual(factor):
    return worst_residual(capacitance_perturbed(factor), lambda result: [[result["pins"]["CLK"]["capacitance_states"][0]["rise"]]])


def test_capacitance_made_larger_at_a_fit_corner_fails():
    with pytest.raises(predict.PredictError, match="3 % \\(capacitances\\): CLK rise_capacitance, held {'D': 0} at fit corner"):
        predict.predict_cell(capacitance_perturbed(2.5), config.corner("tt_0p63v_125c"), FIVE)


def test_capacitance_miss_just_past_the_bound_fails():
    # no absolute floor, so a 3 % residual is the limit however small the capacitance
    low, high = 1.0, 2.0
    for step in range(40):
        middle = (low + high) / 2
        low, high = (middle, high) if capacitance_residual(middle) < predict.CAPACITANCE_BOUND_PCT / 100 else (low, middle)
    found = predict.predict_cell(capacitance_perturbed(low * 0.999), config.corner("tt_0p63v_125c"), FIVE)
    assert 2.9 < max(entry["capacitance_pct"] for entry in found["fit_residuals"].values()) < 3.0
    with pytest.raises(predict.PredictError, match="3 % \\(capacitances\\)"):
        predict.predict_cell(capacitance_perturbed(high * 1.001), config.corner("tt_0p63v_125c"), FIVE)
    assert capacitance_residual(1 / high ** 1.5) > predict.CAPACITANCE_BOUND_PCT / 100
    with pytest.raises(predict.PredictError, match="CLK rise_capacitance"):
        predict.predict_cell(capacitance_perturbed(1 / high ** 1.5), config.corner("tt_0p63v_125c"), FIVE)
    # the capacitance residual stays out of the delay columns
    assert found["fit_residuals"]["tt_0p70v_25c"]["delay_ps"] < 1e-6


def shift_first_and_last(results, column, first, last):
    """Perturbs the first and the last table of a residual column at tt_0p70v_25c; returns both tables' paths."""
    at = results[2]
    if column == "delay_pct":
        at["arcs"][0]["cell_rise"][0][0] *= first
        at["arcs"][-1]["fall_transition"][1][1] *= last
        return (lambda result: result["arcs"][0]["cell_rise"]), (lambda result: result["arcs"][-1]["fall_transition"])
    if column == "constraint_ps":
        # both ends of the bracket move, so the middle that the model fits moves as the passing end does
        for end in ("", "_failing"):
            at["constraints"][0]["rise_constraint" + end][0][0] += first
            at["constraints"][-1]["fall_constraint" + end][1][1] += last
        return (lambda result: result["constraints"][0]["rise_constraint"]), (lambda result: result["constraints"][-1]["fall_constraint"])
    at["pins"]["CLK"]["capacitance_states"][0]["rise"] *= first
    at["pins"]["D"]["capacitance_states"][-1]["fall"] *= last
    restate(at["pins"]["CLK"])
    restate(at["pins"]["D"])
    return ((lambda result: [[result["pins"]["CLK"]["capacitance_states"][0]["rise"]]]),
            (lambda result: [[result["pins"]["D"]["capacitance_states"][-1]["fall"]]]))


@pytest.mark.parametrize("column, larger, smaller", [("delay_pct", 1.03, 1.015), ("constraint_ps", 1.0, 0.5), ("capacitance_pct", 1.03, 1.015)])
@pytest.mark.parametrize("first_larger", [True, False])
def test_worst_residual_over_tables_in_either_order(column, larger, smaller, first_larger):
    results = [scaled(name) for name in FIT]
    first, last = (larger, smaller) if first_larger else (smaller, larger)
    paths = shift_first_and_last(results, column, first, last)
    logarithmic = column != "constraint_ps"
    corners = [config.corner(name) for name in FIT]
    residual = []
    for path in paths:
        tables = [path(result) for result in results]
        relative, absolute = predict.fit.residuals(predict.fit.fit(corners, tables, logarithmic, terms=FIVE), corners, tables, logarithmic,
                                                   terms=FIVE)["tt_0p70v_25c"]
        residual.append(100 * relative if logarithmic else absolute)
    assert abs(residual[0] - residual[1]) > 0.1
    found = predict.predict_cell(results, config.corner("tt_0p63v_125c"), FIVE)["fit_residuals"]["tt_0p70v_25c"][column]
    assert found == round(max(residual), 4)


def test_fit_corner_capacitance_states_must_agree():
    results = [scaled(name) for name in FIT]
    del results[4]["pins"]["D"]["capacitance_states"]
    with pytest.raises(predict.PredictError, match="tt_0p77v_25c: pin D has no capacitance_states"):
        predict.predict_cell(results, config.corner("tt_0p63v_125c"))
    results = [scaled(name) for name in FIT]
    results[3]["pins"]["D"]["capacitance_states"][1]["held"] = {"CLK": 0}
    with pytest.raises(predict.PredictError, match="tt_0p70v_125c: pin D is held in other states than at tt_0p56v_25c"):
        predict.predict_cell(results, config.corner("tt_0p63v_125c"))
    for key, change in (("rise_capacitance", 0.9), ("fall_capacitance_range", None)):
        results = [scaled(name) for name in FIT]
        entry = results[1]["pins"]["CLK"]
        if change:
            entry[key] *= change
        else:
            entry[key] = entry[key][::-1]
        edge = key.split("_")[0]
        with pytest.raises(predict.PredictError, match=f"tt_0p56v_125c: pin CLK: {edge}_capacitance and its range are not"):
            predict.predict_cell(results, config.corner("tt_0p63v_125c"))


def test_fit_corners_on_other_indices_fail():
    results = [scaled(name) for name in FIT]
    results[3]["arcs"][0]["index_2"] = [1.0, 2.0]
    with pytest.raises(predict.PredictError, match="shared index"):
        predict.predict_cell(results, config.corner("tt_0p63v_125c"))


def test_predicting_a_fit_corner_fails():
    with pytest.raises(predict.PredictError):
        predict.predict_cell([scaled(name) for name in FIT], config.corner("tt_0p70v_25c"))


def test_index_union_over_corners():
    first, second = scaled("tt_0p70v_25c"), scaled("tt_0p56v_25c")
    second["arcs"][0]["index_1"] = [5, 30, 80]
    second["constraints"][0]["index_1"] = [5, 20, 80]
    found = index.union([first, second])
    assert found["arcs"][0]["index_1"] == sorted(set(first["arcs"][0]["index_1"]) | {5, 30, 80})
    assert found["constraints"]["D/setup"]["index_1"] == [5, 20, 80]
    with pytest.raises(index.UnionError):
        index.union([])
    other = scaled("tt_0p70v_25c")
    other["cell"] = "INVx1_ASAP7_75t_R"
    with pytest.raises(index.UnionError):
        index.union([first, other])


def test_heldout_bounds_and_worst_in_either_order():
    assert not heldout.delay_miss(102.9, 100.0)
    assert heldout.delay_miss(103.1, 100.0)
    # 2 ps floor on small values
    assert not heldout.delay_miss(11.9, 10.0)
    assert heldout.delay_miss(12.1, 10.0)
    rows = [{"error_pct": 1.0}, {"error_pct": -2.5}]
    assert heldout.worst(rows, lambda row: abs(row["error_pct"]))["error_pct"] == -2.5
    assert heldout.worst(rows[::-1], lambda row: abs(row["error_pct"]))["error_pct"] == -2.5
    assert heldout.worst([], lambda row: 0) is None


def test_heldout_capacitance_bound_has_no_floor():
    assert not heldout.capacitance_miss(0.5149, 0.5)
    assert heldout.capacitance_miss(0.5151, 0.5)
    assert not heldout.capacitance_miss(0.4851, 0.5)
    assert heldout.capacitance_miss(0.4849, 0.5)


def direct_pins(rise_low, rise_high):
    entry = {"rise_capacitance": rise_high, "rise_capacitance_range": [rise_low, rise_high],
             "fall_capacitance": 0.5, "fall_capacitance_range": [0.45, 0.5]}
    return {"CLK": entry, "D": entry}


@pytest.mark.parametrize("low, high, error_pct", [(0.38, 0.5, 100 * (0.45 / 0.38 - 1)), (0.45, 0.6, 100 * (0.5 / 0.6 - 1))])
def test_heldout_capacitance_rows_and_worst(low, high, error_pct):
    pins = {pin: {"direction": "input"} | entry for pin, entry in direct_pins(0.45, 0.5).items()} | {"QN": {"direction": "output"}}
    # D's direct runs a little nearer the prediction than CLK's, so the worst row is CLK's alone
    direct = {"CLK": direct_pins(low, high)["CLK"], "D": direct_pins((low + 0.45) / 2, (high + 0.5) / 2)["D"]}
    rows = heldout.capacitance_rows(pins, direct)
    assert len(rows) == 12 and [row["value"] for row in rows[:3]] == ["rise_capacitance", "rise_capacitance_range least",
                                                                      "rise_capacitance_range largest"]
    for order in (rows, rows[::-1]):
        found = heldout.worst(order, lambda row: abs(row["error_pct"]))
        assert (found["pin"], found["miss"]) == ("CLK", True)
        assert found["error_pct"] == pytest.approx(error_pct)
    assert [row["miss"] for row in rows if row["value"].startswith("fall")] == [False] * 6


def test_heldout_capacitance_pins_must_match():
    pins = {pin: {"direction": "input"} | entry for pin, entry in direct_pins(0.45, 0.5).items()}
    with pytest.raises(heldout.HeldoutError, match="pin D is predicted but was not run"):
        heldout.capacitance_rows(pins, {"CLK": direct_pins(0.45, 0.5)["CLK"]})
    with pytest.raises(heldout.HeldoutError, match="SE was run but is not among the predicted pins"):
        heldout.capacitance_rows(pins, direct_pins(0.45, 0.5) | {"SE": direct_pins(0.45, 0.5)["CLK"]})
    del pins["D"]["fall_capacitance_range"]
    with pytest.raises(KeyError):
        heldout.capacitance_rows(pins, direct_pins(0.45, 0.5))


def test_heldout_runs_every_input_capacitance(monkeypatch):
    from jig_orbit.tables import measure
    predicted = predict.predict_cell([scaled(name) for name in FIT], config.corner("tt_0p63v_125c"))
    runs = {}

    def fan_out(function, tasks, jobs=None, label=""):
        runs[function] = list(tasks)
        if function is measure.delay_table:
            return [{"delay": [[20.0]], "slew": [[20.0]]} for task in tasks]
        if function is heldout.decide_points:
            return [[{"passes_above": True, "fails_below": True} for _ in task.points] for task in tasks]
        return [{key: predicted["pins"][task.pin][key] for key in ("rise_capacitance", "rise_capacitance_range", "fall_capacitance",
                                                                  "fall_capacitance_range")} for task in tasks]

    monkeypatch.setattr(heldout.spice, "fan_out", fan_out)
    delay_rows, constraint_rows, capacitance_rows = heldout.check_cell(predicted)
    tasks = runs[measure.capacitance]
    assert [(task.pin, task.corner.name, task.slew, task.load) for task in tasks] == [
        ("CLK", "tt_0p63v_125c", 40, predicted["arcs"][0]["index_2"][0]), ("D", "tt_0p63v_125c", 40, predicted["arcs"][0]["index_2"][0])]
    assert len(capacitance_rows) == 12 and not any(row["miss"] for row in capacitance_rows)
    assert delay_rows and constraint_rows and all(row["decided"] for row in constraint_rows)
    assert heldout.bisect_points not in runs


@pytest.mark.parametrize("direct_high, code", [(0.5, 0), (0.52, 1)])
def test_heldout_capacitance_miss_fails_the_check(tmp_path, monkeypatch, capsys, direct_high, code):
    pins = {pin: {"direction": "input"} | entry for pin, entry in direct_pins(0.45, 0.5).items()}
    delay = {"arc": "CLK to QN", "table": "cell_rise", "slew": 5, "load": 0.72, "predicted": 20.0, "direct": 20.1,
             "error_pct": -0.5, "miss": False}
    rows = heldout.capacitance_rows(pins, direct_pins(0.45, direct_high))
    monkeypatch.setattr(heldout, "check_cell", lambda predicted, jobs: ([delay], [], rows))
    (tmp_path / "predicted.json").write_text(json.dumps({"cell": "DFFHQNx2_ASAP7_75t_R", "corner": {"name": "tt_0p63v_125c", "vdd": 0.63, "temp": 125},
                                                         "arcs": [], "constraints": [], "pins": pins}))
    assert heldout.main([str(tmp_path / "predicted.json"), str(tmp_path / "out.json")]) == code
    report = json.loads((tmp_path / "out.json").read_text())
    assert report["worst_capacitance"]["error_pct"] == pytest.approx(100 * (0.5 / direct_high - 1))
    assert "worst capacitance" in capsys.readouterr().err
    monkeypatch.setattr(heldout, "check_cell", lambda predicted, jobs: ([delay], [], []))
    assert heldout.main([str(tmp_path / "predicted.json"), str(tmp_path / "out.json")]) == 1
    assert "no input capacitance was run" in capsys.readouterr().err


def test_sample_points_are_fixed():
    assert heldout.sample_points([5, 10, 20], [1, 2, 3, 4]) == [(0, 0), (1, 2), (2, 3)]
    assert heldout.sample_points([5, 80], [1, 2]) == [(0, 0), (1, 1)]


def test_scaling_report_lines(tmp_path):
    from jig_orbit.figures import report
    predicted = predict.predict_cell([scaled(name) for name in FIT], config.corner("tt_0p63v_125c"))
    predicted_path = tmp_path / "predicted.json"
    predicted_path.write_text(json.dumps(predicted))
    rows = [{"arc": "CLK to QN", "table": "cell_rise", "slew": 5, "load": 0.72, "error_pct": value, "miss": False} for value in (1.0, -2.0)]
    capacitances = heldout.capacitance_rows(predicted["pins"], direct_pins(0.44, 0.52))
    found = {"cell": predicted["cell"], "corner": "tt_0p63v_125c", "delays": rows, "constraints": [], "capacitances": capacitances,
             "worst_delay": heldout.worst(rows, lambda row: abs(row["error_pct"])), "worst_constraint": None,
             "worst_capacitance": heldout.worst(capacitances, lambda row: abs(row["error_pct"]))}
    heldout_path = tmp_path / "heldout.json"
    heldout_path.write_text(json.dumps(found))
    text = report.scaling([predicted_path], [heldout_path])
    assert text.count("| DFFHQNx2_ASAP7_75t_R | tt_0p63v_125c | tt_0p") == len(FIT)
    assert text.count(" ps | 0.00 % |") == len(FIT)
    worst = found["worst_capacitance"]
    assert "-2.00 %" in text and "| 0 | none |" in text
    assert f"| 12 | {worst['error_pct']:+.2f} % ({worst['value']} of {worst['pin']}) |" in text
    with pytest.raises(KeyError):
        bad = tmp_path / "bad.json"
        bad.write_text("{}")
        report.scaling([bad], [heldout_path])


@pytest.mark.parametrize("slower", [0, 1])
def test_heldout_keeps_the_slower_side_state(monkeypatch, slower):
    from jig_orbit.engine import cells
    from jig_orbit.tables import measure
    name = "SDFHx1_ASAP7_75t_R"
    square = {"index_1": [5, 80], "index_2": [0.72, 1.44]}
    arc = {"pin": "QN", "related_pin": "CLK", "timing_type": "rising_edge", "timing_sense": "non_unate", **square,
           **{key: [[25.0, 26.0], [27.0, 28.0]] for key in predict.DELAY_TABLES}}
    checks = [{"pin": check.pin, "related_pin": "CLK", "timing_type": check.timing_type, "index_1": [5, 80], "index_2": [5, 80],
               "rise_constraint": [[2.0, 2.0], [2.0, 2.0]], "fall_constraint": [[2.0, 2.0], [2.0, 2.0]]}
              for check in cells.checks(config.cell(name))]
    pin = {"direction": "input", "rise_capacitance": 0.5, "fall_capacitance": 0.5,
           "rise_capacitance_range": [0.4, 0.5], "fall_capacitance_range": [0.4, 0.5]}
    predicted = {"cell": name, "corner": {"name": "tt_0p63v_125c", "vdd": 0.63, "temp": 125}, "arcs": [arc],
                 "constraints": checks, "pins": {pin_name: dict(pin) for pin_name in ("CLK", "D", "SI", "SE")}}

    def fan_out(function, tasks, jobs=None, label=""):
        if function is measure.delay_table:
            return [{"delay": [[30.0 if task.variant == slower else 20.0]], "slew": [[12.0 if task.variant == slower else 9.0]]}
                    for task in tasks]
        if function in (heldout.decide_points, heldout.bisect_points):
            return [function(None, task) for task in tasks]
        return [{key: pin[key] for key in ("rise_capacitance", "rise_capacitance_range", "fall_capacitance", "fall_capacitance_range")}
                for task in tasks]

    # the slower state's constraint lies 3 ps past the written 2 ps, so the entry is bisected in both states
    monkeypatch.setattr(heldout, "_races", stand_in_races(lambda task, x, y: 5.0 if task.variant == slower else 1.0))
    monkeypatch.setattr(heldout.spice, "fan_out", fan_out)
    delay_rows, constraint_rows, _ = heldout.check_cell(predicted)
    assert {row["direct"] for row in delay_rows if row["table"].startswith("cell_")} == {30.0}
    assert {row["direct"] for row in delay_rows if row["table"].endswith("_transition")} == {12.0}
    # every check of the scan flop has two side states, so the slower one sets every entry
    assert {row["check"].split()[0] for row in constraint_rows} == {"D", "SI", "SE"}
    assert all(not row["decided"] and row["direct"] == pytest.approx(5.0, abs=0.02) for row in constraint_rows)


def stand_in_races(true, aborts=()):
    """Races whose trial passes at every gap from `true(task, data slew, clock slew)` on, and whose trials at the gaps
    of `aborts` are aborted by ngspice."""
    def races(runner, task, label):
        def race(x, y):
            def passes(gap):
                if any(abs(gap - aborted) < 1e-9 for aborted in aborts):
                    raise heldout.spice.SpiceError(f"data slew {x:g} ps, gap {gap:.4g} ps: the transient was aborted: timestep too small")
                return gap >= true(task, x, y)
            return type("Race", (), {"passes": staticmethod(passes)})()
        return race
    return races


def written(predicted, offset=lambda task, x, y: 0.0):
    """The true constraint of a stand-in race: the predicted table's entry, moved by `offset`."""
    def true(task, x, y):
        group = next(check for check in predicted["constraints"] if check["pin"] == task.pin and check["timing_type"].startswith(task.kind))
        return group[f"{task.data_edge}_constraint"][group["index_1"].index(x)][group["index_2"].index(y)] + offset(task, x, y)
    return true


# decided held-out constraints

def decided_rows(monkeypatch, offset, aborted=False):
    """The held-out constraint rows of the sample's prediction, with the true rise setup at the first point `offset` ps
    from the written value and every other entry on it."""
    predicted = predict.predict_cell([scaled(name) for name in FIT], config.corner("tt_0p63v_125c"))
    setup = predicted["constraints"][0]
    first = (setup["index_1"][0], setup["index_2"][0])
    chosen = lambda task, x, y: task.kind == "setup" and task.data_edge == "rise" and (x, y) == first
    later = setup["rise_constraint"][0][0] + predict.CONSTRAINT_BOUND_PS
    runs = []

    def fan_out(function, tasks, jobs=None, label=""):
        runs.extend(function for task in tasks)
        return [function(None, task) for task in tasks]

    monkeypatch.setattr(heldout.spice, "fan_out", fan_out)
    monkeypatch.setattr(heldout, "_races", stand_in_races(written(predicted, lambda task, x, y: offset if chosen(task, x, y) else 0.0),
                                                          (later,) if aborted else ()))
    cell = config.cell(predicted["cell"])
    rows = heldout.constraint_check(predicted["cell"], cell, config.corner("tt_0p63v_125c"), tuple(heldout.kit.read_header().items()), predicted)
    mine = [row for row in rows if row["check"] == "D setup_rising" and row["table"] == "rise_constraint"
            and (row["data_slew"], row["clock_slew"]) == first]
    assert len(mine) == 1
    return mine[0], [row for row in rows if row is not mine[0]], runs


@pytest.mark.parametrize("offset", [1.9, -1.9])
def test_a_held_out_constraint_within_2_ps_is_decided(monkeypatch, offset):
    row, others, runs = decided_rows(monkeypatch, offset)
    assert row["decided"] and not row["miss"] and "error_ps" not in row and "direct" not in row
    assert all(other["decided"] for other in others) and heldout.bisect_points not in runs


@pytest.mark.parametrize("offset", [2.1, -2.1])
def test_a_held_out_constraint_past_2_ps_is_bisected_and_listed_with_its_error(monkeypatch, offset):
    row, others, runs = decided_rows(monkeypatch, offset)
    assert not row["decided"] and row["miss"]
    # the bisection stops within 0.02 ps above the true value
    assert -row["error_ps"] == pytest.approx(offset, abs=heldout.searchcheck.FINE)
    assert row["direct"] - row["predicted"] >= offset
    assert all(other["decided"] for other in others) and runs.count(heldout.bisect_points) == 1
    report = heldout.summary({"cell": "x", "corner": {"name": "tt_0p63v_125c"}}, [{"error_pct": 0.0}], [row] + others, [{"error_pct": 0.0}])
    assert report["worst_constraint"] is row and report["constraints_decided"] == len(others)


def test_an_aborted_held_out_trial_goes_to_the_bisection(monkeypatch):
    row, others, runs = decided_rows(monkeypatch, 0.5, aborted=True)
    assert not row["decided"] and row["miss"] and "timestep too small" in row["aborted"]
    assert row["error_ps"] == pytest.approx(-0.5, abs=heldout.searchcheck.FINE)
    assert all(other["decided"] for other in others) and runs.count(heldout.bisect_points) == 1


# the middle of the last bracket

def test_the_fit_takes_the_middle_of_the_last_bracket():
    results = [scaled(name) for name in FIT]
    for result in results:
        # a bracket of 0.5 ps at the cold corners and 0.1 ps at the warm ones: the middle moves by 0.2 ps between them
        check = result["constraints"][0]
        width = 0.5 if result["corner"]["temp"] == 25 else 0.1
        check["rise_constraint_failing"] = (np.array(check["rise_constraint"]) - width).tolist()
    found = predict.predict_cell(results, config.corner("tt_0p63v_125c"))
    truth = scaled("tt_0p63v_125c")["constraints"][0]["rise_constraint"]
    # a fit on the passing ends would give the truth itself
    assert np.array(found["constraints"][0]["rise_constraint"]) == pytest.approx(np.array(truth) - 0.05, abs=1e-9)


def test_results_without_failing_ends_are_refused_by_name(tmp_path, capsys):
    old = tmp_path / "old.json"
    paths = []
    for name in FIT:
        path = tmp_path / f"{name}.json"
        path.write_text(json.dumps(scaled(name)))
        paths.append(path)
    data = json.loads(paths[3].read_text())
    for check in data["constraints"]:
        for key in predict.CONSTRAINT_TABLES:
            del check[f"{key}_failing"]
    old.write_text(json.dumps(data))
    assert predict.main(["tt_0p63v_125c", str(tmp_path / "out.json"), *map(str, paths[:3]), str(old), *map(str, paths[4:])]) == 1
    message = capsys.readouterr().err
    assert message.startswith(f"jig_orbit.model.predict: {old}: D setup_rising has no rise_constraint_failing")
    assert "built again" in message and not (tmp_path / "out.json").exists()
    with pytest.raises(predict.PredictError, match="tt_0p70v_125c: D setup_rising has no rise_constraint_failing"):
        predict.predict_cell([scaled(name) for name in FIT[:3]] + [data] + [scaled(name) for name in FIT[4:]], config.corner("tt_0p63v_125c"))


@pytest.mark.parametrize("garble", ["later", "shape", "text"])
def test_garbled_failing_ends_are_refused(garble):
    results = [scaled(name) for name in FIT]
    check = results[1]["constraints"][1]
    if garble == "later":
        check["fall_constraint_failing"][0][1] = check["fall_constraint"][0][1] + 0.1
    elif garble == "shape":
        check["fall_constraint_failing"] = check["fall_constraint_failing"][:1]
    else:
        check["fall_constraint_failing"] = "none"
    with pytest.raises(predict.PredictError, match="tt_0p56v_125c: D hold_rising: fall_constraint_failing is not a table of the shape"):
        predict.predict_cell(results, config.corner("tt_0p63v_125c"))


# the planted c_01 fault

def test_the_c01_fault_flips_the_temperature_coefficient_of_a_copy_only(tmp_path):
    import os
    import shutil
    import subprocess
    import sys
    root = Path(__file__).resolve().parent.parent
    copy = tmp_path / "copy"
    for name in ("jig_orbit", "config"):
        shutil.copytree(root / name, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
    fault = root / "tests" / "faults" / "b0_sign.patch"
    assert fault.read_text().startswith("deliberate test bug")
    with fault.open() as patch:
        applied = subprocess.run(["patch", "-p1", "-d", str(copy)], stdin=patch, capture_output=True, text=True, timeout=60)
    assert applied.returncode == 0 and "fuzz" not in applied.stdout, applied.stdout + applied.stderr
    assert "deliberate test bug" not in (root / "jig_orbit" / "model" / "predict.py").read_text()

    paths = []
    for name in FIT:
        paths.append(tmp_path / f"{name}.json")
        paths[-1].write_text(json.dumps(scaled(name)))
    out = tmp_path / "predicted.json"
    done = subprocess.run([sys.executable, "-m", "jig_orbit.model.predict", "tt_0p63v_125c", str(out), *map(str, paths)], cwd=copy,
                          env={**os.environ, "PYTHONPATH": str(copy)}, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    # ln y moves by twice c_01 = 0.12 at t = 1, and the fit corners are met as before
    found, truth = json.loads(out.read_text()), scaled("tt_0p63v_125c")
    for arc, expected in zip(found["arcs"], truth["arcs"]):
        assert np.array(arc["cell_rise"]) / np.array(expected["cell_rise"]) == pytest.approx(math.exp(-0.24), rel=1e-9)
    assert max(entry["delay_pct"] for entry in found["fit_residuals"].values()) < 1e-6
