import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from jig_orbit import config, heldout, index, predict

CASE = json.loads((Path(__file__).resolve().parent / "cases" / "DFFHQNx2_ASAP7_75t_R.json").read_text())
FIT = ["tt_0p56v_25c", "tt_0p56v_125c", "tt_0p70v_25c", "tt_0p70v_125c", "tt_0p77v_25c", "tt_0p77v_125c"]


def scaled(name, b0=0.0012):
    """The test case moved to a corner by the scaling model itself, with a known temperature coefficient."""
    corner = config.corner(name)
    u, dt = math.log(corner.vdd / 0.7), corner.temp - 25
    factor = math.exp(-1.5 * u + 0.8 * u * u + (b0 + 0.002 * u) * dt)
    result = copy.deepcopy(CASE)
    result["corner"] = {"name": name, "vdd": corner.vdd, "temp": corner.temp}
    for arc in result["arcs"]:
        for key in predict.DELAY_TABLES:
            arc[key] = (np.array(arc[key]) * factor).tolist()
    for check in result["constraints"]:
        for key in predict.CONSTRAINT_TABLES:
            check[key] = (np.array(check[key]) + 0.04 * dt + 12 * u).tolist()
    for pin in result["pins"].values():
        for key in ("rise_capacitance", "fall_capacitance"):
            if key in pin:
                pin[key] *= 1 + 0.1 * u
    return result


def test_prediction_matches_the_model_at_a_held_corner():
    found = predict.predict_cell([scaled(name) for name in FIT], config.corner("tt_0p63v_125c"))
    truth = scaled("tt_0p63v_125c")
    for arc, expected in zip(found["arcs"], truth["arcs"]):
        for key in predict.DELAY_TABLES:
            assert np.array(arc[key]) == pytest.approx(np.array(expected[key]), rel=1e-9)
    for check, expected in zip(found["constraints"], truth["constraints"]):
        assert np.array(check["rise_constraint"]) == pytest.approx(np.array(expected["rise_constraint"]), abs=1e-9)
    assert found["corner"]["name"] == "tt_0p63v_125c" and found["predicted_from"] == FIT


def perturbed(factor):
    results = [scaled(name) for name in FIT]
    results[2]["arcs"][0]["cell_rise"][1][1] *= factor
    return results


def residual_ps(factor):
    results = perturbed(factor)
    corners = [config.corner(name) for name in FIT]
    tables = [result["arcs"][0]["cell_rise"] for result in results]
    coefficients = predict.fit.fit(corners, tables)
    return predict.fit.residuals(coefficients, corners, tables)["tt_0p70v_25c"][1]


def test_fit_corner_miss_just_past_the_bound_fails():
    # an entry of 31 ps is bound by the 2 ps floor; find the factor whose residual is exactly 2 ps
    low, high = 1.0, 2.0
    for step in range(40):
        middle = (low + high) / 2
        low, high = (middle, high) if residual_ps(middle) < predict.DELAY_BOUND_PS else (low, middle)
    predict.predict_cell(perturbed(low * 0.999), config.corner("tt_0p63v_125c"))
    with pytest.raises(predict.PredictError, match="misses its own fit corners"):
        predict.predict_cell(perturbed(high * 1.001), config.corner("tt_0p63v_125c"))
    # the same entry moved down instead
    assert residual_ps(1 / high ** 1.5) > predict.DELAY_BOUND_PS
    with pytest.raises(predict.PredictError, match="misses its own fit corners"):
        predict.predict_cell(perturbed(1 / high ** 1.5), config.corner("tt_0p63v_125c"))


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


def test_sample_points_are_fixed():
    assert heldout.sample_points([5, 10, 20], [1, 2, 3, 4]) == [(0, 0), (1, 2), (2, 3)]
    assert heldout.sample_points([5, 80], [1, 2]) == [(0, 0), (1, 1)]


def test_scaling_report_lines(tmp_path):
    from jig_orbit import report
    predicted = predict.predict_cell([scaled(name) for name in FIT], config.corner("tt_0p63v_125c"))
    predicted_path = tmp_path / "predicted.json"
    predicted_path.write_text(json.dumps(predicted))
    rows = [{"arc": "CLK to QN", "table": "cell_rise", "slew": 5, "load": 0.72, "error_pct": value, "miss": False} for value in (1.0, -2.0)]
    found = {"cell": predicted["cell"], "corner": "tt_0p63v_125c", "delays": rows, "constraints": [],
             "worst_delay": heldout.worst(rows, lambda row: abs(row["error_pct"])), "worst_constraint": None}
    heldout_path = tmp_path / "heldout.json"
    heldout_path.write_text(json.dumps(found))
    text = report.scaling([predicted_path], [heldout_path])
    assert text.count("| DFFHQNx2_ASAP7_75t_R | tt_0p63v_125c | tt_0p") == len(FIT)
    assert "-2.00 %" in text and "| 0 | none |" in text
    with pytest.raises(KeyError):
        bad = tmp_path / "bad.json"
        bad.write_text("{}")
        report.scaling([bad], [heldout_path])
