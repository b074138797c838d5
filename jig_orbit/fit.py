import math

import numpy as np

NOMINAL_VDD = 0.7
NOMINAL_TEMP = 25.0
TERMS = ("a0", "a1", "a2", "b0", "b1")


class FitError(Exception):
    pass


def regressors(vdd, temp):
    """One row of the scaling model: 1, u, u^2, (T - 25), u (T - 25), with u = ln(V / 0.7)."""
    u = math.log(vdd / NOMINAL_VDD)
    dt = temp - NOMINAL_TEMP
    return [1.0, u, u * u, dt, u * dt]


def design(corners):
    return np.array([regressors(corner.vdd, corner.temp) for corner in corners])


def fit(corners, tables, logarithmic=True):
    """Coefficients per table entry, shape (5, rows, columns), from tables measured at the fit corners.

    Delays and slews (logarithmic) are fitted as ln y; constraints, which may be negative, as y."""
    if len(corners) != len(tables):
        raise FitError(f"{len(corners)} corners but {len(tables)} tables")
    if len(corners) < len(TERMS):
        raise FitError(f"{len(corners)} fit corners cannot fix {len(TERMS)} coefficients")
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise FitError("a fit corner is listed twice")
    values = np.array(tables, dtype=float)
    if values.ndim != 3:
        raise FitError("the tables differ in shape")
    if logarithmic:
        if (values <= 0).any():
            raise FitError("a delay or slew of zero or less cannot be fitted on a log scale")
        values = np.log(values)
    matrix = design(corners)
    if np.linalg.matrix_rank(matrix) < len(TERMS):
        raise FitError("the fit corners do not separate supply and temperature terms")
    shape = values.shape[1:]
    coefficients, *_ = np.linalg.lstsq(matrix, values.reshape(len(corners), -1), rcond=None)
    return coefficients.reshape(len(TERMS), *shape)


def predict(coefficients, vdd, temp, logarithmic=True):
    row = np.array(regressors(vdd, temp))
    found = np.tensordot(row, coefficients, axes=1)
    return np.exp(found) if logarithmic else found


def residuals(coefficients, corners, tables, logarithmic=True):
    """Per fit corner, the worst difference between model and measurement: (relative, absolute in the table's unit)."""
    found = {}
    for corner, table in zip(corners, tables):
        measured = np.array(table, dtype=float)
        model = predict(coefficients, corner.vdd, corner.temp, logarithmic)
        difference = model - measured
        found[corner.name] = (float(np.max(np.abs(difference / measured))) if logarithmic else None,
                              float(np.max(np.abs(difference))))
    return found
