<!-- Written by make crossings from build/signoff/mulref_crossings/spec/table.md; do not edit -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Ramp time after trim to a fixed 0.5 V, ss, R and C high, 0 C, 1.32 V | at least 1.52, at most 1.68 | 1.5961 | us | cold_high | 1.5961 | 1.5961 | met on the schematic |
| Ramp time after trim to a fixed 0.5 V, ff, R and C low, 85 C, 1.08 V | at least 1.52, at most 1.68 | 1.5793 | us | hot_low | 1.5793 | 1.5793 | met on the schematic |
| Ramp time after trim to a fixed 0.5 V, ff, R and C high, 0 C, 1.32 V | at least 1.52, at most 1.68 | 1.604 | us | fast_cold | 1.604 | 1.604 | met on the schematic |
| Ramp time after trim to a fixed 0.5 V, ss, R and C low, 85 C, 1.08 V | at least 1.52, at most 1.68 | 1.5854 | us | slow_hot | 1.5854 | 1.5854 | met on the schematic |
| Ramp time after trim to a fixed 0.5 V, fast corner, supply ramped in 20 us | at least 1.52, at most 1.68 | 1.6051 | us | fast tsupply=20u | 1.6051 | 1.6051 | met on the schematic |
| Ramp time after trim to a fixed 0.5 V, fast corner, supply ramped in 50 us | at least 1.52, at most 1.68 | 1.6051 | us | fast tsupply=50u | 1.6051 | 1.6051 | met on the schematic |
| Trimmed bias ready after reset release, 2 us supply ramp | at most 25 | 22.017 | us | slow_hot | 21.972 | 22.017 | met on the schematic |
| Trimmed bias ready after reset release, 20 us and 50 us supply ramps | at most 25 | 22.134 | us | fast tsupply=20u | 22.104 | 22.134 | met on the schematic |
| Search ended at code 0 or 63, 2 us supply ramp | at most 0 | 0 |  | cold_high | 0 | 0 | met on the schematic |
| Search ended at code 0 or 63, 20 us and 50 us supply ramps | at most 0 | 0 |  | fast tsupply=20u | 0 | 0 | met on the schematic |
| DAC line within 1% of its final current after the supply reaches 1.08 V, 1 us and 50 us supply ramps | at most 3 | 1.5348 | us | slow_hot ramp=1u | 0 | 1.5348 | met on the schematic |
| Trim DAC span below the mid code | at least 35 | 51.094 | % | hot_low | 51.094 | 51.663 | met on the schematic |
| Trim DAC span above the mid code | at least 35 | 49.447 | % | hot_low | 49.447 | 50.117 | met on the schematic |
| Comparator delay for the trimmed ramp slope, loaded by the SAR input | at most 25 | 16.278 | ns | slow_hot | 13.466 | 16.278 | met on the schematic |
| Comparator threshold, 0.5 V +-1.5% | at least 492.5, at most 507.5 | 506.96 | mV | slow_hot | 493.2 | 506.96 | met on the schematic |
| Ramp reset switch resistance on the replica current | at most 1000 | 633.92 | Ohm | slow_hot | 380.93 | 633.92 | met on the schematic |
| Worst output current change over 0 to 0.55 V at 1x and 4x, code 63 | at most 1 | 0.055007 | % | hot_low | 0.0081325 | 0.055007 | met on the schematic |
| Worst deviation of the outputs left at 1x while output 0 steps from 1x to 4x and back | at most 1 | 0.54446 | % | cold_high | 0.42719 | 0.54446 | met on the schematic |
| Output 0 within 1% of its final current after each ratio step | at most 2 | 0.12128 | us | slow_hot | 0.02839 | 0.12128 | met on the schematic |
