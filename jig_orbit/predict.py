import argparse
import json
import sys
from pathlib import Path

import numpy as np

from . import config, fit

DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
DELAY_BOUND_PCT, DELAY_BOUND_PS, CONSTRAINT_BOUND_PS = 3.0, 2.0, 2.0
CAPACITANCE_BOUND_PCT = 3.0
EDGES = ("rise", "fall")


class PredictError(Exception):
    pass


def _same(results, path, key):
    first = path(results[0])[key]
    for result in results[1:]:
        if path(result)[key] != first:
            raise PredictError(f"{result['corner']['name']} has another {key} than {results[0]['corner']['name']}; "
                               "build every fit corner on the shared index")
    return first


def _misses(predicted, measured, kind):
    difference = np.abs(np.array(predicted) - np.array(measured))
    if kind == "delay":
        return (difference > np.maximum(DELAY_BOUND_PCT / 100 * np.abs(measured), DELAY_BOUND_PS)).any()
    if kind == "capacitance":
        return (difference > CAPACITANCE_BOUND_PCT / 100 * np.abs(measured)).any()
    return (difference > CONSTRAINT_BOUND_PS).any()


def _held_states(results, pin):
    """The held states of `pin`, which must be the same at every fit corner and give its written values."""
    first = None
    for result in results:
        where = f"{result['corner']['name']}: pin {pin}"
        entry = result["pins"][pin]
        if not entry.get("capacitance_states"):
            raise PredictError(f"{where} has no capacitance_states; its results predate the capacitance of each held state")
        held = [state["held"] for state in entry["capacitance_states"]]
        if first is None:
            first = held
        elif held != first:
            raise PredictError(f"{where} is held in other states than at {results[0]['corner']['name']}")
        for edge in EDGES:
            values = [state[edge] for state in entry["capacitance_states"]]
            if entry[f"{edge}_capacitance"] != max(values) or entry[f"{edge}_capacitance_range"] != [min(values), max(values)]:
                raise PredictError(f"{where}: {edge}_capacitance and its range are not the largest and least over the held states")
    return first


def predict_cell(results, corner):
    """The cell's results at `corner` from the scaling model fitted per table entry on the fit corners' results."""
    corners = [config.Corner(result["corner"]["name"], result["corner"]["vdd"], result["corner"]["temp"]) for result in results]
    if corner.name in [fitted.name for fitted in corners]:
        raise PredictError(f"{corner.name} is a fit corner, not a predicted one")
    base = results[0]
    predicted = {key: value for key, value in base.items() if key not in ("arcs", "constraints", "pins", "grid", "seconds", "run")}
    predicted["corner"] = {"name": corner.name, "vdd": corner.vdd, "temp": corner.temp}
    predicted["predicted_from"] = [fitted.name for fitted in corners]
    residuals = {fitted.name: {"delay_pct": 0.0, "delay_ps": 0.0, "constraint_ps": 0.0, "capacitance_pct": 0.0} for fitted in corners}
    misses = []

    def model(tables, kind, label):
        logarithmic = kind != "constraint"
        coefficients = fit.fit(corners, tables, logarithmic)
        for fitted, table in zip(corners, tables):
            relative, absolute = fit.residuals(coefficients, [fitted], [table], logarithmic)[fitted.name]
            entry = residuals[fitted.name]
            if kind == "delay":
                entry["delay_pct"] = max(entry["delay_pct"], 100 * relative)
                entry["delay_ps"] = max(entry["delay_ps"], absolute)
            elif kind == "capacitance":
                entry["capacitance_pct"] = max(entry["capacitance_pct"], 100 * relative)
            else:
                entry["constraint_ps"] = max(entry["constraint_ps"], absolute)
            if _misses(fit.predict(coefficients, fitted.vdd, fitted.temp, logarithmic), table, kind):
                misses.append(f"{label} at fit corner {fitted.name}")
        return fit.predict(coefficients, corner.vdd, corner.temp, logarithmic).tolist()

    predicted["arcs"] = []
    for number, arc in enumerate(base["arcs"]):
        path = lambda result: result["arcs"][number]
        entry = {key: _same(results, path, key) for key in ("pin", "related_pin", "timing_type", "timing_sense", "index_1", "index_2")}
        for key in DELAY_TABLES:
            entry[key] = model([path(result)[key] for result in results], "delay", f"{arc['related_pin']} to {arc['pin']} {key}")
        predicted["arcs"].append(entry)

    predicted["constraints"] = []
    for number, check in enumerate(base["constraints"]):
        path = lambda result: result["constraints"][number]
        entry = {key: _same(results, path, key) for key in ("pin", "related_pin", "timing_type", "index_1", "index_2")}
        for key in CONSTRAINT_TABLES:
            entry[key] = model([path(result)[key] for result in results], "constraint", f"{check['pin']} {check['timing_type']} {key}")
        predicted["constraints"].append(entry)

    predicted["pins"] = {}
    for pin, found in base["pins"].items():
        if found["direction"] != "input":
            predicted["pins"][pin] = dict(found)
            continue

        # every held state is fitted, so the predicted range keeps its order
        entry = {"direction": "input"}
        states = [{"held": held} for held in _held_states(results, pin)]
        for edge in EDGES:
            for number, state in enumerate(states):
                tables = [[[result["pins"][pin]["capacitance_states"][number][edge]]] for result in results]
                state[edge] = model(tables, "capacitance", f"{pin} {edge}_capacitance, held {state['held'] or 'none'}")[0][0]
            values = [state[edge] for state in states]
            entry[f"{edge}_capacitance"] = max(values)
            entry[f"{edge}_capacitance_range"] = [min(values), max(values)]
        entry["capacitance_states"] = states
        predicted["pins"][pin] = entry

    predicted["fit_residuals"] = {name: {key: round(value, 4) for key, value in entry.items()} for name, entry in residuals.items()}
    if misses:
        raise PredictError(f"{base['cell']}: the scaling model misses its own fit corners beyond 3 % or 2 ps (delays), 2 ps "
                           f"(constraints) and 3 % (capacitances): " + "; ".join(misses[:8])
                           + (f" and {len(misses) - 8} more" if len(misses) > 8 else ""))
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
    delay = max(predicted["fit_residuals"].items(), key=lambda item: item[1]["delay_pct"])
    capacitance = max(predicted["fit_residuals"].items(), key=lambda item: item[1]["capacitance_pct"])
    print(f"{predicted['cell']} at {args.corner}: predicted from {len(results)} corners; worst delay residual "
          f"{delay[1]['delay_pct']:.2f} % at {delay[0]}, worst capacitance residual {capacitance[1]['capacitance_pct']:.2f} % "
          f"at {capacitance[0]}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
