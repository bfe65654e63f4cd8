"""Figures of the CDAC weights bench (bench/cdac_weights.spice), printed as name = value.

Usage: python3 -m binas.weights [run.log]
The log defaults to run.log in $SIGNOFF_DIR. It reads the bench's samples of the four floating
nodes and its bit weights, and prints the weight errors, the DNL that the weights imply and the
plate parasitics in fF.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

BITS = 9
IDEAL = 2.0 ** np.arange(BITS)  # weight of bit k in ideal LSB
NODES = ["tp", "lp", "tn", "ln"]  # top_p, lsb_p, top_n, lsb_n
LSB_BITS = 4  # bits 3 to 0 sit on the LSB side of the bridge


def read(text):
    """{name: value} of every 'name = number' line of an ngspice log."""
    found = {}
    for name, value in re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", text, re.M):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            pass
    return found


def weight_errors(weights):
    """Each bit's error in LSB after the common gain is taken out (weights[k] is bit k)."""
    weights = np.asarray(weights, float)
    gain = weights.sum() / IDEAL.sum()
    return weights / gain - IDEAL


def thresholds(weights):
    """Input levels, in LSB, of the transitions to codes 1 to 1023 of the 10-bit converter.

    D9 is decided with no DAC move. Then bit 8 moves, by +weight or -weight as D9 was 1 or 0, and so
    on: the decision of bit i compares the input with the sum of (2 Dj - 1) w(j-1) over j > i. The
    transition to code c (c = prefix, 1, zeros below bit i) lies at that sum for c's prefix.
    """
    weights = np.asarray(weights, float)
    levels = np.zeros(1024)
    for code in range(1, 1024):
        i = (code & -code).bit_length() - 1  # the lowest set bit is the one decided
        levels[code] = sum((2 * ((code >> j) & 1) - 1) * weights[j - 1] for j in range(i + 1, 10))
    return levels[1:]


def dnl(weights):
    """Worst DNL in LSB over codes 1 to 1022, with the LSB from the end-point fit of the transitions."""
    levels = thresholds(weights)
    steps = np.diff(levels)
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    return float(np.max(np.abs(steps / lsb - 1)))


def capacitances(values, q, vstep):
    """The capacitance matrix of the floating nodes, and each step's charge into them, from the samples.

    Sample s of node n is values[f"{n}{s}"]: 0 before all, 1 to 9 after P bits 8 to 0 (steps of
    +vstep), 10 to 18 after N bits 8 to 0 (steps of -vstep; 19 and 20 before the charges), 21 to 24
    after a charge q into top_p, lsb_p, top_n and lsb_n.
    """
    sample = np.array([[values[f"{node}{s}"] for node in NODES] for s in range(25)])
    moved = sample[21:25] - sample[20:24]  # row j: the change of every node for a charge into node j
    matrix = q * np.linalg.inv(moved.T)
    steps = np.diff(sample[:20], axis=0)  # row s: the change after step s + 1
    charges = steps[:9] @ matrix.T / vstep  # P bits 8 to 0: capacitance from each bit to each node
    charges_n = steps[10:19] @ matrix.T / -vstep
    return matrix, charges, charges_n


def parasitics(matrix, charges, charges_n):
    """fF from each top plate and each bridge node to all but its own side's DAC: the bottom plates
    of its side (and the top plate or bridge node across the bridge)."""
    found = {}
    for side, (top, bridge), own in (("p", (0, 1), charges), ("n", (2, 3), charges_n)):
        across = -matrix[top, bridge]
        found[f"top_parasitic_{side}_ff"] = (matrix[top, top] - across - own[:, top].sum()) * 1e15
        found[f"lsb_parasitic_{side}_ff"] = (matrix[bridge, bridge] - across - own[BITS - LSB_BITS:, bridge].sum()) * 1e15
        found[f"bridge_{side}_ff"] = across * 1e15
    return found


def figures(values):
    weights = np.array([values[f"weight{k}"] for k in range(BITS)])
    errors = weight_errors(weights)
    result = {f"weight_error{k}_lsb": errors[k] for k in range(BITS)}
    result["weight_error_max_lsb"] = float(np.max(np.abs(errors)))
    result["gain"] = weights.sum() / IDEAL.sum()
    result["dnl_weights_lsb"] = dnl(weights)
    for side in "pn":
        side_weights = np.array([values[f"weight{side}{k}"] for k in range(BITS)])
        result[f"weight_error_{side}_max_lsb"] = float(np.max(np.abs(weight_errors(side_weights))))
    if all(f"{node}24" in values for node in NODES):
        result |= parasitics(*capacitances(values, values["charge"], values["step"]))
        result["top_parasitic_max_ff"] = max(result["top_parasitic_p_ff"], result["top_parasitic_n_ff"])
        result["lsb_parasitic_max_ff"] = max(result["lsb_parasitic_p_ff"], result["lsb_parasitic_n_ff"])
    return result


def main(argv):
    path = Path(argv[0]) if argv else Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    values = read(path.read_text(errors="replace"))
    try:
        result = figures(values)
    except KeyError as missing:
        print(f"binas.weights: {path} has no value {missing}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
