import re

import pytest

from jig_orbit.engine import pending

RUN = "own:figures:wire_coupled:sample/tt_0p70v_25c/DFFHQNx2_ASAP7_75t_R/CLK-QN"
NEAR, FAR = f"{RUN}/rise/M2/10um/quiet", f"{RUN}/rise/M2/500um/quiet"
OTHER = "own:figures:wire_coupled:release/tt_0p70v_25c/DFFHQNx2_ASAP7_75t_R/CLK-QN/rise/M2/500um/quiet"


class Refused(Exception):
    pass


# row keys

def test_keys_are_the_first_word_of_each_row(tmp_path):
    path = tmp_path / "pending"
    path.write_text(f"# open items\n\n{NEAR}  the reduced model misses by slew +5.65 %\n   \n  # indented note\n{FAR}\n"
                    f"\t{OTHER}   a reason, with (run \"make sample\")\n")
    assert pending.keys(path, Refused) == {NEAR, FAR, OTHER}


def test_an_empty_list_has_no_keys(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# nothing open\n")
    assert pending.keys(path, Refused) == set()


def test_a_missing_list_is_named(tmp_path):
    path = tmp_path / "signoff" / "pendng"
    with pytest.raises(Refused, match=f"^{re.escape(str(path))}: No such file or directory$"):
        pending.keys(path, Refused)


def test_a_folder_is_not_a_list(tmp_path):
    with pytest.raises(Refused, match=f"^{re.escape(str(tmp_path))}: Is a directory$"):
        pending.keys(tmp_path, Refused)


def test_a_list_that_is_not_text_is_named(tmp_path):
    path = tmp_path / "pending"
    path.write_bytes(b"\xff\xfe\x00own:views:interconnect\n")
    with pytest.raises(Refused, match=f"^{re.escape(str(path))}: not text$"):
        pending.keys(path, Refused)


# problem lines

def test_a_listed_miss_passes():
    assert pending.problems({FAR}, {NEAR, FAR}, {FAR}, "pending") == []


def test_a_miss_that_is_not_listed_fails():
    assert pending.problems({FAR}, {NEAR, FAR}, {NEAR + "x"}, "pending") == [f"{FAR} misses and is not in pending"]


def test_a_listed_key_of_the_run_that_passes_fails():
    assert pending.problems(set(), {NEAR, FAR}, {NEAR}, "pending") == [f"{NEAR} stands in pending, but no longer misses; remove the row"]


def test_a_listed_key_of_another_run_is_left_alone():
    assert pending.problems({FAR}, {NEAR, FAR}, {FAR, OTHER}, "pending") == []
    assert pending.problems(set(), {NEAR, FAR}, {OTHER}, "pending") == []


@pytest.mark.parametrize("order", [1, -1])
def test_the_lines_keep_one_order_whatever_the_inputs(order):
    missed = [FAR, NEAR][::order]
    scope = [NEAR, FAR, f"{RUN}/fall/M2/10um/quiet", f"{RUN}/fall/M2/500um/quiet"][::order]
    listed = [f"{RUN}/fall/M2/500um/quiet", f"{RUN}/fall/M2/10um/quiet", OTHER][::order]
    assert pending.problems(missed, scope, listed, "pending") == [
        f"{NEAR} misses and is not in pending",
        f"{FAR} misses and is not in pending",
        f"{RUN}/fall/M2/10um/quiet stands in pending, but no longer misses; remove the row",
        f"{RUN}/fall/M2/500um/quiet stands in pending, but no longer misses; remove the row",
    ]
