import contextlib
import ctypes
import hashlib
import json
import math
import multiprocessing
import os
import re
import sys
import time
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from . import kit

BUILD = Path(os.environ.get("JIG_BUILD", "build")).resolve()


class SpiceError(Exception):
    pass


class MeasureError(SpiceError):
    pass


class StepError(SpiceError):
    """ngspice gave up on a run with its time step too small."""


# an aborted run is run once more with its largest step divided by this
STEP_RETRY = 4


def finer(tran):
    """The tran command with its largest step divided by STEP_RETRY; tolerances are left as they are."""
    words = tran.split()
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", words[4]) if len(words) >= 5 else None
    if words[:1] != ["tran"] or not found:
        raise SpiceError(f"{tran!r} is not a tran command with a largest step")
    words[4] = f"{float(found[1]) / STEP_RETRY:.4e}{found[2]}"
    return " ".join(words)


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_BACKGROUND = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


@lru_cache(maxsize=None)
def file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def included_files(deck):
    return [word.strip("\"'") for word in re.findall(r"^\.include\s+(\S+)", deck, re.M | re.I)]


MEASURE = re.compile(r"^\.meas(?:ure)?\s+tran\s+(\S+)\s+(.*)$", re.I)


def split_measures(deck):
    """The circuit without its .measure lines, and those lines as {name: text after the name}."""
    circuit, measures = [], {}
    for line in deck.split("\n"):
        found = MEASURE.match(line.strip())
        if found:
            measures[found.group(1).lower()] = found.group(2)
        else:
            circuit.append(line)
    return "\n".join(circuit), measures


SOURCE = re.compile(r"^v\S*\s+(\S+)\s+(\S+)", re.I)
IC_NODES = 8  # nodes on one .ic line
IC_TOLERANCE = 1e-6  # volts between a node's .ic and its value at time zero
STORED_BYTES = 200e6  # settling runs a worker keeps in memory


def driven_nodes(deck):
    """Nodes tied to a voltage source in the deck's own lines; they take no .ic."""
    nodes = set()
    for line in deck.split("\n"):
        found = SOURCE.match(line.strip())
        if found:
            nodes.update(node.lower() for node in found.groups())
    return nodes - {"0"}


def with_initial(deck, voltages):
    """The deck with one .ic entry a node, placed before its .end."""
    lines = deck.rstrip().split("\n")
    if lines[-1].strip().lower() == ".end":
        lines.pop()
    entries = [f"v({node})={volts:.9g}" for node, volts in sorted(voltages.items())]
    lines += [".ic " + " ".join(entries[at:at + IC_NODES]) for at in range(0, len(entries), IC_NODES)]
    return "\n".join(lines + [".end"])


@dataclass(frozen=True)
class Settling:
    """Where a trial starts: the state of the settling run made by `alters` with steps of `step`, read at `cut` (seconds).

    `ahead` is how far past the cut a new settling run goes, for the later cuts of other trials to share it."""

    alters: tuple
    step: float
    cut: float
    ahead: float = 0.0

    def tran(self, stop):
        return f"tran {self.step:.4e} {stop:.6e} 0 {self.step:.4e} uic"

    def reach(self, before=None):
        """The stop time of a settling run for this cut: past it by `ahead` and by at least 20 steps, at least 100 steps
        long, and at least twice as long as a run `before` that fell short. Below 100 steps ngspice would take a
        smaller first step."""
        return max(self.cut + max(self.ahead, 20 * self.step), 100 * self.step, 2 * before if before else 0.0)


class StoredState:
    """Node voltages of one settling run, read at any time it covers."""

    def __init__(self, name, times, voltages):
        self.name = name
        self.times = np.asarray(times, dtype=float)
        if self.times.ndim != 1 or len(self.times) < 2 or not np.all(np.isfinite(self.times)) or np.any(np.diff(self.times) <= 0):
            raise SpiceError(f"{name}: the stored state has no rising time axis")
        if not voltages:
            raise SpiceError(f"{name}: the stored state holds no node voltages")
        self.voltages = {}
        for node, values in voltages.items():
            values = np.asarray(values, dtype=float)
            if values.shape != self.times.shape:
                raise SpiceError(f"{name}: the stored state of {node} has {values.size} values for {self.times.size} times")
            if not np.all(np.isfinite(values)):
                raise SpiceError(f"{name}: the stored state of {node} is not finite")
            self.voltages[node] = values

    @property
    def size(self):
        return self.times.nbytes + sum(values.nbytes for values in self.voltages.values())

    def covers(self, time, step):
        """Whether `time` lies clear of the run's shortened last step."""
        return self.times[0] <= time <= self.times[-1] - 2 * step

    def at(self, time):
        """Every node's voltage at `time` seconds, interpolated linearly."""
        if not self.times[0] <= time <= self.times[-1]:
            raise SpiceError(f"{self.name}: the stored state runs from {self.times[0] / 1e-12:.4g} to {self.times[-1] / 1e-12:.4g} ps, "
                             f"so it has no state at {time / 1e-12:.4g} ps")
        return {node: float(np.interp(time, self.times, values)) for node, values in self.voltages.items()}


LIBRARY = "libngspice.so.0"


def loaded_file(name):
    """The file behind a shared library that this process has loaded, read from its own memory map."""
    stem = Path(name).name.split(".so")[0]
    try:
        lines = Path("/proc/self/maps").read_text().splitlines()
    except OSError as error:
        raise SpiceError(f"cannot read the memory map to find {name}: {error.strerror}") from None
    found = {Path(line.split(None, 5)[5]).resolve() for line in lines
             if len(line.split(None, 5)) == 6 and Path(line.split(None, 5)[5]).name.startswith(stem + ".so")}
    if len(found) != 1:
        raise SpiceError(f"{name}: {'no' if not found else len(found)} mapped files found for it, so its version is unknown")
    return found.pop()


@lru_cache(maxsize=None)
def library_digest(name=LIBRARY):
    """SHA-256 of the libngspice file that the workers load; the cache key's stand-in for its version."""
    try:
        ctypes.CDLL(name)
    except OSError as error:
        raise SpiceError(f"cannot load {name}: {error}") from None
    return file_digest(loaded_file(name))


class Engine:
    """One libngspice instance; a process holds at most one."""

    _instance = None

    def __init__(self, library=LIBRARY):
        if Engine._instance is not None:
            raise SpiceError("this process already holds a libngspice instance")
        self.lib = ctypes.CDLL(library)
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self.output, self.exited = [], None
        self._callbacks = (_PRINT(self._print), _STATUS(lambda *args: 0), _EXIT(self._exit), _BACKGROUND(lambda *args: 0))
        self.lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None, self._callbacks[3], None)
        self.command("set num_threads=1")
        self.command(f"osdi {kit.osdi_file()}")
        if any("error" in line.lower() for line in self.output):
            raise SpiceError("ngspice could not load the OSDI model: " + " | ".join(self.output[-3:]))
        self.version = self._version()
        self.deck, self.measures = None, {}
        Engine._instance = self

    def _print(self, text, ident, user):
        self.output.append(text.decode(errors="replace"))
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.exited = status
        return 0

    def _version(self):
        self.output.clear()
        self.command("version -s")
        found = [re.search(r"ngspice-(\S+)", line) for line in self.output]
        found = [match.group(1) for match in found if match]
        if not found:
            raise SpiceError("libngspice does not state its version: " + " | ".join(self.output[-3:]))
        return found[0]

    def command(self, text):
        if self.lib.ngSpice_Command(text.encode()) != 0:
            raise SpiceError(f"ngspice refused the command {text[:80]!r}")

    def vector(self, name):
        found = self.lib.ngGet_Vec_Info(name.encode())
        if not found or not found.contents.real or found.contents.length < 1:
            return None
        return found.contents.real[found.contents.length - 1]

    def waveform(self, name, copy=True):
        """A vector of the current plot; without `copy`, a view that lives only until the plot is destroyed."""
        found = self.lib.ngGet_Vec_Info(name.encode())
        if not found or not found.contents.real or found.contents.length < 1:
            return None
        view = np.ctypeslib.as_array(found.contents.real, shape=(found.contents.length,))
        return view.copy() if copy else view

    def node_voltages(self):
        """Names of the node voltages in the current plot, less the device-internal nodes (named with a #)."""
        plot = self.lib.ngSpice_CurPlot()
        names = self.lib.ngSpice_AllVecs(plot) if plot else None
        found, at = [], 0
        while names and names[at]:
            name = names[at].decode()
            vector = self.lib.ngGet_Vec_Info(name.encode())
            # 3 is SV_VOLTAGE in ngspice's vector types
            if vector and vector.contents.type == 3 and "#" not in name:
                found.append(name)
            at += 1
        return found

    def load(self, deck, name):
        circuit, self.measures = split_measures(deck)
        lines = [line for line in circuit.split("\n")]
        if not lines[-1].strip().lower() == ".end":
            lines.append(".end")
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        self.output.clear()
        self.deck = None
        self.command("destroy all")
        self.command("remcirc")
        if self.lib.ngSpice_Circ(array) != 0 or self._failed():
            raise SpiceError(f"{name}: ngspice could not load the deck: " + " | ".join(self._errors()[-3:]))
        self.deck, self.name = deck, name

    def _errors(self):
        return [line for line in self.output if re.search(r"error|abort|too small|singular|failed|not found|unknown|non-existent", line, re.I)]

    def _failed(self):
        return self.exited is not None or any(re.search(r"^stderr.*error|could not|unknown model|IC on non-existent node", line, re.I)
                                              for line in self.output)

    def _transient(self, point, alters, tran):
        for line in alters:
            self.command(line)
        self.output.clear()
        self.command(tran)
        if self.exited is not None or any(re.search(r"aborted|timestep too small|singular matrix|doAnalyses", line, re.I) for line in self.output):
            self.command("destroy all")
            kind = StepError if self.exited is None and any(re.search(r"timestep too small", line, re.I) for line in self.output) else SpiceError
            raise kind(f"{self.name}, point {point}: the transient was aborted: " + " | ".join(self._errors()[-3:]))

    def settle(self, point, alters, tran, driven):
        """A settling run; every node voltage it saved except those of `driven` nodes."""
        self._transient(point, alters, tran)
        times = self.waveform("time")
        voltages = {name: self.waveform(name) for name in self.node_voltages() if name.lower() not in driven}
        self.command("destroy all")
        if times is None:
            raise SpiceError(f"{self.name}, point {point}: the settling run saved no time axis")
        return StoredState(f"{self.name}, point {point}", times, voltages)

    def _check_start(self, point, initial):
        """Every node must start at its .ic value; ngspice warns about unknown nodes but could ignore others silently."""
        for node, volts in initial.items():
            found = self.waveform(node, copy=False)
            if found is None:
                raise SpiceError(f"{self.name}, point {point}: the trial saved no voltage of {node}, which has an .ic")
            if abs(found[0] - volts) > IC_TOLERANCE:
                raise SpiceError(f"{self.name}, point {point}: {node} started at {found[0]:.6g} V, not at its .ic of {volts:.6g} V")

    def motion(self, span):
        """The largest change of any node voltage over the last `span` seconds of the run."""
        times = self.waveform("time", copy=False)
        if times is None or times[-1] - span < times[0]:
            raise SpiceError(f"{self.name}: the run is shorter than the span of {span / 1e-12:.4g} ps over which its nodes must rest")
        at = max(1, int(np.searchsorted(times, times[-1] - span)))
        largest = 0.0
        for name in self.node_voltages():
            values = self.waveform(name, copy=False)
            largest = max(largest, abs(values[-1] - float(np.interp(times[-1] - span, times[at - 1:at + 1], values[at - 1:at + 1]))))
        return largest

    def simulate(self, point, alters, tran, measures, optional=(), initial=None, rest=None):
        """Run one point: alters, one tran, then the named measures; {name: value} or an error naming deck, point and measure.

        A measure named in `optional` that finds no crossing comes back as None, for the caller to judge.
        `initial` holds the .ic voltages of a deck loaded with them. With `rest` (seconds), "motion" is the largest
        change of a node voltage over that span before the end."""
        self._transient(point, alters, tran)
        values = {}
        try:
            if initial:
                self._check_start(point, initial)
            if rest is not None:
                values["motion"] = self.motion(rest)
        except SpiceError:
            self.command("destroy all")
            raise
        for name, text in measures.items():
            self.output.clear()
            self.command(f"meas tran {name} {text}")
            value = self.vector(name)
            if value is None or any("failed" in line for line in self.output):
                if name in optional:
                    values[name] = None
                    continue
                raise MeasureError(f"{self.name}, point {point}: measure {name} failed")
            if not math.isfinite(value):
                raise MeasureError(f"{self.name}, point {point}: measure {name} is not finite")
            values[name] = value
        self.command("destroy all")
        return values


class Runner:
    """A worker's session: deck loading, per-point runs and the result cache."""

    def __init__(self, folder=None, cache=None):
        self.folder = Path(folder or BUILD / "run" / "main")
        self.cache = Path(cache or BUILD / "cache")
        self.engine, self.deck, self.runs, self.hits, self.settlings, self.retries = None, None, 0, 0, 0, 0
        self.activity = ""
        self.digest, self.states = None, {}

    def load(self, deck, name):
        digest = hashlib.sha256(deck.encode()).hexdigest()
        if digest != self.digest:
            self.states = {}
        self.deck, self.name, self.digest = deck, name, digest
        self.included = {path: file_digest(path) for path in included_files(deck)}
        self.template_measures = split_measures(deck)[1]
        self.driven = driven_nodes(deck)

    def _in_folder(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        return contextlib.chdir(self.folder)

    def _engine(self, deck=None):
        """The engine with `deck` (by default the loaded template) in it; another runner may have used it since."""
        if self.engine is None:
            with self._in_folder():
                self.engine = Engine._instance or Engine()
        deck = deck or self.deck
        if self.engine.deck != deck:
            with self._in_folder():
                self.engine.load(deck, self.name)
        return self.engine

    def key(self, alters, tran, measures, settling=None):
        record = {"deck": self.digest, "included": self.included, "osdi": file_digest(kit.osdi_file()),
                  "alters": list(alters), "tran": tran, "measures": measures, "libngspice": library_digest()}
        if settling is not None:
            # the settling run and the cut fix the .ic lines, so a cached trial needs no settling run
            record["settling"] = {"alters": list(settling.alters), "step": f"{settling.step:.4e}", "cut": f"{settling.cut:.6e}"}
        return hashlib.sha256(json.dumps(record, sort_keys=True).encode()).hexdigest()

    def stored_state(self, settling, point):
        """The settling run's node voltages, from this worker's memory or run now.

        A run that ends too soon for the cut is run again for longer. With a fixed largest step, ngspice takes the
        same steps up to the shorter stop time, so the state at a cut does not depend on which run gave it."""
        key = (self.digest, settling.alters, settling.step)
        found = self.states.pop(key, None)
        if found is None or not found.covers(settling.cut, settling.step):
            stop = settling.reach(found.times[-1] if found is not None else None)
            engine = self._engine()
            started, retried = time.monotonic(), False
            # a retried settling run follows from its alters and step, which every trial's cache key holds
            with self._in_folder():
                try:
                    found = engine.settle(f"{point}, settling run", settling.alters, settling.tran(stop), self.driven)
                except StepError:
                    retried = True
                    found = engine.settle(f"{point}, settling run at a quarter of its step", settling.alters, finer(settling.tran(stop)),
                                          self.driven)
            self.settlings += 1
            self.retries += retried
            self._log("settling", time.monotonic() - started, retried)
        self.states[key] = found

        # the oldest go first, and the newest is always kept
        while len(self.states) > 1 and sum(state.size for state in self.states.values()) > STORED_BYTES:
            self.states.pop(next(iter(self.states)))
        return found

    def _log(self, kind, seconds, retried=False):
        """One line a run in the worker's run log, which the budget command reads."""
        line = json.dumps({"kind": kind, "deck": self.name, "activity": self.activity, "seconds": round(seconds, 4)}
                          | ({"retried": True} if retried else {}))
        with (self.folder / "runs.jsonl").open("a") as log:
            log.write(line + "\n")

    def point(self, point, alters, tran, values, optional=(), settling=None, rest=None):
        """Measured values of one point; `values` fills the template's .measure lines.

        With `settling`, the point is a trial that starts from a stored state given as .ic, and `tran` has no uic.
        With `rest` (seconds), the values also hold the largest move of a node over that span before the end."""
        measures = {}
        for name, text in self.template_measures.items():
            try:
                measures[name] = text.format(**values)
            except KeyError:
                continue
        record = {name: (text, name in optional) for name, text in measures.items()}
        if rest is not None:
            record["motion"] = f"{rest:.6e}"
        # the run at a quarter of the step has a key of its own, and is cached only where the first run was aborted
        entries = [self.cache / key[:2] / f"{key}.json" for key in (self.key(alters, tran, record, settling),
                                                                   self.key(alters, finer(tran), record, settling))]
        for entry in entries:
            if entry.exists():
                self.hits += 1
                return json.loads(entry.read_text())["values"]
        initial = None
        if settling is not None:
            initial = self.stored_state(settling, point).at(settling.cut)
        engine = self._engine(with_initial(self.deck, initial) if initial else None)
        # ngspice works in the worker's own run folder, and the caller's folder is given back after it, so that
        # relative paths of the caller stay valid
        started, entry = time.monotonic(), entries[0]
        with self._in_folder():
            try:
                found = engine.simulate(point, alters, tran, measures, optional, initial, rest)
            except StepError:
                entry = entries[1]
                found = engine.simulate(f"{point}, at a quarter of the step", alters, finer(tran), measures, optional, initial, rest)
        self.runs += 1
        self.retries += entry is entries[1]
        self._log("transient", time.monotonic() - started, entry is entries[1])
        entry.parent.mkdir(parents=True, exist_ok=True)
        temporary = entry.with_suffix(f".{os.getpid()}.tmp")
        temporary.write_text(json.dumps({"values": found, "ngspice": self.engine.version, "deck": self.name, "point": str(point)}))
        temporary.replace(entry)
        return found


# worker pool

_runner = None


def _start(root, cache):
    global _runner
    name = multiprocessing.current_process().name.replace("ForkPoolWorker-", "w").replace("SpawnPoolWorker-", "w")
    _runner = Runner(Path(root) / name, cache)


def runner():
    global _runner
    if _runner is None:
        _runner = Runner()
    return _runner


def workers(requested=None):
    available = len(os.sched_getaffinity(0))
    return max(1, min(requested or available, available))


def fan_out(function, arguments, jobs=None, label="runs"):
    """function(runner, argument) over the arguments, in their given order; a progress bar on stderr."""
    arguments = list(arguments)
    count, results = workers(jobs), [None] * len(arguments)
    started = time.monotonic()
    root, cache = (BUILD / "run").resolve(), (BUILD / "cache").resolve()
    if count == 1 or len(arguments) <= 1:
        _start(root, cache)
        _runner.activity = label
        for at, argument in enumerate(arguments):
            results[at] = function(_runner, argument)
            _progress(label, at + 1, len(arguments), started)
        return results
    context = multiprocessing.get_context("fork")
    with context.Pool(count, initializer=_start, initargs=(str(root), str(cache)), maxtasksperchild=None) as pool:
        for done, (at, result) in enumerate(pool.imap_unordered(_indexed, [(at, function, argument, label) for at, argument in enumerate(arguments)]), 1):
            results[at] = result
            _progress(label, done, len(arguments), started)
    return results


def _indexed(task):
    at, function, argument, label = task
    _runner.activity = label
    return at, function(_runner, argument)


def estimate(elapsed, done, total):
    """Seconds left at the mean pace so far, or None before a tenth of the work is done."""
    if done * 10 < total:
        return None
    return elapsed / done * (total - done)


def _progress(label, done, total, started):
    """A bar on a terminal; elsewhere, such as a CI log, one line when the whole fan-out is done."""
    terminal = sys.stderr.isatty()
    if not terminal and done != total:
        return
    elapsed = time.monotonic() - started
    if not terminal:
        print(f"{label}: {total} done in {elapsed:.0f} s", file=sys.stderr, flush=True)
        return
    left = estimate(elapsed, done, total)
    bar = "#" * int(30 * done / total)
    tail = f", about {left:.0f} s left" if left is not None and done != total else ""
    print(f"\r{label} [{bar:<30}] {done}/{total}{tail}", end="\n" if done == total else "", file=sys.stderr, flush=True)
