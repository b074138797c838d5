import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from jig_orbit.figures import rs

ROOT = Path(__file__).resolve().parent.parent
SAMPLE_LIB = ROOT / "lib" / "jig_orbit_sample_tt_0p70v_25c.lib"
LOADS = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]


def run(*words):
    return subprocess.run([sys.executable, "-m", "jig_orbit.figures.rs", *map(str, words)], cwd=ROOT,
                          env=os.environ | {"PYTHONPATH": str(ROOT)}, capture_output=True, text=True, timeout=300)


# line fit

def test_fit_line_recovers_a_known_slope():
    loads = [11.52, 23.04, 46.08]
    slope, intercept, residual = rs.fit_line(loads, [30.0 + 2.5 * load for load in loads])
    assert slope == pytest.approx(2.5, rel=1e-12)
    assert intercept == pytest.approx(30.0, rel=1e-12)
    assert residual == pytest.approx(0.0, abs=1e-9)


def test_fit_line_gives_its_largest_residual():
    loads = [11.52, 23.04, 46.08]
    slope, intercept, residual = rs.fit_line(loads, [30.0 + 2.5 * load + bump for load, bump in zip(loads, (0.0, 1.0, 0.0))])
    assert residual == pytest.approx(max(abs(30.0 + 2.5 * load + bump - (slope * load + intercept))
                                         for load, bump in zip(loads, (0.0, 1.0, 0.0))))
    assert residual > 0.5


@pytest.mark.parametrize("loads, delays", [([11.52], [40.0]), ([11.52, 11.52], [40.0, 41.0]), ([11.52, 23.04], [40.0, math.nan])])
def test_fit_line_refuses_what_makes_no_line(loads, delays):
    with pytest.raises(rs.RsError):
        rs.fit_line(loads, delays)


def table(slope_rise=2.0):
    slews = [5, 10, 20, 40, 80, 160, 320]
    return slews, [[20.0 + slew / 10 + slope_rise * load for load in LOADS] for slew in slews]


def test_edge_fit_takes_the_40_ps_row_from_11_52_ff():
    slews, values = table()
    values[3] = [70.0 + 3.0 * load for load in LOADS]
    found = rs.edge_fit(slews, LOADS, values, "cell_rise", "a test table")
    assert found["loads"] == [11.52, 23.04, 46.08]
    assert found["slope"] == pytest.approx(3.0)
    assert found["rs_kohm"] == pytest.approx(3.0 / math.log(2))


def test_edge_fit_refuses_fewer_than_two_loads_in_its_range():
    slews, values = table()
    loads = [0.72, 1.44, 2.88, 5.76, 7.0, 9.0, 11.52]
    with pytest.raises(rs.RsError, match="1 loads from 11.52 fF"):
        rs.edge_fit(slews, loads, values, "cell_rise", "a test table")


def test_edge_fit_refuses_a_table_without_the_middle_slew():
    slews, values = table()
    slews[3] = 50
    with pytest.raises(rs.RsError, match="no 40 ps row"):
        rs.edge_fit(slews, LOADS, values, "cell_rise", "a test table")


# library

def test_library_fit_matches_a_hand_fit_of_the_committed_sample(tmp_path):
    fitted = rs.library_fit(SAMPLE_LIB)
    assert fitted["corner"]["name"] == "tt_0p70v_25c"
    assert {(arc["cell"], arc["related_pin"], arc["pin"]) for arc in fitted["arcs"]} == {
        ("DFFHQNx2_ASAP7_75t_R", "CLK", "QN"), ("INVx1_ASAP7_75t_R", "A", "Y")}
    flop = next(arc for arc in fitted["arcs"] if arc["cell"].startswith("DFF"))
    for edge in rs.EDGES:
        loads, delays = flop[edge]["loads"], flop[edge]["delays"]
        # least squares by hand, from the sums
        count = len(loads)
        mean_load, mean_delay = sum(loads) / count, sum(delays) / count
        slope = sum((load - mean_load) * (delay - mean_delay) for load, delay in zip(loads, delays)) / sum(
            (load - mean_load) ** 2 for load in loads)
        assert flop[edge]["table"] == f"cell_{edge}"
        assert flop[edge]["slope"] == pytest.approx(slope, rel=1e-9)
        assert flop[edge]["rs_kohm"] == pytest.approx(slope / 0.6931471805599453, rel=1e-9)
        assert flop["row"][edge][-len(loads):] == delays
    # the two edges differ, so a swapped edge shows
    assert abs(flop["rise"]["slope"] / flop["fall"]["slope"] - 1) > 0.05


def test_library_fit_refuses_a_library_without_a_fall_table(tmp_path):
    text = SAMPLE_LIB.read_text()
    start = text.index("cell_fall")
    end = text.index("}", start)
    broken = tmp_path / "no_fall.lib"
    broken.write_text(text[:start] + text[end + 1:])
    with pytest.raises(rs.RsError, match="no cell_fall table"):
        rs.library_fit(broken)


@pytest.mark.parametrize("change, named", [
    (lambda text: text[: len(text) // 2], "cannot read it"),
    (lambda text: text.replace('time_unit : "1ps"', 'time_unit : "1ns"'), "time_unit"),
])
def test_library_fit_refuses_a_garbled_library(tmp_path, change, named):
    broken = tmp_path / "broken.lib"
    broken.write_text(change(SAMPLE_LIB.read_text()))
    with pytest.raises(rs.RsError, match=named):
        rs.library_fit(broken)


def test_fit_entry_point_names_a_missing_library(tmp_path):
    done = run("fit", tmp_path / "none.lib", tmp_path / "out.json")
    assert done.returncode == 1
    assert done.stderr.strip().count("\n") == 0 and "none.lib" in done.stderr
    assert not (tmp_path / "out.json").exists()


# unseen loads

def test_probe_loads_lie_between_index_points():
    assert rs.probe_loads([11.52, 23.04, 46.08], LOADS) == [pytest.approx(16.2917, abs=1e-4), pytest.approx(32.5835, abs=1e-4)]


def test_probe_loads_refuse_an_index_point():
    with pytest.raises(rs.RsError, match="index point"):
        rs.probe_loads([10.0, 1000.0], [10.0, 31.6227766, 1000.0])


# check

def fitted(rise=2.0, fall=1.8, cell="DFFHQNx2_ASAP7_75t_R", related_pin="CLK", pin="QN"):
    return {"cell": cell, "related_pin": related_pin, "pin": pin, "rise": {"slope": rise}, "fall": {"slope": fall}}


def direct(rise=2.0, fall=1.8, cell="DFFHQNx2_ASAP7_75t_R", related_pin="CLK", pin="QN"):
    return [{"cell": cell, "related_pin": related_pin, "pin": pin, "edge": edge, "direct_slope": slope, "loads": [16.29, 32.58],
             "delays": [0.0, 16.29 * slope]} for edge, slope in (("rise", rise), ("fall", fall))]


CORNER = {"name": "tt_0p70v_25c", "vdd": 0.7, "temp": 25.0}


@pytest.mark.parametrize("share, miss", [(1.0299, False), (1.0301, True), (0.9701, False), (0.9699, True)])
def test_check_fails_just_past_its_tolerance(share, miss):
    found = rs.check({"corner": CORNER, "arcs": [fitted(rise=2.0 * share)]}, {"corner": CORNER, "rows": direct()})
    rise = next(row for row in found["rows"] if row["edge"] == "rise")
    assert rise["miss"] is miss
    assert rise["error_pct"] == pytest.approx(100 * (share - 1))


@pytest.mark.parametrize("order", [1, -1])
def test_check_names_its_worst_row_in_either_order(order):
    arcs = [fitted(rise=2.0 * 1.01), fitted(rise=4.0 * 0.98, fall=3.4, cell="INVx1_ASAP7_75t_R", related_pin="A", pin="Y")]
    rows = direct() + direct(rise=4.0, fall=3.4, cell="INVx1_ASAP7_75t_R", related_pin="A", pin="Y")
    found = rs.check({"corner": CORNER, "arcs": arcs[::order]}, {"corner": CORNER, "rows": rows[::order]})
    assert (found["worst"]["cell"], found["worst"]["edge"]) == ("INVx1_ASAP7_75t_R", "rise")
    assert found["worst"]["error_pct"] == pytest.approx(-2.0)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_difference_in_either_order(order):
    rows = direct(rise=2.1, fall=1.85) + direct(rise=4.05, fall=3.41, cell="INVx1_ASAP7_75t_R", related_pin="A", pin="Y")
    found = rs.largest_difference(rows[::order])
    assert found["cell"] == "INVx1_ASAP7_75t_R"
    assert found["difference_pct"] == pytest.approx(100 * (4.05 - 3.41) / 4.05)


def test_a_fit_from_the_other_edge_misses_the_check():
    found = rs.check({"corner": CORNER, "arcs": [fitted(rise=1.8, fall=2.0)]}, {"corner": CORNER, "rows": direct(rise=2.0, fall=1.8)})
    assert all(row["miss"] for row in found["rows"])


@pytest.mark.parametrize("arcs, rows, named", [
    ([fitted()], direct()[:1], "has a fit but no direct slope"),
    ([], direct(), "has a direct slope but no fit"),
])
def test_check_refuses_an_unpaired_figure(arcs, rows, named):
    with pytest.raises(rs.RsError, match=named):
        rs.check({"corner": CORNER, "arcs": arcs}, {"corner": CORNER, "rows": rows})


def test_check_refuses_slopes_of_another_corner():
    with pytest.raises(rs.RsError, match="tt_0p63v_125c"):
        rs.check({"corner": CORNER, "arcs": [fitted()]}, {"corner": {"name": "tt_0p63v_125c"}, "rows": direct()})


def test_check_entry_point_refuses_garbled_slopes(tmp_path):
    fit = tmp_path / "fit.json"
    fit.write_text(json.dumps({"corner": CORNER, "arcs": [fitted()]}))
    slopes = tmp_path / "slopes.json"
    slopes.write_text("{ not json")
    done = run("check", fit, slopes, tmp_path / "check.json")
    assert done.returncode == 1 and "slopes.json" in done.stderr
    assert not (tmp_path / "check.json").exists()


# ideal resistor

def ramp_delay(tau, ramp):
    """50 % delay of a linear ramp of length `ramp` through a single RC pole, solved by bisection on the closed form."""
    def output(time):
        if time <= ramp:
            return (time - tau * (1 - math.exp(-time / tau))) / ramp
        return 1 - tau / ramp * (math.exp(ramp / tau) - 1) * math.exp(-time / tau)
    low, high = 0.0, ramp + 30 * tau
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if output(middle) < 0.5 else (low, middle)
    return low - ramp / 2


def test_ideal_run_agrees_with_the_closed_form():
    delays = rs.ideal_delays()
    ramp = rs.SLEW / 0.8
    for load, found in zip(rs.IDEAL_LOADS, delays):
        assert found == pytest.approx(ramp_delay(rs.IDEAL_KOHM * load, ramp), rel=0.005)


def test_ideal_check_returns_its_resistor():
    found = rs.ideal_check()
    assert not found["miss"]
    assert abs(found["error_pct"]) < rs.IDEAL_BOUND_PCT
    # a slope read without ln 2 would be 44 % high
    assert abs(found["fitted_kohm"] * math.log(2) / rs.IDEAL_KOHM - 1) > 0.25


@pytest.mark.parametrize("share, miss", [(1.0499, False), (1.0501, True)])
def test_ideal_check_fails_just_past_5_percent(monkeypatch, share, miss):
    slope = rs.IDEAL_KOHM * math.log(2) * share
    monkeypatch.setattr(rs, "ideal_delays", lambda resistance, loads: [5.0 + slope * load for load in loads])
    assert rs.ideal_check()["miss"] is miss


# listed misses: behind a 40 ps ramp the slope over ln 2 reads a resistor of 1.5 to 2 kohm 5 to 6 % low, which the
# closed form above gives too; they stand in signoff/pending as own:figures:rs_ramp
@pytest.mark.xfail(strict=True, reason="listed miss own:figures:rs_ramp: the ramp, not the fitter, sets the error")
@pytest.mark.parametrize("resistance", [1.5, 2.0])
def test_ideal_check_at_a_low_resistance(resistance):
    assert not rs.ideal_check(resistance)["miss"]
