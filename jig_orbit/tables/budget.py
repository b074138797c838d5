import argparse
import json
import os
import resource
import subprocess
import sys
import tempfile
import time
from collections import defaultdict
from pathlib import Path

from ..engine import cells, config, decks, kit, spice
from . import measure, stimulus

CELLS = ("DFFHQNx2_ASAP7_75t_R", "DFFLQx4_ASAP7_75t_R", "DHLx1_ASAP7_75t_R", "DLLx3_ASAP7_75t_R", "ICGx2_ASAP7_75t_R",
         "SDFHx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R")

# fan-out labels end in these words
ACTIVITIES = (("grid check", "grid checks"), ("grid probe", "grid checks"), ("constraint check", "grid checks"),
              ("constraints", "constraint search"), ("capacitance", "capacitance"), ("delay", "delay tables"))


class BudgetError(Exception):
    pass


def slowest(cell_name="DFFHQNx2_ASAP7_75t_R", corner_name="tt_0p56v_m40c", slew=320.0):
    """Seconds of one clock-to-output point per output edge at the slowest point, simulated afresh."""
    corner, header, cell = config.corner(corner_name), kit.read_header(), config.cell(cell_name)
    load = max(config.grids()["delay"]["load_x3_x4" if cell.get("loads") in ("x3", "x4") else "load"])
    with tempfile.TemporaryDirectory() as folder:
        runner = spice.Runner(f"{folder}/run", f"{folder}/cache")
        runner.load(decks.render("edge", cell_name, corner, header, cells.inputs(cell), cells.outputs(cell)), "budget")
        # the engine start and the deck parse are left out of the timing
        runner._engine()
        found = []
        for edge in ("rise", "fall"):
            build = lambda lead: stimulus.clocked_sequence(cell, corner, header, slew, edge, lead)
            runs, settlings, started = runner.runs, runner.settlings, time.monotonic()
            delay, out_slew, window = measure.measure_edge(runner, f"slowest {edge}", build, corner, header, slew, load,
                                                                cell["output"], 1500.0)
            found.append((edge, time.monotonic() - started, runner.runs - runs, runner.settlings - settlings, delay, out_slew, window))
    return load, found


def activity(label):
    for ending, name in ACTIVITIES:
        if label.endswith(ending):
            return name
    raise BudgetError(f"a run of the fan-out {label!r} belongs to no activity")


def read_runs(folder):
    """Every run that the workers logged under `folder`: (kind, cell, activity, seconds)."""
    found = []
    for path in sorted(Path(folder).glob("*/runs.jsonl")):
        for number, line in enumerate(path.read_text().splitlines(), 1):
            try:
                entry = json.loads(line)
                cell = entry["deck"].split("/")[1]
                found.append((entry["kind"], cell, activity(entry["activity"]), float(entry["seconds"]), bool(entry.get("retried"))))
            except (json.JSONDecodeError, KeyError, IndexError, TypeError, ValueError) as error:
                raise BudgetError(f"{path}, line {number}: not a run record ({error})") from None
    if not found:
        raise BudgetError(f"{folder}: no run was logged")
    return found


def retries(folder):
    """Runs that ngspice aborted at their time step and that ran again at a quarter of it, by (cell, corner)."""
    found = defaultdict(int)
    paths = sorted(Path(folder).glob("*/runs.jsonl"))
    if not paths:
        raise BudgetError(f"{folder}: no run log")
    for path in paths:
        for number, line in enumerate(path.read_text().splitlines(), 1):
            try:
                entry = json.loads(line)
                if entry.get("retried"):
                    parts = entry["deck"].split("/")
                    found[parts[1], parts[2]] += 1
            except (json.JSONDecodeError, KeyError, IndexError, TypeError, AttributeError) as error:
                raise BudgetError(f"{path}, line {number}: not a run record ({error})") from None
    return dict(sorted(found.items()))


def constraint_points(results):
    """Setup and hold points searched: every index point of every table, per side state and data edge."""
    count = 0
    for result in results:
        checks = {(check.pin, check.kind): len(check.variants) for check in cells.checks(config.cell(result["cell"]))}
        for group in result["constraints"]:
            states = checks[group["pin"], group["timing_type"].split("_")[0]]
            count += len(group["index_1"]) * len(group["index_2"]) * states * 2
    return count


def summary(runs, results, wall, cpu, cores):
    """The benchmark figures as lines of text."""
    transients = [run for run in runs if run[0] == "transient"]
    settlings = [run for run in runs if run[0] == "settling"]
    simulated = sum(run[3] for run in runs)
    searched = [run for run in transients if run[2] == "constraint search"]
    points = constraint_points(results)
    if not transients or not points:
        raise BudgetError("no transient or no constraint point to count")
    lines = [f"cores {cores}, wall {wall / 60:.1f} min, CPU {cpu / 3600:.3f} core-hours",
             f"transients {len(transients)}, settling runs {len(settlings)}, mean {sum(run[3] for run in transients) / len(transients):.3f} s "
             f"a transient, {sum(run[3] for run in settlings) / max(len(settlings), 1):.3f} s a settling run",
             f"constraint points {points}, transients a point {len(searched) / points:.2f} (references included)",
             f"runs retried at a quarter of their step {sum(1 for run in runs if run[4])}"]
    for title, index in (("cell", 1), ("activity", 2)):
        shares = defaultdict(float)
        for run in runs:
            shares[run[index]] += run[3]
        lines.append(f"share by {title}: " + ", ".join(f"{name} {100 * seconds / simulated:.1f} %"
                                                        for name, seconds in sorted(shares.items(), key=lambda item: -item[1])))
    return lines


def corner(corner_name, jobs, cell_names=CELLS, keep=None):
    """One direct corner built from an empty cache in a folder of its own; returns the summary lines.

    With `keep`, the cells' results are copied there."""
    config.corner(corner_name)
    with tempfile.TemporaryDirectory() as folder:
        environment = dict(os.environ, JIG_BUILD=folder, PYTHONPATH=str(Path(__file__).resolve().parents[2]))
        command = [sys.executable, "-m", "jig_orbit.tables.run", "--profile", "release", "--corner", corner_name, "--out", f"{folder}/tables",
                   "-j", str(jobs), "--run", f"jig_orbit.tables.budget corner {corner_name}"]
        for name in cell_names:
            command += ["--cell", name]
        before, started = resource.getrusage(resource.RUSAGE_CHILDREN), time.monotonic()
        done = subprocess.run(command, env=environment)
        wall, after = time.monotonic() - started, resource.getrusage(resource.RUSAGE_CHILDREN)
        if done.returncode:
            raise BudgetError(f"the build of {corner_name} failed with exit {done.returncode}")
        cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        results = [json.loads((Path(folder) / "tables" / f"{name}.json").read_text()) for name in cell_names]
        if keep:
            Path(keep).mkdir(parents=True, exist_ok=True)
            for name, result in zip(cell_names, results):
                (Path(keep) / f"{name}.json").write_text(json.dumps(result, indent=1))
        return summary(read_runs(Path(folder) / "run"), results, wall, cpu, sorted(os.sched_getaffinity(0)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jig_orbit.tables.budget", description="benchmarks of the characterisation")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("slowest", help="time one clock-to-output point at the slowest point")
    one.add_argument("--cell", default="DFFHQNx2_ASAP7_75t_R")
    one.add_argument("--corner", default="tt_0p56v_m40c")
    whole = commands.add_parser("corner", help="build one direct corner of every cell from an empty cache (run it under taskset)")
    whole.add_argument("--corner", default="tt_0p70v_25c")
    whole.add_argument("-j", "--jobs", type=int, default=2)
    whole.add_argument("--cell", action="append", help="a cell to build instead of all seven")
    whole.add_argument("--keep", help="a folder for the cells' results")
    retried = commands.add_parser("retries", help="count the runs retried at a quarter of their step, by cell and corner")
    retried.add_argument("folder", help="a run folder, such as build/run")
    args = parser.parse_args(argv)
    try:
        if args.command == "slowest":
            load, found = slowest(args.cell, args.corner)
            for edge, seconds, runs, settlings, delay, out_slew, window in found:
                print(f"{args.cell} at {args.corner}, 320 ps, {load:g} fF, output {edge}: {seconds:.2f} s for {runs} transient(s) "
                      f"and {settlings} settling run(s), delay {delay:.1f} ps, slew {out_slew:.1f} ps, window {window:.0f} ps")
        elif args.command == "retries":
            counted = retries(args.folder)
            for (cell, corner_name), count in counted.items():
                print(f"{cell} at {corner_name}: {count}")
            print(f"runs retried {sum(counted.values())}")
        else:
            for line in corner(args.corner, args.jobs, args.cell or CELLS, args.keep):
                print(line)
    except (BudgetError, config.ConfigError, kit.KitError, stimulus.CharacterizeError, spice.SpiceError) as error:
        print(f"jig_orbit.tables.budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
