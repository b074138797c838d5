import re
from pathlib import Path

import pytest

from jig_orbit.views import liberty

ROOT = Path(__file__).resolve().parent.parent
SAMPLE_LIB = ROOT / "lib" / "jig_orbit_sample_tt_0p70v_25c.lib"
BAD = ROOT / "tests" / "cases" / "bad_input"
FLOP = "DFFHQNx2_ASAP7_75t_R"
INVERTER = "INVx1_ASAP7_75t_R"


def edited(tmp_path, old, new, source=SAMPLE_LIB, count=1):
    text = source.read_text()
    assert text.count(old) >= count, old
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new, count))
    return path


def first_value(text, cell, table):
    """(start, end) of the first number of a table's values in a cell."""
    at = text.index(f"{table} (", text.index(f"cell ({cell})"))
    start = text.index('"', text.index("values (", at)) + 1
    return start, text.index(",", start)


def with_value(tmp_path, word, cell=INVERTER, table="cell_rise"):
    text = SAMPLE_LIB.read_text()
    start, end = first_value(text, cell, table)
    path = tmp_path / "value.lib"
    path.write_text(text[:start] + word + text[end:])
    return path


# good input

def test_the_sample_library_reads_as_written():
    library = liberty.read(SAMPLE_LIB)
    assert list(library.cells) == [FLOP, INVERTER]
    assert library.operating_conditions == ("tt_0p70v_25c",)
    assert library.nominal == {"nom_voltage": 0.7, "nom_temperature": 25.0}
    assert "from run 'make sample'" in library.comment
    assert liberty.corner(library).name == "tt_0p70v_25c"

    flop = library.cells[FLOP]
    assert {name: pin.direction for name, pin in flop.pins.items()} == {"CLK": "input", "D": "input", "QN": "output"}
    assert flop.pins["D"].capacitances == {"capacitance": 0.545158, "rise_capacitance": 0.545158, "fall_capacitance": 0.54452}
    [delay] = [timing for timing in flop.timing if timing.timing_type == "rising_edge"]
    assert (delay.pin, delay.related_pin) == ("QN", "CLK")
    assert set(delay.tables) == {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}
    table = delay.tables["cell_rise"]
    assert table.variables == ("input_net_transition", "total_output_net_capacitance")
    assert len(table.values) == len(table.index_1) and {len(row) for row in table.values} == {len(table.index_2)}

    # the first number of the text is the first number of the table
    text = SAMPLE_LIB.read_text()
    start, end = first_value(text, FLOP, "cell_rise")
    assert table.values[0][0] == float(text[start:end])


def test_a_table_without_its_own_index_takes_the_template_index(tmp_path):
    text = SAMPLE_LIB.read_text()
    at = text.index("cell_rise (", text.index(f"cell ({INVERTER})"))
    found = re.compile(r'\s*index_1 \("[^"]*"\);').search(text, at)
    path = tmp_path / "template.lib"
    path.write_text(text[:found.start()] + text[found.end():])
    table = liberty.read(path).cells[INVERTER].timing[0].tables["cell_rise"]
    assert table.index_1 == [5.0, 10.0, 20.0, 30.0, 40.0, 60.0, 80.0, 120.0, 160.0, 240.0, 320.0]


def test_a_rewritten_file_is_read_again(tmp_path):
    path = tmp_path / "again.lib"
    path.write_text(SAMPLE_LIB.read_text())
    assert liberty.read(path).nominal["nom_voltage"] == 0.7
    path.write_text(SAMPLE_LIB.read_text().replace("nom_voltage : 0.7;", "nom_voltage : 0.70001;"))
    assert liberty.read(path).nominal["nom_voltage"] == 0.70001


# units

@pytest.mark.parametrize("old, new, named", [
    ('time_unit : "1ps";', 'time_unit : "1ns";', "time_unit is 1ns, not 1ps"),
    ('time_unit : "1ps";', "", "time_unit is missing, not 1ps"),
    ("capacitive_load_unit (1,ff);", "capacitive_load_unit (1,pf);", "capacitive_load_unit is 1pf, not 1ff"),
    ("capacitive_load_unit (1,ff);", "capacitive_load_unit (10,ff);", "capacitive_load_unit is 10ff, not 1ff"),
    ("capacitive_load_unit (1,ff);", "", "capacitive_load_unit is missing, not 1ff"),
])
def test_a_unit_other_than_the_writer_gives_is_refused(tmp_path, old, new, named):
    path = edited(tmp_path, old, new)
    with pytest.raises(liberty.LibertyError, match=re.escape(f"{path}: {named}")):
        liberty.read(path)


def test_the_committed_picofarad_case_is_refused():
    with pytest.raises(liberty.LibertyError, match="capacitive_load_unit is 1pf"):
        liberty.read(BAD / "picofarad.lib")


# numbers

@pytest.mark.parametrize("word, named", [
    ("fast", "values holds 'fast', not a number"),
    ("nan", "values holds nan, not a finite number"),
    ("inf", "values holds inf, not a finite number"),
    ("-inf", "values holds -inf, not a finite number"),
    ("1e999", "values holds 1e999, not a finite number"),
])
def test_a_table_value_that_is_no_finite_number_names_the_file_and_table(tmp_path, word, named):
    path = with_value(tmp_path, word)
    with pytest.raises(liberty.LibertyError, match=re.escape(f"{path}: {INVERTER} A to Y cell_rise: {named}")):
        liberty.read(path)


def test_a_value_just_inside_the_range_of_a_float_reads(tmp_path):
    path = with_value(tmp_path, "1e308")
    assert liberty.read(path).cells[INVERTER].timing[0].tables["cell_rise"].values[0][0] == 1e308


def test_a_value_in_the_last_table_of_the_file_is_checked(tmp_path):
    path = with_value(tmp_path, "nan", INVERTER, "fall_transition")
    with pytest.raises(liberty.LibertyError, match="fall_transition: values holds nan"):
        liberty.read(path)


def test_the_committed_word_and_nan_cases_are_refused():
    with pytest.raises(liberty.LibertyError, match=f"{INVERTER} A to Y cell_rise: values holds 'fast'"):
        liberty.read(BAD / "word_in_table.lib")
    with pytest.raises(liberty.LibertyError, match=f"{FLOP} CLK to QN cell_rise: values holds nan"):
        liberty.read(BAD / "nan_in_table.lib")


def with_index(tmp_path, old, new):
    """The inverter's cell_rise index_1 with `old` in it replaced by `new`."""
    text = SAMPLE_LIB.read_text()
    at = text.index("index_1 (", text.index(f"cell ({INVERTER})"))
    end = text.index(";", at)
    assert old in text[at:end]
    path = tmp_path / "index.lib"
    path.write_text(text[:at] + text[at:end].replace(old, new, 1) + text[end:])
    return path


@pytest.mark.parametrize("new, named", [
    ("40, 40,", "index_1 is not a rising list of numbers"),
    ("40, 39.999,", "index_1 is not a rising list of numbers"),
    ("forty, 60,", "index_1 holds 'forty', not a number"),
])
def test_an_index_that_does_not_rise_or_holds_a_word_is_refused(tmp_path, new, named):
    path = with_index(tmp_path, "40, 60,", new)
    with pytest.raises(liberty.LibertyError, match=re.escape(f"{INVERTER} A to Y cell_rise: {named}")):
        liberty.read(path)


def test_an_index_that_just_rises_reads(tmp_path):
    path = with_index(tmp_path, "40, 60,", "40, 40.001,")
    assert liberty.read(path).cells[INVERTER].timing[0].tables["cell_rise"].index_1[5] == 40.001


def test_a_short_row_is_refused(tmp_path):
    text = SAMPLE_LIB.read_text()
    start, end = first_value(text, INVERTER, "cell_rise")
    path = tmp_path / "short.lib"
    path.write_text(text[:start] + text[end + 2:])
    with pytest.raises(liberty.LibertyError, match=f"{INVERTER} A to Y cell_rise: values is not 11 rows"):
        liberty.read(path)


@pytest.mark.parametrize("old, new, named", [
    ("capacitance : 0.545158;", "capacitance : big;", "D: capacitance is 'big', not a number"),
    ("rise_capacitance : 0.545158;", "rise_capacitance : nan;", "D: rise_capacitance is nan, not a finite number"),
    ("nom_voltage : 0.7;", "nom_voltage : 0.7.1;", "nom_voltage is '0.7.1', not a number"),
])
def test_an_attribute_that_is_no_finite_number_is_refused(tmp_path, old, new, named):
    path = edited(tmp_path, old, new)
    with pytest.raises(liberty.LibertyError, match=re.escape(named)):
        liberty.read(path)


# structure

def test_a_missing_index_is_named(tmp_path):
    text = SAMPLE_LIB.read_text()
    at = text.index("cell_rise (", text.index(f"cell ({INVERTER})"))
    found = re.compile(r'\s*index_2 \("[^"]*"\);').search(text, at)
    text = text[:found.start()] + text[found.end():]
    # the table's template gives the index no more
    text = text[:at] + text[at:].replace("cell_rise (delay_template_11x12)", "cell_rise (no_template)", 1)
    path = tmp_path / "index.lib"
    path.write_text(text)
    with pytest.raises(liberty.LibertyError, match=f"{INVERTER} A to Y cell_rise: has no index_2"):
        liberty.read(path)


def test_a_cell_given_twice_is_refused(tmp_path):
    text = SAMPLE_LIB.read_text()
    begin = text.index(f"  cell ({INVERTER})")
    end = text.rindex("}")
    path = tmp_path / "twice.lib"
    path.write_text(text[:end] + text[begin:end] + text[end:])
    with pytest.raises(liberty.LibertyError, match=f"cell {INVERTER} is given twice"):
        liberty.read(path)


def test_a_missing_or_cut_file_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="none.lib: No such file"):
        liberty.read(tmp_path / "none.lib")
    cut = tmp_path / "cut.lib"
    cut.write_text(SAMPLE_LIB.read_text()[:5000])
    with pytest.raises(liberty.LibertyError, match="cut.lib: liberty-parser cannot read it"):
        liberty.read(cut)


@pytest.mark.parametrize("old, new, named", [
    ("operating_conditions (tt_0p70v_25c) {", "operating_conditions (tt_0p70v_25c) {\n  }\n  operating_conditions (tt_0p70v_125c) {",
     "holds 2 operating conditions, not one"),
    ("operating_conditions (tt_0p70v_25c)", "operating_conditions (tt_0p71v_25c)", "no corner tt_0p71v_25c"),
])
def test_the_corner_needs_one_known_operating_condition(tmp_path, old, new, named):
    library = liberty.read(edited(tmp_path, old, new))
    with pytest.raises(liberty.LibertyError, match=named):
        liberty.corner(library)


# comparison of two libraries

def scaled_value(tmp_path, name, cell, table, factor=None, shift=None):
    text = SAMPLE_LIB.read_text()
    start, end = first_value(text, cell, table)
    old = float(text[start:end])
    new = old * factor if factor is not None else old + shift
    path = tmp_path / name
    path.write_text(text[:start] + f"{new:.6g}" + text[end:])
    return path, old


def test_a_changed_delay_and_constraint_are_found_at_their_entry(tmp_path):
    delay, old = scaled_value(tmp_path, "delay.lib", INVERTER, "cell_rise", factor=1.01)
    rows = liberty.differences(liberty.read(SAMPLE_LIB), liberty.read(delay))
    found = liberty.worst(rows)["delay"]
    assert (found["cell"], found["table"], found["before"]) == (INVERTER, "cell_rise", old)
    assert found["change"] == pytest.approx(1.0, abs=1e-3)
    constraint, old = scaled_value(tmp_path, "constraint.lib", FLOP, "rise_constraint", shift=-0.3)
    found = liberty.worst(liberty.differences(liberty.read(SAMPLE_LIB), liberty.read(constraint)))["constraint"]
    assert found["change"] == pytest.approx(-0.3, abs=1e-5) and found["table"] == "rise_constraint"


def test_the_worst_change_is_the_larger_in_both_orders():
    small = {"kind": "delay", "change": 0.2}
    large = {"kind": "delay", "change": -0.5}
    assert liberty.worst([small, large])["delay"] is large
    assert liberty.worst([large, small])["delay"] is large


def test_a_cell_missing_from_the_second_library_is_named(tmp_path):
    text = SAMPLE_LIB.read_text()
    start = text.index(f"cell ({INVERTER})")
    path = tmp_path / "no_inverter.lib"
    path.write_text(text[:start] + text[start:].replace(f"cell ({INVERTER})", "cell (OTHERx1_ASAP7_75t_R)", 1))
    with pytest.raises(liberty.LibertyError, match=f"has no cell {INVERTER}"):
        liberty.differences(liberty.read(SAMPLE_LIB), liberty.read(path))


def test_the_comparison_command_fails_on_a_missing_library(tmp_path, capsys):
    assert liberty.main([str(SAMPLE_LIB), str(tmp_path / "none.lib")]) == 1
    assert "none.lib" in capsys.readouterr().err
    assert liberty.main([str(SAMPLE_LIB), str(SAMPLE_LIB)]) == 0
