mulref calibrate with the SAR co-simulated in Icarus
* ============================================================================
* calibrate.sp  -  whole-circuit trim, SAR RTL in d_cosim
* ============================================================================

* The SAR's own supply current is not simulated here, so idd_ua is judged in
* calibrate_gates.

.include ../spice/mulref.spice

.include calibrate_bench.inc

.include calibrate_cosim.inc

xdut vdd 0 clk rst_n sleep ratio0_0 ratio0_1 ratio1_0 ratio1_1 ratio2_0 ratio2_1 ratio3_0 ratio3_1
+    iout0 iout1 iout2 iout3 ready trim0 trim1 trim2 trim3 trim4 trim5 mulref_cosim
