# DAC line still settling in the last microsecond of WAIT

The first cut of mulref_ctat left vbp_dac to its diode alone. While the supply ramps the diode carries no current, so the line follows vdd, and once the reference runs the sum current pulls it down at only the PTAT share's 0.1 uA, because the CTAT loop is still settling. The loop itself started badly: before the reference runs its OTA has no tail, Mc's gate floats low through the Miller capacitor, and Mc charges the top of R_2 to about 40 mV above the PNP's emitter, which the loop can then only pull back at the tail current over Cm. In the wait_drift bench at tt, 17 C and a 1 us supply ramp, with Cm at 0.49 pF, vbp_dac came within 0.1% only 1.6 us after reset release and vbp_t a microsecond later, and output 0 moved by 1.46% over the last microsecond of WAIT, against 0.3%.

Two changes mend it. Mpull pulls vbp_dac down while the reference's start-up node (the new port started of mulref_ref) is low, so the line approaches its value from below, where the diode is strong (0.39% in the same case). Cm is 0.25 pF, the least that keeps the phase margin over 75 degrees at every corner and at 0, 27 and 85 C in the ctat_loop bench, so the tail slews it twice as fast (0.041% in the same case). A hand run that doubled the tail in place of shrinking Cm gave 0.24% and added 0.24 uA of supply current.
