import math
from pathlib import Path

import numpy as np
import pytest

from jig_orbit.engine import config
from jig_orbit.model import fit

FIT = ["tt_0p56v_m40c", "tt_0p56v_25c", "tt_0p56v_125c", "tt_0p70v_m40c", "tt_0p70v_25c", "tt_0p70v_125c",
       "tt_0p77v_m40c", "tt_0p77v_25c", "tt_0p77v_125c"]


def corners(names):
    return [config.corner(name) for name in names]


def synthetic(corner, b0=0.0012, scale=1.0):
    """A 2x2 delay table that follows the model exactly, with corners that all differ."""
    u = math.log(corner.vdd / 0.7)
    base = np.array([[50.0, 80.0], [65.0, 120.0]]) * scale
    return base * np.exp(-1.5 * u + 0.8 * u * u + (b0 + 0.002 * u) * (corner.temp - 25))


def test_known_temperature_coefficient_is_recovered():
    chosen = corners(FIT)
    coefficients = fit.fit(chosen, [synthetic(corner) for corner in chosen])
    assert coefficients[3] == pytest.approx(np.full((2, 2), 0.0012), abs=1e-9)
    predicted = fit.predict(coefficients, 0.63, 125)
    assert predicted == pytest.approx(synthetic(config.corner("tt_0p63v_125c")), rel=1e-9)


def test_sign_flip_of_the_temperature_coefficient_moves_the_predicted_corner():
    chosen = corners(FIT)
    coefficients = fit.fit(chosen, [synthetic(corner) for corner in chosen])
    flipped = coefficients.copy()
    flipped[3] = -flipped[3]
    right = fit.predict(coefficients, 0.63, 125)
    wrong = fit.predict(flipped, 0.63, 125)
    # 100 K at 1.2e-3 per K each way is about 27 %, far past the 5 % that signoff allows
    assert np.all(np.abs(wrong / right - 1) > 0.2)


def test_six_corners_of_the_sample_fit():
    chosen = corners(["tt_0p56v_25c", "tt_0p56v_125c", "tt_0p70v_25c", "tt_0p70v_125c", "tt_0p77v_25c", "tt_0p77v_125c"])
    coefficients = fit.fit(chosen, [synthetic(corner) for corner in chosen])
    assert fit.predict(coefficients, 0.63, 125) == pytest.approx(synthetic(config.corner("tt_0p63v_125c")), rel=1e-9)


def test_constraints_are_fitted_on_the_value_itself():
    chosen = corners(FIT)
    tables = [np.array([[-5.0, 3.0], [10.0, -1.0]]) + 0.05 * (corner.temp - 25) + 20 * math.log(corner.vdd / 0.7) for corner in chosen]
    coefficients = fit.fit(chosen, tables, logarithmic=False)
    found = fit.residuals(coefficients, chosen, tables, logarithmic=False)
    assert max(absolute for _, absolute in found.values()) < 1e-9
    with pytest.raises(fit.FitError):
        fit.fit(chosen, tables, logarithmic=True)


def test_residuals_pick_the_worst_entry_in_either_order():
    chosen = corners(FIT)
    tables = [synthetic(corner) for corner in chosen]
    tables[4] = tables[4] * np.array([[1.0, 1.03], [0.99, 1.0]])
    coefficients = fit.fit(chosen, tables)
    first = fit.residuals(coefficients, chosen, tables)["tt_0p70v_25c"]
    tables[4] = synthetic(chosen[4]) * np.array([[1.0, 0.99], [1.03, 1.0]])
    coefficients = fit.fit(chosen, tables)
    second = fit.residuals(coefficients, chosen, tables)["tt_0p70v_25c"]
    assert first[0] == pytest.approx(second[0], rel=0.05) and first[0] > 0.01


def test_too_few_duplicate_or_degenerate_corners_fail():
    with pytest.raises(fit.FitError):
        fit.fit(corners(FIT[:4]), [synthetic(corner) for corner in corners(FIT[:4])])
    doubled = corners(FIT[:5]) + corners(FIT[:1])
    with pytest.raises(fit.FitError):
        fit.fit(doubled, [synthetic(corner) for corner in doubled])
    one_temperature = corners(["tt_0p56v_25c", "tt_0p63v_25c", "tt_0p70v_25c", "tt_0p77v_25c", "tt_0p63v_125c"])
    with pytest.raises(fit.FitError):
        fit.fit(one_temperature[:4] + corners(["tt_0p70v_m40c"]), [synthetic(corner) for corner in one_temperature[:4] + corners(["tt_0p70v_m40c"])])


# reference from the library header

CASES = Path(__file__).resolve().parent / "cases"


def test_reference_is_the_header_nominal():
    assert fit.reference() == (0.7, 25.0)
    assert fit.regressors(0.7, 25) == [1.0, 0.0, 0.0, 0.0, 0.0]


def test_another_nominal_supply_moves_u():
    nominal = fit.reference(CASES / "header_0p75v.lib")
    assert nominal == (0.75, 25.0)
    assert fit.regressors(0.75, 25, nominal)[1] == 0.0
    assert fit.regressors(0.7, 25, nominal)[1] == pytest.approx(math.log(0.7 / 0.75))


def test_another_nominal_temperature_moves_the_temperature_term():
    nominal = fit.reference(CASES / "header_30c.lib")
    assert nominal == (0.7, 30.0)
    assert fit.regressors(0.77, 25, nominal)[3:] == pytest.approx([-5.0, -5.0 * math.log(1.1)])


def test_temperature_coefficient_is_taken_at_the_header_nominal():
    # b0 is the slope at V0, so a shift of T0 leaves it and a shift of V0 moves it by b1 ln(0.75 / 0.7)
    chosen = corners(FIT)
    tables = [synthetic(corner) for corner in chosen]
    at_25 = fit.fit(chosen, tables)
    at_30 = fit.fit(chosen, tables, nominal=fit.reference(CASES / "header_30c.lib"))
    assert at_25[3] == pytest.approx(np.full((2, 2), 0.0012), abs=1e-9)
    assert at_30[3] == pytest.approx(np.full((2, 2), 0.0012), abs=1e-9)
    shifted = fit.fit(chosen, tables, nominal=fit.reference(CASES / "header_0p75v.lib"))
    assert shifted[3] == pytest.approx(np.full((2, 2), 0.0012 + 0.002 * math.log(0.75 / 0.7)), abs=1e-9)
    for nominal in (None, fit.reference(CASES / "header_0p75v.lib")):
        coefficients = fit.fit(chosen, tables, nominal=nominal)
        assert fit.predict(coefficients, 0.63, 125, nominal=nominal) == pytest.approx(synthetic(config.corner("tt_0p63v_125c")), rel=1e-9)


def test_unreadable_header_fails(tmp_path):
    with pytest.raises(fit.FitError, match="none.lib"):
        fit.reference(tmp_path / "none.lib")
