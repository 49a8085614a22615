mulref sleep_gates: whole circuit held in reset during sleep, SAR as standard cells
* ============================================================================
* sleep_gates.sp  -  supply current of a reset during sleep, clock stopped
* ============================================================================

* A reset that comes while sleep is high and the clock is stopped must leave
* the core down, since the SAR wakes it only on a clocked edge after SYNC. The
* run starts from the operating point with the supply up, rst_n low and the
* core awake, because the lines that the core holds in sleep float at an
* operating point in sleep. sleep then rises with the clock stopped low, and
* with no clock edge in the run the figures are the leakage of the whole
* circuit in that state.

.include ../spice/mulref.spice

* ----------------------------------------------------------------------------
* Supply, pins and loads
* ----------------------------------------------------------------------------

.param tsleep = 0.5u
.param tstop  = {tsleep + 6u}

vsupply vdd 0 {vdd}

* Reset low, the clock stopped low and sleep rising, each through 1 kOhm
rreset rst_n 0 1k
vsleep sleep_source 0 pwl(0 0 {tsleep} 0 {tsleep + 2n} {vdd})
rsleep sleep_source sleep 1k
rclock clk 0 1k
cclock clk   0 100f
creset rst_n 0 100f
csleep sleep 0 100f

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

cready ready 0 10f
ctrim0 trim0 0 10f
ctrim1 trim1 0 10f
ctrim2 trim2 0 10f
ctrim3 trim3 0 10f
ctrim4 trim4 0 10f
ctrim5 trim5 0 10f

xdut vdd 0 clk rst_n sleep ratio0_0 ratio0_1 ratio1_0 ratio1_1 ratio2_0 ratio2_1 ratio3_0 ratio3_1
+    iout0 iout1 iout2 iout3 ready trim0 trim1 trim2 trim3 trim4 trim5 mulref

* ----------------------------------------------------------------------------
* Simulator settings
* ----------------------------------------------------------------------------

* 1 fF on every node, as in calibrate_gates. The branches of a core that is
* down carry picoamperes, so the current tolerance is 10 pA, as in the trim
* searches.
.option cshunt=1e-15 klu abstol=1e-11
.tran 10n {tstop} 0 200n

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.csparam half      = {vdd / 2}
.csparam tstop_run = {tstop}

.control
save v(xdut.pd) v(xdut.cal_en) v(ready) i(vsupply) i(vout0) i(vout1) i(vout2) i(vout3)
run

let t_read = tstop_run - 1u
meas tran i_sleep avg i(vsupply) from=$&t_read to=$&tstop_run
meas tran i_out0 avg i(vout0) from=$&t_read to=$&tstop_run
meas tran i_out1 avg i(vout1) from=$&t_read to=$&tstop_run
meas tran i_out2 avg i(vout2) from=$&t_read to=$&tstop_run
meas tran i_out3 avg i(vout3) from=$&t_read to=$&tstop_run
let t_state = tstop_run - 10n
meas tran pd_held find v(xdut.pd) at=$&t_state
meas tran cal_en_held find v(xdut.cal_en) at=$&t_state
meas tran ready_held find v(ready) at=$&t_state

let reset_sleep_na = -i_sleep * 1e9
let iout_sum_na = (i_out0 + i_out1 + i_out2 + i_out3) * 1e9
let core_down = (pd_held gt half) and (cal_en_held lt half) and (ready_held lt half)
print reset_sleep_na iout_sum_na core_down
.endc
