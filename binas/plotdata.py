"""Series for the datasheet plots, read from a sign-off run's folders."""

import math
import re
from pathlib import Path

import numpy as np

from . import conversions, histogram, post, sinefit, transfer, waves

FOLDER = re.compile(r"^(?P<corner>[a-z][a-z0-9_]*?)(?:_spd_(?P<spd>[01]))?$")


class PlotError(ValueError):
    """A run folder that cannot give a plot's series."""


def run_vdd(folder):
    """The supply of a run, from the .param line that signoff wrote into its run.sp."""
    deck = Path(folder) / "run.sp"
    if not deck.is_file():
        raise PlotError(f"{deck}: no such deck")
    match = re.search(r"^\.param vdd=([-+0-9.eE]+)\s*$", deck.read_text(errors="replace"), re.MULTILINE)
    if not match:
        raise PlotError(f"{deck}: no .param vdd line")
    return float(match[1])


def corner_folders(bench_dir):
    """Run folders of a bench at its corners and modes, leaving out mismatch samples, in name order."""
    bench_dir = Path(bench_dir)
    if not bench_dir.is_dir():
        raise PlotError(f"{bench_dir}: no such bench folder")
    found = []
    for folder in sorted(bench_dir.iterdir()):
        match = FOLDER.match(folder.name)
        if folder.is_dir() and match and "_sample_" not in folder.name:
            found.append((match["corner"], None if match["spd"] is None else int(match["spd"]), folder))
    if not found:
        raise PlotError(f"{bench_dir}: no corner run folders")
    return found


def decoded(folder, bench):
    """The last conversions of a converter bench, as post counts them."""
    table = waves.read(Path(folder) / "waves.txt", post.SIGNALS)
    return post.last(conversions.decode(table, run_vdd(folder)), post.COUNTS[bench])


def staircase(vin, codes):
    """Levels, codes and the error after the offset and gain fit that the staircase figure uses."""
    if any(code is None for code in codes):
        raise PlotError("a staircase conversion did not complete")
    level, code = np.asarray(vin, float), np.asarray(codes, float)
    slope, intercept = np.polyfit(transfer.ideal(level), code, 1)
    return {"vin": level, "codes": code, "error": code - (slope * transfer.ideal(level) + intercept)}


def sine(codes, cycles=post.SINE_CYCLES, points=200):
    """Codes by the phase of their four-parameter fit, the fit over one period, the residual and SINAD.

    The phase is in cycles from 0 to 1, so the codes of a record that holds many periods fall onto
    one period of the fitted sine.
    """
    if any(code is None for code in codes):
        raise PlotError("a sine conversion did not complete")
    fit = sinefit.fit4(codes, cycles)
    index = np.arange(len(codes))
    phase = (fit["cycles"] * index + fit["phase"] / (2 * math.pi)) % 1.0
    fine = np.linspace(0, 1, points + 1)
    curve = fit["amplitude"] * np.cos(2 * math.pi * fine) + fit["offset"]
    return {"index": index, "codes": np.asarray(codes, float), "phase": phase, "fine": fine, "curve": curve,
            "residual": fit["residual"], "sinad_db": sinefit.sinad_db(codes, cycles)}


def model_folder(bench_dir, corner="tt"):
    """The first run folder of the model bench at a corner: the nominal run, else its first sample."""
    bench_dir = Path(bench_dir)
    if not bench_dir.is_dir():
        raise PlotError(f"{bench_dir}: no such bench folder")
    names = sorted(folder.name for folder in bench_dir.iterdir()
                   if folder.is_dir() and re.fullmatch(rf"{corner}(_sample_(\d+))?", folder.name))
    if not names:
        raise PlotError(f"{bench_dir}: no run folder at {corner}")
    names.sort(key=lambda name: (name != corner, int(name.rsplit("_", 1)[-1]) if name != corner else 0))
    return bench_dir / names[0]


def spectrum(codes, points=4096):
    """Power spectrum in dB below full scale of the model's coherent record, one-sided."""
    codes = np.asarray(codes, float)
    if len(codes) != points or np.any(codes < 0):
        raise PlotError(f"the model record holds {len(codes)} codes, {int(np.sum(codes < 0))} lost, not {points} whole ones")
    amplitude = np.abs(np.fft.rfft(codes - codes.mean())) / (len(codes) / 2)
    full = transfer.CODES / 2
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(np.maximum(amplitude, 1e-12) / full)
    return {"bin": np.arange(len(level)), "db": level}


def linearity(codes):
    """DNL and INL of the model's sine histogram by code, over codes 1 to 1022."""
    dnl, inl, missing = histogram.sine_dnl_inl(histogram.count_codes(np.asarray(codes)[np.asarray(codes) >= 0]))
    return {"code": np.arange(1, 1 + len(dnl)), "dnl": dnl, "inl": inl, "missing": missing}
