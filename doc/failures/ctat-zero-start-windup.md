# The CTAT loop overshoots when it starts from zero current

## 1. Failure

The start-up bench's case ctatzero = 1 holds Mc off (vbp_c at vdd) and x at 0 V in the operating point, with the supply up and the reference running, and releases both at the start of the run. The loop leaves that state at every corner, and its final DAC line current equals that of the supply-ramp cases to five digits. But the DAC line settled within 1% only after 3.27 us at tt and 4.53 us at slow, against the 3 us of the project row startup_ctat_zero, and after 2.19 us at fast.

## 2. Cause

x must charge from 0 V to the emitter voltage (0.60 to 0.73 V over the corners) through Mc. R_2, Mc's drain and the Cm and Rz branch hold about 0.6 pF there, from the slope of x at tt. While x is below the emitter, the OTA's tail flows wholly into Mine, so vbp_c keeps falling and Cm integrates the error. Mc's current rises well past its final value, and its copy Mc2 carries the overshoot straight into the sum diode and the DAC line. When x arrives, vbp_c must be brought back through Cm by the OTA's tail, and the loop then settles with its own time constant.

The figures below come from hand-run copies of the bench deck with `wrdata` added, on commit a6ef127.

| Corner | Peak of the DAC units over final | At     | Mc at its peak | Mc final | x within 1% | start_us |
|--------|----------------------------------|--------|----------------|----------|-------------|----------|
| tt     | +43.7%                           | 2.13 us | 529 nA        | 290 nA   | 2.50 us     | 3.27 us  |
| slow   | +36.4%                           | 3.24 us | 461 nA        | 281 nA   | 3.71 us     | 4.53 us  |
| fast   | +55.6%                           | 1.14 us | 627 nA        | 274 nA   | 1.42 us     | 2.19 us  |

## 3. Fix

The OTA's tail is now 0.31 uA in place of 0.24 uA, and Cm is 250 fF in place of 384 fF, so the charge that the tail must move through Cm while x rises falls by a third and moves faster. The PNP's bias fell from 0.18 to 0.12 uA to pay for the tail, and R_2 was left as it was, since the drift bench still met its rows (ramp_drift 0.08% at tt on commit 5f08f2e). In `signoff sim signoff/mulref.toml startup --at ctatzero=1` on commit 5f08f2e the DAC line settled within 1% after 2.09 us at tt, 2.71 us at slow and 1.60 us at fast, against 3 us.
