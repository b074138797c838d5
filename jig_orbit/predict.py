import argparse
import json
import sys
from pathlib import Path

import numpy as np

from . import config, fit

DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
DELAY_BOUND_PCT, DELAY_BOUND_PS, CONSTRAINT_BOUND_PS = 3.0, 2.0, 2.0


class PredictError(Exception):
    pass


def _same(results, path, key):
    first = path(results[0])[key]
    for result in results[1:]:
        if path(result)[key] != first:
            raise PredictError(f"{result['corner']['name']} has another {key} than {results[0]['corner']['name']}; "
                               "build every fit corner on the shared index")
    return first


def _misses(predicted, measured, logarithmic):
    difference = np.abs(np.array(predicted) - np.array(measured))
    if logarithmic:
        return (difference > np.maximum(DELAY_BOUND_PCT / 100 * np.abs(measured), DELAY_BOUND_PS)).any()
    return (difference > CONSTRAINT_BOUND_PS).any()


def predict_cell(results, corner):
    """The cell's results at `corner` from the scaling model fitted per table entry on the fit corners' results."""
    corners = [config.Corner(result["corner"]["name"], result["corner"]["vdd"], result["corner"]["temp"]) for result in results]
    if corner.name in [fitted.name for fitted in corners]:
        raise PredictError(f"{corner.name} is a fit corner, not a predicted one")
    base = results[0]
    predicted = {key: value for key, value in base.items() if key not in ("arcs", "constraints", "pins", "grid", "seconds", "run")}
    predicted["corner"] = {"name": corner.name, "vdd": corner.vdd, "temp": corner.temp}
    predicted["predicted_from"] = [fitted.name for fitted in corners]
    residuals = {fitted.name: {"delay_pct": 0.0, "delay_ps": 0.0, "constraint_ps": 0.0} for fitted in corners}
    misses = []

    def model(tables, logarithmic, label):
        coefficients = fit.fit(corners, tables, logarithmic)
        for fitted, table in zip(corners, tables):
            relative, absolute = fit.residuals(coefficients, [fitted], [table], logarithmic)[fitted.name]
            entry = residuals[fitted.name]
            if logarithmic:
                entry["delay_pct"] = max(entry["delay_pct"], 100 * relative)
                entry["delay_ps"] = max(entry["delay_ps"], absolute)
            else:
                entry["constraint_ps"] = max(entry["constraint_ps"], absolute)
            if _misses(fit.predict(coefficients, fitted.vdd, fitted.temp, logarithmic), table, logarithmic):
                misses.append(f"{label} at fit corner {fitted.name}")
        return fit.predict(coefficients, corner.vdd, corner.temp, logarithmic).tolist()

    predicted["arcs"] = []
    for number, arc in enumerate(base["arcs"]):
        path = lambda result: result["arcs"][number]
        entry = {key: _same(results, path, key) for key in ("pin", "related_pin", "timing_type", "timing_sense", "index_1", "index_2")}
        for key in DELAY_TABLES:
            entry[key] = model([path(result)[key] for result in results], True, f"{arc['related_pin']} to {arc['pin']} {key}")
        predicted["arcs"].append(entry)

    predicted["constraints"] = []
    for number, check in enumerate(base["constraints"]):
        path = lambda result: result["constraints"][number]
        entry = {key: _same(results, path, key) for key in ("pin", "related_pin", "timing_type", "index_1", "index_2")}
        for key in CONSTRAINT_TABLES:
            entry[key] = model([path(result)[key] for result in results], False, f"{check['pin']} {check['timing_type']} {key}")
        predicted["constraints"].append(entry)

    predicted["pins"] = {}
    for pin, found in base["pins"].items():
        entry = dict(found)
        for key in ("rise_capacitance", "fall_capacitance"):
            if key in found:
                values = [[[result["pins"][pin][key]]] for result in results]
                entry[key] = model(values, True, f"{pin} {key}")[0][0]
        predicted["pins"][pin] = entry

    predicted["fit_residuals"] = {name: {key: round(value, 4) for key, value in entry.items()} for name, entry in residuals.items()}
    if misses:
        raise PredictError(f"{base['cell']}: the scaling model misses its own fit corners beyond 3 % or 2 ps (delays) and 2 ps "
                           f"(constraints): " + "; ".join(misses[:8]) + (f" and {len(misses) - 8} more" if len(misses) > 8 else ""))
    return predicted


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jig_orbit.predict", description="a predicted corner from the scaling model")
    parser.add_argument("corner")
    parser.add_argument("out")
    parser.add_argument("results", nargs="+", help="the cell's results at every fit corner")
    parser.add_argument("--run", default="")
    args = parser.parse_args(argv)
    try:
        corner = config.corner(args.corner)
        results = [config.read_results(path) for path in args.results]
        predicted = predict_cell(results, corner)
    except (PredictError, fit.FitError, config.ConfigError) as error:
        print(f"jig_orbit.predict: {error}", file=sys.stderr)
        return 1
    except KeyError as error:
        print(f"jig_orbit.predict: a table of {', '.join(args.results)} has no {error.args[0]}", file=sys.stderr)
        return 1
    predicted["run"] = args.run or f"jig_orbit.predict {args.corner}"
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.with_name(out.name + ".tmp").write_text(json.dumps(predicted, indent=1))
    out.with_name(out.name + ".tmp").replace(out)
    worst = max(predicted["fit_residuals"].items(), key=lambda item: item[1]["delay_pct"])
    print(f"{predicted['cell']} at {args.corner}: predicted from {len(results)} corners; worst delay residual "
          f"{worst[1]['delay_pct']:.2f} % at {worst[0]}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
