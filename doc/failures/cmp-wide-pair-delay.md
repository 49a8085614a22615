# Wide input pair slowed the comparator at a 0.5 V threshold

With the inputs at 0.5 V at every supply, the tail has only 1.08 V less 0.5 V less the pair's V_GS at the slow corner. The pair was first made W 40u L 0.25u, which left the tail 173 mV. Its Cgd lifted the tap by 4.3 mV before cmp flipped, and the stage after out (Mgn at 1/8 of Mld, Mgp at 1/16 of the tail) let out swing far before outb fell. The delay at the slow corner was 24.8 ns against the 25 ns row.

The pair is now W 12u L 0.25u, which still leaves the tail 138 mV at the slow corner, and the stage after out runs at 1/4 of the tail (Mgn at half of Mld, Mgp W 32u), so that out moves little before the flip. The delay is 17.3 ns at slow, 14.4 ns at typical and 12.6 ns at fast.
