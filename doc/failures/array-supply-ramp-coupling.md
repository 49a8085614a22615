# A slow supply ramp couples through the DAC wiring

## 1. Cause

The startup bench holds the 30 fixed DAC units at 0.45 V and measures their current i(vfix) against its final value after the supply crosses 1.08 V. On a 50 us ramp to 1.2 V the supply still rises at 24 kV/s for 5 us after that point, so every capacitance between a net that follows vdd and one that stays at DC carries current while the ramp lasts. With the drawn array the 50 us case settled 5.0 us late at tt, while the schematic array settled in time.

In the first drawing each DAC row ran its drain tracks in order of appearance below the units, and the last track faced the vbp_ref gate line of the row below at 0.26 um for the full row width. The vbp_ref trunk stood next to the dfix trunk, and in some rows dfix was the track next to the vdd source track. The extraction gave 72.7 fF from vbp_ref to dfix and d0 to d5 (14.0 fF of it to dfix) and 42.1 fF from dfix to vdd. vbp_ref follows vdd, so its capacitance to the DAC drains has to be charged through the reference diode during the ramp, which raises the reference's own current and every mirrored unit. The capacitance from dfix to vdd adds its displacement current to i(vfix) directly.

## 2. Fix

Every DAC row now has a vdd line just above its vbp_ref gate line, so vbp_ref faces vdd on both sides and no drain track of the row above. The drain tracks stay grouped between the vdd source track and that vdd line, with dfix moved to the middle of the group so that it has a DAC drain on each side. On the left, the vbp_ref trunk runs between two vdd trunks and the dfix trunk sits between d2 and d3. The drain diffusion is already at the generator's minimum (0.17 um² a unit). The placement, dummy ring, tap rows, vdd grid and output-row shielding are unchanged.

The DAC gate line, its trunk and the array's pin were later renamed vbp_dac with the geometry unchanged, and the top cell still ties that pin to vbp_ref.

The coupling pairs of the extracted array changed as listed below.

| Pair                          | Before   | After    |
|-------------------------------|----------|----------|
| vbp_ref to dfix and d0 to d5  | 72.7 fF  | 6.5 fF   |
| vbp_ref to dfix               | 14.0 fF  | 1.7 fF   |
| dfix to vdd                   | 42.1 fF  | 19.9 fF  |
| vbp_ref to vdd                | 147 fF   | 301 fF   |

## 3. Results

The start-up times below come from `signoff sim signoff/mulref.toml startup --corner tt` and `signoff sim signoff/crossings/mulref_crossings.toml startup --corner cold_high` on the extracted array. The percentages are i(vfix) and i(vmeter) above their final values at 49.9 us on the 50 us ramp, taken from a hand-run copy of the bench deck with `meas tran ... find ... at=49.9u` added. The schematic column is the same run with `--schematic`.

| Corner    | Ramp  | start_us before | start_us after | start_us schematic | i(vfix) before | i(vfix) after | i(vfix) schematic |
|-----------|-------|-----------------|----------------|--------------------|----------------|---------------|-------------------|
| tt        | 1 us  | 0.63            | 0.16           | 0.42               |                |               |                   |
| tt        | 50 us | 5.00            | 0              | 0                  | 2.13%          | 1.31%         | 1.11%             |
| cold_high | 1 us  | 1.30            | 1.28           | 1.23               |                |               |                   |
| cold_high | 50 us | 9.10            | 0              | 0                  | 2.79%          | 1.70%         | 1.44%             |

The reference's own supply current i(vmeter) at 49.9 us fell from 1.65 to 1.13% at tt and from 2.15 to 1.48% at cold_high, against 1.12 and 1.46% with the schematic array. The step in i(vfix) when the ramp stops (49.9 to 50.05 us, tt) fell from 0.72 to 0.37%, against 0.19% on the schematic.

What is left above the schematic (0.20% at tt, 0.26% at cold_high) is the remaining 19.9 fF from dfix to vdd, which at 24 kV/s carries about 0.5 nA against 268 nA. Most of it is the dfix tracks and stubs over the vdd well. The vdd straps account for 1.9 fF, and flipping every other DAC unit so that drain stubs face drain stubs lowered the total only to 17.7 fF, so that was not kept.

## 4. Side effects

The other figures of the array moved as shown below.

| Figure                                   | Before          | After           |
|------------------------------------------|-----------------|-----------------|
| Size                                     | 110.3 x 89.7 um | 111.5 x 94.2 um |
| array_match (extracted, tt)              | 0.72%           | 0.74%           |
| ratio_others (extracted array, tt)       | 0.32%           | 0.33%           |
| dac span_down / span_up (tt)             | 51.6 / 50.0%    | 51.6 / 50.0%    |
