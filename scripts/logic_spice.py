#!/usr/bin/env python3
"""Binas logic gate netlist to SPICE.

The gate view is the routed netlist as transistors: each kit cell as Magic extracts it from the kit's
layout (scripts/kit_cells.py), and each routed net loaded with its wiring capacitance from the
routed block's extraction (the flow's OpenRCX SPEF), lumped to ground. The routed block has no port
buffers, so the outputs leave the cells that drive them.

It also writes, beside TARGET, the capture probes of the gate view (binas_logic_probes.spice): for
each flip-flop whose D is a decision, that is the output of a cell driven by outp or outn, its kit
cell and its clock and data nets, as comment lines that binas.startup reads and as .save lines for a
bench that places the gate view as xlogic.

Usage: logic_spice.py ROUTED_JSON SPEF TARGET
"""

import json
import os
import re
import sys
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PREFIX = "sky130_fd_sc_hd__"
SUPPLIES = {"VGND": "vss", "VNB": "vss", "VPWR": "vdd", "VPB": "vdd"}
INPUTS = ["track", "en", "outp", "outn", "ready"]
DRIVES = [f"up{i}" for i in range(8, -1, -1)] + [f"dn{i}" for i in range(8, -1, -1)] + ["stop", "last"]
RESULT = [f"d{i}" for i in range(9, -1, -1)]


def kit_ports():
    """Port order of every kit cell, from its .subckt line."""
    ports = {}
    for line in KIT.read_text().splitlines():
        if line.lower().startswith(".subckt "):
            words = line.split()
            ports[words[1]] = words[2:]
    return ports


def spef_loads(text):
    """Total wiring capacitance of each net of a SPEF file, in fF, by its name in the netlist."""
    units = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)", text, re.M)
    if not units or units.group(2).upper() not in ("PF", "FF"):
        sys.exit("logic_spice: the SPEF gives no capacitance unit of PF or FF")
    scale = float(units.group(1)) * (1000.0 if units.group(2).upper() == "PF" else 1.0)
    names = dict(re.findall(r"^\*(\d+)\s+(\S+)\s*$", text, re.M))
    loads = {}
    for key, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        name = names[key[1:]] if key.startswith("*") else key
        loads[name.replace("\\", "")] = float(value) * scale
    if not loads:
        sys.exit("logic_spice: the SPEF holds no net")
    return loads


def core_lines(netlist, ports, loads, cells=None):
    """One X line per mapped cell, pins in the kit's order, then each net's wiring capacitance.

    cells, where given, receives each mapped cell as (instance, kind, {pin: node}).
    """
    module = netlist["modules"]["binas_sar"]
    names = {}
    for name, net in module["netnames"].items():
        for index, bit in enumerate(net["bits"]):
            wide = len(net["bits"]) > 1
            label = re.sub(r"\W", "_", f"{name}{index}" if wide else name)
            if isinstance(bit, int) and (bit not in names or not net.get("hide_name")):
                names.setdefault(bit, label)
    port_nets = {}
    for name, port in module["ports"].items():
        for index, bit in enumerate(port["bits"]):
            base, _, index_text = name.rstrip("]").partition("[")
            pin = {"data": "d"}.get(base, base) + (index_text or (str(index) if len(port["bits"]) > 1 else ""))
            # One node carries one port, or a port would be left unconnected
            if bit in port_nets:
                sys.exit(f"logic_spice: ports {port_nets[bit]} and {pin} share one net")
            # An input reaches the core through a named tie; an output is the port itself
            port_nets[bit] = pin + "_core" if port["direction"] == "input" else pin

    def node(bit):
        return port_nets[bit] if bit in port_nets else f"n{names.get(bit, bit)}"

    lines = []
    driven = set()
    for count, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in ports:
            sys.exit(f"logic_spice: {kind} is not a kit cell")
        nodes = []
        for pin in ports[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            # Leave the unused side of a tie cell open
            if pin not in cell["connections"] and kind == "sky130_fd_sc_hd__conb_1":
                nodes.append(f"n{count}_{pin.lower()}_open")
                continue
            if pin not in cell["connections"]:
                sys.exit(f"logic_spice: {name} ({kind}) has no connection on {pin}")
            (bit,) = cell["connections"][pin]
            if not isinstance(bit, int):
                sys.exit(f"logic_spice: {name} pin {pin} is tied to constant {bit}")
            nodes.append(node(bit))
            if cell.get("port_directions", {}).get(pin) == "output":
                driven.add(bit)
        lines.append(f"xg{count} {' '.join(nodes)} binas_hd_{kind[len(PREFIX):]}")
        if cells is not None:
            cells.append((f"xg{count}", kind, dict(zip(ports[kind], nodes))))
    # Wiring of the routed nets, each once
    wired, used = [], set()
    for name, net in module["netnames"].items():
        for index, bit in enumerate(net["bits"]):
            spef = f"{name}[{index + net.get('offset', 0)}]" if len(net["bits"]) > 1 else name
            if spef in loads and isinstance(bit, int) and bit not in used:
                used.add(bit)
                wired.append(spef)
                lines.append(f"cw{len(wired)} {node(bit)} vss {loads[spef]:.4f}f")
    unplaced = sorted(set(loads) - set(wired))
    if unplaced:
        sys.exit(f"logic_spice: SPEF nets {unplaced} are not nets of the routed netlist")
    # Every output must leave a cell's output pin, or the analog core would see it float
    floating = sorted(name for bit, name in port_nets.items() if not name.endswith("_core") and bit not in driven)
    if floating:
        sys.exit(f"logic_spice: outputs {floating} reach no cell output")
    return lines


def capture_probes(cells):
    """The decision flip-flops: (instance, output, clock, data, kit cell) for each flip-flop whose D
    is driven by a cell whose input is outp or outn."""
    decisions = {pins["X"] for _, kind, pins in cells
                 if "X" in pins and pins.get("A") in ("outp_core", "outn_core")}
    probes = [(name, pins["Q"], pins["CLK"], pins["D"], kind) for name, kind, pins in cells
              if kind.startswith(PREFIX + "dfrtp") and pins["D"] in decisions]
    if len(probes) != 21:
        sys.exit(f"logic_spice: found {len(probes)} decision flip-flops, not 21 (two a bit and DATA[0])")
    return probes


def probe_lines(probes):
    text = ["* Capture probes of the Binas gate view (generated by scripts/logic_spice.py from the routed",
            "* netlist; do not edit). Each line: capture INSTANCE OUTPUT cell KIT_CELL clock NET data NET.",
            "* The .save lines name the gate view as the bench places it, xlogic."]
    text += [f"* capture {name} {output} cell {kind} clock {clock} data {data}" for name, output, clock, data, kind in probes]
    nets = sorted({net for _, _, clock, data, _ in probes for net in (clock, data)})
    text += [f".save v(xlogic.{net})" for net in nets]
    return text


def main():
    source, spef, target = Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3])
    print(f"logic_spice: reading {source} and {spef}")
    loads = spef_loads(spef.read_text())
    cells = []
    core = core_lines(json.loads(source.read_text()), kit_ports(), loads, cells)
    probes = capture_probes(cells)
    ports = " ".join(INPUTS + DRIVES + ["done"] + RESULT)
    text = ["* Binas SAR logic, gate view (generated by scripts/logic_spice.py from the routed netlist and its",
            "* extracted wiring; do not edit). The cells are in kit_cells.spice, written by scripts/kit_cells.py.",
            ".include kit_cells.spice",
            f".subckt binas_logic {ports} vdd vss", "", "* Inputs"]
    # Tie each input to the core node that the benches probe, with no cell between
    # The routed block has no input cells, and a buffer on outp and outn but none on ready made the
    # decisions reach the flip-flops with the clock gates' edge.
    text += [f"vin_{name} {name} {name}_core 0" for name in INPUTS]
    text += ["", "* Mapped logic, then the routed wiring"] + core
    text += [".ends"]
    target.write_text("\n".join(text) + "\n")
    target.with_name("binas_logic_probes.spice").write_text("\n".join(probe_lines(probes)) + "\n")
    cells = sum(line.startswith("xg") for line in core)
    print(f"logic_spice: wrote {cells} cells and {len(loads)} wired nets, {sum(loads.values()):.1f} fF, to {target}")


if __name__ == "__main__":
    main()
