import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FLOP = "DFFHQNx2_ASAP7_75t_R"
CORNER = "tt_0p70v_25c"


def run(module, *words, **environment):
    return subprocess.run([sys.executable, "-m", f"jig_orbit.{module}", *map(str, words)], cwd=ROOT,
                          env=os.environ | {"PYTHONPATH": str(ROOT)} | environment, capture_output=True, text=True, timeout=300)


def refused(done, *named):
    """A non-zero exit with one line on stderr that names each of `named`."""
    assert done.returncode != 0, done.stdout + done.stderr
    assert "Traceback" not in done.stderr, done.stderr
    lines = done.stderr.splitlines()
    assert len(lines) == 1, done.stderr
    for text in named:
        assert str(text) in lines[0], lines[0]
    return lines[0]


def edited(tmp_path, name, change, source=CASES / f"{FLOP}.json"):
    data = json.loads(source.read_text())
    change(data)
    path = tmp_path / name
    path.write_text(json.dumps(data))
    return path


# run

@pytest.mark.parametrize("arguments, environment, named", [
    (["--corner", CORNER, "--cell", FLOP], {"PDK_ROOT": "/nonexistent"}, ["/nonexistent/asap7/netlist/asap7sc7p5t_28_R.sp"]),
    (["--corner", CORNER, "--cell", FLOP], {"FLOW_HOME": "/nonexistent"}, ["/nonexistent/platforms/asap7/lib/NLDM"]),
    (["--corner", CORNER, "--cell", "NOSUCHx1_ASAP7_75t_R"], {}, ["NOSUCHx1_ASAP7_75t_R"]),
    (["--corner", CORNER, "--cell", FLOP, "--cell", "NOSUCHx1_ASAP7_75t_R"], {}, ["NOSUCHx1_ASAP7_75t_R"]),
    (["--corner", "tt_0p7v_25c", "--cell", FLOP], {}, ["tt_0p7v_25c"]),
    (["--corner", CORNER, "--cell", FLOP, "--index", CASES / "report_small.json"], {}, ["report_small.json", FLOP]),
    (["--corner", CORNER, "--cell", FLOP, "--index", CASES / "reference_small.csv"], {}, ["reference_small.csv", "not valid JSON"]),
    (["--corner", CORNER, "--cell", FLOP, "--index", CASES / "none.json"], {}, ["none.json"]),
])
def test_run_refuses_before_making_its_folder(tmp_path, arguments, environment, named):
    # one worker, so that a run which wrongly starts stays in this process
    out = tmp_path / "tables"
    refused(run("tables.run", *arguments, "--out", out, "-j", 1, **environment), *named)
    assert not out.exists()


def test_run_refuses_a_file_as_its_folder(tmp_path):
    out = tmp_path / "tables"
    out.write_text("")
    refused(run("tables.run", "--corner", CORNER, "--cell", FLOP, "--out", out, "-j", 1), out, "is a file")
    assert out.read_text() == ""


# corners

@pytest.mark.parametrize("cell, fit, named", [
    (FLOP, ["tt_0p56v_25c", "tt_0p7v_25c"], ["tt_0p7v_25c"]),
    (FLOP, ["tt_0p56v_25c", "tt_0p70v_m40c", "tt_0p77v_125c"], ["0.56 V and -40 C"]),
    (FLOP, ["tt_0p56v_25c", "tt_0p77v_125c", "tt_0p56v_25c"], ["tt_0p56v_25c", "twice"]),
    ("NOSUCHx1_ASAP7_75t_R", ["tt_0p56v_25c", "tt_0p77v_125c"], ["NOSUCHx1_ASAP7_75t_R"]),
])
def test_corners_refuses_before_making_its_folder(tmp_path, cell, fit, named):
    out = tmp_path / "tables"
    refused(run("tables.corners", "--profile", "sample", "--cell", cell, "--fit", *fit, "--out", out, "-j", 1), *named)
    assert not out.exists()


def test_corners_refuses_a_file_as_a_corner_folder(tmp_path):
    out = tmp_path / "tables"
    out.mkdir()
    (out / "tt_0p77v_125c").write_text("")
    refused(run("tables.corners", "--profile", "sample", "--cell", FLOP, "--fit", "tt_0p56v_25c", "tt_0p77v_125c", "--out", out, "-j", 1),
            out / "tt_0p77v_125c", "is a file")
    assert (out / "tt_0p77v_125c").read_text() == "" and not (out / "tt_0p56v_25c").exists()


# write

def test_fragment_of_a_cell_not_in_the_list(tmp_path):
    source = edited(tmp_path, "other.json", lambda data: data.update(cell="NOSUCHx1_ASAP7_75t_R"))
    out = tmp_path / "other.frag"
    refused(run("views.write", "fragment", source, out), source, "NOSUCHx1_ASAP7_75t_R")
    assert not out.exists()


def test_fragment_with_roles_other_than_the_list(tmp_path):
    source = edited(tmp_path, "falling.json", lambda data: data.update(active="fall"))
    out = tmp_path / "falling.frag"
    refused(run("views.write", "fragment", source, out), source, "active is 'fall'")
    assert not out.exists()


def test_fragment_of_bad_json(tmp_path):
    source = tmp_path / "cut.json"
    source.write_text((CASES / f"{FLOP}.json").read_text()[:500])
    out = tmp_path / "cut.frag"
    refused(run("views.write", "fragment", source, out), source, "not valid JSON")
    assert not out.exists()


@pytest.fixture(scope="module")
def fragment(tmp_path_factory):
    out = tmp_path_factory.mktemp("fragment") / f"{FLOP}.frag"
    done = run("views.write", "fragment", CASES / f"{FLOP}.json", out)
    assert done.returncode == 0, done.stderr
    return out.read_text()


def cut_in_half(text):
    return text[:len(text) // 2]


def without_last_brace(text):
    head, _, end = text.rpartition("}\n/* jig-orbit end")
    return head + "/* jig-orbit end" + end


def closed_early(text):
    return text.replace("  area : ", "}\ncell (other) {\n  area : ", 1)


def bad_mark(text):
    return text.replace('"run": ', '"run" ', 1)


def no_cell(text):
    first, _, rest = text.partition("\n")
    return first + "\n" + rest.rpartition("\n/* ")[1][1:] + text.rpartition("\n/* ")[2]


@pytest.mark.parametrize("change, message", [
    (cut_in_half, "cut off"),
    (lambda text: text.rpartition("/* jig-orbit end")[0], "cut off"),
    (without_last_brace, "do not balance"),
    (closed_early, "closes before the end"),
    (bad_mark, "not valid JSON"),
    (no_cell, "does not hold the cell group"),
    (lambda text: text.replace("end of DFFHQNx2", "end of INVx1"), "does not hold the cell group"),
])
def test_merge_refuses_a_broken_fragment(tmp_path, fragment, change, message):
    broken = tmp_path / "broken.frag"
    broken.write_text(change(fragment))
    assert broken.read_text() != fragment
    out = tmp_path / "broken.lib"
    refused(run("views.write", "merge", CORNER, out, broken), broken, message)
    assert not out.exists()


def test_merge_of_a_whole_fragment(tmp_path, fragment):
    whole = tmp_path / "whole.frag"
    whole.write_text(fragment)
    done = run("views.write", "merge", CORNER, tmp_path / "whole.lib", whole)
    assert done.returncode == 0 and done.stderr == "", done.stderr
    assert "jig-orbit end" not in (tmp_path / "whole.lib").read_text()


# index, predict and held-out runs

@pytest.mark.parametrize("module, arguments", [
    ("tables.index", []),
    ("model.predict", [CORNER]),
])
def test_results_readers_name_the_file(tmp_path, module, arguments):
    good = CASES / f"{FLOP}.json"
    cut = tmp_path / "cut.json"
    cut.write_text(good.read_text()[:300])
    short = tmp_path / "short.json"
    short.write_text(json.dumps({"cell": FLOP}))
    out = tmp_path / "out.json"
    for bad, message in ((cut, "not valid JSON"), (short, "no corner"), (tmp_path / "none.json", "none.json")):
        refused(run(module, *arguments, out, good, bad), bad, message)
        assert not out.exists()


def test_heldout_names_the_file(tmp_path):
    cut = tmp_path / "cut.json"
    cut.write_text((CASES / f"{FLOP}.json").read_text()[:300])
    out = tmp_path / "heldout.json"
    refused(run("model.heldout", cut, out), cut, "not valid JSON")
    assert not out.exists()


def test_predict_refuses_a_mistyped_corner(tmp_path):
    out = tmp_path / "out.json"
    refused(run("model.predict", "tt_0p7v_25c", out, CASES / f"{FLOP}.json"), "tt_0p7v_25c")
    assert not out.exists()


# verilog check with a tool that crashes

@pytest.fixture(scope="module")
def view(tmp_path_factory):
    folder = tmp_path_factory.mktemp("view")
    for words in (["views.write", "fragment", CASES / f"{FLOP}.json", folder / f"{FLOP}.frag"],
                  ["views.write", "merge", CORNER, folder / "cases.lib", folder / f"{FLOP}.frag"],
                  ["views.verilog", "write", CASES / f"{FLOP}.json", folder / f"{FLOP}.v"]):
        done = run(words[0], *words[1:])
        assert done.returncode == 0, done.stderr
    done = run("views.verilog", "check", folder / f"{FLOP}.v", folder / "cases.lib", FLOP)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


@pytest.mark.parametrize("tool", ["iverilog", "yosys"])
@pytest.mark.parametrize("body, named", [
    ('echo "Segmentation fault"\nexit 139', "Segmentation fault, exit 139"),
    ('echo "Segmentation fault (core dumped)" >&2\nexit 0', "Segmentation fault, exit 0"),
    ("kill -SEGV $$", "killed by SIGSEGV"),
])
def test_check_fails_on_a_crash(tmp_path, view, tool, body, named):
    (tmp_path / "bin").mkdir()
    fake = tmp_path / "bin" / tool
    fake.write_text(f"#!/bin/sh\n{body}\n")
    fake.chmod(0o755)
    done = run("views.verilog", "check", view / f"{FLOP}.v", view / "cases.lib", FLOP, PATH=f"{tmp_path / 'bin'}:{os.environ['PATH']}")
    refused(done, f"{FLOP}.v", f"{tool} crashed ({named})")
    assert "agrees" not in done.stdout


# bad input at the newest entry points

BAD = CASES / "bad_input"
SAMPLE_LIB = ROOT / "lib" / "jig_orbit_sample_tt_0p70v_25c.lib"
INVERTER = "INVx1_ASAP7_75t_R"


@pytest.fixture(scope="module")
def params_file(tmp_path_factory):
    from jig_orbit.wires import wire
    path = tmp_path_factory.mktemp("params") / "test_lef.json"
    path.write_text(json.dumps(wire.read_lef(CASES / "wire_tech.lef")))
    return path


def test_rs_fit_names_a_word_in_a_table(tmp_path):
    out = tmp_path / "fit.json"
    refused(run("figures.rs", "fit", BAD / "word_in_table.lib", out), "word_in_table.lib", f"{INVERTER} A to Y cell_rise")
    assert not out.exists()


def plain_file(tmp_path):
    plain = tmp_path / "plain"
    plain.write_text("kept\n")
    return plain


def test_rs_fit_names_an_output_folder_that_is_a_file(tmp_path):
    plain = plain_file(tmp_path)
    refused(run("figures.rs", "fit", SAMPLE_LIB, plain / "fit.json"), plain)
    assert plain.read_text() == "kept\n"


def test_wire_params_names_an_output_folder_that_is_a_file(tmp_path):
    plain = plain_file(tmp_path)
    refused(run("wires.wire", "params", CASES / "wire_tech.lef", plain / "params.json"), plain)
    assert plain.read_text() == "kept\n"


def test_release_merge_names_an_output_folder_that_is_a_file(tmp_path):
    plain = plain_file(tmp_path)
    refused(run("views.release", "merge", CORNER, plain / "jig.lib", "--tables", CASES / f"{FLOP}.json"), plain)
    assert plain.read_text() == "kept\n"


def test_sdf_write_names_an_output_folder_that_is_a_file(tmp_path):
    library = tmp_path / "cases.lib"
    library.write_text((BAD / "nan_in_table.lib").read_text().replace('"nan, ', '"21.4, ', 1))
    readback = tmp_path / "readback.json"
    readback.write_text((BAD / "readback.json").read_text().replace("tests/cases/bad_input/nan_in_table.lib", str(library)))
    plain = plain_file(tmp_path)
    refused(run("views.sdf", "write", readback, plain / "flop.sdf"), plain)
    assert plain.read_text() == "kept\n"


def test_coupled_names_an_output_folder_that_is_a_file(tmp_path, monkeypatch, capsys):
    from jig_orbit.wires import coupled
    monkeypatch.setattr(coupled, "figures", lambda *arguments: {"corner": {"name": CORNER}, "max_length": [], "points": [],
                                                                 "interpolation": {"unchecked": [], "added": []},
                                                                 "seconds": {"total": 0.0}, "run": "test"})
    plain = plain_file(tmp_path)
    assert coupled.main(["figures", str(SAMPLE_LIB), "params.json", str(plain / "figures.json")]) == 1
    [line] = capsys.readouterr().err.splitlines()
    assert line.startswith("jig_orbit.wires.coupled: ") and str(plain) in line
    assert plain.read_text() == "kept\n"


def test_crosstalk_names_an_output_folder_that_is_a_file(tmp_path, monkeypatch, capsys):
    from jig_orbit.wires import crosstalk
    monkeypatch.setattr(crosstalk, "sample", lambda *arguments: {"rows": [], "worst": None})
    plain = plain_file(tmp_path)
    assert crosstalk.main(["sample", str(SAMPLE_LIB), "params.json", str(plain / "sample.json")]) == 1
    [line] = capsys.readouterr().err.splitlines()
    assert line.startswith("jig_orbit.wires.crosstalk: ") and str(plain) in line
    assert plain.read_text() == "kept\n"


def test_judge_names_an_output_folder_that_is_a_file(tmp_path, monkeypatch, capsys):
    from jig_orbit.model import judge
    monkeypatch.setattr(judge.config, "read_results", lambda path: {})
    monkeypatch.setattr(judge, "judge", lambda *arguments, **keywords: {"cell": FLOP, "written": False, "stage": "test", "reason": "test"})
    plain = plain_file(tmp_path)
    assert judge.main([CORNER, str(plain / "verdict.json"), "--fit", "fit.json", "--table", "t.json", "--heldout", "h.json"]) == 1
    [line] = capsys.readouterr().err.splitlines()
    assert line.startswith("jig_orbit.model.judge: ") and str(plain) in line
    assert plain.read_text() == "kept\n"


def test_crosstalk_sample_refuses_a_library_in_picofarads(tmp_path, params_file):
    out = tmp_path / "sample.json"
    done = run("wires.crosstalk", "sample", BAD / "picofarad.lib", params_file, out, "--cell", INVERTER, "--layer", "M2",
               "--length", 10, "--pattern", "quiet", "-j", 1)
    refused(done, "picofarad.lib", "capacitive_load_unit is 1pf, not 1ff")
    assert not out.exists()


def test_sdf_write_refuses_a_nan_and_keeps_the_sdf_before_it(tmp_path):
    out = tmp_path / "flop_wire_sample.sdf"
    out.write_text("(DELAYFILE)\n")
    refused(run("views.sdf", "write", BAD / "readback.json", out), "nan_in_table.lib", f"{FLOP} CLK to QN cell_rise")
    assert out.read_text() == "(DELAYFILE)\n"


def test_datasheet_refuses_a_nan_residual(tmp_path):
    out = tmp_path / "datasheet"
    refused(run("figures.datasheet", "--rs", BAD / "rs_nan_residual.json", "--out", out), "rs_nan_residual.json", "NaN")
    assert not out.exists()


def test_accuracy_names_a_short_reference_row(tmp_path):
    done = run("figures.accuracy", CASES / "report_small.json", BAD / "reference_short_row.csv", CORNER)
    refused(done, "reference_short_row.csv", "line 4")
    assert done.stdout == ""


@pytest.mark.parametrize("length", ["-10", "0", "inf", "nan"])
def test_coupled_names_a_length_that_is_no_length(tmp_path, params_file, length):
    out = tmp_path / "figures.json"
    done = run("wires.coupled", "figures", SAMPLE_LIB, params_file, out, "--cell", INVERTER, "--layer", "M2", "--length", 10,
               "--length", length)
    line = refused(done, f"--length {length}")
    assert "fF" not in line
    assert not out.exists()


def test_release_merge_writes_nothing_when_a_later_table_is_garbled(tmp_path):
    out = tmp_path / "release"
    out.mkdir()
    done = run("views.release", "merge", CORNER, out / "jig.lib", "--tables", CASES / f"{FLOP}.json", BAD / "INVx1_short_row.json")
    refused(done, "INVx1_short_row.json", "cell_fall")
    assert list(out.iterdir()) == []
