# Unit array too far from its well ties

The first drawing of mulref_array had its n-well ties only in the ring around the array, which is about 86 um wide and 75 um tall. The kit's DRC deck reported 24 violations of LU.a, which allows at most 20 um from any p+ diffusion in the n-well to an n-well tie, for the units near the middle of the DAC rows.

An n-tap row now runs across the full width between the DAC rows and the output rows, above and below the output block. Each block of rows is then less than 22 um tall between two tie rows. Both tap rows are placed the same way about the array centre, so the common centroid is kept, and the rows within each block keep their pitch.
