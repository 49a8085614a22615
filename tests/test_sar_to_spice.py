# ============================================================================
# test_sar_to_spice.py  -  gate netlist conversion checks
# ============================================================================

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import sar_to_spice  # noqa: E402

KIT = """
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
"""

GATES = """
module top(clk, d, q);
  input clk;
  input [1:0] d;
  output q;
  wire _001_;
  wire \\hold[0] ;
  sg13g2_nand2_1 _002_ (
    .A(d[0]),
    .B(d[1]),
    .Y(_001_)
  );
  sg13g2_dfrbpq_1 _003_ (
    .RESET_B(d[1]),
    .D(_001_),
    .CLK(clk),
    .Q(\\hold[0] )
  );
  sg13g2_inv_1 _004_ (
    .Y(q),
    .A(\\hold[0] )
  );
endmodule
"""


class Convert(unittest.TestCase):

    def lines(self, text):
        return [line for line in text.splitlines() if not line.startswith("*")]

    def test_pins_in_kit_order(self):
        out = self.lines(sar_to_spice.convert(GATES, KIT, "top"))
        self.assertEqual(out[0], ".subckt top vdd vss clk d0 d1 q")
        self.assertIn("Xn002_ n001_ d0 d1 vdd vss sg13g2_nand2_1", out)
        self.assertIn("Xn003_ hold0 clk n001_ d1 vdd vss sg13g2_dfrbpq_1", out)
        self.assertIn("Xn004_ q hold0 vdd vss sg13g2_inv_1", out)
        self.assertEqual(out[-1], ".ends top")

    def test_swapped_pins_follow_names(self):
        swapped = GATES.replace(".A(d[0]),\n    .B(d[1]),", ".B(d[1]),\n    .A(d[0]),")
        self.assertIn("Xn002_ n001_ d0 d1 vdd vss sg13g2_nand2_1", sar_to_spice.convert(swapped, KIT, "top"))
        reversed_pins = GATES.replace(".A(d[0]),\n    .B(d[1]),", ".A(d[1]),\n    .B(d[0]),")
        self.assertIn("Xn002_ n001_ d1 d0 vdd vss sg13g2_nand2_1", sar_to_spice.convert(reversed_pins, KIT, "top"))

    def test_assign_keeps_port_name(self):
        joined = GATES.replace(".Y(q),", ".Y(_005_),").replace("endmodule", "  assign q = _005_;\nendmodule")
        self.assertIn("Xn004_ q hold0 vdd vss sg13g2_inv_1", sar_to_spice.convert(joined, KIT, "top"))

    def test_unknown_cell_fails(self):
        with self.assertRaises(sar_to_spice.NetlistError):
            sar_to_spice.convert(GATES.replace("sg13g2_inv_1 _004_", "sg13g2_inv_9 _004_"), KIT, "top")

    def test_open_pin_fails(self):
        with self.assertRaises(sar_to_spice.NetlistError):
            sar_to_spice.convert(GATES.replace("    .RESET_B(d[1]),\n", ""), KIT, "top")

    def test_constant_fails(self):
        with self.assertRaises(sar_to_spice.NetlistError):
            sar_to_spice.convert(GATES.replace(".RESET_B(d[1])", ".RESET_B(1'h1)"), KIT, "top")

    def test_garbled_input_fails(self):
        with self.assertRaises(sar_to_spice.NetlistError):
            sar_to_spice.convert(GATES.replace("endmodule", ""), KIT, "top")
        with self.assertRaises(sar_to_spice.NetlistError):
            sar_to_spice.convert(GATES, "* no cells here\n", "top")
        with self.assertRaises(sar_to_spice.NetlistError):
            sar_to_spice.convert(GATES, KIT, "other")


if __name__ == "__main__":
    unittest.main()
