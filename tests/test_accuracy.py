import json

import pytest

from jig_orbit import accuracy

from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"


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
