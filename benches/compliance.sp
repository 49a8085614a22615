mulref output compliance at 1x and 4x, code held
* =============================================================================
* compliance.sp  -  output current over 0 to 0.55 V, code held
* =============================================================================

* -----------------------------------------------------------------------------
* Timing
* -----------------------------------------------------------------------------

* The outputs are stepped in 50 mV stairs rather than swept, because a ramp's
* C dV/dt on the output node alone is about 0.5% of a unit. Each stair is held
* for 1 us and read over its last 0.3 us.
.param tsupply = 2u
.param t_1x    = 10u
.param t_4x    = 26u
.param stair   = 1u
.param edge    = 10n
.param t_stop  = {t_4x + 12 * stair}

.csparam t_1x_run   = {t_1x}
.csparam t_4x_run   = {t_4x}
.csparam stair_run  = {stair}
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

* Code 63 through 1 kOhm. The largest current that any trim can set leaves the
* least headroom, so it bounds the trimmed code at every corner.
rtrim0 vdd trim0 1k
rtrim1 vdd trim1 1k
rtrim2 vdd trim2 1k
rtrim3 vdd trim3 1k
rtrim4 vdd trim4 1k
rtrim5 vdd trim5 1k

* Calibration off, ramp held in reset
rcal   cal_en   0        1k
rreset vdd      ramp_rst 1k

* The SAR's comparator input
xload  cmp_seen cmp vdd 0 sg13g2_buf_1
cload  cmp_seen 0 5f

* -----------------------------------------------------------------------------
* Ratio pins, 1x then 4x on every output
* -----------------------------------------------------------------------------

.param t_ratio = {t_1x + 12 * stair}

vratio   ratio_source 0 pwl(0 0 {t_ratio} 0 {t_ratio + 2n} {vdd})
rratio00 ratio_source ratio0_0 1k
rratio01 ratio_source ratio0_1 1k
rratio10 ratio_source ratio1_0 1k
rratio11 ratio_source ratio1_1 1k
rratio20 ratio_source ratio2_0 1k
rratio21 ratio_source ratio2_1 1k
rratio30 ratio_source ratio3_0 1k
rratio31 ratio_source ratio3_1 1k

* Driver-side capacitance, without which the PSP models can stop on a
* 1 kOhm-driven pin with a too-small time step
cratio00 ratio0_0 0 100f
cratio01 ratio0_1 0 100f
cratio10 ratio1_0 0 100f
cratio11 ratio1_1 0 100f
cratio20 ratio2_0 0 100f
cratio21 ratio2_1 0 100f
cratio30 ratio3_0 0 100f
cratio31 ratio3_1 0 100f

* -----------------------------------------------------------------------------
* Output stairs, 0 to 0.55 V at 1x, then again at 4x
* -----------------------------------------------------------------------------

.param s = {stair}
.param e = {edge}
vstair out_level 0 pwl(0 0
+ {t_1x + 1*s} 0    {t_1x + 1*s + e} 0.05  {t_1x + 2*s} 0.05  {t_1x + 2*s + e} 0.10
+ {t_1x + 3*s} 0.10 {t_1x + 3*s + e} 0.15  {t_1x + 4*s} 0.15  {t_1x + 4*s + e} 0.20
+ {t_1x + 5*s} 0.20 {t_1x + 5*s + e} 0.25  {t_1x + 6*s} 0.25  {t_1x + 6*s + e} 0.30
+ {t_1x + 7*s} 0.30 {t_1x + 7*s + e} 0.35  {t_1x + 8*s} 0.35  {t_1x + 8*s + e} 0.40
+ {t_1x + 9*s} 0.40 {t_1x + 9*s + e} 0.45  {t_1x + 10*s} 0.45 {t_1x + 10*s + e} 0.50
+ {t_1x + 11*s} 0.50 {t_1x + 11*s + e} 0.55 {t_1x + 12*s} 0.55 {t_1x + 12*s + e} 0
+ {t_4x + 1*s} 0    {t_4x + 1*s + e} 0.05  {t_4x + 2*s} 0.05  {t_4x + 2*s + e} 0.10
+ {t_4x + 3*s} 0.10 {t_4x + 3*s + e} 0.15  {t_4x + 4*s} 0.15  {t_4x + 4*s + e} 0.20
+ {t_4x + 5*s} 0.20 {t_4x + 5*s + e} 0.25  {t_4x + 6*s} 0.25  {t_4x + 6*s + e} 0.30
+ {t_4x + 7*s} 0.30 {t_4x + 7*s + e} 0.35  {t_4x + 8*s} 0.35  {t_4x + 8*s + e} 0.40
+ {t_4x + 9*s} 0.40 {t_4x + 9*s + e} 0.45  {t_4x + 10*s} 0.45 {t_4x + 10*s + e} 0.50
+ {t_4x + 11*s} 0.50 {t_4x + 11*s + e} 0.55 {t_4x + 12*s} 0.55)

* Every output follows the stairs.
vout0 iout0 out_level 0
vout1 iout1 out_level 0
vout2 iout2 out_level 0
vout3 iout3 out_level 0

* -----------------------------------------------------------------------------
* Run and figures
* -----------------------------------------------------------------------------
* change_pct is (largest - smallest) / current at 0.55 V over the twelve
* stairs, worst over the four outputs at 1x and at 4x.

.control
set num_threads=1
save i(vout0) i(vout1) i(vout2) i(vout3)
tran 5n $&t_stop_run 0 10n

let change_pct = 0
let i_1x_na = 0
let i_4x_na = 0
foreach ratio 1 4
  if $ratio = 1
    let start = t_1x_run
  else
    let start = t_4x_run
  end
  foreach output 0 1 2 3
    let lowest = 1
    let highest = -1
    let level = 0
    while level < 12
      let t_from = start + (level + 0.7) * stair_run
      let t_to = start + (level + 1) * stair_run
      meas tran i_level avg i(vout$output) from=$&t_from to=$&t_to
      if i_level < lowest
        let lowest = i_level
      end
      if i_level > highest
        let highest = i_level
      end
      let level = level + 1
    end
    let change = (highest - lowest) / i_level * 100
    if change > change_pct
      let change_pct = change
    end
    if $ratio = 1
      let i_1x_na = i_1x_na + i_level / 4 * 1e9
    else
      let i_4x_na = i_4x_na + i_level / 4 * 1e9
    end
  end
end
print change_pct i_1x_na i_4x_na
.endc

.end
