import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import kit_cells  # noqa: E402
import logic_spice  # noqa: E402

CASE = Path(__file__).parent / "cases" / "gate_view"
KIND = "sky130_fd_sc_hd__buf_1"
PORTS = {KIND: ["A", "VGND", "VNB", "VPB", "VPWR", "X"]}


def kit():
    return kit_cells.kit_subckts((CASE / "kit.spice").read_text())[KIND]


def extracted(old="", new=""):
    return (CASE / "extracted.spice").read_text().replace(old, new)


def test_extracted_cell_takes_the_project_name_and_the_kit_port_order():
    text = kit_cells.rewrite(KIND, extracted(), kit())
    assert ".subckt binas_hd_buf_1 A VGND VNB VPB VPWR X" in text
    assert "ad=0.1092" in text and "C1 X VNB 0.25f" in text
    assert "2 devices, 2 capacitors, 0.35 fF" in text


def test_extracted_cell_with_another_width_fails():
    with pytest.raises(kit_cells.CellError, match="transistors"):
        kit_cells.rewrite(KIND, extracted("w=0.64", "w=0.84"), kit())


def test_extracted_cell_without_junction_areas_fails():
    with pytest.raises(kit_cells.CellError, match="junction"):
        kit_cells.rewrite(KIND, extracted(" ad=0.1092", ""), kit())


def test_extracted_cell_without_wiring_fails():
    with pytest.raises(kit_cells.CellError, match="wiring"):
        kit_cells.rewrite(KIND, extracted("C0 A X 0.1f\nC1 X VNB 0.25f\n", ""), kit())


def test_extracted_cell_with_another_port_fails():
    with pytest.raises(kit_cells.CellError, match="ports"):
        kit_cells.rewrite(KIND, extracted("VPWR A X\nX0", "VPWR A Z\nX0"), kit())


def test_spef_loads_in_femtofarads_by_net_name():
    loads = logic_spice.spef_loads((CASE / "routed_parasitics.txt").read_text())
    assert loads == pytest.approx({"a": 1.2, "mid": 2.1, "y": 0.5})


def test_spef_without_a_capacitance_unit_fails():
    text = (CASE / "routed_parasitics.txt").read_text().replace("*C_UNIT 1 PF\n", "")
    with pytest.raises(SystemExit, match="unit"):
        logic_spice.spef_loads(text)


def gate_lines(netlist=None, loads=None):
    netlist = netlist or json.loads((CASE / "routed.json").read_text())
    loads = loads if loads is not None else logic_spice.spef_loads((CASE / "routed_parasitics.txt").read_text())
    return logic_spice.core_lines(netlist, PORTS, loads)


def test_gate_view_takes_the_extracted_cells_and_wires_every_net():
    lines = gate_lines()
    assert "xg0 a_core vss vss vdd vdd nmid binas_hd_buf_1" in lines
    assert "xg1 nmid vss vss vdd vdd y binas_hd_buf_1" in lines
    assert sorted(line.split()[1] for line in lines if line.startswith("cw")) == ["a_core", "nmid", "y"]


def test_spef_net_missing_from_the_netlist_fails():
    with pytest.raises(SystemExit, match="not nets"):
        gate_lines(loads={"a": 1.0, "other": 2.0})


def test_output_that_no_cell_drives_fails():
    netlist = json.loads((CASE / "routed.json").read_text())
    netlist["modules"]["binas_sar"]["cells"]["u2"]["connections"]["X"] = [5]
    with pytest.raises(SystemExit, match="reach no cell"):
        gate_lines(netlist=netlist, loads={})


def test_output_on_a_cell_input_only_fails():
    netlist = json.loads((CASE / "routed.json").read_text())
    cells = netlist["modules"]["binas_sar"]["cells"]
    cells["u2"]["connections"] = {"A": [3], "X": [5]}
    with pytest.raises(SystemExit, match="reach no cell"):
        gate_lines(netlist=netlist, loads={})


def test_two_ports_on_one_net_fail():
    netlist = json.loads((CASE / "routed.json").read_text())
    netlist["modules"]["binas_sar"]["ports"]["z"] = {"direction": "output", "bits": [3]}
    with pytest.raises(SystemExit, match="share one net"):
        gate_lines(netlist=netlist, loads={})


def test_extracted_cell_with_another_kind_of_device_fails():
    with pytest.raises(kit_cells.CellError, match="neither"):
        kit_cells.rewrite(KIND, extracted("C0 A X 0.1f", "D0 VGND A sky130_fd_pr__diode_pw2nd_05v5 area=0.1"), kit())


def test_extracted_capacitor_without_its_unit_fails():
    with pytest.raises(kit_cells.CellError, match="fF"):
        kit_cells.rewrite(KIND, extracted("C0 A X 0.1f", "C0 A X 1e-16"), kit())


def decision_cells(bits=10):
    """Mapped cells as core_lines lists them: a buffer on each decision, two flip-flops a bit on the
    bit's gated clock, and DATA[0]'s flip-flop on the load clock."""
    flop = "sky130_fd_sc_hd__dfrtp_1"
    cells = [("xg0", "sky130_fd_sc_hd__buf_6", {"A": "outp_core", "X": "np"}),
             ("xg1", "sky130_fd_sc_hd__buf_6", {"A": "outn_core", "X": "nn"}),
             ("xg2", "sky130_fd_sc_hd__or2_0", {"A": "ready_core", "B": "nen", "X": "ngate"})]
    for bit in range(bits):
        for side, data in (("p", "np"), ("n", "nn")):
            cells.append((f"xf{bit}{side}", flop, {"CLK": f"ng{bit}", "D": data, "Q": f"nq{bit}{side}"}))
    cells.append(("xd0", flop, {"CLK": "nload", "D": "np", "Q": "d0"}))
    # A flip-flop whose D is not a decision is no capture
    cells.append(("xdone", flop, {"CLK": "nload", "D": "ngate", "Q": "nflag"}))
    return cells


def test_capture_probes_are_the_flip_flops_on_a_decision():
    probes = logic_spice.capture_probes(decision_cells())
    assert len(probes) == 21
    assert ("xd0", "d0", "nload", "np", "sky130_fd_sc_hd__dfrtp_1") in probes
    assert all(name != "xdone" for name, *_ in probes)
    lines = logic_spice.probe_lines(probes)
    assert "* capture xf3n nq3n cell sky130_fd_sc_hd__dfrtp_1 clock ng3 data nn" in lines
    assert ".save v(xlogic.nload)" in lines and ".save v(xlogic.ngate)" not in lines


def test_capture_probes_other_than_two_a_bit_and_data_fail():
    with pytest.raises(SystemExit, match="found 19 decision flip-flops"):
        logic_spice.capture_probes(decision_cells(bits=9))
