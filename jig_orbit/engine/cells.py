import itertools
from dataclasses import dataclass

from .config import ConfigError


@dataclass(frozen=True)
class Arc:
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    sequence: str
    variants: tuple = ((),)  # side states, each ((pin, level), ...); "from" is the moving pin's start level


@dataclass(frozen=True)
class Check:
    pin: str
    related_pin: str
    kind: str
    timing_type: str
    race: str
    variants: tuple = ((),)


def _edge_name(level):
    return "rising" if level == "rise" else "falling"


def _other(level):
    return "fall" if level == "rise" else "rise"


def inputs(cell):
    kind = cell["kind"]
    if kind == "inverter":
        return [cell["input"]]
    if kind == "clock_gate":
        return [cell["clock"], cell["enable"], cell["test"]]
    if kind == "scan_flop":
        return [cell["clock"], cell["data"], cell["scan_in"], cell["scan_enable"]]
    return [cell["clock"], cell["data"]]


def outputs(cell):
    return [cell["output"]]


def next_state(cell, levels):
    """The value a clock edge stores, from the levels of the data pins."""
    if cell["kind"] == "scan_flop":
        return levels[cell["scan_in"]] if levels[cell["scan_enable"]] else levels[cell["data"]]
    return levels[cell["data"]]


def arcs(cell):
    kind = cell["kind"]
    if kind == "inverter":
        return [Arc(cell["output"], cell["input"], "combinational", "negative_unate", "inverter")]
    if kind == "flop":
        return [Arc(cell["output"], cell["clock"], f"{_edge_name(cell['active'])}_edge", "non_unate", "clocked",
                    (((("data", cell["data"]),)),))]
    if kind == "scan_flop":
        through_data = (("data", cell["data"]), (cell["scan_enable"], 0), (cell["scan_in"], "from"))
        through_scan = (("data", cell["scan_in"]), (cell["scan_enable"], 1), (cell["data"], "from"))
        return [Arc(cell["output"], cell["clock"], f"{_edge_name(cell['active'])}_edge", "non_unate", "clocked",
                    (through_data, through_scan))]
    if kind == "latch":
        return [Arc(cell["output"], cell["clock"], f"{_edge_name(cell['active'])}_edge", "non_unate", "opening"),
                Arc(cell["output"], cell["data"], "combinational", "positive_unate", "transparent")]
    if kind == "clock_gate":
        return [Arc(cell["output"], cell["clock"], "combinational", "positive_unate", "gate",
                    (((cell["enable"], 1), (cell["test"], 0)), ((cell["enable"], 0), (cell["test"], 1))))]
    raise ConfigError(f"no arcs for kind {kind!r}")


def checks(cell):
    kind = cell["kind"]
    if kind == "inverter":
        return []
    if kind == "flop":
        edge = _edge_name(cell["active"])
        return [Check(cell["data"], cell["clock"], check, f"{check}_{edge}", "clocked") for check in ("setup", "hold")]
    if kind == "scan_flop":
        edge = _edge_name(cell["active"])
        data, scan, select = cell["data"], cell["scan_in"], cell["scan_enable"]
        found = []
        # each check runs in two side states and keeps the larger, because its table has no when and holds in every
        # state: D and SI with the other data pin low and high, SE storing either level
        for check in ("setup", "hold"):
            found.append(Check(data, cell["clock"], check, f"{check}_{edge}", "clocked", (((select, 0), (scan, 0)), ((select, 0), (scan, 1)))))
            found.append(Check(scan, cell["clock"], check, f"{check}_{edge}", "clocked", (((select, 1), (data, 0)), ((select, 1), (data, 1)))))
            found.append(Check(select, cell["clock"], check, f"{check}_{edge}", "clocked", (((data, 0), (scan, 1)), ((data, 1), (scan, 0)))))
        return found
    if kind == "latch":
        edge = _edge_name(_other(cell["active"]))
        return [Check(cell["data"], cell["clock"], check, f"{check}_{edge}", "latch") for check in ("setup", "hold")]
    if kind == "clock_gate":
        found = []
        for check in ("setup", "hold"):
            found.append(Check(cell["enable"], cell["clock"], check, f"{check}_rising", "gate", (((cell["test"], 0),),)))
            found.append(Check(cell["test"], cell["clock"], check, f"{check}_rising", "gate", (((cell["enable"], 0),),)))
        return found
    raise ConfigError(f"no checks for kind {kind!r}")


def capacitance_states(cell, pin):
    """Held levels of the other pins under which moving `pin` leaves the output still."""
    kind = cell["kind"]
    if kind == "inverter":
        return [{}]
    clock = cell["clock"]
    if kind == "latch":
        closed = 0 if cell["active"] == "rise" else 1
        if pin == clock:
            return [{cell["data"]: 0}, {cell["data"]: 1}]
        return [{clock: closed}]
    if kind == "clock_gate" and pin == clock:
        return [{cell["enable"]: 0, cell["test"]: 0}]

    # every level of the other data pins, and for a data pin both clock levels
    others = [name for name in inputs(cell) if name not in (clock, pin)]
    levels = [dict(zip(others, chosen)) for chosen in itertools.product((0, 1), repeat=len(others))]
    if pin == clock:
        return levels
    idle = 0 if cell.get("active", "rise") == "rise" else 1
    return [{clock: level} | rest for level in (idle, 1 - idle) for rest in levels]
