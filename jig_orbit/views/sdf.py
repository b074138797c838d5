import argparse
import math
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from ..engine import jsonfile, tools
from ..tables.interpolate import lookup
from . import liberty

ROOT = Path(__file__).resolve().parents[2]
READ_SDF_TCL = ROOT / "sta" / "read_sdf.tcl"
DIGITS = 6
# one unit of the last printed digit
PRINTED = 10.0 ** -DIGITS
RELATIVE = 0.01
ABSOLUTE_PS = 0.1
ANALYSES = ("min", "max")
EDGES = ("rise", "fall")
DELAY_TABLES = {"rise": "cell_rise", "fall": "cell_fall"}
CONSTRAINT_TABLES = {"rise": "rise_constraint", "fall": "fall_constraint"}
PORT_EDGES = {"rise": "posedge", "fall": "negedge"}
ARC_EDGES = {"combinational": None, "rising_edge": "posedge", "falling_edge": "negedge"}
CHECK_EDGES = {"setup_rising": "posedge", "hold_rising": "posedge", "setup_falling": "negedge", "hold_falling": "negedge"}
HEADER_KEYS = ("SDFVERSION", "DESIGN", "DATE", "VENDOR", "PROGRAM", "VERSION", "DIVIDER", "VOLTAGE", "PROCESS",
               "TEMPERATURE", "TIMESCALE")


class SdfError(Exception):
    pass


@dataclass(frozen=True)
class Entry:
    """One SDF statement. Values are (min, typ, max) triples with None where the file gives none."""

    instance: str
    cell: str
    kind: str
    ports: tuple
    edges: tuple
    values: tuple

    def __str__(self):
        ports = [f"({edge} {port})" if edge else port for port, edge in zip(self.ports, self.edges)]
        return f"{self.instance or self.cell} {self.kind} {' '.join(ports)}"


# liberty tables

def _library(path):
    try:
        return liberty.read(path)
    except liberty.LibertyError as error:
        raise SdfError(str(error)) from None


def liberty_tables(paths):
    """{cell: [timing]} where each timing holds pin, related_pin, timing_type and its tables with their variables."""
    cells = {}
    for path in paths:
        for name, cell in _library(path).cells.items():
            if name in cells:
                raise SdfError(f"{path}: cell {name} is given twice")
            found = cells[name] = []
            for timing in cell.timing:
                tables = {}
                for table in timing.tables.values():
                    if table.name not in (*DELAY_TABLES.values(), *CONSTRAINT_TABLES.values()):
                        continue
                    if len(table.variables) != 2:
                        where = f"{path}: {name} {timing.pin} {timing.timing_type} {table.name}"
                        raise SdfError(f"{where}: template {table.template!r} does not give two variables")
                    tables[table.name] = (table.variables, table.index_1, table.index_2, table.values)
                for related in timing.related_pin.split():
                    found.append({"pin": timing.pin, "related_pin": related, "timing_type": timing.timing_type, "tables": tables})
    return cells


def library_conditions(paths):
    """(voltage, temperature) that every Liberty file states as nominal."""
    found = set()
    for path in paths:
        nominal = _library(path).nominal
        if set(nominal) != {"nom_voltage", "nom_temperature"}:
            raise SdfError(f"{path}: gives no nom_voltage or nom_temperature")
        found.add((nominal["nom_voltage"], nominal["nom_temperature"]))
    if len(found) != 1:
        raise SdfError(f"{', '.join(map(str, paths))}: the libraries state {len(found)} operating points, not one")
    return found.pop()


def table_value(tables, name, axes, where):
    if name not in tables:
        raise SdfError(f"{where}: has no {name} table")
    variables, index_1, index_2, values = tables[name]
    if missing := [variable for variable in variables if variable not in axes]:
        raise SdfError(f"{where}: {name} is indexed by {missing[0]}, which OpenSTA did not report")
    return lookup(index_1, index_2, values, axes[variables[0]], axes[variables[1]])


# values from the readback

def _arc_timing(cells, arc, where):
    if arc["cell"] not in cells:
        raise SdfError(f"{where}: no Liberty file holds {arc['cell']}")
    return [item for item in cells[arc["cell"]] if item["related_pin"] == arc["from"] and item["pin"] == arc["to"]]


def _one(points, where, **match):
    chosen = [point for point in points if all(point[key] == value for key, value in match.items())]
    if len(chosen) != 1:
        wanted = ", ".join(f"{key} {value}" for key, value in match.items())
        raise SdfError(f"{where}: OpenSTA gave {len(chosen)} points with {wanted}, not one")
    return chosen[0]


def delay_axes(point):
    return {"input_net_transition": point["input_slew"], "total_output_net_capacitance": point["ceff"]}


def check_axes(point):
    return {"constrained_pin_transition": point["data_slew"], "related_pin_transition": point["clock_slew"]}


def iopath(cells, arc):
    where = f"{arc['instance']} {arc['from']} to {arc['to']}"
    timing = [item for item in _arc_timing(cells, arc, where) if item["timing_type"] in ARC_EDGES]
    if len(timing) != 1:
        raise SdfError(f"{where}: the Liberty gives {len(timing)} delay arcs, not one")
    values = []
    for edge in EDGES:
        triple = []
        for analysis in ANALYSES:
            point = _one(arc[analysis], f"{where} ({analysis})", to_edge=edge)
            triple.append(table_value(timing[0]["tables"], DELAY_TABLES[edge], delay_axes(point), where))
        values.append((triple[0], None, triple[1]))
    return Entry(arc["instance"], arc["cell"], "IOPATH", (arc["from"], arc["to"]),
                 (ARC_EDGES[timing[0]["timing_type"]], None), tuple(values))


def setuphold(cells, arc):
    """One SETUPHOLD per data edge. Setup and hold are each looked up at the min and at the max slews."""
    where = f"{arc['instance']} {arc['to']} to {arc['from']}"
    timing = {item["timing_type"].split("_")[0]: item for item in _arc_timing(cells, arc, where)
              if item["timing_type"] in CHECK_EDGES}
    if sorted(timing) != ["hold", "setup"]:
        raise SdfError(f"{where}: the Liberty gives {' and '.join(sorted(timing)) or 'no check'}, not a setup and hold pair")
    clock_edges = {CHECK_EDGES[item["timing_type"]] for item in timing.values()}
    if len(clock_edges) != 1:
        raise SdfError(f"{where}: setup and hold refer to different clock edges")
    clock_edge = clock_edges.pop()

    found = []
    for data_edge in EDGES:
        # OpenSTA reports setup in the max analysis and hold in the min one, each at that analysis' slews
        slews = {"min": _one(arc["min"], f"{where} (min)", type="hold", data_edge=data_edge),
                 "max": _one(arc["max"], f"{where} (max)", type="setup", data_edge=data_edge)}
        if any(PORT_EDGES[point["clock_edge"]] != clock_edge for point in slews.values()):
            raise SdfError(f"{where}: OpenSTA checks another clock edge than the Liberty")
        values = []
        for check in ("setup", "hold"):
            triple = [table_value(timing[check]["tables"], CONSTRAINT_TABLES[data_edge], check_axes(slews[analysis]),
                                  f"{where} {check}") for analysis in ANALYSES]
            values.append((triple[0], None, triple[1]))
        found.append(Entry(arc["instance"], arc["cell"], "SETUPHOLD", (arc["to"], arc["from"]),
                           (PORT_EDGES[data_edge], clock_edge), tuple(values)))
    return found


def interconnect(top, wire):
    values = tuple((wire["min"][edge], None, wire["max"][edge]) for edge in EDGES)
    return Entry("", top, "INTERCONNECT", (wire["from"], wire["to"]), (None, None), values)


def entries(readback, cells):
    found = [interconnect(readback["design"], wire) for wire in readback["wires"]]
    for arc in readback["cell_arcs"]:
        if arc["role"] == "delay":
            found.append(iopath(cells, arc))
        else:
            found += setuphold(cells, arc)
    return found


# writer

def _number(value):
    text = f"{value:.{DIGITS}f}"
    return text[1:] if re.fullmatch(r"-0\.0+", text) else text


def _rvalue(triple):
    return "(" + ":".join("" if value is None else _number(value) for value in triple) + ")"


def _port(port, edge):
    return f"({edge} {port})" if edge else port


def _statement(entry):
    values = " ".join(map(_rvalue, entry.values))
    ports = " ".join(_port(port, edge) for port, edge in zip(entry.ports, entry.edges))
    return f"({entry.kind} {ports} {values})"


def sdf_text(readback, found, conditions, test_note):
    voltage, temperature = conditions
    lines = ["(DELAYFILE"]
    if test_note:
        lines.append(f" // {test_note}")
    lines += [
        ' (SDFVERSION "3.0")',
        f' (DESIGN "{readback["design"]}")',
        ' (VENDOR "jig-orbit")',
        ' (PROGRAM "jig_orbit.views.sdf")',
        " (DIVIDER /)",
        f" (VOLTAGE {voltage:g}::{voltage:g})",
        f" (TEMPERATURE {temperature:g}::{temperature:g})",
        " (TIMESCALE 1ps)",
    ]
    cells = {"": readback["design"], **readback["instances"]}
    for instance in ["", *sorted(readback["instances"])]:
        delays = sorted((entry for entry in found if entry.instance == instance and entry.kind in ("IOPATH", "INTERCONNECT")),
                        key=lambda entry: (entry.ports, entry.edges))
        checks = sorted((entry for entry in found if entry.instance == instance and entry.kind == "SETUPHOLD"),
                        key=lambda entry: (entry.ports, entry.edges))
        if not delays and not checks:
            continue
        lines += [" (CELL", f'  (CELLTYPE "{cells[instance]}")', f"  (INSTANCE {instance})" if instance else "  (INSTANCE)"]
        if delays:
            lines += ["  (DELAY", "   (ABSOLUTE", *[f"    {_statement(entry)}" for entry in delays], "   )", "  )"]
        if checks:
            lines += ["  (TIMINGCHECK", *[f"   {_statement(entry)}" for entry in checks], "  )"]
        lines.append(" )")
    lines.append(")")
    return "\n".join(lines) + "\n"


def read_readback(path):
    data = jsonfile.read(path, SdfError, "not valid JSON")
    if not isinstance(data, dict):
        raise SdfError(f"{path}: not a JSON object, so it is not a readback of jig_orbit.wires.design")
    missing = [key for key in ("design", "liberty", "instances", "cell_arcs", "wires", "spef", "test_values",
                               "opensta_sdf", "verilog", "sdc") if key not in data]
    if missing:
        raise SdfError(f"{path}: has no {missing[0]}, so it is not a readback of jig_orbit.wires.design")
    return data


def _path(value):
    path = Path(value)
    return path if path.is_absolute() else ROOT / path


def write_sdf(readback_path, out_path):
    readback = read_readback(readback_path)
    libraries = [_path(path) for path in readback["liberty"]]
    cells = liberty_tables(libraries)
    found = entries(readback, cells)
    note = None
    if readback["test_values"]:
        note = f"INTERCONNECT values come from test wire values ({readback['spef']}), not kit figures"
    text = sdf_text(readback, found, library_conditions(libraries), note)
    jsonfile.write_text(out_path, text, SdfError)
    return found


# parser

TOKEN = re.compile(r'//[^\n]*|/\*.*?\*/|\s+|(\()|(\))|("(?:[^"\\]|\\.)*")|((?:[^\s()"\\]|\\.)+)', re.S)


def _tokens(text, where):
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise SdfError(f"{where}: cannot read the text at offset {position}")
        position = match.end()
        if match[1] or match[2]:
            yield match[1] or match[2]
        elif match[3] or match[4]:
            yield ("atom", match[3] or match[4])


def _tree(text, where):
    stack = [[]]
    for token in _tokens(text, where):
        if token == "(":
            stack.append([])
        elif token == ")":
            if len(stack) == 1:
                raise SdfError(f"{where}: a closing parenthesis has no opening one")
            group = stack.pop()
            stack[-1].append(group)
        else:
            stack[-1].append(token[1])
    if len(stack) != 1:
        raise SdfError(f"{where}: ends inside a group")
    if len(stack[0]) != 1 or not isinstance(stack[0][0], list) or not stack[0][0] or stack[0][0][0] != "DELAYFILE":
        raise SdfError(f"{where}: is not one DELAYFILE group")
    return stack[0][0]


def _triple(group, where):
    if not isinstance(group, list) or len(group) > 1 or (group and not isinstance(group[0], str)):
        raise SdfError(f"{where}: {group!r} is not a value")
    if not group:
        return (None, None, None)
    parts = group[0].split(":")
    if len(parts) not in (1, 3):
        raise SdfError(f"{where}: {group[0]} is not a value or a triple")
    try:
        numbers = tuple(float(part) if part else None for part in parts)
    except ValueError:
        raise SdfError(f"{where}: {group[0]} is not a number") from None
    if any(number is not None and not math.isfinite(number) for number in numbers):
        raise SdfError(f"{where}: {group[0]} is not finite")
    return numbers * 3 if len(numbers) == 1 else numbers


def _port_spec(item, where):
    if isinstance(item, str):
        return item, None
    if len(item) == 2 and item[0] in ("posedge", "negedge") and isinstance(item[1], str):
        return item[1], item[0]
    raise SdfError(f"{where}: {item!r} is not a port or an edge of a port")


def _statement_entry(item, instance, cell, where):
    if not item or not isinstance(item[0], str):
        raise SdfError(f"{where}: an empty statement")
    kind = item[0]
    counts = {"IOPATH": (2, (1, 2)), "INTERCONNECT": (2, (1, 2)), "SETUP": (2, (1,)),
              "HOLD": (2, (1,)), "SETUPHOLD": (2, (2,))}
    if kind not in counts:
        raise SdfError(f"{where}: {kind} is not a statement this reader takes")
    ports, values = item[1:3], item[3:]
    if len(ports) != 2 or len(values) not in counts[kind][1]:
        raise SdfError(f"{where}: {kind} has {len(ports)} ports and {len(values)} values")
    names, edges = zip(*(_port_spec(port, f"{where} {kind}") for port in ports))
    return Entry(instance, cell, kind, tuple(names), tuple(edges),
                 tuple(_triple(value, f"{where} {kind} {' '.join(names)}") for value in values))


def parse_sdf(path):
    """(header, {instance: sections}, entries) of an SDF file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SdfError(f"{path}: {error.strerror}") from None
    tree = _tree(text, str(path))
    header, sections, found = {}, {}, []
    for item in tree[1:]:
        if not isinstance(item, list) or not item or not isinstance(item[0], str):
            raise SdfError(f"{path}: {item!r} is not a group")
        if item[0] in HEADER_KEYS:
            header[item[0]] = item[1:]
            continue
        if item[0] != "CELL":
            raise SdfError(f"{path}: {item[0]} is not a header entry or a CELL")
        parts = {part[0]: part for part in item[1:] if isinstance(part, list) and part}
        if len(parts) != len(item) - 1 or "CELLTYPE" not in parts or "INSTANCE" not in parts:
            raise SdfError(f"{path}: a CELL needs one CELLTYPE and one INSTANCE")
        cell = parts["CELLTYPE"][1].strip('"') if len(parts["CELLTYPE"]) == 2 else None
        instance = parts["INSTANCE"][1] if len(parts["INSTANCE"]) == 2 else ""
        where = f"{path}: {instance or cell}"
        if cell is None or not isinstance(instance, str) or len(parts["INSTANCE"]) > 2:
            raise SdfError(f"{where}: a garbled CELLTYPE or INSTANCE")
        if instance in sections:
            raise SdfError(f"{where}: the instance has two CELLs")
        sections[instance] = {"cell": cell, "sections": []}
        for name, part in parts.items():
            if name in ("CELLTYPE", "INSTANCE"):
                continue
            sections[instance]["sections"].append(name)
            if name == "DELAY":
                blocks = part[1:]
                if [block[0] if isinstance(block, list) and block else block for block in blocks] != ["ABSOLUTE"]:
                    raise SdfError(f"{where}: DELAY must hold one ABSOLUTE group")
                found += [_statement_entry(statement, instance, cell, where) for statement in blocks[0][1:]]
            elif name == "TIMINGCHECK":
                found += [_statement_entry(statement, instance, cell, where) for statement in part[1:]]
            else:
                raise SdfError(f"{where}: {name} is not a section this reader takes")
    return header, sections, found


# comparison with OpenSTA's own SDF

def limit(reference):
    return max(RELATIVE * abs(reference), ABSOLUTE_PS)


def _keyed(found, where):
    """{key: (entry, label, values)} with each SETUPHOLD split into its SETUP and HOLD."""
    keyed = {}

    def put(key, entry, values):
        if key in keyed:
            raise SdfError(f"{where}: {entry} is given twice")
        keyed[key] = (entry, values)

    for entry in found:
        if entry.kind in ("IOPATH", "INTERCONNECT"):
            # one value stands for rise and fall alike
            put((entry.instance, entry.kind, entry.ports), entry, entry.values * (3 - len(entry.values)))
        elif entry.kind == "SETUPHOLD":
            put((entry.instance, "SETUP", entry.ports, entry.edges), entry, entry.values[:1])
            put((entry.instance, "HOLD", entry.ports, entry.edges), entry, entry.values[1:])
        else:
            put((entry.instance, entry.kind, entry.ports, entry.edges), entry, entry.values)
    return keyed


def _label(key):
    instance, kind, ports, *edges = key
    if edges:
        ports = [f"({edge} {port})" if edge else port for port, edge in zip(ports, edges[0])]
    return f"{instance or 'top'} {kind} {' '.join(ports)}"


def compare(ours, theirs, ours_sections=None, theirs_sections=None):
    """(misses, worst) of our entries against OpenSTA's. worst holds per kind the value nearest its limit."""
    misses, worst = [], {}
    if ours_sections is not None and theirs_sections is not None:
        for instance in sorted(set(ours_sections) | set(theirs_sections)):
            name = instance or "top"
            if instance not in ours_sections or instance not in theirs_sections:
                side = "ours" if instance not in ours_sections else "OpenSTA's"
                misses.append(f"{name}: the instance is missing from {side}")
                continue
            for section in sorted(set(ours_sections[instance]["sections"]) ^ set(theirs_sections[instance]["sections"])):
                side = "ours" if section not in ours_sections[instance]["sections"] else "OpenSTA's"
                misses.append(f"{name}: the {section} section is missing from {side}")

    mine, reference = _keyed(ours, "ours"), _keyed(theirs, "OpenSTA's")
    for key in sorted(set(mine) | set(reference), key=str):
        if key not in mine or key not in reference:
            misses.append(f"{_label(key)}: missing from {'ours' if key not in mine else 'OpenSTA' + chr(39) + 's'}")
            continue
        (entry, values), (other, other_values) = mine[key], reference[key]
        if entry.kind == "IOPATH" and all(entry.edges) and all(other.edges) and entry.edges != other.edges:
            misses.append(f"{_label(key)}: edges {entry.edges} against {other.edges}")
        if len(values) != len(other_values):
            misses.append(f"{_label(key)}: {len(values)} values against {len(other_values)}")
            continue
        group = "SETUPHOLD" if key[1] in ("SETUP", "HOLD") else key[1]
        for position, (triple, other_triple) in enumerate(zip(values, other_values)):
            edge = ("rise", "fall")[position] if group != "SETUPHOLD" else ""
            for name, value, other_value in zip(("min", "typ", "max"), triple, other_triple):
                label = " ".join(filter(None, (_label(key), edge, name)))
                if (value is None) != (other_value is None):
                    misses.append(f"{label}: given on one side only")
                    continue
                if value is None:
                    continue
                error = abs(value - other_value)
                bound = limit(other_value)
                found = {"entry": label, "ours": value, "opensta": other_value, "error": error, "limit": bound}
                if group not in worst or error / bound > worst[group]["error"] / worst[group]["limit"]:
                    worst[group] = found
                if error > bound:
                    misses.append(f"{label}: {_number(value)} ps against OpenSTA's {_number(other_value)} ps, "
                                  f"off by {error:.4f} ps, over {bound:.4f} ps")
    for group in ("IOPATH", "INTERCONNECT", "SETUPHOLD"):
        if group not in worst:
            misses.append(f"no {group} value was compared")
    return misses, worst


# re-derivation from the Liberty

def _derived(entry, arc, cells):
    """The values that the Liberty gives for one parsed IOPATH or SETUPHOLD at OpenSTA's points."""
    timing = [item for item in cells.get(entry.cell, []) if (item["related_pin"], item["pin"]) == (arc["from"], arc["to"])]
    if entry.kind == "IOPATH":
        kinds = [item for item in timing if ARC_EDGES.get(item["timing_type"], "none") == entry.edges[0]]
        if len(kinds) != 1:
            raise SdfError(f"the Liberty gives {len(kinds)} arcs of that edge, not one")
        found = []
        for edge in EDGES:
            points = {analysis: _one(arc[analysis], analysis, to_edge=edge) for analysis in ANALYSES}
            values = {analysis: table_value(kinds[0]["tables"], DELAY_TABLES[edge], delay_axes(point), edge)
                      for analysis, point in points.items()}
            found.append((values["min"], None, values["max"]))
        return tuple(found)

    data_edge = {value: key for key, value in PORT_EDGES.items()}[entry.edges[0]]
    found = []
    for check in ("setup", "hold"):
        kinds = [item for item in timing if item["timing_type"].startswith(check)
                 and CHECK_EDGES.get(item["timing_type"]) == entry.edges[1]]
        if len(kinds) != 1:
            raise SdfError(f"the Liberty gives {len(kinds)} {check} checks on that clock edge, not one")
        # the slews of the min analysis come with the hold report and those of the max analysis with setup
        points = {"min": _one(arc["min"], "min", type="hold", data_edge=data_edge),
                  "max": _one(arc["max"], "max", type="setup", data_edge=data_edge)}
        values = {analysis: table_value(kinds[0]["tables"], CONSTRAINT_TABLES[data_edge], check_axes(point), check)
                  for analysis, point in points.items()}
        found.append((values["min"], None, values["max"]))
    return tuple(found)


def liberty_misses(found, readback, cells):
    """Each IOPATH and SETUPHOLD of a parsed SDF against the Liberty looked up at the readback point."""
    misses = []
    arcs = {(arc["instance"], arc["from"], arc["to"]): arc for arc in readback["cell_arcs"]}
    for entry in found:
        if entry.kind not in ("IOPATH", "SETUPHOLD"):
            continue
        if readback["instances"].get(entry.instance) != entry.cell:
            misses.append(f"{entry}: the netlist has {readback['instances'].get(entry.instance, 'no such instance')}")
            continue
        source, target = (entry.ports[1], entry.ports[0]) if entry.kind == "SETUPHOLD" else entry.ports
        arc = arcs.get((entry.instance, source, target))
        if arc is None:
            misses.append(f"{entry}: OpenSTA reported no such arc")
            continue
        try:
            wanted = _derived(entry, arc, cells)
        except SdfError as error:
            misses.append(f"{entry}: {error}")
            continue
        if len(entry.values) != len(wanted):
            misses.append(f"{entry}: {len(entry.values)} values, and the Liberty gives {len(wanted)}")
            continue
        parts = ("rise", "fall") if entry.kind == "IOPATH" else ("setup", "hold")
        for part, triple, wanted_triple in zip(parts, entry.values, wanted):
            for name, value, expected in zip(("min", "typ", "max"), triple, wanted_triple):
                if (value is None) != (expected is None) or value is not None and abs(value - expected) > PRINTED:
                    misses.append(f"{entry} {part} {name}: {value} ps in the SDF and {expected} ps from the Liberty")
    return misses


# OpenSTA read_sdf

def _annotation(lines, where):
    rows = {}
    for line in lines:
        text = line.strip()
        if not text or re.fullmatch(r"-+", text) or text == "Not" or re.fullmatch(r"(Delay|Check) type\s+Total\s+Annotated\s+Annotated", text):
            continue
        match = re.fullmatch(r"(.*?)\s*(\d+)\s+(\d+)\s+(\d+)", text)
        if not match:
            raise SdfError(f"{where}: unparsed line: {text}")
        rows[match[1].strip() or "total"] = tuple(map(int, match.groups()[1:]))
    if "total" not in rows:
        raise SdfError(f"{where}: no total line")
    return rows


def opensta_read(readback, sdf_path):
    """OpenSTA's read_sdf of an SDF: misses where it warns, fails or leaves an arc unannotated."""
    libraries = [_path(path) for path in readback["liberty"]]
    with tempfile.TemporaryDirectory() as folder:
        header = Path(folder) / "header.tcl"
        header.write_text("\n".join([
            f"set liberty_files {{{' '.join(map(str, readback['liberty']))}}}",
            f"set netlist {readback['verilog']}",
            f"set top {readback['design']}",
            f"set sdc {readback['sdc']}",
            f"set sdf {Path(sdf_path).resolve()}",
            "",
        ]))
        if missing := [path for path in (*libraries, READ_SDF_TCL) if not path.is_file()]:
            raise SdfError(f"{missing[0]}: no such file")
        done = tools.run(["sta", "-no_init", "-no_splash", "-exit", str(READ_SDF_TCL)], f"{sdf_path}: OpenSTA", SdfError,
                         cwd=ROOT, environment={"JIG_ORBIT_STA_HEADER": str(header)})
    log = done.stdout + done.stderr
    try:
        sections = dict((" ".join(words), lines) for words, lines in tools.sta_sections(log, f"{sdf_path}: OpenSTA read_sdf", SdfError))
    except SdfError as error:
        return [str(error)]
    if done.returncode != 0:
        return [f"{sdf_path}: OpenSTA ended with exit {done.returncode}"]
    misses = []
    if stray := [line.strip() for line in sections.get("read_sdf", [""]) if line.strip()]:
        misses.append(f"{sdf_path}: read_sdf said: {stray[0]}")
    for name in ("annotated_delay", "annotated_check"):
        if name not in sections:
            misses.append(f"{sdf_path}: OpenSTA gave no {name} report")
            continue
        for row, (total, annotated, missing) in _annotation(sections[name], f"{sdf_path}: {name}").items():
            if missing or annotated != total:
                misses.append(f"{sdf_path}: {missing} of {total} {row} are not annotated")
    return misses


def check(readback_path, sdf_path):
    """Misses of an SDF against OpenSTA's read, OpenSTA's write_sdf and the Liberty, and the worst value per kind."""
    readback = read_readback(readback_path)
    libraries = [_path(path) for path in readback["liberty"]]
    cells = liberty_tables(libraries)
    theirs_path = Path(readback_path).parent / readback["opensta_sdf"]

    misses = opensta_read(readback, sdf_path)
    _, ours_sections, ours = parse_sdf(sdf_path)
    _, theirs_sections, theirs = parse_sdf(theirs_path)
    compared, worst = compare(ours, theirs, ours_sections, theirs_sections)
    misses += compared
    misses += liberty_misses(ours, readback, cells)
    return misses, worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jig_orbit.views.sdf", description="Write and check SDF of a flop-and-wire design.")
    commands = parser.add_subparsers(dest="command", required=True)
    written = commands.add_parser("write", help="write SDF from an OpenSTA readback and the Liberty tables")
    written.add_argument("readback", help="readback.json of jig_orbit.wires.design readback")
    written.add_argument("out", help="the SDF to write")
    checked = commands.add_parser("check", help="check an SDF against OpenSTA and the Liberty")
    checked.add_argument("readback")
    checked.add_argument("sdf")
    checked.add_argument("--report", help="a JSON file for the worst values")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "write":
            found = write_sdf(arguments.readback, arguments.out)
            print(f"{arguments.out}: {len(found)} entries")
            return
        misses, worst = check(arguments.readback, arguments.sdf)
    except SdfError as error:
        sys.exit(f"jig_orbit.views.sdf: {error}")
    for miss in misses:
        print(f"{arguments.sdf}: {miss}")
    for group, found in worst.items():
        print(f"{arguments.sdf}: worst {group} {found['entry']}: {found['ours']:.6f} ps against OpenSTA's "
              f"{found['opensta']:.6f} ps (off by {found['error']:.6f} ps, limit {found['limit']:.4f} ps)")
    if arguments.report:
        try:
            jsonfile.write(arguments.report, {"sdf": arguments.sdf, "misses": misses, "worst": worst}, SdfError)
        except SdfError as error:
            sys.exit(f"jig_orbit.views.sdf: {error}")
    if misses:
        sys.exit(1)


if __name__ == "__main__":
    main()
