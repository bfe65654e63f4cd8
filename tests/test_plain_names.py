import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "synth"))
import plain_names  # noqa: E402

NETLIST = """module binas_sar(ready, data);
  input ready;
  output [9:0] data;
  wire \\g_bit[0].gate.gated ;
  sky130_fd_sc_hd__dlclkp_1 \\g_bit[0].gate.kit_gate  (
    .CLK(ready),
    .GCLK(\\g_bit[0].gate.gated )
  );
  assign data[0] = \\g_bit[0].gate.gated ;
endmodule
"""


def test_known_netlist():
    text = plain_names.rewrite(NETLIST)
    assert "\\" not in text
    assert "sky130_fd_sc_hd__dlclkp_1 g_bit_0__gate_kit_gate  (" in text
    assert ".GCLK(g_bit_0__gate_gated )" in text
    assert "assign data[0] = g_bit_0__gate_gated ;" in text
    assert "output [9:0] data;" in text


def test_two_names_that_merge_fail():
    text = NETLIST.replace("assign data[0] = \\g_bit[0].gate.gated ;", "wire \\g_bit_0_.gate.gated ;")
    with pytest.raises(ValueError):
        plain_names.rewrite(text)


def test_name_already_plain_fails():
    text = NETLIST.replace("input ready;", "input ready;\n  wire g_bit_0__gate_gated;")
    with pytest.raises(ValueError):
        plain_names.rewrite(text)
