"""The real-number model and the code that makes its parameters."""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from binas import model, transfer, weights

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
STEP = 0.8 / 511  # the ideal differential step of bit 0
IDEAL_WEIGHTS = {f"weight_{side}{k}": 2.0 ** k for side in "pn" for k in range(9)}


def ideal_parameters(**changes):
    """A complete parameter set: ideal weights, no offset or noise, tt-like timing."""
    found = {"capacitance_p": 0.68e-12, "capacitance_n": 0.68e-12, "temperature": 27, "offset": 0.0,
             "noise": 0.0, "decision_ns": 0.48, "decision_input": 0.8e-3, "regeneration_ns": 0.016,
             "fastest_ns": 0.35, "fastest_input": 0.1, "reset_ns": 0.3, "start_fast_ns": 0.8,
             "period_fast_ns": 3.8, "high_fast_ns": 1.9, "wait_fast_ns": 1.05, "path_ns": 0.95,
             "leave_ns": 0.4, "settle_ns": 1.6, "silent": 1, **IDEAL_WEIGHTS,
             **{f"residual{k}": 0.0 for k in range(9)}}
    return found | changes


def ideal_codes(inputs, offset=0.0):
    """Codes of an ideal SAR with binary weights: the transitions of weights.thresholds, in volts."""
    levels = weights.thresholds(2.0 ** np.arange(9) * STEP) + offset
    return np.searchsorted(levels, np.asarray(inputs), side="right")


def run_model(tmp_path, found, inputs, seed=1, period_ns=None, text=None):
    parameters = tmp_path / "binas.params"
    if text is None:
        model.write_parameters(found, parameters)
    else:
        parameters.write_text(text)
    path = tmp_path / "inputs.txt"
    path.write_text("".join(f"{value:.9f}\n" for value in inputs))
    if period_ns is not None:
        saved, model.PERIOD_NS = model.PERIOD_NS, period_ns
    try:
        return model.run(parameters, tmp_path, "test", len(inputs), seed, inputs=path)
    finally:
        if period_ns is not None:
            model.PERIOD_NS = saved


@pytest.fixture(scope="module")
def built():
    if not model.RUNNER.is_file():
        pytest.fail(f"{model.RUNNER} is missing: run make model first")


# Model runs

def test_ideal_model_matches_an_ideal_quantizer(tmp_path, built):
    print("running an ideal model on 200 inputs across the range")
    inputs = np.linspace(-0.799, 0.799, 200)
    codes = run_model(tmp_path, ideal_parameters(), inputs)
    assert np.array_equal(codes, ideal_codes(inputs))
    assert codes[0] == 1 and codes[-1] == 1022  # not inverted, full range


def test_offset_moves_every_transition_the_right_way(tmp_path, built):
    inputs = np.array([0.5e-3, 1.5e-3, -0.2e-3])
    codes = run_model(tmp_path, ideal_parameters(offset=1e-3), inputs)
    assert list(codes) == [511, 512, 511]  # outp wins only above the offset
    assert np.array_equal(codes, ideal_codes(inputs, offset=1e-3))


def test_a_light_msb_narrows_the_middle_codes(tmp_path, built):
    found = ideal_parameters(weight_p8=256 - 2, weight_n8=256 - 2)  # bit 8 two LSB short in all
    inputs = np.array([-255.5, 255.5]) * STEP
    codes = run_model(tmp_path, found, inputs)
    assert list(codes) == [254, 769]  # each side of the middle moves by the missing two LSB


def test_noise_spreads_codes_on_a_transition_and_seeds_repeat(tmp_path, built):
    inputs = np.full(200, 0.5 * STEP)
    found = ideal_parameters(noise=1.5e-3, silent=0)
    first = run_model(tmp_path, found, inputs, seed=3)
    again = run_model(tmp_path, found, inputs, seed=3)
    other = run_model(tmp_path, found, inputs, seed=4)
    quiet = run_model(tmp_path, ideal_parameters(), inputs)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    assert len(set(quiet)) == 1
    assert 0.7 < np.std(first) < 1.3  # 1.5 mV rms is 0.96 LSB


def test_a_path_longer_than_the_cycle_corrupts_the_next_bit(tmp_path, built):
    print("plates that move after the next comparison: each decision sees the DAC one bit late")
    inputs = np.linspace(-0.6, 0.6, 25)
    codes = run_model(tmp_path, ideal_parameters(path_ns=4.5), inputs)
    errors = np.abs(codes - ideal_codes(inputs))
    assert errors.max() > 10


def test_a_slow_decision_holds_the_ring_and_still_moves_a_capacitor(tmp_path, built):
    print("a decision of 3 ns at half an LSB: the ring waits for it, and no bit is lost")
    found = ideal_parameters(decision_ns=3.0, fastest_ns=2.8, regeneration_ns=0.3)
    inputs = np.linspace(-0.6, 0.6, 25)
    codes = run_model(tmp_path, found, inputs)
    assert np.all(np.abs(codes - ideal_codes(inputs)) <= 1)


def test_clk_rising_aborts_a_conversion_that_is_too_slow(tmp_path, built):
    print("a 9 ns ring cycle cannot finish ten decisions in a 75 ns conversion phase")
    found = ideal_parameters(period_fast_ns=9.0, high_fast_ns=4.5)
    codes = run_model(tmp_path, found, [0.1, 0.2])
    assert list(codes) == [-1, -1]


def test_garbled_parameters_stop_the_model(tmp_path, built):
    good = "".join(f"{name} = {value}\n" for name, value in ideal_parameters().items())
    for text in (good + "weight_p9 = 1\n", good.replace("offset = 0.0", "offset = 0.0x"),
                 good.replace("noise = 0.0", "noise 0.0"), good[:-1], good + "decision_ns = -1\n"):
        with pytest.raises(RuntimeError):
            run_model(tmp_path, None, [0.0], text=text)


def test_icarus_gives_the_same_codes_as_verilator(tmp_path, built):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is missing")
    print("building the model in Icarus")
    sources = [str(ROOT / name) for name in ("rtl/binas_sar.sv", "model/binas_model.sv", "model/binas_model_run.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "model.vvp"), *sources], check=True)
    found = ideal_parameters(noise=0.3e-3, silent=0, weight_p8=255.2)
    model.write_parameters(found, tmp_path / "binas.params")
    inputs = np.linspace(-0.7, 0.7, 40)
    (tmp_path / "inputs.txt").write_text("".join(f"{value:.9f}\n" for value in inputs))
    subprocess.run(["vvp", str(tmp_path / "model.vvp"), f"+binas_params={tmp_path / 'binas.params'}", "+seed=5",
                    "+conversions=40", f"+inputs={tmp_path / 'inputs.txt'}", f"+out={tmp_path / 'icarus.codes'}"],
                   check=True, capture_output=True)
    icarus = model.read_record(tmp_path / "icarus.codes", 40)
    verilator = run_model(tmp_path, found, inputs, seed=5)
    assert np.array_equal(icarus, verilator)


def test_inputs_that_are_cut_or_garbled_stop_the_record(tmp_path, built):
    model.write_parameters(ideal_parameters(), tmp_path / "binas.params")
    for name in ("inputs_cut.txt", "inputs_garbled.txt", "inputs_short.txt"):
        with pytest.raises(RuntimeError):
            model.run(tmp_path / "binas.params", tmp_path, "test", 4, 1, inputs=CASES / name)


# Parameters and records

def test_transfer_line_of_ideal_weights_and_of_an_offset():
    gain, offset = model.transfer_line(ideal_parameters(), 1.2, 0.4, 0.8)
    assert gain == pytest.approx(1 / STEP, rel=1e-9)
    assert offset == pytest.approx(0, abs=1e-9)
    gain, offset = model.transfer_line(ideal_parameters(offset=2 * STEP), 1.2, 0.4, 0.8)
    assert offset == pytest.approx(-2, abs=1e-6)  # a comparator offset up lowers the codes


def test_transfer_line_gain_follows_the_weights():
    light = ideal_parameters(**{name: 0.96 * value for name, value in IDEAL_WEIGHTS.items()})
    gain, _ = model.transfer_line(light, 1.2, 0.4, 0.8)
    assert gain == pytest.approx(1 / (0.96 * STEP), rel=1e-9)


def test_settling_residuals_are_shares_of_each_step():
    values = {"start": 0.0, "leave_dn_ns": 0.2, "leave_up_ns": 0.4, "cell_dn_ns": 0.0, "cell_up_ns": 0.0,
              "buffer_ns": 0.4, "window_ns": 1.2}
    level = 0.0
    for k in range(8, -1, -1):
        step = (-1) ** k * 2.0 ** k * STEP
        values[f"end{k}"] = level + step
        values[f"fast{k}"] = level + step * (1 - 0.01 * (k + 1))
        level += step
    found = model.settling(values)
    for k in range(9):
        assert found[f"residual{k}"] == pytest.approx(0.01 * (k + 1))
    assert found["leave_ns"] == 0.4 and found["settle_ns"] == pytest.approx(1.6)
    values["leave_dn_ns"], values["leave_up_ns"] = 0.5, 0.3
    assert model.settling(values)["leave_ns"] == 0.5


def test_settling_times_start_at_the_driver_control():
    values = {"start": 0.0, "leave_dn_ns": 0.5, "leave_up_ns": 0.45, "cell_dn_ns": 0.15, "cell_up_ns": 0.05,
              "buffer_ns": 0.4, "window_ns": 1.2}
    for k in range(9):
        values[f"end{k}"], values[f"fast{k}"] = 2.0 * (k + 1), 2.0 * (k + 1) - 0.01
    found = model.settling(values)
    assert found["leave_ns"] == pytest.approx(0.4)
    assert found["settle_ns"] == pytest.approx(1.55)


def test_decision_time_constant_from_two_decisions():
    values = {"decision_half_ns": 0.5, "decision_micro_ns": 0.5 + 0.02 * math.log(800), "decision_large_ns": 0.35,
              "start_fast_ns": 0.8, "period_fast_ns": 3.8, "high_fast_ns": 1.9, "reset_ns": 0.3,
              "wait_fast_ns": 1.0}
    found = model.timing(values, 0.95)
    assert found["regeneration_ns"] == pytest.approx(0.02)
    assert found["path_ns"] == pytest.approx(0.95)
    with pytest.raises(ValueError):
        model.timing(values | {"decision_micro_ns": 0.45}, 0.95)
    with pytest.raises(ValueError):
        model.timing(values | {"decision_large_ns": 0.6}, 0.95)


def test_a_parameter_file_needs_every_key(tmp_path):
    found = ideal_parameters()
    del found["residual4"]
    with pytest.raises(ValueError):
        model.write_parameters(found, tmp_path / "binas.params")


def test_records_that_are_cut_or_garbled_fail(tmp_path):
    path = tmp_path / "record.codes"
    for text in ("12\n13", "12\nx3\n", "12\n1024\n", "12\n-2\n", "12\n13\n14\n"):
        path.write_text(text)
        with pytest.raises(ValueError):
            model.read_record(path, 2)
    path.write_text("12\n-1\n")
    assert list(model.read_record(path, 2)) == [12, -1]


def test_lost_conversions_are_placed_a_range_away():
    assert list(model.fill_lost(np.array([100, -1]))) == [100, 2 * transfer.CODES]
    assert list(model.fill_lost(np.array([900, -1]))) == [900, -transfer.CODES]


def test_decks_take_this_runs_header_and_netlist(tmp_path):
    text = model.deck("comparator_offset.spice", "/run/header.spice", "/run/cells.spice", "Offset")
    lines = text.split("\n")
    assert lines[:3] == ["* Offset", ".include /run/header.spice", ".include /run/cells.spice"]
    assert f".include {(ROOT / 'bench' / 'fixture.spice').resolve()}" in lines
    assert "Binas comparator offset bench" not in text


def test_the_nominal_header_turns_mismatch_off(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt sample 3\n.param MC_MM_SWITCH=1\n.option seed=3\n")
    assert ".param MC_MM_SWITCH=0" in model.without_mismatch(header, tmp_path).read_text()
    header.write_text("* tt\n.option seed=3\n")
    with pytest.raises(ValueError):
        model.without_mismatch(header, tmp_path)


def test_a_deck_with_an_error_fails(tmp_path):
    with pytest.raises(RuntimeError):
        model.simulate("broken", "* broken\nv1 a 0 1\nr1 a 0 {undefined_value}\n.op\n.end\n", tmp_path, [])
    values = model.simulate("good", "* good\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"level = 0.5\"\n.endc\n.end\n",
                            tmp_path, ["level"])
    assert values["level"] == 0.5
    with pytest.raises(RuntimeError):
        model.simulate("good", "* good\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n", tmp_path, ["level"])


KIT_TEXT = """* kit
.subckt sky130_fd_sc_hd__and2_0 A B VGND VNB VPB VPWR X
.ends
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 VGND A X VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
.ends
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
X0 VGND A X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""


def kit_root(tmp_path, text=KIT_TEXT):
    library = tmp_path / "pdk" / model.KIT_LIBRARY
    library.parent.mkdir(parents=True)
    library.write_text(text)
    return tmp_path / "pdk"


def test_a_netlist_without_kit_buffers_gets_them_from_the_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(kit_root(tmp_path)))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt binas_ring a b\n.ends\n")
    text = model.with_kit_cells(netlist, tmp_path).read_text()
    assert ".subckt binas_ring" in text
    assert ".subckt sky130_fd_sc_hd__buf_1" in text and ".subckt sky130_fd_sc_hd__buf_2" in text
    assert "and2_0" not in text and text.count(".ends") == 3


def test_a_netlist_with_kit_buffers_is_kept(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "none"))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(KIT_TEXT)
    assert model.with_kit_cells(netlist, tmp_path) == netlist


def test_a_kit_without_the_buffers_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(kit_root(tmp_path, KIT_TEXT.split(".subckt sky130_fd_sc_hd__buf_2")[0])))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt binas_ring a b\n.ends\n")
    with pytest.raises(ValueError, match="buf_2"):
        model.with_kit_cells(netlist, tmp_path)
