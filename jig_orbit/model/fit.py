import functools
import math

import numpy as np

from ..engine import kit
from ..engine.config import WIDER

TERMS = ("a0", "a1", "a2", "b0", "b1")

# separability is judged on u and dT scaled to about one over the corner grid, so that the rank is not set by units
U_SCALE, DT_SCALE = 0.223, 100.0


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


def regressors(vdd, temp, nominal=None, wider=(), scaled=False):
    """One row of the scaling model: 1, u, u^2, (T - T0), u (T - T0), then the `wider` terms, with u = ln(V / V0) and
    (V0, T0) the header's nominal."""
    supply, temperature = nominal or reference()
    u = math.log(vdd / supply)
    dt = temp - temperature
    if scaled:
        u, dt = u / U_SCALE, dt / DT_SCALE
    try:
        return [1.0, u, u * u, dt, u * dt] + [WIDER[term](u, dt) for term in wider]
    except KeyError as error:
        raise FitError(f"no model term {error.args[0]!r}; the terms are {', '.join(WIDER)}") from None


def design(corners, nominal=None, wider=(), scaled=False):
    nominal = nominal or reference()
    return np.array([regressors(corner.vdd, corner.temp, nominal, wider, scaled) for corner in corners])


def fit(corners, tables, logarithmic=True, nominal=None, wider=()):
    """Coefficients per table entry, shape (5 + len(wider), rows, columns), from tables measured at the fit corners.

    Delays and slews (logarithmic) are fitted as ln y; constraints, which may be negative, as y. Every term must be
    separable on the fit corners and leave at least one degree of freedom for the residual."""
    count = len(TERMS) + len(wider)
    if len(corners) != len(tables):
        raise FitError(f"{len(corners)} corners but {len(tables)} tables")
    if len(corners) <= count:
        raise FitError(f"{len(corners)} fit corners cannot fix {count} coefficients and leave a residual")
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
    if np.linalg.matrix_rank(design(corners, nominal, wider, scaled=True)) < count:
        raise FitError("the fit corners do not separate the supply and temperature terms" + (f" with {', '.join(wider)}" if wider else ""))
    shape = values.shape[1:]
    coefficients, *_ = np.linalg.lstsq(design(corners, nominal, wider), values.reshape(len(corners), -1), rcond=None)
    return coefficients.reshape(count, *shape)


def predict(coefficients, vdd, temp, logarithmic=True, nominal=None, wider=()):
    row = np.array(regressors(vdd, temp, nominal, wider))
    if len(row) != len(coefficients):
        raise FitError(f"{len(coefficients)} coefficients for {len(row)} terms")
    found = np.tensordot(row, coefficients, axes=1)
    return np.exp(found) if logarithmic else found


def residuals(coefficients, corners, tables, logarithmic=True, nominal=None, wider=()):
    """Per fit corner, the worst difference between model and measurement: (relative, absolute in the table's unit)."""
    found = {}
    for corner, table in zip(corners, tables):
        measured = np.array(table, dtype=float)
        model = predict(coefficients, corner.vdd, corner.temp, logarithmic, nominal, wider)
        difference = model - measured
        found[corner.name] = (float(np.max(np.abs(difference / measured))) if logarithmic else None,
                              float(np.max(np.abs(difference))))
    return found
