mulref ramp reset switch on the replica current, code held
* =============================================================================
* reset_switch.sp  -  ramp reset switch resistance and residue
* =============================================================================

* -----------------------------------------------------------------------------
* Timing
* -----------------------------------------------------------------------------

.param tsupply   = 2u
.param t_release = 8u
.param t_stop    = 10u
.param edge      = 2n

.csparam t_release_run = {t_release}
.csparam t_stop_run    = {t_stop}

* -----------------------------------------------------------------------------
* Supply and analog core while calibrating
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

rcal   vdd cal_en 1k

* The ramp is held in reset with the replica running, then released.
vreset reset_source 0 pwl(0 0 {tsupply} {vdd} {t_release} {vdd} {t_release + edge} 0)
rreset reset_source ramp_rst 1k
creset ramp_rst 0 100f

* The SAR's comparator input
xload  cmp_seen cmp vdd 0 sg13g2_buf_1
cload  cmp_seen 0 5f

* Ratio pins at 1x, outputs into 0.55 V
rratio00 ratio0_0 0 1k
rratio01 ratio0_1 0 1k
rratio10 ratio1_0 0 1k
rratio11 ratio1_1 0 1k
rratio20 ratio2_0 0 1k
rratio21 ratio2_1 0 1k
rratio30 ratio3_0 0 1k
rratio31 ratio3_1 0 1k

vout0 iout0 0 0.55
vout1 iout1 0 0.55
vout2 iout2 0 0.55
vout3 iout3 0 0.55

* -----------------------------------------------------------------------------
* Run and figures
* -----------------------------------------------------------------------------
* The residue is the ramp voltage with the switch carrying the replica
* current, and ron_ohm that voltage over the switch's own drain current.

.control
set num_threads=1
save v(xcore.ramp) @n.xcore.xramp.xmrst.nsg13_lv_nmos[ids]
tran 5n $&t_stop_run 0 10n

let t_held = t_release_run - 0.5u
meas tran v_held avg v(xcore.ramp) from=$&t_held to=$&t_release_run
meas tran i_held avg @n.xcore.xramp.xmrst.nsg13_lv_nmos[ids] from=$&t_held to=$&t_release_run
let t_early = t_release_run + 0.2u
let t_late  = t_release_run + 1.2u
meas tran v_early find v(xcore.ramp) at=$&t_early
meas tran v_late  find v(xcore.ramp) at=$&t_late

let residue_mv   = v_held * 1e3
let ron_ohm      = v_held / abs(i_held)
let switch_ua    = abs(i_held) * 1e6
let slope_v_us   = v_late - v_early
print residue_mv ron_ohm switch_ua slope_v_us
.endc

.end
