import re
from pathlib import Path

import pytest

from jig_orbit.engine import kit

CASES = Path(__file__).resolve().parent / "cases"
MISSING = "NOSUCHx1_ASAP7_75t_R"


# broken headers

def test_broken_group():
    path = CASES / "header_broken_group.lib"
    with pytest.raises(kit.KitError, match="does not parse") as error:
        kit.read_header(path)
    assert str(path) in str(error.value)


def test_missing_value():
    with pytest.raises(kit.KitError, match="no slew_derate_from_library") as error:
        kit.read_header(CASES / "header_no_derate.lib")
    assert "header_no_derate.lib" in str(error.value)


def test_garbled_time_unit():
    with pytest.raises(kit.KitError, match="time_unit is '1p#s'"):
        kit.read_header(CASES / "header_bad_time_unit.lib")


# names the kit lacks

def test_unknown_cell():
    with pytest.raises(kit.KitError, match=f"no subcircuit {MISSING}"):
        kit.prepare_netlist(MISSING)
    with pytest.raises(kit.KitError, match=f"no MACRO {MISSING}"):
        kit.area(MISSING)


def test_inputs_are_checked_before_any_run(monkeypatch):
    kit.check_inputs(["INVx1_ASAP7_75t_R"])
    with pytest.raises(kit.KitError, match=f"no subcircuit {MISSING}"):
        kit.check_inputs(["INVx1_ASAP7_75t_R", MISSING])
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    with pytest.raises(kit.KitError, match="/nonexistent/asap7/netlist/asap7sc7p5t_28_R.sp: the cell netlist is missing"):
        kit.check_inputs(["INVx1_ASAP7_75t_R"])


def test_unknown_kit():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.root("nokit")


# the real kit

def test_inverter_netlist():
    text = kit.prepare_netlist("INVx1_ASAP7_75t_R")
    assert "W=" not in text
    devices = [line for line in text.splitlines() if re.search(r"\s[np]mos_\w+\s", line)]
    assert len(devices) == 2
    assert all(line.startswith("N") for line in devices)
    for name in ("PM_INVx1_ASAP7_75t_R%A", "PM_INVx1_ASAP7_75t_R%Y"):
        assert f".subckt {name} " in text


def test_real_header():
    header = kit.read_header()
    assert header["nom_voltage"] == 0.7
    for edge in ("rise", "fall"):
        assert header[f"input_threshold_pct_{edge}"] == 50
        assert header[f"output_threshold_pct_{edge}"] == 50
        assert header[f"slew_lower_threshold_pct_{edge}"] == 10
        assert header[f"slew_upper_threshold_pct_{edge}"] == 90
    assert header["slew_derate_from_library"] == 1
    assert header["time_unit"] == "1ps"


def test_flop_area():
    assert kit.area("DFFHQNx2_ASAP7_75t_R") == pytest.approx(1.134 * 0.27)


def test_header_without_groups():
    values = kit.read_header(CASES / "header_only.lib")
    assert values["nom_voltage"] == 0.7
    assert values["time_unit"] == "1ps"


def test_deck_refuses_edge_dependent_thresholds():
    from jig_orbit.engine import config, decks

    corner = config.corner("tt_0p70v_25c")
    header = kit.read_header()
    decks.render("edge", "INVx1_ASAP7_75t_R", corner, header, ["A"], ["Y"])
    for key in ("input_threshold_pct_fall", "output_threshold_pct_fall"):
        for value in (49.0, 51.0):
            with pytest.raises(kit.KitError, match="differ for rise and fall"):
                decks.render("edge", "INVx1_ASAP7_75t_R", corner, header | {key: value}, ["A"], ["Y"])


def test_netlists_prepared_by_two_workers_at_once_do_not_collide(tmp_path, monkeypatch):
    import multiprocessing

    from jig_orbit.engine import decks

    monkeypatch.setattr(decks, "BUILD_NETLIST", tmp_path / "netlist")
    context = multiprocessing.get_context("fork")
    with context.Pool(4) as pool:
        found = pool.map(decks.netlist_path, ["DFFHQNx2_ASAP7_75t_R"] * 8)
    assert len(set(found)) == 1 and ".subckt DFFHQNx2_ASAP7_75t_R" in found[0].read_text()
    assert not list((tmp_path / "netlist").glob("*.tmp"))
