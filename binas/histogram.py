"""Sine-histogram linearity."""

import math
import re
from pathlib import Path

import numpy as np

CODES = 1024
MIN_SAMPLES = 10 * CODES
INTEGER = re.compile(r"[-+]?[0-9]+")


def check_counts(counts):
    """The histogram as an integer array, or ValueError with the reason it cannot be used."""
    values = np.asarray(counts)
    if values.ndim != 1 or len(values) != CODES:
        raise ValueError(f"a histogram needs {CODES} counts, one a code, not {values.size}")
    if values.dtype.kind not in "iuf":
        raise ValueError("a count is not a number")
    if values.dtype.kind == "f" and not np.all(np.isfinite(values) & (values == np.round(values))):
        raise ValueError("a count is not a whole number")
    values = values.astype(np.int64)
    if np.any(values < 0):
        raise ValueError(f"code {int(np.argmax(values < 0))} has a negative count")
    total = int(values.sum())
    if total < MIN_SAMPLES:
        raise ValueError(f"{total} samples are too few for a histogram, which needs {MIN_SAMPLES}")
    if values[0] == 0 or values[-1] == 0:
        raise ValueError("an end code has no hit, so the sine did not overdrive the range")
    if values.max() > total / 2:
        raise ValueError(f"code {int(values.argmax())} holds most of the samples, so the record is no sine")
    return values


def transitions(counts):
    """Transition levels in codes, from code 1 to the top code, placed on the ideal end transitions.

    The sine's offset and amplitude come from the end-code counts, so that the lowest transition
    sits at 0.5 and the highest at CODES - 1.5.
    """
    total = counts.sum()
    low = math.cos(math.pi * counts[0] / total)
    high = math.cos(math.pi * counts[-1] / total)
    amplitude = (CODES - 2) / (low + high)
    offset = 0.5 + amplitude * low
    below = np.cumsum(counts)[:-1] / total
    return offset - amplitude * np.cos(math.pi * below)


def sine_dnl_inl(counts, first=1, last=CODES - 2):
    """DNL and end-point INL in LSB of codes first to last, and how many of them had no hit.

    Widths are normalised to their mean over first..last. INL is taken at each code's lower
    transition against the line through the lower transition of first and the upper one of last.
    """
    counts = check_counts(counts)
    if not 1 <= first < last <= CODES - 2:
        raise ValueError(f"codes {first} to {last} are not inside 1 to {CODES - 2}")
    levels = transitions(counts)

    # Take codes first..last, whose edges are levels first-1..last
    edges = levels[first - 1:last + 1]
    width = (edges[-1] - edges[0]) / (last - first + 1)
    dnl = np.diff(edges) / width - 1
    inl = (edges[:-1] - edges[0]) / width - np.arange(last - first + 1)
    missing = int(np.sum(counts[first:last + 1] == 0))
    return dnl, inl, missing


def read_codes(path):
    """Codes of a record file, one integer from 0 to CODES - 1 a line."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such code record")
    text = path.read_text(errors="replace")
    if not text:
        raise ValueError(f"{path}: the code record is empty")
    if not text.endswith("\n"):
        raise ValueError(f"{path}: the last line has no line break, so the record was cut")
    codes = []
    for number, line in enumerate(text.splitlines(), start=1):
        word = line.strip()
        if not INTEGER.fullmatch(word):
            raise ValueError(f"{path}:{number}: {line[:40]!r} is not a code")
        code = int(word)
        if not 0 <= code < CODES:
            raise ValueError(f"{path}:{number}: code {code} is outside 0 to {CODES - 1}")
        codes.append(code)
    return np.array(codes)


def count_codes(codes):
    """The per-code histogram of a record."""
    codes = np.asarray(codes)
    if codes.dtype.kind not in "iu":
        raise ValueError("a record must hold integer codes")
    if codes.size == 0 or codes.min() < 0 or codes.max() >= CODES:
        raise ValueError(f"a record must hold codes from 0 to {CODES - 1}")
    return np.bincount(codes, minlength=CODES)


def largest(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, float)
    if values.size == 0:
        raise ValueError("no value to pick from")
    return float(values.flat[np.argmax(np.abs(values))])
