import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

CONFIG = Path(__file__).resolve().parent.parent / "config"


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


def corners(path=None):
    data = _read(path or CONFIG / "corners.toml")
    found = {}
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError):
            raise ConfigError(f"corner entry {entry!r} needs name, vdd and temp") from None
        if corner.name in found:
            raise ConfigError(f"corner {corner.name} is listed twice")
        if corner.name != corner_name(corner.vdd, corner.temp):
            raise ConfigError(f"corner {corner.name} does not match its supply {corner.vdd} V and temperature {corner.temp} C")
        found[corner.name] = corner
    for key in ("fit", "sample_fit"):
        listed = data.get(key, [])
        if len(set(listed)) != len(listed):
            raise ConfigError(f"{key} names a corner twice")
        if missing := [name for name in listed if name not in found]:
            raise ConfigError(f"{key} names {', '.join(missing)}, which is not in the corner list")
    return found, data.get("fit", []), data.get("sample_fit", [])


def corner(name, path=None):
    table = corners(path)[0]
    if name not in table:
        raise ConfigError(f"no corner {name}")
    return table[name]


def cells(path=None):
    data = _read(path or CONFIG / "cells.toml").get("cell", {})
    for name, entry in data.items():
        if not re.fullmatch(r"\w+_ASAP7_75t_R", name):
            raise ConfigError(f"{name} is not a cell name of the kit's R flavour")
        if entry.get("kind") not in ("flop", "latch", "inverter", "clock_gate", "scan_flop"):
            raise ConfigError(f"{name}: unknown kind {entry.get('kind')!r}")
    return data


def cell(name, path=None):
    table = cells(path)
    if name not in table:
        raise ConfigError(f"no cell {name} in the cell list")
    return table[name]


def grids(path=None):
    return _read(path or CONFIG / "grids.toml")
