mulref calibrate_gates: whole circuit with the SAR as standard cells
* ============================================================================
* calibrate_gates.sp  -  whole-circuit trim, SAR as standard cells
* ============================================================================

.include ../spice/mulref.spice

.include calibrate_bench.inc

* The rows of this deck hold the trimmed ramp and the current after
* calibration, while calibrate and wait_drift hold the start-up and WAIT on
* the 2 us supply ramp. The supply therefore ramps in 0.5 us here, which
* takes 1.35 us and about 5% off the run that sets the wall time of CI.
.param tsupply = 0.5u

* KLU factors the 7075 equations in a third of SPARSE's time, with the same
* time steps (failure note calibrate-gates-time-step).
.option klu

xdut vdd 0 clk rst_n sleep ratio0_0 ratio0_1 ratio1_0 ratio1_1 ratio2_0 ratio2_1 ratio3_0 ratio3_1
+    iout0 iout1 iout2 iout3 ready trim0 trim1 trim2 trim3 trim4 trim5 mulref
