import argparse
import json
import sys
from pathlib import Path

from ..engine import cells, config, decks, kit, spice
from ..tables import constraints, measure, run, search, searchcheck, stimulus
from .predict import CAPACITANCE_BOUND_PCT, CONSTRAINT_BOUND_PS, DELAY_BOUND_PCT, DELAY_BOUND_PS

EDGES = ("rise", "fall")


class HeldoutError(Exception):
    pass


def sample_points(index_1, index_2, table=None, every=False):
    """The sample of grid points: first, middle and last of both indices together, or with `every` each point of the
    table, and of a predicted table the entry of each of its tables where the model and the five terms differ most."""
    if every:
        points = [(i, j) for i in range(len(index_1)) for j in range(len(index_2))]
    else:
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
    """Direct runs at the sample of grid points of a predicted corner, and of every input's capacitance, against the
    predicted values."""
    name = predicted["cell"]
    cell = config.cell(name)
    corner = config.corner(predicted["corner"]["name"])
    header = tuple(kit.read_header().items())
    delay_rows = []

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

    constraint_rows = constraint_check(name, cell, corner, header, predicted, jobs)

    load = min(arc["index_2"][0] for arc in predicted["arcs"])
    tasks = run.capacitance_tasks(name, cell, corner, header, config.grids()["delay"]["slew"], load)
    found = spice.fan_out(measure.capacitance, tasks, jobs, f"{name} held-out capacitances")
    return delay_rows, constraint_rows, capacitance_rows(predicted["pins"], {task.pin: result for task, result in zip(tasks, found)})


def _races(runner, task, label):
    cell = config.cell(task.cell)
    check = constraints.task_check(cell, task)
    runner.load(decks.render("edge", task.cell, task.corner, dict(task.header), cells.inputs(cell), cells.outputs(cell)),
                f"heldout/{task.cell}/{task.corner.name}/{task.kind}/{check.pin}/{task.variant}/{task.data_edge}/{label}")
    return constraints.Races(runner, cell, task, cells.outputs(cell)[0], f"{task.kind} {check.pin} {task.data_edge} held out, {label}")


def decide_points(runner, job):
    """The two trials of each point, at its prediction plus and minus the bound, on one table's shared reference runs."""
    races = _races(runner, job.table, "decided")
    return [constraints.decide(races(data_slew, clock_slew).passes, estimate, job.bound) for data_slew, clock_slew, estimate in job.points]


def bisect_points(runner, job):
    """Each point bisected to the fine stop from its first-point bracket, on one table's shared reference runs."""
    task, points = job
    races = _races(runner, task, "bisected")
    found = []
    for data_slew, clock_slew in points:
        low, high = search.first_bracket(data_slew, clock_slew)
        try:
            found.append(search.bisect(races(data_slew, clock_slew).passes, low, high, searchcheck.FINE, searchcheck.FINE_STEPS)[0])
        except search.BracketError as error:
            raise stimulus.CharacterizeError(f"{task.cell} at {task.corner.name}, held-out {task.kind} {task.pin} {task.data_edge}, "
                                                 f"data slew {data_slew:g} ps, clock slew {clock_slew:g} ps: {error}") from None
    return found


def constraint_check(name, cell, corner, header, predicted, jobs=None):
    """Each held-out constraint entry decided by two trials at the written value plus and minus the bound, in every side
    state; an entry is decided where every state passes the later trial and some state fails the earlier one. Only an
    entry that is not decided is bisected, in every state, so that its miss is listed with its error.

    Every trial runs on the whole index of its table, as the fit corners' tables were searched, because a flop's hold
    trials place their relaxed data edge by the largest data slew of the index."""
    load = min(arc["index_2"][0] for arc in predicted["arcs"])
    jobs_of, places = [], []
    for number, check in enumerate(cells.checks(cell)):
        table = predicted["constraints"][number]
        points = sample_points(table["index_1"], table["index_2"], table, every=corner.extrapolated)
        for variant in range(len(check.variants)):
            for edge in EDGES:
                task = constraints.ConstraintTask(name, corner, header, check.kind, edge, tuple(table["index_1"]), tuple(table["index_2"]),
                                                  load, (), check.pin, variant)
                stated = table[f"{edge}_constraint"]
                jobs_of.append(constraints.ConstraintCheck(task, tuple((table["index_1"][i], table["index_2"][j], stated[i][j])
                                                                       for i, j in points), CONSTRAINT_BOUND_PS))
                places.append((number, edge, points))
    decisions = {}
    for (number, edge, points), found in zip(places, spice.fan_out(decide_points, jobs_of, jobs, f"{name} held-out constraints")):
        for (i, j), outcome in zip(points, found):
            entry = decisions.setdefault((number, i, j, edge), {"above": True, "below": False})
            entry["above"] = entry["above"] and outcome["passes_above"]
            entry["below"] = entry["below"] or bool(outcome["fails_below"])
            if "aborted" in outcome:
                entry["aborted"] = outcome["aborted"]

    # the entries that are not decided, bisected in every side state and the larger kept
    undecided = {key for key, entry in decisions.items() if not (entry["above"] and entry["below"])}
    bisections, keys = [], []
    for job, (number, edge, points) in zip(jobs_of, places):
        chosen = [(i, j) for i, j in points if (number, i, j, edge) in undecided]
        if chosen:
            table = predicted["constraints"][number]
            bisections.append((job.table, tuple((table["index_1"][i], table["index_2"][j]) for i, j in chosen)))
            keys.append([(number, i, j, edge) for i, j in chosen])
    direct = {}
    for chosen, found in zip(keys, spice.fan_out(bisect_points, bisections, jobs, f"{name} bisected held-out constraints") if bisections else []):
        for key, value in zip(chosen, found):
            direct[key] = max(direct.get(key, float("-inf")), value)

    rows = []
    for (number, i, j, edge), entry in decisions.items():
        table = predicted["constraints"][number]
        stated = table[f"{edge}_constraint"][i][j]
        row = {"check": f"{table['pin']} {table['timing_type']}", "table": f"{edge}_constraint", "data_slew": table["index_1"][i],
               "clock_slew": table["index_2"][j], "predicted": stated, "decided": (number, i, j, edge) not in undecided}
        if row["decided"]:
            row["miss"] = False
        else:
            value = direct[number, i, j, edge]
            row |= {"direct": value, "error_ps": stated - value, "miss": True}
            if "aborted" in entry:
                row["aborted"] = entry["aborted"]
        rows.append(row)
    return rows


def summary(predicted, delay_rows, constraint_rows, capacitance_rows):
    """The held-out report of one predicted cell, with the worst row of each kind; a report without a delay point or an
    input capacitance cannot judge the cell."""
    if not delay_rows or not capacitance_rows:
        raise HeldoutError(f"{predicted['cell']} at {predicted['corner']['name']}: no "
                           + ("delay sample point" if not delay_rows else "input capacitance") + " was run")
    report = {"cell": predicted["cell"], "corner": predicted["corner"]["name"], "delays": delay_rows, "constraints": constraint_rows,
              "capacitances": capacitance_rows, "worst_delay": worst(delay_rows, lambda row: abs(row["error_pct"])),
              "constraints_decided": sum(row["decided"] for row in constraint_rows),
              "worst_constraint": worst([row for row in constraint_rows if not row["decided"]], lambda row: abs(row["error_ps"])),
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
    if constraint_rows:
        text += f", {report['constraints_decided']} of {len(constraint_rows)} constraint entries decided within 2 ps"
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
