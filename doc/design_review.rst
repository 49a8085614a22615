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
was simulated at that stage (rows 1 to 11). A second round read the first
landing's netlists, benches, waveform and results and the changed plan (rows 12
to 21). A third round read the landing of the whole specification and the
plan's next steps (rows 22 to 27).
Each row below names the failing case, its severity, the fix or the
reason for none, and the test or run that covers it. A row whose cover is a
pending item stays open until that item is built.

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
       logic bench around the model (row logic_bench), with crossings 1 ns
       before and after edges 15, 16 and 17, and the planted fault
       sar_counter_early; rows calibrated_tt and ramp_time.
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
     - cmp bench, project row cmp_delay (at most 25 ns) at every corner;
       model bench, row model_agreement and project row model_cmp_delay, and
       the planted fault cmp_tail_weak.
   * - 4
     - The trim range was nearly used up at the cold, high-supply crossing
       (code 61 of 63).
     - Serious
     - 30 fixed units put the typical trim near code 26, with a range of 0.54
       to 1.66 times the typical current. A saturated search is reported.
     - Rows dac_span_down and dac_span_up; calibrate prints code and
       saturated; ``make crossings`` (mulref datasheet, section 6) holds every
       crossing to an unsaturated search.
   * - 5
     - Calibration on a supply still rising on a 50 us ramp left the held ramp
       5.8% long at the fast corner, because the tap followed VDD.
     - Serious
     - First fixed by requiring the supply to settle by the end of WAIT. That
       rule is dropped, because the threshold no longer follows VDD (row 12)
       and calibration on a rising supply holds.
     - ``make crossings``: calibrate at the fast corner on 20 us and 50 us
       supply ramps; project row supply_rise (trim at 1.08 V, held at
       1.32 V).
   * - 6
     - vbp_t carries 2.2 to 2.8 pF, so it settles with tau of 0.25 to 0.36 us
       and a short SETTLE left 0.5 to 0.7 LSB.
     - Serious
     - SETTLE is 10, 8, 6, 4 and 4 clocks for bits 4 to 0.
     - SAR sequence test and logic bench (SETTLE lengths); calibrate at every
       corner and its figure wait_drift_pct.
   * - 7
     - When cal_en falls, the replica units pull charge onto vbp_t and every
       output dips by about 12%, while ready rose on the same edge. A ratio
       change kicks vbc.
     - Serious for the tag
     - cal_en falls at the end of CHECK and ready rises 8 clocks later. vbc
       has a cap_cmim and the ratio switches break before they make.
     - Row ready_time (the later of ready and every output within 1%);
       project rows ratio_others and ratio_settle (ratio_step bench).
   * - 8
     - The supply-current table missed the steered DAC current and flip-flops
       on the free-running clock.
     - Minor
     - Corrected table. Every flip-flop, the reset synchroniser included, sits
       behind the clock gate.
     - Row supply_current; SAR sequence test and logic bench (no gated clock
       edge after ready).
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
     - Superseded by row 14. The CPU time of each bench is recorded in the
       README (section 5).
   * - 11
     - The threshold follows VDD while the specification names a 0.5 V
       threshold, so the time to a fixed 0.5 V moves with the supply.
     - Reported as fatal, not changed in the first round
     - Reversed in the second round (row 12).
     - Row 12's tests.
   * - 12
     - The trim threshold followed VDD. The first landing's ramp to a fixed
       0.5 V was 1.771 us at slow and 1.466 us at fast while ramp_time, taken
       to the tap, passed. A supply that rises after calibration moved the
       cells' threshold but not the held current.
     - Fatal for the tag
     - The tap is now a fixed 0.5 V from pnpMPA, an rppd divider and two PTAT
       currents mirrored from vbp_ref. Every ramp figure is taken from the
       release to a fixed 0.5 V. The project row ramp_abs_time is removed,
       because ramp_time now measures the same thing.
     - Rows ramp_time and calibrated_tt; project rows cmp_threshold,
       cmp_threshold_temp and supply_rise; ``make crossings``.
   * - 13
     - Bit 5 could be decided before vbp_t has started up after a fast supply
       ramp, which at typical process and 17 C, where the right code lies near
       32, would end the search at 32.
     - Wrong for this design
     - No change. The outputs drift by about 0.1% (0.06 LSB) over the last
       microsecond of WAIT in that case.
     - Project row wait_settle_17c (wait_drift, which stops just after WAIT,
       at typical process, 17 C and a 1 us supply ramp); every calibrate run
       prints the same figure, wait_drift_pct.
   * - 14
     - The whole-circuit run with the SAR as standard cells took 26 to 30 CPU
       minutes a corner, so CI would take over 60 minutes on two cores.
     - Serious for CI
     - calibrate co-simulates the SAR's RTL in d_cosim behind kit buffers at
       every corner. calibrate_gates keeps the standard cells at the typical
       corner alone, for calibrated_tt and supply_current.
     - The CPU time of each bench, recorded in the README (section 5).
   * - 15
     - The block figures at the crossings came from decks that were not kept.
     - Minor
     - ``make crossings`` runs a configuration that CI does not loop over.
     - That target, whose table is kept in doc/crossings.
   * - 16
     - The ramp budget did not carry the threshold's whole error, and a
       32 ns delay row with a loose threshold let the fast corner reach +5.5%.
     - Serious
     - The threshold is held to 0.5 V within 1.5% and the comparator delay to
       25 ns, which together close the ramp budget at both corners.
     - Project rows cmp_threshold, cmp_threshold_temp and cmp_delay; row
       ramp_time; ``make crossings``.
   * - 17
     - The stated divider put the tap at 0.486 V, because the first check
       judged flatness and not level.
     - Serious
     - The divider was sized with the real mirrored currents, and the bench
       judges the level.
     - Project rows cmp_threshold (every corner) and cmp_threshold_temp (0 C
       and 85 C at every corner).
   * - 18
     - calibrate_gates could time out at signoff's default limit of 30
       minutes.
     - Serious for CI
     - The bench sets minutes = 60 and its run ends about 1.3 us after ready.
     - CI.
   * - 19
     - HOLD is shorter than the vbp_t recovery at tau = 0.36 us.
     - Minor
     - Not changed. ready_time takes the later of ready and the outputs being
       within 1%.
     - Row ready_time.
   * - 20
     - A common centroid over all units does not cancel gradients at 1x, where
       only unit 0 of each output conducts.
     - Minor
     - The four unit-0 devices form a cross-quad at the array centre, and the
       unit-1 devices the next ring.
     - Layout script (layout/mulref_array.tcl); row array_match on the
       extracted array; rows match0 to match3 on the extracted array.
   * - 21
     - The figure of about 38 mV of process spread for a MOS threshold could
       not be checked.
     - Minor
     - The mulref architecture (section 1) now names the run that gave it.
     - None needed, since the MOS threshold was not chosen.
   * - 22
     - A clean-clone CI run took 46 to 57 minutes of wall time and 164 to 190
       CPU minutes on eight cores, and calibrate_gates 52 to 54 of its 60
       minutes.
     - Serious for CI
     - wait_settle_17c reads a short bench of its own (wait_drift) in place of
       a fourth calibrate run. The trim-search trials start from the operating
       point with the supply up (failure note trim-search-trial-time).
       calibrate keeps the trtol of 7 that ngspice had cut to 1 for its XSPICE
       devices, and calibrate_gates solves with KLU (failure note
       calibrate-gates-time-step). calibrate_gates still takes about 27
       minutes on one thread, which sets the wall time of CI.
     - ``time bash .ci/run`` on a clean clone of commit 0982a1e, 27.7 minutes
       of wall time and 65.7 CPU minutes, recorded with each bench's CPU
       minutes in the README (section 5).
   * - 23
     - The 20 nA sleep limit cannot close, since the SAR keeps its flip-flops
       powered to hold the code (about 25 nA at tt), and a bench of the core
       alone would miss the SAR.
     - Serious
     - The limit is 50 nA at tt on the whole circuit with the SAR as standard
       cells and the clock stopped. The SAR keeps its state in three
       flip-flops in place of a one-hot seven, 26 flip-flops in all (failure
       note sar-sleep-reset-pulse).
     - Project row sleep_current on calibrate_gates, after calibration with
       the clock stopped; project row sleep_reset_current on sleep_gates; the
       core alone is printed by the sleep bench at every corner.
   * - 24
     - A 3 us wake does not close at the slow corner, where the chain from off
       rails takes about 4 us without the CTAT loop and 6 us with it, and a
       reset during sleep meets the same chain inside SYNC and WAIT.
     - Serious
     - The wake row is 5 us with a goal of 2 us. vbc and vcn are held through
       sleep with their diodes cut. A held DAC line with a relink timer
       relinked too late at slow, so vbp_dac now goes to vdd in sleep and
       the start-up pull restores it on wake (failure note
       sleep-search-from-sleep).
     - Project rows wake_time and wake_error at every corner and
       wake_time_long_sleep after 1 ms at fast (sleep bench); project row
       wait_settle_sleep at slow, open in signoff/pending.
   * - 25
     - The CTAT loop's start-up must end before the last microsecond of WAIT,
       2.4 to 3.4 us after reset release, not within 3 us. A 0.1 uA tail that
       slews 0.45 V of gate and compensation takes about 2 us.
     - Serious
     - The OTA's tail is 0.31 uA and Cm 0.25 pF with Rz in series, Mpull
       holds vbp_dac low while the reference starts (failure note
       ctat-start-slew), and WAIT is 40 clocks, because at the slow corner the
       reference starts only as the supply ramp ends (failure note
       wait-drift-slow).
     - Project rows wait_settle at every corner and wait_settle_17c, on the
       WAIT-drift bench; project row ctat_phase_margin; rows startup and
       startup_ctat_zero.
   * - 26
     - The threshold budget held 0.3% of mismatch where 0.7% was measured, so
       the fast corner's worst ramp error reached +5.0%.
     - Serious for the ramp budget
     - The mulref architecture (sections 5.1 and 5.10) carries the measured
       figure. The threshold mirrors were not grown, because the ramp over
       mismatch meets its row with the temperature-flat current.
     - Project row ramp_mismatch (mismatch bench, 30 samples at tt, 3 sigma
       about the mean within 1.52 to 1.68 us).

   * - 27
     - A reset during sleep with the clock stopped would leave the comparator,
       the threshold, the replica and the core drawing about 20 uA, because
       cal_en was set asynchronously in reset and SYNC needs clock edges.
     - Serious for a harvested supply
     - pd is sleep AND idle, where idle is a flip-flop that a reset sets and
       the first clock edge after SYNC clears, and cal_en is gated by pd, so
       the core stays down through a reset in sleep until the clock runs.
     - Logic bench cases reset_running and reset_stopped, the SAR sequence
       test on the RTL and the gate netlist, and project rows
       sleep_reset_down and sleep_reset_current on sleep_gates (whole
       circuit, SAR as standard cells, clock stopped).

2. Changes not yet reviewed
===========================

The changes below were made while the rows above were closed. They change the
architecture and have not had a review of their own.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Change
     - Reason
     - Shown by
   * - Units 1 to 3 of each output take their gate from a line of their own
       (vbp_s0 to vbp_s3), tied to vbp_t through 600 kOhm in mulref_out and
       shorted while cal_en is high, with charge dummies and drain clamps.
       Each output's cascode gates take vbc through 500 kOhm and 0.1 pF.
     - A ratio step on a shared vbp_t moved the other outputs by 82 to 96%
       (failure note ratio-step-gate-line-kick).
     - Project rows ratio_others, ratio_settle and supply_shift.
   * - The threshold's mirrors are L 2u, and carry 1.38 uA and 0.92 uA at
       typical in place of 1.5 uA and 1 uA.
     - At L 4u the cal_en edges kicked vbp_ref by 16 mV (failure note
       threshold-mirror-kick).
     - Project row wait_settle_17c; row ready_time.
   * - The threshold's tap mirror carries 0.93 uA at typical in place of
       0.92 uA.
     - The crossing fast_cold put the tap 1.54% under 0.5 V, and the spread
       over the crossings was centred 1.4 mV low (failure note
       threshold-crossing-centre).
     - Project rows cmp_threshold and cmp_threshold_temp; the crossing row
       cmp_threshold in ``make crossings``.
   * - The outputs now settle after ready, because cal_en's fall kicks
       vbp_ref through the threshold's mirrors.
     - Not mended; the margin to 25 us is about 2.9 us with the 40-clock WAIT
       (22.09 us at fast on commit 0614bc7).
     - Row ready_time.
   * - WAIT is 40 clocks in place of 32, the SAR's counter is six bits wide,
       and ready rises 214 clocks (21.4 us) after reset release.
     - At the slow corner reset is released as the supply ramp ends, and the
       output still moved by 0.53% over the last microsecond of a 32-clock
       WAIT with the PTAT design, and by 0.62% with the CTAT leaf (failure
       note wait-drift-slow).
     - Project row wait_settle at every corner; rows ready_time and
       logic_bench; ``make test-sar``.
   * - The DAC units take vbp_dac from a leaf of its own, mulref_ctat: a second
       pnpMPA on a PTAT copy of vbp_ref, an NMOS-input OTA with a 0.31 uA
       tail, Mc into R_2 (2.4 MOhm of rppd) with Cm and Rz from its gate to
       R_2's top, and PMOS copies of the PTAT and CTAT currents summed in a
       cascoded NMOS diode and mirrored into the PMOS diode Mdac. The
       architecture planned a 0.1 uA tail and one sum diode.
     - The uncascoded sum mirror copied 32% too much (failure note
       ctat-sum-mirror-drain), a bare Miller capacitor left 42 degrees
       (ctat-miller-zero), and a 0.1 to 0.24 uA tail left the DAC line
       settling through WAIT (ctat-start-slew, ctat-zero-start-windup).
     - Rows ramp_drift, drift_corners, ctat_phase_margin, startup,
       startup_ctat_zero, wait_settle and supply_current; planted fault
       ctat_no_comp.
   * - mulref_ref brings out its start-up node as the port started, and
       mulref_ctat's Mpull holds vbp_dac low while it is low.
     - Without it vbp_dac followed vdd up and came down at the PTAT share's
       0.1 uA (failure note ctat-start-slew).
     - Rows startup and wait_settle.
   * - calibrate_gates ramps its supply in 0.5 us, while calibrate and
       wait_drift keep the 2 us ramp of the same stimulus.
     - CI took 31.2 minutes with the CTAT leaf and the 40-clock WAIT, set by
       calibrate_gates (failure note ctat-transient-cost).
     - Rows calibrated_tt and supply_current; CI time in the README
       (section 5).
   * - The sleep port and the core's power-down line pd. In sleep the
       reference, the CTAT loop, the DAC's sum diode and mirror, vbp_ref,
       vbp_dac and vbp_t go to their off rails, the ratio pins are gated so
       that every cascode is cut, and vbc and vcn are held with their diodes
       cut. The start-up node is emptied in sleep, so the start-up fires on
       every wake. vbp_t is not held, because its diode is drawn in the unit
       array. The SAR's state stays binary in three flip-flops.
     - The mulref architecture (section 5.12) asks for a sleep mode with a
       wake of at most 5 us, and the held DAC line relinked too late at slow
       (failure note sleep-search-from-sleep).
     - Project rows wake_time, wake_error, wake_time_long_sleep,
       sleep_current, sleep_reset_down, sleep_reset_current and
       wait_settle_sleep (open); planted fault sleep_startup_stuck.
   * - calibrate_gates sets chgtol to 2e-14, and the trim searches set the
       current tolerance to 10 pA.
     - calibrate_gates set the wall time of CI near its aim, and a trim search
       at slow stopped on the CTAT leaf's PNP at the default 1 pA (failure
       note calibrate-gates-charge-tolerance).
     - Every row of those benches, met in the CI run on commit 914ecc8.
