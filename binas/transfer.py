"""Static transfer figures from DC conversions."""

import numpy as np

FULL_SCALE = 1.6
CODES = 1024
LSB = FULL_SCALE / CODES
GAIN_RANGE = (0.8, 1.2)


def ideal(vin):
    """The continuous ideal transfer in codes: code 512 begins just above zero differential input."""
    return np.asarray(vin, float) / LSB + CODES / 2 - 0.5


def staircase(vin, codes):
    """Error after an offset and gain fit, offset and gain error of DC conversions.

    A conversion that never completed (code None) counts as an error of the whole code range, and
    so does a fitted gain outside GAIN_RANGE, because a free gain fit would pass a stuck, inverted
    or half-gain converter.
    """
    if len(vin) != len(codes) or len(vin) < 3:
        raise ValueError("a staircase needs at least three levels, each with its code")
    done = [(level, code) for level, code in zip(vin, codes) if code is not None]
    if len(done) < 3:
        raise ValueError("fewer than three conversions completed")
    level, code = (np.array(part, float) for part in zip(*done))
    slope, intercept = np.polyfit(ideal(level), code, 1)
    error = np.max(np.abs(code - (slope * ideal(level) + intercept)))
    if len(done) < len(codes) or not GAIN_RANGE[0] <= slope <= GAIN_RANGE[1]:
        error = float(CODES)
    return {"error_lsb": float(error), "offset_lsb": float(slope * ideal(0.0) + intercept - ideal(0.0)),
            "gain_error_pct": float((slope - 1) * 100)}


def straddles(vin, codes, targets=(256, 512, 768)):
    """Distances in LSB of the nearest levels below and above each target's transition.

    The transition of code k is where the fitted line crosses k - 0.5, so the distances follow the
    converter's own gain and offset. Returns the smallest and largest of the distances.
    """
    done = [(level, code) for level, code in zip(vin, codes) if code is not None]
    if len(done) < 3:
        raise ValueError("fewer than three conversions completed")
    level, code = (np.array(part, float) for part in zip(*done))
    slope, intercept = np.polyfit(ideal(level), code, 1)
    if slope <= 0:
        raise ValueError("the staircase does not rise, so it has no transitions")
    distances = []
    for target in targets:
        place = slope * ideal(level) + intercept - (target - 0.5)
        below, above = place[place < 0], place[place >= 0]
        if not len(below) or not len(above):
            raise ValueError(f"no level on both sides of the transition of code {target}")
        distances += [float(-below.max()), float(above.min())]
    return {"straddle_min_lsb": min(distances), "straddle_max_lsb": max(distances)}


def span(codes):
    """Largest minus smallest code; a missing conversion makes the span the whole range."""
    if not codes:
        raise ValueError("no conversion")
    if any(code is None for code in codes):
        return float(CODES)
    return float(max(codes) - min(codes))
