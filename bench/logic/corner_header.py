#!/usr/bin/env python3
"""Binas logic bench corner header."""

import re
import sys
import tomllib
from pathlib import Path

LIMITS = Path("signoff/binas.limits.toml")


class HeaderError(Exception):
    pass


def corner(name):
    """The corner entry of the limits file."""
    entries = [entry for entry in tomllib.loads(LIMITS.read_text())["corner"] if entry["name"] == name]
    if len(entries) != 1:
        raise HeaderError(f"{LIMITS} has {len(entries)} corners named {name}")
    return entries[0]


def replace(text, pattern, value, what):
    """Replace the one line that matches, or fail."""
    found = re.subn(pattern, value, text, flags=re.M)
    if found[1] != 1:
        raise HeaderError(f"the typical header has {found[1]} lines for {what}")
    return found[0]


def header(typical, entry):
    """The typical header moved to the process, supply, temperature, wiring and parameters of entry."""
    text = Path(typical).read_text()
    base = corner("tt")
    if base["process"] != "tt" or base.get("res") or base.get("cap"):
        raise HeaderError("the corner tt of the limits file is not the typical process")
    process, res, cap = entry["process"], entry.get("res"), entry.get("cap")
    if res not in ("high", "low") or cap not in ("high", "low"):
        raise HeaderError(f"corner {entry['name']} gives no high or low res and cap")
    rescap = f"res_{res}__cap_{cap}"

    # Move the kit's model files
    text = replace(text, r"^\* tt$", f"* {entry['name']}", "the title")
    text = replace(text, r"parameters_fet_tt\.spice$", f"parameters_fet_{process}.spice", "the device parameters")
    text = replace(text, r"parameters_res_nom\.spice$", f"parameters_res_{res}.spice", "the resistors")
    text = replace(text, r"parameters_cap_nom\.spice$", f"parameters_cap_{cap}.spice", "the capacitors")
    text = replace(text, r"corners/tt\.spice$", f"corners/{process}.spice", "the process corner")
    text = replace(text, r"corners/tt/specialized_cells\.spice$", f"corners/{process}/specialized_cells.spice",
                   "the specialized cells")
    text = replace(text, r"res_typical__cap_typical\.spice$", f"{rescap}.spice", "the wiring corner")
    text = replace(text, r"res_typical__cap_typical__lin\.spice$", f"{rescap}__lin.spice", "the linear wiring corner")

    # Set temperature, supply and parameters
    text = replace(text, r"^\.temp .*$", f".temp {entry['temp']:g}", "the temperature")
    values = {"vdd": entry["vdd"], **entry["params"]}
    for name, value in values.items():
        if name not in base["params"] and name != "vdd":
            raise HeaderError(f"corner {entry['name']} has a parameter {name} that tt has not")
        text = replace(text, rf"^\.param {name}=.*$", f".param {name}={value:g}", f"the parameter {name}")
    for line in text.splitlines():
        if re.search(r"(_tt\.spice|/tt\.spice|/tt/|_nom\.spice|typical)", line):
            raise HeaderError(f"a typical file is left in the header: {line}")
    return text


def main():
    typical, name, target = sys.argv[1:4]
    entry = corner(name)
    Path(target).write_text(header(typical, entry))
    print(f"corner_header: {name} at {entry['process']}, {entry['vdd']:g} V, {entry['temp']:g} C in {target}")
    print(f"temp = {entry['temp']:g}")
    print(f"logic_ns = {entry['params']['logic_ns']:g}")


if __name__ == "__main__":
    try:
        main()
    except HeaderError as error:
        sys.exit(f"corner_header: {error}")
