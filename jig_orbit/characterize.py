from dataclasses import dataclass, field

from . import cells, decks

PS, FF = 1e-12, 1e-15
QUICK = 10.0  # ps, slew of the edges that only set a state
SETTLE = 0.02
WINDOW_DOUBLINGS = 4
PUSHOUT = 1.10
GLITCH = 0.10
BRACKET_DOUBLINGS = 4
BISECTION_STEPS = 16
RESOLUTION = 0.5  # ps


class CharacterizeError(Exception):
    pass


class BracketError(CharacterizeError):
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

    def last(self):
        return max(points[-1][0] for points in self.points.values())

    def alters(self):
        lines = []
        for pin, points in self.points.items():
            pairs = " ".join(f"{time * PS:.6e} {volts:.6g}" for time, volts in points)
            lines.append(f"alter @v{decks.node(pin)}[pwl] = [ {pairs} ]")
        return lines


@dataclass
class Plan:
    """A stimulus and what the output must do: make `output_edge` after the trigger edge, or keep `level`."""

    stimulus: Stimulus
    trigger: str
    trigger_edge: str
    start: float
    output_edge: str = None
    level: int = None
    quiet_from: float = None  # for a kept level: where the output must already stand still


def tran(stop, finest):
    step = max(0.05, min(finest, 2.0))
    return f"tran {step * PS:.4e} {stop * PS:.6e} 0 {step * PS:.4e} uic"


def threshold_values(corner, header, edge):
    low = header[f"slew_lower_threshold_pct_{edge}"] / 100 * corner.vdd
    high = header[f"slew_upper_threshold_pct_{edge}"] / 100 * corner.vdd
    return (low, high) if edge == "rise" else (high, low)


def settled(values, level, vdd, name):
    return abs(values[name] - level * vdd) <= SETTLE * vdd


def resolve(variant, moving_start):
    """Held pin levels of a side state; "from" stands for the moving pin's start level."""
    return {pin: moving_start if level == "from" else level for pin, level in variant if pin != "data"}


def moving_pin(variant, default):
    return dict(variant).get("data", default)


def simulate(runner, point, plan, corner, header, load, output, stop, slew, watch=None):
    edge = plan.output_edge or ("rise" if plan.level else "fall")
    low, high = threshold_values(corner, header, edge)
    ramp = plan.stimulus.ramp(slew)
    alters = plan.stimulus.alters() + [f"alter cload_{decks.node(output)} = {load * FF:.6e}"]
    values = {"trigger": decks.node(plan.trigger), "trigger_edge": plan.trigger_edge, "t_trigger": f"{(plan.start - 1) * PS:.6e}",
              "output": decks.node(output), "output_edge": edge, "slew_from": f"{low:.6g}", "slew_to": f"{high:.6g}",
              "t_stop": f"{(stop - 0.5) * PS:.6e}", "t_start": f"{(plan.start - 0.5) * PS:.6e}"}
    if watch is not None:
        values["t_watch"] = f"{watch * PS:.6e}"
    return runner.point(point, alters, tran(stop, min(ramp, 40.0) / 20), values, optional=("delay", "slew"))


def measure_edge(runner, point, build, corner, header, slew, load, output, guess):
    """Delay and slew of one output edge; the window grows until the output has settled before and after."""
    window = guess
    for attempt in range(WINDOW_DOUBLINGS + 1):
        plan = build(window)
        stop = plan.stimulus.last() + window
        values = simulate(runner, point, plan, corner, header, load, output, stop, slew)
        rising = plan.output_edge == "rise"
        if settled(values, rising, corner.vdd, "final") and settled(values, not rising, corner.vdd, "initial"):
            for name in ("delay", "slew"):
                if values[name] is None:
                    raise CharacterizeError(f"{point}: {output} settled but measure {name} found no crossing")
            # the table transition times the derate is the time between the slew thresholds
            return values["delay"] / PS, values["slew"] / PS / header["slew_derate_from_library"], stop - plan.start
        window *= 2
    raise CharacterizeError(f"{point}: {output} did not settle within {SETTLE:.0%} of the rail after {WINDOW_DOUBLINGS} window doublings")


# delay sequences

def clocked_sequence(cell, corner, header, slew, output_edge, lead, variant=(), data_slew=QUICK):
    """Supply ramp, a clocked write of the opposite value, relaxed data, then the measured clock edge.

    `lead` is the time the output is given to settle after the write."""
    stimulus = Stimulus(corner.vdd, header)
    idle = 0 if cell["active"] == "rise" else 1
    stored = int((output_edge == "rise") != cell["inverted"])
    pin = moving_pin(variant, cell["data"])
    stimulus.start(cell["clock"], idle)
    stimulus.start(pin, 1 - stored)
    for other, level in resolve(variant, 1 - stored).items():
        stimulus.start(other, level)
    stimulus.edge(cell["clock"], 100.0, 1 - idle, QUICK)
    stimulus.edge(cell["clock"], 200.0, idle, QUICK)
    data_middle = max(260.0, 100.0 + lead)
    stimulus.edge(pin, data_middle, stored, data_slew)
    middle = data_middle + stimulus.ramp(data_slew) / 2 + 100.0 + 2 * slew
    start = stimulus.edge(cell["clock"], middle, 1 - idle, slew)
    return Plan(stimulus, cell["clock"], cell["active"], start, output_edge)


def opening_sequence(cell, corner, header, slew, output_edge, lead, variant=()):
    """Latch open on the old value, closed, data moved while closed, then the measured opening edge."""
    stimulus = Stimulus(corner.vdd, header)
    open_level = 1 if cell["active"] == "rise" else 0
    value = int(output_edge == "rise")
    stimulus.start(cell["clock"], open_level)
    stimulus.start(cell["data"], 1 - value)
    stimulus.edge(cell["clock"], 60.0 + lead, 1 - open_level, QUICK)
    data_middle = 120.0 + lead
    stimulus.edge(cell["data"], data_middle, value, QUICK)
    middle = data_middle + stimulus.ramp(QUICK) / 2 + 100.0 + 2 * slew
    start = stimulus.edge(cell["clock"], middle, open_level, slew)
    return Plan(stimulus, cell["clock"], "rise" if open_level else "fall", start, output_edge)


def transparent_sequence(cell, corner, header, slew, output_edge, lead, variant=()):
    stimulus = Stimulus(corner.vdd, header)
    open_level = 1 if cell["active"] == "rise" else 0
    value = int(output_edge == "rise")
    stimulus.start(cell["clock"], open_level)
    stimulus.start(cell["data"], 1 - value)
    start = stimulus.edge(cell["data"], 40.0 + lead + stimulus.ramp(slew) / 2, value, slew)
    return Plan(stimulus, cell["data"], output_edge, start, output_edge)


def inverter_sequence(cell, corner, header, slew, output_edge, lead, variant=()):
    stimulus = Stimulus(corner.vdd, header)
    level = int(output_edge == "rise")
    stimulus.start(cell["input"], level)
    start = stimulus.edge(cell["input"], 40.0 + lead + stimulus.ramp(slew) / 2, 1 - level, slew)
    return Plan(stimulus, cell["input"], "fall" if level else "rise", start, output_edge)


def gate_sequence(cell, corner, header, slew, output_edge, lead, variant=()):
    """Enable held through the variant's pin; the measured clock edge passes to the gated clock."""
    stimulus = Stimulus(corner.vdd, header)
    stimulus.start(cell["clock"], 0)
    for pin, level in variant:
        stimulus.start(pin, level)
    if output_edge == "rise":
        start = stimulus.edge(cell["clock"], 40.0 + lead + stimulus.ramp(slew) / 2, 1, slew)
        return Plan(stimulus, cell["clock"], "rise", start, "rise")
    stimulus.edge(cell["clock"], 60.0, 1, QUICK)
    start = stimulus.edge(cell["clock"], 80.0 + lead + stimulus.ramp(slew) / 2, 0, slew)
    return Plan(stimulus, cell["clock"], "fall", start, "fall")


SEQUENCES = {"clocked": clocked_sequence, "opening": opening_sequence, "transparent": transparent_sequence,
             "inverter": inverter_sequence, "gate": gate_sequence}


def arc_pins(name, cell):
    return cells.inputs(cell), cells.outputs(cell)


@dataclass(frozen=True)
class TableTask:
    cell: str
    corner: object
    header: tuple
    output_edge: str
    slews: tuple
    loads: tuple
    arc: int = 0
    variant: int = 0
    known: tuple = ()  # ((slew, load), (delay, slew)) already measured at this corner


def delay_table(runner, task):
    """Delay and slew over the slew and load index for one arc, side state and output edge; values in ps."""
    from . import config

    cell = config.cell(task.cell)
    header = dict(task.header)
    arc = cells.arcs(cell)[task.arc]
    variant = arc.variants[task.variant]
    deck = decks.render("edge", task.cell, task.corner, header, cells.inputs(cell), cells.outputs(cell))
    runner.load(deck, f"edge/{task.cell}/{task.corner.name}/{arc.related_pin}-{arc.pin}/{task.variant}/{task.output_edge}")
    sequence = SEQUENCES[arc.sequence]
    known = dict(task.known)
    if stray := [point for point in known if point[0] not in task.slews or point[1] not in task.loads]:
        raise CharacterizeError(f"{task.cell} at {task.corner.name}: a known point at slew {stray[0][0]:g} ps, load {stray[0][1]:g} fF "
                                "is not on the index of its table")
    delays, slews = [], []
    scale = (0.7 / task.corner.vdd) ** 3
    for slew in task.slews:
        row_delay, row_slew, last, before = [], [], None, None
        for load in task.loads:
            build = lambda lead: sequence(cell, task.corner, header, slew, task.output_edge, lead, variant)
            guess = (last * 1.3 * load / before if last else scale * (60.0 + 8.0 * load)) + 10.0
            point = f"slew {slew:g} ps, load {load:g} fF"
            # a known point is not run again but still sets the window guess of the point after it
            if (slew, load) in known:
                delay, out_slew = known[slew, load]
            else:
                delay, out_slew, used = measure_edge(runner, point, build, task.corner, header, slew, load, arc.pin, guess)
            last, before = delay + 1.6 * out_slew, load
            row_delay.append(delay)
            row_slew.append(out_slew)
        delays.append(row_delay)
        slews.append(row_slew)
    return {"delay": delays, "slew": slews}


def worst_of(tables):
    """The larger value at every point of several tables of one shape."""
    if not tables:
        raise CharacterizeError("no tables to combine")
    shape = [len(row) for row in tables[0]]
    for table in tables[1:]:
        if [len(row) for row in table] != shape:
            raise CharacterizeError(f"tables of shape {shape} and {[len(row) for row in table]} cannot be combined")
    return [[max(values) for values in zip(*rows)] for rows in zip(*tables)]


# setup and hold

def bisect(passes, low, high, resolution=RESOLUTION, steps=BISECTION_STEPS, doublings=BRACKET_DOUBLINGS):
    """The least passing value, to `resolution`, of a criterion that passes above some bound.

    `low` must fail and `high` must pass; a bracket that does not hold is widened by doubling its width from its
    other end, at most `doublings` times at each end, so [-10, 10] reaches 310 and -310. The end that was tried and
    moved past becomes the new other end. Returns (least passing value found, greatest failing value, trials)."""
    trials = 0
    if low >= high:
        raise BracketError(f"the bracket {low:g} to {high:g} is empty")
    anchor, width, low_failed = low, high - low, False
    for attempt in range(doublings + 1):
        trials += 1
        if passes(high):
            break
        if attempt == doublings:
            raise BracketError(f"no passing value up to {high:g} after {doublings} doublings")
        width *= 2
        low, high, low_failed = high, anchor + width, True
    anchor, width = high, high - low
    for attempt in range(doublings + 1):
        if low_failed:
            break
        trials += 1
        if not passes(low):
            break
        if attempt == doublings:
            raise BracketError(f"no failing value down to {low:g} after {doublings} doublings")
        width *= 2
        high, low = low, anchor - width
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


def relaxed_gap(data_slew, clock_slew):
    return 100.0 + 2 * max(data_slew, clock_slew)


def clocked_race(cell, corner, header, kind, pin, data_edge, variant, data_slew, clock_slew, gap, lead):
    """The clocked write of the opposite value, then `pin` moves `gap` ps before (setup) or after (hold) the measured clock edge.

    Setup: the pin moves to the level whose state the clock must capture. Hold: the pin is relaxed at the captured
    level and then moves away. The output switches at the clock edge in both, so that push-out shows."""
    stimulus = Stimulus(corner.vdd, header)
    idle = 0 if cell["active"] == "rise" else 1
    start_level, end_level = (0, 1) if data_edge == "rise" else (1, 0)
    held = resolve(variant, start_level)
    before, after = cells.next_state(cell, held | {pin: start_level}), cells.next_state(cell, held | {pin: end_level})
    if before == after:
        raise CharacterizeError(f"{pin} {data_edge} with {held} does not change the stored value")
    captured = after if kind == "setup" else before

    stimulus.start(cell["clock"], idle)
    stimulus.start(pin, start_level if kind == "setup" else end_level)
    for other, level in held.items():
        stimulus.start(other, level)
    stimulus.edge(cell["clock"], 100.0, 1 - idle, QUICK)
    stimulus.edge(cell["clock"], 200.0, idle, QUICK)
    data_ramp, clock_ramp = stimulus.ramp(data_slew), stimulus.ramp(clock_slew)
    relaxed = relaxed_gap(data_slew, clock_slew)
    ready = max(260.0, 100.0 + lead) + data_ramp
    if kind == "setup":
        clock = ready + max(gap, 0.0) + clock_ramp
        stimulus.edge(pin, clock - gap, end_level, data_slew)
        start = stimulus.edge(cell["clock"], clock, 1 - idle, clock_slew)
    else:
        clock = ready + relaxed + clock_ramp + max(-gap, 0.0)
        stimulus.edge(pin, clock - relaxed - max(-gap, 0.0), start_level, data_slew)
        start = stimulus.edge(cell["clock"], clock, 1 - idle, clock_slew)
        stimulus.edge(pin, clock + gap, end_level, data_slew)
    shown = captured != cell["inverted"]
    return Plan(stimulus, cell["clock"], cell["active"], start, "rise" if shown else "fall", int(shown))


def latch_race(cell, corner, header, kind, pin, data_edge, variant, data_slew, clock_slew, gap, lead):
    """Setup: data moves `gap` ps before the closing edge and must pass within the push-out bound and stay.
    Hold: data, relaxed at the old level, moves `gap` ps after the closing edge and the output must not follow."""
    stimulus = Stimulus(corner.vdd, header)
    open_level = 1 if cell["active"] == "rise" else 0
    start_level, end_level = (0, 1) if data_edge == "rise" else (1, 0)
    stimulus.start(cell["clock"], open_level)
    stimulus.start(pin, start_level)
    data_ramp, clock_ramp = stimulus.ramp(data_slew), stimulus.ramp(clock_slew)
    ready = 60.0 + lead + data_ramp
    if kind == "setup":
        close = ready + max(gap, 0.0) + clock_ramp
        start = stimulus.edge(pin, close - gap, end_level, data_slew)
        stimulus.edge(cell["clock"], close, 1 - open_level, clock_slew)
        return Plan(stimulus, pin, data_edge, start, data_edge, end_level)
    close = ready + clock_ramp + max(-gap, 0.0)
    begin = stimulus.edge(cell["clock"], close, 1 - open_level, clock_slew)
    stimulus.edge(pin, close + gap, end_level, data_slew)
    return Plan(stimulus, cell["clock"], "rise" if open_level == 0 else "fall", begin, None, start_level,
                quiet_from=min(begin, close + gap - data_ramp) - 1.0)


def gate_race(cell, corner, header, kind, pin, data_edge, variant, data_slew, clock_slew, gap, lead):
    """The enable pin moves `gap` ps before (setup) or after (hold) the rising clock edge.

    An enable that is in time, or a late disable, gives a whole clock pulse within the push-out bound;
    a disable in time, or a late enable, leaves the gated clock low."""
    stimulus = Stimulus(corner.vdd, header)
    start_level, end_level = (0, 1) if data_edge == "rise" else (1, 0)
    stimulus.start(cell["clock"], 0)
    stimulus.start(pin, start_level)
    for other, level in resolve(variant, start_level).items():
        stimulus.start(other, level)
    data_ramp, clock_ramp = stimulus.ramp(data_slew), stimulus.ramp(clock_slew)
    ready = 60.0 + lead + data_ramp
    clock = ready + max(gap if kind == "setup" else -gap, 0.0) + clock_ramp
    if kind == "setup":
        stimulus.edge(pin, clock - gap, end_level, data_slew)
        start = stimulus.edge(cell["clock"], clock, 1, clock_slew)
        enabled = end_level
    else:
        start = stimulus.edge(cell["clock"], clock, 1, clock_slew)
        stimulus.edge(pin, clock + gap, end_level, data_slew)
        enabled = start_level
    if enabled:
        return Plan(stimulus, cell["clock"], "rise", start, "rise", 1)
    return Plan(stimulus, cell["clock"], "rise", start, None, 0, quiet_from=start - 1.0)


RACES = {"clocked": clocked_race, "latch": latch_race, "gate": gate_race}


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
    pin: str = None  # the constrained pin; the cell's data pin when None
    variant: int = 0


def task_check(cell, task):
    pin = task.pin or cell["data"]
    for check in cells.checks(cell):
        if check.pin == pin and check.kind == task.kind:
            return check
    raise CharacterizeError(f"{task.cell} has no {task.kind} check on {pin}")


def judge(values, reference, plan, vdd):
    """Whether a race trial stored the value in time: delay within the push-out bound where the output must move,
    then no move past the glitch bound from where it must stand still."""
    if plan.output_edge:
        if values["delay"] is None or values["delay"] / PS > PUSHOUT * reference:
            return False
    level = vdd if plan.level else 0.0
    if abs(values["final"] - level) > GLITCH * vdd:
        return False
    away = (level - values["lowest"]) if plan.level else (values["highest"] - level)
    return away < GLITCH * vdd


class Race:
    """One constraint point: the relaxed reference, then trials with the pin's edge `gap` ps from the clock edge."""

    def __init__(self, runner, cell, task, data_slew, clock_slew, output, point):
        self.runner, self.cell, self.task, self.output, self.point = runner, cell, task, output, point
        self.data_slew, self.clock_slew = data_slew, clock_slew
        self.header = dict(task.header)
        self.check = task_check(cell, task)
        self.race = RACES[self.check.race]
        self.variant = self.check.variants[task.variant]
        scale = (0.7 / task.corner.vdd) ** 3

        # relaxed reference, always a setup-type race in which the output moves
        reference_kind, reference_edge = self._reference()
        build = lambda lead: self.race(cell, task.corner, self.header, reference_kind, self.check.pin, reference_edge, self.variant,
                                       data_slew, clock_slew, relaxed_gap(data_slew, clock_slew), lead)
        self.reference, reference_slew, window = measure_edge(runner, point + ", reference", build, task.corner, self.header,
                                                              clock_slew, task.load, output, scale * 60.0 + 10.0)
        self.window = max(window, 2 * (self.reference + 2 * reference_slew)) + max(data_slew, clock_slew)
        self.settle = PUSHOUT * self.reference + 2 * reference_slew

    def _reference(self):
        if self.check.race == "gate":
            return "setup", "rise"
        if self.check.race == "latch":
            return "setup", self.task.data_edge
        return self.task.kind, self.task.data_edge

    def trial(self, gap):
        """The plan and measured values of one trial."""
        task = self.task
        plan = self.race(self.cell, task.corner, self.header, task.kind, self.check.pin, task.data_edge, self.variant,
                         self.data_slew, self.clock_slew, gap, self.window)
        if plan.output_edge:
            watch = plan.start + plan.stimulus.ramp(self.data_slew if plan.trigger != self.cell.get("clock") else self.clock_slew) / 2 + self.settle
        else:
            watch = plan.quiet_from
        stop = plan.stimulus.last() + self.window
        values = simulate(self.runner, f"{self.point}, gap {gap:.4g} ps", plan, task.corner, self.header, task.load, self.output,
                          stop, min(self.data_slew, self.clock_slew), watch)
        return plan, values

    def passes(self, gap):
        plan, values = self.trial(gap)
        return judge(values, self.reference, plan, self.task.corner.vdd)


def constraint_table(runner, task):
    """Setup or hold over the data and clock slew index for one pin, edge and side state; values in ps."""
    from . import config

    cell = config.cell(task.cell)
    header = dict(task.header)
    output = cells.outputs(cell)[0]
    check = task_check(cell, task)
    deck = decks.render("edge", task.cell, task.corner, header, cells.inputs(cell), cells.outputs(cell))
    runner.load(deck, f"edge/{task.cell}/{task.corner.name}/{task.kind}/{check.pin}/{task.variant}/{task.data_edge}")
    table, trials, neighbour = [], 0, None
    known = dict(task.known)
    for data_slew in task.data_slews:
        row = []
        for clock_slew in task.clock_slews:
            if (data_slew, clock_slew) in known:
                neighbour = known[data_slew, clock_slew]
                row.append(neighbour)
                continue
            point = f"{task.kind} {check.pin} {task.data_edge}, side state {task.variant}, data slew {data_slew:g} ps, clock slew {clock_slew:g} ps"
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
    check = task_check(cell, table)
    deck = decks.render("edge", table.cell, table.corner, dict(table.header), cells.inputs(cell), cells.outputs(cell))
    runner.load(deck, f"edge/{table.cell}/{table.corner.name}/{table.kind}/{check.pin}/{table.variant}/{table.data_edge}/check")
    found = []
    for data_slew, clock_slew, estimate in task.points:
        point = f"{table.kind} {check.pin} {table.data_edge} check, data slew {data_slew:g} ps, clock slew {clock_slew:g} ps"
        race = Race(runner, cell, table, data_slew, clock_slew, cells.outputs(cell)[0], point)
        found.append({"data_slew": data_slew, "clock_slew": clock_slew, "table": estimate,
                      "passes_above": race.passes(estimate + task.bound), "fails_below": not race.passes(estimate - task.bound)})
    return found


# pin capacitance

@dataclass(frozen=True)
class CapacitanceTask:
    cell: str
    corner: object
    header: tuple
    pin: str
    slew: float
    load: float


def capacitance_sequence(cell, corner, header, pin, edge, held, slew, lead):
    """The state is set first (a clock pulse or an open phase stores it), then `pin` makes the measured edge."""
    stimulus = Stimulus(corner.vdd, header)
    level = int(edge == "rise")
    kind = cell["kind"]
    if kind == "inverter":
        stimulus.start(pin, 1 - level)
        return stimulus, stimulus.edge(pin, 40.0 + lead + stimulus.ramp(slew) / 2, level, slew)
    clock = cell["clock"]
    others = {name: value for name, value in held.items() if name not in (clock, pin)}
    if pin == clock:
        stimulus.start(pin, 1 - level)
        for name, value in others.items():
            stimulus.start(name, value)
        if kind in ("flop", "scan_flop", "latch"):
            # one full clock cycle stores the held data before the measured edge
            stimulus.edge(pin, 100.0, level, QUICK)
            stimulus.edge(pin, 200.0, 1 - level, QUICK)
        middle = 300.0 + lead + stimulus.ramp(slew) / 2
        return stimulus, stimulus.edge(pin, middle, level, slew)
    clock_level = held[clock]
    stimulus.start(clock, 1 - clock_level)
    stimulus.start(pin, 1 - level)
    for name, value in others.items():
        stimulus.start(name, value)
    stimulus.edge(clock, 100.0, clock_level, QUICK)
    if kind in ("flop", "scan_flop") and clock_level == (0 if cell["active"] == "rise" else 1):
        # back to idle after a storing edge
        stimulus.edge(clock, 200.0, 1 - clock_level, QUICK)
        stimulus.edge(clock, 250.0, clock_level, QUICK)
    middle = 300.0 + lead + stimulus.ramp(slew) / 2
    return stimulus, stimulus.edge(pin, middle, level, slew)


def capacitance(runner, task):
    """Rise and fall input capacitance in fF, the charge drawn from the driving source over the swing.

    Each held state is run; per edge the largest value is kept with its range (least, largest) over the states."""
    from . import config

    cell = config.cell(task.cell)
    header = dict(task.header)
    outputs = cells.outputs(cell)
    deck = decks.render("edge", task.cell, task.corner, header, cells.inputs(cell), outputs)
    runner.load(deck, f"edge/{task.cell}/{task.corner.name}/capacitance/{task.pin}")
    lead = (0.7 / task.corner.vdd) ** 3 * 100.0
    states = cells.capacitance_states(cell, task.pin)
    found = [{"held": held} for held in states]
    for edge in ("rise", "fall"):
        for held, entry in zip(states, found):
            stimulus, start = capacitance_sequence(cell, task.corner, header, task.pin, edge, held, task.slew, lead)
            ramp = stimulus.ramp(task.slew)
            stop = start + ramp + lead
            alters = stimulus.alters() + [f"alter cload_{decks.node(outputs[0])} = {task.load * FF:.6e}"]
            point = f"{task.pin} {edge}, held {held or 'none'}"
            measured = runner.point(point, alters, tran(stop, min(ramp, 40.0) / 20),
                                    {"driven": decks.node(task.pin), "t_from": f"{(start - 1) * PS:.6e}",
                                     "t_to": f"{(stop - 0.5) * PS:.6e}"})
            if not measured["charge"]:
                raise CharacterizeError(f"{task.cell} at {task.corner.name}, {point}: no charge was drawn from the source")
            entry[edge] = abs(measured["charge"]) / task.corner.vdd / FF

    result = {}
    for edge in ("rise", "fall"):
        values = [entry[edge] for entry in found]
        result[f"{edge}_capacitance"] = max(values)
        result[f"{edge}_capacitance_range"] = [min(values), max(values)]
    return result | {"capacitance_states": found}
