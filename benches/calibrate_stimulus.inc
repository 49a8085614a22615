* ============================================================================
* calibrate_stimulus.inc  -  supply, reset, clock and loads of the whole circuit
* ============================================================================

* Included by calibrate_bench.inc (calibrate and calibrate_gates) and by
* wait_drift.sp, so that the whole-circuit benches see the same stimulus.

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

* Reset is released when the supply crosses 1.08 V. Each deck that includes
* this file sets its own stop time tstop after trelease.
.param tsupply  = 2u
.param trelease = {tsupply * 1.08 / vdd}

* ----------------------------------------------------------------------------
* Supply, reset and clock
* ----------------------------------------------------------------------------

vsupply vdd 0 pwl(0 0 {tsupply} {vdd})

* rst_n follows the supply once released, through 1 kOhm with a 2 ns edge.
vreset  reset_source 0 pwl(0 0 {trelease} 0 {trelease + 2n} {vdd * (trelease + 2n) / tsupply} {tsupply} {vdd})
rreset  reset_source rst_n 1k

* clock_pulses stops the clock after that many periods, and the clock runs
* again from tresume for resume_pulses periods, for a deck that sleeps with the
* clock stopped.
.param clock_pulses  = 1e9
.param tresume       = 1
.param resume_pulses = 1
vclock  clock_source clock_resume pulse(0 {vdd} 50n 2n 2n 48n 100n {clock_pulses})
vresume clock_resume 0 pulse(0 {vdd} {tresume} 2n 2n 48n 100n {resume_pulses})
rclock  clock_source clk 1k

* Pin and routing capacitance of the driving side. Without it the PSP models of
* the standard cells stopped with a too-small time step on these pins.
cclock  clk   0 100f
creset  rst_n 0 100f

* sleep, low unless a deck sets tsleep, through 1 kOhm with a 2 ns edge
.param tsleep = 1
vsleep  sleep_source 0 pwl(0 0 {tsleep} 0 {tsleep + 2n} {vdd})
rsleep  sleep_source sleep 1k
csleep  sleep 0 100f

* ----------------------------------------------------------------------------
* Ratio pins at 1x, outputs into 0.55 V
* ----------------------------------------------------------------------------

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

* Tag inputs on ready and the trim bus
cready ready 0 10f
ctrim0 trim0 0 10f
ctrim1 trim1 0 10f
ctrim2 trim2 0 10f
ctrim3 trim3 0 10f
ctrim4 trim4 0 10f
ctrim5 trim5 0 10f
