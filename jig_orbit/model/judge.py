import argparse
import sys

from ..engine import config, jsonfile, kit, spice
from ..tables import index, stimulus
from ..tables.run import characterize_cell, profile
from . import fit, heldout, predict


class JudgeError(Exception):
    pass


def heldout_reason(report):
    """The verdict's reason from a held-out report: its misses and its worst figures."""
    misses = [row for key in ("delays", "constraints", "capacitances") for row in report[key] if row["miss"]]
    parts = []
    if report["worst_delay"]:
        row = report["worst_delay"]
        parts.append(f"worst delay or slew {row['error_pct']:+.2f} % ({row['table']} of {row['arc']} at {row['slew']:g} ps, "
                     f"{row['load']:g} fF)")
    if report["worst_constraint"]:
        row = report["worst_constraint"]
        parts.append(f"worst constraint {row['error_ps']:+.2f} ps ({row['table']} of {row['check']} at data {row['data_slew']:g} ps, "
                     f"clock {row['clock_slew']:g} ps)")
    if report["constraints"]:
        parts.append(f"{report['constraints_decided']} of {len(report['constraints'])} constraint entries decided within 2 ps")
    if report["worst_capacitance"]:
        row = report["worst_capacitance"]
        parts.append(f"worst capacitance {row['error_pct']:+.2f} % ({row['value']} of {row['pin']})")
    head = (f"{len(misses)} of the held-out points miss 3 % or 2 ps (delays and slews), 2 ps (constraints) or 3 % (capacitances)"
            if misses else "every held-out point within its bound")
    return head + ": " + "; ".join(parts)


def direct_tables(results, corner, jobs=None, grids="release"):
    """The cell simulated at `corner` on the joined indices of its fit corners' results, with its grid checks run once
    and nothing grown, as jig_orbit.tables.run --index builds it."""
    return characterize_cell(results[0]["cell"], corner, profile(grids), jobs, True, index.union(results))


def judge(results, corner, table_path, heldout_path, jobs=None, run="", check=heldout.check_cell, direct=direct_tables,
          terms=None, sources=None):
    """The verdict on one cell at one predicted corner. A cell on the corner's direct list in config/corners.toml is
    simulated there instead of predicted. Otherwise the table is written only where the model holds at its fit corners,
    and the held-out runs are made only then; the cell is written into the library only where both hold."""
    predicted = predict.model_cell(results, corner, terms, sources)
    verdict = config.marked({"cell": predicted["cell"], "corner": predicted["corner"], "table": str(table_path),
                      "fit_residuals": predicted["fit_residuals"], "run": run}, corner)
    listed = [entry for entry in config.direct_cells(predicted["predicted_from"], corner.name) if entry["cell"] == predicted["cell"]]
    if listed:
        return direct_verdict(verdict, listed[0], results, corner, table_path, jobs, run, direct)
    if predicted["fit_misses"]:
        verdict.update(written=False, stage="scaling model", reason=predict.miss_text(predicted), fit_misses=predicted["fit_misses"])
        return verdict
    del predicted["fit_misses"]
    predicted["run"] = run or f"jig_orbit.model.judge {corner.name}"
    jsonfile.write(table_path, predicted, JudgeError)
    try:
        delay_rows, constraint_rows, capacitance_rows = check(predicted, jobs)
    except spice.SpiceError as error:
        verdict.update(written=False, stage="held-out runs", reason=f"a direct run of the held-out sample failed, so the predicted "
                                                                   f"tables cannot be checked: {error}")
        return verdict
    report = heldout.summary(predicted, delay_rows, constraint_rows, capacitance_rows)
    jsonfile.write(heldout_path, report, JudgeError)
    missed = any(row["miss"] for row in delay_rows + constraint_rows + capacitance_rows)
    verdict.update(written=not missed, stage="held-out runs", reason=heldout_reason(report), heldout=str(heldout_path),
                   worst_delay=report["worst_delay"], worst_constraint=report["worst_constraint"],
                   worst_capacitance=report["worst_capacitance"])
    return verdict


def direct_verdict(verdict, listed, results, corner, table_path, jobs, run, direct):
    """A listed cell's tables from its direct run, marked as direct; a run that fails leaves the cell out and says why."""
    mark = (f"simulated directly at {corner.name}, not predicted, because config/corners.toml lists it there for the miss of "
            f"run '{listed['run']}' ({listed['error']})")
    verdict["direct"] = mark
    try:
        tables = direct(results, corner, jobs)
    except (spice.SpiceError, stimulus.CharacterizeError) as error:
        verdict.update(written=False, stage="direct run", reason=f"listed for a direct run at {corner.name}, which failed: {error}")
        return verdict
    tables = config.marked(tables, corner)
    tables["run"] = run or f"jig_orbit.model.judge {corner.name}"
    tables["direct"] = mark
    jsonfile.write(table_path, tables, JudgeError)
    verdict.update(written=True, stage="direct run", reason=mark)
    return verdict


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jig_orbit.model.judge", description="predict one cell at a predicted corner and check it by direct runs")
    parser.add_argument("corner")
    parser.add_argument("verdict", help="the verdict JSON to write")
    parser.add_argument("--fit", nargs="+", required=True, help="the cell's results at every fit corner")
    parser.add_argument("--table", required=True, help="where the predicted table goes")
    parser.add_argument("--heldout", required=True, help="where the held-out report goes")
    parser.add_argument("-j", "--jobs", type=int)
    parser.add_argument("--run", default="")
    parser.add_argument("--profile", choices=("sample", "release"), default="release", help="the grids of a cell on a direct list")
    args = parser.parse_args(argv)
    try:
        corner = config.corner(args.corner)
        results = [config.read_results(path) for path in args.fit]
        verdict = judge(results, corner, args.table, args.heldout, args.jobs, args.run, sources=args.fit,
                        direct=lambda results, corner, jobs: direct_tables(results, corner, jobs, args.profile))
        jsonfile.write(args.verdict, verdict, JudgeError)
        print(f"{verdict['cell']} at {corner.name}: {'written' if verdict['written'] else 'left out'} "
              f"({verdict['stage']}): {verdict['reason']}", file=sys.stderr)
    except (JudgeError, predict.PredictError, fit.FitError, config.ConfigError, kit.KitError, stimulus.CharacterizeError,
            spice.SpiceError, heldout.HeldoutError, index.UnionError) as error:
        print(f"jig_orbit.model.judge: {error}", file=sys.stderr)
        return 1
    except KeyError as error:
        print(f"jig_orbit.model.judge: a table or report has no {error.args[0]}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
