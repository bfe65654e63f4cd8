"""Datasheet plots from a sign-off run.

Usage: python3 -m binas.plots --run LABEL [--signoff DIR] [--out DIR]
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import histogram, model, plotdata, transfer, waves  # noqa: E402

COLOURS = {"ss_cold": "tab:blue", "tt": "tab:green", "ff_hot": "tab:red"}
MODES = {1: "fast", 0: "low power", None: ""}


def save(figure, path, label):
    """Write a small PNG that names its run and its generator."""
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Source": label, "Software": "binas/plots.py (make plots)"})
    plt.close(figure)
    print(f"binas.plots: wrote {path} ({Path(path).stat().st_size // 1024} kB)", file=sys.stderr)


def staircase_plot(spec_dir, path, label):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    runs = plotdata.corner_folders(spec_dir / "staircase")
    runs.sort(key=lambda run: (plotdata.run_vdd(run[2]), -(run[1] or 0)))
    for corner, spd, folder in runs:
        print(f"binas.plots: staircase {folder.name}", file=sys.stderr)
        found = plotdata.decoded(folder, "staircase")
        series = plotdata.staircase([item.vin for item in found], [item.code for item in found])
        marker = "o" if spd else "x"
        name = f"{corner} {MODES[spd]}".strip()
        top.plot(series["vin"], series["codes"], marker, color=COLOURS.get(corner, "black"), label=name,
                 markersize=4, fillstyle="none")
        bottom.plot(series["vin"], series["error"], marker, color=COLOURS.get(corner, "black"),
                    markersize=4, fillstyle="none")
    span = transfer.FULL_SCALE / 2
    top.plot([-span, span], [transfer.ideal(-span), transfer.ideal(span)], color="grey", linewidth=0.6,
             label="ideal")
    top.set_ylabel("code")
    top.legend(fontsize=7, ncol=2)
    top.set_title("DC staircase, extracted array", fontsize=10)
    bottom.set_xlabel("differential input (V)")
    bottom.set_ylabel("error after fit (LSB)")
    for axis in (top, bottom):
        axis.grid(linewidth=0.3)
    save(figure, path, label)


def sine_plot(spec_dir, path, label, corner="tt"):
    folder = spec_dir / "sine64" / corner
    print(f"binas.plots: sine64 {folder.name}", file=sys.stderr)
    found = plotdata.decoded(folder, "sine64")
    series = plotdata.sine([item.code for item in found])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.0), gridspec_kw={"height_ratios": [2, 1]})
    top.plot(series["fine"], series["curve"], color="grey", linewidth=0.8, label="four-parameter fit")
    top.plot(series["phase"], series["codes"], "o", color="tab:green", markersize=3, label="codes")
    top.set_xlabel("phase of the fitted sine (cycles)")
    top.set_ylabel("code")
    top.legend(fontsize=7)
    top.set_title(f"sine64 at {corner}, extracted array, SINAD {series['sinad_db']:.1f} dB", fontsize=10)
    bottom.stem(series["index"], series["residual"], markerfmt=".", basefmt=" ")
    bottom.set_xlabel("conversion")
    bottom.set_ylabel("residual (LSB)")
    for axis in (top, bottom):
        axis.grid(linewidth=0.3)
    save(figure, path, label)


def run_name(folder, corner):
    return corner if folder.name == corner else f"{corner}, {folder.name.split('_', 1)[-1].replace('_', ' ')}"


def model_codes(spec_dir, name, count, corner="tt"):
    folder = plotdata.model_folder(spec_dir / "model", corner)
    print(f"binas.plots: model {folder.name} {name}", file=sys.stderr)
    return folder, model.read_record(folder / f"{name}.codes", count)


def spectrum_plot(spec_dir, path, label, corner="tt"):
    folder, codes = model_codes(spec_dir, "sndr", model.SNDR_SAMPLES, corner)
    series = plotdata.spectrum(codes, model.SNDR_SAMPLES)
    megahertz = series["bin"] * model.RATE / model.SNDR_SAMPLES / 1e6
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    axis.plot(megahertz, series["db"], color="tab:green", linewidth=0.6)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBFS")
    axis.set_ylim(-130, 5)
    axis.set_title(f"Model spectrum at {run_name(folder, corner)}, 4096 samples at 10 MS/s, -1 dBFS", fontsize=10)
    axis.grid(linewidth=0.3)
    save(figure, path, label)


def linearity_plot(spec_dir, path, label, corner="tt"):
    folder, codes = model_codes(spec_dir, "histogram", model.HISTOGRAM_SAMPLES, corner)
    series = plotdata.linearity(codes)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    top.plot(series["code"], series["dnl"], color="tab:blue", linewidth=0.5)
    top.set_ylabel("DNL (LSB)")
    top.set_title(f"Model sine histogram at {run_name(folder, corner)}, 2^20 samples, "
                  f"{series['missing']} missing codes", fontsize=10)
    bottom.plot(series["code"], series["inl"], color="tab:red", linewidth=0.5)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    for axis in (top, bottom):
        axis.grid(linewidth=0.3)
    save(figure, path, label)


def main(argv):
    parser = argparse.ArgumentParser(prog="binas.plots", description="Datasheet plots from a sign-off run")
    parser.add_argument("--run", required=True, help="label of the sign-off run, stored in each PNG")
    parser.add_argument("--signoff", default="build/signoff", help="folder holding the run of each configuration")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv)
    spec_dir = Path(arguments.signoff) / "binas" / "spec"
    out = Path(arguments.out)
    label = arguments.run.strip()
    if not label:
        print("Error: binas.plots: the run label is empty", file=sys.stderr)
        return 2
    try:
        staircase_plot(spec_dir, out / "staircase.png", label)
        sine_plot(spec_dir, out / "sine64.png", label)
        spectrum_plot(spec_dir, out / "model_spectrum.png", label)
        linearity_plot(spec_dir, out / "model_linearity.png", label)
    except (plotdata.PlotError, waves.WaveError, ValueError) as error:
        print(f"Error: binas.plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
