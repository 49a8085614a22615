# CTAT leaf lengthens calibrate_gates by 13%

The first CI run with the CTAT leaf and the 40-clock WAIT (clean clone of commit 68a2c98) ended in SIGNOFF PASS but took 32.7 minutes of wall time and 78.8 CPU minutes, against the 30-minute aim. calibrate_gates, which sets the wall time, took 31.6 CPU minutes against 26.8 in the CI run on commit 0982a1e. The longer WAIT accounts for about 3.6% of that. The rest came from R_2, drawn then as twenty rppd units of 235 um: the kit's rppd is an r3_cmc device with a thermal node of its own, so twenty units added twenty nodes and twenty model evaluations at every Newton iteration, while the number of time points stayed the same.

Hand runs of the calibrate_gates deck stopped 2.2 us after reset release, with nothing else changed, took 277 s with twenty units, 230 s with two and 246 s for the PTAT design without the leaf, each on one thread. Eight copies run at once took 266 to 280 s each, so the machine's load does not explain the difference.

R_2 is now four units of 1175 um, the same 2.4 MOhm. Two units would have been cheaper, but they moved the CTAT loop's phase margin at fast and 85 C from 73 to 64 degrees, since the units' distributed capacitance shapes the pole at the top of R_2, and the wait_drift run at slow then stopped on a failed transient operating point at zero supply. With four units the margin is 71 degrees and every WAIT-drift case runs.

The CI run on commit 7646323, with four units, still took 31.2 minutes (calibrate_gates 29.9 CPU minutes). calibrate_gates' rows hold the trimmed ramp and the current after calibration, not the start-up, so its supply now ramps in 0.5 us in place of 2 us, which takes 1.35 us off its run while calibrate and wait_drift keep the 2 us ramp. In the CI run on commit 5c80fbd it took 28.5 CPU minutes with the same code (28), ramp (1.576 us) and, within 0.1%, supply current, and CI took 29.9 minutes.
