# The WAIT drift misses at the slow corner

At the slow corner (ss, wcs, 0 C, 1.08 V) reset is released as the 2 us supply ramp ends, because the supply's final value is the release level. Output 0 then rose by 0.53% over the last microsecond of WAIT (2.4 to 3.4 us after release) against the 0.3% of the row wait_settle, and by 0.68% with the 1 us ramp at 17 C.

## Cause

During the ramp the PMOS gate lines cannot hold their Vsg. vbp_ref carries 3.36 pF and vbp_t 2.95 pF, nearly all of it to vdd through the gates of PMOS devices, so a ramp of 0.54 V/us drives about 1.6 uA into each line. That is four times the 0.41 uA of the reference and more than the 0.91 uA of the NMOS mirror into vbp_t. The reference therefore reaches its operating point only as the ramp stops. At release its diode carried 0.25 uA of its final 0.41 uA, and the start-up node sx reached vdd 0.2 us later. vbp_t was still at 0.78 V, where its diode is off, against its final 0.492 V.

The NMOS mirror into vbp_t started another 0.3 us later. Its cascode gate vcn is fed from vbc, and vbc sat at vdd less 0.49 V, held there by its capacitors to vdd, until the uncascoded vbc sink pulled it down. The sum node charged to 0.69 V in the meantime, so the mirror drew 3.2 uA for about 0.15 us once vcn rose, and vbp_t came down to within 44 mV of its final value 0.6 us after release.

Both lines then settle as single poles of similar time constant, which the table below gives from an AC run of the core at the slow corner with code 32 and cal_en high.

| Line | Conductance | Capacitance | Time constant | Largest parts of the capacitance |
|------|------------:|------------:|--------------:|----------------------------------|
| vbp_ref | 7.5 uS | 3.36 pF | 0.45 us | the reference's other devices 1.3 pF, DAC units with their wiring 1.03 pF, threshold mirrors 0.60 pF, Mshield 0.44 pF |
| vbp_t | 8.9 uS | 2.95 pF | 0.33 us | gate lines of units 1 to 3 through the cal_en bypass 2.1 pF, the 12 units on vbp_t itself with their wiring 0.86 pF |
| vbc | 1.3 uS | 1.53 pF | 1.1 us | Cvbc and the four output filters |

vbp_t follows the reference's current through a pole that is nearly as slow, so its error stays about τ_ref/(τ_ref − τ_t), or 3.9 times, the reference's own. In the copy with current sensors of the next section, the reference current rose by 0.07 to 0.09% over the measured microsecond, vbp_t fell by 0.54 mV, and the output, whose units have a g_m/I of 9.8 /V, rose by 0.58%. vbc rose by 8.4 mV in the same microsecond, but it is not the cause: with vbc held at its final value the drift grew to 0.86%, because the mirror then started early and slewed vbp_t at 0.9 uA with no 3.2 uA spike.

## Sizing tried

The figures below come from hand runs of the generated slow deck of wait_drift (commit 8439ee1) outside the repository. Each copy reads the line currents through 0 V sources, which moved the figure itself from 0.53% to 0.65%, so each change is compared with that copy.

| Change in the copy | wait_drift_pct |
|--------------------|---------------:|
| None, with the current sensors | 0.65% |
| Mshield W 56u L 0.5u in place of W 112u L 1u, same W/L | 0.51% |
| That Mshield and Chold of 8 × 8 um, so the start-up lets go later | 0.49%, the reference now overshoots |
| cal_en bypass of the vbp_s lines held open | 1.32% |
| vbc held at its final value by an ideal source, as a diagnosis | 0.86% |
| DAC units' gates on an ideal source at the settled vbp_ref, as a diagnosis | 0.40% |

With the DAC current ideal from the start, vbp_t alone still leaves 0.40%. Its capacitance is the gate area of the array's units and its conductance is the array's diode group at the budgeted line current, so only a change of mulref_array or about 1 uA more supply current would make it faster. A longer start-up kick trades an undershoot of the reference for an overshoot, and its balance moves with the corner.

## Fix

WAIT is 40 clocks in place of 32, so the measured microsecond lies 3.2 to 4.2 us after release, as the mulref architecture (section 5.11) allows within the ready budget. The SAR's counter is six bits wide. A hand run of the same deck, unchanged but for a SAR with a 56-clock WAIT, a later stop and more saved nodes, gave the drift for each window end below (PTAT design, before the temperature-flat DAC current).

| End of the window after release | 3.35 us | 3.75 us | 4.15 us | 4.55 us | 4.95 us | 5.35 us | 5.75 us |
|---------------------------------|--------:|--------:|--------:|--------:|--------:|--------:|--------:|
| Drift over the microsecond before | 0.535% | 0.223% | 0.098% | 0.046% | 0.023% | 0.013% | 0.0077% |

The drift falls by about a factor of 2 for every 4 clocks. WAIT was first taken to 48 clocks (commit 8b684b2), which gave 0.023% at slow. With the CTAT leaf the DAC line settles a little later, and a hand run of the slow deck on the CTAT design, stopped later, gave 0.62%, 0.18%, 0.048% and 0.016% for 0, 4, 8 and 12 more clocks of WAIT. Every added clock lengthens calibrate and calibrate_gates by about 0.45%, and calibrate_gates sets the wall time of CI, so WAIT is 40 clocks, the shortest that leaves a factor of about 5 to the row at every corner. Ready rises 214 clocks (21.4 us) after release.

The figures below come from `signoff sim signoff/mulref.toml wait_drift` (extracted array, other blocks schematic) on commit 8439ee1 (PTAT design, 32 clocks) and on commit 0614bc7 (CTAT leaf, 40 clocks).

| Corner and case | 8439ee1 | 0614bc7 |
|-----------------|--------:|--------:|
| tt | 0.0084% | 0.0060% |
| slow | 0.533% | 0.053% |
| fast | 0.033% | 0.016% |
| tt, 17 C, 1 us supply ramp | 0.153% | 0.0075% |
