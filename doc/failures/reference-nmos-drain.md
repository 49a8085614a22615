# Reference current follows the supply through the wide NMOS

The plain beta multiplier does not meet the supply budget of the reference. With a 1:1 PMOS mirror of 56 DAC units each side, the K = 8 NMOS pair of W 8u L 4u units and 128 kOhm of rppd, and no cascodes, the current of a DAC unit into 0.45 V moved 4.8% at tt, 5.4% at slow and 4.0% at fast as vdd went from 1.08 to 1.32 V, against 1.0% budgeted.

The drain of the wide NMOS sits a PMOS Vsg below vdd and so moves one for one with the supply. The kit's PSP NMOS keeps a large drain-induced threshold shift at long channels in weak inversion. With its gate held for about 85 nA, a W 4u L 4u device gained 10% of current as its drain went from 0.69 to 0.93 V, and a W 32u L 32u device still gained 5%. The loop holds I·R near n·U_T·ln 8, about 63 mV, so a threshold shift of 2 mV is already 3% of current.

The fix holds the wide NMOS drains with the cascode Mcasb, whose gate na comes from the narrow side through the diode Mcasa. The drain of Mmirror still moved with the supply, which left 0.7 to 0.9% in all. The self-cascode device Mshield, at 16 times the W/L of Mmirror and with its gate on vbp_ref, now holds that drain about 70 mV below vdd. The DAC unit moves 0.53% at tt, 0.56% at slow and 0.52% at fast, of which about 0.2% is the reference and the rest the unit's own output conductance.
