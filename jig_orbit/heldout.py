import argparse
import json
import sys
from pathlib import Path

from . import cells, config, kit, spice
from . import characterize as ch
from .predict import CONSTRAINT_BOUND_PS, DELAY_BOUND_PCT, DELAY_BOUND_PS

EDGES = ("rise", "fall")


def sample_points(index_1, index_2):
    """The fixed sample of grid points: first, middle and last of both indices together."""
    points = [(0, 0), (len(index_1) // 2, len(index_2) // 2), (len(index_1) - 1, len(index_2) - 1)]
    return list(dict.fromkeys(points))


def delay_miss(predicted, direct):
    return abs(predicted - direct) > max(DELAY_BOUND_PCT / 100 * abs(direct), DELAY_BOUND_PS)


def worst(rows, key):
    """The row with the largest error, whichever order the rows come in."""
    return max(rows, key=key) if rows else None


def check_cell(predicted, jobs=None):
    """Direct runs at the fixed sample of grid points of a predicted corner, against the predicted tables."""
    name = predicted["cell"]
    cell = config.cell(name)
    corner = config.corner(predicted["corner"]["name"])
    header = tuple(kit.read_header().items())
    delay_rows, constraint_rows = [], []

    tasks, places = [], []
    for number, arc in enumerate(cells.arcs(cell)):
        table = predicted["arcs"][number]
        for i, j in sample_points(table["index_1"], table["index_2"]):
            for variant in range(len(arc.variants)):
                for edge in EDGES:
                    tasks.append(ch.TableTask(name, corner, header, edge, (table["index_1"][i],), (table["index_2"][j],), number, variant))
                    places.append((number, i, j, edge, variant))
    found = spice.fan_out(ch.delay_table, tasks, jobs, f"{name} held-out delays")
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
        points = sample_points(table["index_1"], table["index_2"])
        for i, j in dict.fromkeys([points[0], points[-1]]):
            for variant in range(len(check.variants)):
                for edge in EDGES:
                    tasks.append(ch.ConstraintTask(name, corner, header, check.kind, edge, (table["index_1"][i],), (table["index_2"][j],),
                                                   load, (), check.pin, variant))
                    places.append((number, i, j, edge))
    found = spice.fan_out(ch.constraint_table, tasks, jobs, f"{name} held-out constraints")
    direct = {}
    for (number, i, j, edge), result in zip(places, found):
        direct[number, i, j, edge] = max(direct.get((number, i, j, edge), float("-inf")), result["values"][0][0])
    for (number, i, j, edge), value in direct.items():
        table = predicted["constraints"][number]
        stated = table[f"{edge}_constraint"][i][j]
        constraint_rows.append({"check": f"{table['pin']} {table['timing_type']}", "table": f"{edge}_constraint",
                                "data_slew": table["index_1"][i], "clock_slew": table["index_2"][j], "predicted": stated,
                                "direct": value, "error_ps": stated - value, "miss": abs(stated - value) > CONSTRAINT_BOUND_PS})
    return delay_rows, constraint_rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jig_orbit.heldout", description="direct runs at sample points of a predicted corner")
    parser.add_argument("predicted", help="the cell's predicted results JSON")
    parser.add_argument("out", help="report JSON")
    parser.add_argument("-j", "--jobs", type=int)
    args = parser.parse_args(argv)
    try:
        predicted = config.read_results(args.predicted)
        delay_rows, constraint_rows = check_cell(predicted, args.jobs)
    except (config.ConfigError, kit.KitError, ch.CharacterizeError, spice.SpiceError) as error:
        print(f"jig_orbit.heldout: {error}", file=sys.stderr)
        return 1
    except KeyError as error:
        print(f"jig_orbit.heldout: {args.predicted}: a table of {predicted['cell']} has no {error.args[0]}", file=sys.stderr)
        return 1
    except IndexError:
        print(f"jig_orbit.heldout: {args.predicted}: fewer tables than {predicted['cell']} has arcs and checks", file=sys.stderr)
        return 1
    if not delay_rows:
        print(f"jig_orbit.heldout: no sample point of {args.predicted} was run", file=sys.stderr)
        return 1
    delay = worst(delay_rows, lambda row: abs(row["error_pct"]))
    constraint = worst(constraint_rows, lambda row: abs(row["error_ps"]))
    report = {"cell": predicted["cell"], "corner": predicted["corner"]["name"], "delays": delay_rows, "constraints": constraint_rows,
              "worst_delay": delay, "worst_constraint": constraint}
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.with_name(out.name + ".tmp").write_text(json.dumps(report, indent=1))
    out.with_name(out.name + ".tmp").replace(out)
    text = f"{predicted['cell']} at {predicted['corner']['name']}: worst delay or slew {delay['error_pct']:+.2f} % ({delay['table']} of {delay['arc']})"
    if constraint:
        text += f", worst constraint {constraint['error_ps']:+.2f} ps ({constraint['table']} of {constraint['check']})"
    print(text, file=sys.stderr)
    missed = [row for row in delay_rows + constraint_rows if row["miss"]]
    if missed:
        print(f"jig_orbit.heldout: {len(missed)} sample points miss the bounds (3 % or 2 ps, constraints 2 ps)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
