"""Reading the waveform records that the benches write with ngspice's wrdata."""

import math
import os
from pathlib import Path

import numpy as np


class RecordError(RuntimeError):
    """A record that is missing, empty or cannot be read. The message names the file."""


def read_wrdata(path, names=None):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name.

    The first column is the scale (time). Names are lower case. Every requested name must be present.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: record missing")
    lines = [line for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if len(lines) < 3:
        raise RecordError(f"{path}: record empty or shorter than two samples")
    header = lines[0].split()
    if not header or _is_number(header[0]):
        raise RecordError(f"{path}: no header of vector names (set wr_vecnames)")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise RecordError(f"{path}: line {number} has {len(words)} columns, the header {len(header)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise RecordError(f"{path}: line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in row):
            raise RecordError(f"{path}: line {number} holds a value that is not finite")
        rows.append(row)
    table = np.array(rows)
    columns = {name.lower(): table[:, index] for index, name in enumerate(header)}
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise RecordError(f"{path}: the scale column does not rise")
    columns["time"] = time
    for name in names or []:
        if name.lower() not in columns:
            raise RecordError(f"{path}: no vector {name}")
    return columns


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def setting(name):
    """A value that signoff hands a post script in its environment; a run by hand must set it too."""
    value = os.environ.get(name)
    if value is None or not value.strip():
        raise RecordError(f"the environment gives no {name}")
    return value
