# Comparator output kicks the divider tap

The first comparator took its output from the drain of the tap-side input device, with a W 24u L 0.35u pair and nothing on the tap but the divider, whose Thevenin resistance is 58 kOhm. As out swung up at the decision, the Cgd of that device lifted the tap by 5.8 mV, so the ramp had to travel that far again before the comparator settled. This negative feedback made up about half of a 33 ns delay at the typical corner, with a fixed 0.5 uA stand-in for the reference.

A 1 pF cap_cmim on the tap now absorbs the kick, and the pair is W 6u L 0.5u. The tap moves 0.75 to 1.1 mV at the crossing over the corners. The tap then needs about 0.4 us (0.55 us at slow) to settle within 0.1% after cal_en rises, which the WAIT state covers.
