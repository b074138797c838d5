import math
from dataclasses import dataclass, field

from . import cells, decks, spice

PS, FF = 1e-12, 1e-15
QUICK = 10.0  # ps, slew of the edges that only set a state
SETTLE = 0.02
WINDOW_DOUBLINGS = 4
PUSHOUT = 1.10
GLITCH = 0.10
BRACKET_DOUBLINGS = 4
PREDICTED_HALF = 1.0  # ps
BISECTION_STEPS = 16
RESOLUTION = 0.5  # ps
CUT = 10.0  # ps from the stored state to the first edge of a trial
SETTLING_STEP = 2.0  # ps, largest step of every settling run
TAIL = 2.0  # reference slews after a trial is decided
LEAD_FACTOR = 4.0  # lead of a delay point over its first window guess


class CharacterizeError(Exception):
    pass


class BracketError(CharacterizeError):
    pass


@dataclass(frozen=True)
class Edge:
    pin: str
    begin: float
    middle: float  # input threshold crossing
    end: float


@dataclass
class Stimulus:
    """Piecewise-linear rail-to-rail ramps, one list of points a pin.

    The edges up to `settle()` form the prefix, which a settling run simulates once; a trial runs from its cut on."""

    vdd: float
    header: dict
    supply_ramp: float = 20.0
    points: dict = field(default_factory=dict)
    levels: dict = field(default_factory=dict)
    edges: list = field(default_factory=list)
    prefix: float = None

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
        if self.prefix is not None and begin <= self.prefix:
            raise CharacterizeError(f"the edge of {pin} at {middle:.4g} ps overlaps the prefix, which ends at {self.prefix:.4g} ps")
        self.points[pin] += [(begin, self.levels[pin] * self.vdd), (begin + ramp, level * self.vdd)]
        self.levels[pin] = level
        self.edges.append(Edge(pin, begin, middle, begin + ramp))
        return begin

    def last(self):
        return max(points[-1][0] for points in self.points.values())

    def settle(self):
        """Ends the prefix here."""
        self.prefix = self.last()

    def trial_edges(self):
        if self.prefix is None:
            raise CharacterizeError("the stimulus has no prefix, so no trial can start from a stored state")
        return [edge for edge in self.edges if edge.begin > self.prefix]

    def cut(self):
        """Where the trial starts: CUT ps before its first edge after the prefix, whichever pin makes it."""
        edges = self.trial_edges()
        if not edges:
            raise CharacterizeError("no edge follows the prefix")
        first = min(edge.begin for edge in edges)
        if first - CUT < self.prefix:
            raise CharacterizeError(f"the edge at {first:.4g} ps starts within {CUT:g} ps of the prefix, which ends at {self.prefix:.4g} ps")
        return first - CUT

    def alters(self):
        return [pwl(decks.node(pin), points) for pin, points in self.points.items()]

    def settling_alters(self):
        """The supply ramp and the prefix, after which every pin holds its level."""
        self.trial_edges()
        return [pwl("vdd", [(0.0, 0.0), (self.supply_ramp, self.vdd)])] + [
            pwl(decks.node(pin), [(time, volts) for time, volts in points if time <= self.prefix]) for pin, points in self.points.items()]

    def trial_alters(self, cut):
        """The supply as DC, and every pin from its level at the cut with its later points moved back by the cut."""
        lines = [pwl("vdd", [(0.0, self.vdd), (CUT, self.vdd)])]
        for pin, points in self.points.items():
            held = [volts for time, volts in points if time <= cut][-1]
            later = [(time - cut, volts) for time, volts in points if time > cut]
            lines.append(pwl(decks.node(pin), [(0.0, held)] + (later or [(CUT, held)])))
        return lines


def pwl(node, points):
    pairs = " ".join(f"{time * PS:.6e} {volts:.6g}" for time, volts in points)
    return f"alter @v{node}[pwl] = [ {pairs} ]"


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


def largest_step(finest):
    return max(0.05, min(finest, 2.0))


def tran(stop, finest, uic=False):
    step = largest_step(finest)
    return f"tran {step * PS:.4e} {stop * PS:.6e} 0 {step * PS:.4e}" + (" uic" if uic else "")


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


def simulate(runner, point, plan, corner, header, load, output, stop, slew, watch=None, rest=None, settling_step=None, ahead=0.0):
    """One trial from the stored state at its cut; every time it is given runs on the sequence's own clock.

    The settling run takes the trial's own largest step unless `settling_step` (ps) is given, and a new one runs
    `ahead` ps past the cut."""
    edge = plan.output_edge or ("rise" if plan.level else "fall")
    low, high = threshold_values(corner, header, edge)
    stimulus = plan.stimulus
    ramp = stimulus.ramp(slew)
    cut = stimulus.cut()
    load_alter = f"alter cload_{decks.node(output)} = {load * FF:.6e}"
    finest = min(ramp, 40.0) / 20
    settling = spice.Settling(tuple(stimulus.settling_alters() + [load_alter]), (settling_step or largest_step(finest)) * PS, cut * PS,
                              ahead * PS)
    shifted = lambda time: f"{(time - cut) * PS:.6e}"
    values = {"trigger": decks.node(plan.trigger), "trigger_edge": plan.trigger_edge, "t_trigger": shifted(plan.start - 1),
              "output": decks.node(output), "output_edge": edge, "slew_from": f"{low:.6g}", "slew_to": f"{high:.6g}",
              "t_stop": shifted(stop - 0.5), "t_start": shifted(plan.start - 0.5)}
    if watch is not None:
        # the output stands at its stored state up to the cut
        values["t_watch"] = shifted(max(watch, cut))
    return runner.point(point, stimulus.trial_alters(cut) + [load_alter], tran(stop - cut, finest), values,
                        optional=("delay", "slew"), settling=settling, rest=None if rest is None else rest * PS)


def measure_edge(runner, point, build, corner, header, slew, load, output, guess, settling_step=None, ahead=0.0, lead=None):
    """Delay and slew of one output edge; the lead or the tail doubles until the output has settled before and after.

    Both start at `guess` unless `lead` is given."""
    tail = guess
    lead = guess if lead is None else lead
    for attempt in range(WINDOW_DOUBLINGS + 1):
        plan = build(lead)
        stop = plan.stimulus.last() + tail
        values = simulate(runner, point, plan, corner, header, load, output, stop, slew, settling_step=settling_step, ahead=ahead)
        rising = plan.output_edge == "rise"
        before, after = settled(values, not rising, corner.vdd, "initial"), settled(values, rising, corner.vdd, "final")
        if before and after:
            for name in ("delay", "slew"):
                if values[name] is None:
                    raise CharacterizeError(f"{point}: {output} settled but measure {name} found no crossing")
            # the table transition times the derate is the time between the slew thresholds
            return values["delay"] / PS, values["slew"] / PS / header["slew_derate_from_library"], stop - plan.start
        if not before:
            lead *= 2
        if not after:
            tail *= 2
    raise CharacterizeError(f"{point}: {output} did not settle within {SETTLE:.0%} of the rail after {WINDOW_DOUBLINGS} window doublings")


# delay sequences

def clocked_sequence(cell, corner, header, slew, output_edge, lead, variant=(), data_slew=QUICK):
    """Supply ramp, a clocked write of the opposite value and relaxed data as the prefix, then the measured clock edge.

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
    stimulus.settle()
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
    stimulus.settle()
    middle = data_middle + stimulus.ramp(QUICK) / 2 + 100.0 + 2 * slew
    start = stimulus.edge(cell["clock"], middle, open_level, slew)
    return Plan(stimulus, cell["clock"], "rise" if open_level else "fall", start, output_edge)


def transparent_sequence(cell, corner, header, slew, output_edge, lead, variant=()):
    stimulus = Stimulus(corner.vdd, header)
    open_level = 1 if cell["active"] == "rise" else 0
    value = int(output_edge == "rise")
    stimulus.start(cell["clock"], open_level)
    stimulus.start(cell["data"], 1 - value)
    stimulus.settle()
    start = stimulus.edge(cell["data"], 40.0 + lead + stimulus.ramp(slew) / 2, value, slew)
    return Plan(stimulus, cell["data"], output_edge, start, output_edge)


def inverter_sequence(cell, corner, header, slew, output_edge, lead, variant=()):
    stimulus = Stimulus(corner.vdd, header)
    level = int(output_edge == "rise")
    stimulus.start(cell["input"], level)
    stimulus.settle()
    start = stimulus.edge(cell["input"], 40.0 + lead + stimulus.ramp(slew) / 2, 1 - level, slew)
    return Plan(stimulus, cell["input"], "fall" if level else "rise", start, output_edge)


def gate_sequence(cell, corner, header, slew, output_edge, lead, variant=()):
    """Enable held through the variant's pin; the measured clock edge passes to the gated clock."""
    stimulus = Stimulus(corner.vdd, header)
    stimulus.start(cell["clock"], 0)
    for pin, level in variant:
        stimulus.start(pin, level)
    if output_edge == "rise":
        stimulus.settle()
        start = stimulus.edge(cell["clock"], 40.0 + lead + stimulus.ramp(slew) / 2, 1, slew)
        return Plan(stimulus, cell["clock"], "rise", start, "rise")
    stimulus.edge(cell["clock"], 60.0, 1, QUICK)
    stimulus.settle()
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
    # The prefix of every row is the same at one load, for its write uses quick edges, so the points of a load column share
    # one lead and therefore one settling run, which runs on past the cut of the largest slew. The lead depends on the
    # load alone and is a multiple of the first window guess, because the cell still drifts after the output has come
    # within the settled limit: at the guess itself DHLx1 CLK to Q fall at 20 ps and 46.08 fF came out 2 % low. The
    # window guess follows the column where the point above is known, else the row.
    leads, above = {}, {}
    for slew in task.slews:
        row_delay, row_slew, last, before = [], [], None, None
        for load in task.loads:
            build = lambda lead: sequence(cell, task.corner, header, slew, task.output_edge, lead, variant)
            first = scale * (60.0 + 8.0 * load) + 10.0
            if load in above:
                guess = above[load] * 1.3 + 10.0
            else:
                guess = last * 1.3 * load / before + 10.0 if last else first
            lead = leads.setdefault(load, LEAD_FACTOR * first)
            point = f"slew {slew:g} ps, load {load:g} fF"
            # a known point is not run again but still sets the window guess of the point after it
            if (slew, load) in known:
                delay, out_slew = known[slew, load]
            else:
                delay, out_slew, used = measure_edge(runner, point, build, task.corner, header, slew, load, arc.pin, guess,
                                                     SETTLING_STEP, ahead=2.0 * (max(task.slews) - slew), lead=lead)
            last, before = delay + 1.6 * out_slew, load
            above[load] = last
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


def reach(data_slew, clock_slew):
    """How far a bracket may be widened from the end that holds: the first-point bracket after its doublings."""
    return 2 ** BRACKET_DOUBLINGS * 4 * max(data_slew, clock_slew)


def first_bracket(data_slew, clock_slew):
    spread = 2 * max(data_slew, clock_slew)
    return -spread, spread


def past_estimate(estimate, low, high, resolution):
    """A secant estimate within the stop of an end is moved past itself, away from that end, by half the stop
    and at most to the stop from that end, so that a trial beyond the transition closes the bracket."""
    if estimate - low < resolution and estimate - low <= high - estimate:
        return low + min(estimate - low + resolution / 2, resolution)
    if high - estimate < resolution:
        return high - min(high - estimate + resolution / 2, resolution)
    return estimate


def search(margin, low, high, limit, resolution=RESOLUTION, steps=BISECTION_STEPS):
    """The least gap whose margin is at most 0, for a margin that passes through 0 once as the gap grows.

    The bracket [low, high] is first made to hold by doubling its span from the end that holds, up to `limit`.
    Then regula falsi (Illinois) narrows it, with a bisection step wherever an end's margin is infinite, that
    is where a trial did not store the value. Returns (least passing gap, greatest failing gap, trials)."""
    if low >= high:
        raise BracketError(f"the bracket {low:g} to {high:g} is empty")
    trials = 0

    def trial(gap):
        nonlocal trials
        trials += 1
        value = margin(gap)
        if math.isnan(value):
            raise CharacterizeError(f"the margin at {gap:g} ps is not a number")
        return value

    # make the bracket hold
    anchor, span = low, high - low
    upper, lower = trial(high), None
    while upper > 0:
        if span >= limit:
            raise BracketError(f"no passing gap up to {high:g} ps")
        span = min(2 * span, limit)
        low, lower, high = high, upper, anchor + span
        upper = trial(high)
    anchor, span = high, high - low
    if lower is None:
        lower = trial(low)
    while lower <= 0:
        if span >= limit:
            raise BracketError(f"no failing gap down to {low:g} ps")
        span = min(2 * span, limit)
        high, upper, low = low, lower, anchor - span
        lower = trial(low)

    # narrow it
    side = None
    for step in range(steps):
        if high - low <= resolution:
            break
        secant = math.isfinite(lower) and lower > 0 >= upper
        if secant:
            gap = past_estimate(high - upper * (high - low) / (upper - lower), low, high, resolution)
        else:
            gap = (low + high) / 2
        value = trial(gap)
        if value <= 0:
            if secant and side == "high":
                lower /= 2
            high, upper, side = gap, value, "high" if secant else None
        else:
            if secant and side == "low":
                upper /= 2
            low, lower, side = gap, value, "low" if secant else None
    return high, low, trials


def extrapolate(slews, values, slew):
    """In proportion to the slew step from the last two points; the last value where there is only one."""
    if len(values) == 1:
        return values[0]
    (before, last), (earlier, latest) = slews[-2:], values[-2:]
    return latest + (latest - earlier) * (slew - last) / (last - before)


def prediction(found, centres, data_slews, clock_slews, i, j):
    """The centre of the first bracket at point (i, j) of a table, or None where the first-point bracket is used.

    The base is the point's value at another corner, or else an extrapolation from the two rows before (along the
    first row, from the two points before). The miss of the base at the point before in the same row, or for the
    first point of a row based on another corner the miss at the first point of the row before, is added."""
    def base(i, j):
        x, y = data_slews[i], clock_slews[j]
        if (x, y) in centres:
            return centres[x, y], "corner"
        if i > 0:
            rows = range(max(i - 2, 0), i)
            return extrapolate([data_slews[k] for k in rows], [found[data_slews[k], y] for k in rows], x), "rows"
        if j > 0:
            columns = range(max(j - 2, 0), j)
            return extrapolate([clock_slews[k] for k in columns], [found[x, clock_slews[k]] for k in columns], y), "row"
        return None, None

    centre, kind = base(i, j)
    if centre is None:
        return None
    before = (i, j - 1) if j > 0 else (i - 1, j) if kind == "corner" and i > 0 else None
    if before and kind != "row":
        earlier, earlier_kind = base(*before)
        if earlier_kind == kind:
            centre += found[data_slews[before[0]], clock_slews[before[1]]] - earlier
    return centre


def search_table(point_margin, data_slews, clock_slews, known=(), centres=()):
    """Setup or hold over the index, row by row; `point_margin(data slew, clock slew)` gives the margin of a gap.

    Points in `known` are taken as they are; `centres` are values of another corner. Returns (rows, trials)."""
    found, centres, trials, rows = dict(known), dict(centres), 0, []
    for i, x in enumerate(data_slews):
        for j, y in enumerate(clock_slews):
            if (x, y) in found:
                continue
            centre = prediction(found, centres, data_slews, clock_slews, i, j)
            low, high = first_bracket(x, y) if centre is None else (centre - PREDICTED_HALF, centre + PREDICTED_HALF)
            try:
                value, _, count = search(point_margin(x, y), low, high, reach(x, y))
            except BracketError as error:
                raise BracketError(f"data slew {x:g} ps, clock slew {y:g} ps: {error}") from None
            found[x, y] = value
            trials += count
        rows.append([found[x, y] for y in clock_slews])
    return rows, trials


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
        stimulus.settle()
        clock = ready + max(gap, 0.0) + clock_ramp
        stimulus.edge(pin, clock - gap, end_level, data_slew)
        start = stimulus.edge(cell["clock"], clock, 1 - idle, clock_slew)
    else:
        # the relaxing edge does not move with the gap, so it joins the prefix
        stimulus.edge(pin, ready + clock_ramp, start_level, data_slew)
        stimulus.settle()
        clock = ready + relaxed + clock_ramp + max(-gap, 0.0)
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
    stimulus.settle()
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
    stimulus.settle()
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
    known: tuple = ()  # ((data slew, clock slew), value) already found at this corner
    pin: str = None  # the constrained pin; the cell's data pin when None
    variant: int = 0
    centres: tuple = ()  # ((data slew, clock slew), value) of another corner
    references: tuple = ()  # (reference slew, delay, slew, window) already run


def task_check(cell, task):
    pin = task.pin or cell["data"]
    for check in cells.checks(cell):
        if check.pin == pin and check.kind == task.kind:
            return check
    raise CharacterizeError(f"{task.cell} has no {task.kind} check on {pin}")


def garbled(values, plan):
    names = ("final", "lowest", "highest") + (("delay",) if plan.output_edge else ())
    for name in names:
        value = values.get(name)
        if name == "delay" and value is None:
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CharacterizeError(f"measure {name} of a race trial is {value!r}")


def judge(values, reference, plan, vdd):
    """Whether a race trial stored the value in time: delay within the push-out bound where the output must move,
    then no move past the glitch bound from where it must stand still."""
    garbled(values, plan)
    if values.get("unsettled"):
        return False
    if plan.output_edge:
        if values["delay"] is None or values["delay"] / PS > PUSHOUT * reference:
            return False
    level = vdd if plan.level else 0.0
    if abs(values["final"] - level) > GLITCH * vdd:
        return False
    away = (level - values["lowest"]) if plan.level else (values["highest"] - level)
    return away < GLITCH * vdd


def margin(values, reference, plan, vdd):
    """The largest normalised criterion of a race trial: push-out ratio less PUSHOUT where the output must move,
    and movement over the supply less GLITCH. It is at most 0 exactly when `judge` passes, and infinite where the
    value was not stored (no output edge, a final level off by more than GLITCH, or a cell that never came to rest)."""
    garbled(values, plan)
    level = vdd if plan.level else 0.0
    if values.get("unsettled") or plan.output_edge and values["delay"] is None:
        return math.inf
    if abs(values["final"] - level) > GLITCH * vdd:
        return math.inf
    away = (level - values["lowest"]) if plan.level else (values["highest"] - level)
    excursion = (away - GLITCH * vdd) / vdd
    if away >= GLITCH * vdd:
        # a movement of exactly the limit fails
        excursion = max(excursion, math.ulp(0.0))
    if not plan.output_edge:
        return excursion
    return max((values["delay"] / PS - PUSHOUT * reference) / reference, excursion)


@dataclass(frozen=True)
class Reference:
    delay: float
    slew: float
    window: float


def reference_slew(race, data_slew, clock_slew):
    """The slew that a race's reference depends on: the data edge's for a latch, the clock edge's otherwise."""
    return data_slew if race == "latch" else clock_slew


def relaxed_reference(runner, cell, task, data_slew, clock_slew, output, point, step_slew=None):
    """The relaxed run of a task's race at these slews, a setup-type race in which the output moves.

    The time step follows the smaller slew, or `step_slew` where it is given."""
    check = task_check(cell, task)
    if check.race == "gate":
        kind, edge = "setup", "rise"
    elif check.race == "latch":
        kind, edge = "setup", task.data_edge
    else:
        kind, edge = task.kind, task.data_edge
    header = dict(task.header)
    build = lambda lead: RACES[check.race](cell, task.corner, header, kind, check.pin, edge, check.variants[task.variant],
                                           data_slew, clock_slew, relaxed_gap(data_slew, clock_slew), lead)
    scale = (0.7 / task.corner.vdd) ** 3
    ramps = Stimulus(task.corner.vdd, header)
    ahead = max(ramps.ramp(data_slew), ramps.ramp(clock_slew))
    return Reference(*measure_edge(runner, point + ", reference", build, task.corner, header, step_slew or min(data_slew, clock_slew),
                                   task.load, output, scale * 60.0 + 10.0, SETTLING_STEP, ahead=ahead))


def decision_time(stimulus, reference):
    """When the last edge of a trial has had its effect: the latest over its edges of the edge's end and of its input
    crossing plus the push-out bound on the reference delay."""
    edges = stimulus.trial_edges()
    if not edges:
        raise CharacterizeError("a trial needs an edge after its prefix")
    return max(max(edge.end, edge.middle + PUSHOUT * reference) for edge in edges)


def failed(values, reference, plan, vdd):
    """Whether a trial has failed whatever follows its stop: a late or missing output edge, or a move past the glitch bound."""
    if plan.output_edge and (values["delay"] is None or values["delay"] / PS > PUSHOUT * reference):
        return True
    level = vdd if plan.level else 0.0
    away = (level - values["lowest"]) if plan.level else (values["highest"] - level)
    return away >= GLITCH * vdd


def at_rest(values, plan, vdd):
    """The output within the settled limit of its rail, and no node moved by more than that over the last reference slew.

    A latch left near its balance point by a trial at the edge of its window can hold the output still well past
    the push-out bound and only then let it go; its own nodes still move, which is what the second test catches."""
    return settled(values, plan.level, vdd, "final") and values["motion"] <= SETTLE * vdd


class Race:
    """One constraint point: the relaxed reference, then trials with the pin's edge `gap` ps from the clock edge."""

    def __init__(self, runner, cell, task, data_slew, clock_slew, output, point, relaxed=None):
        self.runner, self.cell, self.task, self.output, self.point = runner, cell, task, output, point
        self.data_slew, self.clock_slew = data_slew, clock_slew
        self.header = dict(task.header)
        self.check = task_check(cell, task)
        self.race = RACES[self.check.race]
        self.variant = self.check.variants[task.variant]
        # the cut of a trial moves with the gap by up to half the larger ramp, so a settling run goes a whole ramp past it
        ramps = Stimulus(task.corner.vdd, self.header)
        self.ahead = max(ramps.ramp(data_slew), ramps.ramp(clock_slew))
        self.relaxed = relaxed or self._relaxed()
        self.reference, self.reference_slew = self.relaxed.delay, self.relaxed.slew
        self.lead = max(self.relaxed.window, 2 * (self.reference + 2 * self.reference_slew)) + max(data_slew, clock_slew)
        self.still = PUSHOUT * self.reference + 2 * self.reference_slew

    def _relaxed(self):
        # the slew that the delay is measured from is the point's own and the other one is QUICK, so that one run
        # serves every point with that slew
        if self.check.race == "latch":
            return relaxed_reference(self.runner, self.cell, self.task, self.data_slew, QUICK, self.output, self.point)
        return relaxed_reference(self.runner, self.cell, self.task, QUICK, self.clock_slew, self.output, self.point)

    def stop(self, plan, watch):
        """The decision time plus TAIL reference slews, and never before the watched span has that length."""
        return max(decision_time(plan.stimulus, self.reference), watch) + TAIL * self.reference_slew

    def trial(self, gap):
        """The plan and measured values of one trial, run until the cell has come to rest or the trial has failed."""
        task = self.task
        plan = self.race(self.cell, task.corner, self.header, task.kind, self.check.pin, task.data_edge, self.variant,
                         self.data_slew, self.clock_slew, gap, self.lead)
        if plan.output_edge:
            watch = plan.start + plan.stimulus.ramp(self.data_slew if plan.trigger != self.cell.get("clock") else self.clock_slew) / 2 + self.still
        else:
            watch = plan.quiet_from
        point = f"{self.point}, gap {gap:.4g} ps"
        stop = self.stop(plan, watch)
        for attempt in range(WINDOW_DOUBLINGS + 1):
            values = simulate(self.runner, point, plan, task.corner, self.header, task.load, self.output, stop,
                              min(self.data_slew, self.clock_slew), watch, self.reference_slew, SETTLING_STEP, self.ahead)
            if failed(values, self.reference, plan, task.corner.vdd) or at_rest(values, plan, task.corner.vdd):
                return plan, values
            stop += (stop - watch)
        # a cell still moving after every doubling sits near its balance point, so the trial counts as a failure and
        # the search moves away from it
        return plan, dict(values, unsettled=True)

    def margin(self, gap):
        plan, values = self.trial(gap)
        return margin(values, self.reference, plan, self.task.corner.vdd)

    def passes(self, gap):
        return self.margin(gap) <= 0


class Races:
    """The races of one table or grid check, sharing one reference run per reference slew."""

    def __init__(self, runner, cell, task, output, label):
        self.runner, self.cell, self.task, self.output, self.label = runner, cell, task, output, label
        self.race = task_check(cell, task).race
        self.relaxed = {slew: Reference(*values) for slew, *values in task.references}
        self.runs = 0

    def __call__(self, data_slew, clock_slew):
        slew = reference_slew(self.race, data_slew, clock_slew)
        point = f"{self.label}, data slew {data_slew:g} ps, clock slew {clock_slew:g} ps"
        race = Race(self.runner, self.cell, self.task, data_slew, clock_slew, self.output, point, self.relaxed.get(slew))
        if slew not in self.relaxed:
            self.relaxed[slew] = race.relaxed
            self.runs += 1
        return race

    def shared(self):
        return tuple((slew, reference.delay, reference.slew, reference.window) for slew, reference in sorted(self.relaxed.items()))


def constraint_table(runner, task):
    """Setup or hold over the data and clock slew index for one pin, edge and side state; values in ps."""
    from . import config

    cell = config.cell(task.cell)
    header = dict(task.header)
    check = task_check(cell, task)
    deck = decks.render("edge", task.cell, task.corner, header, cells.inputs(cell), cells.outputs(cell))
    runner.load(deck, f"edge/{task.cell}/{task.corner.name}/{task.kind}/{check.pin}/{task.variant}/{task.data_edge}")
    label = f"{task.kind} {check.pin} {task.data_edge}, side state {task.variant}"
    races = Races(runner, cell, task, cells.outputs(cell)[0], label)
    try:
        values, trials = search_table(lambda x, y: races(x, y).margin, task.data_slews, task.clock_slews, task.known, task.centres)
    except BracketError as error:
        raise CharacterizeError(f"{task.cell} at {task.corner.name}, {label}, {error}") from None
    return {"values": values, "trials": trials + races.runs, "references": races.shared()}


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
    races = Races(runner, cell, table, cells.outputs(cell)[0], f"{table.kind} {check.pin} {table.data_edge} check")
    found = []
    for data_slew, clock_slew, estimate in task.points:
        race = races(data_slew, clock_slew)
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
            measured = runner.point(point, alters, tran(stop, min(ramp, 40.0) / 20, uic=True),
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
