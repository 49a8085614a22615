mulref wait_drift: output drift over the last microsecond of WAIT, SAR co-simulated in Icarus
* ============================================================================
* wait_drift.sp  -  calibrate's first microseconds, up to the first ramp release
* ============================================================================

* The circuit, the SAR co-simulation, the stimulus, the loads and the simulator
* settings of calibrate, stopped shortly after the first ramp release instead of
* 22 us after reset release. The figure wait_drift_pct is measured as calibrate
* measures it: output 0 one microsecond before the first ramp release against
* its value at the release, at code 32.

.include ../spice/mulref.spice

* The supply, reset, clock, pins and loads of calibrate
.include calibrate_stimulus.inc

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

* The first ramp is released after SYNC and WAIT, 2 + 40 clocks after reset
* release, so 4.1 to 4.25 us after it with the clock's phase. The run stops
* 4.6 us after trelease, at least 0.35 us after the release. A longer WAIT
* needs a longer run here: the release is then not found, and the run gives no
* figure.
.param tstop    = {trelease + 4.6u}

.csparam half      = {vdd / 2}

* ----------------------------------------------------------------------------
* Circuit, as in calibrate.sp
* ----------------------------------------------------------------------------

.include calibrate_cosim.inc

xdut vdd 0 clk rst_n sleep ratio0_0 ratio0_1 ratio1_0 ratio1_1 ratio2_0 ratio2_1 ratio3_0 ratio3_1
+    iout0 iout1 iout2 iout3 ready trim0 trim1 trim2 trim3 trim4 trim5 mulref_cosim

* ----------------------------------------------------------------------------
* Simulator settings, as in calibrate_bench.inc
* ----------------------------------------------------------------------------

* The .option, the step and largest step of .tran and xtrtol mirror
* calibrate_bench.inc. Change both together, or the figure is no longer
* calibrate's.
* 1 fF on every node, as no drawn net has less
.option cshunt=1e-15
.tran 2n {tstop} 0 10n

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

* Only the nodes that the figures read are saved; that changes no time point.
.control
save v(rst_n) v(xdut.ramp_rst) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) i(vout0)
* trtol as in calibrate, which ngspice would cut to 1 for the XSPICE devices
set xtrtol=7
run

* reset release and first ramp release, as in calibrate
meas tran t_reset when v(rst_n)=half rise=1
meas tran t_first when v(xdut.ramp_rst)=half fall=1
let first_us = (t_first - t_reset) * 1e6

* code held through WAIT, read at the first release
meas tran wbit0 find v(trim0) at=$&t_first
meas tran wbit1 find v(trim1) at=$&t_first
meas tran wbit2 find v(trim2) at=$&t_first
meas tran wbit3 find v(trim3) at=$&t_first
meas tran wbit4 find v(trim4) at=$&t_first
meas tran wbit5 find v(trim5) at=$&t_first
let wait_code = (wbit0 gt half) + 2 * (wbit1 gt half) + 4 * (wbit2 gt half) + 8 * (wbit3 gt half) + 16 * (wbit4 gt half) + 32 * (wbit5 gt half)

* output drift over the last microsecond of WAIT, at code 32, as in calibrate
let t_wait_late = t_first - 1u
meas tran i_wait_late find i(vout0) at=$&t_first
meas tran i_wait_early find i(vout0) at=$&t_wait_late
let wait_drift_pct = abs(i_wait_late / i_wait_early - 1) * 100

print first_us wait_code wait_drift_pct
.endc
