import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import jsonfile, kit

CONFIG = Path(__file__).resolve().parents[2] / "config"
CORNER_KEYS = ("name", "supply", "temp")
CORNER_LIST_KEYS = ("fit", "sample_fit", "corner", "fit_terms", "sample_fit_terms", "direct", "sample_direct")
# fit set, its terms and its direct lists
FIT_SETS = (("fit", "fit_terms", "direct"), ("sample_fit", "sample_fit_terms", "sample_direct"))
# terms of the scaling model by their powers (i, j) of u = ln(V / V0) and t = (T - T0) / 100; c_ij is the coefficient
TERMS = {"1": (0, 0), "u": (1, 0), "u^2": (2, 0), "t": (0, 1), "u t": (1, 1), "u^2 t": (2, 1),
         "t^2": (0, 2), "u t^2": (1, 2), "u^2 t^2": (2, 2)}
DIRECT_KEYS = ("cell", "run", "error")
KIND_ROLES = {
    "flop": ("clock", "active", "data", "output", "inverted", "loads"),
    "scan_flop": ("clock", "active", "data", "scan_in", "scan_enable", "output", "inverted", "loads"),
    "latch": ("clock", "active", "data", "output", "inverted", "loads"),
    "clock_gate": ("clock", "active", "enable", "test", "output", "loads"),
    "inverter": ("input", "output", "loads"),
}
PIN_ROLES = ("clock", "data", "scan_in", "scan_enable", "enable", "test", "input", "output")
LOAD_SETS = ("x1", "x2", "x3", "x4")
RESULT_KEYS = ("cell", "corner", "pins", "arcs", "constraints")


class ConfigError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float

    @property
    def extrapolated(self):
        return self.temp < -40

    @property
    def extrapolation(self):
        """The mark of every file made for a corner below the device models' stated range, or None."""
        if not self.extrapolated:
            return None
        return f"the tables at {self.temp:g} C are an extrapolation of the device models, whose stated range ends at -40 C"


def marked(data, corner):
    """`data` with the extrapolation mark of a corner below -40 C."""
    if corner.extrapolated:
        data["extrapolation"] = corner.extrapolation
    return data


def corner_name(vdd, temp):
    volts = f"{vdd:.2f}".replace(".", "p")
    degrees = f"m{-temp:g}" if temp < 0 else f"{temp:g}"
    return f"tt_{volts}v_{degrees}c"


def _read(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise ConfigError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from None


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def nominal_supply(header=None):
    try:
        found = kit.read_header(header)["nom_voltage"]
    except kit.KitError as error:
        raise ConfigError(f"cannot scale the corner supplies: {error}") from None
    if found <= 0:
        raise ConfigError(f"{header or kit.header_file()}: nom_voltage is {found:g}, which cannot scale a corner supply")
    return found


def corners(path=None, header=None):
    """The corner list, with each supply given as a factor of the kit header's nom_voltage, and the fit sets."""
    path = path or CONFIG / "corners.toml"
    data = _read(path)
    if unknown := sorted(set(data) - set(CORNER_LIST_KEYS)):
        raise ConfigError(f"{path}: unknown key {unknown[0]}")
    nominal = nominal_supply(header)
    found = {}
    for entry in data.get("corner", []):
        if not isinstance(entry, dict) or set(entry) != set(CORNER_KEYS):
            raise ConfigError(f"{path}: corner entry {entry!r} needs exactly name, supply (a factor of nom_voltage) and temp")
        name, factor, temp = entry["name"], entry["supply"], entry["temp"]
        if not isinstance(name, str) or not _is_number(factor) or factor <= 0 or not _is_number(temp):
            raise ConfigError(f"{path}: corner entry {entry!r} needs a name, a positive supply factor and a temperature")
        corner = Corner(name, round(factor * nominal, 3), float(temp))
        if name in found:
            raise ConfigError(f"{path}: corner {name} is listed twice")
        if name != corner_name(corner.vdd, corner.temp):
            raise ConfigError(f"{path}: corner {name} has supply {factor:g} x {nominal:g} V (the header's nom_voltage) = "
                              f"{corner.vdd:g} V at {temp:g} C, so it would be named {corner_name(corner.vdd, corner.temp)}")
        found[name] = corner

    # every supply at every temperature
    supplies = sorted({corner.vdd for corner in found.values()})
    temperatures = sorted({corner.temp for corner in found.values()})
    if missing := [corner_name(vdd, temp) for vdd in supplies for temp in temperatures if corner_name(vdd, temp) not in found]:
        raise ConfigError(f"{path}: the corner grid lacks {', '.join(missing)}")

    for key in ("fit", "sample_fit"):
        listed = data.get(key, [])
        if not isinstance(listed, list) or not all(isinstance(name, str) for name in listed):
            raise ConfigError(f"{path}: {key} is not a list of corner names")
        if len(set(listed)) != len(listed):
            raise ConfigError(f"{path}: {key} names a corner twice")
        if missing := [name for name in listed if name not in found]:
            raise ConfigError(f"{path}: {key} names {', '.join(missing)}, which is not in the corner list")

    for key, terms_key, direct_key in FIT_SETS:
        chosen = [found[name] for name in data.get(key, [])]
        _check_terms(path, terms_key, data.get(terms_key), chosen, key, header)
        _check_direct(path, direct_key, data.get(direct_key, {}), found, data.get(key, []), key)
    return found, data.get("fit", []), data.get("sample_fit", [])


def _check_terms(path, key, terms, chosen, fit_key, header):
    """Known terms, each once, the constant among them, and a design matrix of full rank on the fit set's corners."""
    if terms is None:
        if chosen:
            raise ConfigError(f"{path}: {fit_key} has no {key}, the terms of the scaling model that it fits")
        return
    if not isinstance(terms, list) or not all(isinstance(term, str) for term in terms):
        raise ConfigError(f"{path}: {key} is not a list of terms")
    if unknown := [term for term in terms if term not in TERMS]:
        raise ConfigError(f"{path}: {key} names {unknown[0]!r}, which is not a term; the terms are {', '.join(repr(term) for term in TERMS)}")
    if len(set(terms)) != len(terms):
        raise ConfigError(f"{path}: {key} names a term twice")
    if "1" not in terms:
        raise ConfigError(f"{path}: {key} has no constant term '1'")
    try:
        nominal = kit.read_header(header)
    except kit.KitError as error:
        raise ConfigError(f"cannot place the fit corners for the scaling model: {error}") from None
    places = [(math.log(corner.vdd / nominal["nom_voltage"]), (corner.temp - nominal["nom_temperature"]) / 100.0) for corner in chosen]
    matrix = np.array([[u ** TERMS[term][0] * t ** TERMS[term][1] for term in terms] for u, t in places]).reshape(len(places), len(terms))
    rank = int(np.linalg.matrix_rank(matrix)) if places else 0
    if rank < len(terms):
        raise ConfigError(f"{path}: the {len(terms)} terms of {key} give the {len(chosen)} corners of {fit_key} a design matrix of rank "
                          f"{rank}, so their coefficients are not fixed")


def _check_direct(path, key, lists, found, fit, fit_key):
    """Per predicted corner of the fit set, the cells simulated there directly, each with the run and the error of its miss."""
    if not isinstance(lists, dict):
        raise ConfigError(f"{path}: {key} is not a table of predicted corners")
    known = None
    for name, entries in lists.items():
        if name not in found:
            raise ConfigError(f"{path}: {key} names {name}, which is not in the corner list")
        if name in fit:
            raise ConfigError(f"{path}: {key} names {name}, a corner of {fit_key}, which is simulated in full")
        if not isinstance(entries, list):
            raise ConfigError(f"{path}: {key}.{name} is not a list of cells")
        cells_seen = set()
        for entry in entries:
            if not isinstance(entry, dict) or set(entry) != set(DIRECT_KEYS) \
                    or not all(isinstance(entry[part], str) and entry[part].strip() for part in DIRECT_KEYS):
                raise ConfigError(f"{path}: {key}.{name} entry {entry!r} needs exactly a cell, the run of its miss and that miss's error")
            known = known or cells()
            if entry["cell"] not in known:
                raise ConfigError(f"{path}: {key}.{name} lists {entry['cell']}, which is not in the cell list")
            if entry["cell"] in cells_seen:
                raise ConfigError(f"{path}: {key}.{name} lists {entry['cell']} twice")
            cells_seen.add(entry["cell"])


def _fit_set(names, path, header):
    """The fit set that `names` is, in any order: (its key, its terms key, its direct key, the file's data)."""
    path = path or CONFIG / "corners.toml"
    corners(path, header)
    data = _read(path)
    for key, terms_key, direct_key in FIT_SETS:
        if data.get(key) and sorted(names) == sorted(data[key]):
            return terms_key, direct_key, data
    raise ConfigError(f"{', '.join(names)} is not a fit set of {path}, which declares the terms of each fit set")


def fit_terms(names, path=None, header=None):
    """The declared terms of the fit set that `names` is."""
    terms_key, _, data = _fit_set(names, path, header)
    return list(data[terms_key])


def direct_cells(names, corner_name, path=None, header=None):
    """The direct list of `corner_name` for the fit set that `names` is: [{cell, run, error}]."""
    _, direct_key, data = _fit_set(names, path, header)
    return [dict(entry) for entry in data.get(direct_key, {}).get(corner_name, [])]


def corner(name, path=None, header=None):
    table = corners(path, header)[0]
    if name not in table:
        raise ConfigError(f"no corner {name} in the corner list")
    return table[name]


def _roles(name, entry):
    if not isinstance(entry, dict):
        raise ConfigError(f"{name}: not a table of pin roles")
    kind = entry.get("kind")
    if kind not in KIND_ROLES:
        raise ConfigError(f"{name}: unknown kind {kind!r}")
    wanted = KIND_ROLES[kind]
    if unknown := sorted(set(entry) - set(wanted) - {"kind"}):
        raise ConfigError(f"{name}: {unknown[0]} is not a role of a {kind}")
    if missing := [role for role in wanted if role not in entry]:
        raise ConfigError(f"{name}: a {kind} needs the role {missing[0]}")
    pins = [entry[role] for role in PIN_ROLES if role in entry]
    if bad := [pin for pin in pins if not isinstance(pin, str) or not re.fullmatch(r"[A-Za-z]\w*", pin)]:
        raise ConfigError(f"{name}: {bad[0]!r} is not a pin name")
    if len(set(pins)) != len(pins):
        raise ConfigError(f"{name}: two roles name the same pin ({', '.join(pins)})")
    if "active" in entry and entry["active"] not in ("rise", "fall"):
        raise ConfigError(f"{name}: active is {entry['active']!r}, not rise or fall")
    if kind == "clock_gate" and entry["active"] != "rise":
        raise ConfigError(f"{name}: only a clock gate for rising edges can be characterised and written")
    if "inverted" in entry and not isinstance(entry["inverted"], bool):
        raise ConfigError(f"{name}: inverted is {entry['inverted']!r}, not true or false")
    if entry["loads"] not in LOAD_SETS:
        raise ConfigError(f"{name}: loads is {entry['loads']!r}, not one of {', '.join(LOAD_SETS)}")


def cells(path=None):
    path = path or CONFIG / "cells.toml"
    data = _read(path)
    if set(data) - {"cell"} or not isinstance(data.get("cell"), dict):
        raise ConfigError(f"{path}: holds other tables than [cell.NAME]")
    for name, entry in data["cell"].items():
        if not re.fullmatch(r"\w+_ASAP7_75t_R", name):
            raise ConfigError(f"{path}: {name} is not a cell name of the kit's R flavour")
        try:
            _roles(name, entry)
        except ConfigError as error:
            raise ConfigError(f"{path}: {error}") from None
    return data["cell"]


def cell(name, path=None):
    table = cells(path)
    if name not in table:
        raise ConfigError(f"no cell {name} in the cell list")
    return table[name]


def grids(path=None):
    return _read(path or CONFIG / "grids.toml")


def read_results(path):
    """A cell's results at one corner, as jig_orbit.tables.run or jig_orbit.model.predict writes them."""
    data = jsonfile.read(path, ConfigError, "not valid JSON")
    if not isinstance(data, dict):
        raise ConfigError(f"{path}: not a JSON object")
    if missing := [key for key in RESULT_KEYS if key not in data]:
        raise ConfigError(f"{path}: no {missing[0]}, so not a cell's results")
    corner = data["corner"]
    if not isinstance(corner, dict) or not isinstance(corner.get("name"), str) \
            or not all(_is_number(corner.get(key)) for key in ("vdd", "temp")):
        raise ConfigError(f"{path}: corner is not a name, vdd and temp")
    if not isinstance(data["arcs"], list) or not isinstance(data["constraints"], list) or not isinstance(data["pins"], dict):
        raise ConfigError(f"{path}: arcs, constraints or pins is not of the form jig_orbit.tables.run writes")
    return data
