import copy
import json
import math

import pytest

from jig_orbit.figures import datasheet

CELL = "DFFHQNx2_ASAP7_75t_R"
LOADS = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]
FIT_LOADS = [11.52, 23.04, 46.08]


def fit(slope, intercept, table):
    return {"table": table, "loads": FIT_LOADS, "delays": [slope * load + intercept for load in FIT_LOADS], "slope": slope,
            "intercept": intercept, "rs_kohm": slope / math.log(2), "residual_ps": 0.62}


def rs_file(name, vdd, temp, extrapolated=False):
    rise, fall = fit(2.097, 72.5, "cell_rise"), fit(1.851, 65.0, "cell_fall")
    return {"corner": {"name": name, "vdd": vdd, "temp": temp}, "extrapolated": extrapolated,
            "library": f"build/lib/jig_orbit_{name}.lib", "run": f"make lib, all cells at {name}", "slew": 40.0, "from_load": 11.52,
            "arcs": [{"cell": CELL, "related_pin": "CLK", "pin": "QN", "timing_type": "rising_edge",
                      "row": {"loads": LOADS, "rise": [2.0 * load + 75.0 for load in LOADS], "fall": [1.8 * load + 66.0 for load in LOADS]},
                      "rise": rise, "fall": fall}]}


def check_file():
    row = {"cell": CELL, "related_pin": "CLK", "pin": "QN", "edge": "rise", "loads": [16.29, 32.58], "delays": [106.7, 140.9],
           "direct_slope": 2.104, "fitted_slope": 2.097, "error_pct": 0.34, "miss": False}
    return {"corner": {"name": "tt_0p70v_25c", "vdd": 0.7, "temp": 25.0}, "tolerance_pct": 3.0, "run": "make datasheet",
            "rows": [row], "worst": row}


def temperatures():
    return [{"vdd": vdd, "temp": temp, "delay": 120.0 - 0.03 * temp + 20 * (0.7 - vdd), "extrapolated": temp == -55.0}
            for vdd in (0.56, 0.77) for temp in (-55.0, -40.0, 25.0, 125.0)]


def inversion_file():
    found = {"related_pin": "CLK", "pin": "QN", "edge": "rise", "found": True, "supply": 0.602, "resolution_v": 0.0033, "steps": 6,
             "bracket": [0.6, 0.6033], "ends": [{"vdd": 0.56, "slope": -0.0347}, {"vdd": 0.77, "slope": 0.0395}],
             "evaluations": [{"vdd": 0.56, "cold": 120.1, "hot": 114.4, "slope": -0.0347}],
             "check": [{"vdd": 0.592, "slope": -0.004}, {"vdd": 0.612, "slope": 0.003}], "opposite": True, "temperature": temperatures()}
    missing = dict(found, edge="fall", found=False, supply=None, bracket=None, check=None, opposite=None,
                   ends=[{"vdd": 0.56, "slope": -0.0347}, {"vdd": 0.77, "slope": -0.01204}])
    return {"cell": CELL, "run": "make datasheet", "slew": 40.0, "load": 5.76, "cold": -40.0, "hot": 125.0, "arcs": [found, missing]}


def write_inputs(folder, rs=None, check=None, inversion=None):
    files = {"rs_typical.json": rs or rs_file("tt_0p70v_25c", 0.7, 25.0), "rs_cold.json": rs_file("tt_0p70v_m55c", 0.7, -55.0, True),
             "check.json": check or check_file(), "inversion.json": inversion or inversion_file()}
    for name, content in files.items():
        (folder / name).write_text(content if isinstance(content, str) else json.dumps(content))
    return ["--rs", str(folder / "rs_cold.json"), str(folder / "rs_typical.json"), "--checks", str(folder / "check.json"),
            "--inversion", str(folder / "inversion.json"), "--out", str(folder / "out")]


@pytest.fixture
def written(tmp_path):
    assert datasheet.main(write_inputs(tmp_path)) == 0
    return tmp_path / "out", (tmp_path / "out" / f"{CELL}.md").read_text()


def test_page_holds_rs_range_supply_and_plots(written):
    out, text = written
    assert "| 3.03 | 2.67 | 2.097, 1.851 | 11.52 to 46.08 fF | 0.62, 0.62 | +0.34 %, none | 3 % |" in text
    assert ("| rise | 0.602 V, resolved to 3.3 mV in 6 steps | -0.004000 ps/K at 0.592 V and +0.003000 ps/K at 0.612 V, "
            "opposite signs |") in text
    assert text.index("tt_0p70v_m55c (0.700 V") < text.index("tt_0p70v_25c (0.700 V")
    links = [line.split("](")[1].rstrip(")") for line in text.splitlines() if line.startswith("![")]
    assert any(link.endswith("_load.png") for link in links) and any(link.endswith("_temperature.png") for link in links)
    for link in links:
        assert (out / link).stat().st_size > 0
    assert str(out.parent) not in text and "from the library of run 'make lib, all cells at tt_0p70v_25c'" in text


def test_extrapolated_corner_row_and_captions(written):
    _, text = written
    row = next(line for line in text.splitlines() if line.startswith("| tt_0p70v_m55c"))
    assert row.endswith(f"| {datasheet.EXTRAPOLATED} |")
    captions = [line for line in text.splitlines() if line.startswith("Delay of")]
    cold = [line for line in captions if "tt_0p70v_m55c" in line or "against temperature" in line]
    assert len(cold) == 3 and all(datasheet.EXTRAPOLATED in line for line in cold)
    assert not any(datasheet.EXTRAPOLATED in line for line in captions if "tt_0p70v_25c" in line)


def test_search_without_sign_change_gives_both_end_slopes(written):
    _, text = written
    assert ("| fall | not found | no sign change between the two ends, slope -0.03470 ps/K at 0.560 V and -0.01204 ps/K at 0.770 V |"
            in text)


def test_search_error_is_printed(tmp_path):
    inversion = inversion_file()
    inversion["arcs"][1] = {"related_pin": "CLK", "pin": "QN", "edge": "fall", "error": "no delay at 0.49 V"}
    assert datasheet.main(write_inputs(tmp_path, inversion=inversion)) == 0
    assert "| fall | search stopped | no delay at 0.49 V |" in (tmp_path / "out" / f"{CELL}.md").read_text()


def without_slope():
    rs = rs_file("tt_0p70v_25c", 0.7, 25.0)
    del rs["arcs"][0]["fall"]["slope"]
    return rs


def wrong_corner():
    check = check_file()
    check["corner"]["vdd"] = 0.77
    return check


@pytest.mark.parametrize("change, file, words", [
    (lambda folder, args: args.__setitem__(2, str(folder / "absent.json")), "absent.json", "no such file"),
    (lambda folder, args: (folder / "check.json").write_text('{"corner": '), "check.json", "not JSON"),
    (lambda folder, args: (folder / "rs_typical.json").write_text(json.dumps(without_slope())), "rs_typical.json", "no key 'slope'"),
    (lambda folder, args: (folder / "check.json").write_text(json.dumps(wrong_corner())), "check.json", "no Rs fit file"),
])
def test_bad_input_stops_with_one_line(tmp_path, capsys, change, file, words):
    args = write_inputs(tmp_path)
    change(tmp_path, args)
    assert datasheet.main(args) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith(f"jig_orbit.figures.datasheet: {tmp_path / file}: ") and words in error
    assert not (tmp_path / "out").exists()


def test_rs_not_slope_over_ln2(tmp_path, capsys):
    rs = rs_file("tt_0p70v_25c", 0.7, 25.0)
    rs["arcs"][0]["rise"]["rs_kohm"] = 2.097
    assert datasheet.main(write_inputs(tmp_path, rs=copy.deepcopy(rs))) == 1
    assert "over ln 2" in capsys.readouterr().err and not (tmp_path / "out").exists()


@pytest.mark.parametrize("value, text", [(3.0253, "3.03"), (3.0, "3.00"), (0.0347, "0.0347"), (9.996, "10.0"), (123.4, "123")])
def test_significant(value, text):
    assert datasheet.significant(value, 3) == text


# wire figures

def wire_files(folder, slew_error=1.0, bound_error=2.0):
    points = [{"cell": CELL, "related_pin": "CLK", "pin": "QN", "edge": edge, "layer": "M2", "pattern": pattern, "length_um": length,
               "delay_ps": 60.0 + length + 10 * number, "slew_ps": 20.0 + 2 * length + 10 * number}
              for edge in ("rise", "fall") for number, pattern in enumerate(("in_phase", "quiet", "out_of_phase")) for length in (10.0, 100.0)]
    figures = {"run": "a wire run", "corner": {"name": "tt_0p70v_25c", "vdd": 0.7, "temp": 25.0}, "source": "tests/cases/wire_tech.lef",
               "test_values": True, "slew_ps": 40.0, "receiver": {"cell": CELL, "pin": "D", "capacitance_ff": 0.545},
               "effective_coupling_ff_per_um": {"M2": {"in_phase": 0.0, "quiet": 0.05, "out_of_phase": 0.1}}, "points": points,
               "max_length": [{"cell": CELL, "related_pin": "CLK", "pin": "QN", "layer": "M2", "period_ps": 1000.0, "limit_ps": 333.3,
                               "worst": {"status": "bound", "bound_um": 148.6, "edge": "rise", "check": {"passed": True}}}]}
    direct = {"run": "a direct run", "corner": {"name": "tt_0p70v_25c"}, "rows": [
        {"cell": CELL, "related_pin": "CLK", "pin": "QN", "edge": "rise", "layer": "M2", "length_um": 100.0, "pattern": "quiet",
         "miss": abs(slew_error) > 5, "delay_error_pct": 0.6, "slew_error_pct": slew_error}]}
    bound = {"run": "a bound run", "corner": {"name": "tt_0p70v_25c"}, "rows": [
        {"cell": CELL, "related_pin": "CLK", "pin": "QN", "layer": "M2", "direct": {"slew_ps": 300.0}, "slew_error_pct": bound_error}]}
    for name, content in (("figures.json", figures), ("direct.json", direct), ("bound.json", bound)):
        (folder / name).write_text(json.dumps(content))
    return ["--wires", str(folder / "figures.json"), "--direct", str(folder / "direct.json"), "--bound", str(folder / "bound.json")]


def test_wire_tables_say_test_values_and_give_the_bound(tmp_path):
    assert datasheet.main(write_inputs(tmp_path) + wire_files(tmp_path)) == 0
    text = (tmp_path / "out" / f"{CELL}.md").read_text()
    assert "test inputs from tests/cases/wire_tech.lef" in text
    assert "| 100 | 160.0, 220.0 | 170.0, 230.0 | 180.0, 240.0 |" in text
    assert "148.6 um (rise)" in text and "+2.00 %" in text
    assert "quiet 0.05" in text and "out-of-phase 0.1" in text


def test_a_point_that_misses_its_direct_run_is_left_out(tmp_path):
    assert datasheet.main(write_inputs(tmp_path) + wire_files(tmp_path, slew_error=16.42)) == 0
    text = (tmp_path / "out" / f"{CELL}.md").read_text()
    assert "| 100 | 160.0, 220.0 | left out | 180.0, 240.0 |" in text
    assert "rise, 100 um of M2, quiet: delay +0.60 %, slew +16.42 %" in text


def test_a_bound_that_misses_its_direct_run_is_left_out(tmp_path):
    assert datasheet.main(write_inputs(tmp_path) + wire_files(tmp_path, bound_error=-5.01)) == 0
    text = (tmp_path / "out" / f"{CELL}.md").read_text()
    assert "148.6 um" not in text and "misses by -5.01 %" in text


def test_direct_runs_of_a_corner_without_figures_fail(tmp_path, capsys):
    arguments = write_inputs(tmp_path) + wire_files(tmp_path)
    (tmp_path / "direct.json").write_text(json.dumps({"run": "x", "corner": {"name": "tt_0p77v_125c"}, "rows": []}))
    assert datasheet.main(arguments) == 1
    assert "tt_0p77v_125c" in capsys.readouterr().err
