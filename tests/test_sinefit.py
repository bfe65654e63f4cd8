import math

import numpy as np
import pytest

from binas import sinefit

CYCLES = 29 / 64


def sine(count, amplitude, offset, cycles=CYCLES, phase=0.4):
    return amplitude * np.cos(2 * math.pi * cycles * np.arange(count) + phase) + offset


def test_fit_recovers_amplitude_offset_and_phase():
    fit = sinefit.fit4(sine(64, 400.0, 512.0, phase=0.7), CYCLES * 1.0002)
    assert fit["amplitude"] == pytest.approx(400.0, rel=1e-6)
    assert fit["offset"] == pytest.approx(512.0, abs=1e-6)
    assert fit["phase"] == pytest.approx(0.7, abs=1e-6)
    assert fit["cycles"] == pytest.approx(CYCLES, rel=1e-9)


def test_fit_keeps_the_sign_of_offset_and_phase():
    fit = sinefit.fit4(sine(64, 300.0, -20.0, phase=-1.1), CYCLES)
    assert fit["offset"] == pytest.approx(-20.0, abs=1e-6)
    assert fit["phase"] == pytest.approx(-1.1, abs=1e-6)


def test_sinad_of_known_noise():
    noise = np.random.default_rng(7).normal(0.0, 2.0, 4096)
    samples = sine(4096, 400.0, 512.0, cycles=1855 / 4096) + noise
    expected = 20 * math.log10(400.0 / math.sqrt(2) / np.std(noise))
    assert sinefit.sinad_db(samples, 1855 / 4096) == pytest.approx(expected, abs=0.1)


def test_sinad_halves_with_double_noise():
    rng = np.random.default_rng(11)
    clean = sine(4096, 400.0, 512.0, cycles=1855 / 4096)
    noise = rng.normal(0.0, 1.0, 4096)
    gap = sinefit.sinad_db(clean + noise, 1855 / 4096) - sinefit.sinad_db(clean + 2 * noise, 1855 / 4096)
    assert gap == pytest.approx(20 * math.log10(2), abs=0.05)


def test_ideal_ten_bit_quantizer():
    codes = np.floor(sine(4096, 0.891 * 512, 512.0, cycles=1855 / 4096))
    assert sinefit.sinad_db(codes, 1855 / 4096) == pytest.approx(6.02 * 10 + 1.76 - 1.0, abs=0.3)


def test_too_few_samples_fail():
    with pytest.raises(ValueError):
        sinefit.fit4(sine(5, 1.0, 0.0), CYCLES)


def test_a_garbled_sample_fails():
    samples = sine(64, 1.0, 0.0)
    samples[10] = math.nan
    with pytest.raises(ValueError):
        sinefit.fit4(samples, CYCLES)


def test_a_constant_record_fails():
    with pytest.raises(ValueError, match="constant"):
        sinefit.sinad_db(np.full(64, 512.0), CYCLES)


def test_a_start_one_bin_off_fails():
    codes = np.floor(sine(64, 0.891 * 512, 512.0))
    with pytest.raises(ValueError):
        sinefit.sinad_db(codes, 30 / 64)


def test_a_fit_that_cannot_converge_fails():
    codes = np.floor(sine(64, 0.891 * 512, 512.0))
    with pytest.raises(ValueError, match="converge"):
        sinefit.fit4(codes, CYCLES, rounds=1)


def test_quantized_sine_converges_near_its_start():
    codes = np.floor(sine(64, 0.891 * 512, 512.0))
    fit = sinefit.fit4(codes, CYCLES)
    assert abs(fit["cycles"] - CYCLES) * 64 < 0.01


def test_fit_converges_on_a_record_at_rounding_noise():
    from tests.test_align import quantize, sine64
    codes = quantize(sine64(328.0))
    assert 55 < sinefit.sinad_db(codes, 29 / 64) < 70
