* ============================================================================
* calibrate_bench.inc  -  run length, simulator settings and measurements of calibrate
* ============================================================================

* The supply, reset, clock, pins and loads, shared with the WAIT-drift bench
.include calibrate_stimulus.inc

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

* Ready is due 214 clocks after reset release, and the run stops about 1.3 us
* after that.
.param tstop    = {trelease + 23.0u}

.csparam half      = {vdd / 2}
.csparam tstop_run = {tstop}

* The figures after calibration are read before a deck's sleep, if it has one.
.csparam tawake_run = {min(tstop, tsleep)}


* 1 fF on every node, as no drawn net has less
.option cshunt=1e-15
.tran 2n {tstop} 0 10n

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
save v(vdd) v(rst_n) v(clk) v(sleep) v(xdut.pd) v(ready) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
+ v(xdut.xcore.ramp) v(xdut.xcore.xcmp.tap) v(xdut.ramp_rst) v(xdut.cal_en) v(xdut.cmp)
+ v(xdut.xcore.vbp_ref) v(xdut.xcore.vbp_t) v(xdut.xcore.vbc)
+ i(vsupply) i(vout0) i(vout1) i(vout2) i(vout3)
* ngspice cuts trtol from 7 to 1 in a deck with XSPICE 'A' devices (the
* bridges and d_cosim) unless xtrtol is set, which cost calibrate 1.5 times the
* Newton iterations of trtol 7 (failure note calibrate-gates-time-step).
set xtrtol=7
run
* Waveforms for the datasheet plots, left in the run folder
write calibrate.raw

* reset release, ramps and check crossing
* The ramp time runs from the release to a fixed 0.5 V, the delay cells' own
* threshold. The comparator's tap at its own crossing is printed beside it.
meas tran t_reset when v(rst_n)=half rise=1
meas tran t_first when v(xdut.ramp_rst)=half fall=1
meas tran t_check when v(xdut.ramp_rst)=half fall=last
meas tran t_fixed when v(xdut.xcore.ramp)=0.5 rise=1 td=$&t_check
meas tran t_tap when v(xdut.xcore.ramp)=v(xdut.xcore.xcmp.tap) rise=1 td=$&t_check
meas tran tap_cross find v(xdut.xcore.xcmp.tap) at=$&t_tap
let ramp_us = (t_fixed - t_check) * 1e6
let vth_mv  = tap_cross * 1e3

* ready and output settling
meas tran t_ready when v(ready)=half rise=1
let t_final = tawake_run - 0.3u
meas tran i0_final avg i(vout0) from=$&t_final to=$&tawake_run
meas tran i1_final avg i(vout1) from=$&t_final to=$&tawake_run
meas tran i2_final avg i(vout2) from=$&t_final to=$&tawake_run
meas tran i3_final avg i(vout3) from=$&t_final to=$&tawake_run
let error0 = abs(i(vout0) / i0_final - 1)
let error1 = abs(i(vout1) / i1_final - 1)
let error2 = abs(i(vout2) / i2_final - 1)
let error3 = abs(i(vout3) / i3_final - 1)
meas tran t_settle0 when error0=0.01 fall=last
meas tran t_settle1 when error1=0.01 fall=last
meas tran t_settle2 when error2=0.01 fall=last
meas tran t_settle3 when error3=0.01 fall=last
let t_done = t_ready
if t_settle0 > t_done
  let t_done = t_settle0
end
if t_settle1 > t_done
  let t_done = t_settle1
end
if t_settle2 > t_done
  let t_done = t_settle2
end
if t_settle3 > t_done
  let t_done = t_settle3
end
let ready_us = (t_done - t_reset) * 1e6

* supply current after calibration, less the delivered currents
let t_idle = t_ready + 0.2u
meas tran i_supply avg i(vsupply) from=$&t_idle to=$&tawake_run
let idd_ua = (-i_supply - i0_final - i1_final - i2_final - i3_final) * 1e6
let iout0_na = i0_final * 1e9

* held code
let t_code = tawake_run - 10n
meas tran bit0 find v(trim0) at=$&t_code
meas tran bit1 find v(trim1) at=$&t_code
meas tran bit2 find v(trim2) at=$&t_code
meas tran bit3 find v(trim3) at=$&t_code
meas tran bit4 find v(trim4) at=$&t_code
meas tran bit5 find v(trim5) at=$&t_code
let code = (bit0 gt half) + 2 * (bit1 gt half) + 4 * (bit2 gt half) + 8 * (bit3 gt half) + 16 * (bit4 gt half) + 32 * (bit5 gt half)
let saturated = (code eq 0) or (code eq 63)

* output drift over the last microsecond of WAIT, at code 32, printed at each
* corner that the bench runs, on its own supply ramp. The rows wait_settle and
* wait_settle_17c read the same figure from wait_drift.sp, measured in the same
* way in a run that stops shortly after the first release.
let t_wait_late = t_first - 1u
meas tran i_wait_late find i(vout0) at=$&t_first
meas tran i_wait_early find i(vout0) at=$&t_wait_late
let wait_drift_pct = abs(i_wait_late / i_wait_early - 1) * 100

print ramp_us vth_mv ready_us idd_ua code saturated iout0_na wait_drift_pct
.endc
