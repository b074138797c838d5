import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from jig_orbit.figures import accuracy

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_kit_errors_by_class():
    found = accuracy.kit_errors(CASES / "reference_small.csv")
    assert found["inverter"] == pytest.approx([10.0, -5.0])
    assert found["clock to output"] == pytest.approx([4.0])
    assert found["transparent D to Q"] == pytest.approx([-6.25])
    assert found["clock to gated clock"] == pytest.approx([0.0])
    assert found["setup"] == pytest.approx([2.0]) and found["hold"] == pytest.approx([-2.0])


def test_worst_against_ngspice_takes_the_farther_run_in_either_order(tmp_path):
    errors, constraints = accuracy.simulated_errors(CASES / "report_small.json", "tt_0p70v_25c")
    # 10.0 against 10.2 and 9.7: the farther run is 9.7
    assert errors["inverter"][0] == pytest.approx(100 * (10.0 / 9.7 - 1))
    report = json.loads((CASES / "report_small.json").read_text())
    report["checks"]["arcs"]["items"][0]["ngspice_ps"] = [9.7, 10.2]
    swapped = tmp_path / "report.json"
    swapped.write_text(json.dumps(report))
    assert accuracy.simulated_errors(swapped, "tt_0p70v_25c")[0]["inverter"][0] == pytest.approx(errors["inverter"][0])
    assert errors["transparent D to Q"] == pytest.approx([100 * (30.0 / 29.4 - 1)])
    assert errors["clock to output"] == pytest.approx([100 * (40.0 / 40.4 - 1)])
    assert constraints == {"setup": [1, 0], "hold": [0, 1]}


def test_other_corner_is_left_out():
    errors, _ = accuracy.simulated_errors(CASES / "report_small.json", "tt_0p70v_25c")
    assert all(abs(value) < 10 for values in errors.values() for value in values)


def test_table_lines():
    text = accuracy.table(accuracy.kit_errors(CASES / "reference_small.csv"),
                          *accuracy.simulated_errors(CASES / "report_small.json", "tt_0p70v_25c"))
    assert "| inverter | +2.50 % | +10.00 % |" in text
    assert "| hold | -2.00 ps | -2.00 ps |" in text


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(accuracy.AccuracyError):
        accuracy.kit_errors(tmp_path / "none.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("cell,arc\nINVx1_ASAP7_75t_R,A-Y\n")
    with pytest.raises(accuracy.AccuracyError):
        accuracy.kit_errors(garbled)
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"checks": {"liberty": {}}}))
    with pytest.raises(accuracy.AccuracyError):
        accuracy.simulated_errors(report, "tt_0p70v_25c")
    report.write_text("{not json")
    with pytest.raises(accuracy.AccuracyError):
        accuracy.simulated_errors(report, "tt_0p70v_25c")
    zero = tmp_path / "zero.csv"
    zero.write_text("cell,arc,timing_type,table,index,own_ps,kit_ps\nINVx1_ASAP7_75t_R,A-Y,combinational,cell_fall,0 0,1.0,0\n")
    with pytest.raises(accuracy.AccuracyError):
        accuracy.kit_errors(zero)


# worst picks in either order

def lines(kit, simulated):
    full_kit = {name: [] for name in accuracy.CLASSES} | kit
    full_simulated = {name: [] for name in accuracy.CLASSES} | simulated
    text = accuracy.table(full_kit, full_simulated, {"setup": [0, 0], "hold": [0, 0]})
    rows = [line.strip("| ").split(" | ") for line in text.splitlines()[2:]]
    return {row[0]: row for row in rows}


ORDERS = [([6.0, 1.0, -2.0], "+6.00"), ([1.0, -2.0, 6.0], "+6.00"), ([3.0, -7.0, 1.0], "-7.00"), ([-7.0, 3.0], "-7.00"),
          ([3.0, -7.0], "-7.00")]


@pytest.mark.parametrize("values, worst", ORDERS)
def test_kit_worst_is_the_largest_magnitude_in_any_order(values, worst):
    assert lines({"inverter": values}, {})["inverter"][2] == f"{worst} %"
    assert lines({"setup": values}, {})["setup"][2] == f"{worst} ps"


@pytest.mark.parametrize("values, worst", ORDERS)
def test_simulated_worst_is_the_largest_magnitude_in_any_order(values, worst):
    assert lines({}, {"clock to output": values})["clock to output"][3] == f"{worst} %"


def report_of(tmp_path, table_ps, ngspice_ps):
    item = {"name": "INVx1_ASAP7_75t_R/tt_0p70v_25c/delay/A-Y/rise", "status": "pass", "table_ps": table_ps, "ngspice_ps": ngspice_ps}
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"arcs": {"status": "pass", "items": [item]}}}))
    return accuracy.simulated_errors(path, "tt_0p70v_25c")[0]["inverter"]


@pytest.mark.parametrize("runs, farther", [([10.3, 9.9], 10.3), ([9.9, 10.3], 10.3), ([10.1, 9.6, 10.3], 9.6),
                                           ([9.6, 10.1, 10.3], 9.6), ([10.3, 10.1, 9.6], 9.6)])
def test_farther_ngspice_run_is_taken_in_any_order(tmp_path, runs, farther):
    assert report_of(tmp_path, 10.0, runs) == pytest.approx([100 * (10.0 / farther - 1)])


# silent passes

REPORT = CASES / "report_small.json"


def edited(tmp_path, change):
    report = json.loads(REPORT.read_text())
    report["checks"]["arcs"]["items"] = change(report["checks"]["arcs"]["items"])
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    return path


def without(*parts):
    return lambda items: [item for item in items if not all(part in item["name"] for part in parts)]


def test_mistyped_corner_fails():
    with pytest.raises(accuracy.AccuracyError, match="no arcs item is of corner tt_0p7v_25c .*tt_0p63v_125c, tt_0p70v_25c"):
        accuracy.simulated_errors(REPORT, "tt_0p7v_25c")


def test_unknown_quantity_fails(tmp_path):
    rename = lambda items: [item | {"name": item["name"].replace("/slew/", "/slope/")} for item in items]
    with pytest.raises(accuracy.AccuracyError, match="INVx1_ASAP7_75t_R/tt_0p70v_25c/slope/A-Y/rise is of a quantity"):
        accuracy.simulated_errors(edited(tmp_path, rename), "tt_0p70v_25c")


def test_unknown_quantity_at_another_corner_fails(tmp_path):
    rename = lambda items: [item | {"name": item["name"].replace("125c/delay/", "125c/delays/")} for item in items]
    with pytest.raises(accuracy.AccuracyError, match="tt_0p63v_125c/delays/"):
        accuracy.simulated_errors(edited(tmp_path, rename), "tt_0p70v_25c")


def test_known_other_quantities_are_left_out(tmp_path):
    extra = [{"name": f"INVx1_ASAP7_75t_R/tt_0p70v_25c/{quantity}/A", "status": "pass", "text": "within 1.35"}
             for quantity in accuracy.OTHER_QUANTITIES] + [{"name": "configuration", "status": "fail", "text": "unused key"}]
    assert accuracy.simulated_errors(edited(tmp_path, lambda items: items + extra), "tt_0p70v_25c") == \
        accuracy.simulated_errors(REPORT, "tt_0p70v_25c")


def test_unreadable_item_name_fails(tmp_path):
    extra = [{"name": "INVx1_ASAP7_75t_R/tt_0p70v_25c", "status": "pass"}]
    with pytest.raises(accuracy.AccuracyError, match="cannot read the arcs item"):
        accuracy.simulated_errors(edited(tmp_path, lambda items: items + extra), "tt_0p70v_25c")


@pytest.mark.parametrize("removed, empty, cells", [
    (("DHLx1", "D-Q"), "transparent D to Q", "DHLx1_ASAP7_75t_R"),
    (("DHLx1", "CLK-Q"), "clock to output", "DFFHQNx2_ASAP7_75t_R, DHLx1_ASAP7_75t_R"),
    (("INVx1",), None, None),
    (("/setup/",), "setup", "DFFHQNx2_ASAP7_75t_R, DHLx1_ASAP7_75t_R"),
    (("/hold/",), "hold", "DFFHQNx2_ASAP7_75t_R, DHLx1_ASAP7_75t_R"),
])
def test_empty_class_fails_where_the_cells_have_such_arcs(tmp_path, removed, empty, cells):
    path = edited(tmp_path, without(*removed))
    if empty is None:
        # without the inverter in the report, no inverter value is expected
        assert accuracy.simulated_errors(path, "tt_0p70v_25c")[0]["inverter"] == []
        return
    with pytest.raises(accuracy.AccuracyError, match=f"has no {empty} value, though {cells} has such arcs"):
        accuracy.simulated_errors(path, "tt_0p70v_25c")


def test_sample_cells_have_no_latch_class(tmp_path):
    path = edited(tmp_path, without("DHLx1"))
    report = json.loads(path.read_text())
    report["checks"]["arcs"]["items"].append(
        {"name": "DFFHQNx2_ASAP7_75t_R/tt_0p70v_25c/delay/CLK-QN/rise", "status": "pass", "table_ps": 40.0, "ngspice_ps": [40.4, 40.4]})
    path.write_text(json.dumps(report))
    errors, _ = accuracy.simulated_errors(path, "tt_0p70v_25c")
    assert errors["transparent D to Q"] == [] and errors["clock to gated clock"] == []
    assert "| transparent D to Q | none | none | none | 0 compared |" in accuracy.table({}, errors, {"setup": [1, 0], "hold": [0, 1]})


def test_empty_kit_class_fails(tmp_path):
    # the latch keeps its clock arc and loses its D to Q row
    text = (CASES / "reference_small.csv").read_text()
    path = tmp_path / "reference.csv"
    path.write_text(text.replace("DHLx1_ASAP7_75t_R,D-Q,combinational", "DHLx1_ASAP7_75t_R,CLK-Q,rising_edge"))
    with pytest.raises(accuracy.AccuracyError, match="no transparent D to Q value, though DHLx1_ASAP7_75t_R has such arcs"):
        accuracy.kit_errors(path)


def test_command_line_fails_on_a_mistyped_corner():
    done = subprocess.run([sys.executable, "-m", "jig_orbit.figures.accuracy", str(REPORT), str(CASES / "reference_small.csv"), "tt_0p7v_25c"],
                          cwd=ROOT, env=os.environ | {"PYTHONPATH": str(ROOT)}, capture_output=True, text=True, timeout=120)
    assert done.returncode == 1 and done.stdout == ""
    lines = done.stderr.splitlines()
    assert len(lines) == 1 and "tt_0p7v_25c" in lines[0] and "Traceback" not in done.stderr


def test_corner_table_rows_and_a_corner_without_items_fails():
    text = accuracy.corner_table(CASES / "report_small.json", ["tt_0p70v_25c"])
    assert f"| tt_0p70v_25c | inverter | {100 * (10.0 / 9.7 - 1):+.2f} % | 2 compared |" in text
    assert "| tt_0p70v_25c | hold | store or lose | 0 passed, 1 failed |" in text
    with pytest.raises(accuracy.AccuracyError, match="no arcs item is of corner tt_0p56v_m40c"):
        accuracy.corner_table(CASES / "report_small.json", ["tt_0p70v_25c", "tt_0p56v_m40c"])


def test_command_wants_a_reference_with_its_corner_or_corners(capsys):
    with pytest.raises(SystemExit):
        accuracy.main([str(CASES / "report_small.json"), str(CASES / "reference_small.csv")])
    with pytest.raises(SystemExit):
        accuracy.main([str(CASES / "report_small.json"), str(CASES / "reference_small.csv"), "tt_0p70v_25c", "--corners", "tt_0p70v_25c"])
    assert accuracy.main([str(CASES / "report_small.json"), "--corners", "tt_0p70v_25c"]) == 0


def test_corner_table_marks_a_cold_corner(tmp_path):
    report = json.loads((CASES / "report_small.json").read_text())
    for item in report["checks"]["arcs"]["items"]:
        item["name"] = item["name"].replace("tt_0p70v_25c", "tt_0p70v_m55c")
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    text = accuracy.corner_table(path, ["tt_0p70v_m55c"])
    assert "| tt_0p70v_m55c (an extrapolation of the device models) | inverter |" in text
    assert "extrapolation" not in accuracy.corner_table(CASES / "report_small.json", ["tt_0p70v_25c"])


def test_a_run_signoff_could_not_make_is_named_and_never_skipped(tmp_path):
    report = json.loads((CASES / "report_small.json").read_text())
    report["checks"]["arcs"]["items"].append({"name": "DFFLQx4_ASAP7_75t_R/tt_0p70v_25c/run", "status": "error",
                                              "text": "ngspice failed at tt_0p70v_25c"})
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    assert "| tt_0p70v_25c | DFFLQx4_ASAP7_75t_R | not simulated: signoff's run failed | none |" in accuracy.corner_table(path, ["tt_0p70v_25c"])
    with pytest.raises(accuracy.AccuracyError, match="could not run DFFLQx4_ASAP7_75t_R"):
        accuracy.simulated_errors(path, "tt_0p70v_25c")
    # a corner whose only item is a failed run still gets its row
    report["checks"]["arcs"]["items"] = [report["checks"]["arcs"]["items"][-1]]
    path.write_text(json.dumps(report))
    assert "not simulated" in accuracy.corner_table(path, ["tt_0p70v_25c"])
