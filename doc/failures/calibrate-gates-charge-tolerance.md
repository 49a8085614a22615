# calibrate_gates over the CI time after the temperature-flat current

The clean-clone CI run of the temperature-flat current took 29.9 minutes here
(commit 5c80fbd), 4 s within the aim, and the landing's own CI run took
2071 s, 34.5 minutes. calibrate_gates alone took 28.5 CPU minutes
and sets the wall time, and the sleep mode adds its sleep phase to it.

Most of its 30 thousand time points lie at the clock edges, and an edge costs
about 45 points even after ready, when the clock gate alone switches: a hand
run of the clock pin into the clock gate and 28 flip-flops, gate closed, took
1829 points for 40 edges. The truncation error of a node is bounded by
reltol times the larger of its charge and chgtol, and the standard cells'
internal nodes hold less than chgtol (1e-14 C), so at reltol 1e-4 their floor
is 1e-18 C.

Three full runs of the calibrate_gates deck written by the CI run on 5c80fbd
(23.45 us at tt), with that commit's SAR synthesised with its state kept in
three flip-flops (25 in all), ran at once beside other work:

| setting | accepted | Newton iterations | CPU | code | ramp_us | idd_ua |
|---|---|---|---|---|---|---|
| as is | 30373 | 157478 | 1851 s | 28 | 1.57605 | 4.70822 |
| trtol=10 | 26423 | 145599 | 1770 s | 28 | 1.57605 | 4.70830 |
| chgtol=2e-14 | 23628 | 126404 | 1577 s | 28 | 1.57605 | 4.70853 |

chgtol=2e-14 gives the same code and ramp and an idd_ua within 0.01%, with
22% fewer points and 20% fewer iterations. It loosens only nodes whose charge
is under 2e-14 C, which in this circuit are the cells' and the small analog
nodes, not the gate lines or the ramp. chgtol=1e-13 had stopped the run at
8.40 us with a diverging Newton solve (failure note
calibrate-gates-time-step), so the setting is kept at twice the default.

calibrate_gates now sets `chgtol=2e-14` beside KLU. The SAR's state stays
binary in three flip-flops (failure note sar-sleep-reset-pulse gives the
flip-flop count), which takes 7% off each iteration in a 6.45 us slice run
beside three others (460 s against 502 s).
