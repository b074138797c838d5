import argparse
import csv
import json
import statistics
import sys
from pathlib import Path

from . import config

CLASSES = ("clock to output", "transparent D to Q", "clock to gated clock", "inverter", "setup", "hold")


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


def percent(own, other):
    if other == 0:
        raise AccuracyError(f"a reference value of 0 ps cannot give a relative error (own {own} ps)")
    return 100.0 * (own / other - 1.0)


def kit_errors(path):
    """{class: [error %]} of the own tables against the kit's, from signoff's reference table."""
    found = {name: [] for name in CLASSES}
    try:
        rows = list(csv.DictReader(Path(path).open()))
    except OSError as error:
        raise AccuracyError(f"{path}: {error.strerror}") from None
    if not rows or set(("cell", "timing_type", "own_ps", "kit_ps")) - set(rows[0]):
        raise AccuracyError(f"{path}: no rows, or not signoff's reference table")
    for row in rows:
        name = arc_class(row["cell"], row["timing_type"])
        if name is None:
            raise AccuracyError(f"{path}: cannot class {row['cell']} {row['timing_type']}")
        try:
            own, kit = float(row["own_ps"]), float(row["kit_ps"])
        except ValueError:
            raise AccuracyError(f"{path}: unreadable values in {row}") from None
        if name in ("setup", "hold"):
            found[name].append(own - kit)
        else:
            found[name].append(percent(own, kit))
    return found


def simulated_errors(path, corner):
    """{class: [error %]} of the tables against signoff's own ngspice runs, and {class: [passed, failed]} of constraint items."""
    try:
        report = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise AccuracyError(f"{path}: {error}") from None
    arcs = report.get("checks", {}).get("arcs")
    if not arcs or "items" not in arcs:
        raise AccuracyError(f"{path}: the report has no arcs check")
    errors, constraints = {name: [] for name in CLASSES}, {"setup": [0, 0], "hold": [0, 0]}
    for item in arcs["items"]:
        parts = item["name"].split("/")
        if len(parts) < 4 or parts[1] != corner:
            continue
        cell, quantity, arc = parts[0], parts[2], parts[3]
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jig_orbit.accuracy", description="accuracy per arc class from a signoff run")
    parser.add_argument("report", help="signoff's report.json")
    parser.add_argument("reference", help="signoff's models/reference.<corner>.csv")
    parser.add_argument("corner")
    args = parser.parse_args(argv)
    try:
        kit = kit_errors(args.reference)
        simulated, constraints = simulated_errors(args.report, args.corner)
        print(table(kit, simulated, constraints))
    except (AccuracyError, config.ConfigError) as error:
        print(f"jig_orbit.accuracy: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
