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
    ready_to_drive: float = None
    first_driver: str = None
    data_setup: float = None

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


def first_move(waves, half, ready, end):
    """Delay from the first ready to the first rise of a bit-8 driver control, and that control's name.

    Exactly one of up8 and dn8 rises after D9.
    """
    time = waves["time"]
    moves = []
    for name in ("up8", "dn8"):
        moves += [(edge, name) for edge in crossings(time, waves[name], half, True) if ready < edge < end][:1]
    if not moves:
        return None, None
    edge, name = min(moves)
    return edge - ready, name


def setup(waves, half, start, flag, end):
    """Time from the last DATA pin change to DONE rising; negative if a pin changes after DONE."""
    time, changes = waves["time"], []
    for bit in BITS:
        for rising in (True, False):
            changes += [edge for edge in crossings(time, waves[bit], half, rising) if start < edge < end]
    late = [edge for edge in changes if edge > flag]
    if late:
        return flag - max(late)
    early = [edge for edge in changes if edge <= flag]
    return flag - max(early) if early else None


def decode(waves, vdd):
    """Every conversion whose window lies wholly in the run.

    waves holds time, clk, done, ready, ring, vin, up8, dn8 and d9 to d0.
    A conversion without a DONE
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
        # Take D0 as the tenth decision, so that a spare ring pulse after it does not count
        if len(decisions) >= 10:
            item.last_decision = float(decisions[9])
        if len(decisions):
            item.ready_to_drive, item.first_driver = first_move(waves, half, decisions[0], item.end)
        flags = inside(done)
        if len(flags):
            item.code = sum(int(at(time, waves[bit], flags[0]) > half) << (9 - place) for place, bit in enumerate(BITS))
            item.data_setup = setup(waves, half, item.start, flags[0], item.end)
        found.append(item)
    if not found:
        raise ValueError("no whole conversion window in the run")
    return found
