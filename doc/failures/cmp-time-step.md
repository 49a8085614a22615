# cmp bench stopped during the supply ramp

One version of the threshold (divider units of 119.8 um) stopped the cmp bench at the slow corner with "Timestep too small" on vbp_ref at 0.74 us, while the supply was still rising and cal_en was low. Units of 119.0, 119.5, 120.0 and 120.5 um ran through, as did the same netlist with a smaller gmin, so the stop depends on the netlist by chance rather than on a fault of the circuit. The divider was later resized for the L 2u threshold mirrors, and the final netlist runs the cmp bench at the three corners and at 0 and 85 C, the startup bench at the slow corner and the calibrate bench at the slow and fast corners. If the stop comes back, a small change of a unit length moves it away, and gmin must not be lowered for the whole project to hide it.
