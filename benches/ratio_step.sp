mulref ratio step on one output, code held
* =============================================================================
* ratio_step.sp  -  output ratio 1x to 4x and back, code held
* =============================================================================

* -----------------------------------------------------------------------------
* Timing
* -----------------------------------------------------------------------------

.param tsupply = 2u
.param t_up    = 10u
.param t_down  = 16u
.param t_stop  = 22u
.param edge    = 2n

.csparam t_up_run   = {t_up}
.csparam t_down_run = {t_down}
.csparam t_stop_run = {t_stop}

* -----------------------------------------------------------------------------
* Supply and analog core after calibration
* -----------------------------------------------------------------------------

.include ../spice/mulref.spice

vsupply vdd 0 pwl(0 0 {tsupply} {vdd})

xcore vdd 0 ramp_rst cal_en cmp trim0 trim1 trim2 trim3 trim4 trim5
+     ratio0_0 ratio0_1 ratio1_0 ratio1_1 ratio2_0 ratio2_1 ratio3_0 ratio3_1
+     iout0 iout1 iout2 iout3 pd mulref_core

* The core's power-down line held low (awake) through 1 kOhm
rpd pd 0 1k

* Code 26 (011010), the typical trim, held through 1 kOhm
rtrim0 trim0 0   1k
rtrim1 vdd   trim1 1k
rtrim2 trim2 0   1k
rtrim3 vdd   trim3 1k
rtrim4 vdd   trim4 1k
rtrim5 trim5 0   1k

* Calibration off, ramp held in reset
rcal   cal_en   0        1k
rreset vdd      ramp_rst 1k

* The SAR's comparator input
xload  cmp_seen cmp vdd 0 sg13g2_buf_1
cload  cmp_seen 0 5f

* -----------------------------------------------------------------------------
* Ratio pins
* -----------------------------------------------------------------------------

* Output 0 goes from 1x to 4x and back, the others stay at 1x.
vratio   ratio_source 0 pwl(0 0 {t_up} 0 {t_up + edge} {vdd} {t_down} {vdd} {t_down + edge} 0)
rratio00 ratio_source ratio0_0 1k
rratio01 ratio_source ratio0_1 1k
rratio10 ratio1_0 0 1k
rratio11 ratio1_1 0 1k
rratio20 ratio2_0 0 1k
rratio21 ratio2_1 0 1k
rratio30 ratio3_0 0 1k
rratio31 ratio3_1 0 1k

* Driver-side capacitance, without which the PSP models can stop on a
* 1 kOhm-driven pin with a too-small time step
cratio00 ratio0_0 0 100f
cratio01 ratio0_1 0 100f

* -----------------------------------------------------------------------------
* Outputs into 0.55 V
* -----------------------------------------------------------------------------

vout0 iout0 0 0.55
vout1 iout1 0 0.55
vout2 iout2 0 0.55
vout3 iout3 0 0.55

* -----------------------------------------------------------------------------
* Run and figures
* -----------------------------------------------------------------------------
* others_pct is the worst deviation of outputs 1 to 3 from their value
* settled before a step, at any time after it. The step's edge couples charge
* through the drawn array's wiring for about 2 ns, so every output group's nets
* are shielded from the others'. others_avg_pct is the same deviation averaged
* over 100 ns windows tiled from each step, which is what a delay cell's 1.6 us
* ramp sees. settle_us runs from a step to the last time output 0 is outside 1%
* of its value at the end of that step.

.control
set num_threads=1
save i(vout0) i(vout1) i(vout2) i(vout3) v(xcore.vbc) v(xcore.vbp_t)
tran 5n $&t_stop_run 0 10n

* settled values, 0.5 us before each step and before the end
let t_up_late   = t_up_run - 0.5u
let t_down_late = t_down_run - 0.5u
let t_stop_late = t_stop_run - 0.5u
meas tran i0_1x avg i(vout0) from=$&t_up_late   to=$&t_up_run
meas tran i0_4x avg i(vout0) from=$&t_down_late to=$&t_down_run
meas tran i0_back avg i(vout0) from=$&t_stop_late to=$&t_stop_run
meas tran i1_up avg i(vout1) from=$&t_up_late   to=$&t_up_run
meas tran i2_up avg i(vout2) from=$&t_up_late   to=$&t_up_run
meas tran i3_up avg i(vout3) from=$&t_up_late   to=$&t_up_run
meas tran i1_down avg i(vout1) from=$&t_down_late to=$&t_down_run
meas tran i2_down avg i(vout2) from=$&t_down_late to=$&t_down_run
meas tran i3_down avg i(vout3) from=$&t_down_late to=$&t_down_run

* other outputs after each step
let error1_up   = abs(i(vout1) / i1_up - 1) * 100
let error2_up   = abs(i(vout2) / i2_up - 1) * 100
let error3_up   = abs(i(vout3) / i3_up - 1) * 100
let error1_down = abs(i(vout1) / i1_down - 1) * 100
let error2_down = abs(i(vout2) / i2_down - 1) * 100
let error3_down = abs(i(vout3) / i3_down - 1) * 100
meas tran dev1_up   max error1_up   from=$&t_up_run   to=$&t_down_run
meas tran dev2_up   max error2_up   from=$&t_up_run   to=$&t_down_run
meas tran dev3_up   max error3_up   from=$&t_up_run   to=$&t_down_run
meas tran dev1_down max error1_down from=$&t_down_run to=$&t_stop_run
meas tran dev2_down max error2_down from=$&t_down_run to=$&t_stop_run
meas tran dev3_down max error3_down from=$&t_down_run to=$&t_stop_run
let others_pct = max(max(max(dev1_up, dev2_up), max(dev3_up, dev1_down)), max(dev2_down, dev3_down))

* other outputs in 100 ns windows
let others_avg_pct = 0
let windows = 0
let t_from = t_up_run
while t_from < t_down_run - 50e-9
  let t_to = t_from + 100e-9
  meas tran window1 avg i(vout1) from=$&t_from to=$&t_to
  meas tran window2 avg i(vout2) from=$&t_from to=$&t_to
  meas tran window3 avg i(vout3) from=$&t_from to=$&t_to
  let others_avg_pct = max(others_avg_pct, max(abs(window1 / i1_up - 1), max(abs(window2 / i2_up - 1), abs(window3 / i3_up - 1))) * 100)
  let windows = windows + 1
  let t_from = t_to
end
let t_from = t_down_run
while t_from < t_stop_run - 50e-9
  let t_to = t_from + 100e-9
  meas tran window1 avg i(vout1) from=$&t_from to=$&t_to
  meas tran window2 avg i(vout2) from=$&t_from to=$&t_to
  meas tran window3 avg i(vout3) from=$&t_from to=$&t_to
  let others_avg_pct = max(others_avg_pct, max(abs(window1 / i1_down - 1), max(abs(window2 / i2_down - 1), abs(window3 / i3_down - 1))) * 100)
  let windows = windows + 1
  let t_from = t_to
end

* switched output
let error0_up   = abs(i(vout0) / i0_4x - 1)
let error0_down = abs(i(vout0) / i0_back - 1)
meas tran t_settle_up   when error0_up=0.01   fall=last from=$&t_up_run   to=$&t_down_run
meas tran t_settle_down when error0_down=0.01 fall=last from=$&t_down_run to=$&t_stop_run
let settle_up_us   = (t_settle_up - t_up_run) * 1e6
let settle_down_us = (t_settle_down - t_down_run) * 1e6
let settle_us      = max(settle_up_us, settle_down_us)

let i_1x_na = i0_1x * 1e9
let ratio   = i0_4x / i0_1x
print others_pct others_avg_pct windows settle_us settle_up_us settle_down_us i_1x_na ratio
.endc

.end
