"""Batch ngspice runs and the tables they write."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    pass


# Lines that make a run worthless; a failed measure is among them, because
# ngspice keeps the old value of a measure that found nothing. A singular
# matrix met during gmin or source stepping is not, because ngspice goes on to
# the next stepping method and aborts the analysis only if that fails too.
FATAL = re.compile(
    r"^\s*(error\b|fatal\b)|error:|simulation\(s\) aborted|timestep too small|"
    r"no such vector|unable to open|iteration limit reached|failed!|cannot open|"
    r"is not a valid .* line|undefined parameter|too (few|many) parameters|"
    r"could not find a valid modelname|unknown subckt",
    re.I | re.M,
)


def run(deck_text, folder, name="run", timeout=1800, outputs=()):
    """Run one deck in batch mode in folder and return its log text.

    Files named in outputs are removed first and must exist afterwards, so a
    table left by an earlier run is never read as this run's result.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice ran past {timeout} s on {deck}") from error
    text = done.stdout + done.stderr
    log.write_text(text)
    bad = [line.strip() for line in text.splitlines() if FATAL.search(line)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed on {deck} (exit {done.returncode}): " + "; ".join(bad[:3]))
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise SimulationError(f"ngspice wrote no {', '.join(missing)} from {deck}")
    return text


def read_table(path, columns):
    """Read a wrdata file of `columns` data vectors as an array of shape (rows, columns).

    wrdata writes a scale column before each vector, so a file of n vectors
    has 2n numbers a row, or 3n for complex data. Only the data columns are
    returned, as complex numbers where the file is complex.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise SimulationError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from error
    if not rows:
        raise SimulationError(f"{path} holds no data")
    width = {len(row) for row in rows}
    if len(width) != 1:
        raise SimulationError(f"{path}: rows of different lengths {sorted(width)}")
    data = np.array(rows)
    if data.shape[1] == 2 * columns:
        step = 2
        values = data[:, 1::2]
    elif data.shape[1] == 3 * columns:
        step = 3
        values = data[:, 1::3] + 1j * data[:, 2::3]
    else:
        raise SimulationError(f"{path}: {data.shape[1]} numbers a row, not a table of {columns} vectors")

    # Six numbers a row fit three real vectors and two complex ones alike;
    # only the repeated scale column tells them apart.
    scales = data[:, ::step]
    if not np.allclose(scales, scales[:, :1], rtol=1e-9, atol=0):
        raise SimulationError(f"{path}: scale columns disagree, not a table of {columns} "
                              f"{'complex' if step == 3 else 'real'} vectors")
    if not np.all(np.isfinite(values)):
        raise SimulationError(f"{path}: holds a value that is not finite")
    return data[:, 0], values


def printed(text, name):
    """The last value that a deck printed as 'name = number'."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text)
    if not found:
        raise SimulationError(f"the run printed no value of {name}")
    return float(found[-1])
