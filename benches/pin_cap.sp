mulref output pin capacitance at 1x and 4x, code held
* =============================================================================
* pin_cap.sp  -  small-signal capacitance of iout0, code held
* =============================================================================

* -----------------------------------------------------------------------------
* Supply and analog core after calibration
* -----------------------------------------------------------------------------

.include ../spice/mulref.spice

vsupply vdd 0 {vdd}

.csparam vdd_run = {vdd}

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
* Ratio pins and outputs
* -----------------------------------------------------------------------------

* Output 0 at 1x or 4x as the run sets vratio, the others at 1x
vratio   ratio_source 0 0
rratio00 ratio_source ratio0_0 1k
rratio01 ratio_source ratio0_1 1k
rratio10 ratio1_0 0 1k
rratio11 ratio1_1 0 1k
rratio20 ratio2_0 0 1k
rratio21 ratio2_1 0 1k
rratio30 ratio3_0 0 1k
rratio31 ratio3_1 0 1k

* iout0 held at the run's level with a 1 V AC drive, the others at 0.55 V
vpin  iout0 0 dc 0.3 ac 1
vout1 iout1 0 0.55
vout2 iout2 0 0.55
vout3 iout3 0 0.55

* -----------------------------------------------------------------------------
* Known capacitor
* -----------------------------------------------------------------------------

* 50 fF alone on a pin driven as iout0 is, which the same arithmetic must
* read back as +50 fF
vknown known 0 dc 0.3 ac 1
xknown known 0 cparasitic c=50f

* -----------------------------------------------------------------------------
* Run and figures
* -----------------------------------------------------------------------------
* C = -Im(I) / (2 pi f V) with I the current into the driving source. The
* imaginary part leaves the output conductance out, and 1 MHz is about the
* rate of a 1.6 us ramp. C at 100 kHz and 10 MHz shows that it is flat there.
* i_dc_na is the DC output current at each level, which shows that the core
* has started in the operating point.

.control
set num_threads=1
save i(vpin) i(vknown)

foreach ratio 1 4
  if $ratio = 1
    alter vratio dc = 0
  else
    alter vratio dc = $&vdd_run
  end
  foreach level 0 300 550
    let bias = $level / 1000
    alter vpin dc = $&bias
    alter vknown dc = $&bias

    op
    let i_dc_na = i(vpin) * 1e9
    echo i_{$ratio}x_{$level}mv_na = $&i_dc_na

    ac dec 1 100k 10meg
    let cap_ff = -imag(i(vpin)) / (2 * pi * frequency) * 1e15
    let known_ff = -imag(i(vknown)) / (2 * pi * frequency) * 1e15
    let cap_1meg_ff = cap_ff[1]
    let cap_100k_ff = cap_ff[0]
    let cap_10meg_ff = cap_ff[2]
    let known_1meg_ff = known_ff[1]
    echo cap_{$ratio}x_{$level}mv_ff = $&cap_1meg_ff
    echo cap_{$ratio}x_{$level}mv_100k_ff = $&cap_100k_ff
    echo cap_{$ratio}x_{$level}mv_10meg_ff = $&cap_10meg_ff
    echo known_{$ratio}x_{$level}mv_ff = $&known_1meg_ff
  end
end
.endc

.end
