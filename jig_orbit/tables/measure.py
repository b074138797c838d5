from dataclasses import dataclass

from ..engine import cells, config, decks, spice
from .stimulus import CharacterizeError, FF, PS, SEQUENCES, capacitance_sequence

SETTLE = 0.02
WINDOW_DOUBLINGS = 4
SETTLING_STEP = 2.0  # ps, largest step of every settling run
LEAD_FACTOR = 4.0  # lead of a delay point over its first window guess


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


@dataclass(frozen=True)
class CapacitanceTask:
    cell: str
    corner: object
    header: tuple
    pin: str
    slew: float
    load: float


def capacitance(runner, task):
    """Rise and fall input capacitance in fF, the charge drawn from the driving source over the swing.

    Each held state is run; per edge the largest value is kept with its range (least, largest) over the states."""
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
