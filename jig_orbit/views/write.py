import argparse
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..engine import config, jsonfile, kit

ROLES = ("kind", "clock", "active", "data", "output", "inverted", "input", "enable", "test", "scan_in", "scan_enable")
PIN_ROLES = ("clock", "data", "output", "input", "enable", "test", "scan_in", "scan_enable")
DELAY_TABLES = (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition"))
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
TEMPLATE_VARIABLES = {
    "delay": ("input_net_transition", "total_output_net_capacitance"),
    "constraint": ("constrained_pin_transition", "related_pin_transition"),
}
THRESHOLDS = [key for key in kit.HEADER_KEYS if "threshold_pct" in key] + ["slew_derate_from_library"]
UNITS = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit")
FRAGMENT = re.compile(r"/\* jig-orbit (\{.*\}) \*/\n")
FRAGMENT_END = re.compile(r"/\* jig-orbit end of (\w+) \*/\n\Z")
TABLE = re.compile(r"\w+ \(((delay|constraint)_template_\d+x\d+)\) \{\s*index_1 \(\"([^\"]*)\"\);\s*index_2 \(\"([^\"]*)\"\);")


class WriteError(Exception):
    pass


# cell behaviour by kind

@dataclass
class Behaviour:
    storage: tuple = ()
    functions: dict = field(default_factory=dict)
    flags: dict = field(default_factory=dict)
    attributes: dict = field(default_factory=dict)


def _clocked(roles):
    if roles["active"] not in ("rise", "fall"):
        raise WriteError(f"active is {roles['active']!r}, not rise or fall")
    return roles["clock"] if roles["active"] == "rise" else f"!{roles['clock']}"


def _stored(roles):
    return "IQN" if roles.get("inverted") else "IQ"


def flop(roles):
    return Behaviour(storage=("ff (IQ, IQN)", {"clocked_on": _clocked(roles), "next_state": roles["data"]}),
                     functions={roles["output"]: _stored(roles)}, flags={roles["clock"]: {"clock": "true"}})


def scan_flop(roles):
    select, scan, data = roles["scan_enable"], roles["scan_in"], roles["data"]
    chosen = f"({select} & {scan}) | (!{select} & {data})"
    return Behaviour(storage=("ff (IQ, IQN)", {"clocked_on": _clocked(roles), "next_state": chosen}),
                     functions={roles["output"]: _stored(roles)}, flags={roles["clock"]: {"clock": "true"}})


def latch(roles):
    # active names the clock level at which the latch is transparent
    return Behaviour(storage=("latch (IQ, IQN)", {"enable": _clocked(roles), "data_in": roles["data"]}),
                     functions={roles["output"]: _stored(roles)}, flags={roles["clock"]: {"clock": "true"}})


def clock_gate(roles):
    if roles.get("active", "rise") != "rise":
        raise WriteError("only a clock gate for rising edges (latch_posedge_precontrol) can be written")
    clock, enable, test, output = roles["clock"], roles["enable"], roles["test"], roles["output"]
    # a latch and a function stand in for the kit's statetable, a form that OpenSTA, Yosys and signoff all read
    return Behaviour(storage=("latch (IQ, IQN)", {"enable": f"!{clock}", "data_in": f"{enable} | {test}"}),
                     functions={output: f"{clock} & IQ"},
                     flags={clock: {"clock": "true", "clock_gate_clock_pin": "true"}, enable: {"clock_gate_enable_pin": "true"},
                            test: {"clock_gate_test_pin": "true"}, output: {"clock_gate_out_pin": "true"}},
                     attributes={"clock_gating_integrated_cell": "latch_posedge_precontrol"})


def inverter(roles):
    return Behaviour(functions={roles["output"]: f"!{roles['input']}"})


KINDS = {"flop": flop, "scan_flop": scan_flop, "latch": latch, "clock_gate": clock_gate, "inverter": inverter}


def cell_roles(data, source):
    """Pin roles from the JSON when it names a kind, else from config/cells.toml."""
    if "kind" in data:
        return {key: data[key] for key in ROLES if key in data}
    try:
        return config.cell(data["cell"])
    except config.ConfigError as error:
        raise WriteError(f"{source}: the JSON names no kind, and {error}") from None


def describe(name, roles):
    kind = roles.get("kind")
    if kind not in KINDS:
        raise WriteError(f"{name}: unknown kind {kind!r}")
    try:
        return KINDS[kind](roles)
    except KeyError as error:
        raise WriteError(f"{name}: a {kind} needs the role {error.args[0]}") from None
    except WriteError as error:
        raise WriteError(f"{name}: {error}") from None


# checks on the JSON

def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _need(item, key, where):
    if not isinstance(item, dict) or item.get(key) is None:
        raise WriteError(f"{where}: {key} is missing")
    return item[key]


def _number(item, key, where):
    value = _need(item, key, where)
    if not _is_number(value):
        raise WriteError(f"{where}: {key} is {value!r}, not a number")
    return value


def _index(item, key, where):
    values = _need(item, key, where)
    if not isinstance(values, list) or not values or not all(map(_is_number, values)):
        raise WriteError(f"{where}: {key} is not a list of numbers")
    if any(after <= before for before, after in zip(values, values[1:])):
        raise WriteError(f"{where}: {key} does not rise")
    return values


def _grid(item, key, rows, columns, where):
    values = item[key]
    if not (isinstance(values, list) and len(values) == rows
            and all(isinstance(row, list) and len(row) == columns and all(map(_is_number, row)) for row in values)):
        raise WriteError(f"{where}: {key} is not a table of {rows} rows (index_1) by {columns} columns (index_2)")
    return values


# liberty text

def _value(number):
    return f"{number:.6g}"


def _list(numbers):
    return ", ".join(map(_value, numbers))


def _string(text):
    return re.sub(r"\s+", " ", str(text)).strip().replace('"', "'").replace("\\", "/")


def _table(kind, template, index_1, index_2, values):
    rows = [f'    "{_list(row)}"' for row in values]
    return [f"{kind} ({template}) {{", f'  index_1 ("{_list(index_1)}");', f'  index_2 ("{_list(index_2)}");',
            "  values ( \\", *[row + ", \\" for row in rows[:-1]], rows[-1] + " \\", "  );", "}"]


def _nested(lines, depth=1):
    return ["  " * depth + line for line in lines]


def _arc(arc, source):
    for key in ("pin", "related_pin"):
        _need(arc, key, f"{source}: an arc")
    where = f"{source}: arc {arc['related_pin']} to {arc['pin']}"
    index_1, index_2 = _index(arc, "index_1", where), _index(arc, "index_2", where)
    template = f"delay_template_{len(index_1)}x{len(index_2)}"
    lines = [f'related_pin : "{arc["related_pin"]}";', f"timing_type : {_need(arc, 'timing_type', where)};",
             f"timing_sense : {_need(arc, 'timing_sense', where)};"]
    for delay, transition in DELAY_TABLES:
        present = [key for key in (delay, transition) if arc.get(key) is not None]
        if len(present) == 1:
            missing = transition if present[0] == delay else delay
            raise WriteError(f"{where}: {present[0]} has no {missing} table beside it")
        for key in present:
            lines += _table(key, template, index_1, index_2, _grid(arc, key, len(index_1), len(index_2), where))
    if not any(arc.get(delay) is not None for delay, _ in DELAY_TABLES):
        raise WriteError(f"{where}: neither a cell_rise nor a cell_fall table is given")
    return ["timing () {", *_nested(lines), "}"]


def _constraint(check, source):
    for key in ("pin", "related_pin", "timing_type"):
        _need(check, key, f"{source}: a constraint")
    where = f"{source}: {check['timing_type']} of {check['pin']} to {check['related_pin']}"
    index_1, index_2 = _index(check, "index_1", where), _index(check, "index_2", where)
    template = f"constraint_template_{len(index_1)}x{len(index_2)}"
    lines = [f'related_pin : "{check["related_pin"]}";', f"timing_type : {check['timing_type']};"]
    present = [key for key in CONSTRAINT_TABLES if check.get(key) is not None]
    if not present:
        raise WriteError(f"{where}: neither a rise_constraint nor a fall_constraint table is given")
    for key in present:
        lines += _table(key, template, index_1, index_2, _grid(check, key, len(index_1), len(index_2), where))
    return ["timing () {", *_nested(lines), "}"]


def _capacitance(pin, edge, where):
    """An edge's capacitance and its range over the held states; the value written is the top of the range."""
    value = _number(pin, f"{edge}_capacitance", where)
    key = f"{edge}_capacitance_range"
    ends = _need(pin, key, where)
    if not (isinstance(ends, list) and len(ends) == 2 and all(map(_is_number, ends))):
        raise WriteError(f"{where}: {key} is {ends!r}, not a pair of numbers (least, largest)")
    low, high = ends
    if low <= 0:
        raise WriteError(f"{where}: {key} starts at {_value(low)}, not above zero")
    if low > high:
        raise WriteError(f"{where}: {key} runs from {_value(low)} down to {_value(high)}")
    if _value(high) != _value(value):
        raise WriteError(f"{where}: {key} ends at {_value(high)}, but {edge}_capacitance is {_value(value)}")
    return value, (low, high)


def _pin(name, pin, behaviour, timing, source):
    where = f"{source}: pin {name}"
    direction = _need(pin, "direction", where)
    lines = [f"direction : {direction};", "related_power_pin : VDD;", "related_ground_pin : VSS;"]
    lines += [f"{key} : {value};" for key, value in behaviour.flags.get(name, {}).items()]
    if direction == "input":
        found = {edge: _capacitance(pin, edge, where) for edge in ("rise", "fall")}
        lines.append(f"capacitance : {_value(max(value for value, _ in found.values()))};")
        for edge, (value, (low, high)) in found.items():
            lines += [f"{edge}_capacitance : {_value(value)};", f"{edge}_capacitance_range ({_value(low)}, {_value(high)});"]
    elif direction == "output":
        if name not in behaviour.functions:
            raise WriteError(f"{where}: the cell's kind gives this output no function")
        lines += [f'function : "{behaviour.functions[name]}";',
                  f"max_capacitance : {_value(_number(pin, 'max_capacitance', where))};"]
    else:
        raise WriteError(f"{where}: direction {direction!r} is neither input nor output")
    for group in timing:
        lines += group
    return [f"pin ({name}) {{", *_nested(lines), "}"]


def cell_group(data, source="the cell"):
    """The Liberty cell group, as a list of lines, for one cell's tables."""
    if not isinstance(data, dict):
        raise WriteError(f"{source}: not a JSON object")
    name = _need(data, "cell", source)
    source = f"{source} ({name})"
    area = _number(data, "area", source)
    pins = _need(data, "pins", source)
    if not isinstance(pins, dict) or not pins:
        raise WriteError(f"{source}: pins is not a map of pin names")
    roles = cell_roles(data, source)
    behaviour = describe(name, roles)
    named = {roles[key] for key in PIN_ROLES if key in roles} | set(behaviour.functions) | set(behaviour.flags)
    if missing := sorted(named - set(pins)):
        raise WriteError(f"{source}: its kind names {', '.join(missing)}, which is not among its pins")

    arcs = _need(data, "arcs", source)
    if not isinstance(arcs, list) or not arcs:
        raise WriteError(f"{source}: arcs is not a list of timing arcs")
    timing = {pin: [] for pin in pins}
    for arc in arcs:
        group = _arc(arc, source)
        if pins.get(arc["pin"], {}).get("direction") != "output" or arc["related_pin"] not in pins:
            raise WriteError(f"{source}: arc {arc['related_pin']} to {arc['pin']} does not run from a pin to an output")
        timing[arc["pin"]].append(group)
    for check in data.get("constraints") or []:
        group = _constraint(check, source)
        if pins.get(check["pin"], {}).get("direction") != "input" or check["related_pin"] not in pins:
            raise WriteError(f"{source}: {check['timing_type']} of {check['pin']} is not between two input pins")
        timing[check["pin"]].append(group)

    lines = [f"area : {_value(area)};"]
    lines += [f"{key} : {value};" for key, value in behaviour.attributes.items()]
    for supply, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        lines += [f"pg_pin ({supply}) {{", f"  voltage_name : {supply};", f"  pg_type : {kind};", "}"]
    if behaviour.storage:
        head, attributes = behaviour.storage
        lines += [f"{head} {{", *[f'  {key} : "{value}";' for key, value in attributes.items()], "}"]
    for pin_name, pin in pins.items():
        lines += _pin(pin_name, pin, behaviour, timing[pin_name], source)
    return [f"cell ({name}) {{", *_nested(lines), "}"]


def _read_json(path):
    return jsonfile.read(path, WriteError, "not valid JSON")


def _write(path, text):
    jsonfile.write_text(path, text, WriteError)


def write_fragment(json_path, out_path):
    _write(out_path, fragment_text(json_path))


def fragment_text(json_path):
    """One cell group, headed by a comment that carries its corner and run for merge()."""
    data = _read_json(json_path)
    _listed(data, json_path)
    lines = cell_group(data, str(json_path))
    corner = _need(data, "corner", str(json_path))
    where = f"{json_path}: corner"
    name, vdd, temp = _need(corner, "name", where), _number(corner, "vdd", where), _number(corner, "temp", where)
    if name != config.corner_name(vdd, temp):
        raise WriteError(f"{where} {name} does not match its {vdd} V and {temp} C")
    about = {"corner": {"name": name, "vdd": vdd, "temp": temp}, "run": _need(data, "run", str(json_path))}
    if config.Corner(name, vdd, temp).extrapolated:
        about["extrapolation"] = config.Corner(name, vdd, temp).extrapolation
    if "direct" in data:
        if not isinstance(data["direct"], str) or not data["direct"]:
            raise WriteError(f"{json_path}: direct is {data['direct']!r}, not the text that says why the cell was simulated directly")
        about["direct"] = data["direct"]
    # every slash is escaped so that the run's text cannot close the comment
    mark = json.dumps(about).replace("/", "\\/")
    return f"/* jig-orbit {mark} */\n" + "\n".join(lines) + f"\n/* jig-orbit end of {data['cell']} */\n"


def _listed(data, source):
    """Only a cell of the cell list is written, with the roles that the list gives it."""
    name = data.get("cell") if isinstance(data, dict) else None
    if not isinstance(name, str):
        raise WriteError(f"{source}: names no cell")
    try:
        listed = config.cell(name)
    except config.ConfigError as error:
        raise WriteError(f"{source}: {error}") from None
    if differing := [key for key in ROLES if key in data and data[key] != listed.get(key)]:
        key = differing[0]
        raise WriteError(f"{source}: {key} is {data[key]!r}, but the cell list gives {name} {listed.get(key)!r}")


# library

def _units(header):
    if header["time_unit"].lower() != "1ps" or header["capacitive_load_unit"].lower().replace(",", "") != "1ff":
        raise WriteError(f"the tables are in ps and fF, but the header's units are {header['time_unit']} "
                         f"and {header['capacitive_load_unit']}")
    number, unit = re.fullmatch(r"(\d+),?(\w+)", header["capacitive_load_unit"]).groups()
    lines = [f'{key} : "{header[key]}";' for key in UNITS]
    return lines + [f"capacitive_load_unit ({number},{unit});"]


def _comment(corner, runs, direct=()):
    named = ", ".join(f"'{_string(run)}'" for run in runs)
    text = f"Written by jig-orbit from {'run' if len(runs) == 1 else 'runs'} {named}."
    if direct:
        text += (f" The tables of {', '.join(direct)} are simulated directly at this predicted corner, not predicted, "
                 "as its direct list asks.")
    if corner.extrapolated:
        text += (f" The tables at {corner.temp:g} C are an extrapolation of the device models, "
                 "whose stated range ends at -40 C.")
    return text


def _templates(found):
    lines = []
    for name, (kind, index_1, index_2) in sorted(found.items()):
        first, second = TEMPLATE_VARIABLES[kind]
        lines += [f"lu_table_template ({name}) {{", f"  variable_1 : {first};", f"  variable_2 : {second};",
                  f'  index_1 ("{index_1}");', f'  index_2 ("{index_2}");', "}"]
    return lines


def _fragment(path, text):
    """The comment's corner and run, the cell's name and its group, from a fragment that is whole."""
    match = FRAGMENT.match(text)
    if not match:
        raise WriteError(f"{path}: not a fragment from jig_orbit.views.write (its first line is not the jig-orbit comment)")
    try:
        about = json.loads(match[1])
    except json.JSONDecodeError as error:
        raise WriteError(f"{path}: the jig-orbit comment is not valid JSON ({error})") from None
    corner = about.get("corner") if isinstance(about, dict) else None
    if not (isinstance(corner, dict) and set(corner) == {"name", "vdd", "temp"} and isinstance(corner["name"], str)
            and _is_number(corner["vdd"]) and _is_number(corner["temp"]) and isinstance(about.get("run"), str)):
        raise WriteError(f"{path}: the jig-orbit comment does not give the corner's name, vdd and temp and the run")
    end = FRAGMENT_END.search(text, match.end())
    if not end:
        raise WriteError(f"{path}: cut off (it does not end with the jig-orbit end comment)")
    body = text[match.end():end.start()].rstrip("\n")
    head = re.match(r"cell \((\w+)\) \{\n", body)
    if not head or head[1] != end[1]:
        raise WriteError(f"{path}: does not hold the cell group that its end comment names")

    # the group must close on its last character and not before, so that nothing is lost or left over
    depth, quoted = 0, False
    for position, character in enumerate(body):
        if character == '"':
            quoted = not quoted
        elif not quoted and character in "{}":
            depth += 1 if character == "{" else -1
            if depth == 0 and position != len(body) - 1:
                raise WriteError(f"{path}: the cell group of {head[1]} closes before the end of the fragment")
    if depth or quoted:
        raise WriteError(f"{path}: the braces or quotes of the cell group of {head[1]} do not balance")
    return about, head[1], body


def merge(corner_name, fragment_paths, out_path, header=None):
    """A corner's library: the header, a template for each table size the fragments use, then the fragments."""
    fragments = []
    for path in fragment_paths:
        try:
            fragments.append((path, Path(path).read_text()))
        except OSError as error:
            raise WriteError(f"{path}: {error.strerror}") from None
    _write(out_path, library_text(corner_name, fragments, header))


def library_text(corner_name, fragments, header=None):
    """The library text of (path, text) pairs of fragments, each checked whole."""
    header = header or kit.read_header()
    if not fragments:
        raise WriteError(f"{corner_name}: no fragments to merge")
    corner, runs, cells, bodies, templates, direct = None, [], set(), [], {}, []
    for path, text in fragments:
        about, name, body = _fragment(path, text)
        own = config.Corner(**about["corner"])
        if own.name != corner_name:
            raise WriteError(f"{path}: its tables are for {own.name}, not {corner_name}")
        if corner and own != corner:
            raise WriteError(f"{path}: {own.name} has {own.vdd} V and {own.temp} C here, "
                             f"but {corner.vdd} V and {corner.temp} C in the fragments before it")
        corner = own
        if about["run"] not in runs:
            runs.append(about["run"])
        if name in cells:
            raise WriteError(f"{path}: {name} is merged twice")
        cells.add(name)
        if about.get("direct"):
            direct.append(name)
        # a template keeps the index of the first table of its size, since every table states its own
        for template, kind, index_1, index_2 in TABLE.findall(body):
            templates.setdefault(template, (kind, index_1, index_2))
        bodies.append(body.split("\n"))

    lines = [f'comment : "{_comment(corner, runs, direct)}";', "delay_model : table_lookup;"]
    lines += _units(header)
    lines += [f"{key} : {_value(header[key])};" for key in THRESHOLDS]
    lines += ["nom_process : 1;", f"nom_temperature : {_value(corner.temp)};", f"nom_voltage : {_value(corner.vdd)};",
              f"voltage_map (VDD, {_value(corner.vdd)});", "voltage_map (VSS, 0);",
              f"operating_conditions ({corner.name}) {{", "  process : 1;", f"  temperature : {_value(corner.temp)};",
              f"  voltage : {_value(corner.vdd)};", "}", f"default_operating_conditions : {corner.name};"]
    lines += _templates(templates)
    for body in bodies:
        lines += body
    return "\n".join([f"library (jig_orbit_{corner.name}) {{", *_nested(lines), "}"]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jig_orbit.views.write", description="Write Liberty from characterisation tables.")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("fragment", help="write the cell group of one table JSON")
    one.add_argument("json", help="build/tables/CORNER/CELL.json")
    one.add_argument("out", help="the fragment to write")
    many = commands.add_parser("merge", help="write a corner's library from its fragments")
    many.add_argument("corner", help="corner name, such as tt_0p70v_25c")
    many.add_argument("out", help="the library to write")
    many.add_argument("fragments", nargs="+", help="fragments of that corner")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "fragment":
            write_fragment(arguments.json, arguments.out)
        else:
            merge(arguments.corner, arguments.fragments, arguments.out, kit.read_header())
    except (WriteError, kit.KitError, config.ConfigError) as error:
        sys.exit(f"jig_orbit.views.write: {error}")


if __name__ == "__main__":
    main()
