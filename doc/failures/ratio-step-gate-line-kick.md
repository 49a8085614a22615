# A ratio step kicks the other outputs

When the ratio pins of one output went from 1x to 4x, units 1 to 3 of that output left triode at zero drain voltage and entered saturation, and each gave back about a third of its channel charge to its gate. In the first cut those gates were on vbp_t itself. Its 2.5 pF and the diode's g_m of about 9 uS let it fall by 13 mV within 2 ns at the typical corner. The outputs left at 1x rose by 18% and took about 0.5 us to return within 1%, and during the edge the units' gate-to-drain transcapacitance turned the slope of vbp_t into spikes of -90% to +110%. The switched output's cascode gates also lifted vbc by 10 mV within a nanosecond. The ratio_step bench gave 82 to 96% against the 1% of the project row.

A larger capacitor on vbc or slower switch edges cannot mend the vbp_t part. The whole charge has to be taken up by the diode, and a turn-on slow enough to keep vbp_t within 0.5 mV would last about 6 us, three times the 2 us that the switched output is allowed. A filter on each output's cascode bias alone brought the figure only to 83%. A charge dummy on vbp_t alone left spikes of about 100% in the first 3 ns, because its charge arrives before the units' charge.

Units 1 to 3 of each output are now on their own gate line vbp_sN, which mulref_out ties to vbp_t through 600 kOhm (about 0.27 us with the units' own gate capacitance). A transmission gate shorts that resistor while cal_en is high, so vbp_t settles during the trim as it did before. Three PMOS capacitors of W 1u L 2.5u on vbp_sN, driven by the pass-gate enables, take up the charge that the units give back, and small PMOS clamps hold a cut unit's drain at vdd, so that a unit enters triode as quickly as it leaves it. Any mismatch in time between the dummies and the units now lands on vbp_sN alone. The cascode gates of each output take vbc through 500 kOhm and 0.1 pF, so the swing of a switched output's cascode gates reaches the other outputs slowly. The shared capacitor on vbc in mulref_dac went from 1 pF to 0.4 pF at the same time, because the filters' capacitors had slowed vbc in WAIT and doubled the output drift there (0.29% at the typical corner and 17 C, against 0.10% before). The ratio_step bench now gives 0.42 to 0.61% for the other outputs and under 10 ns for the switched output, and the WAIT drift is 0.16%.

The array therefore has four more gate lines. Each output's unit 0 stays on vbp_t, so the matching at 1x is unchanged. Note that the 600 kOhm lines add a slower pole to vbp_t after a supply step. The supply bench, which reads each level 1.5 us after its step, gives 0.78 to 1.00% over the corners against 0.54 to 0.69% before, while the settled change is the same as before (-0.38% at 1.08 V and +0.32% at 1.32 V at the typical corner, with 20 us steps).
