import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from jig_orbit.engine import config, kit

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATIONS = ["signoff/jig-orbit.toml", "signoff/sample.toml"]
STORING = ("flop", "scan_flop", "latch", "clock_gate")
LEVELS = ("vdd", "0")

DFF = "DFFHQNx2_ASAP7_75t_R"
INV = "INVx1_ASAP7_75t_R"


def read(path):
    """A signoff configuration with the files it includes, which add up as signoff adds them."""
    data = tomllib.loads(Path(path).read_text())
    included = data.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        more = read(ROOT / name)
        data["library"] = more.get("library", {}) | data.get("library", {})
        data["cell"] = more.get("cell", []) + data.get("cell", [])
    return data


def subckt(cell, text):
    """The ports of the cell's .subckt, and {node: its net}, in lower case as ngspice takes them.

    A net is every node that one parasitic subcircuit joins; its first node is the ground of the coupling capacitors."""
    found = re.search(rf"^\.subckt {re.escape(cell)}\s.*?^\.ends", re.sub(r"\n\+", " ", text), re.M | re.S | re.I)
    if not found:
        return None, None
    lines = [line.split() for line in found.group(0).lower().split("\n")]
    groups = []
    for words in lines[1:]:
        if words and words[0][0] == "m":
            groups += [{node} for node in words[1:5]]
        elif words and words[0][0] == "x":
            groups.append(set(words[2:-1]))
        elif words and words[0][0] in "cr":
            groups += [{node} for node in words[1:3]]
    nets = {}
    for group in groups:
        joined = set(group).union(*(nets[node] for node in group if node in nets))
        for node in joined:
            nets[node] = joined
    return set(lines[0][2:]), nets


def label(net):
    return min(net, key=lambda node: (not re.fullmatch(r"n_m\d+_g", node), not re.fullmatch(r"n_m\d+_\w", node), len(node), node))


def start_problems(path, netlist=None):
    """Every way the start entries of a configuration miss the internal nets of the storing cells of its library."""
    data = read(path)
    text = Path(netlist or kit.netlist_file()).read_text()
    roles = config.cells()
    listed = data.get("library", {}).get("cells", [])
    problems, starts = [], {}

    for entry in data.get("cell", []):
        if "start" not in entry:
            continue
        if entry.get("name") in starts:
            problems.append(f"{entry.get('name')} has two start entries")
        starts[entry.get("name")] = entry["start"]

    # a start for each storing cell, and none for the others
    for cell in listed:
        if cell not in roles:
            problems.append(f"{cell} has no pin roles in config/cells.toml")
            continue
        storing = roles[cell]["kind"] in STORING
        if storing and cell not in starts:
            problems.append(f"{cell} stores a state but has no start")
        if not storing and cell in starts:
            problems.append(f"{cell} stores nothing but has a start")

    for cell, start in starts.items():
        if cell not in listed:
            problems.append(f"{cell} has a start but is not in the library's cells")
            continue
        ports, nets = subckt(cell, text)
        if nets is None:
            problems.append(f"{cell}: the netlist has no .subckt {cell}")
            continue
        if not isinstance(start, dict) or not start:
            problems.append(f"{cell}: start names no net")
            continue
        named = {}
        for net, level in start.items():
            if net.lower() in ports:
                problems.append(f"{cell}: {net} is a port, not an internal net")
            elif net.lower() not in nets:
                problems.append(f"{cell}: {net} is no node of its .subckt")
            elif (other := named.setdefault(id(nets[net.lower()]), net)) != net:
                problems.append(f"{cell}: {other} and {net} are nodes of one net")
            if level not in LEVELS:
                problems.append(f"{cell}: {net} starts at {level!r}, not at vdd or 0")

        # every internal net, or ngspice finds no operating point at -40 and -55 C
        internal = {id(net): net for net in nets.values() if not net & ports}
        for key in sorted(set(internal) - set(named), key=lambda key: label(internal[key])):
            problems.append(f"{cell}: the net of {label(internal[key])} has no start")
    return problems


def entry(cell, start):
    pairs = ", ".join(f"{net} = {level!r}".replace("'", '"') for net, level in start.items())
    return f'[[cell]]\nname = "{cell}"\nstart = {{{pairs}}}\n\n'


def sample(tmp_path, cells):
    path = tmp_path / "sample.toml"
    path.write_text('include = "signoff/sample.limits.toml"\n\n' + cells)
    return path


@pytest.fixture
def flop():
    """The committed start of DFFHQNx2, which the refused entries below change one net at a time."""
    found = [entry["start"] for entry in read(ROOT / "signoff/sample.toml")["cell"] if entry["name"] == DFF]
    assert len(found) == 1
    return dict(found[0])


# the committed configurations

@pytest.mark.parametrize("name", CONFIGURATIONS)
def test_every_storing_cell_starts_in_state_0(name):
    assert start_problems(ROOT / name) == []


@pytest.mark.parametrize("name", CONFIGURATIONS)
def test_the_inverter_has_no_start(name):
    data = read(ROOT / name)
    assert INV in data["library"]["cells"]
    assert [entry for entry in data.get("cell", []) if entry.get("name") == INV] == []


def test_both_configurations_start_the_flop_alike():
    starts = [{entry["name"]: entry["start"] for entry in read(ROOT / name)["cell"]}[DFF] for name in CONFIGURATIONS]
    assert starts[0] == starts[1]


@pytest.mark.parametrize("name", CONFIGURATIONS)
def test_signoff_validates_the_configuration(name):
    assert shutil.which("signoff"), "the signoff command is not on PATH"
    done = subprocess.run(["signoff", "validate", name], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "The keys, types and limits are valid." in done.stdout


# refused entries

def test_the_committed_flop_entry_passes(tmp_path, flop):
    assert start_problems(sample(tmp_path, entry(DFF, flop))) == []


def test_a_made_up_net_is_refused(tmp_path, flop):
    flop["qb_master"] = flop.pop("N_M5_g")
    assert start_problems(sample(tmp_path, entry(DFF, flop))) == [f"{DFF}: qb_master is no node of its .subckt",
                                                                  f"{DFF}: the net of n_m5_g has no start"]


def test_a_net_of_another_cell_is_refused(tmp_path, flop):
    # DFFHQNx2 ends at M25, while DFFLQx4 has an M31
    flop["N_M31_g"] = "vdd"
    assert start_problems(sample(tmp_path, entry(DFF, flop))) == [f"{DFF}: N_M31_g is no node of its .subckt"]


def test_a_missing_net_is_refused(tmp_path, flop):
    del flop["N_M21_d"]
    assert start_problems(sample(tmp_path, entry(DFF, flop))) == [f"{DFF}: the net of n_m21_d has no start"]


def test_two_nodes_of_one_net_are_refused(tmp_path, flop):
    # M6 drives the gate of M5 through the extracted wire
    flop["N_M6_d"] = flop["N_M5_g"]
    assert start_problems(sample(tmp_path, entry(DFF, flop))) == [f"{DFF}: N_M5_g and N_M6_d are nodes of one net"]


def test_a_port_is_refused(tmp_path, flop):
    flop["D"] = "0"
    assert start_problems(sample(tmp_path, entry(DFF, flop))) == [f"{DFF}: D is a port, not an internal net"]


@pytest.mark.parametrize("level", ["VDD", "0.7", "1", "vdd - 0.1"])
def test_a_level_other_than_vdd_or_0_is_refused(tmp_path, flop, level):
    flop["N_M6_g"] = level
    assert start_problems(sample(tmp_path, entry(DFF, flop))) == [f"{DFF}: N_M6_g starts at {level!r}, not at vdd or 0"]


def test_a_level_that_is_not_text_is_refused(tmp_path, flop):
    path = sample(tmp_path, entry(DFF, flop).replace('N_M6_g = "vdd"', "N_M6_g = 0.7"))
    assert start_problems(path) == [f"{DFF}: N_M6_g starts at 0.7, not at vdd or 0"]


def test_a_storing_cell_without_start_is_refused(tmp_path):
    assert start_problems(sample(tmp_path, "")) == [f"{DFF} stores a state but has no start"]


def test_a_start_on_the_inverter_is_refused(tmp_path, flop):
    path = sample(tmp_path, entry(DFF, flop) + entry(INV, {"Y": "0"}))
    assert start_problems(path) == [f"{INV} stores nothing but has a start", f"{INV}: Y is a port, not an internal net"]


def test_a_start_naming_no_net_is_refused(tmp_path):
    assert start_problems(sample(tmp_path, entry(DFF, {}))) == [f"{DFF}: start names no net"]


def test_a_cell_outside_the_library_is_refused(tmp_path, flop):
    path = sample(tmp_path, entry(DFF, flop) + entry("DHLx1_ASAP7_75t_R", {"N_M6_g": "vdd"}))
    assert start_problems(path) == ["DHLx1_ASAP7_75t_R has a start but is not in the library's cells"]


def test_two_entries_for_one_cell_are_refused(tmp_path, flop):
    assert start_problems(sample(tmp_path, entry(DFF, flop) * 2)) == [f"{DFF} has two start entries"]


# missing or garbled inputs

def test_a_cell_without_pin_roles_is_refused(tmp_path):
    path = tmp_path / "library.toml"
    path.write_text('[library]\ncells = ["NOSUCHx1_ASAP7_75t_R"]\n')
    assert start_problems(path) == ["NOSUCHx1_ASAP7_75t_R has no pin roles in config/cells.toml"]


def test_a_netlist_without_the_cell_is_refused(tmp_path, flop):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt INVx1_ASAP7_75t_R VSS VDD A Y\n.ends\n")
    assert start_problems(sample(tmp_path, entry(DFF, flop)), netlist) == [f"{DFF}: the netlist has no .subckt {DFF}"]


def test_a_missing_netlist_fails(tmp_path, flop):
    with pytest.raises(FileNotFoundError):
        start_problems(sample(tmp_path, entry(DFF, flop)), tmp_path / "cells.sp")


def test_a_missing_configuration_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        start_problems(tmp_path / "signoff" / "nothing.toml")


def test_a_missing_include_fails(tmp_path):
    path = tmp_path / "broken.toml"
    path.write_text('include = "signoff/missing.limits.toml"\n')
    with pytest.raises(FileNotFoundError):
        start_problems(path)


def test_a_garbled_configuration_fails(tmp_path):
    path = sample(tmp_path, f'[[cell]]\nname = "{DFF}"\nstart = {{N_M6_g = "vdd",\n')
    with pytest.raises(tomllib.TOMLDecodeError):
        start_problems(path)
