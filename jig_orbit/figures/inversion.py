import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

from ..engine import cells, config, kit, spice
from ..tables import measure, run, stimulus

SLEW = 40.0
COLD, HOT = -40.0, 125.0
WIDEN = 0.07
LOWEST, HIGHEST = 0.42, 0.91
RESOLUTION = 0.005
STEPS = 8
CHECK_OFFSET = 0.010
EDGES = ("rise", "fall")


class InversionError(Exception):
    pass


def temperature_slope(cold, hot):
    """ps per K between the cold and the hot delay."""
    return (hot - cold) / (HOT - COLD)


def _sign(value):
    return (value > 0) - (value < 0)


def _key(vdd):
    return round(vdd, 4)


def search(slope_at, low, high, widen=WIDEN, lowest=LOWEST, highest=HIGHEST, resolution=RESOLUTION, steps=STEPS):
    """The supply where slope_at(vdd) changes sign, by bisection, with the bracket widened where both ends agree.

    Returns a dict: found, supply, bracket, resolution_v (the final bracket width), steps, ends and every evaluation."""
    evaluated = {}

    def at(vdd):
        vdd = _key(vdd)
        if vdd not in evaluated:
            evaluated[vdd] = slope_at(vdd)
        return evaluated[vdd]

    def change():
        """The lowest pair of neighbouring evaluated supplies whose slopes differ in sign, or a supply of zero slope."""
        supplies = sorted(evaluated)
        for vdd in supplies:
            if evaluated[vdd] == 0:
                return vdd, vdd
        for below, above in zip(supplies, supplies[1:]):
            if _sign(evaluated[below]) != _sign(evaluated[above]):
                return below, above
        return None

    at(low), at(high)
    while (bracket := change()) is None:
        wider_low, wider_high = _key(low - widen), _key(high + widen)
        if wider_low < _key(lowest) and wider_high > _key(highest):
            break
        if wider_low >= _key(lowest):
            low = wider_low
            at(low)
        if wider_high <= _key(highest):
            high = wider_high
            at(high)
    ends = [{"vdd": vdd, "slope": evaluated[vdd]} for vdd in (min(evaluated), max(evaluated))]
    if bracket is None:
        return {"found": False, "supply": None, "bracket": None, "resolution_v": None, "steps": 0, "ends": ends,
                "evaluated": dict(evaluated)}

    below, above = bracket
    taken = 0
    while _key(above - below) > resolution and taken < steps:
        middle = _key((below + above) / 2)
        if middle in (below, above):
            break
        if at(middle) == 0:
            below = above = middle
            break
        if _sign(evaluated[middle]) == _sign(evaluated[below]):
            below = middle
        else:
            above = middle
        taken += 1
    return {"found": True, "supply": _key((below + above) / 2), "bracket": [below, above], "resolution_v": _key(above - below),
            "steps": taken, "ends": ends, "evaluated": dict(evaluated)}


# direct runs

@dataclass(frozen=True)
class EdgeTask:
    cell: str
    arc: int
    edge: str
    load: float
    header: tuple
    supplies: tuple
    temperatures: tuple
    low: float
    high: float


def delay(runner, task, vdd, temp):
    """Delay of the worst side state at the middle slew and load, at any supply and temperature."""
    degrees = f"m{-temp:g}" if temp < 0 else f"{temp:g}"
    corner = config.Corner(f"inversion_{vdd:.4f}".replace(".", "p") + f"v_{degrees}c", vdd, temp)
    arc = cells.arcs(config.cell(task.cell))[task.arc]
    found = []
    for variant in range(len(arc.variants)):
        table = measure.delay_table(runner, measure.TableTask(task.cell, corner, task.header, task.edge, (SLEW,), (task.load,),
                                                                      task.arc, variant))
        found.append(table["delay"][0][0])
    return max(found)


def edge_search(runner, task):
    arc = cells.arcs(config.cell(task.cell))[task.arc]
    entry = {"related_pin": arc.related_pin, "pin": arc.pin, "timing_type": arc.timing_type, "edge": task.edge}
    delays = {}

    def at(vdd, temp):
        if (vdd, temp) not in delays:
            delays[vdd, temp] = delay(runner, task, vdd, temp)
        return delays[vdd, temp]

    def slope_at(vdd):
        return temperature_slope(at(vdd, COLD), at(vdd, HOT))

    try:
        found = search(slope_at, task.low, task.high)
        evaluated = found.pop("evaluated")
        entry |= found
        entry["evaluations"] = [{"vdd": vdd, "cold": delays[vdd, COLD], "hot": delays[vdd, HOT], "slope": slope}
                                for vdd, slope in evaluated.items()]
        if found["found"]:
            entry["check"] = [{"vdd": vdd, "slope": slope_at(vdd)}
                              for vdd in (_key(found["supply"] - CHECK_OFFSET), _key(found["supply"] + CHECK_OFFSET))]
            entry["opposite"] = _sign(entry["check"][0]["slope"]) * _sign(entry["check"][1]["slope"]) < 0
        else:
            entry["check"], entry["opposite"] = None, None
    except (stimulus.CharacterizeError, spice.SpiceError) as error:
        entry["error"] = str(error)
    entry["temperature"] = []
    for vdd in task.supplies:
        for temp in task.temperatures:
            try:
                value = at(vdd, temp)
            except (stimulus.CharacterizeError, spice.SpiceError) as error:
                entry.setdefault("temperature_errors", []).append(f"{vdd:g} V, {temp:g} C: {error}")
                continue
            entry["temperature"].append({"vdd": vdd, "temp": temp, "delay": value, "extrapolated": temp < -40})
    return entry


def cell_search(name, arcs=None, jobs=None):
    cell = config.cell(name)
    corners = config.corners()[0].values()
    supplies = tuple(sorted({corner.vdd for corner in corners}))
    temperatures = tuple(sorted({corner.temp for corner in corners}))
    load_index = run.loads_for(cell, run.profile("release"))
    load = load_index[len(load_index) // 2]
    header = tuple(kit.read_header().items())
    tasks = []
    for number, arc in enumerate(cells.arcs(cell)):
        if arcs and f"{arc.related_pin}:{arc.pin}" not in arcs:
            continue
        for edge in EDGES:
            tasks.append(EdgeTask(name, number, edge, load, header, supplies, temperatures, supplies[0], supplies[-1]))
    if not tasks:
        raise InversionError(f"{name} has no arc {', '.join(arcs)}")
    entries = spice.fan_out(edge_search, tasks, jobs, f"{name} inversion supplies")
    return {"cell": name, "slew": SLEW, "load": load, "cold": COLD, "hot": HOT, "resolution_v": RESOLUTION, "steps": STEPS,
            "arcs": entries}


def failures(result):
    """Lines naming each edge whose search or check could not be completed."""
    lines = []
    for entry in result["arcs"]:
        where = f"{result['cell']} {entry['related_pin']} to {entry['pin']} {entry['edge']}"
        if "error" in entry:
            lines.append(f"{where}: {entry['error']}")
        elif entry["found"] and not entry["opposite"]:
            lines.append(f"{where}: the slopes 10 mV either side of {entry['supply']:.4f} V have the same sign "
                         f"({entry['check'][0]['slope']:+.4g} and {entry['check'][1]['slope']:+.4g} ps/K)")
        for text in entry.get("temperature_errors", []):
            lines.append(f"{where}: {text}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jig_orbit.figures.inversion", description="temperature inversion supply of every output arc of a cell")
    parser.add_argument("cell")
    parser.add_argument("out")
    parser.add_argument("--arc", action="append", help="RELATED:PIN, to search some arcs only")
    parser.add_argument("-j", "--jobs", type=int)
    parser.add_argument("--run", default="")
    args = parser.parse_args(argv)
    try:
        result = cell_search(args.cell, args.arc, args.jobs)
    except (InversionError, config.ConfigError, kit.KitError) as error:
        print(f"jig_orbit.figures.inversion: {error}", file=sys.stderr)
        return 1
    result["run"] = args.run or f"jig_orbit.figures.inversion {args.cell}"
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    temporary = out.with_name(out.name + ".tmp")
    temporary.write_text(json.dumps(result, indent=1))
    temporary.replace(out)
    for entry in result["arcs"]:
        where = f"{args.cell} {entry['related_pin']} to {entry['pin']} {entry['edge']}"
        if entry.get("found"):
            print(f"{where}: inversion at {entry['supply']:.4f} V, within {1000 * entry['resolution_v']:.1f} mV after {entry['steps']} steps",
                  file=sys.stderr)
        elif "error" not in entry:
            print(f"{where}: no sign change from {entry['ends'][0]['vdd']:g} to {entry['ends'][1]['vdd']:g} V "
                  f"({entry['ends'][0]['slope']:+.4g} and {entry['ends'][1]['slope']:+.4g} ps/K)", file=sys.stderr)
    if lines := failures(result):
        for line in lines:
            print(f"jig_orbit.figures.inversion: {line}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
