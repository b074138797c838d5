from pathlib import Path

import pytest

from jig_orbit.engine import config

GOOD = config.CONFIG / "corners.toml"
CASES = Path(__file__).resolve().parent / "cases"


def write(tmp_path, text, name="corners.toml"):
    path = tmp_path / name
    path.write_text(text)
    return path


def entry(name, supply, temp):
    return f'[[corner]]\nname = "{name}"\nsupply = {supply}\ntemp = {temp}\n'


# corner list

def test_the_project_corner_list():
    corners, fit, sample = config.corners(GOOD)
    assert len(corners) == 16 and len(fit) == 9 and len(sample) == 6
    assert sorted({corner.vdd for corner in corners.values()}) == [0.56, 0.63, 0.7, 0.77]
    assert sorted({corner.temp for corner in corners.values()}) == [-55, -40, 25, 125]
    assert corners["tt_0p56v_m55c"].extrapolated and not corners["tt_0p56v_m40c"].extrapolated


def test_supply_is_a_factor_of_the_header_nominal():
    corners = config.corners(GOOD)[0]
    assert corners["tt_0p63v_125c"] == config.Corner("tt_0p63v_125c", 0.63, 125.0)
    assert corners["tt_0p77v_m40c"].vdd == 0.77


def test_header_with_another_nominal_stops_at_the_first_corner():
    with pytest.raises(config.ConfigError) as error:
        config.corners(GOOD, CASES / "header_0p75v.lib")
    text = str(error.value)
    assert "corner tt_0p56v_m55c" in text and "0.8 x 0.75 V" in text and "tt_0p60v_m55c" in text


def test_unreadable_header_stops(tmp_path):
    with pytest.raises(config.ConfigError, match="none.lib"):
        config.corners(GOOD, tmp_path / "none.lib")


def test_duplicate_corner_fails(tmp_path):
    with pytest.raises(config.ConfigError, match="tt_0p70v_25c is listed twice"):
        config.corners(write(tmp_path, entry("tt_0p70v_25c", 1.0, 25) * 2))


def test_missing_corner_of_the_grid_fails(tmp_path):
    text = GOOD.read_text().replace(entry("tt_0p63v_m40c", 0.9, -40), "")
    assert text != GOOD.read_text()
    with pytest.raises(config.ConfigError, match="lacks tt_0p63v_m40c$"):
        config.corners(write(tmp_path, text))


def test_fit_set_naming_a_missing_corner_fails(tmp_path):
    text = 'fit = ["tt_0p70v_25c", "tt_0p77v_125c"]\n' + entry("tt_0p70v_25c", 1.0, 25)
    with pytest.raises(config.ConfigError, match="tt_0p77v_125c"):
        config.corners(write(tmp_path, text))


def test_fit_set_naming_a_corner_twice_fails(tmp_path):
    text = 'fit = ["tt_0p70v_25c", "tt_0p70v_25c"]\n' + entry("tt_0p70v_25c", 1.0, 25)
    with pytest.raises(config.ConfigError, match="twice"):
        config.corners(write(tmp_path, text))


@pytest.mark.parametrize("supply, temp, found", [(1.1, 25, "tt_0p77v_25c"), (0.9, 25, "tt_0p63v_25c"), (1.0, 24, "tt_0p70v_24c")])
def test_name_that_does_not_match_its_conditions_fails(tmp_path, supply, temp, found):
    with pytest.raises(config.ConfigError, match=f"corner tt_0p70v_25c .* would be named {found}"):
        config.corners(write(tmp_path, entry("tt_0p70v_25c", supply, temp)))


@pytest.mark.parametrize("text, message", [
    ('[[corner]]\nname = "tt_0p70v_25c"\nvdd = 0.7\ntemp = 25\n', "needs exactly name, supply"),
    ('[[corner]]\nname = "tt_0p70v_25c"\ntemp = 25\n', "needs exactly name, supply"),
    ('[[corner]]\nname = "tt_0p70v_25c"\nsupply = "1.0"\ntemp = 25\n', "positive supply factor"),
    ('[[corner]]\nname = "tt_0p70v_25c"\nsupply = 0\ntemp = 25\n', "positive supply factor"),
    ('[[corner]]\nname = "tt_0p70v_25c"\nsupply = 1.0\ntemp = true\n', "positive supply factor"),
    ('fits = ["tt_0p70v_25c"]\n' + entry("tt_0p70v_25c", 1.0, 25), "unknown key fits"),
    ('fit = "tt_0p70v_25c"\n' + entry("tt_0p70v_25c", 1.0, 25), "fit is not a list of corner names"),
])
def test_garbled_corner_entries_fail(tmp_path, text, message):
    with pytest.raises(config.ConfigError, match=message):
        config.corners(write(tmp_path, text))


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(config.ConfigError, match="none.toml"):
        config.corners(tmp_path / "none.toml")
    with pytest.raises(config.ConfigError, match="corners.toml"):
        config.corners(write(tmp_path, "[[corner]\nname = "))


# cell roles

FLOP = {"kind": "flop", "clock": "CLK", "active": "rise", "data": "D", "output": "QN", "inverted": True, "loads": "x2"}
GATE = {"kind": "clock_gate", "clock": "CLK", "active": "rise", "enable": "ENA", "test": "SE", "output": "GCLK", "loads": "x2"}


def cell_list(tmp_path, roles, name="DFFHQNx2_ASAP7_75t_R"):
    def toml(value):
        if isinstance(value, bool):
            return "true" if value else "false"
        return f'"{value}"' if isinstance(value, str) else str(value)
    lines = [f"[cell.{name}]"] + [f"{key} = {toml(value)}" for key, value in roles.items() if value is not None]
    return write(tmp_path, "\n".join(lines) + "\n", "cells.toml")


def test_the_project_cell_list():
    assert len(config.cells()) == 7


def test_good_roles_pass(tmp_path):
    assert config.cells(cell_list(tmp_path, FLOP))["DFFHQNx2_ASAP7_75t_R"] == FLOP
    assert config.cells(cell_list(tmp_path, GATE, "ICGx2_ASAP7_75t_R"))["ICGx2_ASAP7_75t_R"] == GATE


@pytest.mark.parametrize("change, message", [
    ({"active": "rising"}, "active is 'rising', not rise or fall"),
    ({"active": None}, "needs the role active"),
    ({"data": None}, "needs the role data"),
    ({"inverted": "yes"}, "inverted is 'yes', not true or false"),
    ({"inverted": 1}, "inverted is 1, not true or false"),
    ({"loads": "x5"}, "loads is 'x5', not one of"),
    ({"enable": "ENA"}, "enable is not a role of a flop"),
    ({"polarity": "high"}, "polarity is not a role of a flop"),
    ({"data": "CLK"}, "two roles name the same pin"),
    ({"output": 1}, "1 is not a pin name"),
    ({"output": "Q N"}, "'Q N' is not a pin name"),
    ({"kind": "flipflop"}, "unknown kind 'flipflop'"),
])
def test_garbled_roles_fail(tmp_path, change, message):
    path = cell_list(tmp_path, FLOP | change)
    with pytest.raises(config.ConfigError, match=message) as error:
        config.cells(path)
    assert str(error.value).startswith(f"{path}: DFFHQNx2_ASAP7_75t_R: ")


def test_falling_clock_gate_fails(tmp_path):
    with pytest.raises(config.ConfigError, match="only a clock gate for rising edges"):
        config.cells(cell_list(tmp_path, GATE | {"active": "fall"}, "ICGx2_ASAP7_75t_R"))


def test_cell_name_of_another_flavour_fails(tmp_path):
    with pytest.raises(config.ConfigError, match="not a cell name of the kit's R flavour"):
        config.cells(cell_list(tmp_path, FLOP, "DFFHQNx2_ASAP7_75t_L"))


# results files

def test_results_reader(tmp_path):
    assert config.read_results(CASES / "INVx1_ASAP7_75t_R.json")["cell"] == "INVx1_ASAP7_75t_R"
    path = write(tmp_path, '{"cell": "INVx1_ASAP7_75t_R", "corner"', "cut.json")
    with pytest.raises(config.ConfigError, match=f"{path}: not valid JSON"):
        config.read_results(path)
    path = write(tmp_path, '{"cell": "INVx1_ASAP7_75t_R"}', "short.json")
    with pytest.raises(config.ConfigError, match=f"{path}: no corner"):
        config.read_results(path)
    with pytest.raises(config.ConfigError, match="none.json"):
        config.read_results(tmp_path / "none.json")
