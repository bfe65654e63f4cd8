"""Conversions decoded from a whole-converter transient."""

import dataclasses

import numpy as np

BITS = [f"d{index}" for index in range(9, -1, -1)]


@dataclasses.dataclass
class Conversion:
    """One conversion window, from CLK falling to the next CLK rising."""

    start: float
    end: float
    code: int = None
    vin: float = None
    last_decision: float = None
    decisions: int = 0
    ring_pulses: int = 0

    @property
    def margin(self):
        """Time from the last decision to the next track phase, in seconds."""
        return None if self.last_decision is None else self.end - self.last_decision


def crossings(time, values, level, rising):
    """Times at which values cross level in one direction, linearly interpolated."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def at(time, values, when):
    return float(np.interp(when, time, values))


def decode(waves, vdd):
    """Every conversion whose window lies wholly in the run.

    waves holds time, clk, done, ready, ring, vin and d9 to d0. A conversion without a DONE
    rising edge in its window has code None.
    """
    time, half = waves["time"], vdd / 2
    falls = crossings(time, waves["clk"], half, False)
    rises = crossings(time, waves["clk"], half, True)
    if len(falls) == 0:
        raise ValueError("CLK never falls, so no conversion started")
    done = crossings(time, waves["done"], half, True)
    ready = crossings(time, waves["ready"], half, True)
    ring = crossings(time, waves["ring"], half, True)
    found = []
    for start in falls:
        later = rises[rises > start]
        if len(later) == 0:
            break
        item = Conversion(float(start), float(later[0]), vin=at(time, waves["vin"], start))
        inside = lambda edges: edges[(edges > item.start) & (edges < item.end)]
        decisions = inside(ready)
        item.decisions, item.ring_pulses = len(decisions), len(inside(ring))
        if len(decisions):
            item.last_decision = float(decisions[-1])
        flags = inside(done)
        if len(flags):
            item.code = sum(int(at(time, waves[bit], flags[0]) > half) << (9 - place) for place, bit in enumerate(BITS))
        found.append(item)
    if not found:
        raise ValueError("no whole conversion window in the run")
    return found
