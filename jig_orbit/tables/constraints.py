import math
from dataclasses import dataclass

from ..engine import cells, config, decks
from ..engine.spice import SpiceError
from .measure import SETTLE, SETTLING_STEP, WINDOW_DOUBLINGS, measure_edge, settled, simulate
from .search import BracketError, search_table
from .stimulus import CharacterizeError, PS, QUICK, RACES, Stimulus, relaxed_gap

PUSHOUT = 1.10
GLITCH = 0.10
TAIL = 2.0  # reference slews after a trial is decided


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

    def __init__(self, runner, cell, task, data_slew, clock_slew, output, point, relaxed=None, relaxed_slew=None):
        self.runner, self.cell, self.task, self.output, self.point = runner, cell, task, output, point
        self.data_slew, self.clock_slew = data_slew, clock_slew
        self.header = dict(task.header)
        self.check = task_check(cell, task)
        self.race = RACES[self.check.race]
        self.variant = self.check.variants[task.variant]
        # a flop's hold trials relax the data at the largest data slew of the table, so that every point of one clock
        # slew has the same prefix and shares its settling run
        if relaxed_slew is None and self.check.race == "clocked" and task.kind == "hold":
            relaxed_slew = max(task.data_slews)
        self.relaxed_slew = relaxed_slew
        # the cut of a trial moves with the gap by up to half the larger ramp, so a settling run goes a whole ramp past it
        ramps = Stimulus(task.corner.vdd, self.header)
        self.ahead = max(ramps.ramp(data_slew), ramps.ramp(clock_slew))
        self.relaxed = relaxed or self._relaxed()
        self.reference, self.reference_slew = self.relaxed.delay, self.relaxed.slew
        self.lead = (max(self.relaxed.window, 2 * (self.reference + 2 * self.reference_slew))
                     + max(relaxed_slew or data_slew, clock_slew))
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
                         self.data_slew, self.clock_slew, gap, self.lead, self.relaxed_slew)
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
    """Setup or hold over the data and clock slew index for one pin, edge and side state; values in ps. Beside the
    values, `failing` holds ((data slew, clock slew), failing end of the last bracket) of each point searched here."""
    cell = config.cell(task.cell)
    header = dict(task.header)
    check = task_check(cell, task)
    deck = decks.render("edge", task.cell, task.corner, header, cells.inputs(cell), cells.outputs(cell))
    runner.load(deck, f"edge/{task.cell}/{task.corner.name}/{task.kind}/{check.pin}/{task.variant}/{task.data_edge}")
    label = f"{task.kind} {check.pin} {task.data_edge}, side state {task.variant}"
    races = Races(runner, cell, task, cells.outputs(cell)[0], label)
    failing = {}
    try:
        values, trials = search_table(lambda x, y: races(x, y).margin, task.data_slews, task.clock_slews, task.known, task.centres,
                                      failing)
    except BracketError as error:
        raise CharacterizeError(f"{task.cell} at {task.corner.name}, {label}, {error}") from None
    return {"values": values, "failing": tuple(failing.items()), "trials": trials + races.runs, "references": races.shared()}


@dataclass(frozen=True)
class ConstraintCheck:
    table: ConstraintTask
    points: tuple  # ((data slew, clock slew, interpolated value), ...)
    bound: float


def decide(passes, estimate, bound):
    """Whether the least passing gap lies within `bound` of `estimate`: the trial `bound` later must pass and the trial
    `bound` earlier must fail. The earlier trial is not run once the later one has failed. A trial that ngspice aborts
    decides nothing, so the point counts as missed and is searched in full."""
    try:
        above = passes(estimate + bound)
        below = (not passes(estimate - bound)) if above else None
    except SpiceError as error:
        return {"passes_above": False, "fails_below": None, "aborted": str(error)}
    return {"passes_above": above, "fails_below": below}


def constraint_check(runner, task):
    """At each point, the cell must store at the interpolated value plus the bound and fail at it minus the bound.

    Returns, per point, whether it passed above and failed below; `fails_below` is None where it was not run."""
    table = task.table
    cell = config.cell(table.cell)
    check = task_check(cell, table)
    deck = decks.render("edge", table.cell, table.corner, dict(table.header), cells.inputs(cell), cells.outputs(cell))
    runner.load(deck, f"edge/{table.cell}/{table.corner.name}/{table.kind}/{check.pin}/{table.variant}/{table.data_edge}/check")
    races = Races(runner, cell, table, cells.outputs(cell)[0], f"{table.kind} {check.pin} {table.data_edge} check")
    found = []
    for data_slew, clock_slew, estimate in task.points:
        race = races(data_slew, clock_slew)
        found.append({"data_slew": data_slew, "clock_slew": clock_slew, "table": estimate} | decide(race.passes, estimate, task.bound))
    return found
