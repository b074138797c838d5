from dataclasses import dataclass, field

from ..engine import cells, decks

PS, FF = 1e-12, 1e-15
QUICK = 10.0  # ps, slew of the edges that only set a state
CUT = 10.0  # ps from the stored state to the first edge of a trial


class CharacterizeError(Exception):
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


def resolve(variant, moving_start):
    """Held pin levels of a side state; "from" stands for the moving pin's start level."""
    return {pin: moving_start if level == "from" else level for pin, level in variant if pin != "data"}


def moving_pin(variant, default):
    return dict(variant).get("data", default)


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


def relaxed_gap(data_slew, clock_slew):
    return 100.0 + 2 * max(data_slew, clock_slew)


def clocked_race(cell, corner, header, kind, pin, data_edge, variant, data_slew, clock_slew, gap, lead, relaxed_slew=None):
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
    # the relaxing edge of a hold race takes `relaxed_slew` where it is given, so that it lies in the prefix at one place
    # for every data slew up to that one, and the points of one clock slew share a settling run
    clock_ramp = stimulus.ramp(clock_slew)
    relaxing = relaxed_slew if kind == "hold" and relaxed_slew is not None else data_slew
    relaxed = relaxed_gap(relaxing, clock_slew)
    ready = max(260.0, 100.0 + lead) + stimulus.ramp(relaxing)
    if kind == "setup":
        stimulus.settle()
        clock = ready + max(gap, 0.0) + clock_ramp
        stimulus.edge(pin, clock - gap, end_level, data_slew)
        start = stimulus.edge(cell["clock"], clock, 1 - idle, clock_slew)
    else:
        # the relaxing edge does not move with the gap, so it joins the prefix
        stimulus.edge(pin, ready + clock_ramp, start_level, relaxing)
        stimulus.settle()
        clock = ready + relaxed + clock_ramp + max(-gap, 0.0)
        start = stimulus.edge(cell["clock"], clock, 1 - idle, clock_slew)
        stimulus.edge(pin, clock + gap, end_level, data_slew)
    shown = captured != cell["inverted"]
    return Plan(stimulus, cell["clock"], cell["active"], start, "rise" if shown else "fall", int(shown))


def latch_race(cell, corner, header, kind, pin, data_edge, variant, data_slew, clock_slew, gap, lead, relaxed_slew=None):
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


def gate_race(cell, corner, header, kind, pin, data_edge, variant, data_slew, clock_slew, gap, lead, relaxed_slew=None):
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
