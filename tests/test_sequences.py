import pytest

from jig_orbit.engine import cells, config, kit
from jig_orbit.tables import measure, stimulus
from jig_orbit.tables.measure import SETTLE, WINDOW_DOUBLINGS
from jig_orbit.tables.stimulus import CharacterizeError, PS, clocked_sequence, gate_sequence, inverter_sequence, opening_sequence, transparent_sequence

CORNER = "tt_0p70v_25c"
SLEWS = (5.0, 320.0)
LEADS = (15.0, 150.0, 1500.0)


@pytest.fixture(scope="module")
def header():
    return kit.read_header()


def cell(name):
    return config.cell(f"{name}_ASAP7_75t_R")


def edges(stimulus, pin):
    """(start, end, threshold crossing) of every edge of a pin after the supply ramp, read off its points."""
    points = stimulus.points[pin][2:]
    found = []
    for (start, before), (end, after) in zip(points[0::2], points[1::2]):
        edge = "rise" if after > before else "fall"
        threshold = stimulus.header[f"input_threshold_pct_{edge}"] / 100 * stimulus.vdd
        found.append((start, end, start + (threshold - before) / (after - before) * (end - start)))
    return found


def cases(names, sequence):
    for name in names:
        for slew in SLEWS:
            for output_edge in ("rise", "fall"):
                for lead in LEADS:
                    for variant in sequence(cell(name)):
                        yield cell(name), slew, output_edge, lead, variant


# stimulus timing of the delay sequences

def test_clocked_data_settles_before_the_measured_clock_edge(header):
    corner = config.corner(CORNER)
    variants = lambda found: [variant for arc in cells.arcs(found) for variant in arc.variants]
    for found, slew, output_edge, lead, variant in cases(("DFFHQNx2", "DFFLQx4", "SDFHx1"), variants):
        plan = clocked_sequence(found, corner, header, slew, output_edge, lead, variant)
        clock = edges(plan.stimulus, found["clock"])
        data = edges(plan.stimulus, dict(variant).get("data", found["data"]))
        storing, idle, measured = clock
        assert plan.start == measured[0]

        # the write is over before data moves, and data ends 100 ps plus twice the clock slew before the clock crosses
        assert data[-1][0] > idle[1]
        assert measured[2] - data[-1][1] >= 100.0 + 2 * slew - 1e-9

        # the output is given the lead after the write to settle
        assert measured[0] - storing[2] >= lead


def test_latch_data_settles_before_the_measured_opening_edge(header):
    corner = config.corner(CORNER)
    for found, slew, output_edge, lead, variant in cases(("DHLx1", "DLLx3"), lambda found: [()]):
        plan = opening_sequence(found, corner, header, slew, output_edge, lead, variant)
        closing, opening = edges(plan.stimulus, found["clock"])
        (data,) = edges(plan.stimulus, found["data"])
        assert plan.start == opening[0]
        assert closing[0] >= plan.stimulus.supply_ramp + lead

        # data moves while the latch is closed and ends 100 ps plus twice the clock slew before the opening edge crosses
        assert data[0] > closing[1]
        assert opening[2] - data[1] >= 100.0 + 2 * slew - 1e-9


def test_transparent_data_edge_waits_out_the_lead(header):
    corner = config.corner(CORNER)
    for found, slew, output_edge, lead, variant in cases(("DHLx1", "DLLx3"), lambda found: [()]):
        plan = transparent_sequence(found, corner, header, slew, output_edge, lead, variant)
        assert edges(plan.stimulus, found["clock"]) == []
        (data,) = edges(plan.stimulus, found["data"])
        assert plan.start == data[0]
        assert data[0] >= plan.stimulus.supply_ramp + lead


def test_inverter_input_edge_waits_out_the_lead(header):
    corner = config.corner(CORNER)
    for found, slew, output_edge, lead, variant in cases(("INVx1",), lambda found: [()]):
        plan = inverter_sequence(found, corner, header, slew, output_edge, lead, variant)
        (edge,) = edges(plan.stimulus, found["input"])
        assert plan.start == edge[0]
        assert edge[0] >= plan.stimulus.supply_ramp + lead


def test_gate_clock_edge_waits_out_the_lead(header):
    corner = config.corner(CORNER)
    variants = lambda found: cells.arcs(found)[0].variants
    for found, slew, output_edge, lead, variant in cases(("ICGx2",), variants):
        plan = gate_sequence(found, corner, header, slew, output_edge, lead, variant)
        clock = edges(plan.stimulus, found["clock"])
        assert plan.start == clock[-1][0]
        assert all(edges(plan.stimulus, pin) == [] for pin, _ in variant)

        # a falling measurement first passes a rising clock edge to the output, which is then given the lead
        before = clock[-2][1] if output_edge == "fall" else plan.stimulus.supply_ramp
        assert len(clock) == (2 if output_edge == "fall" else 1)
        assert clock[-1][0] - before >= lead


# settling window of one measured edge

class Runner:
    """Answers each transient with the next of `answers`: (initial, final) as fractions of the rail, delay and slew in ps."""

    def __init__(self, vdd, answers):
        self.vdd, self.answers, self.stops = vdd, list(answers), []

    def point(self, point, alters, tran, values, optional=(), settling=None, rest=None):
        # measure times run from the cut
        self.stops.append(float(values["t_stop"]) / PS + 0.5 + settling.cut / PS)
        initial, final, delay, slew = self.answers.pop(0)
        return {"initial": initial * self.vdd, "final": final * self.vdd,
                "delay": None if delay is None else delay * PS, "slew": None if slew is None else slew * PS}


def measured(header, output_edge, answers, guess=50.0):
    corner = config.corner(CORNER)
    leads, plans = [], []

    def build(lead):
        leads.append(lead)
        plans.append(inverter_sequence(cell("INVx1"), corner, header, 20.0, output_edge, lead))
        return plans[-1]

    runner = Runner(corner.vdd, answers)
    found = measure.measure_edge(runner, "test point", build, corner, header, 20.0, 1.0, "Y", guess)
    tails = [stop - plan.stimulus.last() for stop, plan in zip(runner.stops, plans)]
    return found, leads, tails


def rising(initial, final, delay=12.0, slew=8.0):
    return initial, 1 - final, delay, slew


def falling(initial, final, delay=12.0, slew=8.0):
    return 1 - initial, final, delay, slew


INSIDE, PAST = SETTLE - 0.0001, SETTLE + 0.0001


@pytest.mark.parametrize("edge, shape", [("rise", rising), ("fall", falling)])
def test_settled_just_inside_the_bound_passes(header, edge, shape):
    (delay, slew, span), leads, tails = measured(header, edge, [shape(INSIDE, INSIDE)])
    assert (delay, slew) == pytest.approx((12.0, 8.0))
    assert leads == [50.0] and tails == pytest.approx([50.0])


@pytest.mark.parametrize("edge, shape", [("rise", rising), ("fall", falling)])
def test_unsettled_before_the_edge_doubles_the_lead(header, edge, shape):
    (delay, slew, span), leads, tails = measured(header, edge, [shape(PAST, INSIDE), shape(INSIDE, INSIDE, 13.0, 9.0)])
    assert (delay, slew) == pytest.approx((13.0, 9.0))
    assert leads == [50.0, 100.0] and tails == pytest.approx([50.0, 50.0])


@pytest.mark.parametrize("edge, shape", [("rise", rising), ("fall", falling)])
def test_unsettled_after_the_edge_doubles_the_tail(header, edge, shape):
    (delay, slew, span), leads, tails = measured(header, edge, [shape(INSIDE, PAST), shape(INSIDE, INSIDE, 13.0, 9.0)])
    assert (delay, slew) == pytest.approx((13.0, 9.0))
    assert leads == [50.0, 50.0] and tails == pytest.approx([50.0, 100.0])


def test_unsettled_on_both_sides_doubles_both(header):
    (delay, slew, span), leads, tails = measured(header, "rise", [rising(PAST, PAST), rising(INSIDE, INSIDE)])
    assert leads == [50.0, 100.0] and tails == pytest.approx([50.0, 100.0])


def test_window_doubles_exactly_the_stated_number_of_times(header):
    answers = [rising(INSIDE, PAST)] * WINDOW_DOUBLINGS + [rising(INSIDE, INSIDE)]
    (delay, slew, span), leads, tails = measured(header, "rise", answers)
    assert tails == pytest.approx([50.0 * 2 ** count for count in range(WINDOW_DOUBLINGS + 1)])

    with pytest.raises(CharacterizeError, match=f"did not settle within 2% of the rail after {WINDOW_DOUBLINGS} window doublings"):
        measured(header, "rise", [rising(INSIDE, PAST)] * (WINDOW_DOUBLINGS + 1))
    with pytest.raises(CharacterizeError, match="did not settle"):
        measured(header, "rise", [rising(PAST, INSIDE)] * (WINDOW_DOUBLINGS + 1))


def test_span_runs_from_the_measured_edge_to_the_stop(header):
    corner = config.corner(CORNER)
    (delay, slew, span), leads, tails = measured(header, "fall", [falling(INSIDE, PAST), falling(INSIDE, INSIDE)])
    plan = inverter_sequence(cell("INVx1"), corner, header, 20.0, "fall", leads[-1])
    assert span == pytest.approx(plan.stimulus.last() + tails[-1] - plan.start)


@pytest.mark.parametrize("missing", ["delay", "slew"])
def test_settled_run_without_a_crossing_fails(header, missing):
    answer = rising(INSIDE, INSIDE, None if missing == "delay" else 12.0, None if missing == "slew" else 8.0)
    with pytest.raises(CharacterizeError, match=f"measure {missing} found no crossing"):
        measured(header, "rise", [answer])
