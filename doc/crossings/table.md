<!-- Written by make crossings from build/signoff/mulref_crossings/spec/table.md; do not edit -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Ramp time after trim to a fixed 0.5 V, ss, R and C high, 0 C, 1.32 V | at least 1.52, at most 1.68 | 1.5948 | us | cold_high | 1.5948 | 1.5948 | met on the schematic |
| Ramp time after trim to a fixed 0.5 V, ff, R and C low, 85 C, 1.08 V | at least 1.52, at most 1.68 | 1.5887 | us | hot_low | 1.5887 | 1.5887 | met on the schematic |
| Ramp time after trim to a fixed 0.5 V, ff, R and C high, 0 C, 1.32 V | at least 1.52, at most 1.68 | 1.614 | us | fast_cold | 1.614 | 1.614 | met on the schematic |
| Ramp time after trim to a fixed 0.5 V, ss, R and C low, 85 C, 1.08 V | at least 1.52, at most 1.68 | 1.5796 | us | slow_hot | 1.5796 | 1.5796 | met on the schematic |
| Ramp time after trim to a fixed 0.5 V, fast corner, supply ramped in 20 us | at least 1.52, at most 1.68 | 1.5791 | us | fast tsupply=20u | 1.5791 | 1.5791 | met on the schematic |
| Ramp time after trim to a fixed 0.5 V, fast corner, supply ramped in 50 us | at least 1.52, at most 1.68 | 1.6254 | us | fast tsupply=50u | 1.6254 | 1.6254 | met on the schematic |
| Trimmed bias ready after reset release, 2 us supply ramp | at most 25 | 21.523 | us | fast_cold | 21.355 | 21.523 | met on the schematic |
| Trimmed bias ready after reset release, 20 us and 50 us supply ramps | at most 25 | 21.462 | us | fast tsupply=20u | 21.443 | 21.462 | met on the schematic |
| Search ended at code 0 or 63, 2 us supply ramp | at most 0 | 0 |  | cold_high | 0 | 0 | met on the schematic |
| Search ended at code 0 or 63, 20 us and 50 us supply ramps | at most 0 | 0 |  | fast tsupply=20u | 0 | 0 | met on the schematic |
| Reference within 2% of its final current after the supply reaches 1.08 V, 1 us and 50 us supply ramps | at most 3 | 1.623 | us | slow_hot ramp=1u | 0 | 1.623 | met on the schematic |
| Trim DAC span below the mid code | at least 35 | 51.177 | % | hot_low | 51.177 | 51.661 | met on the schematic |
| Trim DAC span above the mid code | at least 35 | 49.373 | % | slow_hot | 49.373 | 50.118 | met on the schematic |
| Comparator delay for the trimmed ramp slope, loaded by the SAR input | at most 25 | 16.278 | ns | slow_hot | 13.466 | 16.278 | met on the schematic |
| Comparator threshold, 0.5 V +-1.5% | at least 492.5, at most 507.5 | 506.96 | mV | slow_hot | 493.2 | 506.96 | met on the schematic |
| Ramp reset switch resistance on the replica current | at most 1000 | 634.03 | Ohm | slow_hot | 380.93 | 634.03 | met on the schematic |
| Worst output current change over 0 to 0.55 V at 1x and 4x, code 63 | at most 1 | 0.080934 | % | hot_low | 0.0082068 | 0.080934 | met on the schematic |
| Worst deviation of the outputs left at 1x while output 0 steps from 1x to 4x and back | at most 1 | 0.5906 | % | cold_high | 0.33585 | 0.5906 | met on the schematic |
| Output 0 within 1% of its final current after each ratio step | at most 2 | 0.12043 | us | slow_hot | 0.02948 | 0.12043 | met on the schematic |
