# Whole-circuit run stopped at clock edges

The first whole-circuit calibrate runs stopped with "Timestep too small" at a
clock edge, after 1 to 19 us of simulated time. The node named was rst_n, clk or
ramp_rst, each a pin of the synthesised SAR that carried little capacitance of
its own, and the SAR alone on its bench stopped the same way. KLU, a smaller
maximum step, a looser reltol, more Newton iterations (itl4), first-order Gear,
the trapezoidal method and looser vntol and abstol each only moved the stop to
another edge, and 1 fF on every node (option cshunt) alone did not cure it.

The SAR alone ran through 8 us with 100 fF on clk and rst_n, where it had
stopped after 1.95 us without it. The calibrate bench now puts 100 fF of pin and
routing capacitance of the driving side on clk and rst_n, beside their 1 kOhm
source resistance, and also keeps 1 fF on every node. All three corners then ran
to the end.

The trim searches met the same stop in 1 or 2 of 30 mismatch samples, on cal_en
(tied through 1 kOhm) and inside the flip-flop that stood in for the SAR's
comparator input with its clock tied low. Each logic input of the trim-search
deck now has the same 100 fF beside its 1 kOhm, and one kit buffer input loads
cmp in place of the idle flip-flop. All 30 samples then ran.
