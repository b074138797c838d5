import json
import re
from pathlib import Path

import pytest

from jig_orbit.engine import config
from jig_orbit.model import judge
from jig_orbit.views import release
from test_predict import FIT, scaled

ROOT = Path(__file__).resolve().parent.parent
CELL = "DFFHQNx2_ASAP7_75t_R"


def make_list(name):
    found = re.search(rf"^{name} := (.+)$", (ROOT / "Makefile").read_text(), re.M)
    assert found, f"the Makefile has no {name}"
    return found[1].split()


def test_makefile_corner_lists_are_those_of_the_corner_list():
    table, fit, _ = config.corners()
    assert make_list("RELEASE_FIT") == fit
    assert sorted(make_list("RELEASE_PREDICTED")) == sorted(set(table) - set(fit))


def rows_of(delay_error_pct=1.0, constraint_error_ps=0.5, capacitance_error_pct=1.0):
    """Held-out rows with one figure each, marked as jig_orbit.model.heldout marks them."""
    direct = 50.0
    stated = direct * (1 + delay_error_pct / 100)
    delays = [{"arc": "CLK to QN", "table": "cell_rise", "slew": 5, "load": 0.72, "predicted": stated, "direct": direct,
               "error_pct": delay_error_pct, "miss": judge.heldout.delay_miss(stated, direct)}]
    constraints = [{"check": "D setup_rising", "table": "rise_constraint", "data_slew": 5, "clock_slew": 5,
                    "predicted": 10 + constraint_error_ps, "direct": 10.0, "error_ps": constraint_error_ps,
                    "miss": abs(constraint_error_ps) > judge.predict.CONSTRAINT_BOUND_PS}]
    capacitances = [{"pin": "D", "value": "rise_capacitance", "predicted": 0.5 * (1 + capacitance_error_pct / 100),
                     "direct": 0.5, "error_pct": capacitance_error_pct,
                     "miss": judge.heldout.capacitance_miss(0.5 * (1 + capacitance_error_pct / 100), 0.5)}]
    return delays, constraints, capacitances


def judged(tmp_path, corner="tt_0p63v_125c", results=None, **errors):
    calls = []

    def check(predicted, jobs):
        calls.append(predicted)
        return rows_of(**errors)

    verdict = judge.judge(results or [scaled(name) for name in FIT], config.corner(corner), tmp_path / "table.json",
                            tmp_path / "heldout.json", check=check)
    return verdict, calls


def test_a_cell_that_holds_is_written(tmp_path):
    verdict, calls = judged(tmp_path)
    assert verdict["written"] and verdict["stage"] == "held-out runs" and len(calls) == 1
    assert json.loads((tmp_path / "table.json").read_text())["corner"]["name"] == "tt_0p63v_125c"
    assert "every held-out point within its bound" in verdict["reason"]
    assert set(verdict["fit_residuals"]) == set(FIT)


# 3 % of 50 ps is 1.5 ps, under the 2 ps floor, so the bound there is 2 ps, 4 %: just past it and just inside it
@pytest.mark.parametrize("error_pct, written", [(3.99, True), (4.01, False), (-4.01, False)])
def test_delay_just_past_its_bound_leaves_the_cell_out(tmp_path, error_pct, written):
    verdict, _ = judged(tmp_path, delay_error_pct=error_pct)
    assert verdict["written"] is written
    assert f"worst delay or slew {error_pct:+.2f} %" in verdict["reason"]


@pytest.mark.parametrize("error_ps, written", [(1.99, True), (2.01, False), (-2.01, False)])
def test_constraint_just_past_2_ps_leaves_the_cell_out(tmp_path, error_ps, written):
    verdict, _ = judged(tmp_path, constraint_error_ps=error_ps)
    assert verdict["written"] is written


@pytest.mark.parametrize("error_pct, written", [(2.99, True), (3.01, False)])
def test_capacitance_just_past_3_percent_leaves_the_cell_out(tmp_path, error_pct, written):
    verdict, _ = judged(tmp_path, capacitance_error_pct=error_pct)
    assert verdict["written"] is written


def test_a_model_that_misses_its_fit_corners_writes_no_table_and_runs_nothing(tmp_path):
    results = [scaled(name) for name in FIT]
    results[2]["arcs"][0]["cell_rise"][1][1] *= 1.5
    verdict, calls = judged(tmp_path, results=results)
    assert not verdict["written"] and verdict["stage"] == "scaling model" and not calls
    assert "cell_rise at fit corner" in verdict["reason"] and verdict["fit_misses"]
    assert re.search(r"at fit corner tt_0p\d\dv_\d+c \(\d+\.\d\d %, \d+\.\d\d ps\)", verdict["fit_misses"][0])
    assert not (tmp_path / "table.json").exists() and not (tmp_path / "heldout.json").exists()


def test_a_failed_direct_run_leaves_the_cell_out_with_its_error(tmp_path):
    def check(predicted, jobs):
        raise judge.spice.SpiceError("edge/x, point slew 10 ps: the transient was aborted: timestep too small")

    verdict = judge.judge([scaled(name) for name in FIT], config.corner("tt_0p63v_125c"), tmp_path / "t.json", tmp_path / "h.json",
                            check=check)
    assert not verdict["written"] and "timestep too small" in verdict["reason"] and not (tmp_path / "h.json").exists()


def test_no_sample_point_run_fails(tmp_path):
    with pytest.raises(judge.heldout.HeldoutError, match="no delay sample point was run"):
        judge.judge([scaled(name) for name in FIT], config.corner("tt_0p63v_125c"), tmp_path / "t.json", tmp_path / "h.json",
                      check=lambda predicted, jobs: ([], [], rows_of()[2]))


def test_cold_corner_files_carry_the_mark_and_minus_40_does_not(tmp_path):
    verdict, _ = judged(tmp_path / "cold", corner="tt_0p63v_m55c")
    table = json.loads((tmp_path / "cold" / "table.json").read_text())
    report = json.loads((tmp_path / "cold" / "heldout.json").read_text())
    for data in (verdict, table, report):
        assert "-55 C are an extrapolation of the device models" in data["extrapolation"]
    verdict, _ = judged(tmp_path / "cool", corner="tt_0p63v_m40c")
    assert "extrapolation" not in verdict
    assert "extrapolation" not in json.loads((tmp_path / "cool" / "table.json").read_text())


def written_case(tmp_path, corner, cell="DFFHQNx2_ASAP7_75t_R"):
    """A cell's results at a corner, with the run named, as a table file."""
    result = scaled(corner)
    result["cell"], result["run"] = cell, "test"
    path = tmp_path / "tables" / corner / f"{cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result))
    return path


def verdict_file(tmp_path, corner, written, cell=CELL):
    table = written_case(tmp_path, corner, cell)
    path = tmp_path / "verdict" / corner / f"{cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"cell": cell, "corner": {"name": corner}, "written": written, "stage": "held-out runs",
                                "reason": "a reason", "table": str(table)}))
    return path


def test_merge_of_a_direct_corner_writes_every_table(tmp_path):
    corner = config.corner("tt_0p70v_25c")
    summary = release.merge(corner, tmp_path / "lib" / "jig.lib", tables=[written_case(tmp_path, "tt_0p70v_25c")])
    text = (tmp_path / "lib" / "jig.lib").read_text()
    assert f"cell ({CELL})" in text and summary["library"] and summary["cells"][0]["stage"] == "direct"
    assert json.loads((tmp_path / "lib" / "jig.json").read_text())["cells"][0]["written"]


def test_merge_of_a_predicted_corner_leaves_out_what_missed(tmp_path):
    corner = config.corner("tt_0p63v_m55c")
    out = tmp_path / "lib" / "jig.lib"
    summary = release.merge(corner, out, verdicts=[verdict_file(tmp_path, corner.name, True)])
    assert f"cell ({CELL})" in out.read_text() and "extrapolation" in summary
    summary = release.merge(corner, out, verdicts=[verdict_file(tmp_path, corner.name, False)])
    assert summary["library"] is None and not out.exists()
    assert summary["cells"] == [{"cell": CELL, "written": False, "stage": "held-out runs", "table": summary["cells"][0]["table"],
                                 "reason": "a reason"}]


def test_merge_refuses_a_verdict_of_another_corner_a_cell_twice_and_a_garbled_verdict(tmp_path):
    corner = config.corner("tt_0p63v_25c")
    with pytest.raises(release.ReleaseError, match="not at tt_0p63v_25c"):
        release.merge(corner, tmp_path / "a.lib", verdicts=[verdict_file(tmp_path, "tt_0p63v_125c", True)])
    twice = verdict_file(tmp_path, corner.name, True)
    with pytest.raises(release.ReleaseError, match="given twice"):
        release.merge(corner, tmp_path / "a.lib", verdicts=[twice, twice])
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"cell": "x", "corner": ')
    with pytest.raises(release.ReleaseError, match="not JSON"):
        release.merge(corner, tmp_path / "a.lib", verdicts=[garbled])
    garbled.write_text(json.dumps({"cell": CELL, "corner": {"name": corner.name}, "written": "yes", "stage": "s", "reason": "r",
                                   "table": "t"}))
    with pytest.raises(release.ReleaseError, match="not true or false"):
        release.merge(corner, tmp_path / "a.lib", verdicts=[garbled])
    with pytest.raises(release.ReleaseError, match="no table"):
        release.merge(corner, tmp_path / "a.lib", verdicts=[_without(tmp_path, "table")])
    with pytest.raises(release.ReleaseError, match="missing.json"):
        release.merge(corner, tmp_path / "a.lib", verdicts=[tmp_path / "missing.json"])
    with pytest.raises(release.ReleaseError, match="either the tables"):
        release.merge(corner, tmp_path / "a.lib")


def _without(tmp_path, key):
    path = tmp_path / f"without_{key}.json"
    data = {"cell": CELL, "corner": {"name": "tt_0p63v_25c"}, "written": True, "stage": "s", "reason": "r", "table": "t"}
    del data[key]
    path.write_text(json.dumps(data))
    return path


def test_merge_refuses_a_table_of_another_corner(tmp_path):
    with pytest.raises(release.ReleaseError, match="not tt_0p70v_25c"):
        release.merge(config.corner("tt_0p70v_25c"), tmp_path / "a.lib", tables=[written_case(tmp_path, "tt_0p70v_125c")])


def test_rows_name_every_cell_left_out_or_not_run_and_a_corner_without_library():
    summaries = [{"corner": {"name": "tt_0p63v_25c"}, "library": None,
                  "cells": [{"cell": "A", "written": False, "stage": "scaling model", "reason": "misses by 5 ps"}]},
                 {"corner": {"name": "tt_0p70v_25c"}, "library": "x.lib",
                  "cells": [{"cell": "A", "written": True, "stage": "direct", "reason": "simulated directly"}]}]
    found = release.rows(summaries, ["A", "B"])
    assert found == ["jig-orbit:liberty:tt_0p63v_25c/present  no cell of this predicted corner passed, so no library is written: "
                     "A left out by the scaling model: misses by 5 ps; B not characterised in this release run",
                     "jig-orbit:liberty:B/tt_0p70v_25c/present  not characterised in this release run"]


def test_command_fails_on_a_missing_summary(tmp_path, capsys):
    assert release.main(["rows", str(tmp_path / "missing.json"), "--cells", CELL]) == 1
    assert "missing.json" in capsys.readouterr().err


def test_report_of_verdicts_and_residuals(tmp_path):
    from jig_orbit.figures import report
    verdict, _ = judged(tmp_path / "a", corner="tt_0p63v_m55c", delay_error_pct=4.5)
    path = tmp_path / "verdict.json"
    path.write_text(json.dumps(verdict))
    text = report.verdicts([path])
    assert "| tt_0p63v_m55c (-55 C: an extrapolation of the device models) | no | held-out runs |" in text
    assert "worst delay or slew +4.50 %" in text
    text = report.residuals([path, path])
    assert text.count(f"| {CELL} | tt_0p") == len(FIT)


@pytest.mark.parametrize("first, second", [(1.5, 0.4), (0.4, 1.5)])
def test_grid_report_takes_the_worst_arc_in_either_order(tmp_path, first, second):
    from jig_orbit.figures import report
    data = scaled("tt_0p70v_25c")
    data["arcs"] = [dict(data["arcs"][0], grid=[{"worst_centre_miss_pct": 9.0}, {"worst_centre_miss_pct": value}])
                    for value in (first, second)]
    data["constraints"] = [{"check": [{"points_checked": 40, "missed": ["x"]}, {"points_checked": 85, "missed": []},
                                      {"data_index": [5, 40], "clock_index": [5, 40], "extended": True}]}]
    path = tmp_path / "t.json"
    path.write_text(json.dumps(data))
    assert f"| tt_0p70v_25c | {CELL} | 1.50 % | 85, 0 |" in report.grid([path])
    data["constraints"][0]["check"] = [{"data_index": [5, 40], "clock_index": [5, 40], "extended": True}]
    path.write_text(json.dumps(data))
    assert report.main(["--grid", str(path)]) == 1


def test_report_fails_on_garbled_input(tmp_path, capsys):
    from jig_orbit.figures import report
    bad = tmp_path / "bad.json"
    bad.write_text("[1, 2")
    assert report.main(["--grid", str(bad)]) == 1
    bad.write_text("{}")
    assert report.main(["--verdicts", str(bad)]) == 1
    with pytest.raises(SystemExit):
        report.main(["--grid", str(bad), "--verdicts", str(bad)])


def test_rows_give_the_stated_reason_for_a_cell_not_built():
    summaries = [{"corner": {"name": "tt_0p70v_25c"}, "library": "x.lib", "cells": []}]
    assert release.rows(summaries, ["B"], "left out of RELEASE_CELLS") == ["jig-orbit:liberty:B/tt_0p70v_25c/present  left out of RELEASE_CELLS"]
