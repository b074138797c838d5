import copy
import math
import re
from pathlib import Path

import numpy as np
import pytest

from jig_orbit.engine import config
from jig_orbit.model import fit, heldout, predict
from test_predict import middle, scaled

ROOT = Path(__file__).resolve().parent.parent
RELEASE_FIT = ["tt_0p56v_m40c", "tt_0p56v_25c", "tt_0p56v_125c", "tt_0p70v_m40c", "tt_0p70v_25c", "tt_0p70v_125c",
               "tt_0p77v_m40c", "tt_0p77v_25c", "tt_0p77v_125c"]
SAMPLE_FIT = ["tt_0p56v_25c", "tt_0p56v_125c", "tt_0p70v_25c", "tt_0p70v_125c", "tt_0p77v_25c", "tt_0p77v_125c"]

# DHLx1 D setup_falling fall_constraint at data 40 ps and clock 320 ps, release run: setup falls with temperature at
# 0.56 V and rises at 0.70 and 0.77 V
CURVED = {"tt_0p56v_m40c": 71.58, "tt_0p56v_25c": 51.96, "tt_0p56v_125c": 43.21, "tt_0p70v_m40c": 19.24, "tt_0p70v_25c": 22.17,
          "tt_0p70v_125c": 25.43, "tt_0p77v_m40c": 12.84, "tt_0p77v_25c": 16.24, "tt_0p77v_125c": 20.69}


def test_fit_sets_take_their_declared_terms():
    assert config.fit_terms(RELEASE_FIT) == list(fit.NINE)
    assert config.fit_terms(list(reversed(RELEASE_FIT))) == list(fit.NINE)
    assert config.fit_terms(SAMPLE_FIT) == ["1", "u", "u^2", "t", "u t", "u^2 t"]
    for other in (RELEASE_FIT[:8], RELEASE_FIT + ["tt_0p63v_25c"]):
        with pytest.raises(config.ConfigError, match="is not a fit set of .*corners.toml"):
            config.fit_terms(other)
    with pytest.raises(config.ConfigError, match="not a fit set"):
        predict.model_cell(release_results()[:8], config.corner("tt_0p63v_25c"))


def test_nine_known_coefficients_are_recovered_from_nine_corners():
    chosen = [config.corner(name) for name in RELEASE_FIT]
    known = np.array([3.9, -1.5, 0.8, 0.12, 0.2, 0.04, 0.1, -0.2, 0.5])
    weights = np.array([[1, 1.1, 1.2], [1.3, 1.4, 1.5]])
    tables = [weights * (np.array(fit.regressors(corner.vdd, corner.temp)) @ known) for corner in chosen]
    coefficients = fit.fit(chosen, tables, logarithmic=False)
    for number, value in enumerate(known):
        assert coefficients[number] / weights == pytest.approx(np.full((2, 3), value), abs=1e-9)
    with pytest.raises(fit.FitError, match="8 fit corners give the 9 terms .* rank 8"):
        fit.fit(chosen[:8], tables[:8], logarithmic=False)


def test_the_sample_fit_with_nine_terms_is_refused_when_read(tmp_path):
    text = (ROOT / "config" / "corners.toml").read_text()
    path = tmp_path / "corners.toml"
    path.write_text(text.replace('sample_fit_terms = ["1", "u", "u^2", "t", "u t", "u^2 t"]',
                                 'sample_fit_terms = ["1", "u", "u^2", "t", "u t", "u^2 t", "t^2", "u t^2", "u^2 t^2"]'))
    with pytest.raises(config.ConfigError, match="the 9 terms of sample_fit_terms give the 6 corners of sample_fit a design matrix of rank 6"):
        config.corners(path)


@pytest.mark.parametrize("terms, message", [
    ('["1", "u", "u^2", "t", "u t", "u^2 t^3"]', "names 'u\\^2 t\\^3', which is not a term"),
    ('["1", "u", "u^2", "t", "u t", "u t"]', "names a term twice"),
    ('["u", "u^2", "t", "u t", "u^2 t"]', "has no constant term '1'"),
    ('["1", "u", "u^2", "t", "u t", "t^2"]', "rank 5"),
    ('"1, u, t"', "not a list of terms"),
])
def test_a_garbled_term_declaration_fails(tmp_path, terms, message):
    text = (ROOT / "config" / "corners.toml").read_text()
    path = tmp_path / "corners.toml"
    path.write_text(text.replace('sample_fit_terms = ["1", "u", "u^2", "t", "u t", "u^2 t"]', f"sample_fit_terms = {terms}"))
    with pytest.raises(config.ConfigError, match="sample_fit_terms"):
        config.corners(path)
    with pytest.raises(config.ConfigError, match=message):
        config.corners(path)
    path.write_text(text.replace('sample_fit_terms = ["1", "u", "u^2", "t", "u t", "u^2 t"]\n', ""))
    with pytest.raises(config.ConfigError, match="sample_fit has no sample_fit_terms"):
        config.corners(path)


def release_results(curved=True):
    results = [scaled(name) for name in RELEASE_FIT]
    if curved:
        for result in results:
            curve(result["constraints"][0]["rise_constraint"], result["constraints"][0]["rise_constraint_failing"], 0, 1,
                  CURVED[result["corner"]["name"]])
    return results


def curve(passing, failing, i, j, value):
    """One entry of a constraint table set to `value`, its last bracket 0.4 ps wide."""
    passing[i][j], failing[i][j] = value, value - 0.4


def test_nine_terms_pass_through_the_curved_entry_that_five_terms_miss():
    chosen = [config.corner(name) for name in RELEASE_FIT]
    tables = [[[CURVED[corner.name]]] for corner in chosen]
    found = fit.residuals(fit.fit(chosen, tables, logarithmic=False, terms=fit.FIVE), chosen, tables, logarithmic=False, terms=fit.FIVE)
    assert max(absolute for _, absolute in found.values()) == pytest.approx(5.43, abs=0.01)
    found = fit.residuals(fit.fit(chosen, tables, logarithmic=False), chosen, tables, logarithmic=False)
    assert max(absolute for _, absolute in found.values()) < 1e-9

    # every other entry follows the five-term shape, which nine terms hold exactly, and the fit takes the middle of the bracket
    predicted = predict.model_cell(release_results(), config.corner("tt_0p63v_25c"))
    assert predicted["fit_misses"] == [] and predicted["terms"] == list(fit.NINE)
    truth = scaled("tt_0p63v_25c")
    expected = middle(truth["constraints"][0], "rise_constraint")
    assert np.array(predicted["constraints"][0]["rise_constraint"][1]) == pytest.approx(expected[1], abs=1e-9)
    for arc, wanted in zip(predicted["arcs"], truth["arcs"]):
        assert np.array(arc["cell_rise"]) == pytest.approx(np.array(wanted["cell_rise"]), rel=1e-9)
    assert predicted["constraints"][0]["model"]["rise_constraint"]["differ_most"] == [0, 1]


@pytest.mark.parametrize("order", [1, -1])
def test_held_out_sample_adds_the_entry_where_the_models_differ_most(order):
    results = release_results(curved=False)
    for result in results:
        value = CURVED[result["corner"]["name"]]
        check = result["constraints"][0]
        # two curved entries, the larger curvature at either place
        curve(check["rise_constraint"], check["rise_constraint_failing"], 0, 0, value if order == 1 else 20 + (value - 20) / 4)
        curve(check["rise_constraint"], check["rise_constraint_failing"], -1, -1, 20 + (value - 20) / 4 if order == 1 else value)
    found = predict.model_cell(results, config.corner("tt_0p63v_m40c"))
    check = found["constraints"][0]
    last = [len(check["index_1"]) - 1, len(check["index_2"]) - 1]
    record = check["model"]["rise_constraint"]
    assert record["differ_most"] == ([0, 0] if order == 1 else last) and record["differ"] > 0.1
    points = heldout.sample_points(check["index_1"], check["index_2"], check)
    fixed = heldout.sample_points(check["index_1"], check["index_2"])
    assert points[:len(fixed)] == fixed and tuple(record["differ_most"]) in points


@pytest.mark.parametrize("order", [1, -1])
def test_the_entry_where_the_models_differ_most_in_a_delay_table(order):
    # ln y bends in t at two entries by unequal amounts, which five terms cannot follow and nine can
    results = release_results(curved=False)
    for result in results:
        t = (result["corner"]["temp"] - 25) / 100
        table = np.array(result["arcs"][0]["cell_rise"])
        table[0][1] *= math.exp((0.08 if order == 1 else 0.03) * t * t)
        table[1][0] *= math.exp((0.03 if order == 1 else 0.08) * t * t)
        result["arcs"][0]["cell_rise"] = table.tolist()
    record = predict.model_cell(results, config.corner("tt_0p63v_m55c"))["arcs"][0]["model"]["cell_rise"]
    assert record["differ_most"] == ([0, 1] if order == 1 else [1, 0])


def test_every_constraint_entry_is_held_out_at_minus_55(monkeypatch):
    from test_predict import stand_in_races, written
    runs = []

    def fan_out(function, tasks, jobs=None, label=""):
        runs.extend((function, task) for task in tasks)
        return [function(None, task) for task in tasks]

    monkeypatch.setattr(heldout.spice, "fan_out", fan_out)
    cell = config.cell("DFFHQNx2_ASAP7_75t_R")
    header = tuple(heldout.kit.read_header().items())
    for name, every in (("tt_0p56v_m55c", True), ("tt_0p63v_m55c", True), ("tt_0p56v_m40c", False), ("tt_0p63v_125c", False)):
        runs.clear()
        corner = config.corner(name)
        predicted = predict.model_cell(release_results(curved=False) if name != "tt_0p56v_m40c" else
                                       [scaled(fitted) for fitted in SAMPLE_FIT], corner)
        monkeypatch.setattr(heldout, "_races", stand_in_races(written(predicted)))
        heldout.constraint_check(predicted["cell"], cell, corner, header, predicted)
        for function, job in runs:
            group = next(check for check in predicted["constraints"] if check["pin"] == job.table.pin
                         and check["timing_type"].startswith(job.table.kind))
            entries = {(x, y) for x in group["index_1"] for y in group["index_2"]}
            assert ({(x, y) for x, y, _ in job.points} == entries) is every
        assert len(runs) == 2 * len(predicted["constraints"])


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
        # every bracket 0.4 ps wide, so the middle lies 0.2 ps under the passing end
        table = lambda value: [[value] * len(check["index_2"]) for _ in check["index_1"]]
        check["state_tables"] = [{name: table(level - width) for key in predict.CONSTRAINT_TABLES
                                  for name, width in ((key, 0.0), (f"{key}_failing", 0.4))} for level in levels]
        for key in predict.CONSTRAINT_TABLES:
            check[key], check[f"{key}_failing"] = table(max(levels)), table(max(levels) - 0.4)
        results.append(result)
    return results


@pytest.mark.parametrize("names", [RELEASE_FIT, SAMPLE_FIT])
def test_side_states_are_fitted_one_by_one_and_the_larger_kept(names):
    found = predict.model_cell(two_state_results(names), config.corner("tt_0p63v_25c"))
    assert np.array(found["constraints"][0]["rise_constraint"]) == pytest.approx(19.8, abs=1e-9)
    assert len(found["constraints"][0]["state_tables"]) == 2

    # the larger of the two fitted as one table is over 2 ps off at the crossing
    chosen = [config.corner(name) for name in names]
    tables = [result["constraints"][0]["rise_constraint"] for result in two_state_results(names)]
    terms = config.fit_terms(names)
    kinked = fit.predict(fit.fit(chosen, tables, logarithmic=False, terms=terms), 0.63, 25, logarithmic=False, terms=terms)
    assert np.all(kinked - 20 > 2)


def test_side_states_without_their_own_tables_fail():
    results = two_state_results(SAMPLE_FIT)
    del results[3]["constraints"][0]["state_tables"]
    with pytest.raises(predict.PredictError, match="tt_0p70v_125c: D setup_rising keeps the larger of 2 side states"):
        predict.model_cell(results, config.corner("tt_0p63v_25c"))


def test_a_verdict_is_judged_again_when_the_corner_list_changes():
    text = (ROOT / "Makefile").read_text()
    rule = re.search(r"^build/release/verdict/%\.json: (.+)$", text, re.M)
    assert rule and "config/corners.toml" in rule[1]
