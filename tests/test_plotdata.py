import math

import numpy as np
import pytest

from binas import plotdata, transfer
from test_conversions import converter_run, write


def run_folder(path, name, codes, vdd=1.8):
    folder = path / name
    folder.mkdir(parents=True)
    write(folder / "waves.txt", converter_run(codes))
    (folder / "run.sp").write_text(f"* Run\n.temp 27\n.param vdd={vdd}\n.param spd=1\n")
    return folder


def test_sine_codes_fold_onto_their_fit():
    index = np.arange(64)
    codes = np.round(400 * np.cos(2 * math.pi * 29 / 64 * index + 0.3) + 512)
    series = plotdata.sine(list(codes))
    assert series["phase"][0] == pytest.approx(0.3 / (2 * math.pi), abs=1e-3)
    curve = np.interp(series["phase"], series["fine"], series["curve"])
    assert np.max(np.abs(curve - codes)) < 0.6
    assert np.max(np.abs(series["residual"])) < 0.6
    assert series["sinad_db"] == pytest.approx(20 * math.log10(400 / math.sqrt(2) * math.sqrt(12)), abs=2.0)


def test_inverted_sine_moves_half_a_period():
    index = np.arange(64)
    codes = np.round(400 * np.cos(2 * math.pi * 29 / 64 * index + 0.3) + 512)
    upright = plotdata.sine(list(codes))["phase"][0]
    inverted = plotdata.sine(list(1024 - codes))["phase"][0]
    assert (inverted - upright) % 1.0 == pytest.approx(0.5, abs=1e-3)


def test_staircase_error_has_the_sign_of_the_step():
    vin = np.linspace(-0.6, 0.6, 16)
    codes = np.round(transfer.ideal(vin)).astype(int)
    codes[5] += 2
    series = plotdata.staircase(vin, list(codes))
    assert int(np.argmax(np.abs(series["error"]))) == 5
    assert series["error"][5] > 1.5


def test_lost_conversion_fails():
    with pytest.raises(plotdata.PlotError):
        plotdata.staircase([0.0, 0.1, 0.2], [512, None, 640])
    with pytest.raises(plotdata.PlotError):
        plotdata.sine([512] * 63 + [None])


def test_run_vdd_and_folders(tmp_path):
    spec = tmp_path / "staircase"
    for name in ("tt_spd_1", "ss_cold_spd_0", "tt_spd_1_sample_2"):
        (spec / name).mkdir(parents=True)
        (spec / name / "run.sp").write_text("* Run\n.param vdd=1.62\n")
    found = plotdata.corner_folders(spec)
    assert [(corner, spd) for corner, spd, _ in found] == [("ss_cold", 0), ("tt", 1)]
    assert plotdata.run_vdd(found[0][2]) == 1.62
    (found[0][2] / "run.sp").write_text("* Run\n.param vdd_dc={vdd}\n")
    with pytest.raises(plotdata.PlotError, match="no .param vdd"):
        plotdata.run_vdd(found[0][2])
    with pytest.raises(plotdata.PlotError, match="no such bench"):
        plotdata.corner_folders(tmp_path / "sine64")


def test_decoded_run_gives_its_codes(tmp_path):
    codes = list(range(100, 900, 50))
    folder = run_folder(tmp_path, "tt_spd_1", codes)
    assert [item.code for item in plotdata.decoded(folder, "staircase")] == codes


def test_decoded_cut_run_fails(tmp_path):
    folder = run_folder(tmp_path, "tt_spd_1", list(range(100, 900, 50)))
    text = (folder / "waves.txt").read_text()
    (folder / "waves.txt").write_text(text[:-20])
    with pytest.raises(ValueError):
        plotdata.decoded(folder, "staircase")


def test_model_spectrum_peaks_at_the_signal_bin():
    index = np.arange(4096)
    codes = np.round(511.5 + 460 * np.sin(2 * np.pi * 1855 * index / 4096))
    series = plotdata.spectrum(codes)
    assert int(np.argmax(series["db"])) == 1855
    assert -2.0 < series["db"][1855] < 0.0


def test_model_spectrum_refuses_lost_conversions():
    codes = np.full(4096, 512)
    codes[7] = -1
    with pytest.raises(plotdata.PlotError):
        plotdata.spectrum(codes)


def test_model_folder_prefers_the_nominal_run(tmp_path):
    for name in ("tt_sample_2", "tt_sample_10", "ss_cold"):
        (tmp_path / name).mkdir()
    assert plotdata.model_folder(tmp_path).name == "tt_sample_2"
    (tmp_path / "tt").mkdir()
    assert plotdata.model_folder(tmp_path).name == "tt"
