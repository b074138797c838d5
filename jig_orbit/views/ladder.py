import math
from dataclasses import dataclass

LAYER_FIELDS = ("width_um", "r_kohm_per_um", "cg_ff_per_um", "cc_ff_per_um")


class WireError(Exception):
    pass


def check_params(params, where):
    """The wire params JSON, checked for the fields that the ladder reads."""
    if not isinstance(params, dict) or not isinstance(params.get("layers"), dict) or not params["layers"]:
        raise WireError(f"{where}: holds no layers")
    for layer, entry in params["layers"].items():
        check_layer(entry, f"{where}: {layer}")
    return params


def check_layer(entry, where):
    if not isinstance(entry, dict):
        raise WireError(f"{where}: is not a table of values")
    for field in LAYER_FIELDS:
        value = entry.get(field)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise WireError(f"{where}: {field} is {value!r}, not a number above zero")
    return entry


@dataclass(frozen=True)
class Ladder:
    """Section resistances (kohm) from the near end, and node capacitances to ground (fF), node 0 at the near end."""

    resistances: tuple
    capacitances: tuple

    @property
    def sections(self):
        return len(self.resistances)

    @property
    def resistance(self):
        return sum(self.resistances)

    @property
    def capacitance(self):
        return sum(self.capacitances)


def unit_capacitance(layer_params, shielded=True):
    """fF/um to ground. Shielded lines run between supply rails, so both coupling capacitances go to ground;
    an unshielded line keeps only its ground capacitance here and its coupling is left to the caller."""
    entry = check_layer(layer_params, "layer")
    return entry["cg_ff_per_um"] + (2 * entry["cc_ff_per_um"] if shielded else 0.0)


def ladder(layer_params, length_um, sections, shielded=True):
    if isinstance(sections, bool) or not isinstance(sections, int) or sections < 1:
        raise WireError(f"a ladder needs a whole number of sections from 1, not {sections!r}")
    if not isinstance(length_um, (int, float)) or not math.isfinite(length_um) or length_um <= 0:
        raise WireError(f"the line length is {length_um!r} um, not a length above zero")
    resistance = check_layer(layer_params, "layer")["r_kohm_per_um"] * length_um
    capacitance = unit_capacitance(layer_params, shielded) * length_um
    section_c = capacitance / sections
    nodes = [section_c / 2] + [section_c] * (sections - 1) + [section_c / 2]
    return Ladder(tuple([resistance / sections] * sections), tuple(nodes))
