# Drain track of the diode units cut short

When the output units got their own gate lines, the first drawing of mulref_array failed LVS. Two diode units in the outer output rows had their drain left open.

The script kept the reach of each horizontal track in one table keyed by net name. The diode units have vbp_t as both drain and gate, so the gate stub, recorded first at the unit's centre, set the start of the vbp_t drain track, and that track then stopped short of the drain column on the unit's left. The gate lines now keep their reach in a table of their own, and LVS matches.
