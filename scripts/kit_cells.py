#!/usr/bin/env python3
"""Binas logic cells as Magic extracts them from the kit's layouts.

The kit's plain cell netlists carry no junction areas and no wiring inside the cells. This extracts
each sky130_fd_sc_hd cell that the routed logic uses from the kit's own .mag layout, with every
junction's area and perimeter and every capacitance of its wiring, and writes them as subcircuits
named binas_hd_<cell> with the kit's port order. Each extracted cell must hold the same transistors
as the kit's netlist (type, width and length), or this stops.

Usage: kit_cells.py ROUTED_JSON TARGET
"""

import json
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd"
MAGICRC = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
PREFIX = "sky130_fd_sc_hd__"


class CellError(Exception):
    pass


def local_name(kind):
    """The project's name for the extracted copy of a kit cell."""
    if not kind.startswith(PREFIX):
        raise CellError(f"{kind} is not a sky130_fd_sc_hd cell")
    return "binas_hd_" + kind[len(PREFIX):]


def kit_subckts(text):
    """Each .subckt of a netlist: its ports and its transistor lines, continuation lines joined."""
    cells, name = {}, None
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            cells[name] = {"ports": words[2:], "devices": [], "caps": [], "other": []}
        elif words[0].lower() == ".ends":
            name = None
        elif name and words[0][0] in "Xx":
            cells[name]["devices"].append(words)
        elif name and words[0][0] in "Cc":
            cells[name]["caps"].append(words)
        elif name and not words[0].startswith("*"):
            cells[name]["other"].append(words)
    return cells


def device_key(words):
    """Model, width and length of one transistor line, in um to 1 nm."""
    model = next(word for word in words[1:] if word.startswith("sky130_fd_pr__"))
    values = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            scale = 1e-6 if value.endswith("u") else 1.0
            values[key.lower()] = float(value.rstrip("u")) * scale
    return model, round(values["w"] * 1000), round(values["l"] * 1000)


def extract(kind, work):
    """Magic's netlist of one kit cell, with junction areas and all wiring capacitance."""
    shutil.copy(KIT / "mag" / f"{kind}.mag", work / f"{kind}.mag")
    script = work / f"{kind}.tcl"
    script.write_text("\n".join([
        f"load {kind}", "select top cell", "extract do local", "extract all",
        "ext2spice lvs", "ext2spice cthresh 0", f"ext2spice -o {kind}.spice", "quit -noprompt", ""]))
    log = work / f"{kind}.log"
    with log.open("w") as out:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), script.name],
                              cwd=work, stdout=out, stderr=subprocess.STDOUT, timeout=300)
    netlist = work / f"{kind}.spice"
    if done.returncode != 0 or not netlist.exists():
        raise CellError(f"magic did not extract {kind} (see {log})")
    return netlist.read_text()


def rewrite(kind, extracted, kit):
    """The extracted cell under the project's name, with the kit's port order, checked against the kit."""
    cells = kit_subckts(extracted)
    if kind not in cells:
        raise CellError(f"Magic's netlist of {kind} has no subcircuit of that name")
    cell = cells[kind]
    if sorted(cell["ports"]) != sorted(kit["ports"]):
        raise CellError(f"{kind}: extracted ports {cell['ports']} differ from the kit's {kit['ports']}")
    got = Counter(device_key(words) for words in cell["devices"])
    want = Counter(device_key(words) for words in kit["devices"])
    if got != want:
        raise CellError(f"{kind}: extracted transistors {dict(got)} differ from the kit's {dict(want)}")
    fets = [words for words in cell["devices"] if "fet" in device_key(words)[0]]
    missing = [words[0] for words in fets if not all(f" {key}=" in " " + " ".join(words) for key in ("ad", "as", "pd", "ps"))]
    if missing:
        raise CellError(f"{kind}: transistors {missing} have no junction areas")
    if cell["other"]:
        raise CellError(f"{kind}: Magic's netlist holds lines that are neither transistors nor capacitors: {cell['other'][:3]}")
    if not cell["caps"]:
        raise CellError(f"{kind}: Magic extracted no wiring capacitance")
    # Magic writes each value in fF, and a zero as a bare 0
    if any(len(words) != 4 or not (words[3].endswith("f") or words[3] == "0") for words in cell["caps"]):
        raise CellError(f"{kind}: a capacitor is not written as two nodes and a value in fF")
    farads = sum(float(words[3].removesuffix("f")) for words in cell["caps"])
    lines = [f"* {kind} as Magic extracts it from the kit's layout: {len(cell['devices'])} devices, "
             f"{len(cell['caps'])} capacitors, {farads:.2f} fF",
             f".subckt {local_name(kind)} {' '.join(kit['ports'])}"]
    lines += [" ".join(words) for words in cell["devices"] + cell["caps"]]
    lines += [".ends", ""]
    return "\n".join(lines)


def main():
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    module = json.loads(source.read_text())["modules"]["binas_sar"]
    kinds = sorted({cell["type"] for cell in module["cells"].values()})
    kit = kit_subckts((KIT / "spice/sky130_fd_sc_hd.spice").read_text())
    work = target.parent / "kit_cells"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    text = ["* Binas: the kit cells of the routed logic as Magic extracts them from the kit's layouts",
            f"* (generated by scripts/kit_cells.py from {source}; do not edit)", ""]
    try:
        for kind in kinds:
            if kind not in kit:
                raise CellError(f"{kind} is not in the kit's netlist")
            text.append(rewrite(kind, extract(kind, work), kit[kind]))
    except CellError as error:
        sys.exit(f"kit_cells: {error}")
    target.write_text("\n".join(text))
    print(f"kit_cells: wrote {len(kinds)} extracted cells to {target}")


if __name__ == "__main__":
    main()
