import os
import re
from pathlib import Path

KITS = ("asap7",)
SUFFIX = "_ASAP7_75t_R"


class KitError(Exception):
    pass


def root(kit="asap7"):
    if kit not in KITS:
        raise KitError(f"unknown kit {kit!r}; this project knows {', '.join(KITS)}")
    if "PDK_ROOT" not in os.environ:
        raise KitError("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"]) / kit


def flow_platform(kit="asap7"):
    root(kit)
    if "FLOW_HOME" not in os.environ:
        raise KitError("FLOW_HOME is not set")
    return Path(os.environ["FLOW_HOME"]) / "platforms" / kit


def netlist_file(kit="asap7"):
    return root(kit) / "netlist" / "asap7sc7p5t_28_R.sp"


def model_file(kit="asap7", process="TT"):
    return root(kit) / "models" / "ngspice" / f"7nm_{process}.pm"


def osdi_file(kit="asap7"):
    return root(kit) / "models" / "osdi" / "bsimcmg.osdi"


def header_file(kit="asap7"):
    return flow_platform(kit) / "lib" / "NLDM" / "asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"


def cell_lef_file(kit="asap7"):
    return flow_platform(kit) / "lef" / "asap7sc7p5t_28_R_1x_220121a.lef"


def tech_lef_file(kit="asap7"):
    return flow_platform(kit) / "lef" / "asap7_tech_1x_201209.lef"


def _text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise KitError(f"{path}: cannot read the {what} ({error.strerror})") from None


def check_inputs(cells):
    """Stops before any run when a kit file is missing or a cell is absent from the netlist or the LEF."""
    for path, what in ((netlist_file(), "cell netlist"), (model_file(), "device models"), (osdi_file(), "OSDI model"),
                       (cell_lef_file(), "cell LEF")):
        if not path.is_file():
            raise KitError(f"{path}: the {what} is missing")
    read_header()
    for cell in cells:
        ports(cell)
        area(cell)


# netlist preparation

def _joined(text):
    return re.sub(r"\n\+", " ", text)


def _subckt(text, name):
    match = re.search(rf"^\.subckt {re.escape(name)}\s.*?^\.ends", text, re.M | re.S | re.I)
    return match and match.group(0)


def prepare_netlist(cell, source=None):
    """The cell subcircuit and its PM_ parasitic subcircuits, ready for BSIM-CMG."""
    text = _joined(_text(source or netlist_file(), "cell netlist"))
    body = _subckt(text, cell)
    if not body:
        raise KitError(f"{source or netlist_file()}: no subcircuit {cell}")
    parts = []
    for name in dict.fromkeys(re.findall(r"^x\S+.*\s(PM_\S+)\s*$", body, re.M | re.I)):
        found = _subckt(text, name)
        if not found:
            raise KitError(f"{source or netlist_file()}: {cell} calls {name}, which is missing")
        parts.append(found)
    parts.append(body)
    lines = []
    for line in "\n".join(parts).split("\n"):
        if re.match(r"M\S", line):
            line = "N" + re.sub(r"\s+W=\S+", "", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def ports(cell, source=None):
    text = _joined(_text(source or netlist_file(), "cell netlist"))
    match = re.search(rf"^\.subckt {re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise KitError(f"{source or netlist_file()}: no subcircuit {cell}")
    return match.group(1).split()


# library header

HEADER_KEYS = {
    "nom_voltage": float,
    "nom_temperature": float,
    "input_threshold_pct_rise": float,
    "input_threshold_pct_fall": float,
    "output_threshold_pct_rise": float,
    "output_threshold_pct_fall": float,
    "slew_lower_threshold_pct_rise": float,
    "slew_lower_threshold_pct_fall": float,
    "slew_upper_threshold_pct_rise": float,
    "slew_upper_threshold_pct_fall": float,
    "slew_derate_from_library": float,
    "time_unit": str,
    "capacitive_load_unit": str,
    "voltage_unit": str,
    "current_unit": str,
    "pulling_resistance_unit": str,
    "leakage_power_unit": str,
}

UNIT_FORMS = {
    "time_unit": r"1(ps|ns)",
    "capacitive_load_unit": r"1,?(ff|pf)",
    "voltage_unit": r"1(v|mv)",
    "current_unit": r"1(ma|ua)",
    "pulling_resistance_unit": r"1(kohm|ohm)",
    "leakage_power_unit": r"1(pw|nw|uw)",
}


def read_header(path=None):
    """The library-level values that the project reuses, read with a Liberty parser."""
    from liberty.parser import parse_liberty

    path = Path(path or header_file())
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"{path}: cannot read the library header ({error.strerror})") from None
    # only the library attributes are needed, so the groups below them are cut off before parsing
    parts = re.split(r"^\s*(?:cell|lu_table_template|power_lut_template|operating_conditions|type|wire_load)\s*\(", text, maxsplit=1, flags=re.M)
    head = parts[0].rstrip() + "\n}\n" if len(parts) > 1 else text
    if not re.search(r"^\s*library\s*\(", head, re.M):
        raise KitError(f"{path}: no library group")
    try:
        library = parse_liberty(head)
    except Exception as error:
        raise KitError(f"{path}: the library header does not parse ({str(error).splitlines()[0]})") from None
    values = {}
    for key, kind in HEADER_KEYS.items():
        try:
            raw = library[key]
        except (KeyError, IndexError):
            raw = None
        if raw is None:
            raise KitError(f"{path}: the header has no {key}")
        if isinstance(raw, list):
            raw = ",".join(str(part) for part in raw)
        text_value = str(raw).strip('"').strip()
        if kind is float:
            try:
                values[key] = float(text_value)
            except ValueError:
                raise KitError(f"{path}: {key} is {text_value!r}, not a number") from None
        else:
            if not re.fullmatch(UNIT_FORMS[key], text_value.lower().replace(" ", "")):
                raise KitError(f"{path}: {key} is {text_value!r}, which this project cannot use")
            values[key] = text_value
    for edge in ("rise", "fall"):
        if values[f"slew_upper_threshold_pct_{edge}"] <= values[f"slew_lower_threshold_pct_{edge}"]:
            raise KitError(f"{path}: slew thresholds for {edge} are not in order")
    if values["slew_derate_from_library"] <= 0:
        raise KitError(f"{path}: slew_derate_from_library is {values['slew_derate_from_library']:g}, which cannot scale a slew")
    return values


def area(cell, path=None):
    """Width times height from the cell LEF, in square microns."""
    path = Path(path or cell_lef_file())
    text = _text(path, "cell LEF")
    match = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
    if not match:
        raise KitError(f"{path}: no MACRO {cell}")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match.group(1), re.M)
    if not size:
        raise KitError(f"{path}: MACRO {cell} has no SIZE")
    return round(float(size.group(1)) * float(size.group(2)), 6)
