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
