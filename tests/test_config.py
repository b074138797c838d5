import pytest

from jig_orbit import config

GOOD = config.CONFIG / "corners.toml"


def write(tmp_path, text):
    path = tmp_path / "corners.toml"
    path.write_text(text)
    return path


def test_the_project_corner_list():
    corners, fit, sample = config.corners(GOOD)
    assert len(corners) == 16 and len(fit) == 9 and len(sample) == 6
    assert corners["tt_0p56v_m55c"].extrapolated and not corners["tt_0p56v_m40c"].extrapolated


def test_duplicate_corner_fails(tmp_path):
    text = '[[corner]]\nname = "tt_0p70v_25c"\nvdd = 0.7\ntemp = 25\n' * 2
    with pytest.raises(config.ConfigError, match="twice"):
        config.corners(write(tmp_path, text))


def test_fit_set_naming_a_missing_corner_fails(tmp_path):
    text = 'fit = ["tt_0p70v_25c", "tt_0p77v_125c"]\n[[corner]]\nname = "tt_0p70v_25c"\nvdd = 0.7\ntemp = 25\n'
    with pytest.raises(config.ConfigError, match="tt_0p77v_125c"):
        config.corners(write(tmp_path, text))


def test_fit_set_naming_a_corner_twice_fails(tmp_path):
    text = 'fit = ["tt_0p70v_25c", "tt_0p70v_25c"]\n[[corner]]\nname = "tt_0p70v_25c"\nvdd = 0.7\ntemp = 25\n'
    with pytest.raises(config.ConfigError, match="twice"):
        config.corners(write(tmp_path, text))


def test_name_that_does_not_match_its_conditions_fails(tmp_path):
    text = '[[corner]]\nname = "tt_0p70v_25c"\nvdd = 0.77\ntemp = 25\n'
    with pytest.raises(config.ConfigError, match="does not match"):
        config.corners(write(tmp_path, text))


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(config.ConfigError):
        config.corners(tmp_path / "none.toml")
    with pytest.raises(config.ConfigError):
        config.corners(write(tmp_path, "[[corner]\nname = "))
    with pytest.raises(config.ConfigError, match="needs name"):
        config.corners(write(tmp_path, '[[corner]]\nname = "tt_0p70v_25c"\n'))
