# The held lines drift at the fast corner

The sleep bench holds vbp_dac, vbc and vcn on their own capacitance while pd is high. In `signoff sim signoff/mulref.toml sleep --corner fast --at sleep_us=10` on commit e823df5, the lines moved over the 9 us between 1 us into the sleep and its end by +5.2 mV (vbp_dac), +19.1 mV (vbc) and −12.8 mV (vcn), against +0.31, +0.64 and −0.52 mV at tt. The core drew 349 nA in sleep at fast against 12.2 nA at tt. The wake still met its rows (2.22 us, 0.0035% after 10 us), because the timer links the DAC line to its diode again 0.56 us after wake at fast, before the drift shows.

At 0.58 mV/us, vbp_dac would reach vdd well within a 1 ms sleep, so a long sleep at fast wakes from a line near its off rail and no faster than without holding. The leakage into the lines at fast and 85 C (about 1.2 nA into the 2 pF of vbp_dac) comes from the junctions of the link switches and the cut diode nodes, and from the off channels that face each line.

Not yet mended. The 1 ms case at fast has not been run, and its row stays pending.
