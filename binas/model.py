"""The real-number model's parameters from block simulations, and the model bench.

Usage: python3 -m binas.model
It runs in $SIGNOFF_DIR with the corner, seed, header and netlist that signoff sets, and prints
sndr_db, dnl_lsb, inl_lsb, missing_codes, offset_lsb and gain_error_pct as name = value.
"""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import histogram, sinefit, transfer, weights

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "bench"
RUNNER = ROOT / "build" / "model" / "binas_model_run"
ROUTED = ROOT / "build" / "flow" / "routed_delays.spice"
BITS = 9

# Kit buffers that the parameter decks place around the blocks
KIT_CELLS = ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2")
KIT_LIBRARY = Path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

# Ports of the routed logic in the delays file that the flow writes
ROUTED_CORNERS = ("ss_cold", "tt", "ff_hot")
ROUTED_OUTPUTS = (*(f"{side}{k}" for side in ("up", "dn") for k in range(BITS)), "stop", "last", "done",
                  *(f"data{k}" for k in range(10)))
ROUTED_INPUTS = ("track", "en", "outp", "outn", "ready")

# Comparator inputs of the benches: half an LSB, 1 uV and 100 mV differential
HALF_LSB = 0.8e-3
MICRO = 1e-6
LARGE = 0.1

# Records of the bench: 4096 samples at bin 1855 at -1 dBFS, and a histogram of 2^20 samples
PERIOD_NS = 100.0
RATE = 1e9 / PERIOD_NS
SNDR_SAMPLES = 4096
SNDR_BIN = 1855
SNDR_AMPLITUDE = 0.8 * 10 ** (-1 / 20)
SNDR_PHASE = 0.3
HISTOGRAM_SAMPLES = 2 ** 20
HISTOGRAM_CYCLES = 98297
OVERDRIVE = 1.03
KEYS = ("capacitance_p", "capacitance_n", "temperature", "offset", "noise", "decision_ns",
        "decision_input", "regeneration_ns", "fastest_ns", "fastest_input", "reset_ns",
        "start_fast_ns", "period_fast_ns", "high_fast_ns", "wait_fast_ns", "path_ns", "leave_ns",
        "settle_ns", "silent")


def progress(text):
    print(f"binas.model: {text}", file=sys.stderr, flush=True)


def child_seconds():
    """CPU seconds of the finished child processes so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def deck(bench, header, netlist, title):
    """A bench deck on this run's models and cells: its title line replaced, its includes made absolute."""
    lines = (BENCHES / bench).read_text().split("\n")
    body = []
    for line in lines[1:]:
        found = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.I)
        body.append(f".include {(BENCHES / found.group(1)).resolve()}" if found else line)
    return "\n".join([f"* {title}", f".include {header}", f".include {netlist}", *body])


def with_kit_cells(netlist, folder):
    """This run's netlist, or a copy with the kit buffers of the parameter decks added from the kit.

    A converter run on the routed delays holds no kit cell, so its netlist lacks the buffers that
    the timing and settling decks use to shape their stimuli.
    """
    text = Path(netlist).read_text()
    missing = [cell for cell in KIT_CELLS if not re.search(rf"^\.subckt\s+{cell}\s", text, re.M | re.I)]
    if not missing:
        return Path(netlist)
    library = Path(os.environ.get("PDK_ROOT", "")) / KIT_LIBRARY
    if not library.is_file():
        raise ValueError(f"{netlist} lacks {', '.join(missing)}, and the kit library {library} is missing")
    lines, added, inside = library.read_text().splitlines(), [], False
    for line in lines:
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] in missing
        if inside:
            added.append(line)
            if words[:1] and words[0].lower() == ".ends":
                inside = False
    found = {line.split()[1] for line in added if line.lower().startswith(".subckt")}
    if found != set(missing):
        raise ValueError(f"the kit library {library} has no {', '.join(sorted(set(missing) - found))}")
    path = Path(folder) / "netlist_kit.spice"
    path.write_text(text.rstrip("\n") + "\n\n* Kit buffers of the parameter decks\n" + "\n".join(added) + "\n")
    return path


def without_mismatch(header, folder):
    """A copy of the header with device mismatch off."""
    text = Path(header).read_text()
    if not re.search(r"^\.param MC_MM_SWITCH=\d", text, re.M):
        raise ValueError(f"{header} has no MC_MM_SWITCH line to turn mismatch off")
    path = Path(folder) / "header_nominal.spice"
    path.write_text(re.sub(r"^\.param MC_MM_SWITCH=\d", ".param MC_MM_SWITCH=0", text, flags=re.M))
    return path


def simulate(name, text, folder, needed):
    """Run one deck in ngspice and return its printed values, which must include every needed name."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    progress(f"simulating {name}")
    start = child_seconds()
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    progress(f"{name} took {child_seconds() - start:.1f} s of CPU")
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"^\s*error|\berror:|timestep too small|no such vector|failed", line, re.I)]
    if result.returncode != 0 or bad:
        raise RuntimeError(f"ngspice {name} failed (exit {result.returncode}): {' | '.join(bad[:3])}")
    values = weights.read(log)
    missing = [key for key in needed if key not in values or not math.isfinite(values[key])]
    if missing:
        raise RuntimeError(f"ngspice {name} printed no {', '.join(missing)}")
    return values


def array(values):
    """Bit weights of each side and the top-plate capacitances, from the CDAC weights deck."""
    found = {}
    for k in range(BITS):
        found[f"weight_p{k}"] = values[f"weightp{k}"]
        found[f"weight_n{k}"] = values[f"weightn{k}"]
    matrix, _, _ = weights.capacitances(values, values["charge"], values["step"])
    found["capacitance_p"] = matrix[0, 0]
    found["capacitance_n"] = matrix[2, 2]
    return found


def routed_corner(logic_ns):
    """The sign-off corner whose routed delays a run takes, told by logic_ns as the benches tell it."""
    return "ss_cold" if logic_ns > 1.35 else "ff_hot" if logic_ns < 0.75 else "tt"


def routed_delays(logic_ns, path=None):
    """Arrivals and transitions at each output (s) and loads of each input (F) of the routed logic,
    at the sign-off corner nearest logic_ns.

    Every line of the file must be a comment or one of its values, and every corner must hold every
    value, each positive.
    """
    path = Path(ROUTED if path is None else path)
    if not path.is_file():
        raise ValueError(f"{path} is missing (make flow writes it)")
    corners = "|".join(ROUTED_CORNERS)
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("*"):
            continue
        found = re.fullmatch(rf"\.param routed_({corners})_(\w+)=([0-9.]+(?:e[-+]?[0-9]+)?)", line.strip())
        if not found or not float(found.group(3)) > 0:
            raise ValueError(f"{path}:{number}: not a routed delay: {line.strip()[:60]!r}")
        values[found.group(1), found.group(2)] = float(found.group(3))
    names = [f"{port}_{edge}{kind}" for port in ROUTED_OUTPUTS for edge in ("rise", "fall") for kind in ("", "_slew")]
    names += [f"{port}_load" for port in ROUTED_INPUTS]
    missing = [f"{corner}_{name}" for corner in ROUTED_CORNERS for name in names if (corner, name) not in values]
    if missing:
        raise ValueError(f"{path} has no {', '.join(missing[:4])}{' and more' if len(missing) > 4 else ''}")
    corner = routed_corner(logic_ns)
    return {name: values[corner, name] for name in names}


def routed_path_ns(logic_ns, path=None):
    """The slowest rise of a driver control after ready in the routed logic, at the corner nearest logic_ns."""
    delays = routed_delays(logic_ns, path)
    return max(delays[f"{side}{k}_rise"] for side in ("up", "dn") for k in range(BITS)) * 1e9


def timing(values, path_ns):
    """Comparator decisions, ring edges and the path to the drivers, from the model's timing deck.

    The decision time follows the log of one over the input below half an LSB, with the time
    constant that the 1 uV decision gives, and is interpolated in log input up to 100 mV. path_ns
    runs from ready at the logic's pin to the driver control.
    """
    regeneration = (values["decision_micro_ns"] - values["decision_half_ns"]) / math.log(HALF_LSB / MICRO)
    if not regeneration > 0 or not values["decision_large_ns"] <= values["decision_half_ns"]:
        raise ValueError(f"the comparator decided in {values['decision_large_ns']:.3g}, {values['decision_half_ns']:.3g} "
                         f"and {values['decision_micro_ns']:.3g} ns at 100 mV, half an LSB and 1 uV")
    found = {key: values[key] for key in ("start_fast_ns", "period_fast_ns", "high_fast_ns", "reset_ns", "wait_fast_ns")}
    found |= {"decision_ns": values["decision_half_ns"], "decision_input": HALF_LSB, "regeneration_ns": regeneration,
              "fastest_ns": values["decision_large_ns"], "fastest_input": LARGE,
              "path_ns": path_ns}
    return found


def settling(values):
    """Each bit's residual at its next decision, as a share of its own step, and the time scale.

    The deck moves the driver controls through kit buffers, whose delay is taken off, because the
    model's path to the drivers already ends at the control.
    """
    found = {}
    before = values["start"]
    for k in range(BITS - 1, -1, -1):
        step = values[f"end{k}"] - before
        if step == 0:
            raise ValueError(f"bit {k} made no step in the settling deck")
        found[f"residual{k}"] = (values[f"end{k}"] - values[f"fast{k}"]) / step
        before = values[f"end{k}"]
    found["leave_ns"] = max(values["leave_dn_ns"] - values["cell_dn_ns"], values["leave_up_ns"] - values["cell_up_ns"])
    found["settle_ns"] = values["buffer_ns"] + values["window_ns"] - min(values["cell_dn_ns"], values["cell_up_ns"])
    return found


def block_parameters(header, netlist, folder, logic_ns, temperature, silent=False):
    """The model's parameters from block simulations of this run's netlist at its corner and sample.

    The array and the comparator offset carry this sample's mismatch. Timing, settling and noise
    are corner figures and are simulated without it. With silent set, the comparator's offset and
    noise are not simulated, and the model has neither, as devices are silent in a transient.
    """
    folder = Path(folder)
    nominal = without_mismatch(header, folder)
    netlist = with_kit_cells(netlist, folder)
    found = {"temperature": temperature, "silent": 1 if silent else 0, "offset": 0.0, "noise": 0.0}
    found |= array(simulate("cdac_weights", deck("cdac_weights.spice", header, netlist, "CDAC weights"), folder,
                            [*(f"weight{side}{k}" for side in "pn" for k in range(BITS)), "charge", "step",
                             *(f"{node}{s}" for node in weights.NODES for s in range(25))]))
    found |= timing(simulate("model_timing", deck("model_timing.spice", nominal, netlist, "Ring and comparator timing"),
                             folder, ["start_fast_ns", "period_fast_ns", "high_fast_ns", "reset_ns",
                                      "decision_half_ns", "decision_large_ns", "decision_micro_ns", "wait_fast_ns"]),
                    routed_path_ns(logic_ns))
    found |= settling(simulate("model_settling", deck("model_settling.spice", nominal, netlist, "DAC settling"), folder,
                               ["start", "leave_dn_ns", "leave_up_ns", "cell_dn_ns", "cell_up_ns", "buffer_ns", "window_ns",
                                *(f"{kind}{k}" for kind in ("fast", "end") for k in range(BITS))]))
    if not silent:
        found["offset"] = simulate("comparator_offset", deck("comparator_offset.spice", header, netlist, "Comparator offset"),
                                   folder, ["offset_mv"])["offset_mv"] * 1e-3
        found["noise"] = simulate("comparator_noise", deck("comparator_noise.spice", nominal, netlist, "Comparator noise"),
                                  folder, ["noise_uv_rms"])["noise_uv_rms"] * 1e-6
    return found


def write_parameters(found, path):
    """The parameter file of the model, one key = value a line; every key must be there."""
    names = [*KEYS, *(f"{kind}{k}" for kind in ("weight_p", "weight_n", "residual") for k in range(BITS))]
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"no value for {', '.join(missing)}")
    Path(path).write_text("".join(f"{name} = {float(found[name]):.12g}\n" for name in names))


def differential_steps(found, vrefp, vrefn, vcm):
    """Volts by which each bit's move changes the top-plate difference."""
    return np.array([(found[f"weight_p{k}"] * (vcm - vrefn) + found[f"weight_n{k}"] * (vrefp - vcm)) / 511
                     for k in range(BITS)])


def transfer_line(found, vrefp, vrefn, vcm):
    """Gain in codes a volt and offset in codes from the ideal 511.5 at zero input, of the model's
    noiseless transfer, fitted to its 1023 transitions."""
    levels = weights.thresholds(differential_steps(found, vrefp, vrefn, vcm)) + found["offset"]
    gain, intercept = np.polyfit(levels, np.arange(1, 1024) - 0.5, 1)
    return gain, intercept - transfer.ideal(0.0)


def read_record(path, count):
    """Codes of a model record, one a line, -1 for a conversion that did not complete."""
    text = Path(path).read_text()
    if not text.endswith("\n"):
        raise ValueError(f"{path}: the record was cut")
    codes = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not re.fullmatch(r"-1|[0-9]+", line.strip()) or not -1 <= int(line) < transfer.CODES:
            raise ValueError(f"{path}:{number}: {line[:40]!r} is not a code")
        codes.append(int(line))
    if len(codes) != count:
        raise ValueError(f"{path}: {len(codes)} codes where {count} conversions ran")
    return np.array(codes)


def run(parameters, folder, name, conversions, seed, sine=None, inputs=None):
    """Run the model on a sine (amplitude, frequency, phase, offset) or a file of inputs."""
    if not RUNNER.is_file():
        raise RuntimeError(f"{RUNNER} is missing: build it with make")
    out = Path(folder) / f"{name}.codes"
    command = [str(RUNNER), f"+binas_params={parameters}", f"+seed={seed}", f"+conversions={conversions}",
               f"+period_ns={PERIOD_NS}", "+spd=1", f"+out={out}"]
    command.append("+sine=" + ",".join(f"{value:.12g}" for value in sine) if sine else f"+inputs={inputs}")
    progress(f"running the model for {name}, {conversions} conversions")
    start = child_seconds()
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    progress(f"the model run {name} took {child_seconds() - start:.1f} s of CPU")
    (Path(folder) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "$finish" not in result.stdout + result.stderr:
        raise RuntimeError(f"the model run {name} failed (exit {result.returncode}): {result.stdout[-300:]}")
    return read_record(out, conversions)


def fill_lost(codes):
    """Codes with each lost conversion placed a whole range away, so that it costs SINAD."""
    codes = np.asarray(codes)
    done = codes[codes >= 0]
    far = -transfer.CODES if done.size == 0 or done.mean() > transfer.CODES / 2 else 2 * transfer.CODES
    return np.where(codes >= 0, codes, far)


def figures(found, folder, seed, vrefp, vrefn, vcm):
    """SNDR, offset and gain error from the 4096-sample sine, and linearity from the histogram."""
    folder = Path(folder)
    parameters = folder / "binas.params"
    write_parameters(found, parameters)
    result = {}

    # Take SNDR, offset and gain from a -1 dBFS sine at bin 1855
    cycles = SNDR_BIN / SNDR_SAMPLES
    sine = (SNDR_AMPLITUDE, cycles * RATE, SNDR_PHASE, 0.0)
    codes = run(parameters, folder, "sndr", SNDR_SAMPLES, seed, sine=sine)
    lost = int(np.sum(codes < 0))
    filled = fill_lost(codes)
    fit = sinefit.fit4(filled, cycles)
    result["sndr_db"] = sinefit.sinad_db(filled, cycles)
    result["offset_lsb"] = fit["offset"] - transfer.ideal(0.0)
    result["gain_error_pct"] = (fit["amplitude"] / (SNDR_AMPLITUDE / transfer.LSB) - 1) * 100

    # Overdrive the model's own code range slightly for the histogram
    levels = weights.thresholds(differential_steps(found, vrefp, vrefn, vcm)) + found["offset"]
    reach = max(abs(levels[0]), abs(levels[-1])) * OVERDRIVE
    sine = (reach, HISTOGRAM_CYCLES / HISTOGRAM_SAMPLES * RATE, SNDR_PHASE, 0.0)
    codes = run(parameters, folder, "histogram", HISTOGRAM_SAMPLES, seed + 1, sine=sine)
    lost += int(np.sum(codes < 0))
    dnl, inl, missing = histogram.sine_dnl_inl(histogram.count_codes(codes[codes >= 0]))
    result["dnl_lsb"] = float(np.max(np.abs(dnl)))
    result["inl_lsb"] = float(np.max(np.abs(inl)))
    result["missing_codes"] = missing
    result["dnl_worst_code"] = float(1 + np.argmax(np.abs(dnl)))
    result["lost_conversions"] = lost
    result["histogram_amplitude_v"] = reach
    return result


def environment():
    """The run's folder, header, netlist and corner values from signoff's environment."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_LOGIC_NS",
             "SIGNOFF_VREFP", "SIGNOFF_VREFN", "SIGNOFF_VCM"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError(f"{', '.join(missing)} not set: run this through signoff")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise RuntimeError(f"{name} names no file: {os.environ[name]}")
    return {name: os.environ[name] for name in names} | {"SIGNOFF_SEED": os.environ.get("SIGNOFF_SEED", "")}


def main(argv):
    if argv:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        seed = int(env["SIGNOFF_SEED"] or 0)
        references = [float(env[name]) for name in ("SIGNOFF_VREFP", "SIGNOFF_VREFN", "SIGNOFF_VCM")]
        found = block_parameters(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], folder,
                                 float(env["SIGNOFF_LOGIC_NS"]), float(env["SIGNOFF_TEMP"]))
        for name in ("offset", "noise", "decision_ns", "regeneration_ns", "period_fast_ns", "path_ns", "settle_ns"):
            print(f"{name} = {found[name]:.6g}")
        result = figures(found, folder, 1 + 2 * seed, *references)
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"Error: binas.model: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
