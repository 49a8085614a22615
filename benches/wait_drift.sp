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

* The first ramp is released after SYNC and WAIT, 2 + 32 clocks after reset
* release, so 3.3 to 3.45 us after it with the clock's phase (3.31 to 3.35 us
* at tt, slow and fast). The run stops 3.8 us after trelease, at least 0.3 us
* after the release. A longer WAIT needs a longer run here: the release is then
* not found, and the run gives no figure.
.param tstop    = {trelease + 3.8u}

.csparam half      = {vdd / 2}

* ----------------------------------------------------------------------------
* Circuit, as in calibrate.sp
* ----------------------------------------------------------------------------

* The SAR's RTL in d_cosim behind kit buffers, a copy of calibrate.sp's
* mulref_cosim: keep the two equal.
.subckt mulref_cosim vdd vss clk rst_n
+ ratio0_0 ratio0_1 ratio1_0 ratio1_1 ratio2_0 ratio2_1 ratio3_0 ratio3_1
+ iout0 iout1 iout2 iout3 ready trim0 trim1 trim2 trim3 trim4 trim5

xcore vdd vss ramp_rst cal_en cmp trim0 trim1 trim2 trim3 trim4 trim5
+     ratio0_0 ratio0_1 ratio1_0 ratio1_1 ratio2_0 ratio2_1 ratio3_0 ratio3_1
+     iout0 iout1 iout2 iout3 mulref_core

* Input pins
xpin_clk   clk_in   clk   vdd vss sg13g2_buf_1
xpin_rst_n rst_n_in rst_n vdd vss sg13g2_buf_1
xpin_cmp   cmp_in   cmp   vdd vss sg13g2_buf_1

aread [clk_in rst_n_in cmp_in] [clk_d rst_n_d cmp_d] sar_read
.model sar_read adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)

* SAR RTL
asar [clk_d rst_n_d cmp_d] [ramp_rst_d cal_en_d ready_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] sar_rtl
.model sar_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/mulref_sar_cosim.vvp"] delay=100p

adrive [ramp_rst_d cal_en_d ready_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+      [ramp_rst_a cal_en_a ready_a trim5_a trim4_a trim3_a trim2_a trim1_a trim0_a] sar_drive
.model sar_drive dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* Output pins
xout_ramp_rst ramp_rst ramp_rst_a vdd vss sg13g2_buf_1
xout_cal_en   cal_en   cal_en_a   vdd vss sg13g2_buf_1
xout_ready    ready    ready_a    vdd vss sg13g2_buf_1
xout_trim0    trim0    trim0_a    vdd vss sg13g2_buf_1
xout_trim1    trim1    trim1_a    vdd vss sg13g2_buf_1
xout_trim2    trim2    trim2_a    vdd vss sg13g2_buf_1
xout_trim3    trim3    trim3_a    vdd vss sg13g2_buf_1
xout_trim4    trim4    trim4_a    vdd vss sg13g2_buf_1
xout_trim5    trim5    trim5_a    vdd vss sg13g2_buf_1

xwires vss clk rst_n cmp ramp_rst cal_en trim0 trim1 trim2 trim3 trim4 trim5 mulref_sar_wires

.ends mulref_cosim

xdut vdd 0 clk rst_n ratio0_0 ratio0_1 ratio1_0 ratio1_1 ratio2_0 ratio2_1 ratio3_0 ratio3_1
+    iout0 iout1 iout2 iout3 ready trim0 trim1 trim2 trim3 trim4 trim5 mulref_cosim

* ----------------------------------------------------------------------------
* Simulator settings, as in calibrate_bench.inc
* ----------------------------------------------------------------------------

* The .option and the step and largest step of .tran mirror calibrate_bench.inc;
* change both together, or the figure is no longer calibrate's.
* 1 fF on every node, as no drawn net has less
.option cshunt=1e-15
.tran 2n {tstop} 0 10n

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

* Only the nodes that the figures read are saved; that changes no time point.
.control
save v(rst_n) v(xdut.ramp_rst) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) i(vout0)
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
