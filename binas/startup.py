"""Figures of the start-up bench: codes after a VDD ramp, and the setup of every decision capture.

Usage: python3 -m binas.startup [waves file]
The waveform file defaults to startup.txt in $SIGNOFF_DIR. The supply comes from $SIGNOFF_VDD, and
the corner's process, temperature and supply pick the kit Liberty whose flip-flop setup bounds each
capture. The decision flip-flops, their kit cells and their clock and data nets are those that
scripts/logic_spice.py lists beside the gate view (build/logic/binas_logic_probes.spice).

A conversion counts once VDD is within 1 % of its level when CLK falls. For each capture, the margin
is the time from the rise of the flip-flop's D, the decision through its buffer, to the rise of its
gated ready, both at half the supply; the slack is that margin less the setup time of the
flip-flop's own kit cell in the Liberty at the clock's and D's measured 20-80 % transitions.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import waves
from .conversions import crossings
from .model import ROOT

PROBES = ROOT / "build" / "logic" / "binas_logic_probes.spice"
LIBERTY = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CONVERSIONS = 4
BITS = [f"d{index}" for index in range(10)]
# A decision belongs to the capture whose clock rises at most this long after it
DECISION_WINDOW = 1e-9


def probes(path=PROBES):
    """(output, clock net, data net, kit cell) of each decision flip-flop, from the generated probe list."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing (make gates writes it)")
    found = []
    for line in path.read_text().splitlines():
        if line.startswith("* capture "):
            words = line.split()
            if len(words) != 10 or words[4] != "cell" or words[6] != "clock" or words[8] != "data":
                raise ValueError(f"{path}: not a capture line: {line[:60]!r}")
            found.append((words[3], words[7], words[9], words[5]))
    if not found:
        raise ValueError(f"{path} lists no capture")
    return found


def liberty_file(process, temp, vdd, folder=LIBERTY):
    """The kit Liberty of the same process nearest in temperature, then in supply."""
    files = []
    for path in sorted(Path(folder).glob("sky130_fd_sc_hd__*.lib")):
        found = re.fullmatch(r"sky130_fd_sc_hd__(\w\w)_(n?)(\d+)C_(\d)v(\d\d)\.lib", path.name)
        if found and found.group(1) == process:
            corner_temp = -int(found.group(3)) if found.group(2) else int(found.group(3))
            files.append((abs(corner_temp - temp), abs(float(f"{found.group(4)}.{found.group(5)}") - vdd), path))
    if not files:
        raise ValueError(f"no kit Liberty of process {process} in {folder}")
    return min(files)[2]


def numbers(text):
    return [float(value) for value in re.findall(r"[-+]?\d+\.?\d*(?:e[-+]?\d+)?", text)]


def setup_table(path, flip_flop):
    """A flip-flop's setup for a rising D: (clock transitions, D transitions, values), all in s."""
    text = Path(path).read_text()
    cell = text.find(f'cell ("{flip_flop}")')
    pin = text.find('pin ("D")', cell)
    end = text.find('pin ("Q")', pin)
    if cell < 0 or pin < 0 or end < 0:
        raise ValueError(f"{path}: no pin D of {flip_flop}")
    for group in text[pin:end].split("timing ()")[1:]:
        if 'timing_type : "setup_rising"' not in group or 'related_pin : "CLK"' not in group:
            continue
        table = re.search(r'rise_constraint \("\w+"\) \{\s*index_1\("([^"]*)"\);\s*index_2\("([^"]*)"\);'
                          r'\s*values\(([^;]*)\);', group)
        if not table:
            break
        clock, data = numbers(table.group(1)), numbers(table.group(2))
        values = np.array(numbers(table.group(3))).reshape(len(clock), len(data))
        return np.array(clock) * 1e-9, np.array(data) * 1e-9, values * 1e-9
    raise ValueError(f"{path}: no rising setup of {flip_flop}'s D against CLK")


def setup_time(table, clock_slew, data_slew):
    """Bilinear interpolation of the setup table, held at its edges."""
    clock, data, values = table
    along_data = [np.interp(data_slew, data, row) for row in values]
    return float(np.interp(clock_slew, clock, along_data))


def transition(time, values, at, vdd):
    """20-80 % time of the rising edge that crosses half the supply at time at."""
    low = crossings(time, values, 0.2 * vdd, True)
    high = crossings(time, values, 0.8 * vdd, True)
    low, high = low[low <= at], high[high >= at]
    if not len(low) or not len(high):
        raise ValueError(f"the edge at {at * 1e9:.3f} ns has no 20 % or 80 % crossing")
    return high[0] - low[-1]


def windows(table, vdd):
    """(start, end) of each conversion that starts with VDD within 1 % of its level."""
    time = table["time"]
    falls = crossings(time, table["clk"], vdd / 2, False)
    rises = crossings(time, table["clk"], vdd / 2, True)
    found = []
    for start in falls:
        later = rises[rises > start]
        if len(later) and np.interp(start, time, table["vdd"]) > 0.99 * vdd:
            found.append((start, later[0]))
    if len(found) < CONVERSIONS:
        raise ValueError(f"the run holds {len(found)} whole conversions after the ramp, not {CONVERSIONS}")
    return found


def code_at(table, vdd, when):
    """DATA at time when, or None if DONE is low."""
    time = table["time"]
    if np.interp(when, time, table["done"]) < vdd / 2:
        return None
    return sum(int(np.interp(when, time, table[bit]) > vdd / 2) << index for index, bit in enumerate(BITS))


def captures(table, vdd, start, end, listed):
    """(margin, clock net, clock transition, D transition, kit cells) of each capture in one conversion.

    A capture is a rise of a gated clock inside the conversion. Its decision is the D of that clock's
    flip-flops that rose within DECISION_WINDOW before the edge and is still high at it; if none is,
    it is the first of them to rise within DECISION_WINDOW after the edge, which gives a negative
    margin. An edge that no D rises near captures no decision and is left out.
    """
    time = table["time"]
    groups, cells = {}, {}
    for _, clock, data, cell in listed:
        groups.setdefault(clock, set()).add(data)
        cells.setdefault((clock, data), set()).add(cell)
    found = []
    for clock, nets in sorted(groups.items()):
        edges = crossings(time, table[clock], vdd / 2, True)
        for edge in edges[(edges > start) & (edges < end)]:
            held, late = [], []
            for data in sorted(nets):
                rises = crossings(time, table[data], vdd / 2, True)
                falls = crossings(time, table[data], vdd / 2, False)
                before = rises[(rises > edge - DECISION_WINDOW) & (rises <= edge)]
                if len(before) and not np.any((falls > before[-1]) & (falls <= edge)):
                    held.append((before[-1], data))
                after = rises[(rises > edge) & (rises < edge + DECISION_WINDOW)]
                if len(after):
                    late.append((after[0], data))
            if not held and not late:
                continue
            rise, data = max(held) if held else min(late)
            found.append((edge - rise, clock, transition(time, table[clock], edge, vdd),
                          transition(time, table[data], rise, vdd), sorted(cells[clock, data])))
    return found


def figures(table, vdd, listed, setups):
    """Codes after the ramp and the least capture margin and slack over every conversion."""
    result = {}
    # Each bit's pair of flip-flops shares a clock; DATA[0]'s flip-flop has a clock of its own
    clocks = [clock for _, clock, _, _ in listed]
    pairs = {clock for clock in clocks if clocks.count(clock) == 2}
    codes, margins, slacks, decided = [], [], [], []
    for start, end in windows(table, vdd):
        codes.append(code_at(table, vdd, end - 0.3e-9))
        found = captures(table, vdd, start, end, listed)
        decided.append(len({clock for _, clock, _, _, _ in found if clock in pairs}))
        for margin, _, clock_slew, data_slew, flip_flops in found:
            margins.append(margin)
            slacks.append(margin - max(setup_time(setups[cell], clock_slew, data_slew) for cell in flip_flops))
    flagged = [code for code in codes if code is not None]
    result["conversions"] = len(codes)
    result["codes_unflagged"] = len(codes) - len(flagged)
    result["code_spread_lsb"] = max(flagged) - min(flagged) if flagged else 1024
    result["code_first"] = flagged[0] if flagged else -1
    result["decisions_min"] = min(decided)
    if not margins:
        raise ValueError("no decision capture was found after the ramp")
    result["capture_margin_min_ns"] = min(margins) * 1e9
    result["capture_slack_min_ns"] = min(slacks) * 1e9
    return result, codes


def read(path, listed):
    names = ["clk", "vdd", "done", *BITS] + sorted({f"xlogic.{net}" for _, clock, data, _ in listed
                                                    for net in (clock, data)})
    table = waves.read(path, names)
    for key in list(table):
        if key.startswith("xlogic."):
            table[key[len("xlogic."):]] = table.pop(key)
    return table


def main(argv):
    if len(argv) > 1:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    path = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", ".")) / "startup.txt"
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        process, temp = os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        print("binas.startup: SIGNOFF_VDD, SIGNOFF_PROCESS and SIGNOFF_TEMP must be set", file=sys.stderr)
        return 2
    print(f"binas.startup: reading {path}", file=sys.stderr)
    try:
        listed = probes()
        liberty = liberty_file(process, temp, vdd)
        print(f"binas.startup: flip-flop setup from {liberty.name}", file=sys.stderr)
        setups = {cell: setup_table(liberty, cell) for cell in sorted({cell for *_, cell in listed})}
        result, codes = figures(read(path, listed), vdd, listed, setups)
    except (ValueError, OSError) as error:
        print(f"Error: binas.startup: {error}", file=sys.stderr)
        return 1
    print("binas.startup: codes " + " ".join("none" if code is None else str(code) for code in codes),
          file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
