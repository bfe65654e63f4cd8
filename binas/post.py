"""Figures of the whole-converter benches, printed as name = value.

Usage: python3 -m binas.post staircase|sine64|ripple [waves file]
The waveform file defaults to waves.txt in $SIGNOFF_DIR, and vdd comes from $SIGNOFF_VDD.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import conversions, sinefit, transfer, waves

SIGNALS = ["clk", "done", "ready", "ring", "vin", *conversions.BITS]
COUNTS = {"staircase": 16, "sine64": 64, "ripple": 32}
SINE_CYCLES = 29 / 64


def last(found, count):
    """The last count conversions, which must all be in the run."""
    if len(found) < count:
        raise ValueError(f"the run holds {len(found)} whole conversions, not {count}")
    return found[-count:]


def timing(found):
    """Ring pulses per conversion and the last-bit margin, over every conversion."""
    margins = [item.margin for item in found if item.margin is not None and item.decisions == 10]
    figures = {"ring_pulses_min": min(item.ring_pulses for item in found),
               "ring_pulses_max": max(item.ring_pulses for item in found),
               "decisions_min": min(item.decisions for item in found)}
    if len(margins) == len(found):
        figures["last_bit_margin_ns"] = min(margins) * 1e9
    return figures


def figures(bench, table, vdd):
    found = last(conversions.decode(table, vdd), COUNTS[bench])
    codes = [item.code for item in found]
    result = {"conversions": len(found), "completed": sum(code is not None for code in codes)}
    result |= timing(found)
    if bench == "staircase":
        result |= transfer.staircase([item.vin for item in found], codes)
    elif bench == "ripple":
        result["code_span_lsb"] = transfer.span(codes)
        result["code_mean"] = float(np.mean([code for code in codes if code is not None])) if result["completed"] else math.nan
    else:
        # Place a lost conversion a whole range away, so that it costs SINAD
        filled = [code if code is not None else code_far(codes) for code in codes]
        result["sinad_db"] = sinefit.sinad_db(filled, SINE_CYCLES)
    return result


def code_far(codes):
    done = [code for code in codes if code is not None]
    return -transfer.CODES if not done or np.mean(done) > transfer.CODES / 2 else 2 * transfer.CODES


def main(argv):
    if len(argv) not in (1, 2) or argv[0] not in COUNTS:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    path = Path(argv[1]) if len(argv) == 2 else Path(os.environ["SIGNOFF_DIR"]) / "waves.txt"
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        print("binas.post: SIGNOFF_VDD is not set", file=sys.stderr)
        return 2
    print(f"binas.post: reading {path} for {argv[0]}", file=sys.stderr)
    try:
        result = figures(argv[0], waves.read(path, SIGNALS), vdd)
    except ValueError as error:
        print(f"Error: binas.post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
