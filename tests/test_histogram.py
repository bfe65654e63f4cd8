import math
from pathlib import Path

import numpy as np
import pytest

from binas import histogram

CASES = Path(__file__).parent / "cases"


def exact_counts(widths=None, amplitude=520.0, centre=511.8, total=10**7):
    """The expected histogram of a sine over a quantizer whose codes 1 to 1022 have the given widths.

    Code 1 begins at 0.5, in codes. Counts are rounded from the cumulative share, so they add up
    to total.
    """
    widths = np.ones(histogram.CODES - 2) if widths is None else widths
    levels = 0.5 + np.concatenate([[0.0], np.cumsum(widths)])
    below = 1 - np.arccos(np.clip((levels - centre) / amplitude, -1, 1)) / math.pi
    return np.diff(np.round(total * np.concatenate([[0.0], below, [1.0]])).astype(np.int64))


def planted(changes):
    widths = np.ones(histogram.CODES - 2)
    for code, width in changes.items():
        widths[code - 1] = width
    return exact_counts(widths)


def test_ideal_quantizer():
    dnl, inl, missing = histogram.sine_dnl_inl(exact_counts())
    assert len(dnl) == len(inl) == 1022
    assert np.max(np.abs(dnl)) < 0.01
    assert np.max(np.abs(inl)) < 0.01
    assert missing == 0


def test_wide_code_beside_a_narrow_one():
    dnl, inl, missing = histogram.sine_dnl_inl(planted({400: 2.0, 401: 0.5}))
    assert dnl[400 - 1] == pytest.approx(1.0, abs=0.05)
    assert dnl[401 - 1] == pytest.approx(-0.5, abs=0.05)
    assert np.max(np.abs(np.delete(dnl, [399, 400]))) < 0.05
    assert histogram.largest(dnl) == pytest.approx(1.0, abs=0.05)
    assert int(np.argmax(np.abs(dnl))) + 1 == 400
    assert missing == 0


def test_missing_code_is_counted():
    counts = planted({600: 0.0, 601: 2.0})
    assert counts[600] == 0
    dnl, inl, missing = histogram.sine_dnl_inl(counts)
    assert missing == 1
    assert dnl[600 - 1] == pytest.approx(-1.0, abs=0.05)


def test_codes_outside_the_range_are_left_out():
    counts = planted({600: 0.0, 601: 2.0})
    dnl, inl, missing = histogram.sine_dnl_inl(counts, first=100, last=500)
    assert len(dnl) == len(inl) == 401
    assert missing == 0
    assert inl[0] == 0.0


def bump(code, error):
    """A code error LSB off its width, paid back by the two codes above it."""
    return {code: 1 + error, code + 1: 1 - error / 2, code + 2: 1 - error / 2}


@pytest.mark.parametrize("low,high,worst", [
    (0.9, -0.7, 0.9),
    (-0.9, 0.7, -0.9),
    (-0.7, 0.9, 0.9),
    (0.7, -0.9, -0.9),
])
def test_worst_dnl_in_either_order(low, high, worst):
    dnl, _, _ = histogram.sine_dnl_inl(planted(bump(300, low) | bump(700, high)))
    assert histogram.largest(dnl) == pytest.approx(worst, abs=0.05)


@pytest.mark.parametrize("values,worst", [
    ([0.9, -0.4, 0.2], 0.9),
    ([-0.4, 0.2, 0.9], 0.9),
    ([-0.9, 0.4, 0.2], -0.9),
    ([0.4, 0.2, -0.9], -0.9),
])
def test_largest_keeps_the_sign(values, worst):
    assert histogram.largest(values) == worst


def test_largest_of_nothing_fails():
    with pytest.raises(ValueError):
        histogram.largest([])


def test_bad_histograms_fail():
    good = exact_counts()
    negative = good.copy()
    negative[37] = -1
    fraction = good.astype(float)
    fraction[37] += 0.5
    not_a_number = good.astype(float)
    not_a_number[37] = math.nan
    inside = exact_counts(amplitude=480.0)
    one_code = good // 1000
    one_code[512] = 10**6
    cases = {
        "short": (good[:-1], "1024 counts"),
        "negative": (negative, "negative"),
        "fraction": (fraction, "whole number"),
        "not a number": (not_a_number, "whole number"),
        "text": (good.astype(str), "not a number"),
        "too few samples": (exact_counts(total=5000), "too few"),
        "sine inside the range": (inside, "did not overdrive"),
        "one code": (one_code, "most of the samples"),
    }
    for name, (counts, reason) in cases.items():
        print(f"histogram case: {name}")
        with pytest.raises(ValueError, match=reason):
            histogram.sine_dnl_inl(counts)


@pytest.mark.parametrize("first,last", [(0, 1022), (1, 1023), (500, 500)])
def test_bad_code_range_fails(first, last):
    with pytest.raises(ValueError):
        histogram.sine_dnl_inl(exact_counts(), first=first, last=last)


def test_record_file():
    codes = histogram.read_codes(CASES / "codes_good.txt")
    assert list(codes) == [0, 511, 512, 1023]
    counts = histogram.count_codes(codes)
    assert len(counts) == histogram.CODES
    assert counts.sum() == 4 and counts[511] == 1


@pytest.mark.parametrize("name,reason", [
    ("codes_text.txt", "not a code"),
    ("codes_fraction.txt", "not a code"),
    ("codes_cut.txt", "was cut"),
    ("codes_outside.txt", "outside"),
    ("codes_negative.txt", "outside"),
    ("no_such_record.txt", "no such"),
])
def test_bad_record_files_fail(name, reason):
    with pytest.raises(ValueError, match=reason):
        histogram.read_codes(CASES / name)


def test_bad_records_fail_to_count():
    with pytest.raises(ValueError):
        histogram.count_codes([])
    with pytest.raises(ValueError):
        histogram.count_codes([3, 1024])
    with pytest.raises(ValueError):
        histogram.count_codes([3.0, 4.5])
