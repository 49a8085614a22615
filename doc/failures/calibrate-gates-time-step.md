# calibrate_gates and calibrate time steps

calibrate_gates took 30 to 54 minutes for its 24 us at tt. The cause is not a
stalled time step: the step count is set by the clock edges, and each Newton
iteration is dear. Only the linear solver changes for calibrate_gates, which
saves about a tenth of its time. calibrate gets back the trtol that ngspice had
cut, and now takes two thirds of its Newton iterations and CPU time. No figure
moved by more than a hundredth of its margin.

## Counts as the benches were (commit 7c6c793)

The runs used the decks that signoff wrote, with `rusage all` added after
`run`, and were run by hand with ngspice-45, one thread each.

| run | accepted | rejected | Newton iterations | CPU |
|---|---|---|---|---|
| calibrate_gates tt, 24 us | 30641 | 9852 | 157445 | 2084 s |
| calibrate tt | 38226 | 10273 | 144212 | 441 s |
| calibrate slow | 36514 | 9759 | 137418 | 357 s |
| calibrate fast | 39256 | 11666 | 153805 | 396 s |

calibrate_gates has 7075 equations: 1054 nodes, 1890 PSP instances with three
internal nodes each (gp, si, noi), and 87 r3_cmc resistors. Device load took 85%
of its time (1775 s) and SPARSE's factoring 10% (206 s), so each iteration cost
13 ms. calibrate has 2265 equations and its iterations cost 3 ms. The two benches
take about the same number of iterations.

88% of calibrate_gates' accepted points lie in the 4 ns after each of the 480
clock edges. The median step is 46 ps on the 2 ns rising ramp (26% of the points)
and 17 ps in the 2 ns after it (25%), and 39 ps and 57 ps at the falling edge
(22% and 14%). The stretches between edges, at the 10 ns maximum step, hold 12%
of the points. The smallest step, 0.064 ps at 4.652 us, and every other step
under 1 ps are the first steps after the clock source's breakpoints, at which
ngspice starts again at first order with a tenth of the step before.

A run saving every node from 2.05 to 2.45 us shows which nodes move fastest
between points while the steps are short. On the ramp they are the gate nodes of
the clock gate's inputs (xclock_gate xn0, xn8, xp0, xp7). Then come clkb,
clkbb and net3 in the clock gate, clkneg and clkpos in the 28 flip-flops, their
master and slave nodes and Q, and then the next-state logic and the flip-flops'
db nodes. Some tens of switching events follow each other over 2 to 3 ns,
each taking several points. ngspice bounds the step by each charge's truncation
error, with a tolerance of the larger of abstol + reltol · |i| and
reltol · max(|q|, chgtol) / h. These cells'
node charges are below chgtol (1e-14 C), so reltol = 1e-4 gives an absolute
floor of 1e-18 C, a tenth of the one at ngspice's default reltol.

A 4 us slice of each deck is representative. calibrate_gates' slice took 20931
iterations and 4297 accepted points, 13% and 14% of the whole run for 17% of its
time, since the SAR is held in reset until 1.8 us. From 2 us on, each
microsecond took 1290 to 1460 points. calibrate's slice took 20833 iterations,
14% of its run.

## What was tried on the 4 us slice of calibrate_gates

| setting | accepted | rejected | Newton iterations | largest Newton iterate | result |
|---|---|---|---|---|---|
| as is | 4297 | 1222 | 20931 | 5.3 V | ran, 313 s |
| no cshunt | 4246 | 1205 | 21259 | | ran |
| KLU | 4289 | 1235 | 20904 | 5.4 V | ran, 0.92 of the time |
| method=trap | 3119 | 764 | 15291 | 48 V | ran; rst_n turns at half its steps (gear: a fifth), trapezoidal ringing |
| trtol=12 | 3464 | 955 | 17631 | 495 V | ran |
| trtol=25 | 2627 | 676 | 14659 | 64 V | ran, one failed Newton solve |
| chgtol=2e-14 | 3384 | 934 | 16865 | 3.3 V | ran |
| chgtol=1e-13 | 2118 | 400 | 13052 | | ran; the whole run stopped at 8.40 us |
| reltol=1e-3 | | | | | stopped at 2.40 us |
| trtol=70 | | | | | stopped at 2.45 us |
| chgtol=1e-12 | | | | 2e10 V | stopped at 1.85 us |
| chgtol=1e-13 and KLU | | | | | stopped at 3.35 us |
| trap and trtol=25 | | | | | stopped at 2.10 us |

The largest Newton iterate is the largest terminal voltage that a PSP instance
was evaluated at, from the wrapper described below.

So cshunt does not set the step. Every looser tolerance gave fewer points, and
sooner or later a stop with "Timestep too small ... trouble with node rst_n".
The stops came while the clock ramped, when the step before was 0.27 to 0.48 ns
long.

## Why a looser tolerance stops the run

`set ngdebug` shows that at each of these stops every node from rst_n on is NaN.
rst_n is only the first node in the matrix after the sources. A diagnostic OSDI
wrapper around psp103.osdi (built in /tmp, not part of the project) printed
every PSP evaluation whose terminal voltages left -1.5 to 1.5 V. In the
chgtol=1e-12 run, at 1.8514 us, one Newton solve took flip-flop xn206_ to
-2e8 V, with a gate at 2e10 V. PSP then returned residuals that were not
finite. PSP103 has no voltage limiting (no $limit in its Verilog-A), which
SPICE's own MOS models have. After a failed solve ngspice cuts the step by 8 and
tries again. The PSP instances take their voltages from the last Newton
iterate, not from the accepted point, so every retry starts from NaN. The step
then falls to 1.25e-20 s. Each retry takes 101 iterations, since ngspice's
Newton loop raises any limit under 100 to 100. This is why itl4=40 gave the same
counts as itl4=10 at trtol=70, and an itl4 of 100 or less cannot help. It is
also why KLU, a smaller maximum step, a looser reltol, first-order Gear, trap,
vntol and abstol only moved the stop: each change moves the solve that diverges. More
capacitance on a node (cshunt, the 100 fF pin capacitors) weighs its Newton
step down, which is how they made such a solve rarer.

The as-is run is itself not far from this. Over its full 24 us, the wrapper
counted 771 evaluations outside 1.5 V, and five solves went to 10 to 55 V
without failing. They came between clock edges, at 6.64 and 14.55 us, in the
cmp synchroniser xn207_ (D = cmp) and xn208_: the comparator flips while clk is
low, and the transparent master latch follows it within one long step. With KLU
the run had four such solves, up to 69 V, at 14.55 and 21.17 us, and none
failed. With chgtol=2e-14 and KLU one solve reached 483 V and two failed (at
14.55 and 21.17 us), and the run went on only because their last iterates
stayed finite. calibrate, at trtol=1, had 4 evaluations outside 1.5 V in its
whole tt run, up to 3.3 V.

## The changes

calibrate_gates: `.option klu` in benches/calibrate_gates.sp. The time steps
stay as they were (30681 accepted, 9882 rejected, 157629 iterations) and
factoring falls from 201 to 68 s. Run beside the as-is deck, it took 1801 s
against 1996 s. Its figures: code 27, ramp_us 1.59744 (as before), idd_ua 3.51024
(3.51041), ready_us 21.4363 (21.4364). `signoff sim -j 1 signoff/mulref.toml
calibrate_gates --corner tt` then took 28 CPU minutes, beside other runs, with
the same figures. Its limit is 70 minutes, twice the time that it may take
beside the other benches of CI.

calibrate: `set xtrtol=7` before `run` in benches/calibrate_bench.inc. ngspice
cuts trtol from 7 to 1 in any deck with XSPICE 'A' devices, unless xtrtol is
set. Its log says "Reducing trtol to 1 for xspice 'A' devices". That made
calibrate's truncation-error bound 7 times tighter than calibrate_gates', which
runs at 7. The bridges and d_cosim only pass logic levels between the kit's
buffers and the RTL, so none of them needs a tighter bound than the cells have,
and the figures below did not move. In calibrate_gates the line does nothing.
wait_drift, which mirrors calibrate's first microseconds, sets it too.

| run | accepted | rejected | Newton iterations | CPU | code | ramp_us |
|---|---|---|---|---|---|---|
| calibrate tt | 21724 | 5987 | 96392 | 247 s | 27 | 1.59746 (1.59745) |
| calibrate slow | 20712 | 5444 | 89946 | 242 s | 47 | 1.58693 (1.58692) |
| calibrate fast | 22687 | 6147 | 104148 | 267 s | 8 | 1.57910 (1.57910) |
| calibrate tt, 17 C, 1 us ramp | 21013 | 5819 | 93677 | 244 s | 29 | 1.59966 (1.59966) |

The CPU times of the table and of the first one come from runs on a shared
machine. Run side by side, calibrate at tt took 267 s against 399 s as it was.
vth_mv moved by at most 0.005 mV, ready_us by 0.0004 us and idd_ua by
0.007 uA. wait_drift_pct moved by 0.0002 (tt), 0.0003 (slow), 0.00003 (fast) and
0.0004 (17 C) percentage points. The longer steps have a cost. At tt the wrapper
counted 731 evaluations outside 1.5 V against 4 at trtol=1, up to 8.7 V, all in
the pin buffers xpin_clk and xpin_cmp. No solve failed in any of the four runs,
and none went beyond 10 V, which calibrate_gates' own run does at trtol=7.

## What is left

calibrate_gates still takes about 30 CPU minutes alone. Reaching 12 would need
about 2.5 times fewer iterations. The only settings that gave that many are the
looser charge and truncation tolerances above, and they bring back the stop. The
cost that remains is 157 thousand iterations of 1890 PSP evaluations. Any deck
setting that makes the steps at the edges longer makes a diverging solve more
likely. A lasting fix lies outside the deck: an ngspice that restarts a failed
step from the accepted point, or voltage limiting in the PSP model.
