import argparse
import dataclasses
import json
import math
import sys
import time
from pathlib import Path

from . import cells, characterize, config, kit, spice
from .table import lookup

GRID_BOUND = 0.02
REFINE_ROUNDS = 3
CONSTRAINT_BOUND = 2.0  # ps
CONSTRAINT_ROUNDS = 3
EDGES = ("rise", "fall")


def profile(name):
    grids = config.grids()
    slews = grids["constraint"]["slew"] if name == "release" else grids["sample"]["constraint_slew"]
    return {"delay_slew": grids["delay"]["slew"], "load": grids["delay"]["load"],
            "load_large": grids["delay"]["load_x3_x4"], "constraint_slew": slews}


def loads_for(cell, grid):
    return grid["load_large"] if cell.get("loads") in ("x3", "x4") else grid["load"]


def midpoints(index):
    return [(low + high) / 2 for low, high in zip(index, index[1:])]


def geometric_midpoints(index):
    return [round(math.sqrt(low * high), 1) for low, high in zip(index, index[1:])]


def misses(direct, estimate):
    return abs(estimate - direct) > GRID_BOUND * abs(direct)


# delay and slew tables

def arc_measure(name, arc_number, arc, corner, header, jobs):
    """A function of (slews, loads) giving both edges' delay and slew tables, the slowest side state kept point by point."""
    def measure(slews, loads, label):
        # one task a slew row, so that the rows of a table share the workers
        keys = [(variant, edge, slew) for variant in range(len(arc.variants)) for edge in EDGES for slew in slews]
        tasks = [characterize.TableTask(name, corner, header, edge, (slew,), tuple(loads), arc_number, variant)
                 for variant, edge, slew in keys]
        found = dict(zip(keys, spice.fan_out(characterize.delay_table, tasks, jobs, f"{name} {arc.related_pin}-{arc.pin} {label}")))
        rows = {(variant, edge): {kind: [found[variant, edge, slew][kind][0] for slew in slews] for kind in ("delay", "slew")}
                for variant in range(len(arc.variants)) for edge in EDGES}
        return {edge: {kind: characterize.worst_of([rows[variant, edge][kind] for variant in range(len(arc.variants))])
                       for kind in ("delay", "slew")} for edge in EDGES}
    return measure


def refine(measure, slews, loads, tables, grow=True):
    """Direct runs at the middle of every table cell; an axis whose interval misses linear interpolation by
    more than the bound gets its midpoint added. Returns the new indices, the worst miss seen and the cells missing."""
    centres = measure(midpoints(slews), midpoints(loads), "grid check")
    suspects, worst = set(), 0.0
    for edge in EDGES:
        for kind in ("delay", "slew"):
            for i, x in enumerate(midpoints(slews)):
                for j, y in enumerate(midpoints(loads)):
                    direct = centres[edge][kind][i][j]
                    estimate = lookup(slews, loads, tables[edge][kind], x, y)
                    worst = max(worst, abs(estimate / direct - 1))
                    if misses(direct, estimate):
                        suspects.add((i, j))
    if not suspects or not grow:
        return slews, loads, worst, len(suspects)

    # each suspect cell: which axis is bent
    add_slews, add_loads = set(), set()
    for i, j in sorted(suspects):
        probes = {"slew": ((slews[i] + slews[i + 1]) / 2, loads[j]), "load": (slews[i], (loads[j] + loads[j + 1]) / 2)}
        bent = set()
        for axis, (x, y) in probes.items():
            direct = measure([x], [y], "grid probe")
            if any(misses(direct[edge][kind][0][0], lookup(slews, loads, tables[edge][kind], x, y))
                   for edge in EDGES for kind in ("delay", "slew")):
                bent.add(axis)

        # a cell whose own probes both hold is bent in both axes together, so both of its midpoints go in
        if not bent or "slew" in bent:
            add_slews.add(i)
        if not bent or "load" in bent:
            add_loads.add(j)
    new_slews = sorted(set(slews) | {round((slews[i] + slews[i + 1]) / 2, 4) for i in add_slews})
    new_loads = sorted(set(loads) | {round((loads[j] + loads[j + 1]) / 2, 4) for j in add_loads})
    return new_slews, new_loads, worst, len(suspects)


def arc_tables(name, cell, corner, header, grid, jobs, refine_grid, fixed=None):
    """Delay and slew tables of every arc. With `fixed` indices (shared by every corner) the grid is checked once and not grown."""
    found = []
    for number, arc in enumerate(cells.arcs(cell)):
        measure = arc_measure(name, number, arc, corner, header, jobs)
        if fixed:
            slews, loads, rounds = list(fixed[number]["index_1"]), list(fixed[number]["index_2"]), 0
        else:
            slews, loads, rounds = list(grid["delay_slew"]), list(loads_for(cell, grid)), REFINE_ROUNDS
        history = []
        for round_number in range(rounds + 1):
            tables = measure(slews, loads, "delay")
            if not refine_grid:
                break
            new_slews, new_loads, worst, suspects = refine(measure, slews, loads, tables, round_number < rounds)
            history.append({"slews": slews, "loads": loads, "worst_centre_miss_pct": round(100 * worst, 3), "cells_missing": suspects})
            # the last round's table is checked but not grown again
            if (new_slews, new_loads) == (slews, loads):
                break
            slews, loads = new_slews, new_loads
        if history and history[-1]["cells_missing"]:
            raise characterize.CharacterizeError(f"{name} {arc.related_pin} to {arc.pin} at {corner.name}: linear interpolation still "
                                                 f"misses the centre runs by up to {history[-1]['worst_centre_miss_pct']:.2f} % in "
                                                 f"{history[-1]['cells_missing']} table cells after {rounds} rounds")
        found.append({"pin": arc.pin, "related_pin": arc.related_pin, "timing_type": arc.timing_type, "timing_sense": arc.timing_sense,
                      "index_1": slews, "index_2": loads,
                      "cell_rise": tables["rise"]["delay"], "rise_transition": tables["rise"]["slew"],
                      "cell_fall": tables["fall"]["delay"], "fall_transition": tables["fall"]["slew"],
                      "side_states": len(arc.variants), "grid": history})
    return found


# setup and hold tables

def check_points(data_index, clock_index):
    """Midpoints of every interval along each index line, and the centre of every cell: (axis, interval, data slew, clock slew)."""
    data_middles, clock_middles = geometric_midpoints(data_index), geometric_midpoints(clock_index)
    points = [("clock", j, x, y) for x in data_index for j, y in enumerate(clock_middles)]
    points += [("data", i, x, y) for i, x in enumerate(data_middles) for y in clock_index]
    points += [("both", (i, j), x, y) for i, x in enumerate(data_middles) for j, y in enumerate(clock_middles)]
    return points


def corner_centres(constraints):
    """Every table point of a built corner's constraints, by (pin, kind) and edge, to centre the search elsewhere."""
    centres = {}
    for group in constraints:
        kind = group["timing_type"].split("_")[0]
        for edge in EDGES:
            table = group[f"{edge}_constraint"]
            centres.setdefault((group["pin"], kind), {})[edge] = tuple(
                ((x, y), table[i][j]) for i, x in enumerate(group["index_1"]) for j, y in enumerate(group["index_2"]))
    return centres


def constraint_groups(name, cell, corner, header, grid, load, jobs, fixed=None, centres=None):
    """Setup and hold tables, the larger side state kept point by point, checked between index points and grown
    where interpolation misses by more than the bound. With `fixed` indices the check runs once and nothing grows.
    `centres` from `corner_centres` centre the search of every side state on another corner's kept table."""
    centres = centres or {}
    groups = {}
    for check in cells.checks(cell):
        if fixed:
            data, clock = fixed[f"{check.pin}/{check.kind}"]["index_1"], fixed[f"{check.pin}/{check.kind}"]["index_2"]
        else:
            data, clock = grid["constraint_slew"], grid["constraint_slew"]
        groups[check.pin, check.kind] = {"check": check, "data": list(data), "clock": list(clock),
                                         "known": {}, "references": {}, "history": [], "open": True, "tables": {}}
    rounds = 0 if fixed else CONSTRAINT_ROUNDS
    for round_number in range(rounds + 1):
        keys = [(key, variant, edge) for key, group in groups.items() if group["open"]
                for variant in range(len(group["check"].variants)) for edge in EDGES]
        tasks = [characterize.ConstraintTask(name, corner, header, key[1], edge, tuple(groups[key]["data"]), tuple(groups[key]["clock"]),
                                             load, tuple(groups[key]["known"].get((variant, edge), {}).items()), key[0], variant,
                                             centres=centres.get(key, {}).get(edge, ()),
                                             references=groups[key]["references"].get((variant, edge), ()))
                 for key, variant, edge in keys]
        found = dict(zip(keys, spice.fan_out(characterize.constraint_table, tasks, jobs, f"{name} constraints")))
        for (key, variant, edge), result in found.items():
            groups[key]["trials"] = groups[key].get("trials", 0) + result["trials"]
        for (key, variant, edge), result in found.items():
            group = groups[key]
            group["references"][variant, edge] = result["references"]
            known = group["known"].setdefault((variant, edge), {})
            for i, x in enumerate(group["data"]):
                for j, y in enumerate(group["clock"]):
                    known[x, y] = result["values"][i][j]
        for key, group in groups.items():
            if group["open"]:
                states = range(len(group["check"].variants))
                group["tables"] = {edge: characterize.worst_of([found[key, variant, edge]["values"] for variant in states]) for edge in EDGES}

        # one two-sided test per check point and side state; the kept table must bound the slowest state
        checks, places = [], []
        for (key, variant, edge), task in zip(keys, tasks):
            group = groups[key]
            points = check_points(group["data"], group["clock"])
            table = group["tables"][edge]
            shared = dataclasses.replace(task, references=group["references"][variant, edge])
            checks.append(characterize.ConstraintCheck(shared, tuple((x, y, lookup(group["data"], group["clock"], table, x, y))
                                                                   for _, _, x, y in points), CONSTRAINT_BOUND))
            places.append(points)
        results = spice.fan_out(characterize.constraint_check, checks, jobs, f"{name} constraint check")
        verdicts = {}
        for (key, variant, edge), points, result in zip(keys, places, results):
            for place, outcome in zip(points, result):
                entry = verdicts.setdefault((key, edge, place), {"above": True, "below": False, "outcome": outcome})
                entry["above"] = entry["above"] and outcome["passes_above"]
                entry["below"] = entry["below"] or outcome["fails_below"]

        for key, group in groups.items():
            if not group["open"]:
                continue
            missed = [(place, edge, entry) for (other, edge, place), entry in verdicts.items()
                      if other == key and not (entry["above"] and entry["below"])]
            group["history"].append({"data_index": list(group["data"]), "clock_index": list(group["clock"]),
                                     "points_checked": len(check_points(group["data"], group["clock"])),
                                     "missed": [f"{edge} at data {entry['outcome']['data_slew']:g} ps, clock {entry['outcome']['clock_slew']:g} ps: "
                                                f"table {entry['outcome']['table']:.2f} ps " + ("pessimistic" if entry["above"] else "optimistic")
                                                + f" by more than {CONSTRAINT_BOUND:g} ps" for _, edge, entry in missed]})
            if not missed:
                group["open"] = False
                continue
            if round_number == rounds:
                raise characterize.CharacterizeError(f"{name} {key[1]} of {key[0]} at {corner.name}: interpolation still misses after "
                                                     f"{rounds} rounds: " + "; ".join(group["history"][-1]["missed"]))

            # a centre miss adds both midpoints only where no edge of its cell shows the bent axis
            data_middles, clock_middles = geometric_midpoints(group["data"]), geometric_midpoints(group["clock"])
            bent_data = {at for (axis, at, _, _), _, _ in missed if axis == "data"}
            bent_clock = {at for (axis, at, _, _), _, _ in missed if axis == "clock"}
            for (axis, at, _, _), _, _ in missed:
                if axis == "both" and (at[0] in bent_data or at[1] in bent_clock):
                    continue
                if axis in ("data", "both"):
                    group["data"].append(data_middles[at[0] if axis == "both" else at])
                if axis in ("clock", "both"):
                    group["clock"].append(clock_middles[at[1] if axis == "both" else at])
            group["data"], group["clock"] = sorted(set(group["data"])), sorted(set(group["clock"]))
        if not any(group["open"] for group in groups.values()):
            break

    constraints = []
    for (pin, kind), group in groups.items():
        check = group["check"]
        constraints.append({"pin": pin, "related_pin": check.related_pin, "timing_type": check.timing_type,
                            "index_1": group["data"], "index_2": group["clock"],
                            "rise_constraint": group["tables"]["rise"], "fall_constraint": group["tables"]["fall"],
                            "side_states": len(check.variants), "search_trials": group.get("trials", 0), "check": group["history"]})
    return constraints


# pin capacitance

def capacitance_tasks(name, cell, corner, header, slews, load):
    """Every input at the middle slew of the delay index, the output at `load` (the smallest of the index)."""
    middle = slews[len(slews) // 2]
    return [characterize.CapacitanceTask(name, corner, header, pin, middle, load) for pin in cells.inputs(cell)]


# whole cell

def characterize_cell(name, corner, grid, jobs, refine_grid=True, fixed=None):
    cell = config.cell(name)
    header = tuple(kit.read_header().items())
    started = time.monotonic()
    arcs = arc_tables(name, cell, corner, header, grid, jobs, refine_grid, fixed and fixed["arcs"])
    light = min(arc["index_2"][0] for arc in arcs)
    constraints = constraint_groups(name, cell, corner, header, grid, light, jobs, fixed and fixed["constraints"]) if cells.checks(cell) else []

    pins = {}
    tasks = capacitance_tasks(name, cell, corner, header, grid["delay_slew"], light)
    for task, found in zip(tasks, spice.fan_out(characterize.capacitance, tasks, jobs, f"{name} capacitance")):
        pins[task.pin] = {"direction": "input"} | found
    for pin in cells.outputs(cell):
        pins[pin] = {"direction": "output", "max_capacitance": max(arc["index_2"][-1] for arc in arcs)}

    return cell | {"cell": name, "corner": {"name": corner.name, "vdd": corner.vdd, "temp": corner.temp},
                   "area": kit.area(name), "pins": pins, "arcs": arcs, "constraints": constraints,
                   "seconds": round(time.monotonic() - started, 1)}


def shared_indices(path, names):
    try:
        shared = json.loads(Path(path).read_text())
    except OSError as error:
        raise config.ConfigError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise config.ConfigError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(shared, dict):
        raise config.ConfigError(f"{path}: not a map of cells to their indices")
    for name in names:
        if not isinstance(shared.get(name), dict) or not {"arcs", "constraints"} <= set(shared[name]):
            raise config.ConfigError(f"{path} holds no indices for {name}")
    return shared


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jig_orbit.run", description="characterise cells at one corner")
    parser.add_argument("--profile", choices=("sample", "release"), default="release")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--cell", action="append", required=True)
    parser.add_argument("--out", required=True, help="folder for <cell>.json")
    parser.add_argument("-j", "--jobs", type=int)
    parser.add_argument("--no-refine", action="store_true")
    parser.add_argument("--run", default="", help="name of the run, written into the results")
    parser.add_argument("--index", help="indices shared by every corner, from jig_orbit.index")
    args = parser.parse_args(argv)
    try:
        # every input is checked before the first run, and the out folder is made only for a result
        corner = config.corner(args.corner)
        grid = profile(args.profile)
        for name in args.cell:
            config.cell(name)
        kit.check_inputs(args.cell)
        shared = shared_indices(args.index, args.cell) if args.index else {}
        out = Path(args.out).resolve()
        if out.exists() and not out.is_dir():
            raise config.ConfigError(f"{out} is a file, not a folder for the results")
        for name in args.cell:
            result = characterize_cell(name, corner, grid, args.jobs, not args.no_refine, shared.get(name))
            result["run"] = args.run or f"jig_orbit.run --profile {args.profile} --corner {corner.name}"
            out.mkdir(parents=True, exist_ok=True)
            temporary = out / f"{name}.json.tmp"
            temporary.write_text(json.dumps(result, indent=1))
            temporary.replace(out / f"{name}.json")
            print(f"{name} at {corner.name}: {result['seconds']} s", file=sys.stderr)
    except (config.ConfigError, kit.KitError, characterize.CharacterizeError, spice.SpiceError) as error:
        print(f"jig_orbit.run: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"jig_orbit.run: {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
