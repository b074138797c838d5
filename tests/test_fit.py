import math
from pathlib import Path

import numpy as np
import pytest

from jig_orbit.engine import config
from jig_orbit.model import fit

FIT = ["tt_0p56v_m40c", "tt_0p56v_25c", "tt_0p56v_125c", "tt_0p70v_m40c", "tt_0p70v_25c", "tt_0p70v_125c",
       "tt_0p77v_m40c", "tt_0p77v_25c", "tt_0p77v_125c"]
SAMPLE_FIT = ["tt_0p56v_25c", "tt_0p56v_125c", "tt_0p70v_25c", "tt_0p70v_125c", "tt_0p77v_25c", "tt_0p77v_125c"]
T = fit.NINE.index("t")


def corners(names):
    return [config.corner(name) for name in names]


def place(corner):
    return math.log(corner.vdd / 0.7), (corner.temp - 25) / 100


def synthetic(corner, c01=0.12, scale=1.0):
    """A 2x2 delay table that follows the model exactly, with corners that all differ."""
    u, t = place(corner)
    base = np.array([[50.0, 80.0], [65.0, 120.0]]) * scale
    return base * np.exp(-1.5 * u + 0.8 * u * u + (c01 + 0.2 * u) * t)


def quadratic(corner, cubic=0.0):
    """ln y of every nine-term shape at once, with unequal entries, and `cubic` times t^3 added."""
    u, t = place(corner)
    known = np.array([3.9, -1.5, 0.8, 0.12, 0.2, -0.3, 0.04, 0.1, -0.5])
    row = np.array([u ** i * t ** j for i, j in (fit.powers(term) for term in fit.NINE)])
    return np.exp(np.array([[1.0, 1.1], [1.2, 1.3]]) * (row @ known) + cubic * t ** 3)


def test_coefficients_are_named_by_their_powers():
    assert fit.coefficient("t") == "c_01" and fit.coefficient("u^2 t") == "c_21" and fit.coefficient("1") == "c_00"
    assert [fit.coefficient(term) for term in fit.NINE] == ["c_00", "c_10", "c_20", "c_01", "c_11", "c_21", "c_02", "c_12", "c_22"]
    with pytest.raises(fit.FitError, match="no model term 't\\^3'"):
        fit.regressors(0.7, 25, terms=["1", "t^3"])


def test_known_temperature_coefficient_is_recovered():
    chosen = corners(FIT)
    coefficients = fit.fit(chosen, [synthetic(corner) for corner in chosen])
    assert coefficients[T] == pytest.approx(np.full((2, 2), 0.12), abs=1e-9)
    predicted = fit.predict(coefficients, 0.63, 125)
    assert predicted == pytest.approx(synthetic(config.corner("tt_0p63v_125c")), rel=1e-9)


@pytest.mark.parametrize("name", ["tt_0p63v_m55c", "tt_0p63v_125c", "tt_0p56v_m55c", "tt_0p77v_m55c"])
def test_a_quadratic_table_is_reproduced_at_a_predicted_corner(name):
    chosen = corners(FIT)
    coefficients = fit.fit(chosen, [quadratic(corner) for corner in chosen])
    assert fit.predict(coefficients, config.corner(name).vdd, config.corner(name).temp) == pytest.approx(quadratic(config.corner(name)), rel=1e-9)
    # nine terms pass through every fit corner
    assert max(relative for relative, _ in fit.residuals(coefficients, chosen, [quadratic(corner) for corner in chosen]).values()) < 1e-12


def test_a_cubic_term_misses_by_its_interpolation_error():
    # the quadratic through t = -0.65, 0 and 1 misses t^3 at t = -0.8 by (-0.8 + 0.65)(-0.8)(-0.8 - 1) = -0.216, so 0.1 t^3
    # in ln y leaves the prediction at -55 C 0.0216 high in ln y (2.18 %) and at the fit corners nothing
    chosen = corners(FIT)
    coefficients = fit.fit(chosen, [quadratic(corner, cubic=0.1) for corner in chosen])
    cold = config.corner("tt_0p63v_m55c")
    found = fit.predict(coefficients, cold.vdd, cold.temp) / quadratic(cold, cubic=0.1) - 1
    assert found == pytest.approx(np.full((2, 2), math.exp(0.0216) - 1), rel=1e-6)
    assert np.all(found > 0.02)
    warm = config.corner("tt_0p63v_125c")
    assert fit.predict(coefficients, warm.vdd, warm.temp) == pytest.approx(quadratic(warm, cubic=0.1), rel=1e-9)


def test_the_temperature_coefficient_of_a_delay_that_rises_with_temperature_is_positive():
    chosen = corners(FIT)
    tables = [synthetic(corner) for corner in chosen]
    assert np.all(tables[5] > tables[4])
    coefficients = fit.fit(chosen, tables)
    assert fit.coefficient(fit.NINE[T]) == "c_01" and np.all(coefficients[T] > 0)
    falling = [synthetic(corner, c01=-0.12) for corner in chosen]
    assert np.all(fit.fit(chosen, falling)[T] < 0)


def test_sign_flip_of_the_temperature_coefficient_moves_the_predicted_corner():
    chosen = corners(FIT)
    coefficients = fit.fit(chosen, [synthetic(corner) for corner in chosen])
    flipped = coefficients.copy()
    flipped[T] = -flipped[T]
    right = fit.predict(coefficients, 0.63, 125)
    wrong = fit.predict(flipped, 0.63, 125)
    # ln y moves by twice 0.12 at t = 1, 21 %, far past the 5 % that signoff allows
    assert np.abs(wrong / right - 1) == pytest.approx(np.full((2, 2), 1 - math.exp(-0.24)), rel=1e-9)


def test_six_corners_of_the_sample_fit():
    chosen = corners(SAMPLE_FIT)
    terms = config.fit_terms(SAMPLE_FIT)
    coefficients = fit.fit(chosen, [synthetic(corner) for corner in chosen], terms=terms)
    assert fit.predict(coefficients, 0.63, 125, terms=terms) == pytest.approx(synthetic(config.corner("tt_0p63v_125c")), rel=1e-9)
    assert coefficients[terms.index("t")] == pytest.approx(np.full((2, 2), 0.12), abs=1e-9)


def test_two_temperatures_cannot_fix_nine_terms():
    # t^2 equals t at t = 0 and 1, so the nine-term matrix of the sample's corners has rank 6
    chosen = corners(SAMPLE_FIT)
    with pytest.raises(fit.FitError, match="design matrix of rank 6"):
        fit.fit(chosen, [synthetic(corner) for corner in chosen])
    # a fourth supply at one of the two temperatures adds no rank, because the columns with t^2 still copy those with t
    seven = chosen + corners(["tt_0p63v_25c"])
    with pytest.raises(fit.FitError, match="7 fit corners give the 9 terms .* rank 6"):
        fit.fit(seven, [synthetic(corner) for corner in seven])
    assert np.linalg.matrix_rank(fit.design(seven, terms=config.fit_terms(SAMPLE_FIT))) == 6


def test_constraints_are_fitted_on_the_value_itself():
    chosen = corners(FIT)
    tables = [np.array([[-5.0, 3.0], [10.0, -1.0]]) + 0.05 * (corner.temp - 25) + 20 * math.log(corner.vdd / 0.7) for corner in chosen]
    coefficients = fit.fit(chosen, tables, logarithmic=False)
    found = fit.residuals(coefficients, chosen, tables, logarithmic=False)
    assert max(absolute for _, absolute in found.values()) < 1e-9
    with pytest.raises(fit.FitError):
        fit.fit(chosen, tables, logarithmic=True)


def test_residuals_pick_the_worst_entry_in_either_order():
    # nine terms pass through the nine corners, so five terms leave the residuals to compare
    chosen = corners(FIT)
    tables = [synthetic(corner) for corner in chosen]
    tables[4] = tables[4] * np.array([[1.0, 1.03], [0.99, 1.0]])
    coefficients = fit.fit(chosen, tables, terms=fit.FIVE)
    first = fit.residuals(coefficients, chosen, tables, terms=fit.FIVE)["tt_0p70v_25c"]
    tables[4] = synthetic(chosen[4]) * np.array([[1.0, 0.99], [1.03, 1.0]])
    coefficients = fit.fit(chosen, tables, terms=fit.FIVE)
    second = fit.residuals(coefficients, chosen, tables, terms=fit.FIVE)["tt_0p70v_25c"]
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
    assert fit.regressors(0.7, 25) == [1.0] + [0.0] * 8
    assert fit.regressors(0.7, 125)[T] == 1.0


def test_another_nominal_supply_moves_u():
    nominal = fit.reference(CASES / "header_0p75v.lib")
    assert nominal == (0.75, 25.0)
    assert fit.regressors(0.75, 25, nominal)[1] == 0.0
    assert fit.regressors(0.7, 25, nominal)[1] == pytest.approx(math.log(0.7 / 0.75))


def test_another_nominal_temperature_moves_the_temperature_term():
    nominal = fit.reference(CASES / "header_30c.lib")
    assert nominal == (0.7, 30.0)
    assert fit.regressors(0.77, 25, nominal)[3:5] == pytest.approx([-0.05, -0.05 * math.log(1.1)])


def test_temperature_coefficient_is_taken_at_the_header_nominal():
    # c_01 is the slope at V0, so a shift of T0 leaves it where ln y is straight in t, and a shift of V0 moves it by
    # c_11 ln(0.75 / 0.7)
    chosen = corners(FIT)
    tables = [synthetic(corner) for corner in chosen]
    at_25 = fit.fit(chosen, tables)
    at_30 = fit.fit(chosen, tables, nominal=fit.reference(CASES / "header_30c.lib"))
    assert at_25[T] == pytest.approx(np.full((2, 2), 0.12), abs=1e-9)
    assert at_30[T] == pytest.approx(np.full((2, 2), 0.12), abs=1e-9)
    shifted = fit.fit(chosen, tables, nominal=fit.reference(CASES / "header_0p75v.lib"))
    assert shifted[T] == pytest.approx(np.full((2, 2), 0.12 + 0.2 * math.log(0.75 / 0.7)), abs=1e-9)
    for nominal in (None, fit.reference(CASES / "header_0p75v.lib")):
        coefficients = fit.fit(chosen, tables, nominal=nominal)
        assert fit.predict(coefficients, 0.63, 125, nominal=nominal) == pytest.approx(synthetic(config.corner("tt_0p63v_125c")), rel=1e-9)


def test_unreadable_header_fails(tmp_path):
    with pytest.raises(fit.FitError, match="none.lib"):
        fit.reference(tmp_path / "none.lib")
