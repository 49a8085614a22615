# The held lines do not hold through a long sleep at the fast corner

While pd is high, vbp_dac, vbc and vcn are held on their own capacitance. At tt they moved by +0.31, +0.53 and −0.52 mV over a 10 us sleep (from 1 us into the sleep to its end). At the fast corner (ff, 85 C) they moved by +5.2, +18.9 and −12.9 mV over the same sleep, and by +107, +587 and −246 mV over a 1 ms sleep, so vbc had almost reached vdd. The core drew 318 nA at the end of the 10 us sleep at fast and 290 nA at the end of the 1 ms sleep, against 11.8 nA after 10 us at tt. The leakage into the lines at 85 C comes from the junctions of the link switches and the cut diode nodes, and from the off channels that face each line.

The wake rows still held at fast, at 2.42 us after 10 us and 2.97 us after 1 ms, with the outputs within 0.005% of their pre-sleep values 10 us after wake. The reference and the timer are fastest at that corner, so the DAC line is linked to its diode again 0.56 us after wake, and vbc and vcn are driven again as soon as pd falls. After a long sleep at fast the wake is therefore a start from near the off rails, not a return to held values.

Not mended. Holding through 1 ms at fast would need the lines' leakage cut by about a hundred times, or a refresh, and the rows do not ask for it. The figures come from `signoff sim signoff/mulref.toml sleep --corner fast --at sleep_us=10` and `--at sleep_us=1000`, the 10 us case on commit 2ffa848 and the 1 ms case on the tree of 9db1a57 with the current tolerance set to its default value in the deck, as commit 2ffa848 leaves it.

The DAC line is no longer held (failure note sleep-search-from-sleep). vbc and
vcn still drift, by +586 mV and −246 mV after a 1 ms sleep at fast in the sleep
bench on commit dea862b, and the wake after that sleep took 2.34 us against
2.48 us after 10 us, because the line filters of the outputs take vbc again
within the wake.
