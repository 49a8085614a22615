# Trip point of the stage after the OTA sets the offset

The five-transistor OTA has a gain of only 30 to 60 with the kit's lv devices, so the distance between the mirror voltage and the trip point of the stage after out, divided by that gain, appears as input offset. A first skewed inverter (NMOS W 1u L 0.13u, PMOS W 0.3u L 0.5u) tripped at 0.49 V against a mirror voltage of 0.31 V, which gave +6 mV at the typical corner.

Long-channel inverter devices put the trip at the mirror voltage within 1 mV with a fixed reference current. With the real reference, whose current follows T/R, the tail ran from 6.3 uA at slow to 14 uA at fast. The mirror voltage moved with the tail current while the inverter trip did not, and the static offset spread from -3.4 mV (ff, 85 C, 1.08 V) to +1.1 mV (ss, 0 C, 1.32 V).

The stage after out is now an NMOS at the same L as the mirror load (Mgn, 1/8 of Mld) with a pull-up from the tail bias (Mgp, 1/16 of the tail), so its trip stays at the mirror voltage at any tail current. The static offset is -0.9 to +1.5 mV over the three corners and both crossings, and the delay is at most 21 ns.
