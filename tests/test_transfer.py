import numpy as np
import pytest

from binas import transfer

LEVELS = np.linspace(-0.7, 0.7, 16)


def codes_of(levels, offset_lsb=0.0, gain=1.0):
    return [int(np.floor(gain * level / transfer.LSB + 512 + offset_lsb)) for level in levels]


def test_ideal_staircase():
    figures = transfer.staircase(list(LEVELS), codes_of(LEVELS))
    assert figures["error_lsb"] <= 0.6
    assert abs(figures["offset_lsb"]) <= 0.5
    assert abs(figures["gain_error_pct"]) < 0.2


@pytest.mark.parametrize("offset", [7.0, -7.0])
def test_offset_keeps_its_sign(offset):
    figures = transfer.staircase(list(LEVELS), codes_of(LEVELS, offset_lsb=offset))
    assert figures["offset_lsb"] == pytest.approx(offset, abs=0.5)


@pytest.mark.parametrize("gain", [1.02, 0.98])
def test_gain_error_keeps_its_sign(gain):
    figures = transfer.staircase(list(LEVELS), codes_of(LEVELS, gain=gain))
    assert figures["gain_error_pct"] == pytest.approx((gain - 1) * 100, abs=0.1)


@pytest.mark.parametrize("order", [(4, -2), (-2, 4), (-4, 2), (2, -4)])
def test_worst_error_in_either_order(order):
    codes = codes_of(LEVELS)
    codes[4] += order[0]
    codes[11] += order[1]
    assert transfer.staircase(list(LEVELS), codes)["error_lsb"] == pytest.approx(4.0, abs=1.0)


def test_lost_conversion_costs_the_range():
    codes = codes_of(LEVELS)
    codes[5] = None
    assert transfer.staircase(list(LEVELS), codes)["error_lsb"] == transfer.CODES


def test_too_few_levels_fail():
    with pytest.raises(ValueError):
        transfer.staircase([0.1, 0.2], [600, 700])
    with pytest.raises(ValueError):
        transfer.staircase(list(LEVELS), codes_of(LEVELS)[:-1])


@pytest.mark.parametrize("codes,span", [([500, 503, 501], 3), ([503, 500, 501], 3), ([512, 512], 0)])
def test_span(codes, span):
    assert transfer.span(codes) == span


def test_span_of_a_lost_conversion():
    assert transfer.span([500, None, 501]) == transfer.CODES
    with pytest.raises(ValueError):
        transfer.span([])
