import math
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from liberty.parser import parse_liberty

from ..engine import config

# the units that jig_orbit.views.write takes from the kit header and writes
UNITS = {"time_unit": "1ps", "capacitive_load_unit": "1ff"}
CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")
NOMINAL = ("nom_voltage", "nom_temperature")


class LibertyError(Exception):
    pass


@dataclass(frozen=True)
class Table:
    name: str
    template: str
    variables: tuple
    index_1: list
    index_2: list
    values: list


@dataclass(frozen=True)
class Timing:
    pin: str
    related_pin: str
    timing_type: str
    tables: dict


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    capacitances: dict


@dataclass(frozen=True)
class Cell:
    name: str
    pins: dict
    timing: list


@dataclass(frozen=True)
class Library:
    path: str
    comment: str
    operating_conditions: tuple
    nominal: dict
    cells: dict


def _name(value):
    return str(getattr(value, "value", value)).strip('"')


def _first_line(error):
    text = str(error)
    return text.splitlines()[0] if text else repr(error)


def _number(value, where):
    try:
        number = float(_name(value))
    except ValueError:
        raise LibertyError(f"{where} is {_name(value)!r}, not a number") from None
    if not math.isfinite(number):
        raise LibertyError(f"{where} is {_name(value)}, not a finite number")
    return number


def _numbers(group, key, where):
    """The rows of a numeric array attribute, each number checked finite."""
    # liberty-parser keeps each quoted row as text, so the numbers are read here and not by its get_array
    items = group[key] if isinstance(group[key], list) else [group[key]]
    rows = []
    for item in items:
        row = []
        for word in _name(item).replace("\\\n", "").split(","):
            try:
                number = float(word)
            except ValueError:
                raise LibertyError(f"{where}: {key} holds {word.strip()!r}, not a number") from None
            if not math.isfinite(number):
                raise LibertyError(f"{where}: {key} holds {word.strip()}, not a finite number")
            row.append(number)
        rows.append(row)
    return rows


def _axis(table, key, template, where):
    source = table if key in table else template
    if source is None or key not in source:
        raise LibertyError(f"{where}: has no {key}")
    found = [number for row in _numbers(source, key, where) for number in row]
    if not found or any(after <= before for before, after in zip(found, found[1:])):
        raise LibertyError(f"{where}: {key} is not a rising list of numbers")
    return found


def _table(table, templates, where):
    template = _name(table.args[0]) if table.args else ""
    group = templates.get(template)
    variables = tuple(_name(group[key]) for key in ("variable_1", "variable_2") if key in group) if group is not None else ()
    index_1, index_2 = _axis(table, "index_1", group, where), _axis(table, "index_2", group, where)
    if "values" not in table:
        raise LibertyError(f"{where}: has no values")
    values = _numbers(table, "values", where)
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise LibertyError(f"{where}: values is not {len(index_1)} rows (index_1) by {len(index_2)} columns (index_2)")
    return Table(table.group_name, template, variables, index_1, index_2, values)


def _cell(group, name, templates, path):
    pins, timing = {}, []
    for pin in group.get_groups("pin"):
        pin_name = _name(pin.args[0]) if pin.args else ""
        where = f"{path}: {name} pin {pin_name}"
        if not pin_name or pin_name in pins:
            raise LibertyError(f"{where}: the pin has no name or is given twice")
        if "direction" not in pin:
            raise LibertyError(f"{where}: has no direction")
        capacitances = {key: _number(pin[key], f"{where}: {key}") for key in CAPACITANCES if key in pin}
        pins[pin_name] = Pin(pin_name, _name(pin["direction"]), capacitances)
        for found in pin.get_groups("timing"):
            if "related_pin" not in found:
                raise LibertyError(f"{where}: a timing group has no related_pin")
            related = _name(found["related_pin"])
            kind = _name(found["timing_type"]) if "timing_type" in found else "combinational"
            tables = {}
            for table in found.groups:
                at = f"{path}: {name} {related} to {pin_name} {table.group_name}"
                if table.group_name in tables:
                    raise LibertyError(f"{at}: given twice in one timing group")
                tables[table.group_name] = _table(table, templates, at)
            timing.append(Timing(pin_name, related, kind, tables))
    return Cell(name, pins, timing)


@lru_cache(maxsize=8)
def _read(path, stamp):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LibertyError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise LibertyError(f"{path}: not a text file") from None
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise LibertyError(f"{path}: liberty-parser cannot read it ({_first_line(error)})") from None

    for key, unit in UNITS.items():
        found = re.sub(r"[\s\"',\[\]]", "", str(library[key])).lower() if key in library else ""
        if found != unit:
            raise LibertyError(f"{path}: {key} is {found or 'missing'}, not {unit}")
    nominal = {key: _number(library[key], f"{path}: {key}") for key in NOMINAL if key in library}
    conditions = tuple(_name(group.args[0]) if group.args else "" for group in library.get_groups("operating_conditions"))
    templates = {_name(group.args[0]): group for group in library.get_groups("lu_table_template") if group.args}

    cells = {}
    for group in library.get_groups("cell"):
        name = _name(group.args[0]) if group.args else ""
        if not name:
            raise LibertyError(f"{path}: a cell group has no name")
        if name in cells:
            raise LibertyError(f"{path}: cell {name} is given twice")
        cells[name] = _cell(group, name, templates, path)
    comment = _name(library["comment"]) if "comment" in library else ""
    return Library(path, comment, conditions, nominal, cells)


def read(path):
    """A Liberty file of the form jig_orbit.views.write gives, with its units, numbers and table shapes checked."""
    try:
        stat = Path(path).stat()
    except OSError as error:
        raise LibertyError(f"{path}: {error.strerror}") from None
    return _read(str(path), (stat.st_mtime_ns, stat.st_size))


def corner(library):
    """The corner of the library's one operating condition."""
    if len(library.operating_conditions) != 1:
        raise LibertyError(f"{library.path}: holds {len(library.operating_conditions)} operating conditions, not one")
    try:
        return config.corner(library.operating_conditions[0])
    except config.ConfigError as error:
        raise LibertyError(f"{library.path}: {error}") from None


DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")


def differences(before, after):
    """Every table entry that both libraries hold at the same index point, with its change: per cell, pin, related pin,
    timing type and table. Delays and slews change in percent, constraints in ps; capacitances in percent."""
    rows = []
    for name, cell in before.cells.items():
        other = after.cells.get(name)
        if other is None:
            raise LibertyError(f"{after.path}: has no cell {name}, which {before.path} holds")
        groups = {(timing.pin, timing.related_pin, timing.timing_type): timing for timing in other.timing}
        for timing in cell.timing:
            key = (timing.pin, timing.related_pin, timing.timing_type)
            if key not in groups:
                raise LibertyError(f"{after.path}: {name} has no {timing.timing_type} arc from {timing.related_pin} to {timing.pin}")
            for table_name, table in timing.tables.items():
                found = groups[key].tables.get(table_name)
                if found is None:
                    raise LibertyError(f"{after.path}: {name} {timing.related_pin} to {timing.pin} has no {table_name}")
                for i, x in enumerate(table.index_1):
                    for j, y in enumerate(table.index_2):
                        if x in found.index_1 and y in found.index_2:
                            old, new = table.values[i][j], found.values[found.index_1.index(x)][found.index_2.index(y)]
                            kind = "constraint" if table_name in CONSTRAINT_TABLES else "delay"
                            change = new - old if kind == "constraint" else 100.0 * (new / old - 1)
                            rows.append({"cell": name, "pin": timing.pin, "related_pin": timing.related_pin,
                                         "timing_type": timing.timing_type, "table": table_name, "index_1": x, "index_2": y,
                                         "before": old, "after": new, "kind": kind, "change": change})
        for pin_name, pin in cell.pins.items():
            for key, old in pin.capacitances.items():
                new = other.pins.get(pin_name, Pin(pin_name, "", {})).capacitances.get(key)
                if new is not None:
                    rows.append({"cell": name, "pin": pin_name, "related_pin": "", "timing_type": "", "table": key, "index_1": None,
                                 "index_2": None, "before": old, "after": new, "kind": "capacitance", "change": 100.0 * (new / old - 1)})
    return rows


def worst(rows):
    """The row of largest change of each kind, the first of equal ones."""
    found = {}
    for row in rows:
        if row["kind"] not in found or abs(row["change"]) > abs(found[row["kind"]]["change"]):
            found[row["kind"]] = row
    return found


def main(argv=None):
    import argparse
    import sys

    parser = argparse.ArgumentParser(prog="jig_orbit.views.liberty",
                                     description="compare two libraries at every index point that both hold")
    parser.add_argument("before")
    parser.add_argument("after")
    parser.add_argument("--by-cell", action="store_true", help="the worst change of each kind in each cell too")
    args = parser.parse_args(argv)
    try:
        rows = differences(read(args.before), read(args.after))
    except LibertyError as error:
        print(f"jig_orbit.views.liberty: {error}", file=sys.stderr)
        return 1
    if not rows:
        print(f"jig_orbit.views.liberty: {args.before} and {args.after} share no index point", file=sys.stderr)
        return 1
    units = {"delay": "%", "constraint": "ps", "capacitance": "%"}
    groups = [("all cells", rows)]
    if args.by_cell:
        groups += [(name, [row for row in rows if row["cell"] == name]) for name in dict.fromkeys(row["cell"] for row in rows)]
    for title, chosen in groups:
        counts = {kind: sum(1 for row in chosen if row["kind"] == kind) for kind in units}
        for kind, row in sorted(worst(chosen).items()):
            at = "" if row["index_1"] is None else f" at {row['index_1']:g} and {row['index_2']:g}"
            print(f"{title}: {kind} {row['change']:+.4f} {units[kind]} over {counts[kind]} entries, worst {row['cell']} "
                  f"{row['related_pin']} {row['pin']} {row['timing_type']} {row['table']}{at} ({row['before']:g} to {row['after']:g})")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
