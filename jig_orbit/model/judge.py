import argparse
import sys

from ..engine import config, jsonfile, kit, spice
from ..tables import stimulus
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
    if report["worst_capacitance"]:
        row = report["worst_capacitance"]
        parts.append(f"worst capacitance {row['error_pct']:+.2f} % ({row['value']} of {row['pin']})")
    head = (f"{len(misses)} of the held-out points miss 3 % or 2 ps (delays and slews), 2 ps (constraints) or 3 % (capacitances)"
            if misses else "every held-out point within its bound")
    return head + ": " + "; ".join(parts)


def judge(results, corner, table_path, heldout_path, jobs=None, run="", check=heldout.check_cell):
    """The verdict on one cell at one predicted corner. The table is written only where the model holds at its fit
    corners, and the held-out runs are made only then; the cell is written into the library only where both hold."""
    predicted = predict.model_cell(results, corner)
    verdict = config.marked({"cell": predicted["cell"], "corner": predicted["corner"], "table": str(table_path),
                      "fit_residuals": predicted["fit_residuals"], "run": run}, corner)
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jig_orbit.model.judge", description="predict one cell at a predicted corner and check it by direct runs")
    parser.add_argument("corner")
    parser.add_argument("verdict", help="the verdict JSON to write")
    parser.add_argument("--fit", nargs="+", required=True, help="the cell's results at every fit corner")
    parser.add_argument("--table", required=True, help="where the predicted table goes")
    parser.add_argument("--heldout", required=True, help="where the held-out report goes")
    parser.add_argument("-j", "--jobs", type=int)
    parser.add_argument("--run", default="")
    args = parser.parse_args(argv)
    try:
        corner = config.corner(args.corner)
        results = [config.read_results(path) for path in args.fit]
        verdict = judge(results, corner, args.table, args.heldout, args.jobs, args.run)
        jsonfile.write(args.verdict, verdict, JudgeError)
        print(f"{verdict['cell']} at {corner.name}: {'written' if verdict['written'] else 'left out'} "
              f"({verdict['stage']}): {verdict['reason']}", file=sys.stderr)
    except (JudgeError, predict.PredictError, fit.FitError, config.ConfigError, kit.KitError, stimulus.CharacterizeError,
            spice.SpiceError, heldout.HeldoutError) as error:
        print(f"jig_orbit.model.judge: {error}", file=sys.stderr)
        return 1
    except KeyError as error:
        print(f"jig_orbit.model.judge: a table or report has no {error.args[0]}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
