# CTAT loop at 42 degrees with a bare Miller capacitor

The CTAT loop has two high-impedance nodes: the OTA's output, which is the gate line of Mc, and the top of R_2, where 2.4 MOhm meets the drain of Mc. Miller compensation across Mc splits them, but Mc runs at about 0.3 uA, so its transconductance is near 10 uS, and the right-half-plane zero g_m/C_m of a 0.38 pF capacitor lies near 4 MHz, close to the unity-gain frequency. With the loop broken at the OTA's feedback gate in a hand-run .ac deck at tt, the phase margin was 42 degrees at 1.4 MHz, and a larger capacitor gained little (56 degrees with 1.5 pF), because the zero moved down with the unity-gain frequency.

A resistor Rz of about 360 kOhm in rppd now sits in series with Cm, which moves the zero into the left half plane. The ctat_loop bench gives over 75 degrees at every corner and at 0, 27 and 85 C, and the step of the feedback input settles without overshoot.
