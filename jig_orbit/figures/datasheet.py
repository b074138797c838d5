import argparse
import io
import json
import math
import os
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from ..engine import jsonfile  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
EDGES = ("rise", "fall")
EXTRAPOLATED = "extrapolation of the device models"

# input schemas
NUMBER = float
CORNER = {"name": str, "vdd": NUMBER, "temp": NUMBER}
FIT = {"loads": [NUMBER], "delays": [NUMBER], "slope": NUMBER, "intercept": NUMBER, "rs_kohm": NUMBER, "residual_ps": NUMBER}
RS = {"corner": CORNER, "extrapolated": bool, "library": str, "run": str, "slew": NUMBER, "from_load": NUMBER,
      "arcs": [{"cell": str, "related_pin": str, "pin": str, "row": {"loads": [NUMBER], "rise": [NUMBER], "fall": [NUMBER]},
                "rise": FIT, "fall": FIT}]}
CHECK = {"corner": CORNER, "tolerance_pct": NUMBER, "run": str,
         "rows": [{"cell": str, "related_pin": str, "pin": str, "edge": EDGES, "fitted_slope": NUMBER, "error_pct": NUMBER, "miss": bool}]}
POINT = {"vdd": NUMBER, "slope": NUMBER}
SEARCH = {"related_pin": str, "pin": str, "edge": EDGES, "found": bool, "ends": [POINT],
          "temperature": [{"vdd": NUMBER, "temp": NUMBER, "delay": NUMBER, "extrapolated": bool}]}
FOUND = dict(SEARCH, supply=NUMBER, resolution_v=NUMBER, steps=int, check=[POINT], opposite=bool)
INVERSION = {"cell": str, "run": str, "slew": NUMBER, "load": NUMBER, "cold": NUMBER, "hot": NUMBER, "arcs": [dict]}
KINDS = {str: "a string", bool: "true or false", int: "a whole number", NUMBER: "a number", dict: "an object"}


class InputError(Exception):
    pass


def conform(value, schema, place=""):
    if isinstance(schema, dict):
        conform(value, dict, place)
        for key, inner in schema.items():
            if key not in value:
                raise InputError(f"{place or 'the file'} has no key {key!r}")
            conform(value[key], inner, f"{place}.{key}" if place else key)
    elif isinstance(schema, list):
        if not isinstance(value, list):
            raise InputError(f"{place} is not a list")
        for number, item in enumerate(value):
            conform(item, schema[0], f"{place}[{number}]")
    elif isinstance(schema, tuple):
        if value not in schema:
            raise InputError(f"{place} is {value!r}, not one of {', '.join(schema)}")
    elif isinstance(value, bool) != (schema is bool) or not isinstance(value, (int, float) if schema is NUMBER else schema):
        raise InputError(f"{place or 'the file'} is not {KINDS[schema]}")


def read_rs(data):
    conform(data, RS)
    for number, arc in enumerate(data["arcs"]):
        for edge in EDGES:
            fit, place = arc[edge], f"arcs[{number}].{edge}"
            if len(arc["row"][edge]) != len(arc["row"]["loads"]) or len(fit["delays"]) != len(fit["loads"]):
                raise InputError(f"{place}: delays and loads differ in length")
            if len(fit["loads"]) < 2 or not set(fit["loads"]) <= set(arc["row"]["loads"]) or min(fit["loads"]) < data["from_load"]:
                raise InputError(f"{place}.loads are not two or more loads of the row from {data['from_load']:g} fF up")
            if not math.isclose(fit["rs_kohm"], fit["slope"] / math.log(2), rel_tol=0.005):
                raise InputError(f"{place}: rs_kohm {fit['rs_kohm']:g} is not the slope {fit['slope']:g} over ln 2")
    return data


def read_inversion(data):
    conform(data, INVERSION)
    for number, entry in enumerate(data["arcs"]):
        if "error" in entry:
            conform(entry, {"error": str, **{key: SEARCH[key] for key in ("related_pin", "pin", "edge", "temperature") if key in entry}},
                    f"arcs[{number}]")
            continue
        conform(entry, FOUND if entry.get("found") else SEARCH, f"arcs[{number}]")
        if len(entry["ends"]) != 2 or entry["found"] and len(entry["check"]) != 2:
            raise InputError(f"arcs[{number}]: ends and check must hold two points each")
    return data


def load(path, reader):
    data = _raw(path)
    try:
        return dict(reader(data), file=path)
    except InputError as error:
        raise InputError(f"{path}: {error}") from None


def gather(args):
    fits, checks, corners, inversions = {}, {}, {}, {}
    for record in [load(path, read_rs) for path in args.rs]:
        name, first = record["corner"]["name"], next(iter(corners.values()), record)
        if name in corners:
            raise InputError(f"{record['file']}: corner {name} is also given by {corners[name]['file']}")
        if record["slew"] != first["slew"]:
            raise InputError(f"{record['file']}: the slew {record['slew']:g} ps is not the {first['slew']:g} ps of {first['file']}")
        corners[name] = record
        for arc in record["arcs"]:
            found = fits.setdefault(arc["cell"], {}).setdefault((arc["related_pin"], arc["pin"]), {})
            if name in found:
                raise InputError(f"{record['file']}: {arc['cell']} {arc['related_pin']} to {arc['pin']} is listed twice")
            found[name] = (record, arc)
    for record in [load(path, lambda data: conform(data, CHECK) or data) for path in args.checks]:
        corner = record["corner"]
        fitted = corners.get(corner["name"], {}).get("corner", {})
        if [fitted.get(key) for key in ("vdd", "temp")] != [corner["vdd"], corner["temp"]]:
            raise InputError(f"{record['file']}: corner {corner['name']} has no Rs fit file of the same supply and temperature")
        for row in record["rows"]:
            key = (corner["name"], row["cell"], row["related_pin"], row["pin"], row["edge"])
            fit = fits.get(row["cell"], {}).get(key[2:4], {}).get(key[0], (None, {}))[1].get(row["edge"])
            if fit is None or key in checks:
                raise InputError(f"{record['file']}: {' '.join(key[1:])} is not one arc and edge of the Rs fit of {key[0]}")
            if not math.isclose(row["fitted_slope"], fit["slope"], rel_tol=0.005):
                raise InputError(f"{record['file']}: {' '.join(key[1:])} has the fitted slope {row['fitted_slope']:g}, "
                                 f"where {corners[key[0]]['file']} has {fit['slope']:g}")
            checks[key] = (record, row)
    for record in [load(path, read_inversion) for path in args.inversion]:
        if record["cell"] in inversions:
            raise InputError(f"{record['file']}: {record['cell']} is also given by {inversions[record['cell']]['file']}")
        inversions[record["cell"]] = record
    return fits, checks, inversions


def significant(value, digits, sign=False):
    value = float(f"{value:.{digits - 1}e}")
    places = digits - 1 - (math.floor(math.log10(abs(value))) if value else 0)
    return f"{value:{'+' if sign else ''}.{max(places, 0)}f}"


def shown(path):
    path = Path(path).absolute()
    return path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else path.name


def png(figure, axes, xlabel):
    axes.set_xlabel(xlabel)
    axes.set_ylabel("delay (ps)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize="small")
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)
    return buffer.getvalue()


def load_plot(arc):
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    for edge, colour in zip(EDGES, ("tab:red", "tab:blue")):
        fit = arc[edge]
        axes.plot(arc["row"]["loads"], arc["row"][edge], "o", color=colour, label=f"{edge}, table row")
        low, high = min(fit["loads"]), max(fit["loads"])
        span = [low * (high / low) ** (step / 40) for step in range(41)]
        axes.plot(span, [fit["slope"] * load + fit["intercept"] for load in span], "-", color=colour, label=f"{edge}, fit")
    axes.set_xscale("log")
    return png(figure, axes, "load (fF)")


def temperature_plot(points):
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    for vdd in sorted({point["vdd"] for point in points}):
        line = sorted((point for point in points if point["vdd"] == vdd), key=lambda point: point["temp"])
        colour = axes.plot([point["temp"] for point in line], [point["delay"] for point in line], label=f"{vdd:.3f} V")[0].get_color()
        for point in line:
            axes.plot(point["temp"], point["delay"], "o", color=colour, markerfacecolor="none" if point["extrapolated"] else colour)
    return png(figure, axes, "temperature (C)")


def corner_order(record):
    return record["corner"]["vdd"], record["corner"]["temp"]


def fit_range(arc):
    ranges = [f"{min(arc[edge]['loads']):g} to {max(arc[edge]['loads']):g} fF" for edge in EDGES]
    return ranges[0] if ranges[0] == ranges[1] else f"rise {ranges[0]}, fall {ranges[1]}"


def figure(plots, name, content, caption):
    name = re.sub(r"[^\w.-]", "_", name) + ".png"
    plots[name] = content
    return [f"![{caption}](plots/{name})", "", caption, ""]


def rs_part(cell, pins, corners, checks, plots):
    lines = ["| corner | Rs rise (kohm) | Rs fall (kohm) | slope rise, fall (ps/fF) | fit loads | residual rise, fall (ps) "
             "| direct slope error rise, fall | tolerance | note |", "|---|---|---|---|---|---|---|---|---|"]
    figures, check_runs = [], set()
    for record, arc in sorted(corners.values(), key=lambda pair: corner_order(pair[0])):
        corner, rise, fall = record["corner"], arc["rise"], arc["fall"]
        found = [checks.get((corner["name"], cell, *pins, edge)) for edge in EDGES]
        errors = ", ".join(f"{pair[1]['error_pct']:+.2f} %" + (" (miss)" if pair[1]["miss"] else "") if pair else "none" for pair in found)
        tolerance = ", ".join(sorted({f"{pair[0]['tolerance_pct']:g} %" for pair in found if pair}))
        check_runs |= {pair[0]["run"] for pair in found if pair}
        lines.append(f"| {corner['name']} ({corner['vdd']:.3f} V, {corner['temp']:g} C) | {significant(rise['rs_kohm'], 3)} "
                     f"| {significant(fall['rs_kohm'], 3)} | {significant(rise['slope'], 4)}, {significant(fall['slope'], 4)} "
                     f"| {fit_range(arc)} "
                     f"| {rise['residual_ps']:.2f}, {fall['residual_ps']:.2f} | {errors if tolerance else ''} | {tolerance} "
                     f"| {EXTRAPOLATED if record['extrapolated'] else ''} |")
        caption = (f"Delay of {pins[0]} to {pins[1]} against load at {record['slew']:g} ps input slew at {corner['name']}, with the lines "
                   f"fitted over {fit_range(arc)}, from the library of run '{record['run']}'.")
        if record["extrapolated"]:
            caption += f" The corner at {corner['temp']:g} C is an {EXTRAPOLATED}."
        figures += figure(plots, f"{cell}_{pins[0]}_{pins[1]}_{corner['name']}_load", load_plot(arc), caption)
    if check_runs:
        lines += ["", f"The direct slopes are from run {' and '.join(repr(run) for run in sorted(check_runs))}."]
    return ["### Driver impedance", ""] + lines + [""] + figures


def search_row(entry):
    if "error" in entry:
        return "search stopped", entry["error"].replace("|", "\\|")
    points = sorted(entry["check"] if entry["found"] else entry["ends"], key=lambda point: point["vdd"])
    slopes = " and ".join(f"{significant(point['slope'], 4, True)} ps/K at {point['vdd']:.3f} V" for point in points)
    if not entry["found"]:
        return "not found", f"no sign change between the two ends, slope {slopes}"
    return (f"{entry['supply']:.3f} V, resolved to {entry['resolution_v'] * 1000:.1f} mV in {entry['steps']} steps",
            f"{slopes}, {'opposite' if entry['opposite'] else 'not opposite'} signs")


def search_part(cell, pins, record, entries, plots):
    lines = ["### Temperature inversion", "", "The search looks for the supply at which the slope of delay against temperature between "
             f"{record['cold']:g} and {record['hot']:g} C changes sign, at {record['slew']:g} ps input slew and {record['load']:g} fF "
             "load.",
             "", "| edge | inversion supply | slopes 10 mV either side, or at both ends of the search |", "|---|---|---|"]
    lines += [f"| {entry.get('edge', 'not given')} | {' | '.join(search_row(entry))} |" for entry in entries] + [""]
    for number, entry in enumerate(entry for entry in entries if entry.get("temperature")):
        edge, arc = entry.get("edge", f"edge {number}"), " to ".join(pins) if pins else "an arc not given"
        caption = f"Delay of {arc}, {edge}, against temperature at each supply, from direct ngspice runs of run '{record['run']}'."
        cold = sorted({point["temp"] for point in entry["temperature"] if point["extrapolated"]})
        if cold:
            caption += f" The hollow points at {' and '.join(f'{temp:g}' for temp in cold)} C are an {EXTRAPOLATED}."
        name = f"{cell}_{'_'.join(pins or ('no_arc',))}_{edge}_temperature"
        lines += figure(plots, name, temperature_plot(entry["temperature"]), caption)
    return lines


def page(cell, arcs, checks, inversion, plots):
    searches = {}
    for entry in inversion["arcs"] if inversion else []:
        searches.setdefault((entry["related_pin"], entry["pin"]) if "pin" in entry and "related_pin" in entry else None, []).append(entry)
    fitted = sorted({record["file"]: record for corners in arcs.values() for record, _ in corners.values()}.values(), key=corner_order)
    sources = [("Rs fit", record, record["corner"]["name"]) for record in fitted]
    sources += [("Rs check", record, record["corner"]["name"]) for record in {record["file"]: record for key, (record, _) in checks.items()
                                                                              if key[1] == cell}.values()]
    sources += [("inversion search", inversion, "")] if inversion else []
    lines = [f"# {cell}", "", "This datasheet was written by `python3 -m jig_orbit.figures.datasheet` from the files below.", "",
             "| input | file | corner | run |", "|---|---|---|---|"]
    lines += [f"| {kind} | {shown(record['file'])} | {corner} | {record['run']} |" for kind, record, corner in sources]
    if fitted:
        lines += ["", f"The Rs fit read the libraries {', '.join(shown(record['library']) for record in fitted)}.", "",
                  f"Rs is the slope of delay against load at {fitted[0]['slew']:g} ps input slew over the fit range divided by ln 2. "
                  "It is the gate term of the gate-plus-line delay expression (transmission-line paper, Section II, expression (2)) "
                  "with the 50 % threshold of the interconnect lecture notes (Delay, RC Model)."]
    for pins in list(arcs) + [pins for pins in searches if pins not in arcs]:
        lines += ["", f"## {pins[0]} to {pins[1]}" if pins else "## Searches without an arc", ""]
        lines += rs_part(cell, pins, arcs[pins], checks, plots) if pins in arcs else []
        lines += search_part(cell, pins, inversion, searches[pins], plots) if pins in searches else []
    return "\n".join(lines).rstrip() + "\n"


# wire figures

PATTERN_NAMES = {"in_phase": "in-phase", "quiet": "quiet", "out_of_phase": "out-of-phase"}


def _raw(path):
    try:
        return jsonfile.loads(Path(path).read_text())
    except FileNotFoundError:
        raise InputError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: cannot be read ({error})") from None
    except jsonfile.NotFinite as error:
        raise InputError(f"{path}: {error}") from None
    except json.JSONDecodeError as error:
        raise InputError(f"{path}: not JSON ({error.msg} at line {error.lineno})") from None


def gather_wires(args):
    """Reduced figures, direct checks and bound checks by corner; every point a check missed is marked."""
    found = {}
    try:
        for path in args.wires:
            data = _raw(path)
            corner = data["corner"]["name"]
            if corner in found:
                raise InputError(f"{path}: corner {corner} is also given by {found[corner]['file']}")
            found[corner] = {"file": path, "data": data, "direct": {}, "bound": {}, "direct_runs": set(), "bound_runs": set()}
            for point in data["points"]:
                float(point["delay_ps"]), float(point["slew_ps"])
        for kind, paths in (("direct", args.direct), ("bound", args.bound)):
            for path in paths:
                data = _raw(path)
                corner = data["corner"]["name"] if isinstance(data["corner"], dict) else data["corner"]
                if corner not in found:
                    raise InputError(f"{path}: corner {corner} has no reduced wire figures")
                found[corner][f"{kind}_runs"].add(data["run"])
                for row in data["rows"]:
                    if kind == "direct":
                        key = (row["cell"], row["related_pin"], row["pin"], row["edge"], row["layer"], float(row["length_um"]), row["pattern"])
                        found[corner]["direct"][key] = row
                    else:
                        key = (row["cell"], row["related_pin"], row["pin"], row["layer"])
                        found[corner]["bound"][key] = row
    except (KeyError, TypeError, ValueError) as error:
        raise InputError(f"a wire figure file lacks {error}") from None
    return found


def _misses(row):
    return ", ".join(f"{figure} {row[f'{figure}_error_pct']:+.2f} %" for figure in ("delay", "slew") if f"{figure}_error_pct" in row)


def length_plot(points, edge):
    figure_, (delay_axes, slew_axes) = plt.subplots(1, 2, figsize=(9.6, 4.2))
    for (layer, pattern), line in sorted(points.items()):
        line = sorted(line, key=lambda point: point["length_um"])
        style = "-" if layer == "M2" else "--"
        label = f"{layer}, {PATTERN_NAMES[pattern]}"
        delay_axes.plot([point["length_um"] for point in line], [point["delay_ps"] for point in line], style, marker="o", markersize=3, label=label)
        slew_axes.plot([point["length_um"] for point in line], [point["slew_ps"] for point in line], style, marker="o", markersize=3, label=label)
    slew_axes.set_ylabel("far-end slew (ps)")
    slew_axes.set_xlabel("length (um)")
    slew_axes.grid(True, alpha=0.3)
    delay_axes.set_title(f"{edge}", fontsize="small")
    return png(figure_, delay_axes, "length (um)")


def wire_part(cell, wires, plots):
    lines = []
    for corner, entry in sorted(wires.items(), key=lambda item: (item[1]["data"]["corner"]["vdd"], item[1]["data"]["corner"]["temp"])):
        data = entry["data"]
        arcs = sorted({(point["related_pin"], point["pin"]) for point in data["points"] if point["cell"] == cell})
        if not arcs:
            continue
        extrapolated = " This corner is an extrapolation of the device models." if data["corner"]["temp"] < -40 else ""
        test = (f" The wire values are test inputs from {data.get('source')}, not figures of the kit." if data.get("test_values") else "")
        coupling = "; ".join(f"{layer}: " + ", ".join(f"{PATTERN_NAMES[pattern]} {value:.4g}" for pattern, value in values.items())
                             for layer, values in data["effective_coupling_ff_per_um"].items())
        lines += ["", f"## Wires at {corner}", "",
                  f"Reduced model of run '{data['run']}': three coupled lines, delay from the related pin's 50 % crossing to the victim's "
                  f"far-end 50 % crossing and far-end 10-90 % slew, at {data['slew_ps']:g} ps input slew, with the {data['receiver']['pin']} pin "
                  f"of {data['receiver']['cell']} ({data['receiver']['capacitance_ff']:.3g} fF) at every far end.{test}{extrapolated} "
                  f"Coupling per side, k Cc (fF/um): {coupling}.", ""]
        if entry["direct_runs"]:
            lines += [f"Points of the fixed sample were run directly (run {', '.join(sorted(entry['direct_runs']))}). "
                      "A point whose reduced figure misses its direct run by more than 5 % is left out and named below. "
                      "The other lengths have no direct run of their own, so where the points around them miss they may be off by as much.", ""]
        for related_pin, pin in arcs:
            lines += [f"### {related_pin} to {pin}", ""]
            left_out = []
            for edge in EDGES:
                points = [point for point in data["points"] if (point["cell"], point["related_pin"], point["pin"], point["edge"]) == (cell, related_pin, pin, edge)]
                lengths = sorted({point["length_um"] for point in points})
                layers = sorted({point["layer"] for point in points})
                by_line = {}
                for point in points:
                    by_line.setdefault((point["layer"], point["pattern"]), []).append(point)
                header = " | ".join(f"{layer} {PATTERN_NAMES[pattern]}" for layer in layers for pattern in PATTERN_NAMES)
                lines += [f"Output {edge}, delay and far-end slew (ps):", "", f"| length (um) | {header} |",
                          "|---|" + "---|" * (len(layers) * len(PATTERN_NAMES))]
                for length in lengths:
                    cells = []
                    for layer in layers:
                        for pattern in PATTERN_NAMES:
                            point = next((found for found in by_line.get((layer, pattern), []) if found["length_um"] == length), None)
                            check = entry["direct"].get((cell, related_pin, pin, edge, layer, length, pattern))
                            if point is None:
                                cells.append("")
                            elif check is not None and check.get("miss"):
                                cells.append("left out")
                                left_out.append(f"{edge}, {length:g} um of {layer}, {PATTERN_NAMES[pattern]}: {_misses(check)}")
                            else:
                                cells.append(f"{point['delay_ps']:.1f}, {point['slew_ps']:.1f}")
                    lines.append(f"| {length:g} | " + " | ".join(cells) + " |")
                lines.append("")
                kept = {key: [point for point in line if not entry["direct"].get((cell, related_pin, pin, edge, key[0], point["length_um"], key[1]), {}).get("miss")]
                        for key, line in by_line.items()}
                caption = (f"Delay and far-end slew of {related_pin} to {pin}, output {edge}, against length at {corner}, by the reduced model of run "
                           f"'{data['run']}', points that miss their direct run left out.{test}{extrapolated}")
                lines += figure(plots, f"{cell}_{related_pin}_{pin}_{edge}_{corner}_length", length_plot(kept, edge), caption)
            if left_out:
                lines += ["Left out, with the reduced model's error against the direct coupled run:", ""]
                lines += [f"- {text}" for text in left_out] + [""]
            bounds = [row for row in data["max_length"] if (row["cell"], row["related_pin"], row["pin"]) == (cell, related_pin, pin)]
            if bounds:
                lines += [f"Maximum usable length at a clock period of {bounds[0]['period_ps']:g} ps, where the out-of-phase far-end slew of the "
                          f"slower edge stays at or under {bounds[0]['limit_ps']:.4g} ps:", "",
                          "| layer | length | reduced slew 1 um either side | direct run at the bound |", "|---|---|---|---|"]
                for row in bounds:
                    worst = row["worst"]
                    check = entry["bound"].get((cell, related_pin, pin, row["layer"]))
                    if worst["status"] == "none":
                        length = "no usable length (10 um already fails)"
                    elif worst["status"] == "whole":
                        length = f"the whole {worst['bound_um']:g} um"
                    else:
                        length = f"{worst['bound_um']:.1f} um ({worst['edge']})"
                    aside = "passes" if worst.get("check", {}).get("passed", True) else "fails"
                    if check is None or "direct" not in check:
                        direct = "not run"
                    elif abs(check.get("slew_error_pct", 0.0)) > 5.0:
                        direct = f"misses by {check['slew_error_pct']:+.2f} %, so the length is left out"
                        length = "left out"
                    else:
                        direct = f"{check['slew_error_pct']:+.2f} %"
                    lines.append(f"| {row['layer']} | {length} | {aside} | {direct} |")
                lines.append("")
    return lines


def write(target, content):
    target.parent.mkdir(parents=True, exist_ok=True)
    temporary = target.with_name(f".{target.name}.{os.getpid()}.tmp")
    try:
        temporary.write_bytes(content)
        os.replace(temporary, target)
    finally:
        temporary.unlink(missing_ok=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jig_orbit.figures.datasheet",
                                     description="datasheet pages of driver impedance and temperature inversion")
    parser.add_argument("--rs", nargs="+", default=[], help="Rs fit files, one per corner")
    parser.add_argument("--checks", nargs="+", default=[], help="Rs check files, one per corner")
    parser.add_argument("--inversion", nargs="+", default=[], help="inversion search files, one per cell")
    parser.add_argument("--wires", nargs="+", default=[], help="reduced wire figures, one file per corner")
    parser.add_argument("--direct", nargs="+", default=[], help="direct coupled runs of the fixed sample, one file per corner")
    parser.add_argument("--bound", nargs="+", default=[], help="direct runs at the maximum usable length, one file per corner")
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_args(argv)
    if not args.rs and not args.inversion:
        parser.error("give at least one --rs or --inversion file")
    try:
        fits, checks, inversions = gather(args)
        wires = gather_wires(args)
    except InputError as error:
        print(f"jig_orbit.figures.datasheet: {error}", file=sys.stderr)
        return 1

    # every page and plot is made in memory before the first file is written
    plots, pages = {}, {}
    for cell in sorted(set(fits) | set(inversions)):
        text = page(cell, fits.get(cell, {}), checks, inversions.get(cell), plots)
        if extra := wire_part(cell, wires, plots):
            text = text + "\n" + "\n".join(extra).rstrip() + "\n"
        pages[f"{cell}.md"] = text.encode()
    try:
        for name, content in plots.items():
            write(args.out / "plots" / name, content)
        for name, content in pages.items():
            write(args.out / name, content)
    except OSError as error:
        print(f"jig_orbit.figures.datasheet: {error.filename or args.out}: {error.strerror or error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
