"""The CDAC weight figures: weight errors and the DNL that a set of bit weights implies."""

import numpy as np

from binas import weights


def test_ideal_weights_have_no_error_and_no_dnl():
    ideal = 2.0 ** np.arange(9)
    assert np.allclose(weights.weight_errors(ideal), 0)
    assert weights.dnl(ideal) < 1e-9


def test_common_gain_is_taken_out():
    assert np.allclose(weights.weight_errors(0.97 * 2.0 ** np.arange(9)), 0)


def test_thresholds_of_the_split_first_decision():
    levels = weights.thresholds(2.0 ** np.arange(9))
    assert levels[511] == 0  # code 512 at zero input, decided with no DAC move
    assert levels[767] == 256 and levels[0] == -511 and levels[-1] == 511


def test_a_short_msb_narrows_the_middle_steps():
    bits = 2.0 ** np.arange(9)
    bits[8] -= 0.2  # bit 8 short by 0.2 LSB: the steps either side of code 512 shrink by 0.2 LSB
    assert abs(weights.dnl(bits) - 0.2) < 0.01


def test_parasitics_from_a_known_network():
    """Two floating nodes per side, as the bench measures them, from a network drawn by hand."""
    c = {"unit": 20e-15, "top_gnd": 10e-15, "lsb_gnd": 3e-15, "top_n": 1e-15}
    units = [16, 8, 4, 2, 1, 8, 4, 2, 1]
    # Capacitance matrix of top_p, lsb_p, top_n, lsb_n with every bottom plate held
    own_top = sum(units[:5]) * c["unit"]
    own_lsb = sum(units[5:]) * c["unit"]
    side = np.array([[own_top + c["unit"] + c["top_gnd"] + c["top_n"], -c["unit"]],
                     [-c["unit"], own_lsb + c["unit"] + c["lsb_gnd"]]])
    matrix = np.zeros((4, 4))
    matrix[:2, :2] = side
    matrix[2:, 2:] = side
    matrix[0, 2] = matrix[2, 0] = -c["top_n"]
    charges = np.zeros((9, 4))
    for row, count in enumerate(units):
        charges[row, 0 if row < 5 else 1] = count * c["unit"]
    found = weights.parasitics(matrix, charges, charges[:, [2, 3, 0, 1]])
    assert abs(found["top_parasitic_p_ff"] - 11) < 1e-9
    assert abs(found["lsb_parasitic_p_ff"] - 3) < 1e-9
    assert abs(found["bridge_n_ff"] - 20) < 1e-9
