"""Running ngspice on a deck that the model bench writes, and reading what it printed."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ERROR = re.compile(r"(?mi)^\s*(error|fatal)\b|failed!|simulation\(s\) aborted|timestep too small")


class SimulationFailed(Exception):
    pass


def header():
    """The lines that give a deck the run's models, corner and cells."""
    try:
        return [f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
    except KeyError as missing:
        raise SimulationFailed(f"{missing} is not set; the model bench runs under signoff") from None


def run(folder, name, text, timeout=1800):
    """Writes NAME.sp in folder, runs it, and returns the log; any error fails."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationFailed(f"{name} ran over {timeout} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SimulationFailed(f"ngspice exited with {done.returncode} on {name}; see {folder}/{name}.log")
    if ERROR.search(log):
        raise SimulationFailed(f"ngspice reported an error or a failed measure in {name}")
    return log


def value(log, name):
    """The one number printed as 'name = number'."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise SimulationFailed(f"expected one {name}, found {len(found)}")
    try:
        number = float(found[0])
    except ValueError:
        raise SimulationFailed(f"{name} is not a number: {found[0]}") from None
    if not np.isfinite(number):
        raise SimulationFailed(f"{name} is {found[0]}")
    return number


def values(log, names):
    return np.array([value(log, name) for name in names])


def waveform(path):
    """Time and value columns that wrdata wrote, with time rising."""
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise SimulationFailed(f"can't read {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] < 2 or len(data) < 10:
        raise SimulationFailed(f"{path} holds no waveform")
    time, level = data[:, 0], data[:, 1]
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(level)):
        raise SimulationFailed(f"{path} is not a waveform in time order")
    return time, level
