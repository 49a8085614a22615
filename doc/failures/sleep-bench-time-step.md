# The sleep run crawls at a few-nanosecond time step

The sleep bench runs the analog core with a held code through one sleep. In a hand-run copy of its deck on commit b51708a at tt (code 32 tied, search left out, 0.2 us maximum step), ngspice took 1.3 us steps while the core was awake and idle, but after pd rose it held its step near 8 ns for the whole sleep, with 29 Newton iterations a point. The first 3.5 us of the run (1.5 us of sleep) took 87 CPU seconds, 23,059 iterations and 604 accepted points with 195 rejected. A 50 us sleep would cost tens of CPU minutes at every corner and a 1 ms sleep hours, against a CI budget that is nearly full.

The cause is not yet found. In sleep every gate line is parked or held, and several nodes are left with no DC path but reverse junctions and off channels: the held vbp_dac, vbc and vcn, the cut diode nodes dsense, vbc_d and vcn_d, the DAC unit drains d0 to d5 and dfix, the unit drains of the outputs and the reference's zero-current nodes. The saved waveforms creep smoothly (the core's current falls from 220 nA 0.5 us into the sleep to 77 nA at 1.5 us, as vbp_t rises to vdd), so the step is most likely held by an unsaved node of that kind.

Not yet mended. The next step is to save every node once in a short run to find the one that moves, then to give each floating node a defined level in sleep (a clamp to its rail where it is not held) and to look at the step again.
