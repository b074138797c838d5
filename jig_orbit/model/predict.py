import argparse
import json
import sys
from pathlib import Path

import numpy as np

from ..engine import config
from . import fit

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


def _entry_misses(predicted, measured, kind):
    """Entry by entry, whether the model misses the measured table beyond its bound."""
    measured = np.asarray(measured, dtype=float)
    difference = np.abs(np.asarray(predicted) - measured)
    if kind == "delay":
        return difference > np.maximum(DELAY_BOUND_PCT / 100 * np.abs(measured), DELAY_BOUND_PS)
    if kind == "capacitance":
        return difference > CAPACITANCE_BOUND_PCT / 100 * np.abs(measured)
    return difference > CONSTRAINT_BOUND_PS


def _misses(predicted, measured, kind):
    return bool(_entry_misses(predicted, measured, kind).any())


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


def _failing_ends(results, sources):
    """Every constraint table of the fit corners' results with the failing end of each point's last bracket beside it."""
    for result, source in zip(results, sources):
        for group in result["constraints"]:
            label = f"{group.get('pin')} {group.get('timing_type')}"
            places = [(group, "")] + [(state, f", side state {number}") for number, state in enumerate(group.get("state_tables") or [])]
            for table, where in places:
                for key in CONSTRAINT_TABLES:
                    passing, failing = table.get(key), table.get(f"{key}_failing")
                    if failing is None:
                        raise PredictError(f"{source}: {label}{where} has no {key}_failing, the failing ends of the search's last "
                                           "brackets, which the model fits on; results written without them must be built again "
                                           "(on the same cache every trial is a hit)")
                    try:
                        inside = np.array(failing, dtype=float) < np.array(passing, dtype=float)
                    except (TypeError, ValueError):
                        inside = None
                    if inside is None or inside.shape != np.shape(passing) or not inside.all():
                        raise PredictError(f"{source}: {label}{where}: {key}_failing is not a table of the shape of {key} "
                                           "with every failing end before its passing end")


def model_cell(results, corner, terms=None, sources=None):
    """The cell's results at `corner` from the scaling model fitted per table entry on the fit corners' results, with
    `fit_residuals` per fit corner and `fit_misses`, the tables that the model misses at a fit corner beyond the bounds.

    The terms are those that config/corners.toml declares for the fit set unless `terms` are given. `sources` name the
    results in messages, the corners' names where they are not given."""
    corners = [config.Corner(result["corner"]["name"], result["corner"]["vdd"], result["corner"]["temp"]) for result in results]
    if corner.name in [fitted.name for fitted in corners]:
        raise PredictError(f"{corner.name} is a fit corner, not a predicted one")
    terms = list(terms or config.fit_terms([fitted.name for fitted in corners]))
    _failing_ends(results, sources or [fitted.name for fitted in corners])
    base = results[0]
    predicted = {key: value for key, value in base.items() if key not in ("arcs", "constraints", "pins", "grid", "seconds", "run")}
    predicted["corner"] = {"name": corner.name, "vdd": corner.vdd, "temp": corner.temp}
    predicted["predicted_from"] = [fitted.name for fitted in corners]
    residuals = {fitted.name: {"delay_pct": 0.0, "delay_ps": 0.0, "constraint_ps": 0.0, "capacitance_pct": 0.0} for fitted in corners}
    misses = []

    def model(tables, kind, label, failing=None):
        """The predicted table and its record: the entry where the model and the five terms of the first release differ
        most, which the held-out runs add to their sample. A constraint is fitted on the middle of its last bracket."""
        logarithmic = kind != "constraint"
        measured = np.array(tables, dtype=float)
        if failing is not None:
            measured = (measured + np.array(failing, dtype=float)) / 2
        coefficients = fit.fit(corners, measured, logarithmic, terms=terms)
        fitted_values = np.array([fit.predict(coefficients, fitted.vdd, fitted.temp, logarithmic, terms=terms) for fitted in corners])
        value = fit.predict(coefficients, corner.vdd, corner.temp, logarithmic, terms=terms)
        five = fit.predict(fit.fit(corners, measured, logarithmic, terms=fit.FIVE), corner.vdd, corner.temp, logarithmic, terms=fit.FIVE)
        differ = np.abs(np.log(value / five)) if logarithmic else np.abs(value - five)
        record = {"differ_most": [int(place) for place in np.unravel_index(np.argmax(differ), differ.shape)],
                  "differ": round(float(np.max(differ)), 6)}
        for number, fitted in enumerate(corners):
            difference = np.abs(fitted_values[number] - measured[number])
            absolute = float(np.max(difference))
            # constraints may be zero, and their bound is absolute
            relative = 0.0 if kind == "constraint" else float(np.max(difference / np.abs(measured[number])))
            entry = residuals[fitted.name]
            if kind == "delay":
                entry["delay_pct"] = max(entry["delay_pct"], 100 * relative)
                entry["delay_ps"] = max(entry["delay_ps"], absolute)
            elif kind == "capacitance":
                entry["capacitance_pct"] = max(entry["capacitance_pct"], 100 * relative)
            else:
                entry["constraint_ps"] = max(entry["constraint_ps"], absolute)
            if _misses(fitted_values[number], measured[number], kind):
                misses.append(f"{label} at fit corner {fitted.name} ("
                              + (f"{absolute:.2f} ps" if kind == "constraint" else f"{100 * relative:.2f} %, {absolute:.2f} ps") + ")")
        return value.tolist(), record

    def states_model(path, keys, kind, label, states):
        """Every table of `keys`, each side state fitted on its own and the larger kept after prediction."""
        tables, records = {}, {}
        failing = lambda found, key: [table[f"{key}_failing"] for table in found] if kind == "constraint" else None
        if states == 1:
            for key in keys:
                own = [path(result) for result in results]
                tables[key], records[key] = model([table[key] for table in own], kind, f"{label} {key}", failing(own, key))
            return tables, records, None
        for result in results:
            found = path(result).get("state_tables")
            if not isinstance(found, list) or len(found) != states:
                raise PredictError(f"{result['corner']['name']}: {label} keeps the larger of {states} side states but its results "
                                   "have no table of each state, so the states cannot be fitted one by one")
        per_state = []
        for state in range(states):
            per_state.append({})
            for key in keys:
                own = [path(result)["state_tables"][state] for result in results]
                table, record = model([found[key] for found in own], kind, f"{label} {key}, side state {state}", failing(own, key))
                per_state[-1][key] = table
                kept = records.setdefault(key, record)
                if record["differ"] > kept["differ"]:
                    records[key] = record
        for key in keys:
            tables[key] = np.max(np.array([state[key] for state in per_state]), axis=0).tolist()
        return tables, records, per_state

    def groups(kind_key, keys, same_keys, kind, label):
        """Every arc or constraint group of the cell, each table predicted by `states_model`."""
        found = []
        for number, group in enumerate(base[kind_key]):
            path = lambda result: result[kind_key][number]
            entry = {key: _same(results, path, key) for key in same_keys}
            states = _same(results, path, "side_states") if "side_states" in group else 1
            tables, records, per_state = states_model(path, keys, kind, label(group), states)
            entry.update(tables)
            entry["side_states"], entry["model"] = states, records
            if per_state:
                entry["state_tables"] = per_state
            found.append(entry)
        return found

    predicted["arcs"] = groups("arcs", DELAY_TABLES, ("pin", "related_pin", "timing_type", "timing_sense", "index_1", "index_2"),
                               "delay", lambda arc: f"{arc['related_pin']} to {arc['pin']}")
    predicted["constraints"] = groups("constraints", CONSTRAINT_TABLES, ("pin", "related_pin", "timing_type", "index_1", "index_2"),
                                      "constraint", lambda check: f"{check['pin']} {check['timing_type']}")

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
                state[edge] = model(tables, "capacitance", f"{pin} {edge}_capacitance, held {state['held'] or 'none'}")[0][0][0]
            values = [state[edge] for state in states]
            entry[f"{edge}_capacitance"] = max(values)
            entry[f"{edge}_capacitance_range"] = [min(values), max(values)]
        entry["capacitance_states"] = states
        predicted["pins"][pin] = entry

    predicted["fit_residuals"] = {name: {key: round(value, 4) for key, value in entry.items()} for name, entry in residuals.items()}
    predicted["fit_misses"] = misses
    predicted["terms"] = terms
    if corner.extrapolated:
        predicted["extrapolation"] = corner.extrapolation
    return predicted


def miss_text(predicted):
    misses = predicted["fit_misses"]
    return (f"{predicted['cell']}: the scaling model misses its own fit corners beyond 3 % or 2 ps (delays), 2 ps "
            f"(constraints) and 3 % (capacitances): " + "; ".join(misses[:8])
            + (f" and {len(misses) - 8} more" if len(misses) > 8 else ""))


def predict_cell(results, corner, terms=None, sources=None):
    """The cell's results at `corner` from the scaling model; a model that misses its own fit corners stops it."""
    predicted = model_cell(results, corner, terms, sources)
    if predicted["fit_misses"]:
        raise PredictError(miss_text(predicted))
    del predicted["fit_misses"]
    return predicted


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jig_orbit.model.predict", description="a predicted corner from the scaling model")
    parser.add_argument("corner")
    parser.add_argument("out")
    parser.add_argument("results", nargs="+", help="the cell's results at every fit corner")
    parser.add_argument("--run", default="")
    args = parser.parse_args(argv)
    try:
        corner = config.corner(args.corner)
        results = [config.read_results(path) for path in args.results]
        # this command only predicts, so a cell that its corner lists for a direct run is refused
        listed = [entry for entry in config.direct_cells([result["corner"]["name"] for result in results], corner.name)
                  if entry["cell"] == results[0]["cell"]]
        if listed:
            raise PredictError(f"{results[0]['cell']} is on the direct list of {corner.name} in config/corners.toml (the miss of "
                               f"run '{listed[0]['run']}'), so it is simulated there, not predicted")
        predicted = predict_cell(results, corner, sources=args.results)
    except (PredictError, fit.FitError, config.ConfigError) as error:
        print(f"jig_orbit.model.predict: {error}", file=sys.stderr)
        return 1
    except KeyError as error:
        print(f"jig_orbit.model.predict: a table of {', '.join(args.results)} has no {error.args[0]}", file=sys.stderr)
        return 1
    predicted["run"] = args.run or f"jig_orbit.model.predict {args.corner}"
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
