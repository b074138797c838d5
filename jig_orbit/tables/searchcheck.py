import argparse
import dataclasses
import sys

from ..engine import cells, config, decks, kit, spice
from . import constraints, run, search, stimulus

FINE = 0.02  # ps, stop of the bisection that the search is compared with
FINE_STEPS = 40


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
    parser.add_argument("--spread", action="store_true", help="print the reference delay over the data slews instead")
    parser.add_argument("--step-slew", type=float, help="with --spread, the slew that sets the time step of every reference run")
    parser.add_argument("-j", "--jobs", type=int)
    args = parser.parse_args(argv)
    points = args.point or [(5.0, 5.0), (40.0, 40.0), (320.0, 5.0)]
    try:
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


if __name__ == "__main__":
    sys.exit(main())
