import re

import pytest

from jig_orbit.engine import config, kit
from jig_orbit.tables.measure import TableTask, delay_table
from jig_orbit.tables.stimulus import PS

CELL = "INVx1_ASAP7_75t_R"
MEASURED_DELAY, MEASURED_SLEW = 20.0, 30.0  # ps, the slew between the 10 % and 90 % crossings


class Runner:
    """Stands in for ngspice: every point gives the same settled edge, and the input ramps are kept."""

    def __init__(self, vdd):
        self.vdd, self.ramps, self.thresholds = vdd, [], []

    def load(self, deck, name):
        pass

    def point(self, point, alters, tran, values, optional=(), settling=None, rest=None):
        (line,) = [line for line in alters if line.startswith("alter @va[pwl]")]
        times = [float(number) for number in re.findall(r"(\S+) \S+", re.search(r"\[ (.*) \]", line)[1])]
        self.ramps.append((times[-1] - times[-2]) / PS)
        self.thresholds.append((float(values["slew_from"]), float(values["slew_to"])))
        rising = values["output_edge"] == "rise"
        return {"delay": MEASURED_DELAY * PS, "slew": MEASURED_SLEW * PS,
                "initial": 0.0 if rising else self.vdd, "final": self.vdd if rising else 0.0}


def table(derate, edge="rise"):
    corner = config.corner("tt_0p70v_25c")
    header = kit.read_header() | {"slew_derate_from_library": derate}
    runner = Runner(corner.vdd)
    found = delay_table(runner, TableTask(CELL, corner, tuple(header.items()), edge, (40.0,), (1.44,)))
    return found, runner


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_output_slew_is_the_threshold_time_over_the_derate(edge):
    plain, plain_runner = table(1.0, edge)
    derated, derated_runner = table(0.5, edge)
    assert plain["slew"] == [[pytest.approx(MEASURED_SLEW)]]
    assert derated["slew"] == [[pytest.approx(2 * MEASURED_SLEW)]]
    assert plain["delay"] == derated["delay"] == [[pytest.approx(MEASURED_DELAY)]]
    # the measured crossings stay at 10 % and 90 % of the supply
    assert set(derated_runner.thresholds) == set(plain_runner.thresholds)
    assert sorted(plain_runner.thresholds[0]) == pytest.approx([0.07, 0.63])
    # the input ramp of a 40 ps table slew spans 40 ps x 0.5 between the thresholds, so 25 ps rail to rail
    assert plain_runner.ramps == [pytest.approx(50.0)] and derated_runner.ramps == [pytest.approx(25.0)]


@pytest.mark.parametrize("derate", [0.0, -0.5])
def test_header_without_a_positive_derate_fails(tmp_path, derate):
    text = (config.CONFIG.parent / "tests" / "cases" / "header_only.lib").read_text()
    path = tmp_path / "header.lib"
    path.write_text(text.replace("slew_derate_from_library : 1;", f"slew_derate_from_library : {derate};"))
    with pytest.raises(kit.KitError, match="slew_derate_from_library is"):
        kit.read_header(path)
