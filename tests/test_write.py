import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from jig_orbit.engine import kit
from jig_orbit.views import write

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "DFFHQNx2_ASAP7_75t_R.json"
CORNER = "tt_0p70v_25c"


def run_tool(tool, *arguments):
    assert shutil.which(tool), f"{tool} is not on PATH"
    done = subprocess.run([tool, *arguments], capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout + done.stderr


def sta_reads(path, cell):
    script = path.with_suffix(".tcl")
    library = parse_liberty(path.read_text()).args[0]
    script.write_text(f"read_liberty {path}\nreport_lib_cell {library}/{cell}\n")
    return run_tool("sta", "-no_init", "-no_splash", "-exit", str(script))


@pytest.fixture(scope="module")
def header():
    return kit.read_header()


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lib")
    fragment, merged = folder / "DFFHQNx2_ASAP7_75t_R.frag", folder / f"{CORNER}.lib"
    for arguments in (["fragment", str(CASE), str(fragment)], ["merge", CORNER, str(merged), str(fragment)]):
        done = subprocess.run([sys.executable, "-m", "jig_orbit.views.write", *arguments], cwd=ROOT, capture_output=True, text=True)
        assert done.returncode == 0, done.stderr
    return merged


def test_header(library, header):
    parsed = parse_liberty(library.read_text())
    assert parsed.args == [f"jig_orbit_{CORNER}"]
    assert parsed["delay_model"] == "table_lookup"
    assert parsed["time_unit"].value == header["time_unit"]
    assert ",".join(map(str, parsed["capacitive_load_unit"])) == header["capacitive_load_unit"]
    for key in write.THRESHOLDS:
        assert parsed[key] == header[key]
    assert (parsed["nom_voltage"], parsed["nom_temperature"], parsed["nom_process"]) == (0.7, 25, 1)
    assert parsed["default_operating_conditions"] == CORNER
    assert "test case, 2x2 tables" in parsed["comment"].value
    assert "extrapolation" not in parsed["comment"].value
    templates = {group.args[0]: group for group in parsed.get_groups("lu_table_template")}
    assert sorted(templates) == ["constraint_template_2x2", "delay_template_2x2"]
    assert templates["delay_template_2x2"]["variable_2"] == "total_output_net_capacitance"


def test_cell(library):
    cell = parse_liberty(library.read_text()).get_group("cell", "DFFHQNx2_ASAP7_75t_R")
    assert cell["area"] == 0.30618
    assert {group.args[0]: group["pg_type"] for group in cell.get_groups("pg_pin")} == {"VDD": "primary_power", "VSS": "primary_ground"}
    assert {pin.args[0]: pin["direction"] for pin in cell.get_groups("pin")} == {"CLK": "input", "D": "input", "QN": "output"}
    assert cell.get_group("ff")["clocked_on"].value == "CLK"
    data = cell.get_group("pin", "D")
    assert (data["capacitance"], data["rise_capacitance"], data["fall_capacitance"]) == (0.64, 0.61, 0.64)
    assert (data["rise_capacitance_range"], data["fall_capacitance_range"]) == ([0.525, 0.61], [0.576, 0.64])
    assert [timing["timing_type"] for timing in data.get_groups("timing")] == ["setup_rising", "hold_rising"]
    output = cell.get_group("pin", "QN")
    assert output["function"].value == "IQN"
    assert output["max_capacitance"] == 46.08
    timing = output.get_group("timing")
    assert (timing["timing_type"], timing["timing_sense"]) == ("rising_edge", "non_unate")
    rise = timing.get_group("cell_rise")
    assert rise.args == ["delay_template_2x2"]
    assert rise.get_array("values")[1][0] == 27.3


def test_sta_reads_without_warning(library):
    code, output = sta_reads(library, "DFFHQNx2_ASAP7_75t_R")
    assert code == 0, output
    assert "Warning" not in output and "Error" not in output, output
    assert "QN output function=IQN" in output
    # the least over the ranges to the largest capacitance
    assert "CLK input 0.43-0.52" in output and "D input 0.52-0.64" in output


def test_yosys_reads(library):
    code, output = run_tool("yosys", "-p", f"read_liberty -lib {library}")
    assert code == 0, output
    assert "Imported 1 cell types" in output
    assert "Warning" not in output and "ERROR" not in output, output


def test_cold_corner(tmp_path, header):
    data = json.loads(CASE.read_text())
    data["corner"] = {"name": "tt_0p70v_m55c", "vdd": 0.7, "temp": -55.0}
    (tmp_path / "case.json").write_text(json.dumps(data))
    write.write_fragment(tmp_path / "case.json", tmp_path / "case.frag")
    assert "extrapolation of the device models" in (tmp_path / "case.frag").read_text().split("\n")[0]
    write.merge("tt_0p70v_m55c", [tmp_path / "case.frag"], tmp_path / "cold.lib", header)
    parsed = parse_liberty((tmp_path / "cold.lib").read_text())
    assert parsed["nom_temperature"] == -55
    assert "extrapolation of the device models" in parsed["comment"].value
    with pytest.raises(write.WriteError, match="tt_0p70v_m55c, not tt_0p70v_25c"):
        write.merge(CORNER, [tmp_path / "case.frag"], tmp_path / "wrong.lib", header)


@pytest.mark.parametrize("rise, fall", [(0.7, 0.6), (0.6, 0.7)])
def test_capacitance_is_the_larger_edge(rise, fall):
    data = json.loads(CASE.read_text())
    data["pins"]["D"] |= {"rise_capacitance": rise, "rise_capacitance_range": [0.5, rise],
                          "fall_capacitance": fall, "fall_capacitance_range": [0.4, fall]}
    text = "library (cases) {\n" + "\n".join(write.cell_group(data)) + "\n}\n"
    pin = parse_liberty(text).get_group("cell", "DFFHQNx2_ASAP7_75t_R").get_group("pin", "D")
    assert pin["capacitance"] == max(rise, fall)
    assert (pin["rise_capacitance"], pin["fall_capacitance"]) == (rise, fall)
    assert (pin["rise_capacitance_range"], pin["fall_capacitance_range"]) == ([0.5, rise], [0.4, fall])


def garble(data, change):
    arc = data["arcs"][0]
    clock = data["pins"]["CLK"]
    if change == "no transition":
        del arc["rise_transition"]
    elif change == "no delay":
        del arc["cell_rise"], arc["rise_transition"], arc["cell_fall"], arc["fall_transition"]
    elif change == "short row":
        arc["cell_fall"][1].pop()
    elif change == "no constraint":
        del data["constraints"][0]["rise_constraint"], data["constraints"][0]["fall_constraint"]
    elif change == "no range":
        del clock["fall_capacitance_range"]
    elif change == "range upside down":
        clock["rise_capacitance_range"] = [0.53, 0.52]
    elif change == "range ends elsewhere":
        clock["rise_capacitance_range"] = [0.447, 0.53]
    elif change == "range of three":
        clock["rise_capacitance_range"] = [0.447, 0.5, 0.52]
    elif change == "range as text":
        clock["fall_capacitance_range"] = "0.432, 0.48"
    elif change == "range from zero":
        clock["fall_capacitance_range"] = [0.0, 0.48]
    elif change == "capacitance as text":
        clock["rise_capacitance"] = "0.52"


@pytest.mark.parametrize("change, message", [
    ("no transition", "cell_rise has no rise_transition"),
    ("no delay", "neither a cell_rise nor a cell_fall"),
    ("short row", "cell_fall is not a table of 2 rows"),
    ("no constraint", "setup_rising of D to CLK: neither"),
    ("no range", "pin CLK: fall_capacitance_range is missing"),
    ("range upside down", r"rise_capacitance_range runs from 0.53 down to 0.52"),
    ("range ends elsewhere", r"rise_capacitance_range ends at 0.53, but rise_capacitance is 0.52"),
    ("range of three", r"rise_capacitance_range is \[0.447, 0.5, 0.52\], not a pair"),
    ("range as text", r"fall_capacitance_range is '0.432, 0.48', not a pair"),
    ("range from zero", "fall_capacitance_range starts at 0, not above zero"),
    ("capacitance as text", "rise_capacitance is '0.52', not a number"),
])
def test_garbled_json(tmp_path, change, message):
    data = json.loads(CASE.read_text())
    garble(data, change)
    (tmp_path / "bad.json").write_text(json.dumps(data))
    with pytest.raises(write.WriteError, match=message):
        write.write_fragment(tmp_path / "bad.json", tmp_path / "bad.frag")
    assert not (tmp_path / "bad.frag").exists()


def variant(case, pins, arcs, constraints=(), **roles):
    """The case's tables under another cell's pins."""
    arc, check = case["arcs"][0], case["constraints"][0]
    outputs = {pin for pin, *_ in arcs}
    made = {key: case[key] for key in ("corner", "area", "run")} | roles
    made["pins"] = {pin: case["pins"]["QN" if pin in outputs else "D"] for pin in pins}
    made["arcs"] = [dict(arc, pin=pin, related_pin=related, timing_type=timing_type, timing_sense=sense)
                    for pin, related, timing_type, sense in arcs]
    made["constraints"] = [dict(check, pin=pin, timing_type=timing_type) for pin, timing_type in constraints]
    return made


def test_every_kind_reads_in_sta(tmp_path, header):
    data = json.loads(CASE.read_text())
    latched = {"clock": "CLK", "data": "D", "output": "Q", "inverted": False}
    cells = {
        "DFFLQx4_ASAP7_75t_R": variant(data, ["CLK", "D", "Q"], [("Q", "CLK", "falling_edge", "non_unate")],
                                       [("D", "setup_falling"), ("D", "hold_falling")], kind="flop", active="fall", **latched),
        "DHLx1_ASAP7_75t_R": variant(data, ["CLK", "D", "Q"],
                                     [("Q", "CLK", "rising_edge", "non_unate"), ("Q", "D", "combinational", "positive_unate")],
                                     [("D", "setup_falling"), ("D", "hold_falling")], kind="latch", active="rise", **latched),
        "ICGx2_ASAP7_75t_R": variant(data, ["CLK", "ENA", "SE", "GCLK"], [("GCLK", "CLK", "combinational", "positive_unate")],
                                     [("ENA", "setup_rising"), ("SE", "setup_rising")],
                                     kind="clock_gate", clock="CLK", enable="ENA", test="SE", output="GCLK"),
        "SDFHx1_ASAP7_75t_R": variant(data, ["CLK", "D", "SE", "SI", "QN"], [("QN", "CLK", "rising_edge", "non_unate")],
                                      [("SI", "setup_rising")], kind="scan_flop", clock="CLK", active="rise", data="D",
                                      scan_in="SI", scan_enable="SE", output="QN", inverted=True),
        # no kind in the JSON, so the roles come from config/cells.toml
        "INVx1_ASAP7_75t_R": variant(data, ["A", "Y"], [("Y", "A", "combinational", "negative_unate")]),
    }
    fragments = []
    for name, made in cells.items():
        (tmp_path / f"{name}.json").write_text(json.dumps({"cell": name, **made}))
        write.write_fragment(tmp_path / f"{name}.json", tmp_path / f"{name}.frag")
        fragments.append(tmp_path / f"{name}.frag")
    write.merge(CORNER, fragments, tmp_path / "kinds.lib", header)

    text = (tmp_path / "kinds.lib").read_text()
    assert "clock_gating_integrated_cell : latch_posedge_precontrol;" in text
    assert 'next_state : "(SE & SI) | (!SE & D)";' in text
    code, output = sta_reads(tmp_path / "kinds.lib", "ICGx2_ASAP7_75t_R")
    assert code == 0 and "Warning" not in output and "Error" not in output, output
    code, output = run_tool("yosys", "-p", f"read_liberty -lib {tmp_path / 'kinds.lib'}")
    assert code == 0 and "Imported 5 cell types" in output and "Warning" not in output, output
