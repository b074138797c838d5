import argparse
import json
import math
import sys
import time
from pathlib import Path

import numpy as np

from ..engine import cells, config, jsonfile, kit, spice
from . import constraints, measure, stimulus
from .interpolate import lookup

GRID_BOUND = 0.02
REFINE_ROUNDS = 3
CONSTRAINT_BOUND = 2.0  # ps
CONSTRAINT_ROUNDS = 5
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
    """A function of (slews, loads) giving both edges' delay and slew tables, the slowest side state kept point by point.

    With `known`, a map of (side state, edge) to {(slew, load): (delay, slew)}, only the points that it lacks are run,
    and each new point is added to it."""
    states = range(len(arc.variants))

    def measured(slews, loads, label, known=None):
        known = {} if known is None else known
        held = {(variant, edge): known.setdefault((variant, edge), {}) for variant in states for edge in EDGES}

        # one task a load column, so that the columns of a table share the workers and the points of a column share
        # one settling run
        keys = [(variant, edge, load) for variant in states for edge in EDGES for load in loads
                if any((slew, load) not in held[variant, edge] for slew in slews)]
        tasks = [measure.TableTask(name, corner, header, edge, tuple(slews), (load,), arc_number, variant,
                                        tuple(((slew, load), held[variant, edge][slew, load]) for slew in slews if (slew, load) in held[variant, edge]))
                 for variant, edge, load in keys]
        if tasks:
            found = spice.fan_out(measure.delay_table, tasks, jobs, f"{name} {arc.related_pin}-{arc.pin} {label}")
            for (variant, edge, load), table in zip(keys, found):
                for slew, (delay,), (out_slew,) in zip(slews, table["delay"], table["slew"]):
                    held[variant, edge][slew, load] = (delay, out_slew)
        return {edge: {kind: measure.worst_of([[[held[variant, edge][slew, load][position] for load in loads] for slew in slews]
                                                    for variant in states])
                       for position, kind in enumerate(("delay", "slew"))} for edge in EDGES}
    return measured


def refine(measured, slews, loads, tables, grow=True):
    """Direct runs at the middle of every table cell; an axis whose interval misses linear interpolation by
    more than the bound gets its midpoint added. Returns the new indices, the worst miss seen and the cells missing."""
    centres = measured(midpoints(slews), midpoints(loads), "grid check")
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
            direct = measured([x], [y], "grid probe")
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


def extended(old, new, what):
    """`new`, checked to hold every point of `old`."""
    if lost := sorted(set(old) - set(new)):
        raise stimulus.CharacterizeError(f"{what}: the new index drops {', '.join(f'{value:g}' for value in lost)}, "
                                             "so points of another index would be mixed into the table")
    return sorted(new)


class ArcBuild:
    """One arc at one corner: its index, every point run so far in each side state and edge, and its grid history."""

    def __init__(self, name, number, arc, corner, header, jobs, slews, loads):
        self.name, self.arc, self.corner = name, arc, corner
        self.measure = arc_measure(name, number, arc, corner, header, jobs)
        self.slews, self.loads = list(slews), list(loads)
        self.known, self.history, self.checked, self.tables = {}, [], None, None

    @property
    def index(self):
        return list(self.slews), list(self.loads)

    def extend(self, index):
        what = f"{self.name} {self.arc.related_pin} to {self.arc.pin} at {self.corner.name}"
        self.slews, self.loads = extended(self.slews, index[0], what), extended(self.loads, index[1], what)

    def fill(self):
        """The tables on the current index, running only the points not yet known."""
        self.tables = self.measure(self.slews, self.loads, "delay", self.known)

    def check(self, grow):
        """The index that refinement grows the table to, or None where interpolation holds at every cell centre."""
        slews, loads, worst, suspects = refine(self.measure, self.slews, self.loads, self.tables, grow)
        self.history.append({"slews": list(self.slews), "loads": list(self.loads), "worst_centre_miss_pct": round(100 * worst, 3),
                             "cells_missing": suspects})
        if not suspects:
            self.checked = self.index
            return None
        return slews, loads

    def failure(self, rounds):
        last = self.history[-1]
        return stimulus.CharacterizeError(f"{self.name} {self.arc.related_pin} to {self.arc.pin} at {self.corner.name}: linear "
                                              f"interpolation still misses the centre runs by up to {last['worst_centre_miss_pct']:.2f} % "
                                              f"in {last['cells_missing']} table cells after {rounds} rounds")

    def entry(self):
        arc, tables = self.arc, self.tables
        return {"pin": arc.pin, "related_pin": arc.related_pin, "timing_type": arc.timing_type, "timing_sense": arc.timing_sense,
                "index_1": list(self.slews), "index_2": list(self.loads),
                "cell_rise": tables["rise"]["delay"], "rise_transition": tables["rise"]["slew"],
                "cell_fall": tables["fall"]["delay"], "fall_transition": tables["fall"]["slew"],
                "side_states": len(arc.variants), "grid": self.history} | self.state_tables()

    def state_tables(self):
        """Each side state's own tables, where the written ones keep the larger of several, so that the scaling model
        can fit each state on its own."""
        if len(self.arc.variants) == 1:
            return {}
        keys = {("rise", 0): "cell_rise", ("rise", 1): "rise_transition", ("fall", 0): "cell_fall", ("fall", 1): "fall_transition"}
        return {"state_tables": [{key: [[self.known[variant, edge][slew, load][position] for load in self.loads] for slew in self.slews]
                                  for (edge, position), key in keys.items()} for variant in range(len(self.arc.variants))]}


def settle_arcs(builds, rounds):
    """Run, check and grow each arc until its check holds; the last of `rounds` growths is checked and not grown again.
    A table whose current index has already passed its check at this corner is not checked again."""
    for build in builds:
        for round_number in range(rounds + 1):
            build.fill()
            if build.checked == build.index:
                break
            grown = build.check(round_number < rounds)
            if grown is None:
                break
            if round_number == rounds or grown == build.index:
                raise build.failure(rounds)
            build.extend(grown)


def arc_builds(name, cell, corner, header, grid, jobs, refine_grid, fixed=None):
    """Delay and slew tables of every arc. With `fixed` indices (shared by every corner) the grid is checked once and not grown."""
    builds = []
    for number, arc in enumerate(cells.arcs(cell)):
        index = (fixed[number]["index_1"], fixed[number]["index_2"]) if fixed else (grid["delay_slew"], loads_for(cell, grid))
        builds.append(ArcBuild(name, number, arc, corner, header, jobs, *index))
    if refine_grid:
        settle_arcs(builds, 0 if fixed else REFINE_ROUNDS)
    else:
        for build in builds:
            build.fill()
    return builds


def arc_tables(name, cell, corner, header, grid, jobs, refine_grid, fixed=None):
    return [build.entry() for build in arc_builds(name, cell, corner, header, grid, jobs, refine_grid, fixed)]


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


# terms of the bracket centre's model, in the order in which corners admit them
CENTRE_TERMS = (lambda u, t: 1.0, lambda u, t: u, lambda u, t: t, lambda u, t: u * t, lambda u, t: u * u, lambda u, t: t * t,
                lambda u, t: u * u * t, lambda u, t: u * t * t, lambda u, t: u * u * t * t)


def centre_value(known, corner, nominal):
    """A constraint at `corner` from its values at the corners built before, [(corner, value)], by least squares on
    CENTRE_TERMS with u = ln(V / V0) and t = (T - T0) / 100. A term is taken, in order, where it raises the rank of the
    corners' design matrix, so corners of one supply fit in t alone. Fewer than three corners give the last value."""
    if len(known) < 3:
        return known[-1][1]
    supply, temperature = nominal
    place = lambda at: (math.log(at.vdd / supply), (at.temp - temperature) / 100.0)
    terms, columns = [], []
    for term in CENTRE_TERMS:
        column = [term(*place(at)) for at, _ in known]
        if len(terms) < len(known) and np.linalg.matrix_rank(np.array(columns + [column]).T) == len(terms) + 1:
            terms.append(term)
            columns.append(column)
    coefficients = np.linalg.lstsq(np.array(columns).T, np.array([value for _, value in known]), rcond=None)[0]
    return float(sum(coefficient * term(*place(corner)) for coefficient, term in zip(coefficients, terms)))


def model_centres(built, corner, nominal):
    """Bracket centres at `corner` from every corner built before, [(corner, constraint entries)], in build order, by
    (pin, kind) and edge as `corner_centres` gives them. A point takes only the corners that hold it."""
    found = {}
    for at, entries in built:
        for key, edges in corner_centres(entries).items():
            for edge, points in edges.items():
                for point, value in points:
                    found.setdefault((key, edge), {}).setdefault(point, []).append((at, value))
    centres = {}
    for (key, edge), points in found.items():
        centres.setdefault(key, {})[edge] = tuple((point, centre_value(known, corner, nominal)) for point, known in points.items())
    return centres


def grown_index(data, clock, missed):
    """The indices that a check's missed points add: the geometric midpoint of each bent interval, and both
    midpoints of a missed centre only where no edge of its cell missed."""
    data_middles, clock_middles = geometric_midpoints(data), geometric_midpoints(clock)
    bent_data = {at for axis, at in missed if axis == "data"}
    bent_clock = {at for axis, at in missed if axis == "clock"}
    data, clock = list(data), list(clock)
    for axis, at in missed:
        if axis == "both" and (at[0] in bent_data or at[1] in bent_clock):
            continue
        if axis in ("data", "both"):
            data.append(data_middles[at[0] if axis == "both" else at])
        if axis in ("clock", "both"):
            clock.append(clock_middles[at[1] if axis == "both" else at])
    return sorted(set(data)), sorted(set(clock))


class GroupBuild:
    """One setup or hold group at one corner: its index, every point bisected so far in each side state and edge, and its check history."""

    def __init__(self, name, check, corner, header, load, data, clock):
        self.name, self.check, self.corner, self.header, self.load = name, check, corner, header, load
        self.data, self.clock = list(data), list(clock)
        self.known, self.history, self.checked, self.tables, self.trials = {}, [], None, {}, 0
        self.references, self.centres, self.failing = {}, {}, {}

    @property
    def index(self):
        return list(self.data), list(self.clock)

    @property
    def key(self):
        return f"{self.check.pin}/{self.check.kind}"

    def extend(self, index):
        what = f"{self.name} {self.check.kind} of {self.check.pin} at {self.corner.name}"
        self.data, self.clock = extended(self.data, index[0], what), extended(self.clock, index[1], what)

    def states(self):
        return [(variant, edge) for variant in range(len(self.check.variants)) for edge in EDGES]

    def missing(self, variant, edge):
        known = self.known.get((variant, edge), {})
        return any((x, y) not in known for x in self.data for y in self.clock)

    def task(self, variant, edge):
        known = self.known.get((variant, edge), {})
        return constraints.ConstraintTask(self.name, self.corner, self.header, self.check.kind, edge, tuple(self.data), tuple(self.clock),
                                           self.load, tuple(((x, y), known[x, y]) for x in self.data for y in self.clock if (x, y) in known),
                                           self.check.pin, variant, centres=self.centres.get(edge, ()),
                                           references=self.references.get((variant, edge), ()))

    def failure(self, rounds):
        return stimulus.CharacterizeError(f"{self.name} {self.check.kind} of {self.check.pin} at {self.corner.name}: interpolation "
                                              f"still misses after {rounds} rounds: " + "; ".join(self.history[-1]["missed"]))

    def ends(self, variant, edge):
        """The passing and the failing end of the last bracket at every point of one side state and edge."""
        passing, failing = self.known[variant, edge], self.failing[variant, edge]
        return ([[passing[x, y] for y in self.clock] for x in self.data], [[failing[x, y] for y in self.clock] for x in self.data])

    def kept_failing(self, edge):
        """At every point, the failing end of the side state whose passing end is kept, the larger."""
        states = [self.ends(variant, edge) for variant in range(len(self.check.variants))]
        return [[max((passing[i][j], failing[i][j]) for passing, failing in states)[1] for j in range(len(self.clock))]
                for i in range(len(self.data))]

    def entry(self):
        check = self.check
        return {"pin": check.pin, "related_pin": check.related_pin, "timing_type": check.timing_type,
                "index_1": list(self.data), "index_2": list(self.clock),
                "rise_constraint": self.tables["rise"], "fall_constraint": self.tables["fall"],
                "rise_constraint_failing": self.kept_failing("rise"), "fall_constraint_failing": self.kept_failing("fall"),
                "side_states": len(check.variants), "search_trials": self.trials, "check": self.history} | self.state_tables()

    def state_tables(self):
        if len(self.check.variants) == 1:
            return {}
        return {"state_tables": [{f"{edge}_constraint{suffix}": ends
                                  for edge in EDGES for suffix, ends in zip(("", "_failing"), self.ends(variant, edge))}
                                 for variant in range(len(self.check.variants))]}


def fill_groups(name, builds, jobs):
    """Bisect, in one batch, every point of the groups' indices that is not yet known."""
    keys = [(build, variant, edge) for build in builds for variant, edge in build.states() if build.missing(variant, edge)]
    found = spice.fan_out(constraints.constraint_table, [build.task(variant, edge) for build, variant, edge in keys], jobs,
                          f"{name} constraints") if keys else []
    for (build, variant, edge), result in zip(keys, found):
        build.trials += result["trials"]
        build.references[variant, edge] = result["references"]
        known = build.known.setdefault((variant, edge), {})
        for i, x in enumerate(build.data):
            for j, y in enumerate(build.clock):
                known[x, y] = result["values"][i][j]
        failing = build.failing.setdefault((variant, edge), {})
        for (x, y), value in result["failing"]:
            failing[x, y] = value
    for build in builds:
        build.tables = {edge: measure.worst_of([[[build.known[variant, edge][x, y] for y in build.clock] for x in build.data]
                                                     for variant in range(len(build.check.variants))]) for edge in EDGES}


def check_groups(name, builds, jobs):
    """One two-sided test per check point and side state, in one batch; the kept table must bound the slowest state.
    Returns, for each group, the index that its misses grow it to, or None where it holds."""
    keys = [(build, variant, edge) for build in builds for variant, edge in build.states()]
    checks, places = [], []
    for build, variant, edge in keys:
        points = check_points(build.data, build.clock)
        table = build.tables[edge]
        checks.append(constraints.ConstraintCheck(build.task(variant, edge), tuple((x, y, lookup(build.data, build.clock, table, x, y))
                                                                                     for _, _, x, y in points), CONSTRAINT_BOUND))
        places.append(points)
    results = spice.fan_out(constraints.constraint_check, checks, jobs, f"{name} constraint check") if checks else []
    verdicts = {}
    for (build, variant, edge), points, result in zip(keys, places, results):
        for place, outcome in zip(points, result):
            entry = verdicts.setdefault((id(build), edge, place), {"above": True, "below": False, "outcome": outcome})
            entry["above"] = entry["above"] and outcome["passes_above"]
            entry["below"] = entry["below"] or bool(outcome["fails_below"])
            if "aborted" in outcome:
                entry["aborted"] = outcome["aborted"]

    grown = []
    for build in builds:
        missed = [(place, edge, entry) for (other, edge, place), entry in verdicts.items()
                  if other == id(build) and not (entry["above"] and entry["below"])]
        build.history.append({"data_index": list(build.data), "clock_index": list(build.clock),
                              "points_checked": len(check_points(build.data, build.clock)),
                              "missed": [f"{edge} at data {entry['outcome']['data_slew']:g} ps, clock {entry['outcome']['clock_slew']:g} ps: "
                                         f"table {entry['outcome']['table']:.2f} ps " + missed_text(entry) for _, edge, entry in missed]})
        if not missed:
            build.checked = build.index
            grown.append(None)
        else:
            grown.append(grown_index(build.data, build.clock, [(axis, at) for (axis, at, _, _), _, _ in missed]))
    return grown


def missed_text(entry):
    if "aborted" in entry:
        return f"undecided, a trial was aborted: {entry['aborted']}"
    return ("pessimistic" if entry["above"] else "optimistic") + f" by more than {CONSTRAINT_BOUND:g} ps"


def settle_groups(name, builds, jobs, rounds):
    """Bisect, check and grow every group until its check holds, at most `rounds` growths; the groups share each batch.
    A group whose current index has already passed its check at this corner is not checked again."""
    waiting = list(builds)
    for round_number in range(rounds + 1):
        fill_groups(name, waiting, jobs)
        waiting = [build for build in waiting if build.checked != build.index]
        still = []
        for build, grown in zip(waiting, check_groups(name, waiting, jobs)):
            if grown is None:
                continue
            if round_number == rounds or grown == build.index:
                raise build.failure(rounds)
            build.extend(grown)
            still.append(build)
        waiting = still
        if not waiting:
            break


def group_builds(name, cell, corner, header, grid, load, jobs, fixed=None, centres=None):
    """Setup and hold tables, the larger side state kept point by point, checked between index points and grown
    where interpolation misses by more than the bound. With `fixed` indices the check runs once and nothing grows.
    `centres` from `corner_centres` centre the search of every side state on another corner's kept table."""
    builds = []
    for check in cells.checks(cell):
        key = f"{check.pin}/{check.kind}"
        index = (fixed[key]["index_1"], fixed[key]["index_2"]) if fixed else (grid["constraint_slew"], grid["constraint_slew"])
        build = GroupBuild(name, check, corner, header, load, *index)
        build.centres = (centres or {}).get((check.pin, check.kind), {})
        builds.append(build)
    settle_groups(name, builds, jobs, 0 if fixed else CONSTRAINT_ROUNDS)
    return builds


def constraint_groups(name, cell, corner, header, grid, load, jobs, fixed=None, centres=None):
    return [build.entry() for build in group_builds(name, cell, corner, header, grid, load, jobs, fixed, centres)]


# pin capacitance

def capacitance_tasks(name, cell, corner, header, slews, load):
    """Every input at the middle slew of the delay index, the output at `load` (the smallest of the index)."""
    middle = slews[len(slews) // 2]
    return [measure.CapacitanceTask(name, corner, header, pin, middle, load) for pin in cells.inputs(cell)]


# whole cell

def pin_entries(name, cell, corner, header, grid, arcs, jobs):
    """Every input's capacitance at the lightest load of the arcs, and every output's max_capacitance, the largest load."""
    light = min(arc["index_2"][0] for arc in arcs)
    pins = {}
    tasks = capacitance_tasks(name, cell, corner, header, grid["delay_slew"], light)
    for task, found in zip(tasks, spice.fan_out(measure.capacitance, tasks, jobs, f"{name} capacitance")):
        pins[task.pin] = {"direction": "input"} | found
    for pin in cells.outputs(cell):
        pins[pin] = {"direction": "output", "max_capacitance": max(arc["index_2"][-1] for arc in arcs)}
    return pins


def cell_result(name, cell, corner, arcs, constraints, pins, seconds):
    return cell | {"cell": name, "corner": {"name": corner.name, "vdd": corner.vdd, "temp": corner.temp},
                   "area": kit.area(name), "pins": pins, "arcs": arcs, "constraints": constraints, "seconds": round(seconds, 1)}


def characterize_cell(name, corner, grid, jobs, refine_grid=True, fixed=None):
    cell = config.cell(name)
    header = tuple(kit.read_header().items())
    started = time.monotonic()
    arcs = arc_tables(name, cell, corner, header, grid, jobs, refine_grid, fixed and fixed["arcs"])
    light = min(arc["index_2"][0] for arc in arcs)
    constraints = constraint_groups(name, cell, corner, header, grid, light, jobs, fixed and fixed["constraints"])
    pins = pin_entries(name, cell, corner, header, grid, arcs, jobs)
    return cell_result(name, cell, corner, arcs, constraints, pins, time.monotonic() - started)


def shared_indices(path, names):
    shared = jsonfile.read(path, config.ConfigError, "not valid JSON")
    if not isinstance(shared, dict):
        raise config.ConfigError(f"{path}: not a map of cells to their indices")
    for name in names:
        if not isinstance(shared.get(name), dict) or not {"arcs", "constraints"} <= set(shared[name]):
            raise config.ConfigError(f"{path} holds no indices for {name}")
    return shared


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jig_orbit.tables.run", description="characterise cells at one corner")
    parser.add_argument("--profile", choices=("sample", "release"), default="release")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--cell", action="append", required=True)
    parser.add_argument("--out", required=True, help="folder for <cell>.json")
    parser.add_argument("-j", "--jobs", type=int)
    parser.add_argument("--no-refine", action="store_true")
    parser.add_argument("--run", default="", help="name of the run, written into the results")
    parser.add_argument("--index", help="indices shared by every corner, from jig_orbit.tables.index")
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
            result["run"] = args.run or f"jig_orbit.tables.run --profile {args.profile} --corner {corner.name}"
            out.mkdir(parents=True, exist_ok=True)
            temporary = out / f"{name}.json.tmp"
            temporary.write_text(json.dumps(result, indent=1))
            temporary.replace(out / f"{name}.json")
            print(f"{name} at {corner.name}: {result['seconds']} s", file=sys.stderr)
    except (config.ConfigError, kit.KitError, stimulus.CharacterizeError, spice.SpiceError) as error:
        print(f"jig_orbit.tables.run: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"jig_orbit.tables.run: {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
