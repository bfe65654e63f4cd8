"""Waveform files written by ngspice's wrdata."""

import math
import re
from pathlib import Path

import numpy as np


NUMBER = re.compile(r"[-+]?\d\.\d+e[-+]\d+")


class WaveError(ValueError):
    """A waveform file that cannot be trusted."""


def read(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name.

    Every requested name must be present, every row complete, every value in wrdata's exponent
    form, and time must rise. A file that does not end in a line break was cut while written.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform file")
    text = path.read_text(errors="replace")
    if not text.endswith("\n"):
        raise WaveError(f"{path}: the last line has no line break, so the file was cut")
    lines = text.splitlines()
    if len(lines) < 3:
        raise WaveError(f"{path}: {len(lines)} lines, too short to hold a waveform")
    header = [re.sub(r"^v\((.*)\)$", r"\1", word.lower()) for word in lines[0].split()]
    if not header or header[0] != "time":
        raise WaveError(f"{path}: the first column is not time (header {lines[0][:60]!r})")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise WaveError(f"{path}: no column for {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise WaveError(f"{path}:{number}: {len(words)} values where the header has {len(header)}")
        if not all(NUMBER.fullmatch(word) for word in words):
            raise WaveError(f"{path}:{number}: a value that is not a number in exponent form")
        values = [float(word) for word in words]
        if not all(math.isfinite(value) for value in values):
            raise WaveError(f"{path}:{number}: a value that is not finite")
        rows.append(values)
    table = np.array(rows)
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveError(f"{path}: time does not rise")
    columns = {"time": time}
    for name in names:
        columns[name] = table[:, header.index(name.lower())]
    return columns
