"""Input alignment of two quantizers."""

import numpy as np

from . import sinefit, transfer


def per_sample(count, cycles):
    """Cycles a sample from cycles in a record of count samples."""
    if not 1 <= cycles < count / 2:
        raise ValueError(f"{cycles} cycles in {count} samples is not a sine record, where cycles counts the cycles in the whole record")
    return cycles / count


def aligned_inputs(codes, cycles, gain_codes_per_volt, offset_codes):
    """Differential inputs in volts that bring another quantizer onto the fitted sine of codes.

    The other quantizer's continuous transfer is gain_codes_per_volt * vin + offset_codes plus the
    ideal code at zero input, and its code k spans k - 0.5 to k + 0.5. cycles counts the sine's
    cycles in the record.
    """
    codes = np.asarray(codes, float)
    if not gain_codes_per_volt > 0:
        raise ValueError(f"a gain of {gain_codes_per_volt} codes per volt cannot be inverted")
    fit = sinefit.fit4(codes, per_sample(len(codes), cycles))

    # Map the fitted sine through the other quantizer's inverse transfer
    fitted = codes - fit["residual"]
    return (fitted - transfer.ideal(0.0) - offset_codes) / gain_codes_per_volt


def sinad_gap_db(reference_codes, other_codes, cycles):
    """Absolute difference of the two records' SINADs, in dB."""
    if len(reference_codes) != len(other_codes):
        raise ValueError(f"records of {len(reference_codes)} and {len(other_codes)} codes cannot be compared")
    step = per_sample(len(reference_codes), cycles)
    return abs(sinefit.sinad_db(reference_codes, step) - sinefit.sinad_db(other_codes, step))
