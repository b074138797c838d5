import argparse
import math
import re
import sys
from string import Template

import numpy as np

from ..engine import cells, config, decks, jsonfile, kit, spice
from ..tables import measure, stimulus
from ..views import liberty

SLEW = 40.0
FROM_LOAD = 11.52
EDGES = ("rise", "fall")
OUTPUT_ARCS = ("rising_edge", "falling_edge", "combinational")

# the direct slope between two unseen loads against the fitted slope; the largest spread measured on the
# CI sample corners and at tt_0p70v_25c was 1.72 % (reports/rs.md)
TOLERANCE_PCT = 3.0

# the fitter on an ideal ramp through a known resistor
IDEAL_KOHM = 3.0
IDEAL_LOADS = (11.52, 23.04, 46.08)
IDEAL_BOUND_PCT = 5.0


class RsError(Exception):
    pass


# line fit

def fit_line(loads, delays):
    """Least-squares slope (ps/fF) and intercept (ps), and the largest residual (ps)."""
    if len(loads) != len(delays):
        raise RsError(f"{len(loads)} loads and {len(delays)} delays")
    if len(set(loads)) < 2:
        raise RsError(f"a line needs two loads, and {len(set(loads))} were given")
    x, y = np.asarray(loads, dtype=float), np.asarray(delays, dtype=float)
    if not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise RsError("a load or delay is not a finite number")
    slope, intercept = np.polyfit(x, y, 1)
    residual = float(np.max(np.abs(y - (slope * x + intercept))))
    return float(slope), float(intercept), residual


def edge_fit(index_1, index_2, table, name, where):
    """Rs of one edge from its delay table: the line over the loads from FROM_LOAD at the 40 ps row."""
    if SLEW not in index_1:
        raise RsError(f"{where}: {name} has no {SLEW:g} ps row")
    row = table[index_1.index(SLEW)]
    chosen = [(load, delay) for load, delay in zip(index_2, row) if load >= FROM_LOAD]
    if len(chosen) < 2:
        raise RsError(f"{where}: {name} has {len(chosen)} loads from {FROM_LOAD:g} fF, and a line needs two")
    loads, delays = [load for load, _ in chosen], [delay for _, delay in chosen]
    slope, intercept, residual = fit_line(loads, delays)
    return {"table": name, "loads": loads, "delays": delays, "slope": slope, "intercept": intercept,
            "rs_kohm": slope / math.log(2), "residual_ps": residual}


# library

def _library_run(library):
    found = re.search(r"from run '([^']*)'", library.comment)
    return found.group(1) if found else None


def library_fit(path):
    """Rs of every output arc and edge of a Liberty file, with its corner."""
    try:
        library = liberty.read(path)
        corner = liberty.corner(library)
    except liberty.LibertyError as error:
        raise RsError(str(error)) from None

    arcs = []
    for cell_name, cell in library.cells.items():
        for timing in cell.timing:
            kind = timing.timing_type
            if kind not in OUTPUT_ARCS:
                continue
            where = f"{path}: {cell_name} {timing.related_pin} to {timing.pin}"
            tables = {name: (table.index_1, table.index_2, table.values) for name, table in timing.tables.items()
                      if name.startswith("cell_")}
            arc = {"cell": cell_name, "related_pin": timing.related_pin, "pin": timing.pin, "timing_type": kind}
            for edge in EDGES:
                name = f"cell_{edge}"
                if name not in tables:
                    raise RsError(f"{where}: has no {name} table")
                arc[edge] = edge_fit(*tables[name], name, where)
            index_1, index_2, _ = tables["cell_rise"]
            arc["row"] = {"loads": index_2, **{edge: tables[f"cell_{edge}"][2][index_1.index(SLEW)] for edge in EDGES}}
            arcs.append(arc)
    if not arcs:
        raise RsError(f"{path}: holds no output arc")
    if (named := _library_run(library)) is None:
        raise RsError(f"{path}: its comment names no run")
    return {"corner": {"name": corner.name, "vdd": corner.vdd, "temp": corner.temp}, "extrapolated": corner.extrapolated,
            "library": str(path), "run": named, "slew": SLEW, "from_load": FROM_LOAD, "arcs": arcs}


# direct slopes between unseen loads

def probe_loads(loads, index):
    """Two loads at a quarter and three quarters of the fit range on a log scale, neither an index point."""
    low, high = min(loads), max(loads)
    chosen = [low * (high / low) ** share for share in (0.25, 0.75)]
    for load in chosen:
        if any(abs(load - point) <= 1e-6 * point for point in index):
            raise RsError(f"the unseen load {load:.4g} fF is an index point")
    return [round(load, 4) for load in chosen]


def _corner(fitted):
    entry = fitted["corner"]
    return config.Corner(entry["name"], float(entry["vdd"]), float(entry["temp"]))


def _arc_number(cell, related_pin, pin):
    for number, arc in enumerate(cells.arcs(cell)):
        if arc.related_pin == related_pin and arc.pin == pin:
            return number, arc
    raise RsError(f"{cell['name'] if 'name' in cell else 'the cell'} has no arc from {related_pin} to {pin}")


def direct_slopes(fitted, jobs=None):
    """The slope between two direct runs at unseen loads, per arc and edge, at the worst side state."""
    corner = _corner(fitted)
    header = tuple(kit.read_header().items())
    tasks, places = [], []
    for at, arc in enumerate(fitted["arcs"]):
        cell = config.cell(arc["cell"])
        number, found = _arc_number(cell, arc["related_pin"], arc["pin"])
        for edge in EDGES:
            loads = probe_loads(arc[edge]["loads"], arc.get("row", {}).get("loads", arc[edge]["loads"]))
            for variant in range(len(found.variants)):
                tasks.append(measure.TableTask(arc["cell"], corner, header, edge, (SLEW,), tuple(loads), number, variant))
                places.append((at, edge, loads))
    results = spice.fan_out(measure.delay_table, tasks, jobs, f"Rs slopes at {corner.name}")
    worst = {}
    for (at, edge, loads), result in zip(places, results):
        delays = result["delay"][0]
        before = worst.get((at, edge), (loads, [-math.inf] * len(loads)))[1]
        worst[at, edge] = (loads, [max(old, new) for old, new in zip(before, delays)])
    rows = []
    for (at, edge), (loads, delays) in worst.items():
        arc = fitted["arcs"][at]
        rows.append({"cell": arc["cell"], "related_pin": arc["related_pin"], "pin": arc["pin"], "edge": edge, "loads": loads,
                     "delays": delays, "direct_slope": (delays[1] - delays[0]) / (loads[1] - loads[0])})
    return {"corner": fitted["corner"], "rows": rows}


# check

def slope_error(fitted, direct):
    return 100.0 * (fitted / direct - 1.0)


def largest_difference(rows):
    """The arc whose direct rise and fall slopes differ most, as a share of the larger slope."""
    slopes = {}
    for row in rows:
        slopes.setdefault((row["cell"], row["related_pin"], row["pin"]), {})[row["edge"]] = row["direct_slope"]
    found = None
    for (cell, related_pin, pin), pair in slopes.items():
        if set(pair) != set(EDGES):
            continue
        difference = 100.0 * abs(pair["rise"] - pair["fall"]) / max(abs(pair["rise"]), abs(pair["fall"]))
        if found is None or difference > found["difference_pct"]:
            found = {"cell": cell, "related_pin": related_pin, "pin": pin, "rise_slope": pair["rise"], "fall_slope": pair["fall"],
                     "difference_pct": difference}
    return found


def check(fitted, slopes, tolerance=TOLERANCE_PCT):
    if fitted["corner"]["name"] != slopes["corner"]["name"]:
        raise RsError(f"the fit is of {fitted['corner']['name']} and the direct slopes of {slopes['corner']['name']}")
    fits = {(arc["cell"], arc["related_pin"], arc["pin"], edge): arc[edge]["slope"] for arc in fitted["arcs"] for edge in EDGES}
    rows = []
    for row in slopes["rows"]:
        key = (row["cell"], row["related_pin"], row["pin"], row["edge"])
        if key not in fits:
            raise RsError(f"{' '.join(key)} has a direct slope but no fit")
        fitted_slope = fits.pop(key)
        error = slope_error(fitted_slope, row["direct_slope"])
        rows.append(row | {"fitted_slope": fitted_slope, "error_pct": error, "miss": abs(error) > tolerance})
    if fits:
        raise RsError(f"{' '.join(next(iter(fits)))} has a fit but no direct slope")
    if not rows:
        raise RsError("no arc to check")
    worst = max(rows, key=lambda row: abs(row["error_pct"]))
    return {"corner": fitted["corner"], "tolerance_pct": tolerance, "rows": rows, "worst": worst,
            "difference": largest_difference(rows)}


# ideal resistor

def ideal_delays(resistance=IDEAL_KOHM, loads=IDEAL_LOADS, slew=SLEW, vdd=None):
    """50 % delays (ps) of an ideal ramp of the given 10-90 % slew through `resistance` kohm into each load."""
    header = kit.read_header()
    vdd = vdd or header["nom_voltage"]
    ramp = stimulus.Stimulus(vdd, header).ramp(slew)
    begin = 20.0
    half = vdd * header["input_threshold_pct_rise"] / 100
    if header["output_threshold_pct_rise"] != header["input_threshold_pct_rise"]:
        raise RsError("the ideal run measures with one threshold, and the header gives two")
    deck = Template((decks.DECKS / "rs_ideal.sp").read_text()).substitute(
        resistance=f"{resistance:g}", begin=f"{begin:g}p", end=f"{begin + ramp:.6g}p", vdd=f"{vdd:g}", half=f"{half:.6g}")
    runner = spice.runner()
    runner.load(deck, f"rs_ideal/{resistance:g}k")
    found = []
    for load in loads:
        stop = begin + ramp + 12 * resistance * load
        values = runner.point(f"{load:g} fF", [f"alter cload = {load * stimulus.FF:.6e}"], measure.tran(stop, ramp / 20),
                              {"t_stop": f"{(stop - 1) * stimulus.PS:.6e}"})
        if abs(values["final"] - vdd) > 1e-3 * vdd:
            raise RsError(f"the ideal run into {load:g} fF did not settle by {stop:.4g} ps")
        found.append(values["delay"] / stimulus.PS)
    return found


def ideal_check(resistance=IDEAL_KOHM, loads=IDEAL_LOADS):
    delays = ideal_delays(resistance, loads)
    slope, intercept, residual = fit_line(loads, delays)
    fitted = slope / math.log(2)
    error = 100.0 * (fitted / resistance - 1.0)
    return {"resistance_kohm": resistance, "slew": SLEW, "loads": list(loads), "delays": delays, "fitted_kohm": fitted,
            "residual_ps": residual, "error_pct": error, "bound_pct": IDEAL_BOUND_PCT, "miss": abs(error) > IDEAL_BOUND_PCT}


# entry points

def _read(path):
    return jsonfile.read(path, RsError)


def _write(path, data):
    jsonfile.write(path, data, RsError)


def _arc_text(row):
    return f"{row['cell']} {row['related_pin']} to {row['pin']}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jig_orbit.figures.rs", description="driver impedance Rs and its checks")
    commands = parser.add_subparsers(dest="command", required=True)
    fit = commands.add_parser("fit", help="Rs of every output arc and edge of a library")
    fit.add_argument("library")
    fit.add_argument("out")
    slopes = commands.add_parser("slopes", help="direct runs at two unseen loads per arc and edge")
    slopes.add_argument("fit")
    slopes.add_argument("out")
    slopes.add_argument("-j", "--jobs", type=int)
    slopes.add_argument("--run", default="")
    checked = commands.add_parser("check", help="the fitted slopes against the direct ones")
    checked.add_argument("fit")
    checked.add_argument("slopes")
    checked.add_argument("out")
    ideal = commands.add_parser("ideal", help="the fitter on an ideal ramp through a known resistor")
    ideal.add_argument("out")
    ideal.add_argument("--run", default="")
    args = parser.parse_args(argv)

    try:
        if args.command == "fit":
            _write(args.out, library_fit(args.library))
            return 0
        if args.command == "slopes":
            fitted = _read(args.fit)
            found = direct_slopes(fitted, args.jobs)
            _write(args.out, found | {"run": args.run or f"jig_orbit.figures.rs slopes {args.fit}"})
            return 0
        if args.command == "ideal":
            found = ideal_check()
            _write(args.out, found | {"run": args.run or "jig_orbit.figures.rs ideal"})
            print(f"Rs of an ideal ramp through {found['resistance_kohm']:g} kohm: {found['fitted_kohm']:.4g} kohm, "
                  f"{found['error_pct']:+.2f} % (bound {IDEAL_BOUND_PCT:g} %)", file=sys.stderr)
            if found["miss"]:
                print(f"jig_orbit.figures.rs: the fitter misses the ideal resistor by {found['error_pct']:+.2f} %", file=sys.stderr)
                return 1
            return 0
        fitted, slopes = _read(args.fit), _read(args.slopes)
        found = check(fitted, slopes)
        _write(args.out, found | {"run": slopes["run"]})
    except (RsError, config.ConfigError, kit.KitError, stimulus.CharacterizeError, spice.SpiceError) as error:
        print(f"jig_orbit.figures.rs: {error}", file=sys.stderr)
        return 1
    except (KeyError, TypeError, IndexError) as error:
        print(f"jig_orbit.figures.rs: {args.fit}: an entry lacks {error}", file=sys.stderr)
        return 1

    worst, difference = found["worst"], found["difference"]
    corner = found["corner"]["name"]
    print(f"Rs check at {corner}: worst {worst['error_pct']:+.2f} % ({_arc_text(worst)} {worst['edge']}), tolerance {TOLERANCE_PCT:g} %",
          file=sys.stderr)
    if difference:
        print(f"Rs check at {corner}: rise and fall slopes differ most on {_arc_text(difference)}, by {difference['difference_pct']:.1f} %",
              file=sys.stderr)
    missed = [row for row in found["rows"] if row["miss"]]
    for row in missed:
        print(f"jig_orbit.figures.rs: Rs check at {corner} misses {_arc_text(row)} {row['edge']}: fitted {row['fitted_slope']:.4g} ps/fF, "
              f"direct {row['direct_slope']:.4g} ps/fF, {row['error_pct']:+.2f} %", file=sys.stderr)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
