import argparse
import dataclasses
import sys

from ..engine import cells, config, decks, kit, spice
from . import constraints, run, search, stimulus
from .interpolate import lookup

FINE = 0.02  # ps, stop of the bisection that the search is compared with
FINE_STEPS = 40
PLACEMENT_BOUND = 0.1  # ps, least move of a hold value that counts against the shared placement


def parse_pair(text):
    try:
        data, clock = (float(part) for part in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a data slew and a clock slew, such as 40,5") from None
    return data, clock


def parse_index(text):
    try:
        index = [float(part) for part in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of slews, such as 5,40,320") from None
    if len(index) < 2 or index != sorted(set(index)) or index[0] <= 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not a rising list of at least two slews above 0")
    return index


def compare(runner, job):
    """The product's table over the index, then a fine bisection at each chosen point with the table's own references."""
    task, points = job
    table = constraints.constraint_table(runner, task)
    cell = config.cell(task.cell)
    check = constraints.task_check(cell, task)
    runner.load(decks.render("edge", task.cell, task.corner, dict(task.header), cells.inputs(cell), cells.outputs(cell)),
                f"searchcheck/{task.cell}/{task.corner.name}/{task.kind}/{check.pin}/{task.variant}/{task.data_edge}")
    shared = dataclasses.replace(task, references=table["references"])
    races = constraints.Races(runner, cell, shared, cells.outputs(cell)[0], f"{task.kind} {check.pin} {task.data_edge} fine")
    rows = []
    for data_slew, clock_slew in points:
        race = races(data_slew, clock_slew)
        low, high = search.first_bracket(data_slew, clock_slew)
        try:
            value, _, trials = search.bisect(race.passes, low, high, FINE, FINE_STEPS)
        except search.BracketError as error:
            raise stimulus.CharacterizeError(f"{task.cell} at {task.corner.name}, {task.kind} {check.pin} {task.data_edge}, "
                                                 f"data slew {data_slew:g} ps, clock slew {clock_slew:g} ps, fine bisection: {error}") from None
        searched = table["values"][task.data_slews.index(data_slew)][task.clock_slews.index(clock_slew)]
        rows.append({"data_slew": data_slew, "clock_slew": clock_slew, "search": searched, "fine": value, "fine_trials": trials})
    points_searched = len(task.data_slews) * len(task.clock_slews)
    return {"rows": rows, "trials": table["trials"], "references": len(table["references"]), "points": points_searched}


def spread(runner, job):
    """Reference delays at every slew of the index that the reference does not follow, and at QUICK, for each slew that it follows."""
    task, step_slew = job
    cell = config.cell(task.cell)
    runner.load(decks.render("edge", task.cell, task.corner, dict(task.header), cells.inputs(cell), cells.outputs(cell)),
                f"searchcheck/{task.cell}/{task.corner.name}/{task.kind}/{task.data_edge}/spread")
    latch = constraints.task_check(cell, task).race == "latch"
    others = sorted(set(task.clock_slews if latch else task.data_slews) | {stimulus.QUICK})
    rows = []
    for slew in task.data_slews if latch else task.clock_slews:
        delays = []
        for other in others:
            data_slew, clock_slew = (slew, other) if latch else (other, slew)
            point = f"spread, data slew {data_slew:g} ps, clock slew {clock_slew:g} ps"
            delays.append(constraints.relaxed_reference(runner, cell, task, data_slew, clock_slew, cells.outputs(cell)[0], point,
                                                         step_slew).delay)
        rows.append({"slew": slew, "others": others, "delays": delays, "follows": "data" if latch else "clock"})
    return rows


class Counted:
    """A race's pass test that runs each gap once and counts the gaps that it ran; `known` gaps are not run."""

    def __init__(self, passes, known=()):
        self.passes, self.known, self.runs = passes, dict(known), 0

    def __call__(self, gap):
        if gap not in self.known:
            self.known[gap] = self.passes(gap)
            self.runs += 1
        return self.known[gap]


def ambiguous(value, failing, estimate, bound):
    """Whether a line of the check, `bound` either side of `estimate`, lies within the search's stop of its passing end."""
    width = max(search.RESOLUTION, value - failing)
    return any(abs(value - line) <= width for line in (estimate - bound, estimate + bound))


def decided(runner, task):
    """The product's table, then at each of its check points the decided check and a full search from the first-point
    bracket, with the table's reference runs. A searched value near a line of the check is bisected on to FINE."""
    table = constraints.constraint_table(runner, task)
    cell = config.cell(task.cell)
    check = constraints.task_check(cell, task)
    runner.load(decks.render("edge", task.cell, task.corner, dict(task.header), cells.inputs(cell), cells.outputs(cell)),
                f"searchcheck/{task.cell}/{task.corner.name}/{task.kind}/{check.pin}/{task.variant}/{task.data_edge}/decided")
    shared = dataclasses.replace(task, references=table["references"])
    races = constraints.Races(runner, cell, shared, cells.outputs(cell)[0], f"{task.kind} {check.pin} {task.data_edge} decided")
    rows = []
    for _, _, data_slew, clock_slew in run.check_points(task.data_slews, task.clock_slews):
        estimate = lookup(task.data_slews, task.clock_slews, table["values"], data_slew, clock_slew)
        row = {"data_slew": data_slew, "clock_slew": clock_slew, "table": estimate}
        try:
            race = races(data_slew, clock_slew)
            trial = Counted(race.passes)
            row |= constraints.decide(trial, estimate, run.CONSTRAINT_BOUND) | {"decided_trials": trial.runs}
            low, high = search.first_bracket(data_slew, clock_slew)
            value, failing, trials = search.search(race.margin, low, high, search.reach(data_slew, clock_slew))
            row |= {"search": value, "search_trials": trials}
            if ambiguous(value, failing, estimate, run.CONSTRAINT_BOUND):
                fine = Counted(race.passes, {value: True, failing: False})
                row |= {"fine": search.bisect(fine, failing, value, FINE, FINE_STEPS)[0], "fine_trials": fine.runs}
        except (stimulus.CharacterizeError, spice.SpiceError) as error:
            # the point is listed as undecided and fails the command, and the other points still run
            row["error"] = str(error)
        rows.append(row)
    return {"rows": rows, "table_trials": table["trials"], "table_points": len(task.data_slews) * len(task.clock_slews),
            "references": races.runs}


def placement(runner, job):
    """Hold values bisected to FINE with the relaxing data edge at the point's own data slew and at the table's largest
    data slew, both from the first-point bracket and with one reference run."""
    task, points = job
    cell = config.cell(task.cell)
    check = constraints.task_check(cell, task)
    runner.load(decks.render("edge", task.cell, task.corner, dict(task.header), cells.inputs(cell), cells.outputs(cell)),
                f"searchcheck/{task.cell}/{task.corner.name}/{task.kind}/{check.pin}/{task.variant}/{task.data_edge}/placement")
    name = f"{task.kind} {check.pin} {task.data_edge} placement"
    output = cells.outputs(cell)[0]
    races = constraints.Races(runner, cell, task, output, name)
    rows = []
    for data_slew, clock_slew in points:
        shared = races(data_slew, clock_slew)
        own = constraints.Race(runner, cell, task, data_slew, clock_slew, output,
                               f"{name}, data slew {data_slew:g} ps, clock slew {clock_slew:g} ps, own relaxing slew",
                               shared.relaxed, relaxed_slew=data_slew)
        low, high = search.first_bracket(data_slew, clock_slew)
        row = {"data_slew": data_slew, "clock_slew": clock_slew, "relaxed_slew": shared.relaxed_slew}
        for key, race in (("own", own), ("shared", shared)):
            try:
                value, _, trials = search.bisect(race.passes, low, high, FINE, FINE_STEPS)
            except search.BracketError as error:
                raise stimulus.CharacterizeError(f"{task.cell} at {task.corner.name}, {name}, data slew {data_slew:g} ps, "
                                                     f"clock slew {clock_slew:g} ps, {key} relaxing slew: {error}") from None
            row |= {key: value, f"{key}_trials": trials}
        rows.append(row)
    return rows


def flop_holds(tasks):
    found = [task for task in tasks if task.kind == "hold" and constraints.task_check(config.cell(task.cell), task).race == "clocked"]
    if not found:
        raise config.ConfigError("no flip-flop hold table matches the given cell, pin and kind")
    return found


def tasks_for(args, corner, header):
    found = []
    for name in args.cell:
        cell = config.cell(name)
        load = run.loads_for(cell, run.profile("release"))[0]
        for check in cells.checks(cell):
            if args.pin and check.pin != args.pin or args.kind and check.kind != args.kind:
                continue
            for variant in range(len(check.variants)):
                for edge in args.edge or run.EDGES:
                    found.append(constraints.ConstraintTask(name, corner, header, check.kind, edge, tuple(args.index), tuple(args.index),
                                                             load, pin=check.pin, variant=variant))
    if not found:
        raise config.ConfigError("no constraint table matches the given cell, pin and kind")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jig_orbit.tables.searchcheck",
                                     description="compare the constraint search with a bisection to 0.02 ps at chosen points")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--cell", action="append", required=True)
    parser.add_argument("--pin")
    parser.add_argument("--kind", choices=("setup", "hold"))
    parser.add_argument("--edge", action="append", choices=run.EDGES, help="data edge; both when not given")
    parser.add_argument("--index", type=parse_index, default=[5.0, 40.0, 320.0], help="data and clock slew index of the table")
    parser.add_argument("--point", type=parse_pair, action="append", help="data slew,clock slew; 5,5 40,40 320,5 when not given")
    modes = parser.add_mutually_exclusive_group()
    modes.add_argument("--spread", action="store_true", help="print the reference delay over the data slews instead")
    modes.add_argument("--decided", action="store_true",
                       help="at every check point of the index, run the decided check and a full search instead")
    modes.add_argument("--placement", action="store_true",
                       help="bisect flip-flop hold points with the relaxing edge at their own and at the largest data slew instead")
    parser.add_argument("--step-slew", type=float, help="with --spread, the slew that sets the time step of every reference run")
    parser.add_argument("-j", "--jobs", type=int)
    args = parser.parse_args(argv)
    points = args.point or [(5.0, 5.0), (40.0, 40.0), (320.0, 5.0)]
    if args.decided:
        points = []
    elif args.placement and not args.point:
        # every data slew at which the relaxing edge moved, at every clock slew
        points = [(data_slew, clock_slew) for data_slew in args.index[:-1] for clock_slew in args.index]
    try:
        if args.decided and args.point:
            raise config.ConfigError("--decided runs every check point of the index and takes no --point")
        corner = config.corner(args.corner)
        for name in args.cell:
            config.cell(name)
        kit.check_inputs(args.cell)
        for data_slew, clock_slew in points:
            if data_slew not in args.index or clock_slew not in args.index:
                raise config.ConfigError(f"point {data_slew:g},{clock_slew:g} is not on the index {args.index}")
        header = tuple(kit.read_header().items())
        tasks = tasks_for(args, corner, header)
        if args.spread:
            return print_spread(tasks, spice.fan_out(spread, [(task, args.step_slew) for task in tasks], args.jobs, "reference spread"))
        if args.decided:
            return print_decided(tasks, spice.fan_out(decided, tasks, args.jobs, "decided check"))
        if args.placement:
            tasks = flop_holds(tasks)
            return print_placement(tasks, spice.fan_out(placement, [(task, tuple(points)) for task in tasks], args.jobs, "hold placement"))
        results = spice.fan_out(compare, [(task, tuple(points)) for task in tasks], args.jobs, "search check")
    except (config.ConfigError, kit.KitError, stimulus.CharacterizeError, spice.SpiceError) as error:
        print(f"jig_orbit.tables.searchcheck: {error}", file=sys.stderr)
        return 1
    return print_comparison(tasks, results)


def label(task):
    return f"{task.cell} {task.pin} {task.kind} {task.data_edge} (side state {task.variant})"


def print_comparison(tasks, results):
    worst, misses, fine, searched, references, points = 0.0, 0, [], 0, 0, 0
    print(f"{'table':<48} {'data':>6} {'clock':>6} {'search':>9} {'fine':>9} {'diff':>7} {'fine runs':>9}")
    for task, result in zip(tasks, results):
        for row in result["rows"]:
            difference = row["search"] - row["fine"]
            worst = max(worst, abs(difference))
            misses += abs(difference) > search.RESOLUTION
            fine.append(row["fine_trials"])
            print(f"{label(task):<48} {row['data_slew']:>6g} {row['clock_slew']:>6g} {row['search']:>9.3f} {row['fine']:>9.3f} "
                  f"{difference:>+7.3f} {row['fine_trials']:>9d}")
        searched += result["trials"]
        references += result["references"]
        points += result["points"]
    print(f"worst difference {worst:.3f} ps, {misses} point(s) more than {search.RESOLUTION:g} ps apart")
    print(f"search: {searched / points:.2f} transients a point ({searched} over {points} points, of which {references} "
          f"reference runs), fine bisection: {sum(fine) / len(fine):.2f} transients a point, reference run not counted")
    return 1 if misses else 0


def print_spread(tasks, results):
    worst = 0.0
    for task, rows in zip(tasks, results):
        for row in rows:
            delays = row["delays"]
            worst = max(worst, max(delays) - min(delays))
            other = "clock" if row["follows"] == "data" else "data"
            listed = ", ".join(f"{slew:g}: {delay:.3f}" for slew, delay in zip(row["others"], delays))
            print(f"{label(task)}, {row['follows']} slew {row['slew']:g} ps: reference over {other} slews {listed} ps, "
                  f"spread {max(delays) - min(delays):.3f} ps")
    print(f"largest spread {worst:.3f} ps")
    return 0


def decision(row):
    if "aborted" in row:
        return "aborted"
    if not row["passes_above"]:
        return "miss above"
    if not row["fails_below"]:
        return "miss below"
    return "holds"


def verdict(row, bound):
    """The distance of the searched value, or of the fine one where it was run, from the table, whether it lies within
    the bound, and whether the decided check held. A least passing gap exactly `bound` earlier passes there, so it is out."""
    distance = row.get("fine", row["search"]) - row["table"]
    return distance, -bound < distance <= bound, decision(row) == "holds"


def print_decided(tasks, results, bound=run.CONSTRAINT_BOUND):
    counts = {(False, False): 0, (True, True): 0, (True, False): 0, (False, True): 0}
    listed = {(True, False): [], (False, True): [], "error": []}
    widest, nearest, largest = None, None, None
    trials = {"decided": 0, "search": 0, "fine": 0}
    points = fine_points = table_trials = table_points = references = 0
    print(f"{'table':<48} {'data':>6} {'clock':>6} {'table':>8} {'search':>8} {'fine':>8} {'distance':>8} {'check':<11}")
    for task, result in zip(tasks, results):
        for row in result["rows"]:
            where = f"{label(task)} at data {row['data_slew']:g} ps, clock {row['clock_slew']:g} ps"
            if "error" in row:
                listed["error"].append(f"{where}, table {row['table']:.3f} ps: {row['error']}")
                print(f"{label(task):<48} {row['data_slew']:>6g} {row['clock_slew']:>6g} {row['table']:>8.3f} undecided: {row['error']}")
                continue
            distance, within, held = verdict(row, bound)
            counts[within, held] += 1
            fine = f"{row['fine']:>8.3f}" if "fine" in row else f"{'':>8}"
            values = (f"table {row['table']:.3f} ps, search {row['search']:.3f} ps" + (f", fine {row['fine']:.3f} ps" if "fine" in row else "")
                      + f", distance {distance:+.3f} ps, check {decision(row)}" + (f" ({row['aborted']})" if "aborted" in row else ""))
            if (within, held) in listed:
                listed[within, held].append(f"{where}: {values}")
            if held and (widest is None or abs(distance) > abs(widest[0])):
                widest = (distance, where)
            if not held and (nearest is None or abs(distance) < abs(nearest[0])):
                nearest = (distance, where)
            if largest is None or abs(distance) > abs(largest[0]):
                largest = (distance, where)
            points += 1
            trials["decided"] += row["decided_trials"]
            trials["search"] += row["search_trials"]
            if "fine" in row:
                fine_points += 1
                trials["fine"] += row["fine_trials"]
            print(f"{label(task):<48} {row['data_slew']:>6g} {row['clock_slew']:>6g} {row['table']:>8.3f} {row['search']:>8.3f} {fine} "
                  f"{distance:>+8.3f} {decision(row):<11}")
        table_trials += result["table_trials"]
        table_points += result["table_points"]
        references += result["references"]

    print(f"more than {bound:g} ps from the table: {counts[False, False]} failed the check, {counts[False, True]} passed it (disagreements)")
    print(f"within {bound:g} ps of the table: {counts[True, True]} passed the check, {counts[True, False]} failed it")
    print(f"undecided: {len(listed['error'])}")
    if largest is not None:
        print(f"largest distance {largest[0]:+.3f} ps, {largest[1]}")
    if widest is not None:
        print(f"largest distance of a point that passed {widest[0]:+.3f} ps, {widest[1]}")
    if nearest is not None:
        print(f"least distance of a point that failed {nearest[0]:+.3f} ps, {nearest[1]}")
    if points:
        print(f"decided check: {trials['decided'] / points:.2f} transients a point, full search: {trials['search'] / points:.2f}, "
              f"over {points} points; fine bisection: {trials['fine'] / max(fine_points, 1):.2f} more at each of {fine_points} points; "
              f"{references} reference runs at check point slews not counted")
    if table_points:
        print(f"table search: {table_trials / table_points:.2f} transients a point, reference runs included")
    for text in listed[False, True]:
        print(f"disagreement: {text}")
    for text in listed[True, False]:
        print(f"failed within the bound: {text}")
    for text in listed["error"]:
        print(f"undecided: {text}")
    return 1 if counts[False, True] or listed["error"] or not points else 0


def print_placement(tasks, results):
    largest, moved = None, []
    print(f"{'table':<48} {'data':>6} {'clock':>6} {'own':>9} {'shared':>9} {'shared-own':>10} {'runs':>9}")
    for task, rows in zip(tasks, results):
        for row in rows:
            difference = row["shared"] - row["own"]
            where = f"{label(task)} at data {row['data_slew']:g} ps, clock {row['clock_slew']:g} ps"
            if largest is None or abs(difference) > abs(largest[0]):
                largest = (difference, where)
            if abs(difference) >= PLACEMENT_BOUND:
                moved.append(f"{where}: own relaxing slew {row['own']:.3f} ps, relaxing slew {row['relaxed_slew']:g} ps "
                             f"{row['shared']:.3f} ps, difference {difference:+.3f} ps")
            print(f"{label(task):<48} {row['data_slew']:>6g} {row['clock_slew']:>6g} {row['own']:>9.3f} {row['shared']:>9.3f} "
                  f"{difference:>+10.3f} {row['own_trials']:>4d}/{row['shared_trials']:<4d}")
    if largest is None:
        print("no hold point was bisected")
        return 1
    print(f"largest difference {largest[0]:+.3f} ps, {largest[1]}")
    print(f"{len(moved)} point(s) moved by {PLACEMENT_BOUND:g} ps or more")
    for text in moved:
        print(f"moved: {text}")
    return 1 if moved else 0


if __name__ == "__main__":
    sys.exit(main())
