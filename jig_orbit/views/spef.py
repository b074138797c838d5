import argparse
import re
import sys
import time
from dataclasses import dataclass
from importlib import metadata

from ..engine import jsonfile
from .ladder import WireError, check_params, ladder

UNITS = ("*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 KOHM", "*L_UNIT 1 HENRY")
LINE_FIELDS = ("net", "layer", "length_um", "sections")
PLAIN = re.compile(r"[A-Za-z0-9_]")


class SpefError(Exception):
    pass


def escaped(name):
    """A name as a SPEF identifier: every character other than a letter, digit or underscore takes a backslash."""
    return "".join(char if PLAIN.match(char) else "\\" + char for char in name)


def bit_name(name, bits, at):
    return escaped(name) if len(bits) == 1 else f"{escaped(name)}[{at}]"


# netlist

@dataclass(frozen=True)
class Pin:
    """A cell pin (`instance`:`pin`) or a top-level port (`instance` None) on a net."""

    instance: str | None
    pin: str
    direction: str
    cell: str | None = None

    @property
    def node(self):
        return self.pin if self.instance is None else f"{self.instance}:{self.pin}"


def _set(attribute):
    """Whether a Yosys JSON attribute, written as a binary string or a number, is non-zero."""
    if isinstance(attribute, int):
        return attribute != 0
    return isinstance(attribute, str) and re.fullmatch(r"[01]+", attribute) is not None and "1" in attribute


def top_module(netlist, path):
    modules = netlist.get("modules") if isinstance(netlist, dict) else None
    if not isinstance(modules, dict):
        raise SpefError(f"{path}: holds no Yosys modules")
    tops = [name for name, module in modules.items() if _set(module.get("attributes", {}).get("top"))]
    if len(tops) != 1:
        raise SpefError(f"{path}: {len(tops)} modules carry the top attribute, and one must")
    return tops[0], modules[tops[0]]


def net_pins(module, net, path):
    """The pins on one single-bit net of a Yosys module: cell pins with their directions, and top-level ports."""
    netnames = module.get("netnames", {})
    if net not in netnames:
        raise SpefError(f"{path}: has no net {net}")
    bits = netnames[net].get("bits", [])
    if len(bits) != 1:
        raise SpefError(f"{path}: net {net} is {len(bits)} bits wide, and a line is one bit")
    bit = bits[0]
    if not isinstance(bit, int):
        raise SpefError(f"{path}: net {net} is tied to the constant {bit}")

    pins = []
    for port, entry in module.get("ports", {}).items():
        for at, found in enumerate(entry.get("bits", [])):
            if found == bit:
                pins.append(Pin(None, bit_name(port, entry["bits"], at), entry.get("direction", "")))
    for instance, cell in module.get("cells", {}).items():
        for port, connected in cell.get("connections", {}).items():
            for at, found in enumerate(connected):
                if found != bit:
                    continue
                direction = cell.get("port_directions", {}).get(port)
                if direction is None:
                    raise SpefError(f"{path}: cell {instance} ({cell.get('type')}) gives no direction for its port {port}")
                # write_verilog gives Yosys internal names new ones, which the SPEF cannot follow
                if instance.startswith("$"):
                    raise SpefError(f"{path}: cell {instance} on net {net} has a Yosys internal name; rename the cells "
                                    f"(rename -enumerate) before write_json and write_verilog")
                pins.append(Pin(escaped(instance), bit_name(port, connected, at), direction, cell.get("type")))
    return pins


def driver_and_loads(pins, net, path):
    """The one driving pin and the loads. A top-level input drives the net and a top-level output loads it."""
    drivers, loads = [], []
    for pin in pins:
        if pin.direction == "inout":
            raise SpefError(f"{path}: net {net} has the inout {pin.node}, which a line cannot take")
        driving = pin.direction == ("input" if pin.instance is None else "output")
        (drivers if driving else loads).append(pin)
    if len(drivers) != 1:
        named = f" ({', '.join(pin.node for pin in drivers)})" if drivers else ""
        raise SpefError(f"{path}: net {net} has {len(drivers) or 'no'} driver{'s' if len(drivers) != 1 else ''}{named}, and a line needs one")
    if not loads:
        raise SpefError(f"{path}: net {net} has no load")
    return drivers[0], loads


# lines

def read_lines(lines, params, path):
    if not isinstance(lines, list) or not lines:
        raise SpefError(f"{path}: holds no line entries")
    seen = set()
    for at, entry in enumerate(lines):
        where = f"{path}: entry {at + 1}"
        if not isinstance(entry, dict) or any(field not in entry for field in LINE_FIELDS):
            raise SpefError(f"{where}: needs {', '.join(LINE_FIELDS)}")
        if not isinstance(entry["net"], str) or not isinstance(entry["layer"], str):
            raise SpefError(f"{where}: the net and the layer must be names")
        if entry["net"] in seen:
            raise SpefError(f"{where}: net {entry['net']} is given twice")
        seen.add(entry["net"])
        if entry["layer"] not in params["layers"]:
            raise SpefError(f"{where}: the wire params have no layer {entry['layer']}")
    return lines


def d_net(line, params, driver, loads, net):
    """The *D_NET lines of one net: its ladder from the driver pin at node 0 to the loads at node N."""
    built = ladder(params["layers"][line["layer"]], line["length_um"], line["sections"])
    name = escaped(net)
    nodes = [driver.node] + [f"{name}:{at}" for at in range(1, built.sections)]
    # with several loads, the far node is an inner node and each load pin is tied to it by a zero resistor
    if len(loads) == 1:
        nodes.append(loads[0].node)
    else:
        nodes.append(f"{name}:{built.sections}")

    text = [f"*D_NET {name} {built.capacitance:.6g}", "", "*CONN"]
    for pin in [driver] + loads:
        kind = {"input": "I", "output": "O"}[pin.direction]
        if pin.instance is None:
            text.append(f"*P {pin.node} {kind}")
        else:
            text.append(f"*I {pin.node} {kind} *D {pin.cell}")
    text += ["", "*CAP"]
    for at, (node, capacitance) in enumerate(zip(nodes, built.capacitances), 1):
        text.append(f"{at} {node} {capacitance:.6g}")
    text += ["", "*RES"]
    count = 0
    for count, resistance in enumerate(built.resistances, 1):
        text.append(f"{count} {nodes[count - 1]} {nodes[count]} {resistance:.6g}")
    if len(loads) > 1:
        for count, pin in enumerate(loads, count + 1):
            text.append(f"{count} {nodes[-1]} {pin.node} 0")
    return text + ["*END", ""]


def _version():
    try:
        return metadata.version("jig-orbit")
    except metadata.PackageNotFoundError:
        return "unknown"


def write_spef(netlist, lines, params, netlist_path="netlist", lines_path="lines", params_path="params"):
    """The SPEF text of every line in `lines`, on the nets of the top module of a Yosys JSON netlist."""
    params = check_params(params, params_path)
    lines = read_lines(lines, params, lines_path)
    design, module = top_module(netlist, netlist_path)

    nets, ports = [], {}
    for line in lines:
        try:
            ladder(params["layers"][line["layer"]], line["length_um"], line["sections"])
        except WireError as error:
            raise SpefError(f"{lines_path}: net {line['net']}: {error}") from None
        driver, loads = driver_and_loads(net_pins(module, line["net"], netlist_path), line["net"], netlist_path)
        for pin in [driver] + loads:
            if pin.instance is None:
                ports[pin.node] = pin.direction
        nets.append((line, driver, loads))

    source = params.get("source", params_path)
    head = [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{design}"',
        f'*DATE "{time.strftime("%a %b %d %H:%M:%S %Y", time.gmtime())}"',
        '*VENDOR "jig-orbit"',
        '*PROGRAM "jig_orbit.views.spef"',
        f'*VERSION "{_version()}"',
        '*DESIGN_FLOW "PIN_CAP NONE"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        *UNITS,
        "",
        f"// wire values from {source}, each line a pi ladder between supply rails with its ground and coupling capacitance to ground",
        "// pin capacitances are left to the Liberty",
    ]
    if params.get("test_values"):
        head.append(f"// the wire values are test inputs from {source}, not figures of the ASAP7 kit")
    head.append("")
    if ports:
        head += ["*PORTS", *[f"{name} {'I' if direction == 'input' else 'O'}" for name, direction in ports.items()], ""]
    body = []
    for line, driver, loads in nets:
        body += d_net(line, params, driver, loads, line["net"])
    return "\n".join(head + body)


def _read(path):
    return jsonfile.read(path, SpefError)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jig_orbit.views.spef", description="SPEF of pi-ladder lines on a Yosys netlist")
    parser.add_argument("netlist", help="Yosys write_json of the mapped netlist")
    parser.add_argument("lines", help="JSON list of {net, layer, length_um, sections}")
    parser.add_argument("params", help="wire params JSON of jig_orbit.wires.wire params")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        text = write_spef(_read(args.netlist), _read(args.lines), _read(args.params), args.netlist, args.lines, args.params)
        jsonfile.write_text(args.out, text, SpefError)
    except (SpefError, WireError) as error:
        print(f"jig_orbit.views.spef: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
