<!-- Written by make pin-cap; do not edit -->
# Output pin capacitance

The figures below were made on commit 54c4528 by the command below, at
the tt corner, with the unit array extracted and every other block a
schematic.

    signoff sim signoff/mulref.toml pin_cap --corner tt --out build/runs/pin_cap -j 1

Code 26 is held, and the other outputs sit at 1x into 0.55 V. Each
capacitance is -Im(I)/(2 pi f V) of iout0 and includes the
20 fF wire load that the top cell estimates on each output, since the
outputs are not drawn yet.

| Ratio | iout0 (V) | iout0 (nA) | C at 100 kHz (fF) | C at 1 MHz (fF) | C at 10 MHz (fF) |
|-------|-----------|------------|-------------------|-----------------|------------------|
| 1x | 0.00 | 249.2 | 25.41 | 25.43 | 25.51 |
| 1x | 0.30 | 249.2 | 25.75 | 25.77 | 25.85 |
| 1x | 0.55 | 249.2 | 26.11 | 26.13 | 26.22 |
| 4x | 0.00 | 996.4 | 26.03 | 26.19 | 26.81 |
| 4x | 0.30 | 996.4 | 26.46 | 26.61 | 27.27 |
| 4x | 0.55 | 996.4 | 26.95 | 27.10 | 27.77 |

The largest capacitance at 1 MHz of each ratio is given below against the
delay cell capacitor that the ratio serves at 1.6 us.

| Ratio | Largest C (fF) | At (V) | Without the wire estimate (fF) | Cell (pF) | Share of the cell |
|-------|----------------|--------|--------------------------------|-----------|-------------------|
| 1x | 26.13 | 0.55 | 6.13 | 0.8 | 3.27% |
| 4x | 27.10 | 0.55 | 7.10 | 3.2 | 0.85% |

A 50 fF cparasitic alone on a pin driven the same way read back
within 0.5% in every case.
