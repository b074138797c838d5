from dataclasses import dataclass, field

from . import decks
from .spice import SpiceError

PS, FF = 1e-12, 1e-15
QUICK = 10.0  # ps, slew of the edges that only set a state
SETTLE = 0.02
WINDOW_DOUBLINGS = 4


class CharacterizeError(Exception):
    pass


@dataclass
class Stimulus:
    """Piecewise-linear rail-to-rail ramps, one list of points a pin."""

    vdd: float
    header: dict
    supply_ramp: float = 20.0
    points: dict = field(default_factory=dict)
    levels: dict = field(default_factory=dict)

    def ramp(self, slew, edge="rise"):
        span = self.header[f"slew_upper_threshold_pct_{edge}"] - self.header[f"slew_lower_threshold_pct_{edge}"]
        return slew * self.header["slew_derate_from_library"] * 100.0 / span

    def start(self, pin, level):
        self.levels[pin] = level
        self.points[pin] = [(0.0, 0.0), (self.supply_ramp, level * self.vdd)]

    def edge(self, pin, middle, level, slew):
        """An edge whose input threshold crossing is at `middle` (ps); returns its start time."""
        if self.levels[pin] == level:
            raise CharacterizeError(f"{pin} is already at {level}")
        edge = "rise" if level else "fall"
        ramp = self.ramp(slew, edge)
        share = self.header[f"input_threshold_pct_{edge}"] / 100.0
        begin = middle - (share if level else 1 - share) * ramp
        if begin <= self.points[pin][-1][0]:
            raise CharacterizeError(f"the edge of {pin} at {middle:.4g} ps overlaps the one before it")
        self.points[pin] += [(begin, self.levels[pin] * self.vdd), (begin + ramp, level * self.vdd)]
        self.levels[pin] = level
        return begin

    def alters(self):
        lines = []
        for pin, points in self.points.items():
            pairs = " ".join(f"{time * PS:.6e} {volts:.6g}" for time, volts in points)
            lines.append(f"alter @v{decks.node(pin)}[pwl] = [ {pairs} ]")
        return lines


def tran(stop, finest):
    step = max(0.05, min(finest, 2.0))
    return f"tran {step * PS:.4e} {stop * PS:.6e} 0 {step * PS:.4e} uic"


def threshold_values(corner, header, edge):
    low = header[f"slew_lower_threshold_pct_{edge}"] / 100 * corner.vdd
    high = header[f"slew_upper_threshold_pct_{edge}"] / 100 * corner.vdd
    return (low, high) if edge == "rise" else (high, low)


def settled(values, level, vdd, name):
    return abs(values[name] - level * vdd) <= SETTLE * vdd


def measure_edge(runner, point, build, corner, header, slew, load, output, output_edge, guess):
    """Delay and slew of one output edge; the window grows until the output has settled."""
    window = guess
    for attempt in range(WINDOW_DOUBLINGS + 1):
        stimulus, trigger, trigger_edge, start = build(window)
        ramp = stimulus.ramp(slew)
        stop = start + ramp + window
        low, high = threshold_values(corner, header, output_edge)
        alters = stimulus.alters() + [f"alter cload_{decks.node(output)} = {load * FF:.6e}"]
        values = runner.point(point, alters, tran(stop, min(ramp, 40.0) / 20),
                              {"trigger": decks.node(trigger), "trigger_edge": trigger_edge, "t_trigger": f"{(start - 1) * PS:.6e}",
                               "output": decks.node(output), "output_edge": output_edge, "slew_from": f"{low:.6g}",
                               "slew_to": f"{high:.6g}", "t_stop": f"{(stop - 0.5) * PS:.6e}",
                               "t_start": f"{(start - 0.5) * PS:.6e}"},
                              optional=("delay", "slew"))
        if settled(values, output_edge == "rise", corner.vdd, "final") and settled(values, output_edge != "rise", corner.vdd, "initial"):
            for name in ("delay", "slew"):
                if values[name] is None:
                    raise CharacterizeError(f"{point}: {output} settled but measure {name} found no crossing")
            return values["delay"] / PS, values["slew"] / PS, stop - start
        window *= 2
    raise CharacterizeError(f"{point}: {output} did not settle within {SETTLE:.0%} of the rail after {WINDOW_DOUBLINGS} window doublings")


# state sequences

def flop_sequence(cell, corner, header, slew, output_edge, lead, data_slew=QUICK):
    """Supply ramp, a clocked write of the opposite value, relaxed data, then the measured clock edge.

    `lead` is the time the output is given to settle after the write."""
    stimulus = Stimulus(corner.vdd, header)
    idle = 0 if cell["active"] == "rise" else 1
    stored = (output_edge == "rise") != cell["inverted"]
    stimulus.start(cell["clock"], idle)
    stimulus.start(cell["data"], int(not stored))
    stimulus.edge(cell["clock"], 100.0, 1 - idle, QUICK)
    stimulus.edge(cell["clock"], 200.0, idle, QUICK)
    data_middle = max(260.0, 100.0 + lead)
    stimulus.edge(cell["data"], data_middle, int(stored), data_slew)
    data_end = data_middle + stimulus.ramp(data_slew) / 2
    middle = data_end + 100.0 + 2 * slew
    start = stimulus.edge(cell["clock"], middle, 1 - idle, slew)
    return stimulus, cell["clock"], cell["active"], start


def inverter_sequence(cell, corner, header, slew, output_edge, lead):
    stimulus = Stimulus(corner.vdd, header)
    level = int(output_edge == "rise")
    stimulus.start(cell["input"], level)
    start = stimulus.edge(cell["input"], 40.0 + lead + stimulus.ramp(slew) / 2, 1 - level, slew)
    return stimulus, cell["input"], "fall" if level else "rise", start


def arc_pins(name, cell):
    if cell["kind"] == "inverter":
        return [cell["input"]], [cell["output"]]
    return [cell["clock"], cell["data"]], [cell["output"]]


@dataclass(frozen=True)
class TableTask:
    cell: str
    corner: object
    header: tuple
    output_edge: str
    slews: tuple
    loads: tuple


def delay_table(runner, task):
    """Delay and slew over the slew and load index for one output edge; values in ps."""
    from . import config

    cell = config.cell(task.cell)
    header = dict(task.header)
    inputs, outputs = arc_pins(task.cell, cell)
    deck = decks.render("edge", task.cell, task.corner, header, inputs, outputs)
    runner.load(deck, f"edge/{task.cell}/{task.corner.name}/{task.output_edge}")
    delays, slews = [], []
    scale = (0.7 / task.corner.vdd) ** 3
    for slew in task.slews:
        row_delay, row_slew, last, before = [], [], None, None
        for load in task.loads:
            if cell["kind"] == "inverter":
                build = lambda lead: inverter_sequence(cell, task.corner, header, slew, task.output_edge, lead)
            else:
                build = lambda lead: flop_sequence(cell, task.corner, header, slew, task.output_edge, lead)
            guess = (last * 1.3 * load / before if last else scale * (60.0 + 8.0 * load)) + 10.0
            point = f"slew {slew:g} ps, load {load:g} fF"
            delay, out_slew, used = measure_edge(runner, point, build, task.corner, header, slew, load,
                                                 outputs[0], task.output_edge, guess)
            last, before = delay + 1.6 * out_slew, load
            row_delay.append(delay)
            row_slew.append(out_slew)
        delays.append(row_delay)
        slews.append(row_slew)
    return {"delay": delays, "slew": slews}


# setup and hold

PUSHOUT = 1.10
GLITCH = 0.10
BRACKET_DOUBLINGS = 4
BISECTION_STEPS = 16
RESOLUTION = 0.5  # ps


class BracketError(CharacterizeError):
    pass


def bisect(passes, low, high, resolution=RESOLUTION, steps=BISECTION_STEPS, doublings=BRACKET_DOUBLINGS):
    """The least passing value, to `resolution`, of a criterion that passes above some bound.

    `low` must fail and `high` must pass; a bracket that does not hold is widened by doubling its width,
    at most `doublings` times at each end. Returns (least passing value found, greatest failing value, trials)."""
    trials = 0
    if low >= high:
        raise BracketError(f"the bracket {low:g} to {high:g} is empty")
    for attempt in range(doublings + 1):
        trials += 1
        if passes(high):
            break
        high, low = high + (high - low), high
    else:
        raise BracketError(f"no passing value up to {high:g} after {doublings} doublings")
    for attempt in range(doublings + 1):
        trials += 1
        if not passes(low):
            break
        low, high = low - (high - low), low
    else:
        raise BracketError(f"no failing value down to {low:g} after {doublings} doublings")
    for step in range(steps):
        if high - low <= resolution:
            break
        middle = (low + high) / 2
        trials += 1
        if passes(middle):
            high = middle
        else:
            low = middle
    return high, low, trials


@dataclass(frozen=True)
class ConstraintTask:
    cell: str
    corner: object
    header: tuple
    kind: str  # setup or hold
    data_edge: str  # rise or fall
    data_slews: tuple
    clock_slews: tuple
    load: float
    known: tuple = ()  # ((data slew, clock slew), value) already bisected


def flop_race(cell, corner, header, kind, data_edge, data_slew, clock_slew, gap, lead):
    """The clocked write of the opposite value, then a data edge `gap` ps before (setup) or after (hold) the measured clock edge.

    Setup: data moves to the value the clock must capture. Hold: data is relaxed at the captured value and
    then moves away; the output switches at the clock edge in both, so that push-out shows."""
    stimulus = Stimulus(corner.vdd, header)
    idle = 0 if cell["active"] == "rise" else 1
    if kind == "setup":
        captured = int(data_edge == "rise")
    else:
        captured = int(data_edge == "fall")
    stimulus.start(cell["clock"], idle)
    stimulus.start(cell["data"], 1 - captured)
    stimulus.edge(cell["clock"], 100.0, 1 - idle, QUICK)
    stimulus.edge(cell["clock"], 200.0, idle, QUICK)
    data_ramp, clock_ramp = stimulus.ramp(data_slew), stimulus.ramp(clock_slew)
    relaxed = 100.0 + 2 * max(data_slew, clock_slew)
    ready = max(260.0, 100.0 + lead) + data_ramp
    if kind == "setup":
        clock = ready + max(gap, 0.0) + clock_ramp
        stimulus.edge(cell["data"], clock - gap, captured, data_slew)
        start = stimulus.edge(cell["clock"], clock, 1 - idle, clock_slew)
    else:
        clock = ready + relaxed + clock_ramp + max(-gap, 0.0)
        stimulus.edge(cell["data"], clock - relaxed - max(-gap, 0.0), captured, data_slew)
        start = stimulus.edge(cell["clock"], clock, 1 - idle, clock_slew)
        stimulus.edge(cell["data"], clock + gap, 1 - captured, data_slew)
    stored = captured != cell["inverted"]
    return stimulus, cell["clock"], cell["active"], start, "rise" if stored else "fall"


def race_values(runner, point, stimulus, trigger, trigger_edge, start, output, output_edge, corner, header, load, window, watch, clock_slew):
    low, high = threshold_values(corner, header, output_edge)
    ramp = stimulus.ramp(clock_slew)
    stop = start + ramp + window
    alters = stimulus.alters() + [f"alter cload_{decks.node(output)} = {load * FF:.6e}"]
    return runner.point(point, alters, tran(stop, min(ramp, 40.0) / 20),
                        {"trigger": decks.node(trigger), "trigger_edge": trigger_edge, "t_trigger": f"{(start - 1) * PS:.6e}",
                         "output": decks.node(output), "output_edge": output_edge, "slew_from": f"{low:.6g}", "slew_to": f"{high:.6g}",
                         "t_stop": f"{(stop - 0.5) * PS:.6e}", "t_start": f"{(start - 0.5) * PS:.6e}",
                         "t_watch": f"{(start + ramp / 2 + watch) * PS:.6e}"},
                        optional=("delay", "slew"))


def judge(values, reference, output_edge, vdd):
    """Whether a race trial stored the value in time: delay within the push-out bound, then no move past the glitch bound."""
    if values["delay"] is None or values["delay"] / PS > PUSHOUT * reference:
        return False
    level = vdd if output_edge == "rise" else 0.0
    if abs(values["final"] - level) > GLITCH * vdd:
        return False
    away = (level - values["lowest"]) if output_edge == "rise" else (values["highest"] - level)
    return away < GLITCH * vdd


class Race:
    """One constraint point: the relaxed reference delay, then trials with the data edge `gap` ps from the clock edge."""

    def __init__(self, runner, cell, task, data_slew, clock_slew, output, point):
        self.runner, self.cell, self.task, self.output, self.point = runner, cell, task, output, point
        self.data_slew, self.clock_slew = data_slew, clock_slew
        self.header = dict(task.header)
        scale = (0.7 / task.corner.vdd) ** 3
        stored_edge = flop_race(cell, task.corner, self.header, task.kind, task.data_edge, data_slew, clock_slew, 200.0, 0.0)[4]
        build = lambda lead: flop_sequence(cell, task.corner, self.header, clock_slew, stored_edge, lead, data_slew)
        self.reference, reference_slew, window = measure_edge(runner, point + ", reference", build, task.corner, self.header,
                                                              clock_slew, task.load, output, stored_edge, scale * 60.0 + 10.0)
        self.window = max(window, 2 * (self.reference + 2 * reference_slew)) + max(data_slew, clock_slew)
        self.watch = PUSHOUT * self.reference + 2 * reference_slew

    def values(self, gap):
        """Measured values of one trial and the output edge it should make."""
        task = self.task
        stimulus, trigger, trigger_edge, start, edge = flop_race(self.cell, task.corner, self.header, task.kind, task.data_edge,
                                                                 self.data_slew, self.clock_slew, gap, self.window)
        window = self.window + max(-gap, 0.0) * (task.kind == "hold")
        values = race_values(self.runner, f"{self.point}, gap {gap:.4g} ps", stimulus, trigger, trigger_edge, start, self.output,
                             edge, task.corner, self.header, task.load, window, self.watch, self.clock_slew)
        return values, edge

    def passes(self, gap):
        values, edge = self.values(gap)
        return judge(values, self.reference, edge, self.task.corner.vdd)


def constraint_table(runner, task):
    """Setup or hold over the data and clock slew index for one data edge; values in ps."""
    from . import config

    cell = config.cell(task.cell)
    header = dict(task.header)
    inputs, outputs = arc_pins(task.cell, cell)
    deck = decks.render("edge", task.cell, task.corner, header, inputs, outputs)
    runner.load(deck, f"edge/{task.cell}/{task.corner.name}/{task.kind}/{task.data_edge}")
    output = outputs[0]
    table, trials, neighbour = [], 0, None
    known = dict(task.known)
    for data_slew in task.data_slews:
        row = []
        for clock_slew in task.clock_slews:
            if (data_slew, clock_slew) in known:
                neighbour = known[data_slew, clock_slew]
                row.append(neighbour)
                continue
            point = f"{task.kind} {task.data_edge}, data slew {data_slew:g} ps, clock slew {clock_slew:g} ps"
            race = Race(runner, cell, task, data_slew, clock_slew, output, point)

            if neighbour is None:
                spread = 2 * max(data_slew, clock_slew)
                low, high = -spread, spread
            else:
                low, high = neighbour - 10.0, neighbour + 10.0
            try:
                value, _, count = bisect(race.passes, low, high)
            except BracketError as error:
                raise CharacterizeError(f"{task.cell} at {task.corner.name}, {point}: {error}") from None
            trials += count + 1
            neighbour = value
            row.append(value)
        table.append(row)
        neighbour = row[0]
    return {"values": table, "trials": trials}


@dataclass(frozen=True)
class ConstraintCheck:
    table: ConstraintTask
    points: tuple  # ((data slew, clock slew, interpolated value), ...)
    bound: float


def constraint_check(runner, task):
    """At each point, the cell must store at the interpolated value plus the bound and fail at it minus the bound.

    Returns, per point, whether it passed above and failed below."""
    from . import config

    table = task.table
    cell = config.cell(table.cell)
    inputs, outputs = arc_pins(table.cell, cell)
    deck = decks.render("edge", table.cell, table.corner, dict(table.header), inputs, outputs)
    runner.load(deck, f"edge/{table.cell}/{table.corner.name}/{table.kind}/{table.data_edge}/check")
    found = []
    for data_slew, clock_slew, estimate in task.points:
        point = f"{table.kind} {table.data_edge} check, data slew {data_slew:g} ps, clock slew {clock_slew:g} ps"
        race = Race(runner, cell, table, data_slew, clock_slew, outputs[0], point)
        found.append({"data_slew": data_slew, "clock_slew": clock_slew, "table": estimate,
                      "passes_above": race.passes(estimate + task.bound), "fails_below": not race.passes(estimate - task.bound)})
    return found


def worst_of(tables):
    """The larger value at every point of several tables of one shape."""
    if not tables:
        raise CharacterizeError("no tables to combine")
    shape = [len(row) for row in tables[0]]
    for table in tables[1:]:
        if [len(row) for row in table] != shape:
            raise CharacterizeError(f"tables of shape {shape} and {[len(row) for row in table]} cannot be combined")
    return [[max(values) for values in zip(*rows)] for rows in zip(*tables)]


# pin capacitance

@dataclass(frozen=True)
class CapacitanceTask:
    cell: str
    corner: object
    header: tuple
    pin: str
    slew: float
    load: float


def capacitance_states(cell, pin):
    """Held states (other pins' levels) under which moving `pin` leaves the output still."""
    if cell["kind"] == "inverter":
        return [{}]
    idle = 0 if cell["active"] == "rise" else 1
    if pin == cell["data"]:
        return [{cell["clock"]: idle}, {cell["clock"]: 1 - idle}]
    return [{cell["data"]: 0}, {cell["data"]: 1}]


def capacitance_sequence(cell, corner, header, pin, edge, held, slew, lead):
    """The state is written with a clock pulse, then `pin` makes the measured edge."""
    stimulus = Stimulus(corner.vdd, header)
    level = int(edge == "rise")
    if cell["kind"] == "inverter":
        stimulus.start(pin, 1 - level)
        middle = 40.0 + lead + stimulus.ramp(slew) / 2
        return stimulus, stimulus.edge(pin, middle, level, slew)
    idle = 0 if cell["active"] == "rise" else 1
    clock, data = cell["clock"], cell["data"]
    if pin == data:
        stimulus.start(clock, idle)
        stimulus.start(data, 1 - level)
        stimulus.edge(clock, 100.0, 1 - idle, QUICK)
        if held[clock] == idle:
            stimulus.edge(clock, 200.0, idle, QUICK)
        middle = 300.0 + lead + stimulus.ramp(slew) / 2
        return stimulus, stimulus.edge(data, middle, level, slew)
    stimulus.start(clock, idle)
    stimulus.start(data, held[data])
    stimulus.edge(clock, 100.0, 1 - idle, QUICK)
    stimulus.edge(clock, 200.0, idle, QUICK)
    middle = 300.0 + lead + stimulus.ramp(slew) / 2
    if level == idle:
        stimulus.edge(clock, middle - 100.0, 1 - idle, QUICK)
    return stimulus, stimulus.edge(clock, middle, level, slew)


def capacitance(runner, task):
    """Rise and fall input capacitance in fF: charge drawn from the driving source over the swing."""
    from . import config

    cell = config.cell(task.cell)
    header = dict(task.header)
    inputs, outputs = arc_pins(task.cell, cell)
    deck = decks.render("edge", task.cell, task.corner, header, inputs, outputs)
    runner.load(deck, f"edge/{task.cell}/{task.corner.name}/capacitance/{task.pin}")
    lead = (0.7 / task.corner.vdd) ** 3 * 100.0
    found = {}
    for edge in ("rise", "fall"):
        values = []
        for held in capacitance_states(cell, task.pin):
            stimulus, start = capacitance_sequence(cell, task.corner, header, task.pin, edge, held, task.slew, lead)
            ramp = stimulus.ramp(task.slew)
            stop = start + ramp + lead
            alters = stimulus.alters() + [f"alter cload_{decks.node(outputs[0])} = {task.load * FF:.6e}"]
            point = f"{task.pin} {edge}, held {held or 'none'}"
            measured = runner.point(point, alters, tran(stop, min(ramp, 40.0) / 20),
                                    {"driven": decks.node(task.pin), "t_from": f"{(start - 1) * PS:.6e}",
                                     "t_to": f"{(stop - 0.5) * PS:.6e}"})
            values.append(abs(measured["charge"]) / task.corner.vdd / FF)
        found[edge] = sum(values) / len(values)
    return {"rise_capacitance": found["rise"], "fall_capacitance": found["fall"]}
