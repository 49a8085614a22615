# One wide device does not mirror the DAC unit

A first bias for the DAC units used one PMOS of W 28u and L 4u as the diode in place of 56 separate DAC units of W 0.5u. Each DAC unit then carried 29 nA in place of 8.93 nA. The narrow-width effect of the kit's PMOS at W 0.5u is large, so current per width is far from constant between the two widths.

The reference mirror device must be made of exactly 56 instances of W 0.5u L 4u, as the DAC units are. A bias made of the same unit with m=56 is fine for nominal runs but not for mismatch runs, since copies made with m share one mismatch draw.
