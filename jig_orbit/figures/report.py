import argparse
import sys

from ..engine import jsonfile


def scaling(predicted_paths, heldout_paths):
    """Markdown tables of the fit residuals and the held-out runs of predicted corners."""
    lines = ["| cell | predicted corner | fit corner | worst delay or slew residual, relative (absolute) | worst constraint residual "
             "| worst capacitance residual |", "|---|---|---|---|---|---|"]
    for path in predicted_paths:
        predicted = _read(path)
        for corner, entry in predicted["fit_residuals"].items():
            lines.append(f"| {predicted['cell']} | {predicted['corner']['name']} | {corner} | {entry['delay_pct']:.2f} % ({entry['delay_ps']:.2f} ps) "
                         f"| {entry['constraint_ps']:.2f} ps | {entry['capacitance_pct']:.2f} % |")
    lines += ["", "| cell | corner | delays and slews run | worst | constraints run | worst | capacitances compared | worst |",
              "|---|---|---|---|---|---|---|---|"]
    for path in heldout_paths:
        found = _read(path)
        delay, constraint, capacitance = found["worst_delay"], found["worst_constraint"], found["worst_capacitance"]
        delay_text = f"{delay['error_pct']:+.2f} % ({delay['table']} of {delay['arc']}, {delay['slew']:g} ps, {delay['load']:g} fF)"
        constraint_text = (f"{constraint['error_ps']:+.2f} ps ({constraint['table']} of {constraint['check']}, "
                           f"{constraint['data_slew']:g} and {constraint['clock_slew']:g} ps)") if constraint else "none"
        capacitance_text = f"{capacitance['error_pct']:+.2f} % ({capacitance['value']} of {capacitance['pin']})"
        lines.append(f"| {found['cell']} | {found['corner']} | {len(found['delays'])} | {delay_text} | {len(found['constraints'])} | {constraint_text} "
                     f"| {len(found['capacitances'])} | {capacitance_text} |")
    return "\n".join(lines)


def _read(path):
    return jsonfile.read_object(path, ValueError)


def residuals(verdict_paths):
    """The worst residual of the model at every fit corner, once per cell (every predicted corner shares the fit), from
    the release verdicts."""
    lines = ["| cell | fit corner | worst delay or slew residual, relative (absolute) | worst constraint residual | worst capacitance residual |",
             "|---|---|---|---|---|"]
    seen = set()
    for path in verdict_paths:
        verdict = _read(path)
        if verdict["cell"] in seen:
            continue
        seen.add(verdict["cell"])
        for corner, entry in verdict["fit_residuals"].items():
            lines.append(f"| {verdict['cell']} | {corner} | {entry['delay_pct']:.2f} % ({entry['delay_ps']:.2f} ps) "
                         f"| {entry['constraint_ps']:.2f} ps | {entry['capacitance_pct']:.2f} % |")
    return "\n".join(lines)


def verdicts(verdict_paths):
    """One row per cell and predicted corner: written or left out, by which stage, and why."""
    lines = ["| cell | predicted corner | written | stage | measured |", "|---|---|---|---|---|"]
    for path in verdict_paths:
        verdict = _read(path)
        reason = verdict["reason"].split(": ", 1)[1] if verdict["stage"] == "scaling model" else verdict["reason"]
        mark = " (-55 C: an extrapolation of the device models)" if verdict.get("extrapolation") else ""
        lines.append(f"| {verdict['cell']} | {verdict['corner']['name']}{mark} | {'yes' if verdict['written'] else 'no'} "
                     f"| {verdict['stage']} | {reason} |")
    return "\n".join(lines)


def grid(table_paths):
    """Per corner and cell, the worst centre miss of the delay tables' last grid check and the constraint checks' outcome."""
    lines = ["| corner | cell | delay tables: worst centre miss of the last check | setup and hold: points of the last check, missed |",
             "|---|---|---|---|"]
    def last_check(history, key, where):
        # an entry marked extended gives rows and columns added after the check, which were run but not checked again
        checks = [entry for entry in history if key in entry]
        if not checks:
            raise ValueError(f"{where}: a table has no check in its history")
        return checks[-1]

    for path in table_paths:
        data = _read(path)
        worst = max(last_check(arc["grid"], "worst_centre_miss_pct", path)["worst_centre_miss_pct"] for arc in data["arcs"])
        checks = [last_check(group["check"], "points_checked", path) for group in data["constraints"]]
        checked = sum(check["points_checked"] for check in checks)
        missed = sum(len(check["missed"]) for check in checks)
        constraint = f"{checked}, {missed}" if data["constraints"] else "none"
        lines.append(f"| {data['corner']['name']} | {data['cell']} | {worst:.2f} % | {constraint} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jig_orbit.figures.report", description="Markdown tables of the scaling model's residuals and held-out runs")
    parser.add_argument("--predicted", nargs="+", help="predicted tables, with --heldout")
    parser.add_argument("--heldout", nargs="+")
    parser.add_argument("--verdicts", nargs="+", help="instead: the verdicts of jig_orbit.model.judge")
    parser.add_argument("--grid", nargs="+", help="instead: direct tables, for their last grid checks")
    args = parser.parse_args(argv)
    if sum(map(bool, (args.predicted or args.heldout, args.verdicts, args.grid))) != 1 or bool(args.predicted) != bool(args.heldout):
        parser.error("give --predicted with --heldout, or --verdicts, or --grid")
    try:
        if args.verdicts:
            print(residuals(args.verdicts) + "\n\n" + verdicts(args.verdicts))
        elif args.grid:
            print(grid(args.grid))
        else:
            print(scaling(args.predicted, args.heldout))
    except (OSError, ValueError, KeyError, IndexError) as error:
        print(f"jig_orbit.figures.report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
