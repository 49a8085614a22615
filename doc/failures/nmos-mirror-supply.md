# NMOS mirror drifts with the supply

The 1:2 NMOS mirror that feeds the vbp_t diode sees its drain move one for one with vdd, because vbp_t sits a fixed Vsg below the supply. The first cut used plain long-channel units of W 1u and L 8u. At the typical corner their output current rose 6.2% as the drain went from 0.43 to 0.69 V, which is the swing over 1.08 to 1.32 V, against 1.0% budgeted for the DAC and the mirror together. The kit's PSP model gives long NMOS devices a high output conductance, still 4.0% at L 16u, and a self-cascoded pair with a four times wider top device still gave 1.6%.

A cascode on the output side alone, W 4u L 1u with the mirror drains near 0.16 V, brought the whole output to 1.1 to 1.5% over the supply, and its mirror ratio was 6% low because the sum diode ran at 0.27 V of Vds against 0.16 V in the mirror. The bottom devices sat near the weak-inversion knee and the short cascode had little gain.

The fix cascodes both sides of the mirror with W 4u L 4u devices on a common gate vcn, so the sum diode and the mirror run at the same drain voltage. vcn comes from a W 0.3u L 12u NMOS diode fed by a copy of the vbc diode, which puts the mirror drains near 0.2 V at every corner. The output at 1x into 0.55 V now moves 0.43 to 0.64% over 1.08 to 1.32 V with an ideal reference current, and the mirror ratio is within 0.6% of 2.
