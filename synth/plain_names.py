#!/usr/bin/env python3
"""Binas netlist with plain identifiers."""

import re
import sys
from pathlib import Path

ESCAPED = re.compile(r"\\(\S+)(?=\s)")


def plain(name):
    """g_bit[0].gate.kit_gate becomes g_bit_0__gate_kit_gate."""
    return re.sub(r"\W", "_", name)


def rewrite(text):
    """Replace every escaped identifier, failing where two would merge."""
    names = {}
    for name in ESCAPED.findall(text):
        new = plain(name)
        if names.setdefault(new, name) != name:
            raise ValueError(f"{names[new]} and {name} would both be {new}")
    taken = set(re.findall(r"(?<![\\\w])([A-Za-z_]\w*)", ESCAPED.sub(" ", text)))
    clash = taken & set(names)
    if clash:
        raise ValueError(f"{sorted(clash)[0]} is already a plain identifier")
    return ESCAPED.sub(lambda match: plain(match.group(1)), text)


def main():
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    print(f"plain_names: {source} to {target}")
    try:
        text = rewrite(source.read_text())
    except ValueError as error:
        sys.exit(f"plain_names: {error}")
    target.write_text(text)


if __name__ == "__main__":
    main()
