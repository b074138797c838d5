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
    # a constraint within the bound is decided by its two trials and has no error figure; one past it is bisected
    missed = abs(constraint_error_ps) > judge.predict.CONSTRAINT_BOUND_PS
    constraints = [{"check": "D setup_rising", "table": "rise_constraint", "data_slew": 5, "clock_slew": 5,
                    "predicted": 10 + constraint_error_ps, "decided": not missed, "miss": missed}
                   | ({"direct": 10.0, "error_ps": constraint_error_ps} if missed else {})]
    capacitances = [{"pin": "D", "value": "rise_capacitance", "predicted": 0.5 * (1 + capacitance_error_pct / 100),
                     "direct": 0.5, "error_pct": capacitance_error_pct,
                     "miss": judge.heldout.capacitance_miss(0.5 * (1 + capacitance_error_pct / 100), 0.5)}]
    return delays, constraints, capacitances


def judged(tmp_path, corner="tt_0p63v_125c", results=None, terms=None, **errors):
    calls = []

    def check(predicted, jobs):
        calls.append(predicted)
        return rows_of(**errors)

    verdict = judge.judge(results or [scaled(name) for name in FIT], config.corner(corner), tmp_path / "table.json",
                            tmp_path / "heldout.json", check=check, direct=never, terms=terms)
    return verdict, calls


def never(results, corner, jobs):
    raise AssertionError(f"{results[0]['cell']} is not listed, yet it was run directly at {corner.name}")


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
    if written:
        assert "1 of 1 constraint entries decided within 2 ps" in verdict["reason"] and verdict["worst_constraint"] is None
    else:
        assert f"worst constraint {error_ps:+.2f} ps" in verdict["reason"] and "0 of 1 constraint entries decided" in verdict["reason"]


@pytest.mark.parametrize("error_pct, written", [(2.99, True), (3.01, False)])
def test_capacitance_just_past_3_percent_leaves_the_cell_out(tmp_path, error_pct, written):
    verdict, _ = judged(tmp_path, capacitance_error_pct=error_pct)
    assert verdict["written"] is written


def test_a_model_that_misses_its_fit_corners_writes_no_table_and_runs_nothing(tmp_path):
    # six terms pass through the six corners, so the five of the first release leave a residual to miss
    results = [scaled(name) for name in FIT]
    results[2]["arcs"][0]["cell_rise"][1][1] *= 1.5
    verdict, calls = judged(tmp_path, results=results, terms=judge.fit.FIVE)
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


# direct lists

def listed_config(tmp_path, monkeypatch, entries, key="sample_direct", corner="tt_0p63v_125c"):
    """The project's configuration with `entries` as the direct list of `corner`, read in place of config/."""
    import shutil
    folder = tmp_path / "config"
    shutil.copytree(config.CONFIG, folder)
    text = (folder / "corners.toml").read_text()
    table = f"[{key}]\n"
    start = text.index(table)
    line = text.index(f"{corner} = []", start)
    (folder / "corners.toml").write_text(text[:line] + f"{corner} = [{', '.join(entries)}]" + text[line + len(f"{corner} = []"):])
    monkeypatch.setattr(config, "CONFIG", folder)
    return folder / "corners.toml"


LISTED = '{ cell = "DFFHQNx2_ASAP7_75t_R", run = "make sample, held-out runs", error = "+4.01 % (cell_rise of CLK to QN)" }'


def test_ci_predicted_corner_lists_no_cell():
    _, _, sample = config.corners()
    assert config.direct_cells(sample, "tt_0p63v_125c") == []


def test_a_cell_that_misses_and_is_not_listed_is_left_out_and_never_run_directly(tmp_path, monkeypatch):
    verdict, calls = judged(tmp_path / "a", delay_error_pct=4.01)
    assert not verdict["written"] and verdict["stage"] == "held-out runs" and "direct" not in verdict and len(calls) == 1
    # another cell on the list does not put this one there
    listed_config(tmp_path, monkeypatch, [LISTED.replace("DFFHQNx2", "INVx1")])
    verdict, calls = judged(tmp_path / "b", delay_error_pct=4.01)
    assert not verdict["written"] and "worst delay or slew +4.01 %" in verdict["reason"] and len(calls) == 1
    rows = release.rows([release.merge(config.corner("tt_0p63v_125c"), tmp_path / "lib" / "jig.lib",
                                       verdicts=[write_verdict(tmp_path, verdict)])], [CELL])
    assert rows == [f"jig-orbit:liberty:tt_0p63v_125c/present  no cell of this predicted corner passed, so no library is written: "
                    f"{CELL} left out by the held-out runs: {verdict['reason']}"]


def write_verdict(tmp_path, verdict):
    path = tmp_path / "verdict" / f"{verdict['cell']}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(verdict))
    return path


def test_a_listed_cell_is_simulated_directly_and_written_as_direct(tmp_path, monkeypatch):
    listed_config(tmp_path, monkeypatch, [LISTED])
    runs, checks = [], []

    def simulated(results, corner, jobs):
        runs.append((results[0]["cell"], corner.name, [result["corner"]["name"] for result in results]))
        found = scaled(corner.name)
        found["arcs"][0]["cell_rise"][0][0] += 7.0
        return found

    verdict = judge.judge([scaled(name) for name in FIT], config.corner("tt_0p63v_125c"), tmp_path / "table.json",
                          tmp_path / "heldout.json", check=lambda predicted, jobs: checks.append(predicted), direct=simulated)
    assert runs == [(CELL, "tt_0p63v_125c", FIT)] and not checks and not (tmp_path / "heldout.json").exists()
    assert verdict["written"] and verdict["stage"] == "direct run"
    assert "simulated directly at tt_0p63v_125c" in verdict["direct"] and "'make sample, held-out runs'" in verdict["direct"]
    table = json.loads((tmp_path / "table.json").read_text())
    assert table["direct"] == verdict["direct"] and table["arcs"][0]["cell_rise"][0][0] == scaled("tt_0p63v_125c")["arcs"][0]["cell_rise"][0][0] + 7.0

    out = tmp_path / "lib" / "jig.lib"
    summary = release.merge(config.corner("tt_0p63v_125c"), out, verdicts=[write_verdict(tmp_path, verdict)])
    assert summary["cells"][0]["stage"] == "direct run" and summary["cells"][0]["direct"] == verdict["direct"]
    fragment = (tmp_path / "lib" / "tt_0p63v_125c" / f"{CELL}.lib").read_text()
    assert fragment.startswith("/* jig-orbit ") and '"direct": "simulated directly at tt_0p63v_125c' in fragment.split("\n")[0]
    assert f"The tables of {CELL} are simulated directly at this predicted corner, not predicted" in out.read_text()
    assert release.rows([summary], [CELL]) == []


def test_a_direct_run_that_fails_leaves_the_cell_out_and_names_it(tmp_path, monkeypatch):
    listed_config(tmp_path, monkeypatch, [LISTED])

    def aborted(results, corner, jobs):
        raise judge.spice.SpiceError("edge/DFFHQNx2_ASAP7_75t_R/tt_0p63v_125c, point slew 320 ps: the transient was aborted: timestep too small")

    verdict = judge.judge([scaled(name) for name in FIT], config.corner("tt_0p63v_125c"), tmp_path / "table.json",
                          tmp_path / "heldout.json", check=lambda predicted, jobs: None, direct=aborted)
    assert not verdict["written"] and verdict["stage"] == "direct run" and not (tmp_path / "table.json").exists()
    assert "listed for a direct run at tt_0p63v_125c, which failed" in verdict["reason"] and "timestep too small" in verdict["reason"]
    summary = release.merge(config.corner("tt_0p63v_125c"), tmp_path / "lib" / "jig.lib", verdicts=[write_verdict(tmp_path, verdict)])
    [row] = release.rows([summary], [CELL])
    assert row.startswith(f"jig-orbit:liberty:tt_0p63v_125c/present  no cell of this predicted corner passed") and f"{CELL} left out by the direct run" in row


def test_the_sample_prediction_refuses_a_listed_cell(tmp_path, monkeypatch, capsys):
    listed_config(tmp_path, monkeypatch, [LISTED])
    paths = []
    for name in FIT:
        paths.append(tmp_path / f"{name}.json")
        paths[-1].write_text(json.dumps(scaled(name)))
    assert judge.predict.main(["tt_0p63v_125c", str(tmp_path / "out.json"), *map(str, paths)]) == 1
    assert f"{CELL} is on the direct list of tt_0p63v_125c" in capsys.readouterr().err and not (tmp_path / "out.json").exists()


@pytest.mark.parametrize("entry, message", [
    ('{ cell = "DFFHQNx2_ASAP7_75t_R", error = "+4.01 %" }', "needs exactly a cell, the run of its miss and that miss's error"),
    ('{ cell = "DFFHQNx2_ASAP7_75t_R", run = "make sample" }', "needs exactly a cell, the run of its miss and that miss's error"),
    ('{ cell = "DFFHQNx2_ASAP7_75t_R", run = "", error = "+4.01 %" }', "needs exactly a cell, the run of its miss and that miss's error"),
    ('"DFFHQNx2_ASAP7_75t_R"', "needs exactly a cell, the run of its miss and that miss's error"),
    ('{ cell = "nokit_cell", run = "make sample", error = "+4.01 %" }', "lists nokit_cell, which is not in the cell list"),
    (f'{LISTED}, {LISTED}', "lists DFFHQNx2_ASAP7_75t_R twice"),
])
def test_a_garbled_direct_list_fails_to_load(tmp_path, monkeypatch, entry, message):
    path = listed_config(tmp_path, monkeypatch, [entry])
    with pytest.raises(config.ConfigError, match=message) as error:
        config.corners(path)
    assert "sample_direct.tt_0p63v_125c" in str(error.value)


def test_a_direct_list_of_a_fit_corner_fails_to_load(tmp_path, monkeypatch):
    path = listed_config(tmp_path, monkeypatch, [LISTED])
    text = path.read_text()
    path.write_text(text.replace("[sample_direct]\n", "[sample_direct]\ntt_0p70v_25c = []\n"))
    with pytest.raises(config.ConfigError, match="sample_direct names tt_0p70v_25c, a corner of sample_fit"):
        config.corners(path)
    path.write_text(text.replace("[direct]\n", "[direct]\ntt_0p63v_85c = []\n"))
    with pytest.raises(config.ConfigError, match="direct names tt_0p63v_85c, which is not in the corner list"):
        config.corners(path)
