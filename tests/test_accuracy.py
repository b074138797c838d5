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
