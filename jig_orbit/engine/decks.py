import os
from pathlib import Path
from string import Template

from . import kit

DECKS = Path(__file__).resolve().parents[2] / "decks"
BUILD_NETLIST = Path(os.environ.get("JIG_BUILD", "build")).resolve() / "netlist"


def netlist_path(cell):
    path = BUILD_NETLIST.resolve() / f"{cell}.sp"
    if not path.exists():
        path.parent.mkdir(parents=True, exist_ok=True)
        text = kit.prepare_netlist(cell)
        # workers that prepare the same cell at once each write a name of their own, and the last rename wins
        temporary = path.with_suffix(f".{os.getpid()}.tmp")
        temporary.write_text(text)
        temporary.replace(path)
    return path


def node(port):
    return port.lower()


def render(name, cell, corner, header, inputs, outputs):
    """A deck template filled for one cell and corner; per-point values stay as {name} in its measure lines."""
    # the measure lines take one threshold for both edges
    for kind in ("input", "output"):
        if header[f"{kind}_threshold_pct_rise"] != header[f"{kind}_threshold_pct_fall"]:
            raise kit.KitError(f"{kind} thresholds differ for rise and fall ({header[f'{kind}_threshold_pct_rise']:g} and "
                               f"{header[f'{kind}_threshold_pct_fall']:g} %), which the deck templates cannot measure")
    ports = kit.ports(cell)
    sources = "\n".join(f"v{node(pin)} {node(pin)} 0 pwl(0 0 1n 0)" for pin in inputs)
    loads = "\n".join(f"cload_{node(pin)} {node(pin)} 0 1f" for pin in outputs)
    text = Template((DECKS / f"{name}.sp").read_text())
    return text.substitute(
        cell=cell, corner=corner.name, model=kit.model_file(), netlist=netlist_path(cell), temp=f"{corner.temp:g}",
        vdd=f"{corner.vdd:g}", ramp_supply="20p", sources=sources, loads=loads,
        nodes=" ".join(node(port) for port in ports),
        vin=f"{corner.vdd * header['input_threshold_pct_rise'] / 100:.6g}",
        vout=f"{corner.vdd * header['output_threshold_pct_rise'] / 100:.6g}")
