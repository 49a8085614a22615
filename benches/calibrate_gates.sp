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

* ----------------------------------------------------------------------------
* Sleep after calibration
* ----------------------------------------------------------------------------

* Sleep rises once the figures after calibration are read, and the clock stops
* 0.2 us later, as the tag's may. The core's lines settle to their leakage for
* 6 us, and then the clock runs again for 0.6 us, still in sleep.
.param tsleep        = {trelease + 22.4u}
.param tclock_stop   = {tsleep + 0.2u}
.param clock_pulses  = {floor((tclock_stop - 50n) / 100n)}
.param tresume       = {50n + 100n * floor((tclock_stop + 6u) / 100n)}
.param resume_pulses = 6
.param tstop         = {tresume + 0.6u}

.csparam tsleep_run      = {tsleep}
.csparam tresume_run     = {tresume}

* KLU factors the 7075 equations in a third of SPARSE's time, with the same
* time steps (failure note calibrate-gates-time-step). chgtol 2e-14 doubles the
* charge floor of the truncation error, which only the standard cells' small
* nodes reach, and takes a sixth of the time points off the run (failure note
* calibrate-gates-charge-tolerance).
.option klu chgtol=2e-14

xdut vdd 0 clk rst_n sleep ratio0_0 ratio0_1 ratio1_0 ratio1_1 ratio2_0 ratio2_1 ratio3_0 ratio3_1
+    iout0 iout1 iout2 iout3 ready trim0 trim1 trim2 trim3 trim4 trim5 mulref

* ----------------------------------------------------------------------------
* Sleep current
* ----------------------------------------------------------------------------

* The whole supply current in sleep, outputs included, over the last
* microsecond with the clock stopped and the last 0.4 us with it running
.control
let t_stopped = tresume_run - 1u
meas tran i_sleep avg i(vsupply) from=$&t_stopped to=$&tresume_run
let t_clocked = tstop_run - 0.4u
meas tran i_sleep_clocked avg i(vsupply) from=$&t_clocked to=$&tstop_run
let sleep_clocked_na = -i_sleep_clocked * 1e9
let sleep_na = -i_sleep * 1e9

* ready held and the core down through sleep
let t_state = tstop_run - 10n
meas tran ready_sleep find v(ready) at=$&t_state
meas tran pd_sleep find v(xdut.pd) at=$&t_state
meas tran cal_en_sleep find v(xdut.cal_en) at=$&t_state
let sleep_state_ok = (ready_sleep gt half) and (pd_sleep gt half) and (cal_en_sleep lt half)

print sleep_na sleep_clocked_na sleep_state_ok
.endc
