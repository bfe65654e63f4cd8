"""IEEE 1241 sine fitting and SINAD."""

import math

import numpy as np


def fit3(samples, cycles):
    """Three-parameter fit at a known frequency, in cycles per sample: (a, b, c) of a cos + b sin + c."""
    samples = np.asarray(samples, float)
    phase = 2 * math.pi * cycles * np.arange(len(samples))
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones(len(samples))])
    solution, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return solution


def fit4(samples, cycles, rounds=30):
    """Four-parameter fit (IEEE 1241, 4.1.4.3): amplitude, phase, offset and frequency.

    Starts from the three-parameter fit at the given frequency. Returns a dict with amplitude,
    phase (of a cosine), offset, cycles (per sample) and residual (the samples less the fit).
    Raises ValueError for a record with no signal, a fit that does not converge within rounds,
    and a fit whose frequency leaves the start by half a bin or more.
    """
    samples = np.asarray(samples, float)
    if len(samples) < 8:
        raise ValueError(f"{len(samples)} samples are too few for a four-parameter fit")
    if not np.all(np.isfinite(samples)):
        raise ValueError("a sample is not a finite number")
    if np.ptp(samples) == 0:
        raise ValueError("the record is constant, so it holds no sine to fit")
    index = np.arange(len(samples))
    a, b, c = fit3(samples, cycles)
    omega = 2 * math.pi * cycles
    for _ in range(rounds):
        phase = omega * index
        basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones(len(samples)),
                                 index * (-a * np.sin(phase) + b * np.cos(phase))])
        (a, b, c, step), *_ = np.linalg.lstsq(basis, samples, rcond=None)
        omega += step
        if not math.isfinite(omega):
            raise ValueError("the four-parameter fit diverged")
        # Stop once the frequency step moves the last sample's phase by under 10 nrad
        # A fixed step bound sat below the rounding noise of the solve on some records.
        if abs(step) * len(samples) < 1e-8:
            break
    else:
        raise ValueError(f"the four-parameter fit did not converge in {rounds} rounds")
    found = omega / (2 * math.pi)
    if abs(found - cycles) * len(samples) >= 0.5:
        raise ValueError(f"the fitted frequency left its start by {abs(found - cycles) * len(samples):.3g} bins")
    phase = omega * index
    model = a * np.cos(phase) + b * np.sin(phase) + c
    return {"amplitude": math.hypot(a, b), "phase": math.atan2(-b, a), "offset": c,
            "cycles": found, "residual": samples - model}


def sinad_db(samples, cycles):
    """SINAD from the four-parameter fit: the fitted sine's rms over the residual's rms."""
    fit = fit4(samples, cycles)
    noise = math.sqrt(np.mean(fit["residual"] ** 2))
    if noise == 0:
        raise ValueError("the samples are an exact sine, so SINAD is unbounded")
    return 20 * math.log10(fit["amplitude"] / math.sqrt(2) / noise)
