"""ngspice runs for the benches: one thread each, errors raised, results read back."""

import ctypes
import ctypes.util
import os
import re
import resource
import shutil
import subprocess
from pathlib import Path

import numpy as np

from . import kit

ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such command|unable to open|^too (few|many) parameters|could not find a valid modelname|"
                   r"undefined parameter|unknown subckt|can't find model", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)", re.M)


class SimulationError(RuntimeError):
    pass


class DataError(SimulationError, ValueError):
    """A results file that cannot be read as numbers."""


def folder(path):
    path = Path(path)
    path.mkdir(parents=True, exist_ok=True)
    if "SPICE_USERINIT_DIR" not in os.environ:
        (path / ".spiceinit").write_text("\n".join(kit.SPICEINIT) + "\n")
    return path


def run(deck, workdir, name="run", minutes=30, expect=()):
    """Run a deck's text in workdir. Returns (log text, {printed name: value}, cpu seconds).

    Every name in expect must be printed by the run (a .meas or print result), or it fails.
    """
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    workdir = folder(workdir)
    path = workdir / f"{name}.sp"
    path.write_text(deck if deck.rstrip().endswith(".end") else deck + "\n.end\n")
    log = workdir / f"{name}.log"
    child_start = os.times()
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{path} ran past {minutes} min") from error
    ended = os.times()
    cpu = (ended.children_user - child_start.children_user) + (ended.children_system - child_start.children_system)
    text = done.stdout + done.stderr
    log.write_text(text)
    found = [line.strip() for line in text.split("\n") if ERROR.search(line)]
    if done.returncode != 0 or found:
        raise SimulationError(f"ngspice failed on {path}: {'; '.join(found[:3]) or f'exit code {done.returncode}'}")
    values = {match[1].lower(): float(match[2]) for match in VALUE.finditer(text)}
    missing = [item for item in expect if item.lower() not in values]
    if missing:
        raise SimulationError(f"{path} ended without {', '.join(missing)} (see {log})")
    return text, values, cpu


def wrdata(path, names, stop=None):
    """Read an ngspice wrdata file of vectors sharing one time axis, as {name: array} with 'time'.

    Values that are not finite are refused, and with stop given the run must have reached that time.
    """
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise DataError(f"{path}: {error}") from error
    if table.size == 0:
        raise DataError(f"{path} holds no samples")
    if table.shape[1] != 2 * len(names):
        raise SimulationError(f"{path} holds {table.shape[1]} columns, not {2 * len(names)} for {len(names)} vectors")
    bad = ~np.isfinite(table)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        vector = "time" if column % 2 == 0 else names[column // 2]
        raise DataError(f"{path} holds {int(bad.sum())} values that are not finite, the first in {vector} "
                        f"on row {row + 1}")
    if stop is not None and table[-1, 0] < stop * (1 - 1e-3):
        raise SimulationError(f"{path} ends at {table[-1, 0]:.4g} s, short of the run's stop at {stop:.4g} s")
    data = {"time": table[:, 0]}
    for index, name in enumerate(names):
        data[name] = table[:, 2 * index + 1]
    return data


def peak_memory():
    """Largest resident size this process has reached so far, in bytes (the shared library's runs included)."""
    return resource.getrusage(resource.RUSAGE_SELF).ru_maxrss * 1024


def deck(title, corner, body, blocks=None, assemblies=False, seed=None):
    """A whole deck: title, models, netlists and the bench's own lines."""
    parts = [title, kit.header(corner, seed), kit.netlist(blocks)]
    if assemblies:
        parts.append(kit.assemblies())
    parts.append(body)
    return "\n".join(parts).rstrip() + "\n.end\n"


class _Vector(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("realdata", ctypes.POINTER(ctypes.c_double)), ("compdata", ctypes.c_void_p),
                ("length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_SHARED = {}


def _shared():
    """The ngspice shared library, loaded and started once per process."""
    if "library" not in _SHARED:
        path = ctypes.util.find_library("ngspice") or "libngspice.so"
        try:
            library = ctypes.CDLL(path)
        except OSError as error:
            raise SimulationError(f"the ngspice shared library is not installed ({error})") from error
        output = []

        # the callbacks must outlive the library's use of them
        def printed(text, ident, user):
            output.append(text.decode(errors="replace"))
            return 0

        def stopped(status, unload, leave, ident, user):
            output.append(f"stderr ngspice exit {status}")
            _SHARED["dead"] = True
            return 0

        callbacks = (_PRINT(printed), _PRINT(lambda text, ident, user: 0), _EXIT(stopped))
        library.ngGet_Vec_Info.restype = ctypes.POINTER(_Vector)
        library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        library.ngSpice_Init(callbacks[0], callbacks[1], callbacks[2], None, None, None, None)
        _SHARED.update(library=library, output=output, callbacks=callbacks, dead=False)
    if _SHARED["dead"]:
        raise SimulationError("the ngspice shared library stopped after an earlier error")
    return _SHARED["library"]


class Session:
    """A transient run in this process through the ngspice shared library, advanced in steps so that a
    bench can read results and alter sources between steps. One session at a time in a process."""

    def __init__(self, deck, workdir, name="session"):
        self.library = _shared()
        self.output = _SHARED["output"]
        self.output.clear()
        self.workdir = folder(workdir)
        self.path = self.workdir / f"{name}.sp"
        self.log = self.workdir / f"{name}.log"
        self.path.write_text(deck if deck.rstrip().endswith(".end") else deck + "\n.end\n")
        self.started = False
        self.time = 0.0
        self.stop = None
        for line in kit.SPICEINIT:
            self._command(line)
        self._command(f"source {self.path}")

    def _command(self, text):
        mark = len(self.output)
        status = self.library.ngSpice_Command(text.encode())
        fresh = self.output[mark:]
        with open(self.log, "a") as stream:
            stream.write(f"> {text}\n" + "".join(line + "\n" for line in fresh))
        found = [line for line in fresh if ERROR.search(line.split(" ", 1)[-1])]
        if status != 0 or found or _SHARED["dead"]:
            raise SimulationError(f"ngspice failed on {text!r} in {self.path}: "
                                  f"{'; '.join(found[:3]) or f'status {status}'}")
        return fresh

    def advance(self, until):
        """Run the transient on to the time until (s)."""
        if until <= self.time:
            raise SimulationError(f"{self.path}: asked to run to {until:.6g} s, already at {self.time:.6g} s")
        if self.stop is not None and until > self.stop:
            raise SimulationError(f"{self.path}: asked to run to {until:.6g} s, past the run's stop at {self.stop:.6g} s")
        self._command("delete all")
        self._command(f"stop when time > {until:.12g}")
        self._command("resume" if self.started else "run")
        self.started = True
        # a run asked to its own stop time ends on that time as ngspice rounds it, a few ulps short
        reached = self.vector("time")[-1]
        if reached < until * (1 - 1e-9):
            raise SimulationError(f"{self.path}: the transient stopped at {reached:.6g} s, short of {until:.6g} s")
        self.time = float(reached)

    def restart(self, until, step=None, limit=None, stop=None):
        """Start a new transient from a fresh operating point at the present source values and run it to
        until (s). The circuit and its mismatch draws stay as they were; step and limit (s) set the new
        run's print step and largest time step, else those of the deck's .tran line. stop (s) ends the new
        run, which can be resumed as far as that, else at the deck's own stop time. The plots of earlier
        runs are destroyed first."""
        if until <= 0:
            raise SimulationError(f"{self.path}: a restarted run must end after 0 s, not at {until:.6g} s")
        match = re.search(r"^\.tran\s+(\S+)\s+(\S+)", self.path.read_text(), re.M)
        if not match:
            raise SimulationError(f"{self.path} has no .tran line to restart")
        if stop is not None and stop < until:
            raise SimulationError(f"{self.path}: a run that stops at {stop:.6g} s cannot reach {until:.6g} s")

        end = f"{stop:.12g}" if stop is not None else match[2]
        command = f"tran {step if step else match[1]} {end}" + (f" 0 {limit:.6g}" if limit else "")
        self._clear()
        self._command(f"stop when time > {until:.12g}")
        self._command(command)
        self.started = True
        self.stop = stop
        reached = self.vector("time")[-1]
        if reached < until * (1 - 1e-9):
            raise SimulationError(f"{self.path}: the restarted transient stopped at {reached:.6g} s, short of {until:.6g} s")
        self.time = float(reached)

    def _clear(self):
        """Drop breakpoints and every plot but const before a new analysis.

        Each analysis makes a new plot and ngspice keeps the old ones, so a session of many runs would
        otherwise hold every run's vectors until it closes."""
        self._command("delete all")
        self._command("destroy all")

    def operating_point(self, names=("vcal",)):
        """Node voltages at the operating point for the present source values, as {name: value}."""
        self._clear()
        self._command("op")
        self.started = False
        return {name: float(self.vector(name)[0]) for name in names}

    def command(self, text):
        """Any control command, such as an alter of a source's pulse; its error stops the bench."""
        return self._command(text)

    def alter(self, source, value):
        """Set an independent source's DC value; it steps at the present time of the run."""
        self._command(f"alter {source} = {value:.6g}")

    def vector(self, name):
        """A copy of one vector of the run so far (a node name, or time)."""
        pointer = self.library.ngGet_Vec_Info(name.encode())
        if not pointer:
            raise SimulationError(f"{self.path}: no vector {name}")
        vector = pointer.contents
        if not vector.realdata or vector.length < 1:
            raise SimulationError(f"{self.path}: vector {name} holds no real values")
        values = np.ctypeslib.as_array(vector.realdata, shape=(vector.length,)).copy()
        if not np.all(np.isfinite(values)):
            raise SimulationError(f"{self.path}: vector {name} holds values that are not finite")
        return values

    def close(self):
        """Halt and remove the circuit so the next session starts clean."""
        try:
            self.library.ngSpice_Command(b"delete all")
            self.library.ngSpice_Command(b"destroy all")
            self.library.ngSpice_Command(b"remcirc")
        finally:
            self.started = False

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
