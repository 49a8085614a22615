# Threshold mirrors kick vbp_ref at the cal_en edges

The two PTAT currents of the threshold were first mirrored from vbp_ref at the DAC's own L of 4u (W 84u and 56u in 0.5u fingers, 560 um² of gate). Each cal_en edge moves these devices between saturation and zero drain voltage, and the change of their weak-inversion channel charge lands on vbp_ref. In the cmp bench at the slow corner vbp_ref fell by 16 mV at enable and was still 0.2 mV low 2.2 us later. The calibrate bench at the slow corner, 17 C and a 1 us supply ramp gave 2.28% of output drift over the last microsecond of WAIT, against 0.3%, and the outputs settled 1.2 us after ready.

The mirrors are now at L 2u with half the width (W 42u and 28u), a quarter of the gate area, and the divider was retuned for their current. The enable kick is 12.6 mV and has decayed to 10 uV 2.2 us later. The drift over the end of WAIT is 0.077% in the same case, and the outputs settle within 1% 0.69 us after ready at the slow corner (ready_us 21.24 us). The shorter mirrors match the reference diode less well. In 30 mismatch samples at the typical corner the ratio of I_2 to the reference diode current spread by 1.1% at 1 sigma, about 0.35% of the threshold.
