"""Static transfer figures from DC conversions."""

import numpy as np

FULL_SCALE = 1.6
CODES = 1024
LSB = FULL_SCALE / CODES


def ideal(vin):
    """The continuous ideal transfer in codes: code 512 begins just above zero differential input."""
    return np.asarray(vin, float) / LSB + CODES / 2 - 0.5


def staircase(vin, codes):
    """Error after an offset and gain fit, offset and gain error of DC conversions.

    A conversion that never completed (code None) counts as an error of the whole code range.
    """
    if len(vin) != len(codes) or len(vin) < 3:
        raise ValueError("a staircase needs at least three levels, each with its code")
    done = [(level, code) for level, code in zip(vin, codes) if code is not None]
    if len(done) < 3:
        raise ValueError("fewer than three conversions completed")
    level, code = (np.array(part, float) for part in zip(*done))
    slope, intercept = np.polyfit(ideal(level), code, 1)
    error = np.max(np.abs(code - (slope * ideal(level) + intercept)))
    if len(done) < len(codes):
        error = float(CODES)
    return {"error_lsb": float(error), "offset_lsb": float(slope * ideal(0.0) + intercept - ideal(0.0)),
            "gain_error_pct": float((slope - 1) * 100)}


def span(codes):
    """Largest minus smallest code; a missing conversion makes the span the whole range."""
    if not codes:
        raise ValueError("no conversion")
    if any(code is None for code in codes):
        return float(CODES)
    return float(max(codes) - min(codes))
