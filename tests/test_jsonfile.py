import json

import pytest

from jig_orbit.engine import jsonfile


class CaseError(Exception):
    pass


@pytest.mark.parametrize("text, named", [
    ('{"residual_ps": NaN}', "NaN"),
    ('{"residual_ps": Infinity}', "Infinity"),
    ('{"residual_ps": -Infinity}', "-Infinity"),
    ('{"residual_ps": 1e999}', "1e999"),
    ('{"residual_ps": [1.0, -1e400]}', "-1e400"),
])
def test_a_number_that_is_not_finite_is_refused_with_the_path(tmp_path, text, named):
    path = tmp_path / "fit.json"
    path.write_text(text)
    with pytest.raises(CaseError, match=f"{path}: {named} is not a finite number"):
        jsonfile.read(path, CaseError)


def test_the_largest_floats_and_long_integers_read(tmp_path):
    path = tmp_path / "fit.json"
    path.write_text('{"large": 1e308, "small": -1e308, "tiny": 5e-324, "whole": 100000000000000000000000}')
    assert jsonfile.read(path, CaseError) == {"large": 1e308, "small": -1e308, "tiny": 5e-324, "whole": 10 ** 23}


def test_garbled_and_missing_files_keep_the_wording_of_the_caller(tmp_path):
    path = tmp_path / "cut.json"
    path.write_text('{"cell": ')
    with pytest.raises(CaseError, match=f"{path}: not JSON"):
        jsonfile.read(path, CaseError)
    with pytest.raises(CaseError, match=f"{path}: not valid JSON"):
        jsonfile.read(path, CaseError, "not valid JSON")
    path.write_bytes(b'{"cell": "\xff"}')
    with pytest.raises(CaseError, match=f"{path}: not JSON"):
        jsonfile.read(path, CaseError)
    with pytest.raises(CaseError, match="none.json: No such file"):
        jsonfile.read(tmp_path / "none.json", CaseError)


def test_write_leaves_the_file_and_no_temporary(tmp_path):
    path = tmp_path / "out" / "fit.json"
    jsonfile.write(path, {"slope": 2.5}, CaseError)
    assert json.loads(path.read_text()) == {"slope": 2.5} and path.read_text().endswith("}\n")
    assert [found.name for found in path.parent.iterdir()] == ["fit.json"]


def test_write_under_a_plain_file_names_it_and_leaves_it(tmp_path):
    plain = tmp_path / "plain"
    plain.write_text("kept\n")
    with pytest.raises(CaseError, match=f"{plain / 'deeper' / 'fit.json'}: cannot be written, as {plain} is not a folder"):
        jsonfile.write(plain / "deeper" / "fit.json", {}, CaseError)
    assert plain.read_text() == "kept\n"
    with pytest.raises(OSError):
        jsonfile.write(plain / "fit.json", {})


def test_write_over_a_folder_keeps_the_folder(tmp_path):
    folder = tmp_path / "fit.json"
    folder.mkdir()
    with pytest.raises(CaseError, match=f"{folder}: cannot be written"):
        jsonfile.write_text(folder, "text", CaseError)
    assert folder.is_dir() and not (tmp_path / "fit.json.tmp").exists()
