# The CTAT loop's Miller capacitor takes current from a rising supply

## 1. Failure

With the CTAT loop in the start-up bench, the 50 us supply ramp at tt gave start_us = 5.31 us against the 3 us of the startup row. The 30 fixed DAC units were 0.93% below their final current when the supply crossed 1.08 V, stayed 0.6 to 1.3% low while the supply rose, and fell to 1.09% low at 50.13 us, just after the ramp stopped, before they settled. The band of the bench is 1%, so that short excursion of 0.09% beyond it sets the figure. The 1 us ramp (1.34 us) and the slow and fast corners (0.41 and 1.54 us on the 50 us ramp) met the row.

## 2. Cause

The compensation Cm (cap_cmim of 16 x 16 um, about 384 fF) and Rz run from vbp_c to x. vbp_c is a PMOS gate line and follows vdd, while x is held at the PNP's emitter voltage, so a supply that rises at 24 mV/us (1.2 V in 50 us) drives about 9.2 nA through Cm into x. R_2 still takes V_EB/R_2, so Mc carries that much less, and so does its copy Mc2 into the sum diode. The OTA must also supply that current at vbp_c, which needs an input offset of a few millivolts and lifts x.

The currents below come from a hand-run copy of the bench deck at tt on the 50 us ramp, with `wrdata` added, on commit a6ef127. The first column is taken at 49.93 us, while the supply still rises, and the second at the end of the run.

| Current or voltage | Supply rising | Final  | Change |
|--------------------|---------------|--------|--------|
| Mc (CTAT current)  | 281.7 nA      | 289.7 nA | −2.8% |
| Mc2 (CTAT copy)    | 128.5 nA      | 132.2 nA | −2.8% |
| Mp (PTAT copy)     | 98.9 nA       | 98.0 nA  | +0.9% |
| Mdac (DAC line)    | 228.9 nA      | 230.9 nA | −0.9% |
| 30 fixed DAC units | 267.1 nA      | 268.7 nA | −0.6% |
| x                  | 695.7 mV      | 692.2 mV | +3.5 mV |

When the ramp stops, the displacement current ends at once while the reference's own excess current (955 nA against 946 nA) decays over about 1 us, and the DAC line passes through its lowest point before both settle.

The same bench at the crossings of signoff/crossings/mulref_crossings.toml (`signoff sim signoff/crossings/mulref_crossings.toml startup --corner CROSSING`, on commit 36276a4) gave the start_us values below. At 1.32 V the supply still rises for 9.1 us after it crosses 1.08 V, and the DAC line stays outside the band until the ramp stops.

| Crossing  | Supply | 1 us ramp | 50 us ramp |
|-----------|--------|-----------|------------|
| cold_high | 1.32 V | 1.67 us   | 9.59 us    |
| fast_cold | 1.32 V | 1.55 us   | 9.59 us    |
| hot_low   | 1.08 V | 1.36 us   | 0          |
| slow_hot  | 1.08 V | 1.58 us   | 0          |

## 3. Fix

Cm is now 13 x 13 um (about 250 fF), which carries about 6 nA on the same ramp, and the OTA's tail is 0.31 uA, so its input offset for that current is smaller. In `signoff sim signoff/mulref.toml startup` on commit 5f08f2e the 50 us ramp gave 0 at every corner (the DAC line is already within 1% when the supply crosses 1.08 V), and `signoff sim signoff/crossings/mulref_crossings.toml startup` on the same commit gave 0.38 us at cold_high and 0 at the other three crossings. The ctat_loop bench keeps a phase margin of at least 73 degrees at every corner and at 0, 27 and 85 C. The error still follows the ramp rate, so a faster supply ramp than 50 us with the supply still rising past 1.08 V would show it again.
