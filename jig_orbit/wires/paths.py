import argparse
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path
from string import Template

from ..engine import config, decks, kit, pending, spice
from ..tables import measure, stimulus

PATH_BOUND_PCT = 10.0
WIRE_BOUND_PCT = 5.0
EDGES = ("rise", "fall")
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
SPEF_UNITS = {"C_UNIT": {"FF": 1.0, "PF": 1e3}, "R_UNIT": {"OHM": 1e-3, "KOHM": 1.0}}
OUTPUT_LOAD_FF = 0.5
# OpenSTA's wire delay, which the SDF carries as INTERCONNECT, may miss its ngspice run only while this row is listed
WIRE_ROW = "own:views:interconnect"


class PathError(Exception):
    pass


# SPEF

def read_spef(path):
    """{net: {"caps": [(node, other or None, fF)], "res": [(node, node, kohm)]}} of a SPEF file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PathError(f"{path}: {error.strerror}") from None
    scale = {}
    for key, units in SPEF_UNITS.items():
        found = re.search(rf"^\*{key}\s+([\d.eE+-]+)\s+(\w+)\s*$", text, re.M)
        if not found or found.group(2).upper() not in units:
            raise PathError(f"{path}: no *{key} in {' or '.join(units)}")
        scale[key] = float(found.group(1)) * units[found.group(2).upper()]
    divider = re.search(r"^\*DELIMITER\s+(\S)\s*$", text, re.M)
    if not divider:
        raise PathError(f"{path}: no *DELIMITER")
    nets, net, section = {}, None, None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("//")[0].strip()
        if not line:
            continue
        words = line.split()
        if words[0] == "*D_NET":
            net, section = words[1], None
            nets[net] = {"caps": [], "res": [], "delimiter": divider.group(1)}
        elif words[0] == "*END":
            net, section = None, None
        elif words[0] in ("*CONN", "*CAP", "*RES"):
            section = words[0]
        elif net is not None and section == "*CAP":
            if len(words) == 3:
                nets[net]["caps"].append((words[1], None, float(words[2]) * scale["C_UNIT"]))
            elif len(words) == 4:
                nets[net]["caps"].append((words[1], words[2], float(words[3]) * scale["C_UNIT"]))
            else:
                raise PathError(f"{path}, line {number}: not a *CAP entry")
        elif net is not None and section == "*RES":
            if len(words) != 4:
                raise PathError(f"{path}, line {number}: not a *RES entry")
            nets[net]["res"].append((words[1], words[2], float(words[3]) * scale["R_UNIT"]))
    if net is not None:
        raise PathError(f"{path}: *D_NET {net} has no *END")
    return nets


def spice_node(name):
    return "n_" + re.sub(r"\W", "_", name).lower()


def ladder_lines(net, entry):
    """The parasitics of one SPEF net as SPICE elements; coupling to another net goes to ground, as in the shielded lines."""
    lines = []
    for number, (node, other, value) in enumerate(entry["caps"], 1):
        lines.append(f"cp_{number} {spice_node(node)} {spice_node(other) if other else 0} {value:.6g}f")
    for number, (node, other, value) in enumerate(entry["res"], 1):
        lines.append(f"rp_{number} {spice_node(node)} {spice_node(other)} {value:.6g}k")
    if not entry["res"]:
        raise PathError(f"net {net} has no *RES entry")
    return lines


# netlist

def _connections(module):
    """Net name of each bit, a visible name before one that Yosys made up."""
    names = {}
    for name, entry in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        for bit in entry["bits"]:
            if isinstance(bit, int):
                names.setdefault(bit, name)
    return names


def read_netlist(path, top):
    """Cell type and pin nets of each instance of a Yosys JSON netlist."""
    try:
        data = json.loads(Path(path).read_text())
        module = data["modules"][top]
    except OSError as error:
        raise PathError(f"{path}: {error.strerror}") from None
    except (json.JSONDecodeError, KeyError) as error:
        raise PathError(f"{path}: not a Yosys netlist with module {top} ({error})") from None
    names = _connections(module)
    instances = {}
    for name, cell in module["cells"].items():
        pins = {}
        for pin, bits in cell["connections"].items():
            if len(bits) != 1:
                raise PathError(f"{path}: {name} pin {pin} is a bus")
            bit = bits[0]
            pins[pin] = names.get(bit, f"const_{bit}") if isinstance(bit, int) else f"const_{bit}"
        instances[name] = {"cell": cell["type"], "pins": pins}
    return instances


# the run

@dataclass(frozen=True)
class PathTask:
    corner: object
    header: tuple
    net: str
    launch: str
    launch_cell: str
    launch_pins: tuple
    capture: str
    capture_cell: str
    capture_pins: tuple
    ladder: tuple
    near: str
    far: str
    clock_slew: float
    data_slew: float


def _stimulus(cell, vdd, header, clock_slew, data_slew, scale):
    """Clock and data points: a priming edge, then an edge that makes the launch pin rise and one that makes it fall."""
    ramp = stimulus.Stimulus(vdd, header).ramp
    clock_ramp, data_ramp = ramp(clock_slew), ramp(data_slew)
    period = 2000.0 * scale
    active_rise = cell["active"] == "rise"
    edges = [1200.0 * scale + period * number for number in range(3)]
    clock = [(0.0, 0.0 if active_rise else 0.0), (20.0, 0.0 if active_rise else vdd)]
    for edge in edges:
        start = edge - clock_ramp / 2
        back = start + period / 2
        if active_rise:
            clock += [(start, 0.0), (start + clock_ramp, vdd), (back, vdd), (back + clock_ramp, 0.0)]
        else:
            clock += [(start, vdd), (start + clock_ramp, 0.0), (back, 0.0), (back + clock_ramp, vdd)]

    # stored values: the first measured edge makes the launch pin rise
    first = 0 if cell.get("inverted") else 1
    values = [1 - first, first, 1 - first]
    data = [(0.0, 0.0), (20.0, values[0] * vdd)]
    for previous, value, edge in zip(values, values[1:], edges[1:]):
        change = edge - period / 2 - 0.2 * period
        if value != previous:
            data += [(change, previous * vdd), (change + data_ramp, value * vdd)]
    return clock, data, edges, period


def _points(points):
    return " ".join(f"{time:.6g}p {volts:.6g}" for time, volts in points)


def _instance(name, cell, pins, nodes):
    ports = []
    for port in kit.ports(cell):
        if port.upper() in SUPPLIES:
            ports.append(SUPPLIES[port.upper()])
        elif port in nodes:
            ports.append(nodes[port])
        else:
            raise PathError(f"{name} ({cell}) has no node for pin {port}")
    return f"x{re.sub(r'[^0-9A-Za-z]', '_', name)} {' '.join(ports)} {cell}"


def _path_values(runner, task, header, launch_roles, capture_roles, scale):
    vdd = task.corner.vdd
    clock, data, edges, period = _stimulus(launch_roles, vdd, header, task.clock_slew, task.data_slew, scale)

    # the launching cell drives the near end; the capturing cell's data pin is the far end
    launch_nodes = {launch_roles["clock"]: "clk", launch_roles["data"]: "data", launch_roles["output"]: spice_node(task.near)}
    capture_nodes = {capture_roles["clock"]: "clk", capture_roles["data"]: spice_node(task.far)}
    loads = []
    for port in kit.ports(task.capture_cell):
        if port.upper() in SUPPLIES or port in capture_nodes:
            continue
        if port == capture_roles.get("output"):
            capture_nodes[port] = f"out_{port.lower()}"
            loads.append(f"cload_{port.lower()} out_{port.lower()} 0 {OUTPUT_LOAD_FF:g}f")
        else:
            capture_nodes[port] = "vss"
    for port in kit.ports(task.launch_cell):
        if port.upper() not in SUPPLIES and port not in launch_nodes:
            launch_nodes[port] = "vss"
    instances = [_instance(task.launch, task.launch_cell, task.launch_pins, launch_nodes),
                 _instance(task.capture, task.capture_cell, task.capture_pins, capture_nodes)] + loads
    netlists = "\n".join(f".include {decks.netlist_path(cell)}" for cell in dict.fromkeys((task.launch_cell, task.capture_cell)))
    clock_edge = "rise" if launch_roles["active"] == "rise" else "fall"
    half = vdd * header["input_threshold_pct_rise"] / 100
    stop = edges[2] + period / 2 - 50.0
    deck = Template((decks.DECKS / "path.sp").read_text()).substitute(
        launch=task.launch, capture=task.capture, net=task.net, corner=task.corner.name, model=kit.model_file(), netlists=netlists,
        temp=f"{task.corner.temp:g}", vdd=f"{vdd:g}", clock=_points(clock), data=_points(data), instances="\n".join(instances),
        ladder="\n".join(task.ladder), far=spice_node(task.far), near=spice_node(task.near), half=f"{half:.6g}",
        clock_edge=clock_edge, first_from=f"{edges[1] - period / 4:.6g}p", second_from=f"{edges[2] - period / 4:.6g}p",
        stop_before=f"{stop:.6g}p")
    runner.load(deck, f"path/{task.net}/{task.corner.name}")
    step = max(0.05, min(stimulus.Stimulus(vdd, header).ramp(min(task.clock_slew, task.data_slew)), 40.0) / 20)
    values = runner.point(f"{task.launch} to {task.capture}", [], f"tran {step:.4g}p {stop + 50:.6g}p 0 {step:.4g}p uic", {})
    for name, level in (("low_before", 0), ("high_before", 1), ("low_after", 0)):
        if abs(values[name] - level * vdd) > measure.SETTLE * vdd:
            return values, name
    return values, None


def path_run(runner, task):
    """ngspice delays of one path for both data edges, from the clock's 50 % crossing at the launching cell."""
    header = dict(task.header)
    launch_roles = config.cell(task.launch_cell)
    capture_roles = config.cell(task.capture_cell)
    if launch_roles["kind"] != "flop":
        raise PathError(f"{task.launch}: a path must start at a flop, and {task.launch_cell} is a {launch_roles['kind']}")
    vdd = task.corner.vdd
    base = max(1.0, (header["nom_voltage"] / vdd) ** 3)
    # the far end must rest at its rail before each measured edge and at the stop; a long line needs longer phases
    for attempt in range(measure.WINDOW_DOUBLINGS + 1):
        values, unsettled = _path_values(runner, task, header, launch_roles, capture_roles, base * 2 ** attempt)
        if not unsettled:
            break
    else:
        raise PathError(f"{task.launch} to {task.capture} at {task.corner.name}: the far end is at {values[unsettled]:.4g} V, "
                        f"not settled at its rail ({unsettled}) after {measure.WINDOW_DOUBLINGS} doublings of the clock period")
    found = {}
    for edge in EDGES:
        path, near = values[f"path_{edge}"] / stimulus.PS, values[f"near_{edge}"] / stimulus.PS
        found[edge] = {"path_ps": path, "wire_ps": path - near}
    return found


def error_pct(estimate, reference):
    return 100.0 * (estimate / reference - 1.0)


def compare(rows, path_bound=PATH_BOUND_PCT, wire_bound=WIRE_BOUND_PCT):
    """Each path edge's OpenSTA delay and wire delay against ngspice; the worst of each, and the misses."""
    for row in rows:
        row["path_error_pct"] = error_pct(row["sta_path_ps"], row["spice_path_ps"])
        row["wire_error_pct"] = error_pct(row["sta_wire_ps"], row["spice_wire_ps"])
        row["path_miss"] = abs(row["path_error_pct"]) > path_bound
        row["wire_miss"] = abs(row["wire_error_pct"]) > wire_bound
    if not rows:
        raise PathError("no path to compare")
    return {"rows": rows, "worst_path": max(rows, key=lambda row: abs(row["path_error_pct"])),
            "worst_wire": max(rows, key=lambda row: abs(row["wire_error_pct"])), "path_bound_pct": path_bound,
            "wire_bound_pct": wire_bound}


# entry point

def tasks(netlist, spef, timing, corner):
    header = tuple(kit.read_header().items())
    found = []
    for entry in timing["paths"]:
        launch, capture = netlist[entry["launch"]], netlist[entry["capture"]]
        net = entry["net"]
        if net not in spef:
            raise PathError(f"the SPEF has no net {net}")
        launch_roles, capture_roles = config.cell(launch["cell"]), config.cell(capture["cell"])
        if launch["pins"].get(launch_roles["output"]) != net or capture["pins"].get(capture_roles["data"]) != net:
            raise PathError(f"net {net} does not run from {entry['launch']} {launch_roles['output']} to {entry['capture']} {capture_roles['data']}")
        delimiter = spef[net]["delimiter"]
        found.append(PathTask(corner, header, net, entry["launch"], launch["cell"], tuple(launch["pins"].items()), entry["capture"],
                              capture["cell"], tuple(capture["pins"].items()), tuple(ladder_lines(net, spef[net])),
                              f"{entry['launch']}{delimiter}{launch_roles['output']}", f"{entry['capture']}{delimiter}{capture_roles['data']}",
                              float(entry["clock_slew_ps"]), float(entry["data_slew_ps"])))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jig_orbit.wires.paths", description="register-to-register paths in ngspice against OpenSTA")
    parser.add_argument("netlist", help="Yosys JSON of the mapped design")
    parser.add_argument("top")
    parser.add_argument("spef")
    parser.add_argument("timing", help="OpenSTA's path and wire delays")
    parser.add_argument("corner")
    parser.add_argument("out")
    parser.add_argument("-j", "--jobs", type=int)
    parser.add_argument("--run", default="")
    parser.add_argument("--pending", default=str(Path(__file__).resolve().parents[2] / "signoff" / "pending"))
    args = parser.parse_args(argv)
    try:
        listed = pending.keys(args.pending, PathError)
        corner = config.corner(args.corner)
        timing = json.loads(Path(args.timing).read_text())
        found = tasks(read_netlist(args.netlist, args.top), read_spef(args.spef), timing, corner)
        if not found:
            raise PathError(f"{args.timing}: no register-to-register path")
        results = spice.fan_out(path_run, found, args.jobs, f"{args.top} timed paths")
        rows = []
        for task, entry, result in zip(found, timing["paths"], results):
            for edge in EDGES:
                rows.append({"path": f"{task.launch} to {task.capture} over {task.net}", "edge": edge,
                             "spice_path_ps": result[edge]["path_ps"], "sta_path_ps": float(entry[edge]["path_ps"]),
                             "spice_wire_ps": result[edge]["wire_ps"], "sta_wire_ps": float(entry[edge]["wire_ps"])})
        report = compare(rows)
    except (PathError, config.ConfigError, kit.KitError, stimulus.CharacterizeError, spice.SpiceError) as error:
        print(f"jig_orbit.wires.paths: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"jig_orbit.wires.paths: {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        print(f"jig_orbit.wires.paths: {args.timing}: not OpenSTA's path figures ({error!r})", file=sys.stderr)
        return 1
    report |= {"design": args.top, "corner": corner.name, "run": args.run or f"jig_orbit.wires.paths {args.top} {corner.name}"}
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.with_name(out.name + ".tmp").write_text(json.dumps(report, indent=1))
    out.with_name(out.name + ".tmp").replace(out)
    for row in report["rows"]:
        print(f"{row['path']}, {row['edge']}: ngspice {row['spice_path_ps']:.2f} ps, OpenSTA {row['sta_path_ps']:.2f} ps "
              f"({row['path_error_pct']:+.2f} %); wire {row['spice_wire_ps']:.2f} against {row['sta_wire_ps']:.2f} ps "
              f"({row['wire_error_pct']:+.2f} %)", file=sys.stderr)
    return verdict(report, listed, args.pending)


def verdict(report, listed, pending_list):
    """1 for a path that misses, or for a wire figure whose state disagrees with the pending list; else 0."""
    status = 0
    for row in report["rows"]:
        if row["path_miss"]:
            print(f"jig_orbit.wires.paths: {row['path']}, {row['edge']}: the path delay misses ngspice by {row['path_error_pct']:+.2f} %, "
                  f"more than {PATH_BOUND_PCT:g} %", file=sys.stderr)
            status = 1
    wire_missed = [row for row in report["rows"] if row["wire_miss"]]
    for row in wire_missed:
        print(f"{'listed miss' if WIRE_ROW in listed else 'jig_orbit.wires.paths'}: {row['path']}, {row['edge']}: OpenSTA's wire delay misses ngspice "
              f"by {row['wire_error_pct']:+.2f} %, more than {WIRE_BOUND_PCT:g} %", file=sys.stderr)
    for line in pending.problems({WIRE_ROW} if wire_missed else set(), {WIRE_ROW}, listed, pending_list):
        print(f"jig_orbit.wires.paths: {line}", file=sys.stderr)
        status = 1
    return status


def markdown(reports):
    """The rows of reports/paths.md from path reports."""
    lines = ["| design | corner | path | data edge | ngspice (ps) | OpenSTA (ps) | error | wire, ngspice (ps) | wire, OpenSTA (ps) | error |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for report in reports:
        for row in report["rows"]:
            lines.append(f"| {report['design']} | {report['corner']} | {row['path']} | {row['edge']} | {row['spice_path_ps']:.2f} | "
                         f"{row['sta_path_ps']:.2f} | {row['path_error_pct']:+.2f} % | {row['spice_wire_ps']:.2f} | {row['sta_wire_ps']:.2f} | "
                         f"{row['wire_error_pct']:+.2f} % |")
    return "\n".join(lines)


if __name__ == "__main__":
    sys.exit(main())
