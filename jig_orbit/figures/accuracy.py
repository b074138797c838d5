import argparse
import csv
import math
import statistics
import sys
from pathlib import Path

from ..engine import cells, config, jsonfile

CLASSES = ("clock to output", "transparent D to Q", "clock to gated clock", "inverter", "setup", "hold")
QUANTITIES = ("delay", "slew", "setup", "hold")
# judged by signoff's arcs check, but not part of this table
OTHER_QUANTITIES = ("capacitance", "leakage", "energy", "recovery", "removal", "pulse")
REPORT_ITEMS = ("configuration",)


class AccuracyError(Exception):
    pass


def arc_class(cell, timing_type):
    """The class of an arc, from the cell's kind and the Liberty timing type."""
    kind = config.cell(cell)["kind"]
    if timing_type.startswith("setup"):
        return "setup"
    if timing_type.startswith("hold"):
        return "hold"
    if timing_type in ("rising_edge", "falling_edge"):
        return "clock to output"
    if timing_type == "combinational":
        return {"inverter": "inverter", "latch": "transparent D to Q", "clock_gate": "clock to gated clock"}.get(kind)
    return None


def expected_classes(names):
    """The classes that the arcs and checks of these cells fall in."""
    found = set()
    for name in names:
        cell = config.cell(name)
        found |= {arc_class(name, arc.timing_type) for arc in cells.arcs(cell)}
        found |= {check.kind for check in cells.checks(cell)}
    return found


def _empty(found, names, where):
    """Fails on a class that has no value although one of the cells has such arcs."""
    classes = {name: expected_classes([name]) for name in sorted(names)}
    for name in CLASSES:
        if having := [cell for cell, expected in classes.items() if name in expected and not found[name]]:
            raise AccuracyError(f"{where} has no {name} value, though {', '.join(having)} has such arcs")


def percent(own, other):
    if other == 0:
        raise AccuracyError(f"a reference value of 0 ps cannot give a relative error (own {own} ps)")
    return 100.0 * (own / other - 1.0)


def kit_errors(path):
    """{class: [error %]} of the own tables against the kit's, from signoff's reference table."""
    found = {name: [] for name in CLASSES}
    try:
        with Path(path).open(newline="") as file:
            reader = csv.DictReader(file)
            # the reader fills a short row with None and keeps the surplus of a long one under None
            rows = [(reader.line_num, row) for row in reader]
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise AccuracyError(f"{path}: {getattr(error, 'strerror', None) or error}") from None
    if not rows or set(("cell", "timing_type", "own_ps", "kit_ps")) - set(rows[0][1]):
        raise AccuracyError(f"{path}: no rows, or not signoff's reference table")
    names = set()
    for line, row in rows:
        if None in row or None in row.values():
            given = len([value for key, value in row.items() if key is not None and value is not None]) + len(row.get(None, []))
            raise AccuracyError(f"{path}: line {line} has {given} values, not {len(reader.fieldnames)}")
        names.add(row["cell"])
        name = arc_class(row["cell"], row["timing_type"])
        if name is None:
            raise AccuracyError(f"{path}: cannot class {row['cell']} {row['timing_type']}")
        try:
            own, kit = float(row["own_ps"]), float(row["kit_ps"])
        except ValueError:
            raise AccuracyError(f"{path}: unreadable values in {row}") from None
        if not math.isfinite(own) or not math.isfinite(kit):
            raise AccuracyError(f"{path}: line {line} gives {row['own_ps']} and {row['kit_ps']} ps, not two finite numbers")
        if name in ("setup", "hold"):
            found[name].append(own - kit)
        else:
            found[name].append(percent(own, kit))
    _empty(found, names, path)
    return found


def simulated_errors(path, corner, failed_runs=None):
    """{class: [error %]} of the tables against signoff's own ngspice runs, and {class: [passed, failed]} of constraint items.
    The cells whose runs signoff could not make at the corner (a CELL/CORNER/run item that did not pass) go into `failed_runs`."""
    try:
        report = jsonfile.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise AccuracyError(f"{path}: {error}") from None
    arcs = report.get("checks", {}).get("arcs")
    if not arcs or "items" not in arcs:
        raise AccuracyError(f"{path}: the report has no arcs check")
    errors, constraints = {name: [] for name in CLASSES}, {"setup": [0, 0], "hold": [0, 0]}
    names, corners = set(), set()
    for item in arcs["items"]:
        if not isinstance(item, dict):
            raise AccuracyError(f"{path}: an arcs item is not a JSON object")
        if item.get("name") in REPORT_ITEMS:
            continue
        parts = str(item.get("name")).split("/")
        if len(parts) == 3 and parts[2] == "run" and item.get("status") in ("error", "fail"):
            corners.add(parts[1])
            if parts[1] == corner:
                if failed_runs is None:
                    raise AccuracyError(f"{path}: signoff could not run {parts[0]} at {corner} ({item['status']})")
                failed_runs.append(parts[0])
            continue
        if len(parts) < 4 or "status" not in item:
            raise AccuracyError(f"{path}: cannot read the arcs item {item.get('name')!r}")
        cell, quantity, arc = parts[0], parts[2], parts[3]
        corners.add(parts[1])
        if quantity not in QUANTITIES + OTHER_QUANTITIES:
            raise AccuracyError(f"{path}: {item['name']} is of a quantity that this table does not know")
        if parts[1] != corner:
            continue
        names.add(cell)
        if quantity in ("setup", "hold"):
            constraints[quantity][item["status"] != "pass"] += 1
            continue
        if quantity not in ("delay", "slew"):
            continue
        if "table_ps" not in item or not item.get("ngspice_ps"):
            raise AccuracyError(f"{path}: {item['name']} has no table_ps or ngspice_ps")
        kind = config.cell(cell)["kind"]
        related = arc.split("~")[0].split("-")[0]
        if kind == "inverter":
            name = "inverter"
        elif kind == "latch" and related == config.cell(cell)["data"]:
            name = "transparent D to Q"
        elif kind == "clock_gate":
            name = "clock to gated clock"
        else:
            name = "clock to output"
        worst = max(item["ngspice_ps"], key=lambda value: abs(item["table_ps"] - value))
        errors[name].append(percent(item["table_ps"], worst))
    if not names and not failed_runs:
        raise AccuracyError(f"{path}: no arcs item is of corner {corner} (the report has {', '.join(sorted(corners)) or 'none'})")
    _empty(errors | {name: sum(counts) for name, counts in constraints.items()}, names, f"{path} at {corner}")
    return errors, constraints


def table(kit, simulated, constraints):
    lines = ["| arc class | kit median | kit worst | worst against signoff's ngspice | signoff items |",
             "|---|---|---|---|---|"]
    for name in CLASSES:
        against_kit = kit.get(name, [])
        unit = "ps" if name in ("setup", "hold") else "%"
        median = f"{statistics.median(against_kit):+.2f} {unit}" if against_kit else "none"
        worst = f"{max(against_kit, key=abs):+.2f} {unit}" if against_kit else "none"
        if name in ("setup", "hold"):
            passed, failed = constraints[name]
            direct, items = "not a number: signoff judges store or lose", f"{passed} passed, {failed} failed"
        else:
            direct = f"{max(simulated[name], key=abs):+.2f} %" if simulated[name] else "none"
            items = f"{len(simulated[name])} compared"
        lines.append(f"| {name} | {median} | {worst} | {direct} | {items} |")
    return "\n".join(lines)


def corner_table(report, corners):
    """One row per corner and arc class: the worst error against signoff's ngspice and the number of items, and for
    setup and hold the items passed and failed. A corner without arcs items in the report fails."""
    lines = ["| corner | arc class | worst against signoff's ngspice | signoff items |", "|---|---|---|---|"]
    for corner in corners:
        failed = []
        simulated, constraints = simulated_errors(report, corner, failed)
        label = corner + (" (an extrapolation of the device models)" if config.corner(corner).extrapolated else "")
        if failed:
            lines.append(f"| {label} | {', '.join(sorted(failed))} | not simulated: signoff's run failed | none |")
        for name in CLASSES:
            if name in ("setup", "hold"):
                passed, failed = constraints[name]
                if passed + failed:
                    lines.append(f"| {label} | {name} | store or lose | {passed} passed, {failed} failed |")
            elif simulated[name]:
                lines.append(f"| {label} | {name} | {max(simulated[name], key=abs):+.2f} % | {len(simulated[name])} compared |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jig_orbit.figures.accuracy", description="accuracy per arc class from a signoff run")
    parser.add_argument("report", help="signoff's report.json")
    parser.add_argument("reference", nargs="?", help="signoff's models/reference.<corner>.csv")
    parser.add_argument("corner", nargs="?")
    parser.add_argument("--corners", nargs="+", help="instead of a reference and a corner: a row per arc class at each of these corners")
    args = parser.parse_args(argv)
    if bool(args.corners) == bool(args.reference and args.corner) or (args.reference and not args.corner):
        parser.error("give a reference table and its corner, or --corners")
    try:
        if args.corners:
            print(corner_table(args.report, args.corners))
            return 0
        kit = kit_errors(args.reference)
        simulated, constraints = simulated_errors(args.report, args.corner)
        print(table(kit, simulated, constraints))
    except (AccuracyError, config.ConfigError) as error:
        print(f"jig_orbit.figures.accuracy: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
