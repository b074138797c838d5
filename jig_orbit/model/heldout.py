import argparse
import json
import sys
from pathlib import Path

from ..engine import cells, config, kit, spice
from ..tables import constraints, measure, run, stimulus
from .predict import CAPACITANCE_BOUND_PCT, CONSTRAINT_BOUND_PS, DELAY_BOUND_PCT, DELAY_BOUND_PS

EDGES = ("rise", "fall")


class HeldoutError(Exception):
    pass


def sample_points(index_1, index_2, table=None):
    """The fixed sample of grid points: first, middle and last of both indices together, and of a predicted table
    fitted with curvature terms the entry of each of its tables where the two models differ most."""
    points = [(0, 0), (len(index_1) // 2, len(index_2) // 2), (len(index_1) - 1, len(index_2) - 1)]
    for record in (table or {}).get("model", {}).values():
        if record.get("differ_most") is not None:
            i, j = record["differ_most"]
            if not (0 <= i < len(index_1) and 0 <= j < len(index_2)):
                raise HeldoutError(f"the entry ({i}, {j}) where the models differ most lies outside the {len(index_1)} x {len(index_2)} table")
            points.append((i, j))
    return list(dict.fromkeys(points))


def delay_miss(predicted, direct):
    return abs(predicted - direct) > max(DELAY_BOUND_PCT / 100 * abs(direct), DELAY_BOUND_PS)


def capacitance_miss(predicted, direct):
    return abs(predicted - direct) > CAPACITANCE_BOUND_PCT / 100 * abs(direct)


def capacitance_rows(pins, direct):
    """Each written capacitance of the predicted input pins (both edges, both ends of each range) against its direct run."""
    rows = []
    for pin, entry in pins.items():
        if entry["direction"] != "input":
            continue
        if pin not in direct:
            raise HeldoutError(f"pin {pin} is predicted but was not run")
        for edge in EDGES:
            key = f"{edge}_capacitance"
            low, high = entry[f"{key}_range"]
            direct_low, direct_high = direct[pin][f"{key}_range"]
            for value, stated, found in ((key, entry[key], direct[pin][key]), (f"{key}_range least", low, direct_low),
                                         (f"{key}_range largest", high, direct_high)):
                rows.append({"pin": pin, "value": value, "predicted": stated, "direct": found,
                             "error_pct": 100 * (stated / found - 1), "miss": capacitance_miss(stated, found)})
    if missing := sorted(set(direct) - set(pins)):
        raise HeldoutError(f"{', '.join(missing)} was run but is not among the predicted pins")
    return rows


def worst(rows, key):
    """The row with the largest error, whichever order the rows come in."""
    return max(rows, key=key) if rows else None


def check_cell(predicted, jobs=None):
    """Direct runs at the fixed sample of grid points of a predicted corner, and of every input's capacitance,
    against the predicted values."""
    name = predicted["cell"]
    cell = config.cell(name)
    corner = config.corner(predicted["corner"]["name"])
    header = tuple(kit.read_header().items())
    delay_rows, constraint_rows = [], []

    tasks, places = [], []
    for number, arc in enumerate(cells.arcs(cell)):
        table = predicted["arcs"][number]
        for i, j in sample_points(table["index_1"], table["index_2"], table):
            for variant in range(len(arc.variants)):
                for edge in EDGES:
                    tasks.append(measure.TableTask(name, corner, header, edge, (table["index_1"][i],), (table["index_2"][j],),
                                                        number, variant))
                    places.append((number, i, j, edge, variant))
    found = spice.fan_out(measure.delay_table, tasks, jobs, f"{name} held-out delays")
    direct = {}
    for (number, i, j, edge, variant), result in zip(places, found):
        for kind in ("delay", "slew"):
            key = (number, i, j, edge, kind)
            direct[key] = max(direct.get(key, float("-inf")), result[kind][0][0])
    for (number, i, j, edge, kind), value in direct.items():
        table = predicted["arcs"][number]
        stated = table[("cell_" + edge) if kind == "delay" else (edge + "_transition")][i][j]
        delay_rows.append({"arc": f"{table['related_pin']} to {table['pin']}", "table": ("cell_" + edge) if kind == "delay" else (edge + "_transition"),
                           "slew": table["index_1"][i], "load": table["index_2"][j], "predicted": stated, "direct": value,
                           "error_pct": 100 * (stated / value - 1), "miss": delay_miss(stated, value)})

    tasks, places = [], []
    for number, check in enumerate(cells.checks(cell)):
        table = predicted["constraints"][number]
        load = min(arc["index_2"][0] for arc in predicted["arcs"])
        for i, j in sample_points(table["index_1"], table["index_2"], table):
            for variant in range(len(check.variants)):
                for edge in EDGES:
                    tasks.append(constraints.ConstraintTask(name, corner, header, check.kind, edge, (table["index_1"][i],),
                                                             (table["index_2"][j],), load, (), check.pin, variant))
                    places.append((number, i, j, edge))
    found = spice.fan_out(constraints.constraint_table, tasks, jobs, f"{name} held-out constraints")
    direct = {}
    for (number, i, j, edge), result in zip(places, found):
        direct[number, i, j, edge] = max(direct.get((number, i, j, edge), float("-inf")), result["values"][0][0])
    for (number, i, j, edge), value in direct.items():
        table = predicted["constraints"][number]
        stated = table[f"{edge}_constraint"][i][j]
        constraint_rows.append({"check": f"{table['pin']} {table['timing_type']}", "table": f"{edge}_constraint",
                                "data_slew": table["index_1"][i], "clock_slew": table["index_2"][j], "predicted": stated,
                                "direct": value, "error_ps": stated - value, "miss": abs(stated - value) > CONSTRAINT_BOUND_PS})

    load = min(arc["index_2"][0] for arc in predicted["arcs"])
    tasks = run.capacitance_tasks(name, cell, corner, header, config.grids()["delay"]["slew"], load)
    found = spice.fan_out(measure.capacitance, tasks, jobs, f"{name} held-out capacitances")
    return delay_rows, constraint_rows, capacitance_rows(predicted["pins"], {task.pin: result for task, result in zip(tasks, found)})


def summary(predicted, delay_rows, constraint_rows, capacitance_rows):
    """The held-out report of one predicted cell, with the worst row of each kind; a report without a delay point or an
    input capacitance cannot judge the cell."""
    if not delay_rows or not capacitance_rows:
        raise HeldoutError(f"{predicted['cell']} at {predicted['corner']['name']}: no "
                           + ("delay sample point" if not delay_rows else "input capacitance") + " was run")
    report = {"cell": predicted["cell"], "corner": predicted["corner"]["name"], "delays": delay_rows, "constraints": constraint_rows,
              "capacitances": capacitance_rows, "worst_delay": worst(delay_rows, lambda row: abs(row["error_pct"])),
              "worst_constraint": worst(constraint_rows, lambda row: abs(row["error_ps"])),
              "worst_capacitance": worst(capacitance_rows, lambda row: abs(row["error_pct"]))}
    if predicted.get("extrapolation"):
        report["extrapolation"] = predicted["extrapolation"]
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jig_orbit.model.heldout", description="direct runs at sample points of a predicted corner")
    parser.add_argument("predicted", help="the cell's predicted results JSON")
    parser.add_argument("out", help="report JSON")
    parser.add_argument("-j", "--jobs", type=int)
    args = parser.parse_args(argv)
    try:
        predicted = config.read_results(args.predicted)
        delay_rows, constraint_rows, capacitance_rows = check_cell(predicted, args.jobs)
    except (config.ConfigError, kit.KitError, stimulus.CharacterizeError, spice.SpiceError, HeldoutError) as error:
        print(f"jig_orbit.model.heldout: {error}", file=sys.stderr)
        return 1
    except KeyError as error:
        print(f"jig_orbit.model.heldout: {args.predicted}: a table of {predicted['cell']} has no {error.args[0]}", file=sys.stderr)
        return 1
    except IndexError:
        print(f"jig_orbit.model.heldout: {args.predicted}: fewer tables than {predicted['cell']} has arcs and checks", file=sys.stderr)
        return 1
    try:
        report = summary(predicted, delay_rows, constraint_rows, capacitance_rows)
    except HeldoutError as error:
        print(f"jig_orbit.model.heldout: {args.predicted}: {error}", file=sys.stderr)
        return 1
    delay, constraint, capacitance = report["worst_delay"], report["worst_constraint"], report["worst_capacitance"]
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.with_name(out.name + ".tmp").write_text(json.dumps(report, indent=1))
    out.with_name(out.name + ".tmp").replace(out)
    text = f"{predicted['cell']} at {predicted['corner']['name']}: worst delay or slew {delay['error_pct']:+.2f} % ({delay['table']} of {delay['arc']})"
    if constraint:
        text += f", worst constraint {constraint['error_ps']:+.2f} ps ({constraint['table']} of {constraint['check']})"
    text += f", worst capacitance {capacitance['error_pct']:+.2f} % ({capacitance['value']} of {capacitance['pin']})"
    print(text, file=sys.stderr)
    missed = [row for row in delay_rows + constraint_rows + capacitance_rows if row["miss"]]
    if missed:
        print(f"jig_orbit.model.heldout: {len(missed)} sample points miss the bounds (3 % or 2 ps, constraints 2 ps, capacitances 3 %)",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
