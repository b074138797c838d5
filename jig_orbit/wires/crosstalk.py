import argparse
import json
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path
from string import Template

from ..engine import cells, config, decks, jsonfile, kit, pending, spice
from ..tables import measure, stimulus
from ..tables.stimulus import CharacterizeError, PS, SEQUENCES, Stimulus
from ..views import liberty
from . import coupled, wire

BOUND_PCT = 5.0
SLEW = 40.0
LENGTHS = (10.0, 100.0, 500.0)
LAYERS = ("M2", "M3")
EDGES = ("rise", "fall")
FIGURES = ("delay", "slew")
SIDES = ("left", "right")
NEIGHBOUR = "INVx1_ASAP7_75t_R"
RECEIVER = ("DFFHQNx2_ASAP7_75t_R", "D")
LINE = "line"
ENDS = {"left": ("left_near", "left_far"), "victim": ("near", "far"), "right": ("right_near", "right_far")}

# quiet time between the end of the supply ramp and the first edge of the measured event
QUIET_PS = 1000.0
# largest Rs of the sampled cells at tt_0p70v_25c (reports/rs.md); it sets the first window guess only
DRIVE_KOHM = 6.0
STEP_PS = 5.0

# the neighbours' output against the victim's
PATTERNS = {"in_phase": "with", "quiet": "held", "out_of_phase": "against"}

# every output arc of the first two cells, and one arc of each other cell
SAMPLE = (("DFFHQNx2_ASAP7_75t_R", None), ("INVx1_ASAP7_75t_R", None), ("DFFLQx4_ASAP7_75t_R", ("CLK", "Q")),
          ("DHLx1_ASAP7_75t_R", ("CLK", "Q")), ("DLLx3_ASAP7_75t_R", ("CLK", "Q")), ("ICGx2_ASAP7_75t_R", ("CLK", "GCLK")),
          ("SDFHx1_ASAP7_75t_R", ("CLK", "QN")))

# where the planted Miller fault is looked for. Only the delay is compared there, because the clean reduced model
# misses the far-end slew at that point by 6.89 % (fall) and 7.85 % (rise).
FAULT_CELL, FAULT_ARC, FAULT_LAYER, FAULT_LENGTH = "DFFHQNx2_ASAP7_75t_R", ("CLK", "QN"), "M2", 500.0
FAULT_FIGURES = ("delay",)


class CrosstalkError(Exception):
    pass


def reduced_model():
    """The reduced wire model; tests put a stand-in here."""
    return coupled


# patterns

def other(edge):
    return "fall" if edge == "rise" else "rise"


def neighbour_edge(pattern, victim_edge):
    """The neighbours' output edge in a pattern, or None where they hold their rail."""
    if pattern not in PATTERNS:
        raise CrosstalkError(f"{pattern!r} is not a pattern ({', '.join(PATTERNS)})")
    if victim_edge not in EDGES:
        raise CrosstalkError(f"{victim_edge!r} is not an output edge")
    way = PATTERNS[pattern]
    if way == "held":
        return None
    return victim_edge if way == "with" else other(victim_edge)


def neighbour_levels(pattern, victim_edge):
    """The neighbours' output levels before and after the event. A held neighbour stays at the victim's start level."""
    start = 0 if victim_edge == "rise" else 1
    edge = neighbour_edge(pattern, victim_edge)
    if edge is None:
        return start, start
    return (0, 1) if edge == "rise" else (1, 0)


def neighbour_inputs(vdd, header, sides):
    """INVx1 input ramps: per side (output edge, input threshold crossing in ps), or (None, held output level)."""
    stimulus = Stimulus(vdd, header)
    for side, (edge, at) in sides.items():
        pin = f"{side}_in"
        if edge is None:
            stimulus.start(pin, 1 - at)
            continue
        rising = edge == "rise"
        stimulus.start(pin, 1 if rising else 0)
        stimulus.edge(pin, at, 0 if rising else 1, SLEW)
    return stimulus


def input_begin(vdd, header, output_edge, middle):
    """Where the INVx1 input ramp starts for its output edge and threshold crossing."""
    ramps = Stimulus(vdd, header)
    input_edge = other(output_edge)
    share = header[f"input_threshold_pct_{input_edge}"] / 100.0
    ramp = ramps.ramp(SLEW, input_edge)
    return middle - (share if input_edge == "rise" else 1 - share) * ramp


# alignment

def offsets(values):
    """From an alignment run, in ps: the victim's near-end delay from its trigger, and the neighbours' near-end delays
    from their inputs by output edge. The two neighbour lines are equal, so the left one gives the rising delay and the
    right one the falling delay."""
    return {"victim_near_ps": values["near"] / PS, "neighbour_ps": {"rise": values["left_delay"] / PS, "fall": values["right_delay"] / PS}}


def neighbour_middle(trigger_middle, aligned, edge):
    """The neighbour's input threshold crossing that puts its near-end crossing on the victim's."""
    return trigger_middle + aligned["victim_near_ps"] - aligned["neighbour_ps"][edge]


# deck

@dataclass(frozen=True)
class DirectTask:
    cell: str
    related_pin: str
    pin: str
    edge: str
    corner: object
    header: tuple
    layer: str
    layer_params: tuple
    length_um: float
    load_ff: float
    sections: tuple  # ((pattern, sections), ...), run in this order
    variant: int = None  # one side state, or None for every one with the larger figure kept


def grounded(lines, name=LINE):
    """The coupled lines with each coupling capacitor split into two of the same value to ground, one at each end."""
    prefix = f"c{name}_cc_"
    found, moved = [], 0
    for line in lines:
        if not line.lower().startswith(prefix):
            found.append(line)
            continue
        words = line.split()
        if len(words) != 4:
            raise CrosstalkError(f"the coupling capacitor {line!r} is not of the form name node node value")
        element, victim, neighbour, value = words
        found += [f"{element}_a {victim} 0 {value}", f"{element}_b {neighbour} 0 {value}"]
        moved += 1
    if not moved:
        raise CrosstalkError(f"the coupled lines hold no capacitor named {prefix}*, so no coupling was moved to ground")
    return found


def _nodes(cell, roles):
    found = []
    for port in kit.ports(cell):
        if port.upper() in ("VDD", "VSS"):
            found.append(port.lower())
        elif port in roles:
            found.append(roles[port])
        else:
            raise CrosstalkError(f"{cell} has the port {port}, which the coupled run does not drive")
    return " ".join(found)


def render(task, sections, coupling):
    header = dict(task.header)
    for kind in ("input", "output"):
        if header[f"{kind}_threshold_pct_rise"] != header[f"{kind}_threshold_pct_fall"]:
            raise CrosstalkError(f"the {kind} thresholds differ for rise and fall, and the coupled run measures with one")
    cell = config.cell(task.cell)
    inputs = cells.inputs(cell)
    roles = {pin: decks.node(pin) for pin in inputs} | {task.pin: "near"}
    inverter = config.cell(NEIGHBOUR)
    lines = wire.coupled_netlist(dict(task.layer_params), task.length_um, sections, ENDS, LINE)
    vdd = task.corner.vdd
    return Template((decks.DECKS / "crosstalk.sp").read_text()).substitute(
        kind="direct coupled run" if coupling else "alignment run, couplings to ground",
        cell=task.cell, related=task.related_pin, pin=task.pin, edge=task.edge, length=f"{task.length_um:g}", layer=task.layer,
        sections=sections, corner=task.corner.name, model=kit.model_file(), temp=f"{task.corner.temp:g}", vdd=f"{vdd:g}",
        netlists="\n".join(f".include {decks.netlist_path(name)}" for name in dict.fromkeys((task.cell, NEIGHBOUR))),
        ramp_supply=f"{Stimulus(vdd, header).supply_ramp:g}p",
        sources="\n".join(f"v{node} {node} 0 pwl(0 0 1n 0)" for node in [decks.node(pin) for pin in inputs] + [f"{side}_in" for side in SIDES]),
        nodes=_nodes(task.cell, roles), neighbour=NEIGHBOUR,
        left_nodes=_nodes(NEIGHBOUR, {inverter["input"]: "left_in", inverter["output"]: "left_near"}),
        right_nodes=_nodes(NEIGHBOUR, {inverter["input"]: "right_in", inverter["output"]: "right_near"}),
        lines="\n".join(lines if coupling else grounded(lines)), load=f"{task.load_ff:.9g}f",
        vin=f"{vdd * header['input_threshold_pct_rise'] / 100:.6g}", vout=f"{vdd * header['output_threshold_pct_rise'] / 100:.6g}")


# windows

def window_guess(task):
    """A first lead and tail (ps): the Elmore delay of the line with both couplings at twice their value, behind DRIVE_KOHM."""
    entry = dict(task.layer_params)
    resistance = entry["r_kohm_per_um"] * task.length_um
    line = (entry["cg_ff_per_um"] + 4 * entry["cc_ff_per_um"]) * task.length_um
    elmore = resistance * (line / 2 + task.load_ff) + DRIVE_KOHM * (line + task.load_ff)
    scale = max(1.0, (dict(task.header)["nom_voltage"] / task.corner.vdd) ** 3)
    return scale * (200.0 + 4.0 * elmore)


def cell_step(task):
    return measure.largest_step(Stimulus(task.corner.vdd, dict(task.header)).ramp(SLEW) / 20)


def largest_step(task):
    """ps. A long line takes a twentieth of its in-phase Elmore delay, at most STEP_PS, in place of the 2 ps of a cell run.
    At 500 um of M2, 5 ps against 2 ps moved no delay or slew of DFFHQNx2 CLK to QN rise by more than 0.1 % and took 40 %
    of the time. With 10 ps, ngspice aborted an SDFHx1 run on a time step too small."""
    entry = dict(task.layer_params)
    resistance = entry["r_kohm_per_um"] * task.length_um
    line = entry["cg_ff_per_um"] * task.length_um
    elmore = resistance * (line / 2 + task.load_ff) + DRIVE_KOHM * (line + task.load_ff)
    return max(cell_step(task), min(elmore / 20, STEP_PS))


def trigger_middle(plan):
    for edge in plan.stimulus.edges:
        if edge.pin == plan.trigger and edge.begin == plan.start:
            return edge.middle
    raise CrosstalkError(f"the sequence has no edge of {plan.trigger} at {plan.start:.6g} ps")


def arrange(build, lead, sides, vdd, header):
    """The victim's plan and the neighbours' drive, the lead grown until every edge of the event starts QUIET_PS after
    the supply ramp. `sides` gives the neighbours' drive from the trigger's threshold crossing."""
    for attempt in range(8):
        plan = build(lead)
        trigger = trigger_middle(plan)
        drive = sides(trigger)
        begins = [plan.start] + [input_begin(vdd, header, edge, at) for edge, at in drive.values() if edge is not None]
        floor = plan.stimulus.supply_ramp + QUIET_PS
        if min(begins) >= floor:
            return plan, neighbour_inputs(vdd, header, drive), trigger, lead, min(begins)
        lead += floor - min(begins)
    raise CrosstalkError(f"the event still starts {floor - min(begins):.4g} ps too early after the lead was grown to {lead:.6g} ps")


def transient(runner, task, label, plan, neighbours, trigger, first, tail, measured):
    """One run from time zero; `measured` names the sides whose input-to-near-end delay is measured."""
    header = dict(task.header)
    vdd = task.corner.vdd
    stop = max(plan.stimulus.last(), neighbours.last()) + tail
    low, high = measure.threshold_values(task.corner, header, task.edge)
    fields = {"trigger": decks.node(plan.trigger), "trigger_edge": plan.trigger_edge, "t_trigger": f"{(plan.start - 1) * PS:.6e}",
              "edge": task.edge, "slew_from": f"{low:.6g}", "slew_to": f"{high:.6g}", "t_before": f"{(first - 1) * PS:.6e}",
              "t_stop": f"{(stop - 0.5) * PS:.6e}"}
    for side in measured:
        edge = next(edge for edge in neighbours.edges if edge.pin == f"{side}_in")
        output = "rise" if neighbours.levels[edge.pin] == 0 else "fall"
        fields |= {f"t_{side}": f"{(edge.begin - 1) * PS:.6e}", f"{side}_input_edge": other(output), f"{side}_edge": output}
    alters = plan.stimulus.alters() + neighbours.alters()
    driven = {decks.node(pin) for pin in plan.stimulus.points} | {f"{side}_in" for side in SIDES}
    if idle := [pin for pin in cells.inputs(config.cell(task.cell)) if decks.node(pin) not in driven]:
        raise CrosstalkError(f"{label}: the sequence leaves {task.cell} pin {idle[0]} undriven")
    optional = ("delay", "slew", "near", "left_delay", "right_delay")
    step = largest_step(task)
    try:
        values = runner.point(label, alters, f"tran {step * PS:.4e} {stop * PS:.6e} 0 {step * PS:.4e} uic", fields, optional=optional)
    except spice.SpiceError as error:
        # a run that ngspice aborts on the longer step is run once more on the step of a cell run
        if isinstance(error, spice.MeasureError) or "aborted" not in str(error) or step <= cell_step(task):
            raise
        step = cell_step(task)
        values = runner.point(label, alters, f"tran {step * PS:.4e} {stop * PS:.6e} 0 {step * PS:.4e} uic", fields, optional=optional)
    return values, stop, step


def unsettled(values, vdd, levels):
    """Which window is short: 'lead' where a far end is off its rail before the event, 'tail' where it is at the stop."""
    found = set()
    for name, (before, after) in levels.items():
        if abs(values[f"{name}_before"] - before * vdd) > measure.SETTLE * vdd:
            found.add("lead")
        if abs(values[f"{name}_after"] - after * vdd) > measure.SETTLE * vdd:
            found.add("tail")
    return found


def settled_run(runner, task, label, build, sides, lead, tail, levels, measured):
    """A run whose far ends rest at their rails before the event and at the stop, each short window doubled as needed."""
    header = dict(task.header)
    vdd = task.corner.vdd
    for attempt in range(measure.WINDOW_DOUBLINGS + 1):
        plan, neighbours, trigger, lead, first = arrange(build, lead, sides, vdd, header)
        values, stop, step = transient(runner, task, label, plan, neighbours, trigger, first, tail, measured)
        short = unsettled(values, vdd, levels)
        if not short:
            wanted = ["delay", "slew", "near"] + [f"{side}_delay" for side in measured]
            if missing := [name for name in wanted if values.get(name) is None]:
                raise CrosstalkError(f"{label}: the far ends settled, but measure {missing[0]} found no crossing")
            return values, {"trigger_ps": trigger, "lead_ps": lead, "tail_ps": tail, "stop_ps": stop, "step_ps": step, "doublings": attempt}
        if "lead" in short:
            lead *= 2
        if "tail" in short:
            tail *= 2
    where = ", ".join(f"{name} {values[f'{name}_before']:.4g} V before and {values[f'{name}_after']:.4g} V at the stop" for name in levels)
    raise CrosstalkError(f"{label}: the far ends did not settle within {measure.SETTLE:.0%} of their rails after "
                         f"{measure.WINDOW_DOUBLINGS} window doublings ({where})")


# the direct coupled run

def _arc(cell_name, related_pin, pin):
    for arc in cells.arcs(config.cell(cell_name)):
        if arc.related_pin == related_pin and arc.pin == pin:
            return arc
    raise CrosstalkError(f"{cell_name} has no output arc from {related_pin} to {pin}")


def label(task):
    return f"{task.cell} {task.related_pin} to {task.pin} {task.edge}, {task.length_um:g} um of {task.layer} at {task.corner.name}"


def align(runner, task, build, sections, lead, tail, variant):
    """Victim and neighbour near-end delays with the couplings moved to ground; the left neighbour rises, the right falls."""
    start = 0 if task.edge == "rise" else 1
    levels = {"far": (start, 1 - start), "left": (0, 1), "right": (1, 0)}
    runner.load(render(task, sections, False), f"crosstalk/{task.cell}/{task.corner.name}/{task.related_pin}-{task.pin}/alignment")
    values, windows = settled_run(runner, task, f"{label(task)}, side state {variant}, {sections} sections, alignment",
                                  build, lambda trigger: {"left": ("rise", trigger), "right": ("fall", trigger)}, lead, tail,
                                  levels, SIDES)
    return offsets(values), windows


def coupled_run(runner, task, build, sections, pattern, aligned, lead, tail, variant):
    edge = neighbour_edge(pattern, task.edge)
    start = 0 if task.edge == "rise" else 1
    before, after = neighbour_levels(pattern, task.edge)
    levels = {"far": (start, 1 - start), "left": (before, after), "right": (before, after)}
    if edge is None:
        sides = lambda trigger: {side: (None, before) for side in SIDES}
    else:
        sides = lambda trigger: {side: (edge, neighbour_middle(trigger, aligned, edge)) for side in SIDES}
    runner.load(render(task, sections, True), f"crosstalk/{task.cell}/{task.corner.name}/{task.related_pin}-{task.pin}/coupled")
    values, windows = settled_run(runner, task, f"{label(task)}, side state {variant}, {pattern}", build, sides, lead, tail, levels, ())
    found = {"delay_ps": values["delay"] / PS, "slew_ps": values["slew"] / PS / dict(task.header)["slew_derate_from_library"],
             "near_ps": values["near"] / PS, "sections": sections, "neighbour_edge": edge}
    if edge is not None:
        found["neighbour_input_ps"] = aligned["victim_near_ps"] - aligned["neighbour_ps"][edge]
    return found | windows


def direct_point(runner, task):
    """Delay and far-end slew of the victim line driven by its own cell, with INVx1 neighbours in each pattern of the task.

    Each side state is run and the larger delay and the larger slew kept, as the library keeps them."""
    cell = config.cell(task.cell)
    arc = _arc(task.cell, task.related_pin, task.pin)
    header = dict(task.header)
    variants = range(len(arc.variants)) if task.variant is None else [task.variant]
    sequence = SEQUENCES[arc.sequence]
    guess = window_guess(task)
    runs = []
    for number in variants:
        variant = arc.variants[number]
        build = lambda lead, variant=variant: sequence(cell, task.corner, header, SLEW, task.edge, lead, variant)
        aligned, found = {}, {}
        for pattern, sections in task.sections:
            if sections not in aligned:
                aligned[sections] = align(runner, task, build, sections, guess, guess, number)
            offsets_found, windows = aligned[sections]
            found[pattern] = coupled_run(runner, task, build, sections, pattern, offsets_found, windows["lead_ps"], windows["tail_ps"], number)
        runs.append({"variant": number, "patterns": found,
                     "alignment": {str(sections): entry | {"windows": windows} for sections, (entry, windows) in aligned.items()}})
    patterns = {}
    for pattern, _ in task.sections:
        patterns[pattern] = {f"{figure}_ps": max(run["patterns"][pattern][f"{figure}_ps"] for run in runs) for figure in FIGURES}
        patterns[pattern]["sections"] = runs[0]["patterns"][pattern]["sections"]
    return {"patterns": patterns, "variants": runs}


# library and params

def read_library(path):
    """The parsed library, its corner and the receiver's pin capacitance (fF)."""
    try:
        library = liberty.read(path)
        corner = liberty.corner(library)
    except liberty.LibertyError as error:
        raise CrosstalkError(str(error)) from None
    try:
        load = wire.pin_capacitance(library, *RECEIVER)
    except wire.WireError as error:
        raise CrosstalkError(f"{path}: {error}") from None
    return library, corner, load


def check_tables(library, path, cell, related_pin, pin):
    """Stops where the library lacks a delay or transition table of the arc that the reduced model reads."""
    if cell not in library.cells:
        raise CrosstalkError(f"{path}: holds 0 cells named {cell}, not one")
    for timing in library.cells[cell].timing:
        if timing.pin != pin or related_pin not in timing.related_pin.split():
            continue
        if timing.timing_type not in ("combinational", "rising_edge", "falling_edge"):
            continue
        for edge in EDGES:
            for table in (f"cell_{edge}", f"{edge}_transition"):
                if table not in timing.tables:
                    raise CrosstalkError(f"{path}: {cell} {related_pin} to {pin} has no {table} table")
        return
    raise CrosstalkError(f"{path}: {cell} has no timing arc from {related_pin} to {pin}")


def read_params(path, layers):
    try:
        params = wire.check_params(json.loads(Path(path).read_text()), path)
    except OSError as error:
        raise CrosstalkError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise CrosstalkError(f"{path}: not JSON ({error})") from None
    except wire.WireError as error:
        raise CrosstalkError(str(error)) from None
    if missing := [layer for layer in layers if layer not in params["layers"]]:
        raise CrosstalkError(f"{path}: has no layer {missing[0]}")
    return params


def sample_arcs(cell_names=None, arc_names=None):
    """(cell, related pin, pin) of the fixed sample, or of the named cells; with `arc_names`, those output arcs only."""
    fixed = dict(SAMPLE)
    chosen = list(cell_names or fixed)
    found = []
    for name in chosen:
        every = [(arc.related_pin, arc.pin) for arc in cells.arcs(config.cell(name))]
        if arc_names:
            picked = [arc for arc in every if f"{arc[0]}:{arc[1]}" in arc_names]
        else:
            picked = every if fixed.get(name) is None else [fixed[name]]
            if fixed.get(name) is not None and fixed[name] not in every:
                raise CrosstalkError(f"{name} has no output arc {fixed[name][0]} to {fixed[name][1]}")
        found += [(name, related_pin, pin) for related_pin, pin in picked]
    if arc_names:
        for text in arc_names:
            if not any(f"{related_pin}:{pin}" == text for _, related_pin, pin in found):
                raise CrosstalkError(f"--arc {text}: no output arc of {', '.join(chosen)} runs from {text.replace(':', ' to ')}")
    if not found:
        raise CrosstalkError("the selection holds no output arc")
    return found


# sample

@dataclass(frozen=True)
class SampleUnit:
    library: str
    task: DirectTask
    patterns: tuple


def reduced_figures(found, where):
    if not isinstance(found, dict):
        raise CrosstalkError(f"{where}: the reduced model gave {found!r}, not its figures")
    for key in ("delay_ps", "slew_ps"):
        value = found.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise CrosstalkError(f"{where}: the reduced model gave {key} = {value!r}")
    sections = found.get("sections")
    if isinstance(sections, bool) or not isinstance(sections, int) or sections < 1:
        raise CrosstalkError(f"{where}: the reduced model gave {sections!r} sections")
    return {key: found[key] for key in ("delay_ps", "slew_ps", "sections", "ceff_ff", "thevenin") if key in found}


def reduced_point(library_path, task, pattern, sections=None):
    where = f"{label(task)}, {pattern}"
    try:
        found = reduced_model().reduced_point(library_path, task.corner.name, task.cell, task.related_pin, task.pin, task.edge,
                                              dict(task.layer_params), task.length_um, pattern, sections)
    except (coupled.CoupledError, spice.SpiceError, wire.WireError, kit.KitError, config.ConfigError) as error:
        raise CrosstalkError(f"{where}: the reduced model failed ({error})") from None
    return reduced_figures(found, where)


def sample_unit(runner, unit):
    """The reduced figures of one arc, edge, layer and length in each pattern, then the direct runs on their section counts."""
    reduced = {pattern: reduced_point(unit.library, unit.task, pattern) for pattern in unit.patterns}
    task = replace(unit.task, sections=tuple((pattern, reduced[pattern]["sections"]) for pattern in unit.patterns))
    direct = direct_point(runner, task)
    rows = []
    for pattern in unit.patterns:
        runs = [{"variant": run["variant"]} | run["patterns"][pattern] for run in direct["variants"]]
        alignment = [{"variant": run["variant"]} | run["alignment"][str(reduced[pattern]["sections"])] for run in direct["variants"]]
        rows.append({"cell": task.cell, "related_pin": task.related_pin, "pin": task.pin, "edge": task.edge, "layer": task.layer,
                     "length_um": task.length_um, "pattern": pattern, "sections": reduced[pattern]["sections"],
                     "direct": direct["patterns"][pattern] | {"variants": runs, "alignment": alignment}, "reduced": reduced[pattern]})
    return rows


def point_name(row):
    return (f"{row['cell']} {row['related_pin']} to {row['pin']} {row['edge']}, {row['length_um']:g} um of {row['layer']}, "
            f"{row['pattern']}")


def error_pct(estimate, reference):
    return 100.0 * (estimate / reference - 1.0)


def worst_of(rows, figures=FIGURES):
    """The point and figure of the largest error in size."""
    found = None
    for row in rows:
        for figure in figures:
            error = row[f"{figure}_error_pct"]
            if found is None or abs(error) > abs(found["error_pct"]):
                found = {"point": point_name(row), "figure": figure, "error_pct": error,
                         "direct_ps": row["direct"][f"{figure}_ps"], "reduced_ps": row["reduced"][f"{figure}_ps"]}
    return found


def compare(rows, bound=BOUND_PCT, figures=FIGURES):
    """The reduced figures of every row against the direct run; the worst overall and per pattern and layer."""
    if not rows:
        raise CrosstalkError("no point to compare")
    for row in rows:
        for figure in figures:
            direct, reduced = row["direct"].get(f"{figure}_ps"), row["reduced"].get(f"{figure}_ps")
            if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0
                       for value in (direct, reduced)):
                raise CrosstalkError(f"{point_name(row)}: the {figure} is {reduced!r} ps reduced and {direct!r} ps direct")
            row[f"{figure}_error_pct"] = error_pct(reduced, direct)
        row["miss"] = any(abs(row[f"{figure}_error_pct"]) > bound for figure in figures)
    groups = {}
    for row in rows:
        groups.setdefault((row["pattern"], row["layer"]), []).append(row)
    order = sorted(groups, key=lambda key: (list(PATTERNS).index(key[0]) if key[0] in PATTERNS else len(PATTERNS), key[1]))
    return {"bound_pct": bound, "figures": list(figures), "rows": rows, "worst": worst_of(rows, figures),
            "worst_by": [{"pattern": pattern, "layer": layer} | worst_of(groups[pattern, layer], figures) for pattern, layer in order],
            "misses": [point_name(row) for row in rows if row["miss"]]}


def miss_lines(report):
    lines = []
    for row in report["rows"]:
        if not row.get("miss"):
            continue
        figures = [f"{figure} {row['reduced'][f'{figure}_ps']:.4g} ps reduced against {row['direct'][f'{figure}_ps']:.4g} ps direct "
                   f"({row[f'{figure}_error_pct']:+.2f} %)" for figure in report["figures"]
                   if abs(row[f"{figure}_error_pct"]) > report["bound_pct"]]
        lines.append(f"{point_name(row)}: {' and '.join(figures)}, more than {report['bound_pct']:g} %")
    return lines


def units(library_path, params, corner, load, arcs, layers, lengths, patterns):
    header = tuple(kit.read_header().items())
    found = []
    for cell, related_pin, pin in arcs:
        for edge in EDGES:
            for layer in layers:
                for length in lengths:
                    task = DirectTask(cell, related_pin, pin, edge, corner, header, layer, tuple(sorted(params["layers"][layer].items())),
                                      float(length), load, ())
                    found.append(SampleUnit(str(library_path), task, tuple(patterns)))
    return found


def sample(library_path, params_path, cell_names=None, arc_names=None, layers=LAYERS, lengths=LENGTHS, patterns=tuple(PATTERNS),
           jobs=None):
    library, corner, load = read_library(library_path)
    params = read_params(params_path, layers)
    arcs = sample_arcs(cell_names, arc_names)
    for cell, related_pin, pin in arcs:
        check_tables(library, library_path, cell, related_pin, pin)
    check_tables(library, library_path, NEIGHBOUR, *_inverter_arc())
    for length in lengths:
        if not math.isfinite(length) or length <= 0:
            raise CrosstalkError(f"--length {length:g}: a line needs a length above zero")
    for pattern in patterns:
        neighbour_edge(pattern, "rise")
    found = spice.fan_out(sample_unit, units(library_path, params, corner, load, arcs, layers, lengths, patterns), jobs,
                          f"crosstalk sample at {corner.name}")
    report = compare([row for rows in found for row in rows])
    return report | {"corner": {"name": corner.name, "vdd": corner.vdd, "temp": corner.temp}, "library": wire.portable(library_path),
                     "params": wire.portable(params_path), "source": params.get("source"), "test_values": params.get("test_values"),
                     "layers": {layer: params["layers"][layer] for layer in layers}, "slew_ps": SLEW, "neighbour": NEIGHBOUR,
                     "receiver": {"cell": RECEIVER[0], "pin": RECEIVER[1], "capacitance_ff": load},
                     "side_states": "every side state run, the larger delay and the larger slew kept"}


def _inverter_arc():
    inverter = config.cell(NEIGHBOUR)
    return inverter["input"], inverter["output"]


# maximum usable length

@dataclass(frozen=True)
class BoundUnit:
    library: str
    task: DirectTask
    period_ps: float


def bound_unit(runner, unit):
    """The maximum usable length of one arc and layer by the reduced model, then a direct out-of-phase run at it on the
    worse edge, with the section count of the bound search."""
    task = unit.task
    where = f"{task.cell} {task.related_pin} to {task.pin}, {task.layer} at {task.corner.name}"
    try:
        found = reduced_model().max_length(unit.library, task.corner.name, task.cell, task.related_pin, task.pin, dict(task.layer_params),
                                           unit.period_ps)
    except (coupled.CoupledError, spice.SpiceError, wire.WireError, kit.KitError, config.ConfigError) as error:
        raise CrosstalkError(f"{where}: the reduced model failed ({error})") from None
    row = {"cell": task.cell, "related_pin": task.related_pin, "pin": task.pin, "layer": task.layer, "pattern": "out_of_phase",
           "period_ps": found["period_ps"], "limit_ps": found["limit_ps"], "status": found["status"], "edge": found["edge"],
           "length_um": found["bound_um"], "sections": found["sections"], "reduced": {"slew_ps": found["slew_ps"]},
           "reduced_check": found["check"], "edges": found["edges"]}
    if found["status"] == "none":
        return row
    direct = direct_point(runner, replace(task, edge=found["edge"], length_um=float(found["bound_um"]),
                                          sections=(("out_of_phase", found["sections"]),)))
    runs = [{"variant": run["variant"]} | run["patterns"]["out_of_phase"] for run in direct["variants"]]
    return row | {"direct": direct["patterns"]["out_of_phase"] | {"variants": runs}}


def bound(library_path, params_path, period_ps=None, cell_names=None, arc_names=None, layers=LAYERS, jobs=None):
    library, corner, load = read_library(library_path)
    params = read_params(params_path, layers)
    arcs = sample_arcs(cell_names, arc_names)
    for cell, related_pin, pin in arcs:
        check_tables(library, library_path, cell, related_pin, pin)
    check_tables(library, library_path, NEIGHBOUR, *_inverter_arc())
    period = reduced_model().PERIOD if period_ps is None else period_ps
    if not math.isfinite(period) or period <= 0:
        raise CrosstalkError(f"--period {period:g}: a clock period must be above zero")
    header = tuple(kit.read_header().items())
    found = spice.fan_out(bound_unit, [BoundUnit(str(library_path), DirectTask(cell, related_pin, pin, "rise", corner, header, layer,
                                                                                 tuple(sorted(params["layers"][layer].items())), 0.0, load, ()),
                                                 period)
                                       for cell, related_pin, pin in arcs for layer in layers], jobs,
                          f"crosstalk bounds at {corner.name}")
    unbounded = [row for row in found if "direct" not in row]
    report = compare([row for row in found if "direct" in row], figures=("slew",)) if len(unbounded) < len(found) else {
        "bound_pct": BOUND_PCT, "figures": ["slew"], "rows": [], "worst": None, "worst_by": [], "misses": []}
    report["rows"] += unbounded
    return report | {"corner": {"name": corner.name, "vdd": corner.vdd, "temp": corner.temp}, "library": wire.portable(library_path),
                     "params": wire.portable(params_path), "source": params.get("source"), "test_values": params.get("test_values"),
                     "layers": {layer: params["layers"][layer] for layer in layers}, "period_ps": period, "slew_ps": SLEW,
                     "neighbour": NEIGHBOUR, "receiver": {"cell": RECEIVER[0], "pin": RECEIVER[1], "capacitance_ff": load},
                     "side_states": "every side state run, the larger delay and the larger slew kept"}


def bound_lines(report):
    """What stops the bound check besides a slew miss: an arc with no usable length, or a bound whose own check fails."""
    lines = []
    for row in report["rows"]:
        where = f"{row['cell']} {row['related_pin']} to {row['pin']}, {row['layer']}"
        if row["status"] == "none":
            lines.append(f"{where}: no usable length at a period of {row['period_ps']:g} ps, so no direct run can check the bound")
        if not row["reduced_check"]["passed"]:
            lines.append(f"{where}: the reduced slew 1 um either side of the bound of {row['length_um']} um does not change side "
                         f"of {row['limit_ps']:.4g} ps")
    return lines


# misses that stand in the pending list

def row_key(report, row, scope):
    corner = report["corner"]["name"] if isinstance(report.get("corner"), dict) else report["corner"]
    where = f"{scope}/{corner}/{row['cell']}/{row['related_pin']}-{row['pin']}"
    if report["kind"] == "sample":
        return f"own:figures:wire_coupled:{where}/{row['edge']}/{row['layer']}/{row['length_um']:g}um/{row['pattern']}"
    return f"own:figures:max_length:{where}/{row['layer']}"


def pending_rows(report, scope, missed):
    """One pending row for each point that misses, with its measured errors."""
    rows = []
    for row in report["rows"]:
        if row_key(report, row, scope) not in missed:
            continue
        errors = ", ".join(f"{figure} {row[f'{figure}_error_pct']:+.2f} %" for figure in report["figures"] if f"{figure}_error_pct" in row)
        rows.append(f"{row_key(report, row, scope)}  the reduced model misses the direct coupled run by {errors or row.get('status')}, "
                    f"against {report['bound_pct']:g} % (run \"{report['run']}\")")
    return rows


def reconcile(report, scope, missed_keys, listed, pending_list):
    """Lines for every miss that is not listed, and for every listed point of this run that no longer misses."""
    run = {row_key(report, row, scope) for row in report["rows"]}
    return pending.problems(missed_keys, run, listed, pending_list)


# planted Miller fault

def fault_check(direct_path, library_path, params_path):
    """The reduced out-of-phase figures of the fault point, from the current code, against the stored direct runs."""
    stored = _read(direct_path)
    library, corner, load = read_library(library_path)
    params = read_params(params_path, (FAULT_LAYER,))
    layer_params = params["layers"][FAULT_LAYER]
    try:
        if stored["corner"]["name"] != corner.name:
            raise CrosstalkError(f"{direct_path}: its direct runs are of {stored['corner']['name']}, and {library_path} is of {corner.name}")
        if stored["layers"][FAULT_LAYER] != layer_params:
            raise CrosstalkError(f"{direct_path}: its {FAULT_LAYER} values differ from those of {params_path}")
        if not math.isclose(stored["receiver"]["capacitance_ff"], load, rel_tol=1e-9):
            raise CrosstalkError(f"{direct_path}: its receiver of {stored['receiver']['capacitance_ff']:g} fF is not the "
                                 f"{load:g} fF of {library_path}")
        rows = {(row["edge"], row["pattern"]): row for row in stored["rows"]
                if (row["cell"], row["related_pin"], row["pin"], row["layer"]) == (FAULT_CELL, *FAULT_ARC, FAULT_LAYER)
                and row["length_um"] == FAULT_LENGTH}
    except (KeyError, TypeError) as error:
        raise CrosstalkError(f"{direct_path}: not a report of jig_orbit.wires.crosstalk sample (no {error})") from None

    header = tuple(kit.read_header().items())
    found = []
    for edge in EDGES:
        for pattern in ("out_of_phase", "quiet"):
            if (edge, pattern) not in rows:
                raise CrosstalkError(f"{direct_path}: holds no direct run of {FAULT_CELL} {FAULT_ARC[0]} to {FAULT_ARC[1]} {edge}, "
                                     f"{FAULT_LENGTH:g} um of {FAULT_LAYER}, {pattern}")
        against, held = rows[edge, "out_of_phase"]["direct"], rows[edge, "quiet"]["direct"]
        gap = error_pct(against["delay_ps"], held["delay_ps"])
        if abs(gap) <= BOUND_PCT:
            raise CrosstalkError(f"{direct_path}: the out-of-phase and quiet direct delays of {FAULT_CELL} {edge} differ by "
                                 f"{gap:+.2f} %, not more than {BOUND_PCT:g} %, so a Miller factor of 1 would pass unseen")
        task = DirectTask(FAULT_CELL, *FAULT_ARC, edge, corner, header, FAULT_LAYER, tuple(sorted(layer_params.items())), FAULT_LENGTH,
                          load, ())
        found.append({"cell": FAULT_CELL, "related_pin": FAULT_ARC[0], "pin": FAULT_ARC[1], "edge": edge, "layer": FAULT_LAYER,
                      "length_um": FAULT_LENGTH, "pattern": "out_of_phase", "gap_pct": gap,
                      "slew_gap_pct": error_pct(against["slew_ps"], held["slew_ps"]),
                      "direct": {"delay_ps": against["delay_ps"], "slew_ps": against["slew_ps"]},
                      "quiet": {"delay_ps": held["delay_ps"], "slew_ps": held["slew_ps"]},
                      "reduced": reduced_point(str(library_path), task, "out_of_phase")})
    return compare(found, figures=FAULT_FIGURES)


# entry points

def _read(path):
    return jsonfile.read(path, CrosstalkError)


def _write(path, data):
    jsonfile.write(path, data, CrosstalkError)


def summary(report):
    worst = report["worst"]
    lines = [f"worst: {worst['point']}, {worst['figure']} {worst['error_pct']:+.2f} % (bound {report['bound_pct']:g} %)"]
    for entry in report.get("worst_by", []):
        lines.append(f"worst {entry['pattern']} on {entry['layer']}: {entry['point']}, {entry['figure']} {entry['error_pct']:+.2f} %")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jig_orbit.wires.crosstalk", description="direct coupled runs against the reduced wire model")
    commands = parser.add_subparsers(dest="command", required=True)
    sampled = commands.add_parser("sample", help="direct and reduced figures of the fixed sample, compared within 5 %%")
    sampled.add_argument("library")
    sampled.add_argument("params", help="wire params JSON of jig_orbit.wires.wire params")
    sampled.add_argument("out")
    sampled.add_argument("--cell", action="append")
    sampled.add_argument("--arc", action="append", help="RELATED:PIN")
    sampled.add_argument("--layer", action="append")
    sampled.add_argument("--length", action="append", type=float, help="um")
    sampled.add_argument("--pattern", action="append", choices=list(PATTERNS))
    sampled.add_argument("-j", "--jobs", type=int)
    sampled.add_argument("--run", default="")
    sampled.add_argument("--pending", help="the pending list, whose rows may hold this run's misses")
    sampled.add_argument("--scope", default="release", help="first part of the row key, such as sample or release")
    sampled.add_argument("--rows", action="store_true", help="print the pending rows of the misses and exit 0")
    bounded = commands.add_parser("bound", help="a direct coupled run at the maximum usable length of each sample arc")
    bounded.add_argument("library")
    bounded.add_argument("params")
    bounded.add_argument("out")
    bounded.add_argument("--period", type=float, help="clock period (ps)")
    bounded.add_argument("--cell", action="append")
    bounded.add_argument("--arc", action="append", help="RELATED:PIN")
    bounded.add_argument("--layer", action="append")
    bounded.add_argument("-j", "--jobs", type=int)
    bounded.add_argument("--run", default="")
    bounded.add_argument("--pending", help="the pending list, whose rows may hold this run's misses")
    bounded.add_argument("--scope", default="release", help="first part of the row key, such as sample or release")
    bounded.add_argument("--rows", action="store_true", help="print the pending rows of the misses and exit 0")
    fault = commands.add_parser("fault-check", help="the reduced out-of-phase figure of the Miller fault point against its direct run")
    fault.add_argument("direct", help="report of jig_orbit.wires.crosstalk sample holding the point")
    fault.add_argument("library")
    fault.add_argument("params")
    args = parser.parse_args(argv)

    try:
        listed = None
        if args.command != "fault-check" and args.pending and not args.rows:
            listed = pending.keys(args.pending, CrosstalkError)
        if args.command == "sample":
            report = sample(args.library, args.params, args.cell, args.arc, tuple(args.layer or LAYERS), tuple(args.length or LENGTHS),
                            tuple(args.pattern or PATTERNS), args.jobs)
            report |= {"run": args.run or f"jig_orbit.wires.crosstalk sample {wire.portable(args.library)}", "kind": "sample"}
            _write(args.out, report)
        elif args.command == "bound":
            report = bound(args.library, args.params, args.period, args.cell, args.arc, tuple(args.layer or LAYERS), args.jobs)
            report |= {"run": args.run or f"jig_orbit.wires.crosstalk bound {wire.portable(args.library)}", "kind": "bound"}
            _write(args.out, report)
        else:
            report = fault_check(args.direct, args.library, args.params)
    except (CrosstalkError, config.ConfigError, kit.KitError, CharacterizeError, spice.SpiceError, wire.WireError) as error:
        print(f"jig_orbit.wires.crosstalk: {error}", file=sys.stderr)
        return 1

    if args.command == "fault-check":
        for row in report["rows"]:
            print(f"{point_name(row)}: reduced delay {row['reduced']['delay_ps']:.4g} ps against direct {row['direct']['delay_ps']:.4g} ps "
                  f"({row['delay_error_pct']:+.2f} %); quiet direct delay {row['quiet']['delay_ps']:.4g} ps, "
                  f"{row['gap_pct']:+.2f} % to out-of-phase", file=sys.stderr)
    elif report["worst"] is not None:
        if args.command == "bound":
            for row in report["rows"]:
                if "direct" in row:
                    print(f"{point_name(row)}: bound of {row['status']}, reduced slew {row['reduced']['slew_ps']:.4g} ps against direct "
                          f"{row['direct']['slew_ps']:.4g} ps ({row['slew_error_pct']:+.2f} %)", file=sys.stderr)
        for line in summary(report):
            print(line, file=sys.stderr)
    misses = miss_lines(report) + (bound_lines(report) if args.command == "bound" else [])
    if args.command == "fault-check" or not (args.pending or args.rows):
        for line in misses:
            print(f"jig_orbit.wires.crosstalk: {line}", file=sys.stderr)
        return 1 if misses else 0

    # a miss is allowed where the pending list names it, and a listed point that passes is not
    missed = {row_key(report, row, args.scope) for row in report["rows"]
              if row.get("miss") or row.get("status") == "none" or not row.get("reduced_check", {"passed": True})["passed"]}
    if args.rows:
        print("\n".join(pending_rows(report, args.scope, missed)))
        return 0
    for line in misses:
        print(f"listed miss: {line}", file=sys.stderr)
    problems = reconcile(report, args.scope, missed, listed, args.pending)
    for line in problems:
        print(f"jig_orbit.wires.crosstalk: {line}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
