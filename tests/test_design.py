import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from jig_orbit.engine import tools
from jig_orbit.wires import design
from jig_orbit.wires.design import DesignError

ROOT = Path(__file__).resolve().parent.parent
SAMPLE_LIB = ROOT / "lib" / "jig_orbit_sample_tt_0p70v_25c.lib"
RELEASE_LIB = ROOT / "lib" / "jig_orbit_tt_0p70v_25c.lib"
SAMPLE_RTL = ROOT / "design" / "flop_wire_sample.v"
RELEASE_RTL = ROOT / "design" / "flop_wire.v"
CASES = ROOT / "tests" / "cases"
RELEASE_CELLS = {f"{name}_ASAP7_75t_R" for name in ("DFFHQNx2", "DFFLQx4", "DHLx1", "DLLx3", "ICGx2", "SDFHx1", "INVx1")}


def run(*words):
    return subprocess.run([sys.executable, "-m", "jig_orbit.wires.design", *map(str, words)], cwd=ROOT,
                          env=os.environ | {"PYTHONPATH": str(ROOT)}, capture_output=True, text=True, timeout=300)


def refused(done, *named):
    assert done.returncode != 0, done.stdout + done.stderr
    assert "Traceback" not in done.stderr, done.stderr
    lines = done.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("jig_orbit.wires.design: "), done.stderr
    for text in named:
        assert str(text) in lines[0], lines[0]
    return lines[0]


@pytest.fixture(scope="module")
def sample(tmp_path_factory):
    out = tmp_path_factory.mktemp("sample")
    design.map_design(SAMPLE_RTL, "flop_wire_sample", SAMPLE_LIB, out / "mapped")
    data, handoff = design.readback([SAMPLE_LIB], out / "mapped" / "flop_wire_sample.json",
                                    out / "mapped" / "flop_wire_sample.v", "flop_wire_sample",
                                    CASES / "sdf" / "flop_wire_sample.spef", out / "sta")
    return out, data, handoff


@pytest.fixture(scope="module")
def release(tmp_path_factory):
    out = tmp_path_factory.mktemp("release")
    netlist = design.map_design(RELEASE_RTL, "flop_wire", RELEASE_LIB, out)
    return out, netlist


# mapping

def test_sample_maps_onto_library_cells_with_the_line_from_qn_to_d(sample):
    out, _, _ = sample
    netlist = design.read_netlist(out / "mapped" / "flop_wire_sample.json", "flop_wire_sample")
    assert sorted(netlist.instances.values()) == ["DFFHQNx2_ASAP7_75t_R", "DFFHQNx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R"]
    drivers, loads = netlist.net_pins("line_m2")
    assert len(drivers) == 1 and drivers[0].endswith("/QN")
    assert netlist.instances[drivers[0].split("/")[0]] == "DFFHQNx2_ASAP7_75t_R"
    assert len(loads) == 1 and loads[0].endswith("/D") and loads[0].split("/")[0] != drivers[0].split("/")[0]

    # the JSON, which the SPEF writer reads, and the Verilog, which OpenSTA reads, name the same instances
    verilog = (out / "mapped" / "flop_wire_sample.v").read_text()
    assert set(re.findall(r"^\s*\w+_ASAP7_75t_R (\S+) \(", verilog, re.M)) == set(netlist.instances)


def test_release_maps_every_cell_kind(release):
    out, netlist = release
    assert set(netlist.instances.values()) == RELEASE_CELLS
    assert netlist.instances["scan"] == "SDFHx1_ASAP7_75t_R"
    drivers, loads = netlist.net_pins("line_m2")
    assert netlist.instances[drivers[0].split("/")[0]] == "DFFHQNx2_ASAP7_75t_R" and drivers[0].endswith("/QN")
    assert [netlist.instances[pin.split("/")[0]] for pin in loads] == ["DFFLQx4_ASAP7_75t_R"]
    assert "ICGx2_ASAP7_75t_R" in (out / "flop_wire.stat").read_text()


def test_mapping_fails_on_a_library_without_the_inverter(tmp_path):
    text = SAMPLE_LIB.read_text()
    start = text.index("  cell (INVx1_ASAP7_75t_R)")
    library = tmp_path / "no_inverter.lib"
    library.write_text(text[:start] + "}\n")
    out = tmp_path / "mapped"
    refused(run("map", SAMPLE_RTL, "flop_wire_sample", library, out), "INVx1_ASAP7_75t_R")
    assert not out.exists()


def test_mapping_fails_where_a_library_cell_is_unused(tmp_path):
    out = tmp_path / "mapped"
    refused(run("map", SAMPLE_RTL, "flop_wire_sample", RELEASE_LIB, out), "does not appear")
    assert not out.exists()


def test_mapping_refuses_a_latch_outside_always_latch(tmp_path):
    rtl = tmp_path / "flop_wire.v"
    rtl.write_text(RELEASE_RTL.read_text().replace("always_latch", "always @*"))
    out = tmp_path / "mapped"
    refused(run("map", rtl, "flop_wire", RELEASE_LIB, out), "Latch inferred", "open_")
    assert not out.exists()


def test_mapping_fails_on_a_yosys_error(tmp_path):
    rtl = tmp_path / "flop_wire_sample.v"
    rtl.write_text(SAMPLE_RTL.read_text().replace("endmodule", ""))
    refused(run("map", rtl, "flop_wire_sample", SAMPLE_LIB, tmp_path / "mapped"), "Yosys", "ERROR")
    assert not (tmp_path / "mapped").exists()


def test_mapping_fails_where_the_line_is_lost(tmp_path):
    rtl = tmp_path / "flop_wire_sample.v"
    rtl.write_text(SAMPLE_RTL.read_text().replace("(* keep *) wire line_m2;", "wire line_m2;")
                   .replace("assign line_m2 = ~launch;", "assign line_m2 = ~launch;\n  wire spare_m2 = line_m2;"))
    wires = tmp_path / "wires.toml"
    wires.write_text('[design.flop_wire_sample]\nlines = [{net = "other_m2", layer = "M2", length_um = 200.0}]\n')
    refused(run("map", rtl, "flop_wire_sample", SAMPLE_LIB, tmp_path / "mapped", "--wires", wires), "other_m2")


def test_mapping_refuses_a_missing_rtl(tmp_path):
    refused(run("map", tmp_path / "none.v", "flop_wire_sample", SAMPLE_LIB, tmp_path / "mapped"), "none.v")


# line list

def test_lines_of_both_designs():
    for name in ("flop_wire_sample", "flop_wire"):
        assert design.design_lines(name) == [design.Line("line_m2", "M2", 200.0)]


@pytest.mark.parametrize("text, named", [
    ('[design.other]\nlines = [{net = "line_m2", layer = "M2", length_um = 200.0}]\n', "names no lines"),
    ('[design.flop_wire]\nlines = [{net = "line_m3", layer = "M2", length_um = 200.0}]\n', "does not end in _m2"),
    ('[design.flop_wire]\nlines = [{net = "line_m1", layer = "M1", length_um = 200.0}]\n', "layer 'M1'"),
    ('[design.flop_wire]\nlines = [{net = "line_m2", layer = "M2", length_um = 0.0}]\n', "length_um"),
    ('[design.flop_wire]\nlines = [{net = "line_m2", layer = "M2"}]\n', "exactly net, layer and length_um"),
    ('[design.flop_wire]\nlines = [{net = "line_m2", layer = "M2", length_um = 9.0}, '
     '{net = "line_m2", layer = "M2", length_um = 9.0}]\n', "a net twice"),
    ('[design.flop_wire\n', "wires.toml"),
])
def test_lines_refuse_a_bad_list(tmp_path, text, named):
    path = tmp_path / "wires.toml"
    path.write_text(text)
    with pytest.raises(DesignError, match=re.escape(named)):
        design.design_lines("flop_wire", path)


# readback

def test_readback_of_the_sample(sample):
    out, data, handoff = sample
    assert data["test_values"] is True
    assert {path.name for path in (out / "sta").iterdir()} == {"opensta.sdf", "opensta.log", "readback.json", "paths.json"}
    assert json.loads((out / "sta" / "paths.json").read_text()) == handoff

    (path,) = handoff["paths"]
    assert (path["net"], path["layer"], path["length_um"]) == ("line_m2", "M2", 200.0)
    assert (path["clock_pin"], path["output_pin"], path["data_pin"]) == ("CLK", "QN", "D")
    assert path["clock_slew_ps"] == 40.0 and path["data_slew_ps"] == 40.0 and path["clock_edge"] == "rise"
    arcs = {(arc["instance"], arc["from"], arc["to"]): arc for arc in data["cell_arcs"]}
    driver = arcs[path["launch"], "CLK", "QN"]
    for edge in ("rise", "fall"):
        figures = path[edge]
        point = next(point for point in driver["max"] if point["to_edge"] == edge)
        # the path is the clock-to-output delay and the wire delay, to the report's four digits
        assert figures["path_ps"] == pytest.approx(point["delay"] + figures["wire_ps"], abs=2e-4)
        assert figures["driver_ceff_ff"] == point["ceff"]
        # a resistive line shows its driver less than its 12 fF and the D pin
        assert 5.0 < figures["driver_ceff_ff"] < 12.5


def test_readback_finds_no_line_path_without_a_register_driver(sample, tmp_path):
    out, _, _ = sample
    netlist = design.read_netlist(out / "mapped" / "flop_wire_sample.json", "flop_wire_sample")
    wires = tmp_path / "wires.toml"
    wires.write_text('[design.flop_wire_sample]\nlines = [{net = "capture_m2", layer = "M2", length_um = 1.0}]\n')
    netlist.names[max(netlist.names) + 1] = ["capture_m2"]
    with pytest.raises(DesignError, match="capture_m2"):
        design.line_paths(netlist, design.design_lines("flop_wire_sample", wires), {})


def test_readback_refuses_a_spef_that_is_not_spef(sample, tmp_path):
    out, _, _ = sample
    spef = tmp_path / "line.spef"
    spef.write_text("*D_NET line_m2 1\n*END\n")
    refused(run("readback", out / "mapped" / "flop_wire_sample.json", "flop_wire_sample", spef, tmp_path / "sta",
                "--lib", SAMPLE_LIB), "not SPEF")
    assert not (tmp_path / "sta").exists()


# OpenSTA log

def test_log_with_a_warning_fails():
    with pytest.raises(DesignError, match="Warning: no paths"):
        tools.sta_sections("@@ write_sdf\nWarning: no paths\n@@ end\n", "log", DesignError)


def test_log_without_its_end_fails():
    with pytest.raises(DesignError, match="end marker"):
        tools.sta_sections("@@ write_sdf\n", "log", DesignError)


def test_log_line_before_any_section_fails():
    with pytest.raises(DesignError, match="before any section"):
        tools.sta_sections("stray\n@@ end\n", "log", DesignError)


def test_every_section_of_the_sample_log_parses(sample):
    out, _, _ = sample
    log = (out / "sta" / "opensta.log").read_text()
    kinds = {words[0] for words, _ in tools.sta_sections(log, "log", DesignError)}
    assert kinds == {"dcalc", "edges", "path", "write_sdf"}


def _section(sample, kind):
    out, _, _ = sample
    log = (out / "sta" / "opensta.log").read_text()
    return next((words, lines) for words, lines in tools.sta_sections(log, "log", DesignError) if words[0] == kind)


def test_unparsed_dcalc_line_fails(sample):
    words, lines = _section(sample, "dcalc")
    assert design.parse_dcalc(lines, "dcalc")
    with pytest.raises(DesignError, match="unparsed report_dcalc line: Delay model: arnoldi"):
        design.parse_dcalc(lines[:3] + ["Delay model: arnoldi"] + lines[3:], "dcalc")


def test_unparsed_edges_line_fails(sample):
    words, lines = _section(sample, "edges")
    assert design.parse_edges(lines, words[1], words[2], "edges")
    with pytest.raises(DesignError, match="unparsed report_edges line: Disabled by constant"):
        design.parse_edges(lines + ["  Disabled by constant"], words[1], words[2], "edges")


def test_unparsed_path_line_fails(sample):
    words, lines = _section(sample, "path")
    assert design.parse_path(lines, "path")
    row = next(number for number, line in enumerate(lines) if "data arrival time" in line)
    for garbled in ("            40.0x00    0.0000    0.0000 ^ _2_/CLK (DFFHQNx2_ASAP7_75t_R)", "Slack is met"):
        with pytest.raises(DesignError, match="unparsed report_checks line"):
            design.parse_path(lines[:row] + [garbled] + lines[row:], "path")
    with pytest.raises(DesignError, match="found no path"):
        design.parse_path(["No paths found."], "path")


def test_stray_write_sdf_line_fails():
    with pytest.raises(DesignError, match="unparsed write_sdf line"):
        design.parse_readback([(["write_sdf"], ["Cannot open file"])], [], [], [], "log")
