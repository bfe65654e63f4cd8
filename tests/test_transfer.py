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


@pytest.mark.parametrize("name,codes", [
    ("stuck", [512] * len(LEVELS)),
    ("inverted", [1023 - code for code in codes_of(LEVELS)]),
    ("half gain", codes_of(LEVELS, gain=0.5)),
    ("double gain", codes_of(LEVELS * 0.5, gain=2.0)),
])
def test_dead_converter_fails_the_figure(name, codes):
    levels = LEVELS * 0.5 if name == "double gain" else LEVELS
    figures = transfer.staircase(list(levels), codes)
    assert figures["error_lsb"] > 1.5, name


@pytest.mark.parametrize("gain", [0.85, 1.15])
def test_gain_inside_the_range_is_judged_on_its_error(gain):
    figures = transfer.staircase(list(LEVELS * 0.8), codes_of(LEVELS * 0.8, gain=gain))
    assert figures["error_lsb"] <= 0.6


def line(gain, offset_lsb):
    """The continuous transfer in codes: gain about mid-scale, offset in LSB."""
    return lambda vin: gain * (transfer.ideal(vin) - 511.5) + 511.5 + offset_lsb


def straddling(gain=1.0, offset_lsb=0.0, away=0.8):
    """Levels away LSB either side of the real transitions of codes 256, 512 and 768, and five on code centres."""
    to_vin = lambda place: ((place - 511.5 - offset_lsb) / gain + 511.5 - transfer.CODES / 2 + 0.5) * transfer.LSB
    levels = [to_vin(place) for place in (100, 400, 600, 700, 900)]
    for target in (256, 512, 768):
        levels += [to_vin(target - 0.5 - away), to_vin(target - 0.5 + away)]
    levels = sorted(levels)
    transfer_line = line(gain, offset_lsb)
    return levels, [int(np.floor(transfer_line(level) + 0.5)) for level in levels]


@pytest.mark.parametrize("gain,offset", [(1.0, 0.0), (1.04, 3.0), (0.96, -2.0)])
def test_straddles_follow_the_real_transitions(gain, offset):
    levels, codes = straddling(gain, offset)
    figures = transfer.straddles(levels, codes)
    assert figures["straddle_min_lsb"] == pytest.approx(0.8, abs=0.05)
    assert figures["straddle_max_lsb"] == pytest.approx(0.8, abs=0.05)


@pytest.mark.parametrize("moved", [1, 9])
def test_straddles_pick_the_worst_in_either_order(moved):
    levels, codes = straddling()
    shift = -0.5 if moved == 1 else 0.5
    levels[moved] += shift * transfer.LSB
    codes = [int(np.floor(line(1.0, 0.0)(level) + 0.5)) for level in levels]
    figures = transfer.straddles(levels, codes)
    assert figures["straddle_max_lsb"] == pytest.approx(1.3, abs=0.15)
    assert figures["straddle_min_lsb"] == pytest.approx(0.8, abs=0.15)


def test_straddles_need_both_sides():
    with pytest.raises(ValueError):
        transfer.straddles(list(np.linspace(0.05, 0.6, 8)), codes_of(np.linspace(0.05, 0.6, 8)))
