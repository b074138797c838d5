import functools
import math

import numpy as np

from . import kit

TERMS = ("a0", "a1", "a2", "b0", "b1")


class FitError(Exception):
    pass


@functools.cache
def reference(header=None):
    """The model's reference supply and temperature: nom_voltage and nom_temperature of the library header."""
    try:
        found = kit.read_header(header)
    except kit.KitError as error:
        raise FitError(f"the scaling model takes its reference from the library header: {error}") from None
    if found["nom_voltage"] <= 0:
        raise FitError(f"{header or kit.header_file()}: nom_voltage is {found['nom_voltage']:g}, which cannot be a reference supply")
    return found["nom_voltage"], found["nom_temperature"]


def regressors(vdd, temp, nominal=None):
    """One row of the scaling model: 1, u, u^2, (T - T0), u (T - T0), with u = ln(V / V0) and (V0, T0) the header's nominal."""
    supply, temperature = nominal or reference()
    u = math.log(vdd / supply)
    dt = temp - temperature
    return [1.0, u, u * u, dt, u * dt]


def design(corners, nominal=None):
    nominal = nominal or reference()
    return np.array([regressors(corner.vdd, corner.temp, nominal) for corner in corners])


def fit(corners, tables, logarithmic=True, nominal=None):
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
    matrix = design(corners, nominal)
    if np.linalg.matrix_rank(matrix) < len(TERMS):
        raise FitError("the fit corners do not separate supply and temperature terms")
    shape = values.shape[1:]
    coefficients, *_ = np.linalg.lstsq(matrix, values.reshape(len(corners), -1), rcond=None)
    return coefficients.reshape(len(TERMS), *shape)


def predict(coefficients, vdd, temp, logarithmic=True, nominal=None):
    row = np.array(regressors(vdd, temp, nominal))
    found = np.tensordot(row, coefficients, axes=1)
    return np.exp(found) if logarithmic else found


def residuals(coefficients, corners, tables, logarithmic=True, nominal=None):
    """Per fit corner, the worst difference between model and measurement: (relative, absolute in the table's unit)."""
    found = {}
    for corner, table in zip(corners, tables):
        measured = np.array(table, dtype=float)
        model = predict(coefficients, corner.vdd, corner.temp, logarithmic, nominal)
        difference = model - measured
        found[corner.name] = (float(np.max(np.abs(difference / measured))) if logarithmic else None,
                              float(np.max(np.abs(difference))))
    return found
