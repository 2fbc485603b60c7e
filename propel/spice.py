"""ngspice runs for the benches: one thread each, errors raised, results read back."""

import os
import re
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


def folder(path):
    path = Path(path)
    path.mkdir(parents=True, exist_ok=True)
    if "SPICE_USERINIT_DIR" not in os.environ:
        (path / ".spiceinit").write_text("\n".join(kit.SPICEINIT) + "\n")
    return path


def run(deck, workdir, name="run", minutes=30):
    """Run a deck's text in workdir. Returns (log text, {printed name: value}, cpu seconds)."""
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
    return text, values, cpu


def wrdata(path, names):
    """Read an ngspice wrdata file of vectors sharing one time axis, as {name: array} with 'time'."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 2 * len(names):
        raise SimulationError(f"{path} holds {table.shape[1]} columns, not {2 * len(names)} for {len(names)} vectors")
    data = {"time": table[:, 0]}
    for index, name in enumerate(names):
        data[name] = table[:, 2 * index + 1]
    return data


def deck(title, corner, body, blocks=None, assemblies=False, seed=None):
    """A whole deck: title, models, netlists and the bench's own lines."""
    parts = [title, kit.header(corner, seed), kit.netlist(blocks)]
    if assemblies:
        parts.append(kit.assemblies())
    parts.append(body)
    return "\n".join(parts).rstrip() + "\n.end\n"
