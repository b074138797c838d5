import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path
from string import Template

from ..engine import decks, jsonfile, kit, spice
from ..tables import measure, stimulus
from ..views import liberty, spef
from ..views.ladder import WireError, check_layer, check_params, ladder

LAYERS = ("M2", "M3")
TEST_MARK = "jig-orbit test values"
ROOT = Path(__file__).resolve().parents[2]

# LEF keywords read from a routing layer, with the statement's leading words
KEYWORDS = {
    "WIDTH": ("WIDTH",),
    "RESISTANCE RPERSQ": ("RESISTANCE", "RPERSQ"),
    "CAPACITANCE CPERSQDIST": ("CAPACITANCE", "CPERSQDIST"),
    "EDGECAPACITANCE": ("EDGECAPACITANCE",),
}

# top-level LEF groups other than LAYER, and how each one ends
FIXED_GROUPS = {"UNITS": "UNITS", "PROPERTYDEFINITIONS": "PROPERTYDEFINITIONS", "SPACING": "SPACING"}
NAMED_GROUPS = ("VIA", "VIARULE", "SITE", "MACRO", "NONDEFAULTRULE", "ARRAY")

FIRST_SECTIONS = 4
DOUBLINGS = 7
MOVE_PCT = 1.0


# LEF tokens

@dataclass(frozen=True)
class Token:
    text: str
    line: int


NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
WORD = re.compile(r"[^\s\";#]+")


def tokens(text, path):
    """Words, semicolons and quoted strings with their line numbers, and the text of every comment."""
    found, comments = [], []
    at, line = 0, 1
    while at < len(text):
        char = text[at]
        if char == "\n":
            line += 1
            at += 1
        elif char.isspace():
            at += 1
        elif char == "#":
            end = text.find("\n", at)
            end = len(text) if end < 0 else end
            comments.append(text[at + 1:end].strip())
            at = end
        elif char == '"':
            end = text.find('"', at + 1)
            if end < 0:
                raise WireError(f"{path}: line {line}: a quoted string is never closed")
            found.append(Token(text[at:end + 1], line))
            line += text.count("\n", at, end)
            at = end + 1
        elif char == ";":
            found.append(Token(";", line))
            at += 1
        else:
            word = WORD.match(text, at).group(0)
            found.append(Token(word, line))
            at += len(word)
    return found, comments


def statement(stream, at, path, where):
    """The tokens of one statement up to its semicolon, and the position after it."""
    start = at
    while at < len(stream) and stream[at].text != ";":
        at += 1
    if at == len(stream):
        raise WireError(f"{path}: line {stream[start].line}: {where}: the statement {stream[start].text} has no closing semicolon")
    return stream[start:at], at + 1


def skip_group(stream, at, path, keyword, name):
    """The position after END `name` of a group opened by `keyword` at `at`."""
    opened = stream[at].line
    while at < len(stream) - 1:
        if stream[at].text == "END" and stream[at + 1].text == name:
            return at + 2
        at += 1
    raise WireError(f"{path}: line {opened}: {keyword} {name} is never closed by END {name}")


def lef_layers(text, path):
    """Every LAYER group as {name: (line, [statement tokens])}, and the comments."""
    stream, comments = tokens(text, path)
    layers, at, ended = {}, 0, False
    while at < len(stream):
        token = stream[at]
        if token.text == "END":
            if at + 1 < len(stream) and stream[at + 1].text == "LIBRARY":
                ended = True
                break
            following = stream[at + 1].text if at + 1 < len(stream) else "nothing"
            raise WireError(f"{path}: line {token.line}: END {following} closes no open group")
        if token.text == "LAYER":
            if at + 1 >= len(stream) or stream[at + 1].text == ";":
                raise WireError(f"{path}: line {token.line}: LAYER without a name")
            name = stream[at + 1].text
            if name in layers:
                raise WireError(f"{path}: line {token.line}: LAYER {name} is given twice (first at line {layers[name][0]})")
            at += 2
            statements = []
            while True:
                if at >= len(stream):
                    raise WireError(f"{path}: line {token.line}: LAYER {name} is never closed by END {name}")
                if stream[at].text == "END":
                    closing = stream[at + 1].text if at + 1 < len(stream) else "nothing"
                    if closing != name:
                        raise WireError(f"{path}: line {stream[at].line}: LAYER {name} is closed by END {closing}")
                    at += 2
                    break
                words, at = statement(stream, at, path, f"LAYER {name}")
                statements.append(words)
            layers[name] = (token.line, statements)
        elif token.text in FIXED_GROUPS:
            at = skip_group(stream, at, path, token.text, FIXED_GROUPS[token.text])
        elif token.text in NAMED_GROUPS:
            if at + 1 >= len(stream):
                raise WireError(f"{path}: line {token.line}: {token.text} without a name")
            at = skip_group(stream, at, path, token.text, stream[at + 1].text)
        elif token.text == "BEGINEXT":
            at = skip_extension(stream, at, path)
        else:
            _, at = statement(stream, at, path, "top level")
    if not ended:
        raise WireError(f"{path}: ends without END LIBRARY")
    return layers, comments


def skip_extension(stream, at, path):
    opened = stream[at].line
    while at < len(stream):
        if stream[at].text == "ENDEXT":
            return at + 1
        at += 1
    raise WireError(f"{path}: line {opened}: BEGINEXT is never closed by ENDEXT")


def _number(words, count, path, layer, keyword):
    if len(words) != count + 1:
        raise WireError(f"{path}: line {words[0].line}: LAYER {layer}: {keyword} takes one value, and "
                        f"{' '.join(word.text for word in words[count:]) or 'none'} was given")
    text = words[count].text
    if not NUMBER.fullmatch(text):
        raise WireError(f"{path}: line {words[0].line}: LAYER {layer}: {keyword} is {text!r}, not a number")
    value = float(text)
    if not math.isfinite(value) or value <= 0:
        raise WireError(f"{path}: line {words[0].line}: LAYER {layer}: {keyword} is {text}, which must be above zero")
    return value


def layer_values(statements, path, layer):
    """The LEF values of KEYWORDS found in one LAYER group."""
    values, lines = {}, {}
    # only a statement's leading words count, because the rows of a SPACINGTABLE also start with WIDTH
    for words in statements:
        for keyword, lead in KEYWORDS.items():
            if tuple(word.text for word in words[:len(lead)]) != lead:
                continue
            if keyword in values:
                raise WireError(f"{path}: line {words[0].line}: LAYER {layer}: {keyword} is given twice (first at line {lines[keyword]})")
            values[keyword] = _number(words, len(lead), path, layer, keyword)
            lines[keyword] = words[0].line
        if words and words[0].text == "TYPE" and len(words) > 1 and words[1].text != "ROUTING":
            raise WireError(f"{path}: line {words[0].line}: LAYER {layer} is of TYPE {words[1].text}, not ROUTING")
    return values


def read_lef(path, layers=LAYERS):
    """Per-unit-length R, ground C and coupling C of each routing layer, from the LEF's own values."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WireError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise WireError(f"{path}: not a text file") from None
    found, comments = lef_layers(text, path)

    missing = [layer for layer in layers if layer not in found]
    if missing:
        raise WireError(f"{path}: no LAYER {' or '.join(missing)}")
    values, lacks = {}, []
    for layer in layers:
        values[layer] = layer_values(found[layer][1], path, layer)
        absent = [keyword for keyword in KEYWORDS if keyword not in values[layer]]
        if absent:
            lacks.append(f"{layer} has no {', '.join(absent)}")
    if lacks:
        raise WireError(f"{path}: the wire values are missing ({'; '.join(lacks)})")

    result = {}
    for layer in layers:
        given = values[layer]
        width = given["WIDTH"]
        result[layer] = {
            "width_um": width,
            # ohm/sq over um gives ohm/um
            "r_kohm_per_um": given["RESISTANCE RPERSQ"] / width / 1000.0,
            # pF/um2 times um gives pF/um
            "cg_ff_per_um": given["CAPACITANCE CPERSQDIST"] * width * 1000.0,
            "cc_ff_per_um": given["EDGECAPACITANCE"] * 1000.0,
        }
    return {"source": str(path), "test_values": TEST_MARK in comments, "layers": result}


def ladder_netlist(layer_params, length_um, sections, near, far, name="wire", shielded=True):
    """SPICE lines of the ladder from node `near` to node `far`; its inner nodes are named name_1 and on."""
    built = ladder(layer_params, length_um, sections, shielded)
    nodes = [near] + [f"{name}_{at}" for at in range(1, sections)] + [far]
    lines = [f"* {name}: {length_um:g} um in {sections} pi sections, {built.resistance:.6g} kohm and {built.capacitance:.6g} fF"]
    for at, resistance in enumerate(built.resistances, 1):
        lines.append(f"r{name}_{at} {nodes[at - 1]} {nodes[at]} {resistance:.9g}k")
    for at, capacitance in enumerate(built.capacitances):
        lines.append(f"c{name}_{at} {nodes[at]} 0 {capacitance:.9g}f")
    return lines


NEIGHBOURS = ("left", "victim", "right")


def coupled_netlist(layer_params, length_um, sections, ends, name="line"):
    """SPICE lines of three equal lines side by side, `ends` giving each line's (near, far) nodes by NEIGHBOURS.

    The victim couples to each neighbour section by section through Cc. The outer side of each neighbour carries
    its Cc to ground, as if its own outer neighbour were held, so every line carries Cg + 2 Cc."""
    entry = check_layer(layer_params, "layer")
    if isinstance(sections, bool) or not isinstance(sections, int) or sections < 1:
        raise WireError(f"a ladder needs a whole number of sections from 1, not {sections!r}")
    if not isinstance(length_um, (int, float)) or not math.isfinite(length_um) or length_um <= 0:
        raise WireError(f"the line length is {length_um!r} um, not a length above zero")
    if set(ends) != set(NEIGHBOURS):
        raise WireError(f"a coupled line needs the ends of {', '.join(NEIGHBOURS)}")
    resistance = entry["r_kohm_per_um"] * length_um / sections
    ground = entry["cg_ff_per_um"] * length_um / sections
    coupling = entry["cc_ff_per_um"] * length_um / sections
    nodes = {line: [ends[line][0]] + [f"{name}_{line}_{at}" for at in range(1, sections)] + [ends[line][1]] for line in NEIGHBOURS}
    share = [0.5] + [1.0] * (sections - 1) + [0.5]
    lines = [f"* {name}: three lines of {length_um:g} um in {sections} pi sections"]
    for line in NEIGHBOURS:
        for at in range(sections):
            lines.append(f"r{name}_{line}_{at + 1} {nodes[line][at]} {nodes[line][at + 1]} {resistance:.9g}k")
        for at, part in enumerate(share):
            outer = 0.0 if line == "victim" else coupling * part
            lines.append(f"c{name}_{line}_{at} {nodes[line][at]} 0 {ground * part + outer:.9g}f")
    for line in ("left", "right"):
        for at, part in enumerate(share):
            lines.append(f"c{name}_cc_{line}_{at} {nodes['victim'][at]} {nodes[line][at]} {coupling * part:.9g}f")
    return lines


# section convergence

def far_delay(layer_params, length_um, sections, driver_kohm, load_ff, slew_ps=40.0, vdd=None):
    """50 % delay (ps) from an ideal ramp behind `driver_kohm` to the far end of the ladder loaded with `load_ff`."""
    header = kit.read_header()
    vdd = vdd or header["nom_voltage"]
    if header["output_threshold_pct_rise"] != header["input_threshold_pct_rise"]:
        raise WireError("the ladder run measures with one threshold, and the header gives two")
    if driver_kohm < 0 or load_ff < 0 or slew_ps <= 0:
        raise WireError(f"the driver ({driver_kohm:g} kohm) and load ({load_ff:g} fF) cannot be negative, nor the slew ({slew_ps:g} ps) zero")
    ramp = stimulus.Stimulus(vdd, header).ramp(slew_ps)
    built = ladder(layer_params, length_um, sections)
    resistance, capacitance = built.resistance, built.capacitance
    elmore = driver_kohm * (capacitance + load_ff) + resistance * (capacitance / 2 + load_ff)
    begin = 20.0
    stop = begin + ramp + 10 * elmore

    # a zero-volt source stands in for a driver of no resistance
    driver = f"rdrive in near {driver_kohm:.9g}k" if driver_kohm > 0 else "vdrive in near 0"
    load = f"cload far 0 {load_ff:.9g}f" if load_ff > 0 else "* no load"
    deck = Template((decks.DECKS / "ladder.sp").read_text()).substitute(
        length=f"{length_um:g}", sections=sections, begin=f"{begin:g}p", end=f"{begin + ramp:.6g}p", vdd=f"{vdd:g}",
        driver=driver, load=load, ladder="\n".join(ladder_netlist(layer_params, length_um, sections, "near", "far", "line")),
        half=f"{vdd * header['input_threshold_pct_rise'] / 100:.6g}")
    runner = spice.runner()
    runner.load(deck, f"ladder/{length_um:g}um/{sections}")
    values = runner.point(f"{sections} sections", [], measure.tran(stop, min(ramp / 20, elmore / 200)),
                          {"t_stop": f"{(stop - 1) * stimulus.PS:.6e}"})
    if abs(values["final"] - vdd) > 1e-3 * vdd:
        raise WireError(f"the ladder of {sections} sections did not settle by {stop:.4g} ps")
    delay = values["delay"] / stimulus.PS
    if delay <= 0:
        raise WireError(f"the ladder of {sections} sections gave a far-end delay of {delay:.4g} ps")
    return delay


def move_pct(before, after):
    return 100.0 * abs(after - before) / before


def converge(layer_params, length_um, driver_kohm, load_ff, slew_ps=40.0, vdd=None):
    """Doubles the sections from FIRST_SECTIONS until the far-end delay moves by less than MOVE_PCT."""
    sections = FIRST_SECTIONS
    runs = [(sections, far_delay(layer_params, length_um, sections, driver_kohm, load_ff, slew_ps, vdd))]
    for doubling in range(1, DOUBLINGS + 1):
        sections *= 2
        runs.append((sections, far_delay(layer_params, length_um, sections, driver_kohm, load_ff, slew_ps, vdd)))
        move = move_pct(runs[-2][1], runs[-1][1])
        if move < MOVE_PCT:
            return {"sections": sections, "doublings": doubling, "move_pct": move,
                    "runs": [{"sections": count, "delay_ps": delay} for count, delay in runs]}
    figures = ", ".join(f"{count}: {delay:.5g} ps" for count, delay in runs)
    raise WireError(f"{length_um:g} um line: the far-end delay still moves {move:.3g} % from {runs[-2][0]} to {runs[-1][0]} sections "
                    f"after {DOUBLINGS} doublings ({figures})")


# the lines of a design

def design_lines(design, config_path=None):
    """Net, layer and length of each line of a design, from config/wires.toml."""
    import tomllib
    path = Path(config_path or ROOT / "config" / "wires.toml")
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise WireError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise WireError(f"{path}: {error}") from None
    entry = data.get("design", {}).get(design)
    if not isinstance(entry, dict) or not isinstance(entry.get("lines"), list) or not entry["lines"]:
        raise WireError(f"{path}: design {design} lists no lines")
    for line in entry["lines"]:
        if not isinstance(line, dict) or not {"net", "layer", "length_um"} <= set(line):
            raise WireError(f"{path}: a line of {design} needs net, layer and length_um")
    return entry["lines"]


def pin_capacitance(library, cell, pin):
    """The largest capacitance the Liberty gives for an input pin (fF)."""
    found = library.cells.get(cell)
    if found is None or pin not in found.pins:
        raise WireError(f"the library has no pin {pin} of {cell}")
    values = list(found.pins[pin].capacitances.values())
    if not values:
        raise WireError(f"the library gives {cell} pin {pin} no capacitance")
    return max(values)


def line_sections(params, netlist_path, library_path, rs_path, design, config_path=None):
    """Each line converged with the largest Rs of its driving cell and the capacitance of its loads."""
    netlist = _read(netlist_path)
    rs = _read(rs_path)
    try:
        library = liberty.read(library_path)
    except liberty.LibertyError as error:
        raise WireError(str(error)) from None
    _, module = spef.top_module(netlist, netlist_path)
    found = []
    for line in design_lines(design, config_path):
        driver, loads = spef.driver_and_loads(spef.net_pins(module, line["net"], netlist_path), line["net"], netlist_path)
        if driver.instance is None:
            raise WireError(f"{netlist_path}: line {line['net']} is driven by a port, and a line needs a cell driver")
        arcs = [arc for arc in rs["arcs"] if arc["cell"] == driver.cell and arc["pin"] == driver.pin]
        if not arcs:
            raise WireError(f"{rs_path}: has no Rs of {driver.cell} pin {driver.pin}")
        driver_kohm = max(arc[edge]["rs_kohm"] for arc in arcs for edge in ("rise", "fall"))
        load_ff = sum(pin_capacitance(library, load.cell, load.pin) for load in loads if load.instance is not None)
        if line["layer"] not in params["layers"]:
            raise WireError(f"the wire params have no layer {line['layer']}")
        converged = converge(params["layers"][line["layer"]], float(line["length_um"]), driver_kohm, load_ff,
                             vdd=float(rs["corner"]["vdd"]))
        found.append({"net": line["net"], "layer": line["layer"], "length_um": float(line["length_um"]), "sections": converged["sections"],
                      "driver": driver.node, "driver_kohm": driver_kohm, "load_ff": load_ff, "convergence": converged})
    return found


# entry points

def _read(path):
    return jsonfile.read(path, WireError)


def _write(path, data):
    jsonfile.write(path, data, WireError)


def portable(path):
    """A path relative to the project root, or under $FLOW_HOME or $PDK_ROOT, as it can be written into an output."""
    given = Path(path)
    if not given.is_absolute():
        return str(path)
    resolved = given.resolve()
    for base, name in ((ROOT, None), (os.environ.get("FLOW_HOME"), "$FLOW_HOME"), (os.environ.get("PDK_ROOT"), "$PDK_ROOT")):
        if base and resolved.is_relative_to(Path(base).resolve()):
            inner = resolved.relative_to(Path(base).resolve())
            return str(inner) if name is None else f"{name}/{inner}"
    return str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jig_orbit.wires.wire", description="wire values from a LEF and the pi-ladder section count")
    commands = parser.add_subparsers(dest="command", required=True)
    params = commands.add_parser("params", help="per-unit-length R, ground C and coupling C of M2 and M3 from a LEF")
    params.add_argument("lef")
    params.add_argument("out")
    converged = commands.add_parser("converge", help="sections of a ladder until the far-end delay moves by less than 1 %")
    converged.add_argument("params")
    converged.add_argument("--layer", required=True)
    converged.add_argument("--length", type=float, required=True, help="um")
    converged.add_argument("--driver-kohm", type=float, required=True)
    converged.add_argument("--load-ff", type=float, required=True)
    converged.add_argument("--slew", type=float, default=40.0, help="10-90 %% ramp time (ps)")
    converged.add_argument("--vdd", type=float)
    converged.add_argument("out")
    lines = commands.add_parser("lines", help="the section count of every line of a design")
    lines.add_argument("params")
    lines.add_argument("design")
    lines.add_argument("netlist", help="Yosys JSON of the mapped design")
    lines.add_argument("library")
    lines.add_argument("rs", help="Rs fit of the library")
    lines.add_argument("out")
    args = parser.parse_args(argv)

    try:
        if args.command == "lines":
            found = line_sections(check_params(_read(args.params), args.params), args.netlist, args.library, args.rs, args.design)
            _write(args.out, found)
            for line in found:
                print(f"{line['net']}: {line['length_um']:g} um of {line['layer']} from {line['driver']} ({line['driver_kohm']:.3g} kohm) "
                      f"into {line['load_ff']:.3g} fF, {line['sections']} sections", file=sys.stderr)
            return 0
        if args.command == "params":
            found = read_lef(args.lef)
            _write(args.out, found | {"source": portable(args.lef)})
            return 0
        read = check_params(_read(args.params), args.params)
        if args.layer not in read["layers"]:
            raise WireError(f"{args.params}: has no layer {args.layer}")
        layer_params = read["layers"][args.layer]
        found = converge(layer_params, args.length, args.driver_kohm, args.load_ff, args.slew, args.vdd)
        vdd = args.vdd or kit.read_header()["nom_voltage"]
        _write(args.out, {"params": portable(args.params), "source": read.get("source"), "test_values": read.get("test_values"),
                          "layer": args.layer, "layer_params": layer_params, "length_um": args.length,
                          "driver_kohm": args.driver_kohm, "load_ff": args.load_ff, "slew_ps": args.slew, "vdd": vdd} | found)
    except (WireError, spef.SpefError, kit.KitError, stimulus.CharacterizeError, spice.SpiceError) as error:
        print(f"jig_orbit.wires.wire: {error}", file=sys.stderr)
        return 1
    print(f"{args.length:g} um of {args.layer}: {found['sections']} sections after {found['doublings']} doubling(s), "
          f"far-end delay {found['runs'][-1]['delay_ps']:.4g} ps, last move {found['move_pct']:.3g} %", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
