# Sum mirror of the CTAT leaf copies 32% too much

The first cut of mulref_ctat took the sum of the PTAT and CTAT copies into a plain NMOS diode (W/L 2u/4u) and mirrored it with one equal device into the DAC line's PMOS diode. At about 0.26 uA that diode sits at 0.24 V, deep in weak inversion, while the mirror's drain sits at vbp_dac, about 0.86 V at tt. In a hand-run deck of the reference, the leaf and the 93 DAC units at tt, 27 C, the mirror carried 0.347 uA against the diode's 0.264 uA, 32% more, so each DAC unit carried 12.5 nA in place of about 9.4 nA. The drain-voltage dependence of these long devices in weak inversion would also have put the supply straight into the DAC current.

The sum diode is now a stack of two diodes (Msum below, Mks above, both 1u/4u) and the mirror is cascoded the same way (Mnd, Mkd), so Mnd's drain sits at Msum's voltage. In the same deck the two currents agree within 0.3% at 0, 27 and 85 C, and the DAC unit carries 9.45 nA.
