# A ratio step couples through the array wiring

Once the benches simulated the extracted mulref_array, the ratio_step bench gave 179 to 187% at the peak for the outputs held at 1x, and 3.0 to 3.9% averaged over 100 ns, against 0.55% and 0.09 to 0.10% on the schematic array. When output k switches, its unit drains uk_1 to uk_3 swing by about 0.35 V and its gate line vbp_sk carries the units' charge. In the first drawing the output rows listed their drain tracks in order of appearance, ran vbp_t over the gate contacts of every unit, and set the vbp_s lines and all trunks side by side at 0.26 and 0.3 um. The extraction had 18.7 fF from vbp_s0 to vbp_t, 12.9 fF from vbp_s0 to vbp_s1, 12.0 fF from u1_3 and u2_3 to rep and 11.5 fF from u0_3 and u3_3 to vbp_t, and 1 mV on vbp_t moves every unit by about 2%.

Unit 0's drain is not quiet either. The cascode gates of the switched output pull vbc up by about 7 mV, and the source of that output's own unit-0 cascode follows, so u0_0 rises by 54 mV at the typical corner and takes a few tenths of a microsecond to return. A first shielded drawing that kept the four unit-0 drains together left 13.8 fF from u0_0 to u1_0, and output 1 alone reached 1.13% at the slow corner.

The output rows are now wired by owner. The drains and the gate line of each output, its unit 0 included, form one group, vbp_t and rep another, and a vdd track runs between every two groups in each channel and gate stack. vdd runs over the gate contacts, so every output unit takes its gate through a stub. The group that starts furthest right sits nearest the units, which keeps the stubs from crossing other groups' tracks on their way out. On the right side the trunks are grouped the same way with a vdd trunk between groups, each vbp_sK trunk has vdd on both sides, and each output trunk ends at its own rows. Every vdd track and trunk is tied to the vdd straps. The placement, dummy ring and tap rows are unchanged.

Every pair between a net that moves with output k and vbp_t, rep or a net of another output is now 0.19 fF or less. The largest are vbp_s1 and vbp_s2 to vbp_t (0.19 and 0.18 fF), vbp_s0 and vbp_s3 to vbp_t (0.12 and 0.09 fF), each unit-0 drain to vbp_t (0.09 fF) and vbp_s0 to vbp_s1 (0.08 fF). All nets of one output together couple 0.28 to 0.40 fF to vbp_t. The array grew from 105.5 x 72.7 um to 110.3 x 89.7 um, and array_match (extracted, tt, 30 samples) moved from 0.62 to 0.72%.

The figures below come from `signoff sim signoff/mulref.toml ratio_step --corner CORNER` on the extracted array, before (commit b9a1f0b) and after the change. In those runs the bench printed the 100 ns average under the name ratio_others and the peak as others_peak_pct. The row ratio_others now holds the peak (others_pct), and the bench prints the average as others_avg_pct.

| Corner | 100 ns average before | 100 ns average after | peak before | peak after | settle_us after |
|--------|---------------------|--------------------|------------------------|-----------------------|-----------------|
| tt     | 3.59%               | 0.32%              | 187%                   | 0.48%                 | 0.064           |
| slow   | 3.93%               | 0.31%              | 179%                   | 0.49%                 | 0.066           |
| fast   | 3.01%               | 0.28%              | 184%                   | 0.42%                 | 0.075           |

With `--schematic` the same bench gives an average of 0.085% at tt and 0.10% at slow. What is left of the average at tt comes from the capacitance of the unit-0 drains to vdd, 11 to 22 fF each. The 7 mV kick on vbc reaches the cascodes of the other outputs through their filters and lifts u1_0 by up to 5.5 mV, and that capacitance turns the slope into output current. In a copy of the tt deck with the extracted capacitors from the unit-0 drains to vdd deleted, the average fell to 0.13%. With every coupling capacitor between two signal nets deleted it stayed at 0.33%, and with all wiring capacitance deleted it was 0.12%. vbp_t itself moves by less than 0.1 mV.
