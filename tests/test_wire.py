import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from jig_orbit.engine import kit
from jig_orbit.wires import wire

ROOT = Path(__file__).resolve().parent.parent
TEST_LEF = "tests/cases/wire_tech.lef"
KEYWORDS = ("RESISTANCE RPERSQ", "CAPACITANCE CPERSQDIST", "EDGECAPACITANCE")


def run(*words):
    return subprocess.run([sys.executable, "-m", "jig_orbit.wires.wire", *map(str, words)], cwd=ROOT,
                          env=os.environ | {"PYTHONPATH": str(ROOT)}, capture_output=True, text=True, timeout=300)


def edited(tmp_path, old, new, count=1):
    text = (ROOT / TEST_LEF).read_text()
    assert text.count(old) == count
    path = tmp_path / "edited.lef"
    path.write_text(text.replace(old, new))
    return path


def block(text, layer):
    return re.search(rf"^LAYER {layer}\n.*?^END {layer}\n", text, re.M | re.S).group(0)


@pytest.fixture(scope="module")
def params():
    return wire.read_lef(TEST_LEF)


# LEF reader

def test_kit_lef_stops_with_one_line_and_writes_nothing(tmp_path):
    lef = kit.tech_lef_file()
    out = tmp_path / "params.json"
    result = run("params", lef, out)
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1
    line = lines[0]
    assert line.startswith(f"jig_orbit.wires.wire: {lef}: ")
    assert "M2" in line and line.index("M2") < line.index("M3")
    for keyword in KEYWORDS:
        assert keyword in line.split("M3")[0]
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("layer, statement, keyword", [
    ("M2", "RESISTANCE RPERSQ 0.8 ;", "RESISTANCE RPERSQ"),
    ("M3", "EDGECAPACITANCE 0.000045 ;", "EDGECAPACITANCE"),
    ("M3", "CAPACITANCE CPERSQDIST 0.0010 ;", "CAPACITANCE CPERSQDIST"),
])
def test_a_missing_keyword_names_its_layer_and_keyword(tmp_path, layer, statement, keyword):
    path = edited(tmp_path, statement, "")
    with pytest.raises(wire.WireError) as raised:
        wire.read_lef(path)
    message = str(raised.value)
    assert f"{layer} has no {keyword})" in message
    other = "M3" if layer == "M2" else "M2"
    assert f"{other} has no" not in message
    assert [word for word in KEYWORDS if word in message] == [keyword]


def test_a_missing_keyword_stops_the_entry_point_with_one_line(tmp_path):
    path = edited(tmp_path, "EDGECAPACITANCE 0.00005 ;", "")
    out = tmp_path / "params.json"
    result = run("params", path, out)
    assert result.returncode != 0
    assert result.stderr.strip().splitlines() == [f"jig_orbit.wires.wire: {path}: the wire values are missing (M2 has no EDGECAPACITANCE)"]
    assert not out.exists() and not out.with_name(out.name + ".tmp").exists()


def m3(text):
    return block(text, "M3")


GARBLED = {
    "truncated inside M3": (lambda text: text[:text.index("EDGECAPACITANCE 0.000045")], "never closed"),
    "M3 closed by another name": (lambda text: text.replace("END M3\n", "END M4\n"), "closed by END M4"),
    "M3 without its END": (lambda text: text.replace("END M3\n", ""), "closed by END VIA23"),
    "a width that is not a number": (lambda text: text.replace("WIDTH 0.018 ; # min width", "WIDTH 0.0l8 ;", 1), "not a number"),
    "a resistance that is not a number": (lambda text: text.replace("RPERSQ 0.8 ;", "RPERSQ 0,8 ;"), "not a number"),
    "a layer given twice": (lambda text: text.replace("END LIBRARY", m3(text) + "\nEND LIBRARY"), "LAYER M3 is given twice"),
    "a keyword given twice": (lambda text: text.replace("EDGECAPACITANCE 0.00005 ;", "EDGECAPACITANCE 0.00005 ;\n  EDGECAPACITANCE 0.00006 ;"),
                              "EDGECAPACITANCE is given twice"),
    "a value of two words": (lambda text: text.replace("EDGECAPACITANCE 0.00005 ;", "EDGECAPACITANCE 0.00005 0.00006 ;"), "takes one value"),
    "a zero width": (lambda text: text.replace("WIDTH 0.018 ; # min width", "WIDTH 0 ;", 1), "above zero"),
    "a quote never closed": (lambda text: text.replace('FIRSTLASTPITCH 0.045\n    ;\n  " ;', "FIRSTLASTPITCH 0.045"), "never closed"),
    "a statement without its semicolon": (lambda text: text.replace("END LIBRARY", "MANUFACTURINGGRID 0.001"), "no closing semicolon"),
    "no END LIBRARY": (lambda text: text.replace("END LIBRARY", ""), "without END LIBRARY"),
    "no M3": (lambda text: text.replace(m3(text), ""), "no LAYER M3"),
    "M3 not a routing layer": (lambda text: text.replace(m3(text), m3(text).replace("TYPE ROUTING", "TYPE CUT")), "not ROUTING"),
}


@pytest.mark.parametrize("case", list(GARBLED))
def test_a_garbled_lef_fails(tmp_path, case):
    change, expected = GARBLED[case]
    text = (ROOT / TEST_LEF).read_text()
    path = tmp_path / "garbled.lef"
    path.write_text(change(text))
    assert path.read_text() != text
    with pytest.raises(wire.WireError, match=expected):
        wire.read_lef(path)


def test_test_lef_values_match_a_hand_calculation(params):
    # M2: 0.8 ohm/sq / 0.018 um = 44.444 ohm/um, 0.0011 pF/um2 x 0.018 um = 0.0198 fF/um, 0.00005 pF/um = 0.05 fF/um
    # M3: 0.7 ohm/sq / 0.018 um = 38.889 ohm/um, 0.0010 pF/um2 x 0.018 um = 0.018 fF/um, 0.000045 pF/um = 0.045 fF/um
    hand = {"M2": (0.04444444, 0.0198, 0.05), "M3": (0.03888889, 0.018, 0.045)}
    assert set(params["layers"]) == {"M2", "M3"}
    for layer, (r, cg, cc) in hand.items():
        found = params["layers"][layer]
        assert found["width_um"] == pytest.approx(0.018, rel=1e-12)
        assert found["r_kohm_per_um"] == pytest.approx(r, rel=1e-6)
        assert found["cg_ff_per_um"] == pytest.approx(cg, rel=1e-12)
        assert found["cc_ff_per_um"] == pytest.approx(cc, rel=1e-12)
        assert found["cc_ff_per_um"] >= found["cg_ff_per_um"]
    assert params["test_values"] is True
    assert params["source"] == TEST_LEF


def test_test_lef_says_first_that_its_values_are_test_inputs():
    head = (ROOT / TEST_LEF).read_text().splitlines()[:4]
    assert head[0] == "# jig-orbit test values"
    assert all(line.startswith("#") for line in head)
    assert "test inputs" in " ".join(head) and "not figures of the ASAP7 kit" in " ".join(head)


def test_a_lef_without_the_mark_has_no_test_values(tmp_path):
    path = edited(tmp_path, "# jig-orbit test values\n", "# values\n")
    assert wire.read_lef(path)["test_values"] is False


def test_comments_and_quoted_strings_are_tokens_of_their_own(tmp_path):
    quoted = 'PROPERTY LEF58_PITCH "\n  PITCH 0.036 ; # END M2\n  WIDTH 9 ;\n" ; # WIDTH 7 ;\n  # END M2\n'
    path = edited(tmp_path, "  RESISTANCE RPERSQ 0.8 ;\n", f"  {quoted}  RESISTANCE RPERSQ 0.8 ;\n")
    found = wire.read_lef(path)["layers"]["M2"]
    assert found["width_um"] == pytest.approx(0.018)
    assert found["r_kohm_per_um"] == pytest.approx(0.8 / 0.018 / 1000)


def test_params_entry_point_writes_the_source_as_given(tmp_path):
    out = tmp_path / "params.json"
    result = run("params", TEST_LEF, out)
    assert result.returncode == 0, result.stderr
    written = json.loads(out.read_text())
    assert written == wire.read_lef(TEST_LEF)
    assert written["source"] == TEST_LEF


def test_a_path_inside_the_project_is_written_relative_to_it():
    assert wire.portable(ROOT / TEST_LEF) == TEST_LEF
    assert wire.portable(TEST_LEF) == TEST_LEF


# ladder

@pytest.mark.parametrize("sections", [1, 4, 7])
def test_ladder_totals_equal_the_line(params, sections):
    m2 = params["layers"]["M2"]
    built = wire.ladder(m2, 200.0, sections)
    resistance = m2["r_kohm_per_um"] * 200.0
    capacitance = (m2["cg_ff_per_um"] + 2 * m2["cc_ff_per_um"]) * 200.0
    assert len(built.resistances) == sections and len(built.capacitances) == sections + 1
    assert built.resistance == pytest.approx(resistance, rel=1e-12)
    assert built.capacitance == pytest.approx(capacitance, rel=1e-12)
    assert all(value == pytest.approx(resistance / sections, rel=1e-12) for value in built.resistances)


def test_ladder_splits_each_section_half_to_each_node(params):
    m3 = params["layers"]["M3"]
    built = wire.ladder(m3, 50.0, 5)
    section = (m3["cg_ff_per_um"] + 2 * m3["cc_ff_per_um"]) * 50.0 / 5
    assert built.capacitances[0] == pytest.approx(section / 2, rel=1e-12)
    assert built.capacitances[-1] == pytest.approx(section / 2, rel=1e-12)
    assert all(value == pytest.approx(section, rel=1e-12) for value in built.capacitances[1:-1])


def test_unshielded_ladder_keeps_only_the_ground_capacitance(params):
    m2 = params["layers"]["M2"]
    assert wire.ladder(m2, 100.0, 4, shielded=False).capacitance == pytest.approx(m2["cg_ff_per_um"] * 100.0, rel=1e-12)


@pytest.mark.parametrize("length, sections", [(200.0, 0), (200.0, 2.0), (0.0, 4), (-5.0, 4)])
def test_ladder_refuses_what_makes_no_line(params, length, sections):
    with pytest.raises(wire.WireError):
        wire.ladder(params["layers"]["M2"], length, sections)


def test_ladder_refuses_a_layer_without_values():
    with pytest.raises(wire.WireError, match="cc_ff_per_um"):
        wire.ladder({"width_um": 0.018, "r_kohm_per_um": 0.04, "cg_ff_per_um": 0.02}, 100.0, 4)


def test_ladder_netlist_holds_the_ladder_between_the_named_nodes(params):
    m2 = params["layers"]["M2"]
    lines = wire.ladder_netlist(m2, 200.0, 4, "drive", "sink", "m2")
    built = wire.ladder(m2, 200.0, 4)
    resistors = [line.split() for line in lines if line.startswith("r")]
    capacitors = [line.split() for line in lines if line.startswith("c")]
    assert [words[1:3] for words in resistors] == [["drive", "m2_1"], ["m2_1", "m2_2"], ["m2_2", "m2_3"], ["m2_3", "sink"]]
    assert [words[1] for words in capacitors] == ["drive", "m2_1", "m2_2", "m2_3", "sink"]
    assert all(words[2] == "0" for words in capacitors)
    assert sum(float(words[3].rstrip("k")) for words in resistors) == pytest.approx(built.resistance, rel=1e-8)
    assert sum(float(words[3].rstrip("f")) for words in capacitors) == pytest.approx(built.capacitance, rel=1e-8)


# convergence

def fake_delays(monkeypatch, moves):
    """far_delay replaced by delays that move by the given percentages from each doubling to the next."""
    delays, calls = {4: 100.0}, []
    for at, move in enumerate(moves):
        delays[4 * 2 ** (at + 1)] = delays[4 * 2 ** at] * (1 + move / 100)

    def fake(layer_params, length_um, sections, *args):
        calls.append(sections)
        return delays[sections]

    monkeypatch.setattr(wire, "far_delay", fake)
    return calls


@pytest.mark.parametrize("sign", [-1, 1])
def test_doubling_stops_just_past_one_percent(params, monkeypatch, sign):
    calls = fake_delays(monkeypatch, [sign * 1.01, sign * 0.99, sign * 0.5])
    found = wire.converge(params["layers"]["M2"], 200.0, 3.0, 0.6)
    assert calls == [4, 8, 16]
    assert found["sections"] == 16 and found["doublings"] == 2
    assert found["move_pct"] == pytest.approx(0.99, rel=1e-9)
    assert [run["sections"] for run in found["runs"]] == [4, 8, 16]


def test_doubling_converges_at_the_last_doubling(params, monkeypatch):
    calls = fake_delays(monkeypatch, [1.01] * 6 + [0.99])
    found = wire.converge(params["layers"]["M2"], 200.0, 3.0, 0.6)
    assert calls[-1] == 512 and found["sections"] == 512 and found["doublings"] == 7


def test_doubling_raises_at_its_limit(params, monkeypatch):
    calls = fake_delays(monkeypatch, [1.01] * 8)
    with pytest.raises(wire.WireError, match=r"still moves 1\.01 % from 256 to 512 sections after 7 doublings") as raised:
        wire.converge(params["layers"]["M2"], 200.0, 3.0, 0.6)
    assert calls == [4, 8, 16, 32, 64, 128, 256, 512]
    assert "4: 100 ps" in str(raised.value)


def test_m2_line_converges_in_ngspice(params):
    found = wire.converge(params["layers"]["M2"], 200.0, 3.0, 0.6)
    delays = [run["delay_ps"] for run in found["runs"]]
    assert found["runs"][-1]["sections"] == found["sections"]
    assert wire.move_pct(delays[-2], delays[-1]) < wire.MOVE_PCT
    assert all(wire.move_pct(before, after) >= wire.MOVE_PCT for before, after in zip(delays[:-2], delays[1:-1]))
    assert found["sections"] == 8


def test_converge_entry_point_writes_its_runs(tmp_path):
    params = tmp_path / "params.json"
    assert run("params", TEST_LEF, params).returncode == 0
    out = tmp_path / "converge.json"
    result = run("converge", params, "--layer", "M2", "--length", 200, "--driver-kohm", 3.0, "--load-ff", 0.6, out)
    assert result.returncode == 0, result.stderr
    written = json.loads(out.read_text())
    assert written["layer"] == "M2" and written["length_um"] == 200.0
    assert written["driver_kohm"] == 3.0 and written["load_ff"] == 0.6 and written["slew_ps"] == 40.0
    assert written["sections"] == written["runs"][-1]["sections"]
    assert written["doublings"] == len(written["runs"]) - 1
    assert written["test_values"] is True


def test_converge_entry_point_refuses_an_unknown_layer(tmp_path):
    params = tmp_path / "params.json"
    assert run("params", TEST_LEF, params).returncode == 0
    out = tmp_path / "converge.json"
    result = run("converge", params, "--layer", "M7", "--length", 200, "--driver-kohm", 3.0, "--load-ff", 0.6, out)
    assert result.returncode != 0
    assert result.stderr.strip().splitlines() == [f"jig_orbit.wires.wire: {params}: has no layer M7"]
    assert not out.exists()


# hand calculation: a distributed RC line driven by a step reaches 50 % at its far end after 0.38 RC

HAND_FACTOR = 0.38
HAND_TOLERANCE = 0.03
STEP_SLEW = 0.1


def test_step_response_of_the_converged_ladder_is_0_38_rc(params):
    m2 = params["layers"]["M2"]
    found = wire.converge(m2, 200.0, 0.0, 0.0, slew_ps=STEP_SLEW)
    built = wire.ladder(m2, 200.0, found["sections"])
    rc = built.resistance * built.capacitance
    delay = found["runs"][-1]["delay_ps"]
    assert delay / (HAND_FACTOR * rc) == pytest.approx(1.0, abs=HAND_TOLERANCE)


def test_one_pi_section_misses_the_hand_figure(params):
    # the near half of a single pi section sits on the ideal source, so the far end sees R into C/2 (0.35 RC)
    m2 = params["layers"]["M2"]
    built = wire.ladder(m2, 200.0, 1)
    delay = wire.far_delay(m2, 200.0, 1, 0.0, 0.0, STEP_SLEW)
    assert abs(delay / (HAND_FACTOR * built.resistance * built.capacitance) - 1.0) > HAND_TOLERANCE
