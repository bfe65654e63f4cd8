import math

import numpy as np
import pytest

from binas import align, sinefit, transfer

CYCLES = 29
CONVERSIONS = 64
SINE_HZ = 4.53125e6
PERIOD = 100e-9
PEAK = 0.8 * 10 ** -0.05
IDEAL_GAIN = 1 / transfer.LSB
GAIN = 1.01 * IDEAL_GAIN
OFFSET = 0.3
LIMIT_DB = 0.7


def sine64(phase_deg=17.0):
    """Differential inputs of the sine64 bench at its sampling edges.

    CLK falls at 35.25 ns and every period after, and the first conversion is a warm-up.
    """
    when = 35.25e-9 + PERIOD * (np.arange(CONVERSIONS) + 1)
    return PEAK * np.sin(2 * math.pi * SINE_HZ * when + math.radians(phase_deg))


def quantize(vin, gain=IDEAL_GAIN, offset=0.0):
    continuous = gain * np.asarray(vin) + transfer.ideal(0.0) + offset
    return np.clip(np.floor(continuous + 0.5), 0, transfer.CODES - 1)


def gaps(phase_deg):
    """SINAD gaps of the ideal quantizer against the 1 % gain, 0.3 LSB offset copy, before and after alignment."""
    vin = sine64(phase_deg)
    reference = quantize(vin)
    before = align.sinad_gap_db(reference, quantize(vin, GAIN, OFFSET), CYCLES)
    aligned = align.aligned_inputs(reference, CYCLES, GAIN, OFFSET)
    after = align.sinad_gap_db(reference, quantize(aligned, GAIN, OFFSET), CYCLES)
    print(f"phase {phase_deg:g} deg: {before:.2f} dB before alignment, {after:.2f} dB after")
    return before, after


def test_alignment_closes_the_gap():
    # Search the nearest phases, because at 17 degrees the copy misses the reference by only 0.29 dB
    search = [17.0] + [17.0 + sign * step for step in range(1, 6) for sign in (-1, 1)]
    shown = None
    for phase in search:
        before, after = gaps(phase)
        if before > LIMIT_DB:
            shown = phase
            break
    assert shown is not None, f"no phase in {search} shows a gap of more than {LIMIT_DB} dB before alignment"
    assert after <= LIMIT_DB
    assert gaps(17.0)[1] <= LIMIT_DB


def test_alignment_over_a_turn_of_phase():
    # Record the spread, because a 64-point fit leaves some phases outside the limit after alignment
    table = np.array([gaps(phase) for phase in np.arange(0.5, 360.0, 1.0)])
    over = np.sum(table > LIMIT_DB, axis=0)
    print(f"mean gap {table[:, 0].mean():.2f} dB before alignment, {table[:, 1].mean():.2f} dB after")
    print(f"over {LIMIT_DB} dB at {over[0]} phases before alignment and {over[1]} after, of {len(table)}")
    print(f"largest gap {table[:, 0].max():.2f} dB before alignment, {table[:, 1].max():.2f} dB after")
    assert table[:, 1].mean() < 0.6 * table[:, 0].mean()
    assert over[1] < over[0] / 3


def test_aligned_inputs_follow_the_reference():
    vin = sine64()
    aligned = align.aligned_inputs(quantize(vin), CYCLES, GAIN, OFFSET)
    landed = GAIN * aligned + OFFSET
    assert np.max(np.abs(landed - IDEAL_GAIN * vin)) < 0.25


def test_gap_is_the_same_in_either_order():
    vin = sine64()
    reference, other = quantize(vin), quantize(vin, GAIN, OFFSET)
    gap = align.sinad_gap_db(reference, other, CYCLES)
    assert gap == align.sinad_gap_db(other, reference, CYCLES)
    assert gap == pytest.approx(abs(sinefit.sinad_db(reference, CYCLES / CONVERSIONS)
                                    - sinefit.sinad_db(other, CYCLES / CONVERSIONS)))


def test_bad_alignment_inputs_fail():
    codes = quantize(sine64())
    with pytest.raises(ValueError, match="cycles"):
        align.aligned_inputs(codes, CYCLES / CONVERSIONS, GAIN, OFFSET)
    with pytest.raises(ValueError, match="gain"):
        align.aligned_inputs(codes, CYCLES, 0.0, OFFSET)
    with pytest.raises(ValueError):
        align.aligned_inputs(codes[:5], CYCLES, GAIN, OFFSET)
    with pytest.raises(ValueError):
        align.sinad_gap_db(codes, codes[:-1], CYCLES)
