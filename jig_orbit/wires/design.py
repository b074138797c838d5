import argparse
import json
import math
import re
import shutil
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ..engine import jsonfile, tools
from ..views import liberty
from ..views.verilog import VerilogError, liberty_timing

ROOT = Path(__file__).resolve().parents[2]
INVERTER_MAP = ROOT / "design" / "inverter_map.v"
WIRES = ROOT / "config" / "wires.toml"
READBACK_TCL = ROOT / "sta" / "readback.tcl"
SDC = ROOT / "sta" / "flop_wire.sdc"
LAYERS = ("M2", "M3")
EDGES = {"^": "rise", "v": "fall"}
DELAY_TYPES = ("combinational", "rising_edge", "falling_edge")
CHECK_TYPES = ("setup_rising", "setup_falling", "hold_rising", "hold_falling")
NUMBER = r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?"
# Yosys 0.69 warns on every inferred latch, always_latch included
LATCH_WARNING = "Latch inferred for signal"


class DesignError(Exception):
    pass


# line list

@dataclass(frozen=True)
class Line:
    net: str
    layer: str
    length_um: float


def design_lines(design, path=WIRES):
    """The line nets of one design, as config/wires.toml names them."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise DesignError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: {error}") from None
    entry = data.get("design", {}).get(design)
    if not isinstance(entry, dict) or not isinstance(entry.get("lines"), list) or not entry["lines"]:
        raise DesignError(f"{path}: names no lines for the design {design}")

    lines = []
    for number, item in enumerate(entry["lines"], 1):
        where = f"{path}: line {number} of {design}"
        if not isinstance(item, dict) or set(item) != {"net", "layer", "length_um"}:
            raise DesignError(f"{where} must give exactly net, layer and length_um")
        net, layer, length = item["net"], item["layer"], item["length_um"]
        if layer not in LAYERS:
            raise DesignError(f"{where}: layer {layer!r} is not one of {', '.join(LAYERS)}")
        if not isinstance(net, str) or not net.endswith(f"_{layer.lower()}"):
            raise DesignError(f"{where}: net {net!r} does not end in _{layer.lower()}")
        if isinstance(length, bool) or not isinstance(length, (int, float)) or not math.isfinite(length) or length <= 0:
            raise DesignError(f"{where}: length_um {length!r} is not a positive number")
        lines.append(Line(net, layer, float(length)))
    if len({line.net for line in lines}) != len(lines):
        raise DesignError(f"{path}: {design} names a net twice")
    return lines


# liberty

def library_cells(paths):
    """{cell: {pin: direction}} over the Liberty files."""
    cells = {}
    for path in paths:
        try:
            library = liberty.read(path)
        except liberty.LibertyError as error:
            raise DesignError(str(error)) from None
        for name, cell in library.cells.items():
            if name in cells:
                raise DesignError(f"{path}: cell {name} is given twice")
            cells[name] = {pin.name: pin.direction for pin in cell.pins.values()}
    if not cells:
        raise DesignError(f"{', '.join(map(str, paths))}: holds no cell")
    return cells


def cell_timing(paths, cell):
    """Arcs and constraints of a cell from whichever Liberty file holds it."""
    for path in paths:
        try:
            return liberty_timing(path, cell)[1]
        except VerilogError as error:
            if "holds 0 cells" not in str(error):
                raise DesignError(str(error)) from None
    raise DesignError(f"{', '.join(map(str, paths))}: no file holds the cell {cell}")


# netlist

@dataclass
class Netlist:
    top: str
    instances: dict
    drivers: dict = field(default_factory=dict)
    loads: dict = field(default_factory=dict)
    names: dict = field(default_factory=dict)

    def net_pins(self, net):
        bits = [bit for bit, names in self.names.items() if net in names]
        if len(bits) != 1:
            raise DesignError(f"{self.top}: has {len(bits)} single-bit nets named {net}, not one")
        return self.drivers.get(bits[0], []), self.loads.get(bits[0], [])


def _port_bits(name, port):
    bits, offset = port["bits"], port.get("offset", 0)
    if len(bits) == 1 and not offset:
        return [(name, bits[0])]
    indices = range(offset, offset + len(bits))
    if port.get("upto"):
        indices = reversed(indices)
    return [(f"{name}[{index}]", bit) for index, bit in zip(indices, bits)]


def read_netlist(path, top):
    data = jsonfile.read(path, DesignError, "not valid JSON")
    module = data.get("modules", {}).get(top) if isinstance(data, dict) else None
    if module is None:
        raise DesignError(f"{path}: has no module {top}")

    netlist = Netlist(top, {})
    for name, port in module["ports"].items():
        for pin, bit in _port_bits(name, port):
            side = netlist.drivers if port["direction"] == "input" else netlist.loads
            side.setdefault(bit, []).append(pin)
    for name, cell in module["cells"].items():
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
            raise DesignError(f"{path}: instance {name!r} has no plain name, so SDF and SPEF cannot name it")
        netlist.instances[name] = cell["type"]
        directions = cell.get("port_directions", {})
        for pin, bits in cell["connections"].items():
            if pin not in directions or len(bits) != 1:
                raise DesignError(f"{path}: pin {name}/{pin} has no direction or is not one bit")
            if isinstance(bits[0], str):
                continue
            side = netlist.drivers if directions[pin] == "output" else netlist.loads
            side.setdefault(bits[0], []).append(f"{name}/{pin}")
    for name, net in module["netnames"].items():
        if not net.get("hide_name"):
            for label, bit in _port_bits(name, net):
                netlist.names.setdefault(bit, []).append(label)
    return netlist


# mapping

def yosys_script(rtl, top, liberty):
    return "\n".join([
        f"read_verilog -sv {rtl}",
        f"read_liberty -lib {liberty}",
        f"hierarchy -check -top {top}",
        "proc; opt; techmap; opt",
        # clockgate leaves a design without enables as it is
        f"clockgate -liberty {liberty}",
        f"dfflibmap -liberty {liberty}",
        "opt -full",
        f"techmap -map {INVERTER_MAP.name}",
        "opt_clean",
        # one set of public names, so that the JSON, the Verilog and the SPEF agree
        "rename -enumerate",
        f"tee -o {top}.stat stat -liberty {liberty}",
        f"write_json {top}.json",
        f"write_verilog -noattr {top}.v",
        "",
    ])


def _latch_lines(rtl):
    """RTL line numbers that open an always_latch process."""
    return {number for number, text in enumerate(Path(rtl).read_text().splitlines(), 1)
            if re.search(r"\balways_latch\b", text)}


def _yosys_log(log, rtl, where):
    lines = log.splitlines()
    if error := tools.first(lines, r"\bERROR:|^Error"):
        raise DesignError(f"{where}: Yosys: {error}")
    if warning := tools.first(lines, r"^Warning"):
        raise DesignError(f"{where}: Yosys: {warning}")
    latches = _latch_lines(rtl)
    for line in lines:
        if LATCH_WARNING in line:
            found = re.search(r"from process `\\\S+\.\$proc\$[^:]+:(\d+)\$", line)
            if not found or int(found[1]) not in latches:
                raise DesignError(f"{where}: Yosys: {line.strip()} (a latch outside always_latch)")


def _foreign_cells(path, top, cells, where):
    module = json.loads(Path(path).read_text()).get("modules", {}).get(top, {})
    if foreign := sorted({cell["type"] for cell in module.get("cells", {}).values() if cell["type"] not in cells}):
        raise DesignError(f"{where}: the mapped netlist holds {', '.join(foreign)}, which the library does not")


def check_mapping(netlist, cells, lines, where):
    if unused := sorted(set(cells) - set(netlist.instances.values())):
        raise DesignError(f"{where}: the library cell {unused[0]} does not appear in the mapped netlist")
    for line in lines:
        try:
            drivers, loads = netlist.net_pins(line.net)
        except DesignError:
            raise DesignError(f"{where}: the line net {line.net} is not in the mapped netlist") from None
        if len(drivers) != 1 or "/" not in drivers[0]:
            raise DesignError(f"{where}: the line net {line.net} has {len(drivers)} drivers and needs one cell output")
        if not any("/" in pin for pin in loads):
            raise DesignError(f"{where}: the line net {line.net} drives no cell input")


def map_design(rtl, top, liberty, out_dir, wires=WIRES):
    """Yosys mapping of one RTL file onto one Liberty file. Writes TOP.v, TOP.json and TOP.stat."""
    rtl, liberty, out_dir = Path(rtl), Path(liberty), Path(out_dir)
    lines = design_lines(top, wires)
    cells = library_cells([liberty])
    for path in (rtl, INVERTER_MAP):
        if not path.is_file():
            raise DesignError(f"{path}: no such file")
    if out_dir.exists() and not out_dir.is_dir():
        raise DesignError(f"{out_dir}: is a file")

    with tempfile.TemporaryDirectory() as folder:
        # Yosys runs on copies under their bare names, so that no machine path reaches its outputs
        work = Path(folder)
        for path in (rtl, liberty, INVERTER_MAP):
            shutil.copyfile(path, work / path.name)
        (work / "map.ys").write_text(yosys_script(rtl.name, top, liberty.name))
        done = tools.run(["yosys", "-w", LATCH_WARNING, "-s", "map.ys"], str(rtl), DesignError, cwd=work)
        log = done.stdout + done.stderr
        _yosys_log(log, rtl, str(rtl))
        if done.returncode != 0:
            raise DesignError(f"{rtl}: Yosys ended with exit {done.returncode}")

        _foreign_cells(work / f"{top}.json", top, cells, f"{rtl} on {liberty}")
        netlist = read_netlist(work / f"{top}.json", top)
        check_mapping(netlist, cells, lines, f"{rtl} on {liberty}")

        out_dir.mkdir(parents=True, exist_ok=True)
        # the Yosys log names the tool's own install folder, so only the statistics are kept
        names = [f"{top}.{suffix}" for suffix in ("json", "v", "stat")]
        for name in names:
            shutil.copyfile(work / name, out_dir / f"{name}.tmp")
        for name in names:
            (out_dir / f"{name}.tmp").replace(out_dir / name)
    return netlist


# OpenSTA readback

@dataclass(frozen=True)
class LinePath:
    line: Line
    launch: str
    clock_pin: str
    driver_pin: str
    capture: str
    data_pin: str


def _instance_arcs(netlist, libraries):
    """(from pin, to pin, role, timing types) of every cell arc in the design, per instance."""
    arcs, timing = [], {}
    for instance, cell in sorted(netlist.instances.items()):
        if cell not in timing:
            timing[cell] = cell_timing(libraries, cell)
        pairs = {}
        for item in timing[cell]:
            kind = item["timing_type"]
            if kind in DELAY_TYPES:
                role, source, target = "delay", item["related_pin"], item["pin"]
            elif kind in CHECK_TYPES:
                role, source, target = "check", item["related_pin"], item["pin"]
            else:
                raise DesignError(f"{cell}: timing type {kind} of {item['related_pin']} to {item['pin']} is not handled")
            pairs.setdefault((source, target, role), []).append(kind)
        for (source, target, role), kinds in pairs.items():
            arcs.append({"instance": instance, "cell": cell, "from": source, "to": target, "role": role,
                         "timing_types": sorted(kinds)})
    return arcs, timing


def _wire_arcs(netlist):
    found = []
    for bit in sorted(set(netlist.drivers) | set(netlist.loads)):
        drivers, loads = netlist.drivers.get(bit, []), netlist.loads.get(bit, [])
        if len(drivers) > 1:
            raise DesignError(f"{netlist.top}: net {netlist.names.get(bit, [bit])[0]} has {len(drivers)} drivers")
        found += [(drivers[0], load) for load in loads if drivers]
    return found


def line_paths(netlist, lines, timing):
    """Register-to-register paths over each line: launching clock pin, line, capturing data pin."""
    found = []
    for line in lines:
        drivers, loads = netlist.net_pins(line.net)
        if len(drivers) != 1 or "/" not in drivers[0]:
            raise DesignError(f"{netlist.top}: the line net {line.net} has no single cell driver")
        launch, output = drivers[0].split("/")
        clocks = {item["related_pin"] for item in timing[netlist.instances[launch]]
                  if item["pin"] == output and item["timing_type"] in ("rising_edge", "falling_edge")}
        if len(clocks) != 1:
            raise DesignError(f"{netlist.top}: the line {line.net} is driven by {drivers[0]}, which is not a register output")
        clock = clocks.pop()
        for load in loads:
            if "/" not in load:
                continue
            capture, data = load.split("/")
            if any(item["pin"] == data and item["timing_type"].startswith("setup")
                   for item in timing[netlist.instances[capture]]):
                found.append(LinePath(line, launch, clock, drivers[0], capture, data))
    if not found:
        raise DesignError(f"{netlist.top}: no line runs from a register to a register data pin")
    return found


def _tcl_list(items):
    return "{" + " ".join("{" + " ".join(item) + "}" for item in items) + "}"


def sta_header(libraries, verilog, top, spef, sdc, sdf_out, arcs, wires, paths):
    pairs = list(dict.fromkeys((f"{arc['instance']}/{arc['from']}", f"{arc['instance']}/{arc['to']}") for arc in arcs))
    line_pairs = [(f"{path.launch}/{path.clock_pin}", f"{path.capture}/{path.data_pin}") for path in paths]
    return "\n".join([
        f"set liberty_files {{{' '.join(map(str, libraries))}}}",
        f"set netlist {verilog}",
        f"set top {top}",
        f"set spef {spef}",
        f"set sdc {sdc}",
        f"set sdf_out {sdf_out}",
        f"set cell_arcs {_tcl_list(pairs)}",
        f"set wire_arcs {_tcl_list(wires)}",
        f"set line_paths {_tcl_list(line_pairs)}",
        "",
    ])


def _relative(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def spef_test_values(path):
    """Whether the SPEF header says that its values are test inputs."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DesignError(f"{path}: {error.strerror}") from None
    header = text.split("*D_NET", 1)[0]
    if not re.search(r"^\*SPEF\b", header, re.M):
        raise DesignError(f"{path}: has no *SPEF line, so it is not SPEF")
    comments = [line for line in header.splitlines() if line.lstrip().startswith("//")]
    return any(re.search(r"\btest (values|inputs)\b", line, re.I) for line in comments)


def readback(libraries, netlist_json, verilog, top, spef, out_dir, wires=WIRES, sdc=SDC):
    """Runs OpenSTA on the design and its SPEF. Writes readback.json, paths.json, opensta.sdf and opensta.log."""
    libraries = [Path(path) for path in libraries]
    out_dir = Path(out_dir)
    for path in (*libraries, Path(netlist_json), Path(verilog), Path(spef), Path(sdc), READBACK_TCL):
        if not path.is_file():
            raise DesignError(f"{path}: no such file")
    if out_dir.exists() and not out_dir.is_dir():
        raise DesignError(f"{out_dir}: is a file")
    lines = design_lines(top, wires)
    netlist = read_netlist(netlist_json, top)
    arcs, timing = _instance_arcs(netlist, libraries)
    wire_arcs = _wire_arcs(netlist)
    paths = line_paths(netlist, lines, timing)
    test_values = spef_test_values(spef)

    with tempfile.TemporaryDirectory() as folder:
        work = Path(folder)
        header = sta_header([_relative(path) for path in libraries], _relative(verilog), top, _relative(spef),
                            _relative(sdc), work / "opensta.sdf", arcs, wire_arcs, paths)
        (work / "header.tcl").write_text(header)
        done = tools.run(["sta", "-no_init", "-no_splash", "-exit", str(READBACK_TCL)], f"{spef}: OpenSTA", DesignError,
                         cwd=ROOT, environment={"JIG_ORBIT_STA_HEADER": str(work / "header.tcl")})
        log = done.stdout + done.stderr
        sections = tools.sta_sections(log, f"{spef}: OpenSTA", DesignError)
        if done.returncode != 0:
            raise DesignError(f"{spef}: OpenSTA ended with exit {done.returncode}")
        if not (work / "opensta.sdf").is_file():
            raise DesignError(f"{spef}: OpenSTA wrote no SDF")

        found = parse_readback(sections, arcs, wire_arcs, paths, f"{spef}: OpenSTA")
        data = {
            "design": top,
            "liberty": [_relative(path) for path in libraries],
            "netlist": _relative(netlist_json),
            "verilog": _relative(verilog),
            "spef": _relative(spef),
            "sdc": _relative(sdc),
            "test_values": test_values,
            "opensta_sdf": "opensta.sdf",
            "instances": dict(sorted(netlist.instances.items())),
            **found,
        }
        handoff = handoff_paths(data, paths)

        out_dir.mkdir(parents=True, exist_ok=True)
        (work / "readback.json").write_text(json.dumps(data, indent=1) + "\n")
        (work / "paths.json").write_text(json.dumps(handoff, indent=1) + "\n")
        (work / "opensta.log").write_text(log)
        names = ("opensta.sdf", "opensta.log", "readback.json", "paths.json")
        for name in names:
            shutil.copyfile(work / name, out_dir / f"{name}.tmp")
        for name in names:
            (out_dir / f"{name}.tmp").replace(out_dir / name)
    return data, handoff


DCALC_IGNORED = [
    r"Library: \S+", r"Cell: \S+", r"Arc sense: \S+", r"P = \S+ V = \S+ T = \S+",
    rf"\|\s+(?:{NUMBER}\s*)+", r"v\s+-+", rf"{NUMBER} \|(?:\s+{NUMBER})+", r"Table value = \S+",
    r"PVT scale factor = \S+", r"Driver waveform slew = \S+", r"\.+", "",
]


def parse_dcalc(lines, where):
    """Per edge of an arc: its type, edges, the two table axes and the value OpenSTA gives."""
    found, kind, edges, axes, pi_ceff = [], None, None, {}, None
    for line in lines:
        text = line.strip()
        if match := re.fullmatch(r"Arc type: (.+)", text):
            kind = match[1]
        elif match := re.fullmatch(r"(\S+) ([\^v]) -> (\S+) ([\^v])", text):
            edges, axes, pi_ceff = (EDGES[match[2]], EDGES[match[4]]), {}, None
        elif match := re.fullmatch(rf"Pi model C2=({NUMBER}) Rpi=({NUMBER}) C1=({NUMBER}), Ceff=({NUMBER})", text):
            pi_ceff = float(match[4])
        elif match := re.fullmatch(rf"(?:-------|\|)\s+(\w+) = ({NUMBER})", text):
            axes[match[1]] = float(match[2])
        elif match := re.fullmatch(rf"(Delay|Slew|Check) = ({NUMBER})", text):
            if kind is None or edges is None:
                raise DesignError(f"{where}: {text} comes before its arc type and edges")
            if match[1] != "Slew":
                found.append({"type": kind, "edges": edges, "axes": dict(axes), "value": float(match[2]),
                              "pi_ceff": pi_ceff})
            axes = {}
        elif not any(re.fullmatch(pattern, text) for pattern in DCALC_IGNORED):
            raise DesignError(f"{where}: unparsed report_dcalc line: {text}")
    if not found:
        raise DesignError(f"{where}: report_dcalc gave no arc")
    return found


def parse_edges(lines, source, target, where):
    """{(from edge, to edge): (min, max)} of a wire from report_edges."""
    found, header = {}, False
    for line in lines:
        text = line.strip()
        if text == f"{source} -> {target} wire":
            header = True
        elif match := re.fullmatch(rf"([\^v]) -> ([\^v]) ({NUMBER}):({NUMBER})", text):
            if not header:
                raise DesignError(f"{where}: report_edges gives delays before its wire line")
            found[EDGES[match[1]], EDGES[match[2]]] = (float(match[3]), float(match[4]))
        elif text:
            raise DesignError(f"{where}: unparsed report_edges line: {text}")
    if not header or sorted(found) != [("fall", "fall"), ("rise", "rise")]:
        raise DesignError(f"{where}: report_edges gives no rise and fall delay of the wire {source} to {target}")
    return found


def parse_path(lines, where):
    """Header fields and rows of a full report_checks path. Each row holds its pin, edge, slew, delay and time."""
    if any("No paths found" in line for line in lines):
        raise DesignError(f"{where}: report_checks found no path")
    header = next((number for number, line in enumerate(lines)
                   if re.fullmatch(r"\s*Cap\s+Slew\s+Delay\s+Time\s+Description", line)), None)
    if header is None:
        raise DesignError(f"{where}: report_checks has no column header")
    # numbers are right-aligned under their column names
    columns = [(match.group(0).lower(), match.end()) for match in re.finditer(r"\S+", lines[header])][:4]
    kept, rows = {}, []
    for number, line in enumerate(lines):
        text = line.strip()
        if number == header or not text or re.fullmatch(r"-+", text):
            continue
        if number < header:
            match = re.fullmatch(r"(Startpoint|Endpoint|Path Group|Path Type): (.+)", text)
            if not match:
                raise DesignError(f"{where}: unparsed report_checks line: {text}")
            kept[match[1]] = match[2]
            continue
        values, start = {}, 0
        for name, end in columns:
            cell = line[start:end].strip()
            if cell and not re.fullmatch(NUMBER, cell):
                raise DesignError(f"{where}: unparsed report_checks line: {text}")
            values[name] = float(cell) if cell else None
            start = end
        description = line[start:].strip()
        if not description or all(value is None for value in values.values()):
            raise DesignError(f"{where}: unparsed report_checks line: {text}")
        pin = re.fullmatch(r"([\^v]) (\S+) \((\S+)\)", description)
        rows.append({"description": description, "edge": EDGES[pin[1]] if pin else None, "pin": pin and pin[2],
                     "cell": pin and pin[3], **values})
    if set(kept) != {"Startpoint", "Endpoint", "Path Group", "Path Type"} or kept["Path Type"] != "max":
        raise DesignError(f"{where}: report_checks has no start, end, group or max path type")
    arrival = next((number for number, row in enumerate(rows) if row["description"] == "data arrival time"), None)
    if arrival is None:
        raise DesignError(f"{where}: report_checks has no data arrival time")
    return kept, rows[:arrival + 1]


def parse_readback(sections, arcs, wires, paths, where):
    dcalc, edges, reports, seen = {}, {}, {}, []
    for words, lines in sections:
        seen.append(tuple(words))
        kind = words[0]
        if kind == "dcalc" and len(words) == 4:
            dcalc[words[1], words[2], words[3]] = parse_dcalc(lines, f"{where}: report_dcalc {' '.join(words[1:])}")
        elif kind == "edges" and len(words) == 3:
            edges[words[1], words[2]] = parse_edges(lines, words[1], words[2], f"{where}: report_edges {' '.join(words[1:])}")
        elif kind == "path" and len(words) == 4:
            reports[words[1], words[2], words[3]] = parse_path(lines, f"{where}: report_checks {' '.join(words[1:])}")
        elif kind == "write_sdf" and len(words) == 1:
            if any(line.strip() for line in lines):
                raise DesignError(f"{where}: unparsed write_sdf line: {next(line for line in lines if line.strip())}")
        else:
            raise DesignError(f"{where}: unknown section {' '.join(words)}")
    if len(set(seen)) != len(seen):
        raise DesignError(f"{where}: a section is given twice")

    cell_arcs = []
    for arc in arcs:
        source, target = f"{arc['instance']}/{arc['from']}", f"{arc['instance']}/{arc['to']}"
        entry = dict(arc)
        for analysis in ("min", "max"):
            if (source, target, analysis) not in dcalc:
                raise DesignError(f"{where}: no report_dcalc of {source} to {target} ({analysis})")
            entry[analysis] = [_point(record, arc["role"], f"{where}: {source} to {target}")
                               for record in dcalc[source, target, analysis]]
        cell_arcs.append(entry)

    wire_delays = []
    for source, target in wires:
        if (source, target) not in edges:
            raise DesignError(f"{where}: no report_edges of {source} to {target}")
        found = edges[source, target]
        wire_delays.append({"from": source, "to": target,
                            "min": {edge: found[edge, edge][0] for edge in ("rise", "fall")},
                            "max": {edge: found[edge, edge][1] for edge in ("rise", "fall")}})

    arrivals = []
    for path in paths:
        clock, data = f"{path.launch}/{path.clock_pin}", f"{path.capture}/{path.data_pin}"
        for edge in ("rise", "fall"):
            if (clock, data, edge) not in reports:
                raise DesignError(f"{where}: no report_checks of {clock} to {data} ({edge})")
            arrivals.append(_arrival(reports[clock, data, edge], path, edge, f"{where}: {clock} to {data} ({edge})"))
    return {"cell_arcs": cell_arcs, "wires": wire_delays, "line_paths": arrivals}


def _point(record, role, where):
    axes = record["axes"]
    if role == "delay":
        if set(axes) != {"input_net_transition", "total_output_net_capacitance"}:
            raise DesignError(f"{where}: a delay lookup on {', '.join(sorted(axes))}")
        if record["pi_ceff"] is not None and abs(record["pi_ceff"] - axes["total_output_net_capacitance"]) > 1e-5:
            raise DesignError(f"{where}: the pi model's Ceff is not the capacitance of the lookup")
        return {"type": record["type"], "from_edge": record["edges"][0], "to_edge": record["edges"][1],
                "input_slew": axes["input_net_transition"], "ceff": axes["total_output_net_capacitance"],
                "delay": record["value"]}
    if set(axes) != {"constrained_pin_transition", "related_pin_transition"} or record["type"] not in ("setup", "hold"):
        raise DesignError(f"{where}: a {record['type']} check on {', '.join(sorted(axes))}")
    return {"type": record["type"], "clock_edge": record["edges"][0], "data_edge": record["edges"][1],
            "data_slew": axes["constrained_pin_transition"], "clock_slew": axes["related_pin_transition"],
            "check": record["value"]}


def _arrival(report, path, edge, where):
    kept, rows = report
    pins = {row["pin"]: row for row in rows if row["pin"]}
    clock, driver, data = f"{path.launch}/{path.clock_pin}", path.driver_pin, f"{path.capture}/{path.data_pin}"
    if not kept["Startpoint"].startswith(f"{path.launch} ") or not kept["Endpoint"].startswith(f"{path.capture} "):
        raise DesignError(f"{where}: the path runs from {kept['Startpoint']} to {kept['Endpoint']}")
    if missing := [pin for pin in (clock, driver, data) if pin not in pins]:
        raise DesignError(f"{where}: the path does not pass {missing[0]}")
    if pins[data]["edge"] != edge:
        raise DesignError(f"{where}: the path ends on a {pins[data]['edge']} edge")
    if [row["pin"] for row in rows if row["pin"]][-3:] != [clock, driver, data]:
        raise DesignError(f"{where}: the path passes other pins between {clock} and {data}")
    return {"launch": path.launch, "clock_pin": path.clock_pin, "clock_edge": pins[clock]["edge"],
            "driver_pin": driver, "net": path.line.net, "capture": path.capture, "data_pin": path.data_pin,
            "data_edge": edge, "driver_edge": pins[driver]["edge"],
            "clock_arrival": pins[clock]["time"], "data_arrival": pins[data]["time"],
            "clock_slew": pins[clock]["slew"], "data_slew": pins[data]["slew"],
            "wire_delay": pins[data]["delay"]}


def handoff_paths(data, paths):
    """Per register-to-register path over a line, the figures that the timed-path runs compare with."""
    arcs = {(arc["instance"], arc["from"], arc["to"]): arc for arc in data["cell_arcs"]}
    wires = {(wire["from"], wire["to"]): wire for wire in data["wires"]}
    found = []
    for path in paths:
        reports = {row["data_edge"]: row for row in data["line_paths"]
                   if (row["launch"], row["capture"], row["net"]) == (path.launch, path.capture, path.line.net)}
        driver_instance, driver_pin = path.driver_pin.split("/")
        driver = arcs[driver_instance, path.clock_pin, driver_pin]
        wire = wires[path.driver_pin, f"{path.capture}/{path.data_pin}"]
        # the launching register's own data pin, which the timed-path run drives with a ramp
        launch_data = [arc for arc in data["cell_arcs"] if arc["instance"] == path.launch and arc["role"] == "check"
                       and arc["from"] == path.clock_pin]
        if len(launch_data) != 1:
            raise DesignError(f"{path.launch}: has {len(launch_data)} checked data pins, not one")
        entry = {
            "launch": path.launch, "launch_cell": data["instances"][path.launch], "clock_pin": path.clock_pin,
            "output_pin": driver_pin, "net": path.line.net, "layer": path.line.layer, "length_um": path.line.length_um,
            "capture": path.capture, "capture_cell": data["instances"][path.capture], "data_pin": path.data_pin,
            "data_slew_ps": max(point["data_slew"] for point in launch_data[0]["max"]),
        }
        for edge in ("rise", "fall"):
            row = reports[edge]
            points = [point for point in driver["max"] if point["to_edge"] == row["driver_edge"]]
            if len(points) != 1:
                raise DesignError(f"{path.driver_pin}: {len(points)} driver arcs end on a {row['driver_edge']} edge")
            if entry.setdefault("clock_edge", row["clock_edge"]) != row["clock_edge"]:
                raise DesignError(f"{path.launch}: the rise and fall paths start on different clock edges")
            if entry.setdefault("clock_slew_ps", row["clock_slew"]) != row["clock_slew"]:
                raise DesignError(f"{path.launch}: the rise and fall paths see different clock slews")
            entry[edge] = {
                "path_ps": round(row["data_arrival"] - row["clock_arrival"], 4),
                "wire_ps": wire["max"][edge],
                "driver_edge": row["driver_edge"],
                "driver_ceff_ff": points[0]["ceff"],
                "capture_slew_ps": row["data_slew"],
            }
        found.append(entry)
    return {"design": data["design"], "spef": data["spef"], "test_values": data["test_values"],
            "analysis": "max", "units": {"time": "ps", "capacitance": "fF"}, "paths": found}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jig_orbit.wires.design",
                                     description="Map the flop-and-wire designs and read their timing back from OpenSTA.")
    commands = parser.add_subparsers(dest="command", required=True)
    mapped = commands.add_parser("map", help="map an RTL design onto a Liberty file with Yosys")
    mapped.add_argument("rtl")
    mapped.add_argument("top")
    mapped.add_argument("liberty")
    mapped.add_argument("out_dir")
    mapped.add_argument("--wires", default=str(WIRES), help="the line list (config/wires.toml)")
    back = commands.add_parser("readback", help="run OpenSTA on a mapped design with its SPEF")
    back.add_argument("netlist", help="the mapped JSON, OUT_DIR/TOP.json")
    back.add_argument("top")
    back.add_argument("spef")
    back.add_argument("out_dir")
    back.add_argument("--lib", action="append", required=True, help="a Liberty file; give one per file")
    back.add_argument("--verilog", help="the mapped Verilog (default: beside the JSON)")
    back.add_argument("--wires", default=str(WIRES))
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "map":
            netlist = map_design(arguments.rtl, arguments.top, arguments.liberty, arguments.out_dir, arguments.wires)
            print(f"{arguments.out_dir}/{arguments.top}.v: {len(netlist.instances)} cells of {arguments.liberty}")
            return
        verilog = arguments.verilog or str(Path(arguments.netlist).with_suffix(".v"))
        data, handoff = readback(arguments.lib, arguments.netlist, verilog, arguments.top, arguments.spef,
                                 arguments.out_dir, arguments.wires)
    except DesignError as error:
        sys.exit(f"jig_orbit.wires.design: {error}")
    print(f"{arguments.out_dir}/readback.json: {len(data['cell_arcs'])} cell arcs, {len(data['wires'])} wire arcs, "
          f"{len(handoff['paths'])} line paths")


if __name__ == "__main__":
    main()
