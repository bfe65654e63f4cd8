"""Binas datasheet from a sign-off run.

Usage: python3 -m binas.datasheet --run LABEL [--signoff DIR] [--project DIR] [--out FILE]
"""

import argparse
import struct
import sys
import zlib
from pathlib import Path

from . import runs

CONFIGS = {"binas": "signoff/binas.toml", "binas_cdac": "signoff/binas_cdac.toml"}
PLOTS = [
    ("staircase.png", "DC staircase codes at every corner and mode, with their error after the offset and gain fit (extracted array)"),
    ("sine64.png", "The 64 codes of the sine64 bench at tt against their four-parameter fit, with the residual (extracted array)"),
    ("model_spectrum.png", "Spectrum of the 4096-sample record in fast mode at tt (model)"),
    ("model_linearity.png", "DNL and INL from the sine histogram at tt (model)"),
]

# Locked rows of the specification whose text says less than the bench measures: the datasheet
# prints these descriptions in place of the limits file's
DESCRIPTIONS = {
    "power_fast": "Supply plus reference power, fast mode at 10 MS/s: the sum over VDD, VREFP, VREFN and VCM of "
                  "each pin's |V*I|, averaged over whole conversions (the magnitude of each pin's average)",
    "power_slow": "Supply plus reference power, low-power mode at 1 MS/s: the sum over VDD, VREFP, VREFN and VCM "
                  "of each pin's |V*I|, averaged over whole conversions (the magnitude of each pin's average)",
}

# Rows whose figures the datasheet takes from another row of the same run, which it then leaves
# out, with the description that the figures bear: the model's weights leave out what hangs on the
# top plates, so the gain_error row gives the converter's own gain error on transistors
FIGURES_FROM = {
    "gain_error": ("gain_error_staircase",
                   "Untrimmed gain error, reported only: the DC staircase's offset and gain fit"),
}


def number(value):
    """A figure with three significant digits and no exponent."""
    if value == 0:
        return "0"
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    if abs(value) < 1e-3:
        return "< 0.001" if value > 0 else "> -0.001"
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.3g}"


def markdown(text):
    """Text for a table cell, with the pipes and asterisks of formulas such as |V*I| escaped."""
    return text.replace("\\", "\\\\").replace("|", "\\|").replace("*", "\\*")


def worst(spec, values):
    """The worst of several values against the row's limit; a row without one has no worst."""
    if spec.maximum is not None:
        return max(values)
    if spec.minimum is not None:
        return min(values)
    return None


def group(spec, items):
    """One mode's figure at one corner: a single value, the worst of seeds, or a 3-sigma range."""
    values = [item.value for item in items]
    if any(item.statistic for item in items):
        return f"{number(min(values))} to {number(max(values))}"
    if len(items) == 1:
        return number(values[0])
    if any(item.sample is None for item in items):
        raise runs.RunError(f"row {spec.name}: {len(items)} values at one place without sample numbers")
    pick = worst(spec, values)
    if pick is None:
        return f"{number(min(values))} to {number(max(values))} over {len(items)}"
    return f"{number(pick)} worst of {len(items)}"


def cell(row, corner):
    """A row's figure at a corner; fast mode first where both modes were run."""
    items = [item for item in row.values if item.corner == corner]
    if not items:
        return ""
    modes = sorted({item.spd for item in items}, key=lambda spd: -1 if spd is None else -spd)
    return ", ".join(group(row.spec, [item for item in items if item.spd == spd]) for spd in modes)


def limit(row):
    unit = f" {row.spec.unit}" if row.spec.unit else ""
    if row.spec.minimum is None and row.spec.maximum is None:
        return f"reported{',' + unit if unit else ''}"
    return f"{row.limit}{unit}"


def status(row, pending_key):
    state = "open" if row.state != "met" and pending_key else row.state
    return f"{state} (stretch)" if row.spec.stretch else state


def ordered_corners(config):
    return sorted(config.corners, key=lambda corner: corner["vdd"])


def corner_table(config):
    lines = ["| Corner | Process | VDD | Temperature | Resistors | Capacitors |", "|---|---|---|---|---|---|"]
    for corner in ordered_corners(config):
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C "
                     f"| {corner.get('res', 'typical')} | {corner.get('cap', 'typical')} |")
    return lines


def donors(rows):
    """Each row that lends its figures to another (FIGURES_FROM), by the name of the row it serves.

    A run that holds the serving row but not its donor fails, so that no row prints figures that
    its description does not bear.
    """
    by_name = {row.spec.name: row for row in rows}
    found = {}
    for name, (donor, _) in FIGURES_FROM.items():
        if name not in by_name:
            continue
        if donor not in by_name:
            raise runs.RunError(f"row {name}: its figures come from row {donor}, which the run lacks")
        found[name] = by_name[donor]
    return found


def row_table(config, rows, pending):
    names = [corner["name"] for corner in ordered_corners(config)]
    lines = [f"| Row | Description | Limit | {' | '.join(names)} | Source | Bench | Status |",
             "|---|---|---|" + "---|" * len(names) + "---|---|---|"]
    lent = donors(rows)
    lenders = {donor.spec.name for donor in lent.values()}
    for row in rows:
        if row.spec.name in lenders:
            continue
        shown = lent.get(row.spec.name, row)
        key = f"{config.name}:spec:{shown.spec.name}"
        if row.spec.name in lent:
            text = FIGURES_FROM[row.spec.name][1]
        else:
            text = DESCRIPTIONS.get(row.spec.name, row.spec.about[0].upper() + row.spec.about[1:])
        figures = " | ".join(cell(shown, name) for name in names)
        lines.append(f"| {row.spec.name} | {markdown(text)} | {limit(row)} | {figures} | {shown.source} | {shown.spec.bench} "
                     f"| {status(shown, key in pending)} |")
    return lines


def open_rows(loaded, pending):
    """Rows that the run shows unmet, with the reason from the pending list."""
    found, unlisted = [], []
    for config, rows, _ in loaded:
        for row in rows:
            # A row with no limit is "measured" and is never open
            if row.state in ("met", "measured") or row.spec.stretch:
                continue
            key = f"{config.name}:spec:{row.spec.name}"
            figure = f"{row.worst} {row.spec.unit} at {row.where}".strip() if row.state == "missed" else "not measured"
            reason = pending.get(key)
            if reason is None:
                unlisted.append(key)
                reason = "not in signoff/pending"
            found.append(f"| {row.spec.name} | {figure} | {reason} |")
    return found, unlisted


def open_parts(pending):
    """Parts still to build: the keys of the pending list that signoff does not read."""
    return [f"| {key} | {reason} |" for key, reason in pending.items() if ":" not in key]


def png_text(path):
    """The text chunks of a PNG file."""
    data = Path(path).read_bytes()
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise runs.RunError(f"{path}: not a PNG file")
    chunks, place = {}, 8
    while place + 8 <= len(data):
        length, kind = struct.unpack(">I4s", data[place:place + 8])
        body = data[place + 8:place + 8 + length]
        if kind == b"tEXt":
            key, _, value = body.partition(b"\0")
            chunks[key.decode("latin-1")] = value.decode("latin-1")
        elif kind == b"zTXt":
            key, _, rest = body.partition(b"\0")
            chunks[key.decode("latin-1")] = zlib.decompress(rest[1:]).decode("latin-1")
        elif kind == b"IEND":
            break
        place += 12 + length
    return chunks


def plots(doc, label):
    lines, missing = [], []
    for name, caption in PLOTS:
        path = doc / name
        if not path.is_file():
            missing.append(name)
            continue
        made = png_text(path).get("Source", "")
        note = "" if made == label else f" (drawn from {made or 'an unnamed run'}, not from the run above)"
        lines += [f"![{caption}]({name})", "", f"{caption}{note}.", ""]
    lines += ["![The drawn CDAC array, P side left and N side right](cdac_layout.png)", "",
              "The drawn CDAC array, P side left and N side right, from its layout.", ""]
    if missing:
        lines += [f"Not drawn from this run: {', '.join(missing)}.", ""]
    return lines


INTRO = """\
Binas is a 10-bit differential SAR ADC hard IP for the SKY130 process, the monitor converter of an
optical-transceiver chip. It converts at 10 MS/s in fast mode and at 1 MS/s in low-power mode, from
a supply of 1.62 to 1.98 V over -40 to 85 C. Full scale is 1.6 Vpp differential around 0.8 V, set by
VREFP = 1.2 V and VREFN = 0.4 V. Because the gain error is positive (row gain_error), codes 0 and
1023 are reached before +-0.8 V.

The input is sampled on the top plates of two split-capacitor arrays of cap_mim_m3_1 units through
bootstrapped NMOS switches, with every bottom plate at VCM. The first decision needs no DAC move,
so a 9-bit array a side gives 10 bits. A StrongARM comparator makes the ten decisions, timed by a
gated current-starved ring oscillator that runs only during the conversion, and the SAR logic
moves one capacitor of each side to opposite references after each decision.

This file is generated by `make datasheet` (binas/datasheet.py) from a sign-off run, so edit the
generator rather than this file."""

PINS = """\
## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | Analog and logic supply |
| VREFP, VREFN | reference input | 1.2 V, 0.4 V | DAC references, decoupled on chip |
| VCM | reference input | 0.8 V | Bottom-plate level while tracking, decoupled on chip |
| VINP, VINN | analog input | 0.4 to 1.2 V | Differential input, sampled while CLK is high |
| CLK | input | CMOS | High for 25 ns is the track phase, and its falling edge starts a conversion |
| EN | input | CMOS | Low resets the logic, stops the ring and parks the drivers at VCM; a low pulse of 1 ns or more aborts the conversion under way, and EN must not rise within 2 ns of CLK's fall |
| SPD | input | CMOS | High selects fast mode (10 MS/s), low selects low-power mode (1 MS/s) |
| DATA[9:0] | output | CMOS | Offset binary result, 512 just above zero differential input |
| DONE | output | CMOS | Rises when a conversion completes, after every DATA pin has settled |"""

TIMING = """\
## Timing

CLK high is the track phase, 25 ns long in both modes. The falling edge of CLK opens the sampling
switches and starts the ring, and the first decision (D9) compares the held inputs. Each later
cycle moves the capacitor of the bit just decided and then decides the next bit, down to D0. When
D0 has been captured, DATA is loaded and the ring stops. DONE is driven from a delayed copy of the
load strobe, so you can register DATA on the rising edge of DONE. DATA then holds until the next
conversion completes, and DONE falls when CLK rises.

| Phase | Fast mode (SPD = 1) | Low-power mode (SPD = 0) |
|---|---|---|
| CLK period, rate | 100 ns, 10 MS/s | 1 us, 1 MS/s |
| Track phase (CLK high) | 25 ns | 25 ns |
| Conversion window (CLK low) | 75 ns | 975 ns |

The row last_bit_margin gives the time left from the D0 decision to the next track phase in fast
mode, and the row data_setup gives how long every DATA pin has settled before DONE rises. Both
are listed below at every corner. The data_setup figures are the routed logic's Liberty arrivals,
not a transistor run. Size the capture register for the row's limit of {setup_limit}.

CLK rising always ends a conversion. An unfinished conversion is aborted without DONE, its state
is cleared and the drivers return to VCM for the track phase, so DATA keeps the previous result."""

MODES = """\
## Modes

Fast mode serves the laser power and extinction-ratio loops. Low-power mode serves the
temperature, supply and RSSI channels at 1 MS/s with a slower ring. Both modes use the same 25 ns
track phase.

SPD may change during a conversion. That conversion can then be lost, in which case it gives no
DONE. In the spd_change bench (tt, SPD changed mid-conversion) no code flagged by DONE was wrong
and the conversion after SPD returned was correct (rows spd_change_flags and
spd_change_recovery). The logic bench changes EN, SPD and CLK in every phase of a conversion
around the model and the routed logic (row logic_bench). EN low clears DATA to 0 and holds the
converter idle. A conversion starts only at a CLK falling edge that ends a track phase with EN
high, so a conversion cut short by EN gives no DONE."""

INTEGRATION = """\
## Integration

Every figure above was taken with the source impedances and loads listed here. Larger
impedances were not simulated.

| Pin | Source impedance in the testbenches |
|---|---|
| VDD | 1 nH and 0.5 ohm |
| VREFP, VREFN, VCM | 1 nH and 2 ohm each |
| VINP, VINN | 50 ohm each |
| CLK | 50 ohm, 0.5 ns edges |
| DATA[9:0], DONE | 10 fF load each |

References. VREFP, VREFN and VCM must be low-impedance sources at 1.2, 0.4 and 0.8 V. Each
reference has at least 20 pF of decoupling on chip (rows decap_vrefp, decap_vrefn and decap_vcm),
measured at its own voltage, behind a series poly resistor that damps the package inductance. The
testbenches place no capacitor outside the IP, and the bit residuals of row settling_residual were
measured with the 1 nH and 2 ohm of the table.

Supply and decoupling. VDD carries at least 20 pF on chip (row decap_vdd). Its decoupling is
damped (row vdd_damping), but the rest of the core's capacitance on VDD is not, and it rings with
the package inductance. The row supply_ripple gives the code span with 100 mVpp at
2.3 MHz on VDD, kept within the supply range.

Clock. CLK sets the sampling instant and the rate. Keep it high for 25 ns, with a period of 100 ns
in fast mode and 1 us in low-power mode. Each input charges about 0.65 pF of top plate through
its switch (row bootstrap_ron) within the track phase. The testbenches drive VINP and VINN
through 50 ohm each.

EN and SPD. EN low holds the converter idle with its drivers at VCM. Raise EN before the CLK
falling edge of the first conversion.
SPD may follow the channel being scanned. Register DATA on the rising edge of DONE, and treat a
period without DONE as a lost conversion."""


def timing_text(rows):
    """The Timing section, with the data_setup row's own limit, which the sentence on sizing quotes."""
    found = [row for row in rows if row.spec.name == "data_setup"]
    if not found or found[0].spec.minimum is None:
        raise runs.RunError("the Timing section quotes row data_setup's limit, and the run has no such row with a minimum")
    return TIMING.format(setup_limit=f"{number(found[0].spec.minimum)} {found[0].spec.unit}".strip())


def check_gain_sign(rows):
    """The opening says that codes 0 and 1023 come before +-0.8 V because the gain error is positive:
    every figure that the gain_error row prints must bear that out."""
    by_name = {row.spec.name: row for row in rows}
    if "gain_error" not in by_name:
        raise runs.RunError("the opening quotes row gain_error, and the run has no such row")
    shown = donors(rows).get("gain_error", by_name["gain_error"])
    low = [item for item in shown.values if not item.value > 0]
    if not shown.values or low:
        raise runs.RunError(f"row gain_error: {len(low)} of {len(shown.values)} figures are not positive, so the "
                            "opening's sentence on codes 0 and 1023 does not hold")


def render(label, loaded, pending, doc):
    """The whole datasheet as text."""
    check_gain_sign(loaded[0][1])
    lines = ["# Binas datasheet", "", INTRO, "", PINS, "", timing_text(loaded[0][1]), "", MODES, ""]
    converter = loaded[0][0]
    lines += ["## Performance", "",
              f"Every figure below comes from one sign-off run: {label}. "
              + " ".join(f"Configuration {config.name} ended in SIGNOFF {verdict}." for config, _, verdict in loaded)
              + " The block benches at the crossings and the tighter-tolerance reference runs are not part of it.",
              "",
              "The figures of a row at a corner are in the run folder spec/BENCH/CORNER of its configuration. "
              "Where a cell holds two figures, the first is fast mode (SPD = 1) and the second low-power mode "
              "(SPD = 0). Rows run with fixed mismatch seeds give the worst seed, and the comparator offset gives "
              "its 3-sigma range. A stretch row is printed and gates nothing.", "",
              "The source of each figure is one of these:", "",
              "- extracted array: the drawn CDAC array as extracted from its layout, with its wiring capacitance, "
              "and every other block as a schematic with estimated wire loads,",
              "- logic as extracted kit cells: the routed SAR logic as its sky130_fd_sc_hd cells, each as Magic extracts "
              "it from the kit's layout with its junction areas and wiring, and each routed net with its extracted "
              "wiring capacitance; "
              "otherwise the logic is the RTL co-simulated in ngspice, each output delayed by the routed "
              "logic's own arrival at the run's corner,",
              "- schematic: the block's schematic with estimated wire loads,",
              "- model: the real-number model, with its parameters from block simulations at the same corner,",
              "- RTL and routed netlist: the logic's own bench and its OpenROAD flow.", "",
              "The corners are these:", "", *corner_table(converter), "",
              "### Specification and design rows", "", *row_table(converter, loaded[0][1], pending), ""]
    for config, rows, _ in loaded[1:]:
        lines += [f"### Rows of the drawn array ({config.name})", "",
                  "The drawn array is also signed off on its own, on its extracted netlist.", "",
                  *row_table(config, rows, pending), ""]
    found, unlisted = open_rows(loaded, pending)
    lines += ["### Open rows", ""]
    if found:
        lines += ["These rows are not met in this run. Each stands in signoff/pending with its reason.", "",
                  "| Row | Figure | Reason |", "|---|---|---|", *found, ""]
    else:
        lines += ["Every row that gates the sign-off is met in this run.", ""]
    parts = open_parts(pending)
    if parts:
        lines += ["### Open parts", "",
                  "These parts of the design are not built yet, so no row above covers them. Each stands in "
                  "signoff/pending.", "", "| Part | What is missing |", "|---|---|", *parts, ""]
    lines += ["## Plots", "", *plots(doc, label), INTEGRATION, ""]
    return "\n".join(lines).rstrip() + "\n", unlisted


def readme_results(label, loaded, pending):
    """The README's results section: every row at every corner, from the same run as the datasheet."""
    lines = ["## Results", "",
             f"This section is generated by `make datasheet` (binas/datasheet.py) from one sign-off run: {label}. "
             + " ".join(f"Configuration {config.name} ended in SIGNOFF {verdict}." for config, _, verdict in loaded)
             + " The Source column says whether a figure comes from the model, a schematic, the extracted array "
             "or the logic's RTL and routed netlist. Where a cell holds two figures, the first is fast mode and "
             "the second low-power mode. doc/datasheet.md has the same table with the corners and plots.", "",
             *row_table(loaded[0][0], loaded[0][1], pending), ""]
    for config, rows, _ in loaded[1:]:
        lines += [f"Rows of the drawn array ({config.name}):", "", *row_table(config, rows, pending), ""]
    found, _ = open_rows(loaded, pending)
    if found:
        lines += ["Open rows, each in signoff/pending with its reason:", "", "| Row | Figure | Reason |",
                  "|---|---|---|", *found, ""]
    parts = open_parts(pending)
    if parts:
        lines += ["Parts not built yet, each in signoff/pending:", "", "| Part | What is missing |", "|---|---|",
                  *parts, ""]
    return "\n".join(lines)


def replace_results(readme, section):
    """The README with its results section replaced, up to the next second-level heading."""
    text = Path(readme).read_text()
    start = text.find("\n## Results\n")
    if start < 0:
        raise runs.RunError(f"{readme} has no '## Results' section")
    end = text.find("\n## ", start + 1)
    if end < 0:
        raise runs.RunError(f"{readme} has no section after '## Results'")
    return text[:start + 1] + section + text[end:]


def main(argv):
    parser = argparse.ArgumentParser(prog="binas.datasheet", description="Binas datasheet from a sign-off run")
    parser.add_argument("--run", required=True, help="label of the sign-off run, printed in the datasheet")
    parser.add_argument("--signoff", default="build/signoff", help="folder holding the run of each configuration")
    parser.add_argument("--project", default=None, help="project tree of the run (default: two levels above --signoff)")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--readme", default=None, help="README whose results section is replaced as well")
    arguments = parser.parse_args(argv)
    signoff = Path(arguments.signoff)
    project = Path(arguments.project) if arguments.project else signoff.resolve().parent.parent
    out = Path(arguments.out)
    if not arguments.run.strip():
        print("Error: binas.datasheet: the run label is empty", file=sys.stderr)
        return 2
    try:
        loaded = []
        for name, path in CONFIGS.items():
            print(f"binas.datasheet: reading {signoff / name} with {project / path}", file=sys.stderr)
            loaded.append(runs.load_run(path, project, signoff / name))
        pending = runs.read_pending(project / "signoff" / "pending")
        text, unlisted = render(arguments.run.strip(), loaded, pending, out.parent)
        readme = (replace_results(arguments.readme, readme_results(arguments.run.strip(), loaded, pending))
                  if arguments.readme else None)
    except runs.RunError as error:
        print(f"Error: binas.datasheet: {error}", file=sys.stderr)
        return 1
    for key in unlisted:
        print(f"binas.datasheet: warning: {key} is unmet in the run and not in signoff/pending", file=sys.stderr)
    out.write_text(text)
    print(f"binas.datasheet: wrote {out}", file=sys.stderr)
    if readme is not None:
        Path(arguments.readme).write_text(readme)
        print(f"binas.datasheet: wrote the results section of {arguments.readme}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
