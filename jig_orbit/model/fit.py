import functools
import math

import numpy as np

from ..engine import kit
from ..engine.config import TERMS

NINE = tuple(TERMS)
# the first release's model, kept to find the entry of each table where the two predictions differ most
FIVE = ("1", "u", "u^2", "t", "u t")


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


def powers(term):
    """(i, j) of the term u^i t^j."""
    if term not in TERMS:
        raise FitError(f"no model term {term!r}; the terms are {', '.join(repr(name) for name in TERMS)}")
    return TERMS[term]


def coefficient(term):
    """The name of a term's coefficient: c_ij for u^i t^j, so c_01 is the coefficient of t."""
    return "c_{}{}".format(*powers(term))


def regressors(vdd, temp, nominal=None, terms=NINE):
    """One row of the scaling model: u^i t^j for each of `terms`, with u = ln(V / V0), t = (T - T0) / 100 and (V0, T0)
    the header's nominal."""
    supply, temperature = nominal or reference()
    u, t = math.log(vdd / supply), (temp - temperature) / 100.0
    return [u ** powers(term)[0] * t ** powers(term)[1] for term in terms]


def design(corners, nominal=None, terms=NINE):
    nominal = nominal or reference()
    return np.array([regressors(corner.vdd, corner.temp, nominal, terms) for corner in corners]).reshape(len(corners), len(terms))


def fit(corners, tables, logarithmic=True, nominal=None, terms=NINE):
    """Coefficients per table entry, shape (len(terms), rows, columns) in the order of `terms`, from tables measured at
    the fit corners. Delays and slews (logarithmic) are fitted as ln y; constraints, which may be negative, as y.

    The design matrix must have full rank: a rank-deficient system has no unique solution, and a least-norm one moves
    coefficients between terms that the corners cannot tell apart."""
    if len(corners) != len(tables):
        raise FitError(f"{len(corners)} corners but {len(tables)} tables")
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
    matrix = design(corners, nominal, terms)
    rank = int(np.linalg.matrix_rank(matrix)) if len(corners) else 0
    if rank < len(terms):
        raise FitError(f"the {len(corners)} fit corners give the {len(terms)} terms ({', '.join(terms)}) a design matrix of "
                       f"rank {rank}, so the coefficients are not fixed")
    shape = values.shape[1:]
    coefficients, *_ = np.linalg.lstsq(matrix, values.reshape(len(corners), -1), rcond=None)
    return coefficients.reshape(len(terms), *shape)


def predict(coefficients, vdd, temp, logarithmic=True, nominal=None, terms=NINE):
    row = np.array(regressors(vdd, temp, nominal, terms))
    if len(row) != len(coefficients):
        raise FitError(f"{len(coefficients)} coefficients for {len(row)} terms")
    found = np.tensordot(row, coefficients, axes=1)
    return np.exp(found) if logarithmic else found


def residuals(coefficients, corners, tables, logarithmic=True, nominal=None, terms=NINE):
    """Per fit corner, the worst difference between model and measurement: (relative, absolute in the table's unit)."""
    found = {}
    for corner, table in zip(corners, tables):
        measured = np.array(table, dtype=float)
        model = predict(coefficients, corner.vdd, corner.temp, logarithmic, nominal, terms)
        difference = model - measured
        found[corner.name] = (float(np.max(np.abs(difference / measured))) if logarithmic else None,
                              float(np.max(np.abs(difference))))
    return found
