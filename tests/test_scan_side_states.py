import dataclasses
from pathlib import Path

import pytest

from jig_orbit.engine import cells, config, kit, spice
from jig_orbit.tables.constraints import ConstraintTask, constraint_table
from jig_orbit.views import liberty

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "lib" / "jig_orbit_tt_0p70v_25c.lib"
CELL = "SDFHx1_ASAP7_75t_R"
CORNER = "tt_0p70v_25c"
SLEW = 320.0
LOAD = 0.72
BOUND = 2.0  # ps, worst error against direct runs where 5 % is smaller


def held(monkeypatch, pin, other, level):
    """The product's checks, with the check of `pin` run in one side state: `other` held at `level`, the select pin
    at the level that routes `pin`."""
    product = cells.checks

    def checks(cell):
        select = 1 if pin == cell["scan_in"] else 0
        state = (((cell["scan_enable"], select), (other, level)),)
        return [dataclasses.replace(check, variants=state) if check.pin == pin else check for check in product(cell)]

    monkeypatch.setattr(cells, "checks", checks)


def written(table_name, pin, timing_type):
    cell = liberty.read(LIBRARY).cells[CELL]
    [timing] = [timing for timing in cell.timing if timing.pin == pin and timing.timing_type == timing_type]
    table = timing.tables[table_name]
    return table.values[table.index_1.index(SLEW)][table.index_2.index(SLEW)]


# the written table against the worse level of the other data pin

@pytest.mark.parametrize("kind, data_edge", [("hold", "fall"), ("setup", "rise")])
def test_si_check_covers_both_levels_of_d(kind, data_edge, monkeypatch, tmp_path):
    header = tuple(kit.read_header().items())
    corner = config.corner(CORNER)
    cell = config.cell(CELL)
    found = {}
    for level in (0, 1):
        held(monkeypatch, cell["scan_in"], cell["data"], level)
        task = ConstraintTask(CELL, corner, header, kind, data_edge, (SLEW,), (SLEW,), LOAD, pin=cell["scan_in"])
        runner = spice.Runner(tmp_path / f"run{level}", tmp_path / f"cache{level}")
        found[level] = constraint_table(runner, task)["values"][0][0]

    value = written(f"{data_edge}_constraint", cell["scan_in"], f"{kind}_rising")
    larger = max(found.values())
    assert value >= larger - BOUND, (f"SI {kind} {data_edge} at {SLEW:g} ps data and clock slew: written {value:.3f} ps, "
                                     f"searched {found[0]:.3f} ps with D low and {found[1]:.3f} ps with D high")


def test_scan_flop_checks_run_both_levels_of_the_other_data_pin():
    cell = config.cell(CELL)
    data, scan, select = cell["data"], cell["scan_in"], cell["scan_enable"]
    for check in cells.checks(cell):
        states = [dict(variant) for variant in check.variants]
        if check.pin == data:
            assert states == [{select: 0, scan: 0}, {select: 0, scan: 1}]
        elif check.pin == scan:
            assert states == [{select: 1, data: 0}, {select: 1, data: 1}]
        else:
            assert states == [{data: 0, scan: 1}, {data: 1, scan: 0}]
