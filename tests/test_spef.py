import copy
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from jig_orbit.views import spef
from jig_orbit.wires import wire

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "wire"
SAMPLE_LIB = ROOT / "lib" / "jig_orbit_sample_tt_0p70v_25c.lib"
TEST_LEF = "tests/cases/wire_tech.lef"
DESIGN = "flop_wire_sample"


def run(*words):
    return subprocess.run([sys.executable, "-m", "jig_orbit.views.spef", *map(str, words)], cwd=ROOT,
                          env=os.environ | {"PYTHONPATH": str(ROOT)}, capture_output=True, text=True, timeout=300)


def tool(name):
    found = shutil.which(name)
    assert found, f"{name} is not on the PATH"
    return found


@pytest.fixture(scope="module")
def design(tmp_path_factory):
    """The sample design mapped by Yosys, the wire params of the test LEF and the converged M2 line."""
    folder = tmp_path_factory.mktemp("flop_wire")
    result = subprocess.run([tool("yosys"), "-q", "-c", str(CASES / f"{DESIGN}.tcl")], cwd=folder,
                            env=os.environ | {"WIRE_OUT": str(folder)}, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    params = wire.read_lef(TEST_LEF)
    (folder / "params.json").write_text(json.dumps(params))
    converged = wire.converge(params["layers"]["M2"], 200.0, 3.0, 0.6)
    lines = [{"net": "line_m2", "layer": "M2", "length_um": 200.0, "sections": converged["sections"]}]
    (folder / "lines.json").write_text(json.dumps(lines))
    return folder


def spef_of(design, lines=None, netlist=None, name="out.spef"):
    lines_path, netlist_path = design / "lines.json", design / f"{DESIGN}.json"
    if lines is not None:
        lines_path = design / f"{name}.lines.json"
        lines_path.write_text(json.dumps(lines))
    if netlist is not None:
        netlist_path = design / f"{name}.netlist.json"
        netlist_path.write_text(json.dumps(netlist))
    out = design / name
    return run(netlist_path, lines_path, design / "params.json", out), out


def opensta(design, spef_path, nets):
    script = design / f"{spef_path.name}.tcl"
    script.write_text("\n".join([f"read_liberty {SAMPLE_LIB}", f"read_verilog {design / f'{DESIGN}.v'}", f"link_design {DESIGN}",
                                 f"read_spef {spef_path}", *[f"report_net {net}" for net in nets]]) + "\n")
    result = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)], cwd=design,
                            capture_output=True, text=True, timeout=300)
    return result, result.stdout + result.stderr


def sections(text, net):
    """The *CONN, *CAP and *RES lines of one *D_NET."""
    body = re.search(rf"^\*D_NET {net} (\S+)\n(.*?)^\*END$", text, re.M | re.S)
    assert body, f"no *D_NET {net}"
    parts = {}
    for part in ("CONN", "CAP", "RES"):
        found = re.search(rf"^\*{part}\n(.*?)(?:\n\n|\Z)", body.group(2), re.M | re.S)
        parts[part] = found.group(1).splitlines() if found else []
    return float(body.group(1)), parts


# the sample design

def test_spef_of_the_sample_design_holds_the_converged_ladder(design):
    result, out = spef_of(design)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    for line in ('*SPEF "IEEE 1481-1998"', f'*DESIGN "{DESIGN}"', '*DESIGN_FLOW "PIN_CAP NONE"', "*DIVIDER /", "*DELIMITER :",
                 "*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 KOHM", "*L_UNIT 1 HENRY"):
        assert line in text.splitlines()
    assert f"// the wire values are test inputs from {TEST_LEF}, not figures of the ASAP7 kit" in text

    count = json.loads((design / "lines.json").read_text())[0]["sections"]
    m2 = wire.read_lef(TEST_LEF)["layers"]["M2"]
    total, parts = sections(text, "line_m2")
    capacitance = (m2["cg_ff_per_um"] + 2 * m2["cc_ff_per_um"]) * 200.0
    resistance = m2["r_kohm_per_um"] * 200.0
    assert total == pytest.approx(capacitance, rel=1e-5)

    netlist = json.loads((design / f"{DESIGN}.json").read_text())["modules"][DESIGN]
    bit = netlist["netnames"]["line_m2"]["bits"][0]
    driver = [f"{name}:QN" for name, cell in netlist["cells"].items() if cell["connections"].get("QN") == [bit]]
    load = [f"{name}:D" for name, cell in netlist["cells"].items() if cell["connections"].get("D") == [bit]]
    assert len(driver) == 1 and len(load) == 1
    assert parts["CONN"] == [f"*I {driver[0]} O *D DFFHQNx2_ASAP7_75t_R", f"*I {load[0]} I *D DFFHQNx2_ASAP7_75t_R"]

    nodes = [driver[0]] + [f"line_m2:{at}" for at in range(1, count)] + [load[0]]
    caps = [line.split() for line in parts["CAP"]]
    assert [words[1] for words in caps] == nodes
    assert all(len(words) == 3 for words in caps)
    assert sum(float(words[2]) for words in caps) == pytest.approx(capacitance, rel=1e-5)
    assert float(caps[0][2]) == pytest.approx(capacitance / count / 2, rel=1e-5)
    assert float(caps[1][2]) == pytest.approx(capacitance / count, rel=1e-5)
    resistors = [line.split() for line in parts["RES"]]
    assert [words[1:3] for words in resistors] == [[before, after] for before, after in zip(nodes, nodes[1:])]
    assert sum(float(words[3]) for words in resistors) == pytest.approx(resistance, rel=1e-5)


def test_opensta_reads_the_sample_spef_without_a_warning(design):
    result, out = spef_of(design, name="sta.spef")
    assert result.returncode == 0, result.stderr
    finished, log = opensta(design, out, ["line_m2"])
    assert finished.returncode == 0, log
    assert not re.search(r"warning|error", log, re.I), log
    capacitance = (0.0198 + 2 * 0.05) * 200.0
    assert re.search(rf"^ Wire capacitance: {capacitance:.2f}-{capacitance:.2f}$", log, re.M), log
    assert re.search(r"^ Number of drivers: 1$", log, re.M) and re.search(r"^ Number of loads: 1$", log, re.M), log


def test_opensta_reads_a_port_and_two_loads_without_a_warning(design):
    # clk runs from the input port to both flops, so the line ends in a star of zero resistors
    lines = [{"net": "clk", "layer": "M3", "length_um": 50.0, "sections": 4}]
    result, out = spef_of(design, lines=lines, name="clk.spef")
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    _, parts = sections(text, "clk")
    assert parts["CONN"][0] == "*P clk I"
    assert [line.split()[1] for line in parts["CAP"]] == ["clk", "clk:1", "clk:2", "clk:3", "clk:4"]
    assert [line.split()[3] for line in parts["RES"][-2:]] == ["0", "0"]
    assert "*PORTS\nclk I\n" in text
    finished, log = opensta(design, out, ["clk"])
    assert finished.returncode == 0, log
    assert not re.search(r"warning|error", log, re.I), log
    assert re.search(r"^ Number of loads: 2$", log, re.M), log


# refusals

def test_a_net_missing_from_the_netlist_fails(design):
    lines = [{"net": "line_m3", "layer": "M2", "length_um": 200.0, "sections": 8}]
    result, out = spef_of(design, lines=lines, name="missing.spef")
    assert result.returncode != 0
    assert result.stderr.strip().splitlines() == [f"jig_orbit.views.spef: {design / f'{DESIGN}.json'}: has no net line_m3"]
    assert not out.exists() and not out.with_name(out.name + ".tmp").exists()


def rewired(design, port):
    """The netlist with the `port` pin on line_m2 moved to a new net of its own."""
    netlist = json.loads((design / f"{DESIGN}.json").read_text())
    module = netlist["modules"][DESIGN]
    bit = module["netnames"]["line_m2"]["bits"][0]
    spare = 1 + max(found for entry in module["netnames"].values() for found in entry["bits"] if isinstance(found, int))
    for cell in module["cells"].values():
        if cell["connections"].get(port) == [bit]:
            cell["connections"][port] = [spare]
    module["netnames"]["spare"] = {"hide_name": 0, "bits": [spare], "attributes": {}}
    return netlist


def test_a_net_with_no_load_fails(design):
    result, out = spef_of(design, netlist=rewired(design, "D"), name="noload.spef")
    assert result.returncode != 0
    assert result.stderr.strip().splitlines() == [f"jig_orbit.views.spef: {design / 'noload.spef.netlist.json'}: net line_m2 has no load"]
    assert not out.exists()


def test_a_net_with_no_driver_fails(design):
    result, out = spef_of(design, netlist=rewired(design, "QN"), name="nodriver.spef")
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1
    assert "net line_m2 has no driver" in result.stderr
    assert not out.exists()


def test_a_net_with_two_drivers_fails(design):
    netlist = json.loads((design / f"{DESIGN}.json").read_text())
    module = netlist["modules"][DESIGN]
    bit = module["netnames"]["line_m2"]["bits"][0]
    inverter = next(cell for cell in module["cells"].values() if cell["type"] == "INVx1_ASAP7_75t_R")
    inverter["connections"]["Y"] = [bit]
    with pytest.raises(spef.SpefError, match="net line_m2 has 2 drivers"):
        spef.write_spef(netlist, json.loads((design / "lines.json").read_text()), wire.read_lef(TEST_LEF))


def test_a_cell_with_a_yosys_internal_name_fails(design):
    netlist = json.loads((design / f"{DESIGN}.json").read_text())
    cells = netlist["modules"][DESIGN]["cells"]
    bit = netlist["modules"][DESIGN]["netnames"]["line_m2"]["bits"][0]
    name = next(name for name, cell in cells.items() if cell["connections"].get("D") == [bit])
    cells["$auto$ff.cc:337:slice$78"] = cells.pop(name)
    with pytest.raises(spef.SpefError, match="Yosys internal name"):
        spef.write_spef(netlist, json.loads((design / "lines.json").read_text()), wire.read_lef(TEST_LEF))


@pytest.mark.parametrize("lines, expected", [
    ([], "no line entries"),
    ([{"net": "line_m2", "layer": "M2", "length_um": 200.0}], "needs net, layer, length_um, sections"),
    ([{"net": "line_m2", "layer": "M7", "length_um": 200.0, "sections": 8}], "no layer M7"),
    ([{"net": "line_m2", "layer": "M2", "length_um": 200.0, "sections": 8}] * 2, "given twice"),
    ([{"net": "line_m2", "layer": "M2", "length_um": 200.0, "sections": 0}], "whole number of sections"),
    ([{"net": "line_m2", "layer": "M2", "length_um": -1.0, "sections": 8}], "not a length above zero"),
])
def test_a_garbled_lines_file_fails(design, lines, expected):
    netlist = json.loads((design / f"{DESIGN}.json").read_text())
    with pytest.raises((spef.SpefError, wire.WireError), match=expected):
        spef.write_spef(netlist, lines, wire.read_lef(TEST_LEF))


def test_params_without_test_values_leave_out_the_caveat(design):
    params = copy.deepcopy(wire.read_lef(TEST_LEF)) | {"test_values": False}
    netlist = json.loads((design / f"{DESIGN}.json").read_text())
    text = spef.write_spef(netlist, json.loads((design / "lines.json").read_text()), params)
    assert "test inputs" not in text
    assert f"// wire values from {TEST_LEF}" in text


def test_names_are_escaped_as_spef_identifiers():
    assert spef.escaped("line_m2") == "line_m2"
    assert spef.escaped("a$b/c") == "a\\$b\\/c"
    assert spef.escaped("u.x:1[2]") == "u\\.x\\:1\\[2\\]"
