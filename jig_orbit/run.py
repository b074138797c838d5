import argparse
import json
import math
import sys
import time
from pathlib import Path

from . import characterize as ch
from . import config, kit, spice

GRID_BOUND = 0.02
REFINE_ROUNDS = 2
CONSTRAINT_BOUND = 2.0  # ps
CONSTRAINT_ROUNDS = 3

ARCS = {
    "flop": lambda cell: [{"pin": cell["output"], "related_pin": cell["clock"],
                           "timing_type": "rising_edge" if cell["active"] == "rise" else "falling_edge",
                           "timing_sense": "non_unate"}],
    "inverter": lambda cell: [{"pin": cell["output"], "related_pin": cell["input"],
                               "timing_type": "combinational", "timing_sense": "negative_unate"}],
}


def profile(name):
    grids = config.grids()
    slews = grids["constraint"]["slew"] if name == "release" else grids["sample"]["constraint_slew"]
    return {"delay_slew": grids["delay"]["slew"], "load": grids["delay"]["load"],
            "load_large": grids["delay"]["load_x3_x4"], "constraint_slew": slews}


def loads_for(cell, grid):
    return grid["load_large"] if cell.get("loads") in ("x3", "x4") else grid["load"]


def midpoints(index):
    return [(low + high) / 2 for low, high in zip(index, index[1:])]


def interpolate(index_1, index_2, table, x, y):
    from .table import lookup
    return lookup(index_1, index_2, table, x, y)


def misses(direct, estimate):
    return abs(estimate - direct) > GRID_BOUND * abs(direct)


def delay_tasks(name, cell, corner, header, slews, loads):
    return [ch.TableTask(name, corner, header, edge, tuple(slews), tuple(loads)) for edge in ("rise", "fall")]


def refine(name, cell, corner, header, slews, loads, tables, jobs, grow=True):
    """Direct runs at the middle of every table cell; an axis whose interval misses linear interpolation by
    more than the bound gets its midpoint added. Returns the new indices and the worst miss seen."""
    centres = [ch.TableTask(name, corner, header, edge, tuple(midpoints(slews)), tuple(midpoints(loads))) for edge in ("rise", "fall")]
    found = spice.fan_out(ch.delay_table, centres, jobs, f"{name} grid check")
    suspects, worst = set(), 0.0
    for edge, result in zip(("rise", "fall"), found):
        for kind in ("delay", "slew"):
            table = tables[edge][kind]
            for i, x in enumerate(midpoints(slews)):
                for j, y in enumerate(midpoints(loads)):
                    direct = result[kind][i][j]
                    estimate = interpolate(slews, loads, table, x, y)
                    worst = max(worst, abs(estimate / direct - 1))
                    if misses(direct, estimate):
                        suspects.add((i, j))
    if not suspects or not grow:
        return slews, loads, worst, len(suspects)
    # each suspect cell: which axis is bent
    probes = []
    for i, j in sorted(suspects):
        probes.append(("slew", i, ch.TableTask(name, corner, header, "rise", ((slews[i] + slews[i + 1]) / 2,), (loads[j],))))
        probes.append(("slew", i, ch.TableTask(name, corner, header, "fall", ((slews[i] + slews[i + 1]) / 2,), (loads[j],))))
        probes.append(("load", j, ch.TableTask(name, corner, header, "rise", (slews[i],), ((loads[j] + loads[j + 1]) / 2,))))
        probes.append(("load", j, ch.TableTask(name, corner, header, "fall", (slews[i],), ((loads[j] + loads[j + 1]) / 2,))))
    measured = spice.fan_out(ch.delay_table, [task for _, _, task in probes], jobs, f"{name} grid probes")
    add_slews, add_loads = set(), set()
    for (axis, at, task), result in zip(probes, measured):
        for kind in ("delay", "slew"):
            direct = result[kind][0][0]
            estimate = interpolate(slews, loads, tables[task.output_edge][kind], task.slews[0], task.loads[0])
            if misses(direct, estimate):
                (add_slews if axis == "slew" else add_loads).add(at)
    if not add_slews and not add_loads:
        # the bend is in both axes together, so both midpoints go in
        add_slews = {i for i, _ in suspects}
        add_loads = {j for _, j in suspects}
    new_slews = sorted(set(slews) | {round((slews[i] + slews[i + 1]) / 2, 4) for i in add_slews})
    new_loads = sorted(set(loads) | {round((loads[j] + loads[j + 1]) / 2, 4) for j in add_loads})
    return new_slews, new_loads, worst, len(suspects)


def geometric_midpoints(index):
    return [round(math.sqrt(low * high), 1) for low, high in zip(index, index[1:])]


def check_points(data_index, clock_index):
    """Midpoints of every interval along each index line, and the centre of every cell: (axis, interval, data slew, clock slew)."""
    data_middles, clock_middles = geometric_midpoints(data_index), geometric_midpoints(clock_index)
    points = [("clock", j, x, y) for x in data_index for j, y in enumerate(clock_middles)]
    points += [("data", i, x, y) for i, x in enumerate(data_middles) for y in clock_index]
    points += [("both", (i, j), x, y) for i, x in enumerate(data_middles) for j, y in enumerate(clock_middles)]
    return points


def constraint_groups(name, cell, corner, header, grid, load, jobs):
    """Setup and hold tables, checked between index points and grown where interpolation misses by more than the bound."""
    edge = "rising" if cell["active"] == "rise" else "falling"
    groups = {kind: {"data": list(grid["constraint_slew"]), "clock": list(grid["constraint_slew"]),
                     "known": {"rise": {}, "fall": {}}, "history": [], "open": True} for kind in ("setup", "hold")}
    for round_number in range(CONSTRAINT_ROUNDS + 1):
        keys = [(kind, data_edge) for kind, group in groups.items() if group["open"] for data_edge in ("rise", "fall")]
        tasks = [ch.ConstraintTask(name, corner, header, kind, data_edge, tuple(groups[kind]["data"]), tuple(groups[kind]["clock"]),
                                   load, tuple(groups[kind]["known"][data_edge].items())) for kind, data_edge in keys]
        tables = dict(zip(keys, spice.fan_out(ch.constraint_table, tasks, jobs, f"{name} constraints")))
        for (kind, data_edge), task in zip(keys, tasks):
            group = groups[kind]
            group[data_edge] = tables[kind, data_edge]
            for i, x in enumerate(group["data"]):
                for j, y in enumerate(group["clock"]):
                    group["known"][data_edge][x, y] = tables[kind, data_edge]["values"][i][j]

        checks, places = [], []
        for (kind, data_edge), task in zip(keys, tasks):
            group = groups[kind]
            points = check_points(group["data"], group["clock"])
            values = tables[kind, data_edge]["values"]
            checks.append(ch.ConstraintCheck(task, tuple((x, y, interpolate(group["data"], group["clock"], values, x, y))
                                                         for _, _, x, y in points), CONSTRAINT_BOUND))
            places.append(points)
        found = spice.fan_out(ch.constraint_check, checks, jobs, f"{name} constraint check")

        for kind in [kind for kind, group in groups.items() if group["open"]]:
            group, missed = groups[kind], []
            for (key_kind, data_edge), points, results in zip(keys, places, found):
                if key_kind != kind:
                    continue
                missed += [(place, data_edge, result) for place, result in zip(points, results)
                           if not (result["passes_above"] and result["fails_below"])]
            group["history"].append({"data_index": list(group["data"]), "clock_index": list(group["clock"]),
                                     "points_checked": 2 * len(check_points(group["data"], group["clock"])),
                                     "missed": [f"{data_edge} at data {result['data_slew']:g} ps, clock {result['clock_slew']:g} ps: table "
                                                f"{result['table']:.2f} ps " + ("optimistic" if not result["passes_above"] else "pessimistic")
                                                + f" by more than {CONSTRAINT_BOUND:g} ps" for (_, _, _, _), data_edge, result in missed]})
            if not missed:
                group["open"] = False
                continue
            if round_number == CONSTRAINT_ROUNDS:
                raise ch.CharacterizeError(f"{name} {kind} at {corner.name}: interpolation still misses after {CONSTRAINT_ROUNDS} rounds: "
                                           + "; ".join(group["history"][-1]["missed"]))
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
    for kind, group in groups.items():
        constraints.append({"pin": cell["data"], "related_pin": cell["clock"], "timing_type": f"{kind}_{edge}",
                            "index_1": group["data"], "index_2": group["clock"],
                            "rise_constraint": group["rise"]["values"], "fall_constraint": group["fall"]["values"],
                            "check": group["history"]})
    return constraints


def characterize_cell(name, corner, grid, jobs, refine_grid=True):
    cell = config.cell(name)
    header = tuple(kit.read_header().items())
    started = time.monotonic()
    slews, loads = list(grid["delay_slew"]), list(loads_for(cell, grid))
    history = []
    for round_number in range(REFINE_ROUNDS + 1):
        results = spice.fan_out(ch.delay_table, delay_tasks(name, cell, corner, header, slews, loads), jobs, f"{name} delay")
        tables = dict(zip(("rise", "fall"), results))
        if not refine_grid:
            break
        new_slews, new_loads, worst, suspects = refine(name, cell, corner, header, slews, loads, tables, jobs,
                                                        round_number < REFINE_ROUNDS)
        history.append({"slews": slews, "loads": loads, "worst_centre_miss_pct": round(100 * worst, 3), "cells_missing": suspects})
        # the last round's table is checked but not grown again
        if (new_slews, new_loads) == (slews, loads) or round_number == REFINE_ROUNDS:
            break
        slews, loads = new_slews, new_loads

    arcs = []
    for arc in ARCS[cell["kind"]](cell):
        arcs.append(arc | {"index_1": slews, "index_2": loads,
                           "cell_rise": tables["rise"]["delay"], "rise_transition": tables["rise"]["slew"],
                           "cell_fall": tables["fall"]["delay"], "fall_transition": tables["fall"]["slew"]})

    constraints = constraint_groups(name, cell, corner, header, grid, loads[0], jobs) if cell["kind"] == "flop" else []

    pins = {}
    inputs, outputs = ch.arc_pins(name, cell)
    middle = grid["delay_slew"][len(grid["delay_slew"]) // 2]
    tasks = [ch.CapacitanceTask(name, corner, header, pin, middle, loads[0]) for pin in inputs]
    for pin, found in zip(inputs, spice.fan_out(ch.capacitance, tasks, jobs, f"{name} capacitance")):
        pins[pin] = {"direction": "input"} | found
    for pin in outputs:
        pins[pin] = {"direction": "output", "max_capacitance": loads[-1]}

    return cell | {"cell": name, "corner": {"name": corner.name, "vdd": corner.vdd, "temp": corner.temp},
            "area": kit.area(name), "pins": pins, "arcs": arcs, "constraints": constraints,
            "grid": history, "seconds": round(time.monotonic() - started, 1)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jig_orbit.run", description="characterise cells at one corner")
    parser.add_argument("--profile", choices=("sample", "release"), default="release")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--cell", action="append", required=True)
    parser.add_argument("--out", required=True, help="folder for <cell>.json")
    parser.add_argument("-j", "--jobs", type=int)
    parser.add_argument("--no-refine", action="store_true")
    parser.add_argument("--run", default="", help="name of the run, written into the results")
    args = parser.parse_args(argv)
    try:
        corner = config.corner(args.corner)
        grid = profile(args.profile)
        out = Path(args.out).resolve()
        out.mkdir(parents=True, exist_ok=True)
        for name in args.cell:
            result = characterize_cell(name, corner, grid, args.jobs, not args.no_refine)
            result["run"] = args.run or f"jig_orbit.run --profile {args.profile} --corner {corner.name}"
            (out / f"{name}.json").write_text(json.dumps(result, indent=1))
            print(f"{name} at {corner.name}: {result['seconds']} s", file=sys.stderr)
    except (config.ConfigError, kit.KitError, ch.CharacterizeError, spice.SpiceError) as error:
        print(f"jig_orbit.run: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
