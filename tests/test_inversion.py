import pytest

from jig_orbit.engine import config
from jig_orbit.figures import inversion


def linear(root, gain=1.0):
    calls = []

    def slope_at(vdd):
        calls.append(vdd)
        return gain * (vdd - root)
    return slope_at, calls


def test_temperature_slope_is_hot_less_cold_over_165_k():
    assert inversion.temperature_slope(cold=100.0, hot=110.0) == pytest.approx(10.0 / 165)
    assert inversion.temperature_slope(cold=110.0, hot=100.0) == pytest.approx(-10.0 / 165)


def test_search_finds_a_root_inside_the_bracket():
    slope_at, calls = linear(0.60113)
    found = inversion.search(slope_at, 0.56, 0.77)
    assert found["found"]
    assert found["bracket"][0] <= 0.60113 <= found["bracket"][1]
    assert found["resolution_v"] <= inversion.RESOLUTION
    assert abs(found["supply"] - 0.60113) <= found["resolution_v"] / 2 + 1e-4
    # 0.21 V halves to 3.3 mV in six steps
    assert found["steps"] == 6
    assert len(calls) == 8


def test_search_finds_a_falling_slope_too():
    slope_at, _ = linear(0.70, gain=-1.0)
    found = inversion.search(slope_at, 0.56, 0.77)
    assert found["bracket"][0] <= 0.70 <= found["bracket"][1]


@pytest.mark.parametrize("width, steps", [(0.0400, 3), (0.0408, 4)])
def test_search_stops_at_5_mv(width, steps):
    slope_at, _ = linear(0.5 + width / 3)
    found = inversion.search(slope_at, 0.5, 0.5 + width)
    assert found["steps"] == steps


def test_search_stops_after_8_steps():
    slope_at, _ = linear(0.60113)
    found = inversion.search(slope_at, 0.56, 0.77, resolution=1e-9)
    assert found["steps"] == 8
    assert found["resolution_v"] == pytest.approx(0.21 / 2 ** 8, abs=1e-4)


def test_search_stops_after_7_steps_when_told():
    slope_at, _ = linear(0.60113)
    assert inversion.search(slope_at, 0.56, 0.77, resolution=1e-9, steps=7)["steps"] == 7


def test_search_widens_below():
    slope_at, calls = linear(0.52)
    found = inversion.search(slope_at, 0.56, 0.77)
    assert found["found"]
    assert found["bracket"][0] <= 0.52 <= found["bracket"][1]
    assert calls[:4] == [0.56, 0.77, 0.49, 0.84]


def test_search_widens_above():
    slope_at, _ = linear(0.88)
    found = inversion.search(slope_at, 0.56, 0.77)
    assert found["bracket"][0] <= 0.88 <= found["bracket"][1]


def test_search_reports_no_sign_change_with_both_end_slopes():
    slope_at, calls = linear(0.30)
    found = inversion.search(slope_at, 0.56, 0.77)
    assert not found["found"] and found["supply"] is None
    assert [end["vdd"] for end in found["ends"]] == [0.42, 0.91]
    assert [end["slope"] for end in found["ends"]] == [pytest.approx(0.12), pytest.approx(0.61)]
    assert sorted(calls) == [0.42, 0.49, 0.56, 0.77, 0.84, 0.91]


def test_search_never_widens_past_its_limits():
    slope_at, calls = linear(0.30)
    inversion.search(slope_at, 0.56, 0.77, lowest=0.50, highest=0.80)
    assert min(calls) >= 0.50 and max(calls) <= 0.80


# one edge, with delays made up here

def fake_delays(monkeypatch, root, curvature=0.0):
    """Delay falls with temperature below `root` and rises above it; with curvature the slope also turns back."""
    def delay(runner, task, vdd, temp):
        slope = (vdd - root) + curvature * (vdd - root) ** 2
        return 100.0 + slope * (temp - 25.0)
    monkeypatch.setattr(inversion, "delay", delay)


def task():
    return inversion.EdgeTask("DFFHQNx2_ASAP7_75t_R", 0, "rise", 5.76, (), (0.56, 0.63, 0.70, 0.77), (-55.0, -40.0, 25.0, 125.0),
                              0.56, 0.77)


def test_edge_search_checks_10_mv_either_side(monkeypatch):
    fake_delays(monkeypatch, 0.60113)
    entry = inversion.edge_search(None, task())
    assert entry["found"] and entry["opposite"]
    assert [point["vdd"] for point in entry["check"]] == [pytest.approx(entry["supply"] - 0.01), pytest.approx(entry["supply"] + 0.01)]
    assert entry["check"][0]["slope"] < 0 < entry["check"][1]["slope"]
    assert inversion.failures({"cell": "DFFHQNx2_ASAP7_75t_R", "arcs": [entry]}) == []


def test_edge_search_marks_the_minus_55_c_points(monkeypatch):
    fake_delays(monkeypatch, 0.60113)
    entry = inversion.edge_search(None, task())
    assert len(entry["temperature"]) == 16
    assert all(point["extrapolated"] == (point["temp"] == -55.0) for point in entry["temperature"])


def test_a_check_of_the_same_sign_fails(monkeypatch):
    fake_delays(monkeypatch, 0.60113)
    entry = inversion.edge_search(None, task())
    entry["check"][1]["slope"] = -abs(entry["check"][1]["slope"])
    entry["opposite"] = False
    lines = inversion.failures({"cell": "DFFHQNx2_ASAP7_75t_R", "arcs": [entry]})
    assert len(lines) == 1 and "same sign" in lines[0]


def test_a_failed_run_is_reported_and_never_a_result(monkeypatch):
    def delay(runner, task, vdd, temp):
        raise inversion.stimulus.CharacterizeError(f"QN did not settle at {vdd:g} V")
    monkeypatch.setattr(inversion, "delay", delay)
    entry = inversion.edge_search(None, task())
    assert "supply" not in entry and "did not settle" in entry["error"]
    assert len(inversion.failures({"cell": "DFFHQNx2_ASAP7_75t_R", "arcs": [entry]})) == 1 + 16


def test_the_supplies_and_temperatures_come_from_the_corner_list():
    corners = config.corners()[0].values()
    assert sorted({corner.vdd for corner in corners}) == [0.56, 0.63, 0.7, 0.77]
    assert sorted({corner.temp for corner in corners}) == [-55.0, -40.0, 25.0, 125.0]
