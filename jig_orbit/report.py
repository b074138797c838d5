import argparse
import json
import sys
from pathlib import Path


def scaling(predicted_paths, heldout_paths):
    """Markdown tables of the fit residuals and the held-out runs of predicted corners."""
    lines = ["| cell | predicted corner | fit corner | worst delay or slew residual, relative (absolute) | worst constraint residual "
             "| worst capacitance residual |", "|---|---|---|---|---|---|"]
    for path in predicted_paths:
        predicted = json.loads(Path(path).read_text())
        for corner, entry in predicted["fit_residuals"].items():
            lines.append(f"| {predicted['cell']} | {predicted['corner']['name']} | {corner} | {entry['delay_pct']:.2f} % ({entry['delay_ps']:.2f} ps) "
                         f"| {entry['constraint_ps']:.2f} ps | {entry['capacitance_pct']:.2f} % |")
    lines += ["", "| cell | corner | delays and slews run | worst | constraints run | worst | capacitances compared | worst |",
              "|---|---|---|---|---|---|---|---|"]
    for path in heldout_paths:
        found = json.loads(Path(path).read_text())
        delay, constraint, capacitance = found["worst_delay"], found["worst_constraint"], found["worst_capacitance"]
        delay_text = f"{delay['error_pct']:+.2f} % ({delay['table']} of {delay['arc']}, {delay['slew']:g} ps, {delay['load']:g} fF)"
        constraint_text = (f"{constraint['error_ps']:+.2f} ps ({constraint['table']} of {constraint['check']}, "
                           f"{constraint['data_slew']:g} and {constraint['clock_slew']:g} ps)") if constraint else "none"
        capacitance_text = f"{capacitance['error_pct']:+.2f} % ({capacitance['value']} of {capacitance['pin']})"
        lines.append(f"| {found['cell']} | {found['corner']} | {len(found['delays'])} | {delay_text} | {len(found['constraints'])} | {constraint_text} "
                     f"| {len(found['capacitances'])} | {capacitance_text} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jig_orbit.report", description="Markdown tables of the scaling model's residuals and held-out runs")
    parser.add_argument("--predicted", nargs="+", required=True)
    parser.add_argument("--heldout", nargs="+", required=True)
    args = parser.parse_args(argv)
    try:
        print(scaling(args.predicted, args.heldout))
    except (OSError, json.JSONDecodeError, KeyError) as error:
        print(f"jig_orbit.report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
