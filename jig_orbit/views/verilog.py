import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from ..engine import jsonfile, tools
from ..tables.interpolate import lookup
from . import liberty, write

SLEW = 40.0
TOLERANCE = 0.001
DELAYS = ("cell_rise", "cell_fall")
PATHS = {"combinational": None, "rising_edge": "posedge", "falling_edge": "negedge"}
CHECKS = {"setup_rising": ("setup", "posedge"), "hold_rising": ("hold", "posedge"),
          "setup_falling": ("setup", "negedge"), "hold_falling": ("hold", "negedge")}
DATA_EDGES = (("rise_constraint", "posedge"), ("fall_constraint", "negedge"))
CLOCK_EDGES = {"rise": "posedge", "fall": "negedge"}
LIMITS = {"setuphold": ("T_LIMIT", "T_LIMIT2"), "setup": ("T_LIMIT",), "hold": ("T_LIMIT",)}


class VerilogError(Exception):
    pass


@dataclass(frozen=True)
class Entry:
    """A path delay or a timing check. Checks keep the clock as source and the data pin as target."""

    kind: str
    source: str
    source_edge: str | None
    target: str
    target_edge: str | None
    values: tuple = ()
    labels: tuple = ()
    note: str = ""

    @property
    def key(self):
        return self.kind, self.source, self.source_edge, self.target, self.target_edge

    def __str__(self):
        source = " ".join(filter(None, (self.source_edge, self.source)))
        target = " ".join(filter(None, (self.target_edge, self.target)))
        condition, _, kind = self.kind.rpartition(" ")
        if kind == "path":
            text = f"path ({source} => {target})"
        elif kind == "setup":
            text = f"$setup({target}, {source})"
        else:
            text = f"${kind}({source}, {target})"
        return " ".join(filter(None, (condition, text)))


# tables

def _rounded(numbers):
    return [float(write._value(number)) for number in numbers]


def json_timing(data):
    """Arcs and constraints of a table JSON, in the form that liberty_timing gives."""
    # rounding to the writer's 6 digits first keeps the view within a few fs of its library
    found = []
    for item in [*data["arcs"], *(data.get("constraints") or [])]:
        index_1, index_2 = _rounded(item["index_1"]), _rounded(item["index_2"])
        tables = {name: (index_1, index_2, [_rounded(row) for row in item[name]])
                  for name in (*DELAYS, *write.CONSTRAINT_TABLES) if item.get(name) is not None}
        found.append({"pin": item["pin"], "related_pin": item["related_pin"], "timing_type": item["timing_type"],
                      "tables": tables})
    return found


def liberty_timing(path, cell):
    """({pin: direction}, arcs and constraints) of one cell of a Liberty file."""
    try:
        library = liberty.read(path)
    except liberty.LibertyError as error:
        raise VerilogError(str(error)) from None
    if cell not in library.cells:
        raise VerilogError(f"{path}: holds 0 cells named {cell}, not one")

    pins = {name: pin.direction for name, pin in library.cells[cell].pins.items()}
    found = []
    for timing in library.cells[cell].timing:
        tables = {name: (table.index_1, table.index_2, table.values) for name, table in timing.tables.items()
                  if name in (*DELAYS, *write.CONSTRAINT_TABLES)}
        for related in timing.related_pin.split():
            found.append({"pin": timing.pin, "related_pin": related, "timing_type": timing.timing_type, "tables": tables})
    return pins, found


# specify entries

def _bilinear(indices):
    if all(SLEW in index for index in indices):
        return ""
    return " (bilinear, as 40 ps is not an index point)"


def _path(item, where):
    tables = item["tables"]
    if missing := [name for name in DELAYS if name not in tables]:
        raise VerilogError(f"{where} has no {missing[0]} table")
    values, loads = [], []
    for name in DELAYS:
        index_1, index_2, table = tables[name]
        loads.append(index_2[len(index_2) // 2])
        values.append(lookup(index_1, index_2, table, SLEW, loads[-1]))
    load = " and ".join(f"{number:g}" for number in dict.fromkeys(loads))
    note = (f"cell_rise and cell_fall of {item['related_pin']} to {item['pin']} at 40 ps, {load} fF"
            + _bilinear([tables[name][0] for name in DELAYS]))
    return Entry("path", item["related_pin"], PATHS[item["timing_type"]], item["pin"], None,
                 tuple(values), DELAYS, note)


def _checks(clock, clock_edge, data, pair):
    found = []
    for name, data_edge in DATA_EDGES:
        present = [(check, pair[check]) for check in ("setup", "hold") if check in pair and name in pair[check]["tables"]]
        if not present:
            continue
        kind = "setuphold" if len(present) == 2 else present[0][0]
        tables = [item["tables"][name] for _, item in present]
        values = tuple(lookup(index_1, index_2, table, SLEW, SLEW) for index_1, index_2, table in tables)
        types = [item["timing_type"] for _, item in present]
        note = (f"{name} of {' and '.join(types)}, {data} to {clock}, at 40 ps data and clock slew"
                + _bilinear([axis for table in tables for axis in table[:2]]))
        found.append(Entry(kind, clock, clock_edge, data, data_edge, values,
                           tuple(f"{timing_type} {name}" for timing_type in types), note))
    return found


def entries(timing):
    """The specify entries that a cell's arcs and constraints call for, with their values in ps."""
    found, pairs = [], defaultdict(dict)
    for item in timing:
        kind = item["timing_type"]
        where = f"{kind} of {item['related_pin']} to {item['pin']}"
        if kind in PATHS:
            found.append(_path(item, where))
        elif kind in CHECKS:
            check, edge = CHECKS[kind]
            pair = pairs[item["related_pin"], edge, item["pin"]]
            if check in pair:
                raise VerilogError(f"{where} is given twice")
            pair[check] = item
        else:
            raise VerilogError(f"{where} has no specify form here")
    for (clock, edge, data), pair in pairs.items():
        found += _checks(clock, edge, data, pair)

    keys = [entry.key for entry in found]
    if twice := [entry for entry in found if keys.count(entry.key) > 1]:
        raise VerilogError(f"{twice[0]} is called for by two arcs")
    return found


# view

def _ps(value):
    text = f"{value:.3f}"
    return "0.000" if text == "-0.000" else text


def _statement(entry, roles):
    values = ", ".join(map(_ps, entry.values))
    if entry.kind == "path" and entry.source_edge:
        if not roles.get("data"):
            raise VerilogError(f"{entry} is edge-sensitive, but the cell names no data pin")
        # the data path is left without polarity, since Yosys reads -: as a part-select unless given -specify
        return f"({entry.source_edge} {entry.source} => ({entry.target} : {roles['data']})) = ({values});"
    if entry.kind == "path":
        return f"({entry.source} => {entry.target}) = ({values});"
    clock, data = f"{entry.source_edge} {entry.source}", f"{entry.target_edge} {entry.target}"
    if entry.kind == "setup":
        return f"$setup({data}, {clock}, {values});"
    return f"${entry.kind}({clock}, {data}, {values});"


def _model(roles):
    kind, output = roles["kind"], roles["output"]
    if kind == "inverter":
        return [f"assign {output} = ~{roles['input']};"]
    shown = [f"assign {output} = {'~' if roles.get('inverted') else ''}IQ;"]
    clock = roles["clock"]
    if kind == "flop":
        return [f"always @({CLOCK_EDGES[roles['active']]} {clock})", f"  IQ <= {roles['data']};", "", *shown]
    if kind == "scan_flop":
        chosen = f"{roles['scan_enable']} ? {roles['scan_in']} : {roles['data']}"
        return [f"always @({CLOCK_EDGES[roles['active']]} {clock})", f"  IQ <= {chosen};", "", *shown]
    if kind == "latch":
        level = clock if roles["active"] == "rise" else f"!{clock}"
        return ["always @*", f"  if ({level})", f"    IQ <= {roles['data']};", "", *shown]
    if kind == "clock_gate":
        return ["always @*", f"  if (!{clock})", f"    IQ <= {roles['enable']} | {roles['test']};", "",
                f"assign {output} = {clock} & IQ;"]
    raise VerilogError(f"no Verilog model for a {kind}")


def view_text(data, source="the cell"):
    """The Verilog view of one cell's tables."""
    # the Liberty writer's own checks of the JSON come first
    write.cell_group(data, source)
    name, pins = data["cell"], data["pins"]
    roles = write.cell_roles(data, source)
    corner = write._need(write._need(data, "corner", source), "name", f"{source}: corner")
    run = write._string(write._need(data, "run", source))

    body = [f"input {', '.join(pin for pin in pins if pins[pin]['direction'] == 'input')};",
            f"output {', '.join(pin for pin in pins if pins[pin]['direction'] == 'output')};", ""]
    if roles["kind"] != "inverter":
        body += ["reg IQ;", ""]
    body += _model(roles)
    body += ["", "specify"]
    for number, entry in enumerate(entries(json_timing(data))):
        body += [""] * bool(number) + [f"  // {entry.note}", f"  {_statement(entry, roles)}"]
    body += ["endspecify"]

    lines = [f"// Generated by jig-orbit from the tables of {name} at {corner} (run '{run}').", "`timescale 1ps/1fs", "",
             f"module {name} ({', '.join(pins)});", *[f"  {line}" if line else "" for line in body], "endmodule"]
    return "\n".join(lines) + "\n"


def write_view(json_path, out_path):
    data = jsonfile.read(json_path, VerilogError, "not valid JSON")
    write._write(out_path, view_text(data, str(json_path)))


# reading a view back

def _tool(words, failure):
    if not shutil.which(words[0]):
        raise VerilogError(f"{words[0]} is not on PATH")
    try:
        done = subprocess.run(words, capture_output=True, text=True, timeout=tools.TOOL_SECONDS)
    except subprocess.TimeoutExpired:
        raise VerilogError(f"{failure}: {words[0]} did not finish within {tools.TOOL_SECONDS} s") from None
    except OSError as error:
        raise VerilogError(f"{failure}: {words[0]} cannot be started ({error.strerror})") from None
    if crash := tools.crash(done):
        raise VerilogError(f"{failure}: {words[0]} crashed ({crash})")
    if done.returncode != 0:
        said = (done.stdout + done.stderr).strip().splitlines()
        raise VerilogError("\n".join([f"{failure}:", *([line for line in said if "error" in line.lower()] or said)]))
    return done


def compile_view(view_path):
    """Icarus compiles the view with its specify block on."""
    _tool(["iverilog", "-g2005", "-gspecify", "-o", os.devnull, str(view_path)], f"{view_path}: Icarus cannot compile it")


def _number(text):
    # Yosys gives real parameters as decimal strings and integers as 32 bits, signed
    if re.fullmatch(r"[01]+", text):
        value = int(text, 2)
        return value - (1 << 32) if len(text) == 32 and text[0] == "1" else value
    try:
        return float(text)
    except ValueError:
        raise VerilogError(f"Yosys gave the parameter value {text!r}, which is not a number") from None


def _triple(parameters, name):
    return tuple(_number(parameters[f"{name}_{corner}"]) for corner in ("MIN", "TYP", "MAX"))


def _edge(parameters, enable, polarity):
    if not int(parameters[enable], 2):
        return None
    return "posedge" if int(parameters[polarity], 2) else "negedge"


def _yosys(view_path):
    with tempfile.TemporaryDirectory() as folder:
        out = Path(folder) / "view.json"
        # write_json refuses processes, so proc runs first
        script = f"read_verilog -specify {view_path}; proc; write_json {out}"
        _tool(["yosys", "-q", "-p", script], f"{view_path}: Yosys cannot read it")
        try:
            return json.loads(out.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise VerilogError(f"{view_path}: Yosys ended without a readable write_json output ({error})") from None


def view_entries(view_path, cell):
    """({port: direction}, specify entries) of a view as Yosys reads it. Each value is (min, typ, max)."""
    modules = _yosys(view_path)["modules"]
    if cell not in modules:
        raise VerilogError(f"{view_path}: has no module {cell}")
    module = modules[cell]
    ports = {name: port["direction"] for name, port in module["ports"].items()}
    bits = {direction: {bit: name for name, port in module["ports"].items() if port["direction"] == direction
                        for bit in port["bits"]} for direction in ("input", "output")}

    def named(direction, connection):
        return [bits[direction].get(bit, f"net {bit}") for bit in connection]

    found = []
    for item in module["cells"].values():
        kind, parameters, connections = item["type"], item["parameters"], item["connections"]
        if kind in ("$specify2", "$specify3"):
            path = "path" if connections["EN"] == ["1"] else "conditional path"
            edge = _edge(parameters, "EDGE_EN", "EDGE_POL") if kind == "$specify3" else None
            sources, targets = named("input", connections["SRC"]), named("output", connections["DST"])
            pairs = [(source, target) for source in sources for target in targets] if int(parameters["FULL"], 2) \
                else list(zip(sources, targets))
            values = (_triple(parameters, "T_RISE"), _triple(parameters, "T_FALL"))
            found += [Entry(path, source, edge, target, None, values) for source, target in pairs]
        elif kind == "$specrule":
            rule = parameters["TYPE"].lstrip("$")
            source = (named("input", connections["SRC"]), _edge(parameters, "SRC_PEN", "SRC_POL"))
            target = (named("input", connections["DST"]), _edge(parameters, "DST_PEN", "DST_POL"))
            # $setup names the data event first, every other check the reference event
            (clocks, clock_edge), (data, data_edge) = (target, source) if rule == "setup" else (source, target)
            if connections["SRC_EN"] != ["1"] or connections["DST_EN"] != ["1"]:
                rule = f"conditional {rule}"
            values = tuple(_triple(parameters, name) for name in LIMITS.get(rule, ("T_LIMIT", "T_LIMIT2")))
            found += [Entry(rule, clock, clock_edge, pin, data_edge, values) for clock in clocks for pin in data]
    return ports, found


def compare(view_path, liberty_path, cell):
    """Findings where a view differs from its Liberty cell in ports, timescale or specify entries. An empty list means they agree."""
    compile_view(view_path)
    pins, timing = liberty_timing(liberty_path, cell)
    wanted = entries(timing)
    ports, found = view_entries(view_path, cell)

    findings = [f"port {name} is {ports.get(name, 'absent')} in the view and {pins.get(name, 'absent')} in the Liberty"
                for name in sorted(set(pins) | set(ports)) if pins.get(name) != ports.get(name)]
    if not re.search(r"^\s*`timescale\s+1\s*ps\s*/", Path(view_path).read_text(), re.M):
        findings.append("the view's timescale is not 1ps, the Liberty's time unit")

    present = defaultdict(list)
    for entry in found:
        present[entry.key].append(entry)
    for entry in wanted:
        given = present.pop(entry.key, [])
        if not given:
            findings.append(f"{entry} is missing")
        elif len(given) > 1:
            findings.append(f"{entry} is given {len(given)} times")
        else:
            for label, value, triple in zip(entry.labels, entry.values, given[0].values):
                if wrong := [number for number in triple if abs(number - value) > TOLERANCE]:
                    findings.append(f"{entry} {label} is {wrong[0]:.3f} ps in the view and {value:.3f} ps in the Liberty")
    findings += [f"{extra[0]} is not in the Liberty" for extra in present.values()]
    return findings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jig_orbit.views.verilog",
                                     description="Write Verilog views with specify blocks and check them against Liberty.")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("write", help="write the view of one table JSON")
    one.add_argument("json", help="build/tables/CORNER/CELL.json")
    one.add_argument("out", help="the view to write, such as build/verilog/CELL.v")
    check = commands.add_parser("check", help="compile a view and compare its specify block with a Liberty cell")
    check.add_argument("view", help="the Verilog view")
    check.add_argument("lib", help="the Liberty file")
    check.add_argument("cell", help="the cell's name in both")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "write":
            write_view(arguments.json, arguments.out)
            return
        findings = compare(arguments.view, arguments.lib, arguments.cell)
    except (VerilogError, write.WriteError) as error:
        sys.exit(f"jig_orbit.views.verilog: {error}")
    for finding in findings:
        print(f"{arguments.view}: {finding}")
    if findings:
        sys.exit(1)
    print(f"{arguments.view} agrees with {arguments.cell} in {arguments.lib}")


if __name__ == "__main__":
    main()
