import argparse
import math
import sys
import time
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path
from string import Template

from ..engine import cells, config, decks, jsonfile, kit, pending, spice
from ..tables import stimulus
from ..tables.interpolate import lookup
from ..views import liberty
from ..views.ladder import check_layer, unit_capacitance
from . import wire

# the Miller factor of each neighbour pattern; nothing else in the package sets one
MILLER = {"in_phase": 0, "quiet": 1, "out_of_phase": 2}

SLEW = 40.0
LAYERS = ("M2", "M3")
LENGTHS = (10.0, 20.0, 50.0, 100.0, 200.0, 300.0, 500.0)
EDGES = ("rise", "fall")
TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
OUTPUT_ARCS = ("rising_edge", "falling_edge", "combinational")

RECEIVER = ("DFFHQNx2_ASAP7_75t_R", "D")
SECTION_ARC = ("DFFHQNx2_ASAP7_75t_R", "CLK", "QN")
NEIGHBOUR = ("INVx1_ASAP7_75t_R", "A", "Y")

CEFF_MOVE_PCT = 0.5
CEFF_ROUNDS = 10
LOCAL_STEP = 0.05
HOLD_SHARES = (0.01, 0.02)

FIRST_SECTIONS = 4
DOUBLINGS = 7
SECTION_MOVE_PCT = 1.0

INTERPOLATION_PCT = 5.0
REFINE_ROUNDS = 3

PERIOD = 1000.0
SHORTEST = 10.0
LONGEST = 5000.0
RESOLUTION = 0.5
BOUND_STEPS = 14
ASIDE = 1.0

MARGIN = 10.0  # ps before the earliest source moves
WINDOW_DOUBLINGS = 4
SETTLE = 1e-3  # share of the supply
TWICE_CROSSED = 0.01  # ps between the first and last crossing of one level
STEPS = 20000  # largest steps in a window


class CoupledError(Exception):
    pass


# library

@dataclass(frozen=True)
class Library:
    path: str
    corner: config.Corner
    parsed: object
    arcs: dict


@lru_cache(maxsize=4)
def _parsed(path, stamp):
    try:
        parsed = liberty.read(path)
        corner = liberty.corner(parsed)
    except liberty.LibertyError as error:
        raise CoupledError(str(error)) from None

    arcs = {}
    for cell_name, cell in parsed.cells.items():
        for timing in cell.timing:
            if timing.timing_type not in OUTPUT_ARCS:
                continue
            tables = {name: (table.index_1, table.index_2, table.values) for name, table in timing.tables.items()
                      if name in (*TABLES["rise"], *TABLES["fall"])}
            for related in timing.related_pin.split():
                arcs[cell_name, related, timing.pin] = tables
    return Library(path, corner, parsed, arcs)


def read_library(path):
    try:
        stat = Path(path).stat()
    except OSError as error:
        raise CoupledError(f"{path}: {error.strerror}") from None
    return _parsed(str(path), (stat.st_mtime_ns, stat.st_size))


def edge_tables(library, cell, related_pin, pin, edge):
    """The delay and transition tables of one output edge of an arc."""
    tables = library.arcs.get((cell, related_pin, pin))
    if tables is None:
        raise CoupledError(f"{library.path}: has no output arc of {cell} from {related_pin} to {pin}")
    found = []
    for name in TABLES[edge]:
        if name not in tables:
            raise CoupledError(f"{library.path}: {cell} {related_pin} to {pin} has no {name} table")
        index_1, index_2, values = tables[name]
        if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
            raise CoupledError(f"{library.path}: {cell} {related_pin} to {pin}: {name} is not {len(index_1)} by {len(index_2)}")
        found.append(tables[name])
    return tuple(found)


def receiver_load(library):
    try:
        return wire.pin_capacitance(library.parsed, *RECEIVER)
    except wire.WireError as error:
        raise CoupledError(f"{library.path}: {error}") from None


def library_arcs(library, chosen_cells=None, chosen_arcs=None):
    """(cell, related pin, pin) of every output arc of the library's cells, in library order."""
    names = list(library.parsed.cells)
    if chosen_cells:
        if missing := [name for name in chosen_cells if name not in names]:
            raise CoupledError(f"{library.path}: has no cell {', '.join(missing)}")
        names = [name for name in names if name in chosen_cells]
    found = []
    for name in names:
        try:
            arcs = cells.arcs(config.cell(name))
        except config.ConfigError as error:
            raise CoupledError(f"{library.path}: {error}") from None
        for arc in arcs:
            if chosen_arcs and (arc.related_pin, arc.pin) not in chosen_arcs:
                continue
            for edge in EDGES:
                edge_tables(library, name, arc.related_pin, arc.pin, edge)
            found.append((name, arc.related_pin, arc.pin))
    if not found:
        raise CoupledError(f"{library.path}: no output arc matches the chosen cells and arcs")
    return found


# ramp behind a resistor into a lumped load

def _root(function, low, high, target, tolerance=1e-12, steps=200):
    """Where the increasing `function` reaches `target` between `low` and `high` (Illinois regula falsi)."""
    below, above = function(low) - target, function(high) - target
    if below > 0 or above < 0:
        raise CoupledError(f"no root between {low:.6g} and {high:.6g}: the values there are {below + target:.6g} and "
                           f"{above + target:.6g}, against {target:.6g}")
    side = 0
    for _ in range(steps):
        if high - low <= tolerance * max(abs(low), abs(high), 1e-300):
            break
        middle = high - above * (high - low) / (above - below) if above != below else (low + high) / 2
        if not low < middle < high:
            middle = (low + high) / 2
        value = function(middle) - target
        if abs(value) <= tolerance * max(abs(target), 1e-300):
            return middle
        if value < 0:
            low, below = middle, value
            if side == -1:
                above /= 2
            side = -1
        else:
            high, above = middle, value
            if side == 1:
                below /= 2
            side = 1
    return (low + high) / 2


def crossing(share, ramp_ps, tau_ps):
    """Time after its start at which a ramp of `ramp_ps` behind a time constant `tau_ps` moves `share` of its swing."""
    if not 0 < share < 1:
        raise CoupledError(f"a crossing needs a share between 0 and 1, not {share!r}")
    if tau_ps <= 0:
        return share * ramp_ps
    if ramp_ps <= 0:
        return -tau_ps * math.log1p(-share)
    rho = ramp_ps / tau_ps
    at_end = 1 + math.expm1(-rho) / rho
    if share >= at_end:
        # log(expm1(rho)) written so that it cannot overflow on a long ramp into a small load
        return tau_ps * (rho + math.log(-math.expm1(-rho)) - math.log(rho) - math.log1p(-share))
    return tau_ps * _root(lambda u: (u + math.expm1(-u)) / rho, 0.0, rho, share)


def shares(header, edge):
    """Shares of the swing at the first slew threshold, the delay threshold and the second slew threshold."""
    low = header[f"slew_lower_threshold_pct_{edge}"] / 100
    high = header[f"slew_upper_threshold_pct_{edge}"] / 100
    middle = header[f"output_threshold_pct_{edge}"] / 100
    if edge == "fall":
        return 1 - high, 1 - middle, 1 - low
    return low, middle, high


@dataclass(frozen=True)
class Thevenin:
    """A ramp starting `start_ps` after the related pin's 50 % crossing, `ramp_ps` from 0 to 100 %, behind `kohm`."""

    edge: str
    start_ps: float
    ramp_ps: float
    kohm: float
    load_ff: float
    delay_ps: float
    slew_ps: float

    def times(self, load_ff, header):
        """First threshold, delay threshold and second threshold crossings into a lumped load, from the related pin."""
        tau = self.kohm * load_ff
        return tuple(self.start_ps + crossing(share, self.ramp_ps, tau) for share in shares(header, self.edge))

    def record(self):
        return {"edge": self.edge, "start_ps": self.start_ps, "ramp_ps": self.ramp_ps, "kohm": self.kohm, "load_ff": self.load_ff,
                "table_delay_ps": self.delay_ps, "table_slew_ps": self.slew_ps}


def _value(table, slew_ps, load_ff):
    index_1, index_2, values = table
    return lookup(index_1, index_2, values, slew_ps, load_ff)


def fit_thevenin(delay_table, slew_table, load_ff, edge, header, slew_ps=SLEW):
    """The ramp and resistor that reproduce the table's delay and slew into `load_ff`.

    Resistance and ramp time are a two-parameter solve on the transition table: the model's slew into the load
    equals the table's, and so does its slew change between loads 5 % either side. The start then follows from
    the delay. Matching the local slope of delay instead has no solution at most loads of the written tables,
    because their delay grows faster with load than it does for any ramp and resistor that also give the table's
    slew."""
    if not math.isfinite(load_ff) or load_ff <= 0:
        raise CoupledError(f"a Thevenin fit needs a load above zero, not {load_ff!r} fF")
    first, middle, second = shares(header, edge)
    derate = header["slew_derate_from_library"]
    delay = _value(delay_table, slew_ps, load_ff)
    slew = _value(slew_table, slew_ps, load_ff) * derate
    lighter, heavier = load_ff * (1 - LOCAL_STEP), load_ff * (1 + LOCAL_STEP)
    growth = (_value(slew_table, slew_ps, heavier) - _value(slew_table, slew_ps, lighter)) * derate
    if slew <= 0 or growth <= 0:
        raise CoupledError(f"the {edge} tables give a slew of {slew:.4g} ps rising by {growth:.4g} ps around {load_ff:.4g} fF, "
                           "and a ramp behind a resistor needs both above zero")

    def model_slew(ramp, tau):
        return crossing(second, ramp, tau) - crossing(first, ramp, tau)

    def ramp_for(kohm):
        tau = kohm * load_ff
        if tau <= 0:
            return slew / (second - first)
        if model_slew(0.0, tau) >= slew:
            return 0.0
        # filtering only widens a ramp, so the ramp itself bounds the search
        return _root(lambda ramp: model_slew(ramp, tau), 0.0, slew / (second - first), slew)

    def model_growth(kohm):
        ramp = ramp_for(kohm)
        return model_slew(ramp, kohm * heavier) - model_slew(ramp, kohm * lighter)

    # with no ramp, the slew grows in proportion to the load
    step_kohm = slew / (load_ff * math.log((1 - first) / (1 - second)))
    if growth >= model_growth(step_kohm):
        raise CoupledError(f"the {edge} slew grows from {slew:.4g} ps by {growth:.4g} ps over {2 * LOCAL_STEP * 100:g} % of "
                           f"{load_ff:.4g} fF, faster than a ramp behind any resistor can")
    kohm = _root(model_growth, 0.0, step_kohm, growth)
    ramp = ramp_for(kohm)
    start = delay - crossing(middle, ramp, kohm * load_ff)
    return Thevenin(edge, start, ramp, kohm, load_ff, delay, slew)


def lumped_load(thevenin, time_ps, share):
    """The lumped load (fF) into which the model crosses `share` of its swing `time_ps` after the related pin."""
    target = time_ps - thevenin.start_ps

    def reach(load):
        return crossing(share, thevenin.ramp_ps, thevenin.kohm * load)

    if target <= reach(0.0):
        raise CoupledError(f"the near end crossed at {time_ps:.4g} ps, before the Thevenin model can reach it into no load "
                           f"({thevenin.start_ps + reach(0.0):.4g} ps)")
    high = max(thevenin.load_ff, 1e-3)
    for _ in range(60):
        if reach(high) >= target:
            return _root(reach, 0.0, high, target)
        high *= 2
    raise CoupledError(f"no lumped load up to {high:.4g} fF delays the model to {time_ps:.4g} ps")


# neighbour patterns

def miller(pattern):
    if pattern not in MILLER:
        raise CoupledError(f"no neighbour pattern {pattern!r}; the patterns are {', '.join(MILLER)}")
    return MILLER[pattern]


def neighbour_levels(start_v, end_v, factor):
    """Start and end level of a neighbour whose source swings (1 - factor) times the victim's swing."""
    share = 1 - factor
    if share not in (-1, 0, 1):
        raise CoupledError(f"a neighbour source moves rail to rail or holds, so the Miller factor must be 0, 1 or 2, not {factor!r}")
    begin = start_v if share >= 0 else end_v
    return begin, begin + share * (end_v - start_v)


def effective_coupling(layer_params, pattern):
    """k Cc to each side (fF/um)."""
    return miller(pattern) * check_layer(layer_params, "layer")["cc_ff_per_um"]


# held neighbour

@lru_cache(maxsize=None)
def held_resistance(corner):
    """On-resistance (kohm) of the neighbour cell's output held at each rail, from two forced output voltages."""
    cell, input_pin, output_pin = NEIGHBOUR
    nodes = " ".join(decks.node(port) for port in kit.ports(cell))
    template = Template((decks.DECKS / "hold.sp").read_text())
    runner = spice.runner()
    found = {}
    for rail, level, output in (("low", corner.vdd, 0.0), ("high", 0.0, corner.vdd)):
        direction = 1 if rail == "low" else -1
        forced = [output + direction * share * corner.vdd for share in HOLD_SHARES]
        currents = []
        for volts in forced:
            deck = template.substitute(cell=cell, corner=corner.name, model=kit.model_file(), netlist=decks.netlist_path(cell),
                                       temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}", input=decks.node(input_pin), level=f"{level:g}",
                                       output=decks.node(output_pin), forced=f"{volts:.6g}", nodes=nodes)
            runner.load(deck, f"hold/{cell}/{corner.name}/{rail}")
            values = runner.point(f"{volts:.6g} V", [], "tran 1e-12 1e-11 0 1e-12", {"t_read": "5e-12"})
            currents.append(values["current"])
        # ngspice gives the current flowing into a source at its positive terminal, so the current driven into the output is its negative
        kohm = (forced[1] - forced[0]) / (currents[0] - currents[1]) / 1000.0
        if not math.isfinite(kohm) or kohm <= 0:
            raise CoupledError(f"{cell} at {corner.name}: the output held {rail} draws {currents[0]:.4g} and {currents[1]:.4g} A "
                               f"at {forced[0]:.4g} and {forced[1]:.4g} V, which gives no resistance")
        found[rail] = {"kohm": kohm, "forced_v": forced, "current_a": currents}
    return found


# one linear run

@dataclass(frozen=True)
class Drive:
    """A near-end source: `start_v` to `end_v` in a ramp beginning `begin_ps` after the related pin, behind `kohm`."""

    start_v: float
    end_v: float
    begin_ps: float = 0.0
    ramp_ps: float = 0.0
    kohm: float = 0.0

    @property
    def switching(self):
        return self.start_v != self.end_v

    @property
    def edge(self):
        return "rise" if self.end_v > self.start_v else "fall"


def _source(line, drive, offset):
    node = f"near_{line}"
    source = f"src_{line}" if drive.kohm > 0 else node
    if drive.switching:
        if drive.ramp_ps <= 0:
            raise CoupledError(f"the {line} source switches in a ramp of {drive.ramp_ps:g} ps")
        begin = offset + drive.begin_ps
        wave = (f"pwl(0 {drive.start_v:.9g} {begin * 1e-12:.9e} {drive.start_v:.9g} "
                f"{(begin + drive.ramp_ps) * 1e-12:.9e} {drive.end_v:.9g})")
    else:
        wave = f"dc {drive.start_v:.9g}"
    lines = [f"v{line} {source} 0 {wave}"]
    if drive.kohm > 0:
        lines.append(f"r{line} {source} {node} {drive.kohm:.9g}k")
    return lines


def _level(drive, share):
    return drive.start_v + share * (drive.end_v - drive.start_v)


def line_run(layer_params, length_um, sections, drives, receiver_ff, header, coupled=True):
    """Crossing times (ps after the related pin) of one linear run of the three lines.

    The victim's far end at both slew thresholds and at the delay threshold, first and last crossing of each, its
    near end at the delay threshold, and the left neighbour's near end at its delay threshold when it switches.
    Uncoupled, each line carries its couplings to ground as a shielded ladder."""
    victim, side = drives["victim"], drives["left"]
    if not victim.switching:
        raise CoupledError("the victim source does not switch")
    vdd = max(abs(drive.start_v - drive.end_v) for drive in drives.values() if drive.switching)
    entry = check_layer(layer_params, "layer")
    ends = {line: (f"near_{line}", f"far_{line}") for line in wire.NEIGHBOURS}
    if coupled:
        netlist = wire.coupled_netlist(layer_params, length_um, sections, ends, "line")
    else:
        netlist = [text for line in wire.NEIGHBOURS
                   for text in wire.ladder_netlist(layer_params, length_um, sections, *ends[line], f"line_{line}", shielded=True)]

    # time base
    moving = [drive for drive in drives.values() if drive.switching]
    offset = MARGIN - min(0.0, *(drive.begin_ps for drive in moving))
    latest = offset + max(drive.begin_ps + drive.ramp_ps for drive in moving)
    line_kohm = entry["r_kohm_per_um"] * length_um
    line_ff = (entry["cg_ff_per_um"] + 4 * entry["cc_ff_per_um"]) * length_um
    tau = max(drive.kohm for drive in drives.values()) * (line_ff + receiver_ff) + line_kohm * (line_ff / 2 + receiver_ff)
    stop = latest + 10 * tau
    # the ramp corners are breakpoints, so on a long line the largest step can exceed a twentieth of a ramp
    finest = max(1e-3, min([tau / 200] + [drive.ramp_ps / 20 for drive in moving]), stop / STEPS)

    first, middle, second = shares(header, victim.edge)
    values = {"first": f"{_level(victim, first):.9g}", "middle": f"{_level(victim, middle):.9g}", "second": f"{_level(victim, second):.9g}",
              "edge": victim.edge}
    if side.switching:
        values |= {"side_middle": f"{_level(side, shares(header, side.edge)[1]):.9g}", "side_edge": side.edge}
    sources = [text for line in wire.NEIGHBOURS for text in _source(line, drives[line], offset)]
    loads = [f"c{line}_receiver far_{line} 0 {receiver_ff:.9g}f" for line in wire.NEIGHBOURS]
    title = f"{length_um:g} um in {sections} sections, {'coupled' if coupled else 'couplings to ground'}"
    deck = Template((decks.DECKS / "coupled.sp").read_text()).substitute(
        title=title, sources="\n".join(sources), lines="\n".join(netlist), loads="\n".join(loads))
    runner = spice.runner()
    runner.load(deck, f"coupled/{length_um:g}um/{sections}")
    crossings = ("far_first", "far_first_last", "far_middle", "far_middle_last", "far_second", "far_second_last", "near_middle",
                 "near_middle_last", "side_middle")

    # the window doubles until every crossing is seen and both far ends rest at their rails
    for _ in range(WINDOW_DOUBLINGS + 1):
        found = runner.point(f"{stop:.6g} ps", [], f"tran {finest * 1e-12:.4e} {stop * 1e-12:.6e} 0 {finest * 1e-12:.4e}",
                             values | {"t_stop": f"{(stop - finest) * 1e-12:.6e}"}, optional=crossings)
        seen = all(found.get(name) is not None for name in crossings if name != "side_middle" or side.switching)
        rested = abs(found["final"] - victim.end_v) <= SETTLE * vdd and abs(found["side_final"] - side.end_v) <= SETTLE * vdd
        if seen and rested:
            break
        stop *= 2
    else:
        raise CoupledError(f"{title}: the far ends did not settle at their rails by {stop / 2:.4g} ps")

    times = {name: found[name] / 1e-12 - offset for name in crossings if found.get(name) is not None}
    for name in ("far_middle", "near_middle"):
        if abs(times[f"{name}_last"] - times[name]) > TWICE_CROSSED:
            raise CoupledError(f"{title}: the victim's {name.split('_')[0]} end crosses {middle * 100:g} % more than once, "
                               f"at {times[name]:.4g} and {times[f'{name}_last']:.4g} ps")
    return times


# one point of the reduced model

@dataclass(frozen=True)
class Setup:
    """What a reduced point needs beyond its length, pattern and sections."""

    edge: str
    victim: tuple
    inverter: dict
    held: dict
    layer_params: dict
    receiver_ff: float
    vdd: float
    header: dict
    slew_ps: float = SLEW


def setup(library_path, corner_name, cell, related_pin, pin, edge, layer_params):
    if edge not in EDGES:
        raise CoupledError(f"no output edge {edge!r}")
    library = read_library(library_path)
    if library.corner.name != corner_name:
        raise CoupledError(f"{library_path}: is of corner {library.corner.name}, not {corner_name}")
    check_layer(layer_params, "layer")
    return Setup(edge, edge_tables(library, cell, related_pin, pin, edge),
                 {side: edge_tables(library, *NEIGHBOUR, side) for side in EDGES},
                 {rail: entry["kohm"] for rail, entry in held_resistance(library.corner).items()},
                 layer_params, receiver_load(library), library.corner.vdd, kit.read_header())


def _move_pct(before, after):
    return 100.0 * abs(after - before) / before


def solve_point(point, length_um, pattern, sections):
    """Delay and far-end slew of the victim in one pattern, with the effective capacitances iterated to rest.

    Each round fits the victim's and the switching neighbours' Thevenin models at their loads, aligns the neighbours
    on a run with the couplings to ground, and runs the coupled lines. The next load of each driver is the lumped
    load whose 50 % crossing matches its own near end in that coupled run, so the effective capacitance is that
    of the pattern."""
    factor = miller(pattern)
    header, vdd = point.header, point.vdd
    start, end = (0.0, vdd) if point.edge == "rise" else (vdd, 0.0)
    side_start, side_end = neighbour_levels(start, end, factor)
    total = unit_capacitance(point.layer_params) * length_um + point.receiver_ff
    victim_load = side_load = total
    side_edge = None if side_start == side_end else ("rise" if side_end > side_start else "fall")
    held = None if side_edge else {"rail": "low" if side_start == 0 else "high", "kohm": point.held["low" if side_start == 0 else "high"]}
    history = []

    for round_number in range(1, CEFF_ROUNDS + 1):
        victim = fit_thevenin(*point.victim, victim_load, point.edge, header, point.slew_ps)
        drive = Drive(start, end, victim.start_ps, victim.ramp_ps, victim.kohm)
        side, shift = None, 0.0
        neighbour = Drive(side_start, side_end, 0.0, 0.0, held["kohm"]) if held else None
        if side_edge:
            side = fit_thevenin(*point.inverter[side_edge], side_load, side_edge, header, point.slew_ps)
            unaligned = Drive(side_start, side_end, side.start_ps, side.ramp_ps, side.kohm)
            aligned = line_run(point.layer_params, length_um, sections, {"left": unaligned, "victim": drive, "right": unaligned},
                               point.receiver_ff, header, coupled=False)
            shift = aligned["near_middle"] - aligned["side_middle"]
            neighbour = Drive(side_start, side_end, side.start_ps + shift, side.ramp_ps, side.kohm)
        times = line_run(point.layer_params, length_um, sections, {"left": neighbour, "victim": drive, "right": neighbour},
                         point.receiver_ff, header)

        victim_next = lumped_load(victim, times["near_middle"], shares(header, point.edge)[1])
        moves = [_move_pct(victim_load, victim_next)]
        if side_edge:
            side_next = lumped_load(side, times["side_middle"] - shift, shares(header, side_edge)[1])
            moves.append(_move_pct(side_load, side_next))
        history.append({"victim_ff": victim_load, "neighbour_ff": side_load if side_edge else None, "move_pct": max(moves)})
        if max(moves) < CEFF_MOVE_PCT:
            # the slew is taken between first crossings, as the tables take it; a far end that touches a slew threshold
            # and falls back is marked, because its slew jumps where the touch begins or ends along the line
            rebound = any(abs(times[f"{name}_last"] - times[name]) > TWICE_CROSSED for name in ("far_first", "far_second"))
            return {"delay_ps": times["far_middle"], "slew_ps": abs(times["far_second"] - times["far_first"]), "sections": sections,
                    "ceff_ff": victim_load, "rebound": rebound, "last_crossing_slew_ps": abs(times["far_second_last"] - times["far_first_last"]),
                    "thevenin": {"victim": victim.record(), "neighbour": side.record() if side else None, "held": held,
                                 "shift_ps": shift, "rounds": round_number, "loads": history}}
        victim_load = victim_next
        if side_edge:
            side_load = side_next
    loads = ", ".join(f"{entry['victim_ff']:.4g}" for entry in history)
    raise CoupledError(f"{length_um:g} um, {pattern}: the effective capacitance still moves {max(moves):.3g} % after {CEFF_ROUNDS} rounds "
                       f"({loads} fF)")


def converge_sections(solve, first=FIRST_SECTIONS, doublings=DOUBLINGS, bound=SECTION_MOVE_PCT):
    """Doubles the sections from `first` until the far-end delay of `solve(sections)` moves by less than `bound` %."""
    sections = first
    runs = [(sections, solve(sections))]
    for doubling in range(1, doublings + 1):
        sections *= 2
        runs.append((sections, solve(sections)))
        move = _move_pct(runs[-2][1]["delay_ps"], runs[-1][1]["delay_ps"])
        if move < bound:
            return runs[-1][1] | {"sections": sections, "doublings": doubling, "move_pct": move,
                                  "runs": [{"sections": count, "delay_ps": found["delay_ps"]} for count, found in runs]}
    figures = ", ".join(f"{count}: {found['delay_ps']:.5g} ps" for count, found in runs)
    raise CoupledError(f"the far-end delay still moves {move:.3g} % from {runs[-2][0]} to {runs[-1][0]} sections after "
                       f"{doublings} doublings ({figures})")


def reduced_point(library_path, corner_name, cell, related_pin, pin, edge, layer_params, length_um, pattern, sections=None):
    """Delay from the related pin's 50 % crossing to the victim's far-end 50 % crossing, and far-end slew, at 40 ps input slew.

    With no `sections`, the count is converged for this point."""
    point = setup(library_path, corner_name, cell, related_pin, pin, edge, layer_params)
    miller(pattern)
    if sections is None:
        return converge_sections(lambda count: solve_point(point, length_um, pattern, count))
    return solve_point(point, length_um, pattern, sections)


# maximum usable length

def bisect_length(passes, low=SHORTEST, high=LONGEST, resolution=RESOLUTION, steps=BOUND_STEPS):
    """The longest length that passes, with `passes` taken as true up to a bound and false past it."""
    if not passes(low):
        return {"status": "none", "bound_um": None, "steps": 0, "width_um": None}
    if passes(high):
        return {"status": "whole", "bound_um": high, "steps": 0, "width_um": None}
    count = 0
    while high - low > resolution and count < steps:
        middle = (low + high) / 2
        count += 1
        if passes(middle):
            low = middle
        else:
            high = middle
    return {"status": "bound", "bound_um": low, "failing_um": high, "steps": count, "width_um": high - low}


def bound_check(found, slew_at, limit):
    """The slew 1 um either side of a bound: at or under the limit below it, over it above."""
    rows = []
    if found["status"] == "none":
        places = [(SHORTEST, False), (SHORTEST + ASIDE, False)]
    elif found["status"] == "whole":
        places = [(LONGEST - ASIDE, True), (LONGEST, True)]
    else:
        places = [(found["bound_um"] - ASIDE, True), (found["bound_um"] + ASIDE, False)]
    for length, wanted in places:
        slew = slew_at(length)
        rows.append({"length_um": length, "slew_ps": slew, "under": slew <= limit, "passed": (slew <= limit) == wanted})
    return {"rows": rows, "passed": all(row["passed"] for row in rows)}


def _order(found):
    return -math.inf if found["status"] == "none" else found["bound_um"]


def worst_bound(per_edge):
    """The edge with the shorter bound; a tie keeps the first edge given."""
    edge = min(per_edge, key=lambda name: _order(per_edge[name]))
    return per_edge[edge] | {"edge": edge}


def edge_bound(point, limit, sections=None):
    if sections is None:
        sections = converge_sections(lambda count: solve_point(point, LONGEST, "out_of_phase", count))["sections"]
    slews = {}

    def slew_at(length):
        if length not in slews:
            slews[length] = solve_point(point, length, "out_of_phase", sections)["slew_ps"]
        return slews[length]

    found = bisect_length(lambda length: slew_at(length) <= limit)
    at_bound = slew_at(found["bound_um"]) if found["bound_um"] is not None else None
    return found | {"sections": sections, "slew_ps": at_bound, "check": bound_check(found, slew_at, limit)}


def max_length(library_path, corner_name, cell, related_pin, pin, layer_params, period_ps=PERIOD, edges=EDGES, sections=None):
    """Longest line whose out-of-phase far-end slew stays at or under period / 3, per output edge and for the worse edge.

    The section count is converged at the longest length searched and kept for the whole search, unless given."""
    if not math.isfinite(period_ps) or period_ps <= 0:
        raise CoupledError(f"the clock period is {period_ps!r} ps")
    limit = period_ps / 3
    per_edge = {edge: edge_bound(setup(library_path, corner_name, cell, related_pin, pin, edge, layer_params), limit, sections)
                for edge in edges}
    return worst_bound(per_edge) | {"period_ps": period_ps, "limit_ps": limit, "edges": per_edge}


# figures of a library

@dataclass(frozen=True)
class Task:
    library: str
    corner: str
    cell: str
    related_pin: str
    pin: str
    edge: str
    layer: str
    layer_params: dict
    length_um: float
    pattern: str = "out_of_phase"
    sections: int = None
    period_ps: float = PERIOD


def _point_task(runner, task):
    return reduced_point(task.library, task.corner, task.cell, task.related_pin, task.pin, task.edge, task.layer_params,
                         task.length_um, task.pattern, task.sections)


def _bound_task(runner, task):
    limit = task.period_ps / 3
    return edge_bound(setup(task.library, task.corner, task.cell, task.related_pin, task.pin, task.edge, task.layer_params), limit)


def refine(series, lengths, run, rounds=REFINE_ROUNDS, bound=INTERPOLATION_PCT):
    """Adds the middle of each interval where the straight line between its ends misses a run there by more than
    `bound` % in delay or slew, and checks the two halves again, for `rounds` rounds.

    `series` maps a key to {length: figures}, and `run` gives the figures of a list of (key, length)."""
    pending = {key: list(zip(lengths, lengths[1:])) for key in series}
    checks, added = [], []
    for round_number in range(1, rounds + 1):
        wanted = [(key, low, high) for key, intervals in pending.items() for low, high in intervals]
        if not wanted:
            break
        results = run([(key, (low + high) / 2) for key, low, high in wanted])
        following = {}
        for (key, low, high), found in zip(wanted, results):
            middle = (low + high) / 2
            found = found | {"length_um": middle}
            misses = {name: interpolation_miss(series[key][low] | {"length_um": low}, series[key][high] | {"length_um": high}, found, name)
                      for name in ("delay_ps", "slew_ps")}
            row = {"key": key, "round": round_number, "interval_um": [low, high], "length_um": middle,
                   "delay_miss_pct": misses["delay_ps"], "slew_miss_pct": misses["slew_ps"]}
            checks.append(row)
            if max(abs(value) for value in misses.values()) > bound:
                series[key][middle] = found
                added.append(dict(row))
                following.setdefault(key, []).extend([(low, middle), (middle, high)])
        pending = following
    unchecked = [(key, interval) for key, intervals in pending.items() for interval in intervals]
    return checks, added, unchecked


def interpolation_miss(low, high, middle, name):
    """Error (%) of the straight line between two lengths against the run at their middle."""
    guess = low[name] + (high[name] - low[name]) * (middle["length_um"] - low["length_um"]) / (high["length_um"] - low["length_um"])
    return 100.0 * (guess / middle[name] - 1.0)


def _named(key):
    (cell, related_pin, pin), edge, layer, pattern = key
    return {"cell": cell, "related_pin": related_pin, "pin": pin, "edge": edge, "layer": layer, "pattern": pattern}


def figures(library_path, params_path, chosen_cells=None, chosen_arcs=None, layers=LAYERS, lengths=LENGTHS, period_ps=PERIOD,
            jobs=None, run=""):
    started = time.monotonic()
    params = wire.check_params(_read(params_path), params_path)
    library = read_library(library_path)
    corner = library.corner.name
    arcs = library_arcs(library, chosen_cells, chosen_arcs)
    for edge in EDGES:
        edge_tables(library, *NEIGHBOUR, edge)
        edge_tables(library, *SECTION_ARC, edge)
    receiver = receiver_load(library)
    if missing := [layer for layer in layers if layer not in params["layers"]]:
        raise CoupledError(f"{params_path}: has no layer {', '.join(missing)}")
    if not math.isfinite(period_ps) or period_ps <= 0:
        raise CoupledError(f"the clock period is {period_ps!r} ps")
    held = held_resistance(library.corner)
    seconds = {}

    # sections per layer and length, converged on the section arc in every pattern and edge
    sections = {}

    def converge_lengths(pairs):
        pairs = [pair for pair in pairs if pair not in sections]
        tasks = [Task(library_path, corner, *SECTION_ARC, edge, layer, params["layers"][layer], length, pattern)
                 for layer, length in pairs for edge in EDGES for pattern in MILLER]
        found = spice.fan_out(_point_task, tasks, jobs, f"sections at {len(pairs)} lengths")
        for at, (layer, length) in enumerate(pairs):
            runs = found[at * len(EDGES) * len(MILLER):(at + 1) * len(EDGES) * len(MILLER)]
            cases = [{"edge": task.edge, "pattern": task.pattern, "sections": result["sections"], "move_pct": result["move_pct"],
                      "runs": result["runs"]} for task, result in zip(tasks[at * len(runs):(at + 1) * len(runs)], runs)]
            sections[layer, length] = {"layer": layer, "length_um": length, "sections": max(case["sections"] for case in cases),
                                       "cases": cases}

    mark = time.monotonic()
    lengths = sorted({float(length) for length in lengths})
    converge_lengths([(layer, length) for layer in layers for length in lengths])
    seconds["sections"] = time.monotonic() - mark

    # points at the given lengths
    keys = [(arc, edge, layer, pattern) for arc in arcs for edge in EDGES for layer in layers for pattern in MILLER]

    def run_points(wanted):
        tasks = [Task(library_path, corner, *arc, edge, layer, params["layers"][layer], length, pattern, sections[layer, length]["sections"])
                 for (arc, edge, layer, pattern), length in wanted]
        return spice.fan_out(_point_task, tasks, jobs, f"{len(tasks)} reduced points")

    mark = time.monotonic()
    series = {key: {} for key in keys}
    for (key, length), found in zip(wanted := [(key, length) for key in keys for length in lengths], run_points(wanted)):
        series[key][length] = found | {"length_um": length}
    seconds["points"] = time.monotonic() - mark

    # middle points where interpolation misses
    mark = time.monotonic()

    def run_middles(wanted):
        converge_lengths(sorted({(key[2], length) for key, length in wanted}))
        return run_points(wanted)

    checks, added, unchecked = refine(series, lengths, run_middles)
    checks, added = [_named(row.pop("key")) | row for row in checks], [_named(row.pop("key")) | row for row in added]
    unchecked = [_named(key) | {"interval_um": list(interval), "rebound": [series[key][length]["rebound"] for length in interval]}
                 for key, interval in unchecked]
    seconds["refinement"] = time.monotonic() - mark

    # maximum usable length
    mark = time.monotonic()
    bound_tasks = [Task(library_path, corner, *arc, edge, layer, params["layers"][layer], LONGEST, period_ps=period_ps)
                   for arc in arcs for layer in layers for edge in EDGES]
    bound_results = spice.fan_out(_bound_task, bound_tasks, jobs, f"{len(bound_tasks)} length searches")
    bounds = []
    for at in range(0, len(bound_tasks), len(EDGES)):
        task = bound_tasks[at]
        per_edge = {edge: found for edge, found in zip(EDGES, bound_results[at:at + len(EDGES)])}
        worst = worst_bound(per_edge)
        bounds.append({"cell": task.cell, "related_pin": task.related_pin, "pin": task.pin, "layer": task.layer,
                       "period_ps": period_ps, "limit_ps": period_ps / 3, "worst": worst, "edges": per_edge})
    seconds["bounds"] = time.monotonic() - mark
    seconds["total"] = time.monotonic() - started

    points = []
    for (arc, edge, layer, pattern), found in series.items():
        for length in sorted(found):
            entry = found[length]
            points.append({"cell": arc[0], "related_pin": arc[1], "pin": arc[2], "edge": edge, "layer": layer, "pattern": pattern,
                           "length_um": length, "added": length not in lengths, "delay_ps": entry["delay_ps"], "slew_ps": entry["slew_ps"],
                           "rebound": entry["rebound"], "last_crossing_slew_ps": entry["last_crossing_slew_ps"],
                           "sections": entry["sections"], "ceff_ff": entry["ceff_ff"], "thevenin": entry["thevenin"]})
    return {"run": run, "library": wire.portable(library_path), "corner": {"name": corner, "vdd": library.corner.vdd, "temp": library.corner.temp},
            "params": wire.portable(params_path), "source": params.get("source"), "test_values": params.get("test_values"),
            "slew_ps": SLEW, "period_ps": period_ps, "miller": dict(MILLER),
            "effective_coupling_ff_per_um": {layer: {pattern: effective_coupling(params["layers"][layer], pattern) for pattern in MILLER}
                                             for layer in layers},
            "receiver": {"cell": RECEIVER[0], "pin": RECEIVER[1], "capacitance_ff": receiver},
            "neighbour_cell": NEIGHBOUR[0], "held": held, "section_arc": list(SECTION_ARC),
            "sections": [sections[key] for key in sorted(sections)], "lengths_um": lengths, "points": points,
            "interpolation": {"bound_pct": INTERPOLATION_PCT, "rounds": REFINE_ROUNDS, "checks": checks, "added": added, "unchecked": unchecked},
            "max_length": bounds, "seconds": seconds}


# entry point

def _read(path):
    return jsonfile.read(path, CoupledError)


def _write(path, data):
    jsonfile.write(path, data, CoupledError)


def _arc(text):
    related, _, pin = text.partition(":")
    if not related or not pin:
        raise argparse.ArgumentTypeError(f"{text!r} is not RELATED:PIN")
    return related, pin


def _bound_text(row):
    worst = row["worst"]
    if worst["status"] == "none":
        return "no usable length"
    if worst["status"] == "whole":
        return f"the whole {worst['bound_um']:g} um"
    return f"{worst['bound_um']:.1f} um ({worst['edge']})"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jig_orbit.wires.coupled", description="reduced coupled-line model of the wire figures")
    commands = parser.add_subparsers(dest="command", required=True)
    found = commands.add_parser("figures", help="delay and far-end slew per arc, edge, layer, pattern and length, and the maximum usable length")
    found.add_argument("library")
    found.add_argument("params", help="wire params JSON")
    found.add_argument("out")
    found.add_argument("--cell", action="append")
    found.add_argument("--arc", action="append", type=_arc, help="RELATED:PIN")
    found.add_argument("--layer", action="append")
    found.add_argument("--length", action="append", type=float, help="um")
    found.add_argument("--period", type=float, default=PERIOD, help="clock period (ps), %(default)g by default")
    found.add_argument("-j", "--jobs", type=int)
    found.add_argument("--run", default="")
    found.add_argument("--pending", help="the pending list, whose rows may hold this run's failures")
    found.add_argument("--scope", default="release", help="first part of the row keys")
    found.add_argument("--rows", action="store_true", help="print the pending rows of the failures and exit 0")
    args = parser.parse_args(argv)
    if wrong := [length for length in args.length or () if not (math.isfinite(length) and length > 0)]:
        print(f"jig_orbit.wires.coupled: --length {wrong[0]:g} um is not a length above zero", file=sys.stderr)
        return 1

    try:
        listed = pending.keys(args.pending, CoupledError) if args.pending and not args.rows else None
        result = figures(args.library, args.params, args.cell, set(args.arc) if args.arc else None, tuple(args.layer or LAYERS),
                         tuple(args.length or LENGTHS), args.period, args.jobs, args.run or f"jig_orbit.wires.coupled figures {args.library}")
        _write(args.out, result)
    except (CoupledError, wire.WireError, config.ConfigError, kit.KitError, stimulus.CharacterizeError, spice.SpiceError) as error:
        print(f"jig_orbit.wires.coupled: {error}", file=sys.stderr)
        return 1

    failed = {}
    where = f"{args.scope}/{result['corner']['name']}"
    for row in result["max_length"]:
        print(f"{row['cell']} {row['related_pin']} to {row['pin']} on {row['layer']}: {_bound_text(row)} at {args.period:g} ps", file=sys.stderr)
        for edge, entry in row["edges"].items():
            if not entry["check"]["passed"]:
                key = f"own:figures:max_length_aside:{where}/{row['cell']}/{row['related_pin']}-{row['pin']}/{edge}/{row['layer']}"
                failed[key] = (f"{row['cell']} {row['related_pin']} to {row['pin']} {edge} on {row['layer']}: the slew 1 um either side of "
                               f"the bound does not change side of {row['limit_ps']:.4g} ps")
    for row in result["interpolation"]["unchecked"]:
        cause = " (the far end touches a slew threshold and falls back at one end only)" if len(set(row["rebound"])) > 1 else ""
        key = (f"own:figures:wire_patterns:{where}/{row['cell']}/{row['related_pin']}-{row['pin']}/{row['edge']}/{row['layer']}/"
               f"{row['pattern']}/{row['interval_um'][0]:g}-{row['interval_um'][1]:g}um")
        failed[key] = (f"{row['cell']} {row['related_pin']} to {row['pin']} {row['edge']} {row['layer']} {row['pattern']}: the interval "
                       f"{row['interval_um'][0]:g} to {row['interval_um'][1]:g} um is left unchecked after {REFINE_ROUNDS} rounds{cause}")
    print(f"{len(result['points'])} points, {len(result['interpolation']['added'])} added, in {result['seconds']['total']:.0f} s", file=sys.stderr)
    if args.rows:
        print("\n".join(f"{key}  {text} (run \"{result['run']}\")" for key, text in failed.items()))
        return 0
    if not args.pending:
        for text in failed.values():
            print(f"jig_orbit.wires.coupled: {text}", file=sys.stderr)
        return 1 if failed else 0

    # a failure may stand only where the pending list names it, and a named one that no longer fails must go
    mine = {key for key in listed if key.startswith((f"own:figures:max_length_aside:{where}/", f"own:figures:wire_patterns:{where}/"))}
    for key in sorted(failed):
        print(f"{'listed miss' if key in listed else 'jig_orbit.wires.coupled'}: {failed[key]}", file=sys.stderr)
    problems = pending.problems(failed, mine, listed, args.pending)
    for line in problems:
        print(f"jig_orbit.wires.coupled: {line}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
