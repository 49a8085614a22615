# A search that starts from sleep at the slow corner

With sleep high from power-up, the SAR holds the core down through reset and
SYNC and wakes it on the first clock edge after SYNC, 3.9 us before the first
ramp release. `signoff sim signoff/mulref.toml wait_drift --corner slow --at
tsleep=1n` measures the output drift over the last microsecond of WAIT in
that case.

In the first power-down design the CTAT leaf held vbp_dac on the DAC units'
gates through sleep, cut the diode Mdac from the line, and linked it again
when a timer capacitor, charged from vbp_ref, cleared a held node. At the slow
corner the link closed 4.2 us after wake in the sleep bench, and after power-up
in sleep it had not closed at the first release, so output 0 carried 50 pA
and the drift was 48.6% (run on the tree of commit e823df5 merged with main).
The same timer set the slow corner's wake time, 4.30 us against 5 us.

Fix: the DAC line is no longer held. In sleep Mdac_off pulls vbp_dac to vdd
and Mdac stays a diode on the line, and on wake the start-up pull Mpull, gated
by started and now enabled by pd_b, brings the line down from below as at
power-up. The wake time at slow fell to 2.89 us, and the drift of a search from
sleep to 0.63% (circuit of commit dea862b).

Not yet met. Output 0 still falls by about 0.5% over the last microsecond of
WAIT, because the CTAT loop restarts from zero current on every wake, and the
project row wait_settle_sleep stays in signoff/pending. Holding the loop's
state through sleep (Mc's source and the foot of R_2 switched, vbp_c and the
top of R_2 left on their capacitance) or a longer WAIT after a reset in sleep
are the two remedies not yet tried.
