# Switching the comparator tail kicks vbp_ref

With the gate of the tail (W 128u L 0.35u) directly on vbp_ref and its enable switch at the source, enabling the comparator moved the tail source up by 0.3 V, and the Cgs of the tail carried that step onto vbp_ref. vbp_ref rose by 22 mV, and fell by 11 mV at disable, with a stand-in reference carrying the gates of 56 plus 93 DAC units. In weak inversion 1 mV on vbp_ref moves every DAC unit by about 3%, and the outputs have less than 1 us after cal_en falls to settle within 1%.

The tail now has a local bias. Mbias (W 2u) is the only device on vbp_ref, and its current is mirrored x4 in NMOS into the local diode Mtd, 1/12.8 of the tail. vbp_ref moves by less than 0.5 mV at either edge with the real reference and array, and the gate load on vbp_ref is 5 fF.

The x4 NMOS mirror was first a single W 4u device against a W 1u diode, both at L 2u, and gave a ratio of 7 to 10 through the narrow-width effect and its drain voltage near vdd. Four 1u fingers at L 4u give 4.7 to 5.4, which is close enough, since the tail only has to stay above 3 uA.
