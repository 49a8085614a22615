.. ============================================================================
.. design_review.rst  -  review findings and the runs that cover them
.. ============================================================================

=============================
mulref design review findings
=============================

1. Findings
===========

The mulref architecture was read against the specification by reviewers who
had no part in it. They worked concrete cases through it by hand, and nothing
was simulated at that stage. A second reading of the architecture added the
last two rows. Each row below names the failing case, its severity, the fix or the reason for none, and the
test or run that covers it. A row whose cover is a pending item stays open
until that item is built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - With one DECIDE clock, the bit was loaded from the second synchroniser
       stage before it held the 16th-edge sample, so the search aimed at 15
       periods (about 1.50 us).
     - Fatal
     - DECIDE is two clocks, and the bit is decided from the second stage on
       the 18th edge.
     - SAR sequence test (``make test-sar``, RTL and gate netlist), with
       crossings between edges 15 and 16 and between 16 and 17 in both orders;
       rows calibrated_tt and ramp_time.
   * - 2
     - The check ramp was cut at edge 16, before the final code's ramp crossed
       the tap, so the trimmed ramp time could not be measured.
     - Fatal
     - CHECK keeps the ramp released, with cal_en high, for 20 clocks.
     - SAR sequence test (check ramp held for 20 clocks); calibrate prints
       ramp_us at every corner.
   * - 3
     - A tail copied from a 0.5 uA branch gave a comparator delay of about
       68 ns on the slow ramp (-4.3% of the ramp time).
     - Serious
     - The tail carries at least 3 uA while calibrating and is cut afterwards.
       The delay is budgeted by the integrating formula.
     - cmp bench, project row cmp_delay (at most 32 ns) at every corner;
       model_agreement once the model exists (pending).
   * - 4
     - The trim range was nearly used up at the cold, high-supply crossing
       (code 61 of 63).
     - Serious
     - 30 fixed units put the typical trim near code 26, with a range of 0.54
       to 1.66 times the typical current. A saturated search is reported.
     - Rows dac_span_down and dac_span_up; calibrate prints code and
       saturated; the crossing runs outside CI (mulref README, section 7), which
       trimmed to codes 54 and 4.
   * - 5
     - Calibration on a supply still rising on a 50 us ramp left the held ramp
       5.8% long at the fast corner.
     - Serious
     - The supply must be within 1% of its final value by the end of WAIT.
       The calibrate bench ramps the supply in 2 us.
     - calibrate at every corner; the 20 us supply ramp at the fast corner is
       a recorded run outside CI (mulref README, section 7), which trimmed to
       1.613 us.
   * - 6
     - vbp_t carries 2.2 to 2.8 pF, so it settles with tau of 0.25 to 0.36 us
       and a short SETTLE left 0.5 to 0.7 LSB.
     - Serious
     - SETTLE is 10, 8, 6, 4 and 4 clocks for bits 4 to 0.
     - SAR sequence test (SETTLE lengths); calibrate at every corner and its
       figure wait_drift_pct.
   * - 7
     - When cal_en falls, the replica units pull charge onto vbp_t and every
       output dips by about 12%, while ready rose on the same edge. A ratio
       change kicks vbc.
     - Serious for the tag
     - cal_en falls at the end of CHECK and ready rises 8 clocks later. vbc
       has a cap_cmim and the ratio switches break before they make.
     - Row ready_time (the later of ready and every output within 1%); the
       ratio-step case is pending.
   * - 8
     - The supply-current table missed the steered DAC current and flip-flops
       on the free-running clock.
     - Minor
     - Corrected table. Every flip-flop, the reset synchroniser included, sits
       behind the clock gate.
     - Row supply_current; SAR sequence test (no gated clock edge after
       ready).
   * - 9
     - A planted DAC fault with a 16-unit MSB missed dac_span_down by a thin
       margin.
     - Minor
     - The planted fault wires the MSB group with 8 units.
     - The [[fault]] entry dac_msb_8_units, which must fail dac_span_down.
   * - 10
     - The whole-circuit transient may exceed its CPU budget of 10 minutes a
       corner.
     - Serious for CI
     - The run stops about 1.3 us after ready and the crossing is
       interpolated. XSPICE co-simulation of the SAR is the fallback.
     - The CPU time of calibrate at each corner, recorded in the README.
   * - 11
     - The threshold follows VDD while the specification names a 0.5 V
       threshold, so the time to a fixed 0.5 V moves with the supply.
     - Reported as fatal, not changed
     - Only a fraction of VDD is precise to a resistor ratio among the five
       blocks. The ramp time is defined to the tap, which is 0.5 V at 1.2 V.
     - calibrate prints ramp_abs_us, the time to a fixed 0.5 V.
   * - 12
     - The trim threshold follows VDD. At 1.08 V the tap is 0.45 V, so a ramp
       trimmed to the tap takes about 1.78 us to reach a fixed 0.5 V, while
       ramp_time reads 1.6 us. A supply that rises after calibration moves the
       cells' threshold but not the held current.
     - Serious for cells with a fixed threshold
     - Not changed yet. A supply-independent tap trades the supply error for
       the process spread of whatever sets the tap, so it needs its own
       design. The figure is held to the ramp-time limits as a row of the
       project's own.
     - Project row ramp_abs_time (calibrate.ramp_abs_us) at every corner,
       listed in the pending list where missed.
   * - 13
     - Bit 5 could be decided before vbp_t has started up after a fast supply
       ramp, which at typical process and 17 C, where the right code lies near
       32, would end the search at 32.
     - Wrong for this design
     - No change. The reference starts within 1.2 us of the supply reaching
       1.08 V at every corner and crossing (startup bench), and vbp_t settles
       with tau of about 0.2 us, so the outputs drift by 0.1% (0.06 LSB) over
       the last microsecond of WAIT at 17 C with a 1 us supply ramp, and by
       0.18% at the slow corner.
     - Project row wait_settle_17c (calibrate_cosim at typical process, 17 C,
       1 us supply ramp); every calibrate run prints wait_drift_pct.
