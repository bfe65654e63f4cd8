"""CDAC placement centroids"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "cdac.py"

# A linear gradient of 0.1 % per 100 um moves bit k by 2^k * GRADIENT * offset LSB. Every bit's
# centroid must lie close enough to its half's centre that this stays within BUDGET_LSB.
GRADIENT = 1e-5  # per um
BUDGET_LSB = 0.002


def load():
    spec = importlib.util.spec_from_file_location("cdac", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def tolerance_um(bit):
    return BUDGET_LSB / (2 ** bit * GRADIENT)


def offsets(cdac, half):
    """Distance in um from each bit's centroid to the centre of its half."""
    centre = np.array(cdac.half_centre(half))
    found = {}
    for bit in cdac.BITS:
        points = np.array([(x, y) for b, x, y in cdac.units(half) if b == bit])
        found[bit] = float(np.hypot(*(points.mean(axis=0) - centre)))
    return found


def misplaced(cdac, half):
    return {bit: offset for bit, offset in offsets(cdac, half).items() if offset > tolerance_um(bit)}


@pytest.mark.parametrize("half", ["p", "n"])
def test_every_bit_is_centred_on_its_half(half):
    cdac = load()
    found = offsets(cdac, half)
    print(half, {bit: round(offset, 3) for bit, offset in found.items()})
    assert not misplaced(cdac, half)


@pytest.mark.parametrize("half", ["p", "n"])
def test_unit_counts_are_binary(half):
    cdac = load()
    bits = [b for b, _, _ in cdac.units(half)]
    assert [bits.count(k) for k in range(9)] == [1, 2, 4, 8, 1, 2, 4, 8, 16]


def test_halves_are_mirror_images():
    cdac = load()
    p = sorted((b, round(cdac.WIDTH - x, 6), round(y, 6)) for b, x, y in cdac.units("p"))
    n = sorted((b, round(x, 6), round(y, 6)) for b, x, y in cdac.units("n"))
    assert p == n


@pytest.mark.parametrize("half", ["p", "n"])
def test_a_swapped_column_fails(half):
    cdac = load()
    cdac.COLUMNS["M0"], cdac.COLUMNS["M1"] = cdac.COLUMNS["M1"], cdac.COLUMNS["M0"]
    found = misplaced(cdac, half)
    print(half, "swapped M0 and M1:", {bit: round(offset, 3) for bit, offset in found.items()})
    assert 8 in found and 7 in found


def test_one_unit_moved_between_bits_fails():
    cdac = load()
    cdac.COLUMNS["M1"][3], cdac.COLUMNS["M1"][6] = cdac.COLUMNS["M1"][6], cdac.COLUMNS["M1"][3]
    assert {6, 7} <= set(misplaced(cdac, "p"))
