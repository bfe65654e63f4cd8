"""Figures of the whole-converter benches, printed as name = value.

Usage: python3 -m binas.post staircase|sine64|ripple|spd_change [waves file]
The waveform file defaults to waves.txt in $SIGNOFF_DIR; vdd and logic_ns come from $SIGNOFF_VDD
and $SIGNOFF_LOGIC_NS, and the routed logic's delays of the corner nearest logic_ns from the file
that the flow writes. After sine64 the model runs on the same sampling instants
(model_sinad_db, sinad_gap_db), with its parameters from this run's netlist and corner.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import align, conversions, model, sinefit, transfer, waves

SIGNALS = ["clk", "done", "ready", "ring", "vin", "up8", "dn8", "overlap", *conversions.BITS]
COUNTS = {"staircase": 16, "sine64": 64, "ripple": 32, "spd_change": 8}
SINE_CYCLES = 29 / 64
SINE64_CYCLES = 29


def last(found, count):
    """The last count conversions, which must all be in the run."""
    if len(found) < count:
        raise ValueError(f"the run holds {len(found)} whole conversions, not {count}")
    return found[-count:]


def timing(found, routed):
    """Ring pulses, last-bit margin, logic delay and DATA setup, over every conversion.

    routed holds the routed logic's rise arrivals in seconds from ready to up8 and to dn8.
    """
    margins = [item.margin for item in found if item.margin is not None]
    figures = {"ring_pulses_min": min(item.ring_pulses for item in found),
               "ring_pulses_max": max(item.ring_pulses for item in found),
               "decisions_min": min(item.decisions for item in found)}
    if len(margins) == len(found):
        figures["last_bit_margin_ns"] = min(margins) * 1e9
    # Hold the ready-to-driver delay at the logic's pins against the routed timing of that control
    ratios = [item.ready_to_drive / routed[item.first_driver] for item in found if item.ready_to_drive is not None]
    if len(ratios) == len(found):
        figures["ready_to_drive_ns"] = max(item.ready_to_drive for item in found) * 1e9
        figures["routed_drive_ns"] = max(routed[item.first_driver] for item in found) * 1e9
        figures["logic_delay_ratio_min"] = min(ratios)
        figures["logic_delay_ratio_max"] = max(ratios)
    setups = [item.data_setup for item in found if item.data_setup is not None]
    if setups:
        figures["data_setup_ns"] = min(setups) * 1e9
    return figures


def overlap_ns(table, vdd):
    """Time in ns during which some bit has both up and dn above half the supply, over the whole run.

    table["overlap"] is, at each time point, the larger over the bits of the lower of up and dn.
    """
    time, level = table["time"], table["overlap"]
    rises = conversions.crossings(time, level, vdd / 2, True)
    falls = conversions.crossings(time, level, vdd / 2, False)
    if level[0] > vdd / 2:
        rises = np.concatenate([[time[0]], rises])
    if level[-1] > vdd / 2:
        falls = np.concatenate([falls, [time[-1]]])
    return float(np.sum(falls - rises)) * 1e9


def figures(bench, table, vdd, routed):
    found = last(conversions.decode(table, vdd), COUNTS[bench])
    codes = [item.code for item in found]
    result = {"conversions": len(found), "completed": sum(code is not None for code in codes)}
    result |= timing(found, routed)
    result["drive_overlap_ns"] = overlap_ns(table, vdd)
    if bench == "staircase":
        result |= transfer.staircase([item.vin for item in found], codes)
        result |= transfer.straddles([item.vin for item in found], codes)
    elif bench == "spd_change":
        result |= after_changes(codes)
    elif bench == "ripple":
        result["code_span_lsb"] = transfer.span(codes)
        result["code_mean"] = float(np.mean([code for code in codes if code is not None])) if result["completed"] else math.nan
    else:
        # Place a lost conversion a whole range away, so that it costs SINAD
        filled = [code if code is not None else code_far(codes) for code in codes]
        result["sinad_db"] = sinefit.sinad_db(filled, SINE_CYCLES)
    return result


def after_changes(codes):
    """Codes that DONE flagged wrongly after SPD changes, against the first conversion.

    A conversion cut by an SPD change may be lost, but a flagged code must be right, and so
    must the last conversion.
    """
    reference = codes[0]
    if reference is None or codes[-1] is None:
        return {"wrong_codes": float(len(codes)), "last_error_lsb": float(transfer.CODES)}
    wrong = sum(code is not None and abs(code - reference) > 1 for code in codes)
    return {"wrong_codes": float(wrong), "last_error_lsb": float(abs(codes[-1] - reference))}


def run_header(folder):
    """The header of this run's deck: its lines up to the netlist's include."""
    lines = (folder / "run.sp").read_text().split("\n")
    ends = [index for index, line in enumerate(lines) if re.match(r"\.include\s+cells\.spice\s*$", line)]
    if not ends:
        raise ValueError(f"{folder / 'run.sp'} has no '.include cells.spice' line after its header")
    path = folder / "model" / "header.spice"
    path.write_text("\n".join(lines[:ends[0]]) + "\n")
    return path


def agreement(codes):
    """The model's SINAD on the transistor run's sampling instants, devices silent on both sides.

    The model's parameters come from this run's own netlist at its corner, and the inputs are the
    transistor codes' four-parameter fit mapped through the model's own gain and offset, so both
    quantize the same points.
    """
    folder = Path(os.environ["SIGNOFF_DIR"])
    (folder / "model").mkdir(exist_ok=True)
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    header = Path(os.environ.get("SIGNOFF_HEADER", ""))
    if not header.is_file():
        header = run_header(folder)
    references = [float(os.environ[name]) for name in ("SIGNOFF_VREFP", "SIGNOFF_VREFN", "SIGNOFF_VCM")]
    found = model.block_parameters(header, netlist, folder / "model", float(os.environ["SIGNOFF_LOGIC_NS"]),
                                   float(os.environ["SIGNOFF_TEMP"]), silent=True)
    parameters = folder / "model" / "binas.params"
    model.write_parameters(found, parameters)
    gain, offset = model.transfer_line(found, *references)
    inputs = folder / "model" / "sine64.inputs"
    inputs.write_text("".join(f"{value:.12g}\n" for value in align.aligned_inputs(codes, SINE64_CYCLES, gain, offset)))
    found_codes = model.fill_lost(model.run(parameters, folder / "model", "sine64", len(codes), 1, inputs=inputs))
    return {"model_sinad_db": sinefit.sinad_db(found_codes, SINE_CYCLES),
            "sinad_gap_db": align.sinad_gap_db(codes, found_codes, SINE64_CYCLES),
            "model_gain_codes_per_v": gain, "model_offset_codes": offset}


def code_far(codes):
    done = [code for code in codes if code is not None]
    return -transfer.CODES if not done or np.mean(done) > transfer.CODES / 2 else 2 * transfer.CODES


def main(argv):
    if len(argv) not in (1, 2) or argv[0] not in COUNTS:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    path = Path(argv[1]) if len(argv) == 2 else Path(os.environ["SIGNOFF_DIR"]) / "waves.txt"
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    logic_ns = float(os.environ.get("SIGNOFF_LOGIC_NS", "nan"))
    if not math.isfinite(vdd) or not math.isfinite(logic_ns):
        print("binas.post: SIGNOFF_VDD and SIGNOFF_LOGIC_NS must be set", file=sys.stderr)
        return 2
    print(f"binas.post: reading {path} for {argv[0]}", file=sys.stderr)
    try:
        delays = model.routed_delays(logic_ns)
        routed = {name: delays[f"{name}_rise"] for name in ("up8", "dn8")}
        table = waves.read(path, SIGNALS)
        result = figures(argv[0], table, vdd, routed)
    except (ValueError, RuntimeError, KeyError) as error:
        print(f"Error: binas.post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    if argv[0] == "staircase":
        # The codes go to the log, for comparing runs of the same levels at other settings
        found = last(conversions.decode(waves.read(path, SIGNALS), vdd), COUNTS["staircase"])
        print("binas.post: codes " + " ".join(str(item.code) for item in found), file=sys.stderr)
    if argv[0] == "sine64":
        codes = [item.code for item in last(conversions.decode(table, vdd), COUNTS["sine64"])]
        print("binas.post: running the model on the same sampling instants", file=sys.stderr)
        try:
            agreed = agreement([code if code is not None else code_far(codes) for code in codes])
        except (ValueError, RuntimeError, KeyError, OSError) as error:
            print(f"Error: binas.post: model agreement: {error}", file=sys.stderr)
            return 1
        for name, value in agreed.items():
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
