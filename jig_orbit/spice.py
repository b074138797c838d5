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
from functools import lru_cache
from pathlib import Path

from . import kit

BUILD = Path(os.environ.get("JIG_BUILD", "build")).resolve()


class SpiceError(Exception):
    pass


class MeasureError(SpiceError):
    pass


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

    def load(self, deck, name):
        circuit, self.measures = split_measures(deck)
        lines = [line for line in circuit.split("\n")]
        if not lines[-1].strip().lower() == ".end":
            lines.append(".end")
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        self.output.clear()
        self.command("destroy all")
        self.command("remcirc")
        if self.lib.ngSpice_Circ(array) != 0 or self._failed():
            raise SpiceError(f"{name}: ngspice could not load the deck: " + " | ".join(self._errors()[-3:]))
        self.deck, self.name = deck, name

    def _errors(self):
        return [line for line in self.output if re.search(r"error|abort|too small|singular|failed|not found|unknown", line, re.I)]

    def _failed(self):
        return self.exited is not None or any(re.search(r"^stderr.*error|could not|unknown model", line, re.I) for line in self.output)

    def simulate(self, point, alters, tran, measures, optional=()):
        """Run one point: alters, one tran, then the named measures; {name: value} or an error naming deck, point and measure.

        A measure named in `optional` that finds no crossing comes back as None, for the caller to judge."""
        for line in alters:
            self.command(line)
        self.output.clear()
        self.command(tran)
        if self.exited is not None or any(re.search(r"aborted|timestep too small|singular matrix|doAnalyses", line, re.I) for line in self.output):
            raise SpiceError(f"{self.name}, point {point}: the transient was aborted: " + " | ".join(self._errors()[-3:]))
        values = {}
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
        self.engine, self.deck, self.runs, self.hits = None, None, 0, 0

    def load(self, deck, name):
        self.deck, self.name = deck, name
        self._loaded = False
        self.digest = hashlib.sha256(deck.encode()).hexdigest()
        self.included = {path: file_digest(path) for path in included_files(deck)}
        self.template_measures = split_measures(deck)[1]

    def _engine(self):
        if self.engine is None:
            self.folder.mkdir(parents=True, exist_ok=True)
            with contextlib.chdir(self.folder):
                self.engine = Engine._instance or Engine()
        if not self._loaded:
            with contextlib.chdir(self.folder):
                self.engine.load(self.deck, self.name)
            self._loaded = True
        return self.engine

    def key(self, alters, tran, measures):
        record = {"deck": self.digest, "included": self.included, "osdi": file_digest(kit.osdi_file()),
                  "alters": list(alters), "tran": tran, "measures": measures, "libngspice": library_digest()}
        return hashlib.sha256(json.dumps(record, sort_keys=True).encode()).hexdigest()

    def point(self, point, alters, tran, values, optional=()):
        """Measured values of one point; `values` fills the template's .measure lines."""
        measures = {}
        for name, text in self.template_measures.items():
            try:
                measures[name] = text.format(**values)
            except KeyError:
                continue
        key = self.key(alters, tran, {name: (text, name in optional) for name, text in measures.items()})
        entry = self.cache / key[:2] / f"{key}.json"
        if entry.exists():
            self.hits += 1
            return json.loads(entry.read_text())["values"]
        # ngspice works in the worker's own run folder, and the caller's folder is given back after it, so that
        # relative paths of the caller stay valid
        engine = self._engine()
        with contextlib.chdir(self.folder):
            found = engine.simulate(point, alters, tran, measures, optional)
        self.runs += 1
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


def _call(task):
    function, argument = task
    return function(_runner, argument)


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
        for at, argument in enumerate(arguments):
            results[at] = function(_runner, argument)
            _progress(label, at + 1, len(arguments), started)
        return results
    context = multiprocessing.get_context("fork")
    with context.Pool(count, initializer=_start, initargs=(str(root), str(cache)), maxtasksperchild=None) as pool:
        for done, (at, result) in enumerate(pool.imap_unordered(_indexed, [(at, function, argument) for at, argument in enumerate(arguments)]), 1):
            results[at] = result
            _progress(label, done, len(arguments), started)
    return results


def _indexed(task):
    at, function, argument = task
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
