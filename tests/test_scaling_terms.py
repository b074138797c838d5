import copy
import math
import re
from pathlib import Path

import numpy as np
import pytest

from jig_orbit.engine import config
from jig_orbit.model import fit, heldout, predict
from test_predict import scaled

ROOT = Path(__file__).resolve().parent.parent
RELEASE_FIT = ["tt_0p56v_m40c", "tt_0p56v_25c", "tt_0p56v_125c", "tt_0p70v_m40c", "tt_0p70v_25c", "tt_0p70v_125c",
               "tt_0p77v_m40c", "tt_0p77v_25c", "tt_0p77v_125c"]
SAMPLE_FIT = ["tt_0p56v_25c", "tt_0p56v_125c", "tt_0p70v_25c", "tt_0p70v_125c", "tt_0p77v_25c", "tt_0p77v_125c"]

# DHLx1 D setup_falling fall_constraint at data 40 ps and clock 320 ps, release run: setup falls with temperature at
# 0.56 V and rises at 0.70 and 0.77 V
CURVED = {"tt_0p56v_m40c": 71.58, "tt_0p56v_25c": 51.96, "tt_0p56v_125c": 43.21, "tt_0p70v_m40c": 19.24, "tt_0p70v_25c": 22.17,
          "tt_0p70v_125c": 25.43, "tt_0p77v_m40c": 12.84, "tt_0p77v_25c": 16.24, "tt_0p77v_125c": 20.69}


def test_fit_sets_take_their_listed_terms():
    assert config.wider_terms(RELEASE_FIT) == ["dT^2", "u^2 dT", "u dT^2"]
    assert config.wider_terms(list(reversed(RELEASE_FIT))) == ["dT^2", "u^2 dT", "u dT^2"]
    assert config.wider_terms(SAMPLE_FIT) == []
    assert config.wider_terms(RELEASE_FIT[:8]) == []
    assert config.wider_terms(RELEASE_FIT + ["tt_0p63v_25c"]) == []


def test_eight_known_coefficients_are_recovered_from_nine_corners():
    wider = config.wider_terms(RELEASE_FIT)
    chosen = [config.corner(name) for name in RELEASE_FIT]
    known = np.array([3.9, -1.5, 0.8, 0.0012, 0.002, 4e-6, 0.01, -2e-5])
    weights = np.array([[1, 1.1, 1.2], [1.3, 1.4, 1.5]])
    tables = [weights * (np.array(fit.regressors(corner.vdd, corner.temp, wider=wider)) @ known) for corner in chosen]
    coefficients = fit.fit(chosen, tables, logarithmic=False, wider=wider)
    for number, value in enumerate(known):
        assert coefficients[number] / weights == pytest.approx(np.full((2, 3), value), abs=1e-9)
    with pytest.raises(fit.FitError, match="cannot fix 8 coefficients"):
        fit.fit(chosen[:8], tables[:8], logarithmic=False, wider=wider)


def test_curvature_terms_on_two_temperatures_are_not_separable():
    chosen = [config.corner(name) for name in SAMPLE_FIT + ["tt_0p63v_25c"]]
    tables = [np.ones((1, 1)) * (10 + corner.temp / 100) for corner in chosen]
    with pytest.raises(fit.FitError, match="do not separate"):
        fit.fit(chosen, tables, logarithmic=False, wider=["dT^2"])
    with pytest.raises(fit.FitError, match="no model term 'dT\\^3'"):
        fit.regressors(0.7, 25, wider=["dT^3"])


def release_results(curved=True):
    results = [scaled(name) for name in RELEASE_FIT]
    if curved:
        for result in results:
            result["constraints"][0]["rise_constraint"][0][1] = CURVED[result["corner"]["name"]]
    return results


def test_only_the_entry_that_five_terms_miss_takes_the_curvature_terms():
    found = predict.model_cell(release_results(), config.corner("tt_0p63v_25c"))
    assert found["fit_misses"] == [] and found["wider_terms"] == ["dT^2", "u^2 dT", "u dT^2"]
    record = found["constraints"][0]["model"]["rise_constraint"]
    assert record["wider_entries"] == [[0, 1]]
    for check in found["constraints"][1:]:
        assert check["model"]["rise_constraint"]["wider_entries"] == []

    # every other entry follows the five-term model exactly and is predicted so
    truth = scaled("tt_0p63v_25c")
    assert found["constraints"][0]["rise_constraint"][1] == pytest.approx(truth["constraints"][0]["rise_constraint"][1], abs=1e-9)
    for arc, expected in zip(found["arcs"], truth["arcs"]):
        assert np.array(arc["cell_rise"]) == pytest.approx(np.array(expected["cell_rise"]), rel=1e-9)
        assert arc["model"]["cell_rise"]["wider_entries"] == []


def test_five_terms_alone_miss_the_curved_entry():
    # the same results without curvature terms, as any fit set other than the release's takes them
    chosen = [config.corner(name) for name in RELEASE_FIT]
    tables = [[[CURVED[corner.name]]] for corner in chosen]
    found = fit.residuals(fit.fit(chosen, tables, logarithmic=False), chosen, tables, logarithmic=False)
    assert max(absolute for _, absolute in found.values()) == pytest.approx(5.43, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_held_out_sample_adds_the_entry_where_the_models_differ_most(order):
    results = release_results(curved=False)
    for result in results:
        value = CURVED[result["corner"]["name"]]
        table = result["constraints"][0]["rise_constraint"]
        # two curved entries, the larger curvature at either place
        table[0][0] = value if order == 1 else 20 + (value - 20) / 4
        table[-1][-1] = 20 + (value - 20) / 4 if order == 1 else value
    found = predict.model_cell(results, config.corner("tt_0p56v_m55c"))
    check = found["constraints"][0]
    last = [len(check["index_1"]) - 1, len(check["index_2"]) - 1]
    assert check["model"]["rise_constraint"]["differ_most"] == ([0, 0] if order == 1 else last)
    points = heldout.sample_points(check["index_1"], check["index_2"], check)
    fixed = heldout.sample_points(check["index_1"], check["index_2"])
    assert points[:len(fixed)] == fixed and tuple(check["model"]["rise_constraint"]["differ_most"]) in points


def test_a_differ_point_outside_the_table_fails():
    table = {"model": {"rise_constraint": {"differ_most": [0, 2]}, "fall_constraint": {"differ_most": [1, 1]}}}
    assert heldout.sample_points([5, 40, 320], [5, 40, 320], table) == [(0, 0), (1, 1), (2, 2), (0, 2)]
    with pytest.raises(heldout.HeldoutError, match="outside the 2 x 2 table"):
        heldout.sample_points([5, 80], [5, 80], {"model": {"rise_constraint": {"differ_most": [2, 0]}}})


def two_state_results(names):
    """A constraint of two stored levels that cross at 0.63 V, kept as the larger, with each level's own table."""
    u63 = math.log(0.63 / 0.7)
    results = []
    for name in names:
        corner = config.corner(name)
        u, dt = math.log(corner.vdd / 0.7), corner.temp - 25
        levels = [20 + 60 * (u - u63) + 0.02 * dt, 20 - 50 * (u - u63) + 0.04 * dt]
        result = scaled(name)
        check = result["constraints"][0]
        check["side_states"] = 2
        check["state_tables"] = [{key: [[level] * len(check["index_2"]) for _ in check["index_1"]] for key in predict.CONSTRAINT_TABLES}
                                 for level in levels]
        for key in predict.CONSTRAINT_TABLES:
            check[key] = [[max(levels)] * len(check["index_2"]) for _ in check["index_1"]]
        results.append(result)
    return results


@pytest.mark.parametrize("names", [RELEASE_FIT, SAMPLE_FIT])
def test_side_states_are_fitted_one_by_one_and_the_larger_kept(names):
    found = predict.model_cell(two_state_results(names), config.corner("tt_0p63v_25c"))
    assert np.array(found["constraints"][0]["rise_constraint"]) == pytest.approx(20.0, abs=1e-9)
    assert len(found["constraints"][0]["state_tables"]) == 2

    # the larger of the two fitted as one table is over 2 ps off at the crossing
    chosen = [config.corner(name) for name in names]
    tables = [result["constraints"][0]["rise_constraint"] for result in two_state_results(names)]
    kinked = fit.predict(fit.fit(chosen, tables, logarithmic=False), 0.63, 25, logarithmic=False)
    assert np.all(kinked - 20 > 2)


def test_side_states_without_their_own_tables_fail():
    results = two_state_results(SAMPLE_FIT)
    del results[3]["constraints"][0]["state_tables"]
    with pytest.raises(predict.PredictError, match="tt_0p70v_125c: D setup_rising keeps the larger of 2 side states"):
        predict.model_cell(results, config.corner("tt_0p63v_25c"))


def test_curvature_terms_need_a_full_grid(tmp_path):
    text = (ROOT / "config" / "corners.toml").read_text()
    short = text.replace('"tt_0p77v_m40c", ', "", 1)
    path = tmp_path / "corners.toml"
    path.write_text(short)
    with pytest.raises(config.ConfigError, match="wider_terms needs fit to be a full grid"):
        config.corners(path)
    path.write_text(text.replace('sample_wider_terms = []', 'sample_wider_terms = ["dT^2"]'))
    with pytest.raises(config.ConfigError, match="sample_wider_terms needs sample_fit to be a full grid"):
        config.corners(path)
    path.write_text(text.replace('wider_terms = ["dT^2", "u^2 dT", "u dT^2"]', 'wider_terms = ["dT^2", "dT^3"]'))
    with pytest.raises(config.ConfigError, match="wider_terms must list each of"):
        config.corners(path)
    path.write_text(text.replace('wider_terms = ["dT^2", "u^2 dT", "u dT^2"]', 'wider_terms = ["dT^2", "dT^2"]'))
    with pytest.raises(config.ConfigError, match="wider_terms must list each of"):
        config.corners(path)


def test_a_verdict_is_judged_again_when_the_corner_list_changes():
    text = (ROOT / "Makefile").read_text()
    rule = re.search(r"^build/release/verdict/%\.json: (.+)$", text, re.M)
    assert rule and "config/corners.toml" in rule[1]
