import subprocess
from pathlib import Path

import pytest

GATES = Path(__file__).resolve().parent.parent / ".ci" / "accuracy-gates"


def gates(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return subprocess.run([str(GATES), str(path)], capture_output=True, text=True)


@pytest.mark.parametrize("row, code", [
    ("jig-orbit:arcs:DFFHQNx2_ASAP7_75t_R/tt_0p56v_m40c/delay  misses by 6 %", 1),
    ("jig-orbit:reference  median 30 %", 1),
    ("sample:arcs  a miss", 1),
    ("own:accuracy:paths  timed paths miss", 1),
    ("jig-orbit:arcs:DFFHQNx2_ASAP7_75t_R/tt_0p56v_m40c/run  tool: signoff's deck finds no operating point", 0),
    ("jig-orbit:arcs:DFFHQNx2_ASAP7_75t_R/tt_0p56v_m40c/run  the tool: is named later", 1),
    ("jig-orbit:liberty:DFFLQx4_ASAP7_75t_R/tt_0p56v_m40c/present  not characterised", 0),
    ("own:figures:arcs_like  not a gate", 0),
    ("# jig-orbit:arcs  a comment", 0),
])
def test_an_accuracy_gate_in_the_pending_list_fails(tmp_path, row, code):
    found = gates(tmp_path, "# pending\n" + row + "\n")
    assert found.returncode == code, found.stderr


def test_a_missing_pending_list_fails(tmp_path):
    found = subprocess.run([str(GATES), str(tmp_path / "none")], capture_output=True, text=True)
    assert found.returncode == 2 and "cannot be read" in found.stderr
