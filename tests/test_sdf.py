import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from jig_orbit.views import sdf
from jig_orbit.wires import design
from jig_orbit.views.sdf import Entry, SdfError
from jig_orbit.tables.interpolate import lookup

ROOT = Path(__file__).resolve().parent.parent
SAMPLE_LIB = ROOT / "lib" / "jig_orbit_sample_tt_0p70v_25c.lib"
RELEASE_LIB = ROOT / "lib" / "jig_orbit_tt_0p70v_25c.lib"
CASES = ROOT / "tests" / "cases"


def run(*words):
    return subprocess.run([sys.executable, "-m", "jig_orbit.views.sdf", *map(str, words)], cwd=ROOT,
                          env=os.environ | {"PYTHONPATH": str(ROOT)}, capture_output=True, text=True, timeout=300)


def flow(out, rtl, top, library, spef):
    design.map_design(rtl, top, library, out / "mapped")
    design.readback([library], out / "mapped" / f"{top}.json", out / "mapped" / f"{top}.v", top, spef, out / "sta")
    readback = out / "sta" / "readback.json"
    sdf.write_sdf(readback, out / f"{top}.sdf")
    return readback, out / f"{top}.sdf"


@pytest.fixture(scope="module")
def sample(tmp_path_factory):
    out = tmp_path_factory.mktemp("sample")
    return flow(out, ROOT / "design" / "flop_wire_sample.v", "flop_wire_sample", SAMPLE_LIB,
                CASES / "sdf" / "flop_wire_sample.spef")


def edited(tmp_path, path, old, new, count=1):
    text = path.read_text()
    assert text.count(old) >= count, old
    copy = tmp_path / path.name
    copy.write_text(text.replace(old, new, count))
    return copy


# lookup

INDEX_1 = [5.0, 40.0, 320.0]
INDEX_2 = [1.0, 4.0, 16.0]
TABLE = [[10.0, 13.0, 22.0], [17.0, 21.0, 35.0], [60.0, 71.0, 97.0]]
VARIABLES = ("input_net_transition", "total_output_net_capacitance")


def test_lookup_off_the_grid_in_the_last_interval():
    tables = {"cell_rise": (VARIABLES, INDEX_1, INDEX_2, TABLE)}
    axes = {"input_net_transition": 250.0, "total_output_net_capacitance": 10.0}
    t, u = (250.0 - 40.0) / 280.0, (10.0 - 4.0) / 12.0
    expected = (1 - t) * (1 - u) * 21.0 + t * (1 - u) * 71.0 + (1 - t) * u * 35.0 + t * u * 97.0
    assert sdf.table_value(tables, "cell_rise", axes, "test") == pytest.approx(expected, rel=1e-12)


def test_lookup_past_the_end_is_linear():
    tables = {"cell_rise": (VARIABLES, INDEX_1, INDEX_2, TABLE)}
    # past both ends, on the line through the last two points of each axis
    axes = {"input_net_transition": 600.0, "total_output_net_capacitance": 28.0}
    t, u = (600.0 - 40.0) / 280.0, (28.0 - 4.0) / 12.0
    expected = (1 - t) * (1 - u) * 21.0 + t * (1 - u) * 71.0 + (1 - t) * u * 35.0 + t * u * 97.0
    assert sdf.table_value(tables, "cell_rise", axes, "test") == pytest.approx(expected, rel=1e-12)
    axes = {"input_net_transition": 0.0, "total_output_net_capacitance": 1.0}
    assert sdf.table_value(tables, "cell_rise", axes, "test") == pytest.approx(10.0 - (17.0 - 10.0) / 35.0 * 5.0)


def test_lookup_follows_the_template_variables():
    # a template that gives the load first swaps the axes
    swapped = {"cell_rise": (VARIABLES[::-1], INDEX_2, INDEX_1, [list(row) for row in zip(*TABLE)])}
    axes = {"input_net_transition": 250.0, "total_output_net_capacitance": 10.0}
    assert sdf.table_value(swapped, "cell_rise", axes, "test") == pytest.approx(lookup(INDEX_1, INDEX_2, TABLE, 250.0, 10.0))
    with pytest.raises(SdfError, match="related_pin_transition"):
        sdf.table_value({"x": (("related_pin_transition", "total_output_net_capacitance"), INDEX_1, INDEX_2, TABLE)},
                        "x", axes, "test")


# comparison with OpenSTA's SDF

def entry(value, instance="a", ports=("CLK", "QN"), kind="IOPATH", edges=(None, None)):
    triple = (value, None, value)
    return Entry(instance, "DFFHQNx2_ASAP7_75t_R", kind, ports, edges, (triple, triple))


def test_worst_is_the_largest_error_in_both_orders():
    small, large = entry(100.3, "a"), entry(50.0 + 0.4, "b")
    theirs = [entry(100.0, "a"), entry(50.0, "b")]
    for ours in ([small, large], [large, small]):
        misses, worst = sdf.compare(ours, theirs[::-1] if ours[0] is large else theirs)
        assert worst["IOPATH"]["entry"].startswith("b IOPATH")
        assert worst["IOPATH"]["error"] == pytest.approx(0.4)
        assert misses == ["no INTERCONNECT value was compared", "no SETUPHOLD value was compared"]


@pytest.mark.parametrize("reference, ours, passes", [
    (100.0, 100.99, True), (100.0, 101.01, False), (100.0, 98.99, False),
    (5.0, 5.0999, True), (5.0, 5.1001, False), (-5.0, -5.1001, False),
])
def test_limit_is_one_percent_or_a_tenth_of_a_ps(reference, ours, passes):
    misses, _ = sdf.compare([entry(ours)], [entry(reference)])
    assert (not [miss for miss in misses if "off by" in miss]) == passes, misses


def test_missing_entries_on_either_side_are_misses():
    misses, _ = sdf.compare([entry(1.0, "a"), entry(1.0, "b")], [entry(1.0, "a"), entry(1.0, "c")])
    assert "b IOPATH CLK QN: missing from OpenSTA's" in misses
    assert "c IOPATH CLK QN: missing from ours" in misses


def test_setuphold_is_compared_with_its_setup_and_hold():
    edges = ("posedge", "posedge")
    ours = [Entry("a", "x", "SETUPHOLD", ("D", "CLK"), edges, ((9.0, None, 9.0), (-4.0, None, -4.2)))]
    theirs = [Entry("a", "x", "SETUP", ("D", "CLK"), edges, ((9.0, None, 9.0),)),
              Entry("a", "x", "HOLD", ("D", "CLK"), edges, ((-4.0, None, -4.0),))]
    misses, worst = sdf.compare(ours, theirs)
    assert any(miss.startswith("a HOLD (posedge D) (posedge CLK) max: -4.200000 ps") for miss in misses), misses
    assert worst["SETUPHOLD"]["error"] == pytest.approx(0.2)


# the sample design end to end

def test_sample_sdf_agrees_with_opensta_and_the_liberty(sample):
    readback, written = sample
    misses, worst = sdf.check(readback, written)
    assert misses == []
    assert set(worst) == {"IOPATH", "INTERCONNECT", "SETUPHOLD"}
    for found in worst.values():
        assert found["error"] <= found["limit"]


def test_sample_sdf_carries_negative_hold_and_opensta_reads_it(sample):
    # the sample library's setup is positive at the design's slews; the edited library below carries a negative one
    readback, written = sample
    _, _, found = sdf.parse_sdf(written)
    checks = [item for item in found if item.kind == "SETUPHOLD"]
    assert any(item.values[1][0] < 0 and item.values[1][2] < 0 for item in checks), "no negative hold"
    assert sdf.opensta_read(json.loads(readback.read_text()), written) == []


def test_sample_sdf_says_its_wires_are_test_values(sample):
    _, written = sample
    assert re.search(r"^ // INTERCONNECT values come from test wire values", written.read_text(), re.M)


def test_negative_setup_from_an_edited_library_reads_back(tmp_path):
    # setup of a rising D made negative at every slew of the constraint table
    text = SAMPLE_LIB.read_text()
    start = text.index("timing_type : setup_rising;")
    rows = re.search(r"rise_constraint.*?values \( \\\n(.*?)\);", text[start:], re.S)
    negative = re.sub(r'"([^"]*)"', lambda match: '"' + ", ".join(f"{-abs(float(value)) - 1:g}" for value in
                                                                    match[1].split(",")) + '"', rows[1])
    library = tmp_path / "lib" / SAMPLE_LIB.name
    library.parent.mkdir()
    library.write_text(text[:start] + text[start:].replace(rows[1], negative, 1))
    readback, written = flow(tmp_path, ROOT / "design" / "flop_wire_sample.v", "flop_wire_sample", library,
                             CASES / "sdf" / "flop_wire_sample.spef")
    _, _, found = sdf.parse_sdf(written)
    rising = [item for item in found if item.kind == "SETUPHOLD" and item.edges[0] == "posedge"]
    assert rising and all(item.values[0][2] < 0 for item in rising)
    misses, _ = sdf.check(readback, written)
    assert misses == []


def test_release_design_end_to_end(tmp_path):
    readback, written = flow(tmp_path, ROOT / "design" / "flop_wire.v", "flop_wire", RELEASE_LIB,
                             CASES / "design" / "flop_wire.spef")
    misses, worst = sdf.check(readback, written)
    assert misses == []
    _, sections, found = sdf.parse_sdf(written)
    cells = {item["cell"] for item in sections.values()}
    assert {"DFFLQx4_ASAP7_75t_R", "DHLx1_ASAP7_75t_R", "DLLx3_ASAP7_75t_R", "ICGx2_ASAP7_75t_R",
            "SDFHx1_ASAP7_75t_R"} <= cells
    edges = {(item.cell, item.ports, item.edges[0]) for item in found if item.kind == "IOPATH"}
    assert ("DFFLQx4_ASAP7_75t_R", ("CLK", "Q"), "negedge") in edges
    assert ("DLLx3_ASAP7_75t_R", ("CLK", "Q"), "negedge") in edges
    assert ("DHLx1_ASAP7_75t_R", ("D", "Q"), None) in edges


def test_missing_section_fails(sample, tmp_path):
    readback, written = sample
    text = written.read_text()
    start = text.index("  (TIMINGCHECK")
    end = text.index("  )\n", start) + 4
    copy = tmp_path / written.name
    copy.write_text(text[:start] + text[end:])
    misses, _ = sdf.check(readback, copy)
    assert any(re.fullmatch(r"_\d+_: the TIMINGCHECK section is missing from ours", miss) for miss in misses), misses


def test_liberty_check_catches_what_the_opensta_limit_allows(sample, tmp_path):
    readback, written = sample
    text = written.read_text()
    value = re.search(r"\(IOPATH \(posedge CLK\) QN \(([\d.]+)::", text)[1]
    copy = tmp_path / written.name
    copy.write_text(text.replace(f"(IOPATH (posedge CLK) QN ({value}::", f"(IOPATH (posedge CLK) QN ({float(value) + 0.01:.6f}::", 1))
    misses, _ = sdf.check(readback, copy)
    assert len(misses) == 1 and "from the Liberty" in misses[0], misses


def test_wrong_edge_fails_the_liberty_check(sample, tmp_path):
    readback, written = sample
    copy = edited(tmp_path, written, "(IOPATH (posedge CLK) QN", "(IOPATH (negedge CLK) QN")
    misses, _ = sdf.check(readback, copy)
    assert any("arcs of that edge" in miss for miss in misses), misses


def test_check_cli_prints_one_line_a_miss(sample, tmp_path):
    readback, written = sample
    copy = edited(tmp_path, written, "(INTERCONNECT clk", "(INTERCONNECT d")
    done = run("check", readback, copy)
    assert done.returncode == 1
    missed = [line for line in done.stdout.splitlines() if "worst" not in line]
    assert missed and all(line.startswith(f"{copy}: ") for line in missed)


# garbled inputs

@pytest.mark.parametrize("old, new, named", [
    ("(TIMESCALE 1ps)", "(TIMESCALE 1ps", "ends inside a group"),
    ("(IOPATH A Y", "(PATHPULSE A Y", "PATHPULSE is not a statement"),
    ("(INSTANCE _1_)", "(INSTANCE _1_ _2_)", "garbled CELLTYPE or INSTANCE"),
    ("(IOPATH A Y (", "(IOPATH A Y (x", "is not a number"),
])
def test_garbled_sdf_fails(sample, tmp_path, old, new, named):
    _, written = sample
    with pytest.raises(SdfError, match=re.escape(named)):
        sdf.parse_sdf(edited(tmp_path, written, old, new))


def test_write_refuses_a_readback_that_is_not_one(tmp_path):
    bad = tmp_path / "readback.json"
    bad.write_text(json.dumps({"design": "flop_wire_sample"}))
    done = run("write", bad, tmp_path / "out.sdf")
    assert done.returncode != 0 and len(done.stderr.splitlines()) == 1 and "not a readback" in done.stderr
    assert not (tmp_path / "out.sdf").exists()


def test_unparsed_annotation_line_fails():
    lines = ["Delay type                        Total    Annotated   Annotated", "cell arcs   3   3   0",
             "cell arcs were skipped"]
    with pytest.raises(SdfError, match="unparsed line: cell arcs were skipped"):
        sdf._annotation(lines, "annotated_delay")


def test_unannotated_arc_is_a_miss(sample, tmp_path):
    readback, written = sample
    text = written.read_text()
    start = text.index("    (IOPATH A Y")
    copy = tmp_path / written.name
    copy.write_text(text[:start] + text[text.index("\n", start) + 1:])
    misses = sdf.opensta_read(json.loads(readback.read_text()), copy)
    assert any("1 of 3 cell arcs are not annotated" in miss for miss in misses), misses
