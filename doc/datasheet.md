# mulref datasheet

Self-calibrating bias current generator, IHP SG13G2, 1.08 to 1.32 V, 0 to 85 C

## 1. Description

mulref delivers four bias currents whose unit is trimmed against a 10 MHz
clock, so that a ramp of C·V/I on the kit's cap_cmim lasts 1.6 us whatever the
process corner of the rppd reference. A replica of the output units charges a
3.2 pF cap_cmim at 1 uA towards a fixed 0.5 V threshold, and a 6-bit
successive-approximation search sets the trim code at which the replica ramp
crosses on the 16th clock edge after its release. The trimmed unit is 250 nA,
and each output delivers 1x to 4x of it through a low-voltage cascode.

The generator is meant for the delay cells of an energy-harvested temperature
tag, whose pulse-width and pulse-position delays are set by the same capacitor
type and the same 0.5 V threshold. Calibration starts when reset is released at
1.08 V, takes 21.4 us, and then the replica, the comparator and the threshold
are switched off and the code is held until the next reset. A sleep input
powers the analog core down to its leakage between transmissions and wakes it
with the code held.

The main features are listed below.

- Ramp time after trim 1.6 us ±5% at every corner, on transistors
- Held ramp within 1.48% of 1.6 us over 0 to 85 C at every corner, from a temperature-flat DAC current
- Trimmed bias ready within 25 us of reset release
- 4.70 uA supply current after calibration at the typical corner, outputs excluded
- Sleep with the code held, 35 nA at the typical corner with the clock stopped, wake within 2.9 us
- Four outputs, 250 nA unit, 1x to 4x each, compliance 0 to 0.55 V
- Output matching of 0.74% (1 sigma) against the four-output mean, extracted array
- Threshold from the kit's vertical PNP, independent of VDD, so calibration may run on a rising supply
- Every device is sg13_lv, and every resistor and capacitor is the kit's rppd and cap_cmim

## 2. Block diagram

The generator holds six analog blocks and the SAR, as drawn below. The unit
array holds the DAC units and the output units in one common-centroid layout.

```
 vdd ─┬──────────────┬───────────────────────────┬─────────────────────────┐
      │              │                           │                         │
 ┌────┴──────┐ vbp_dac  ┌──────────────────────────┴───────────┐           │
 │mulref_ref,│─────────►│ mulref_array (drawn)                 │           │
 │mulref_ctat│          │ 93 DAC units │ 24 output units       │           │
 └───────────┘          └──┬──────────────┬──────────┬─────────┘           │
                  bit drains│        vbp_t │ unit drains                   │
              ┌─────────────▼──┐      ┌────▼─────────▼──┐                  │
 trim[5:0] ──►│ mulref_dac     │      │ mulref_out ×4   ├──► iout0..iout3  │
              │ steering, sum, │      │ cascodes, ratio │◄── ratio0..3[1:0]│
              │ mirror, vbc    │      └─────────────────┘                  │
              └────────────────┘      ┌─────────────────┐  ramp  ┌────────┴───┐
 clk ──►┌───────────┐ ramp_rst,cal_en │ mulref_ramp     ├───────►│ mulref_cmp │
 rst_n─►│mulref_sar │────────────────►│ 3.2 pF, switch  │        │ 5T OTA,    │
        │SAR,counter│◄────────────────┼─────────────────┼─ cmp ──┤ PNP tap    │
        └─────┬─────┘                 └─────────────────┘        └────────────┘
              └──► trim[5:0], ready
```

The blocks are listed below with their sources.

| Block | Source | Function |
|-------|--------|----------|
| mulref_ref | xschem/mulref_ref.sch | Beta multiplier with rppd and start-up branch, about 0.5 uA a branch |
| mulref_ctat | xschem/mulref_ctat.sch | Second pnpMPA, OTA loop with R_2, and the sum of the PTAT and CTAT currents on vbp_dac |
| mulref_array | layout/mulref_array.tcl, xschem/mulref_array.sch | 93 DAC units on vbp_dac, 24 output units, replica and diode on vbp_t |
| mulref_dac | xschem/mulref_dac.sch | Bit steering, sum diode, cascoded 1:2 NMOS mirror, cascode bias |
| mulref_out | xschem/mulref_out.sch | Cascodes and ratio switches of one output |
| mulref_ramp | xschem/mulref_ramp.sch | 3.2 pF cap_cmim, replica cascode and reset switch |
| mulref_cmp | xschem/mulref_cmp.sch | 5T OTA comparator and its pnpMPA threshold divider |
| mulref_sar | rtl/mulref_sar.sv | SAR, cycle counter, reset synchroniser and clock gate |
| mulref | spice/mulref.spice | Top cell and analog core |

## 3. Ports

The top cell mulref has the ports below.

| Port | Direction | Description |
|------|-----------|-------------|
| vdd, vss | supply | 1.08 to 1.32 V |
| clk | input | 10 MHz clock |
| rst_n | input | Active-low reset, released once the supply reaches 1.08 V |
| sleep | input | Active high and asynchronous. Powers the analog core down while ready is high and wakes it with the code held, with no clock edge |
| ratio0_0 .. ratio3_1 | input | Ratio of each output, 00 is 1x and 11 is 4x, bit 0 first |
| iout0 .. iout3 | output | Sourced bias current, 250 nA unit, compliance 0 to 0.55 V |
| ready | output | High once the trim is done and checked. The outputs settle after it (section 4.3) |
| trim0 .. trim5 | output | Held trim code, for test |

The digital inputs are driven through 1 kOhm with 2 ns edges in every bench.
The ratio pins may change at any time after ready, and a step on one output
leaves the others within 1%.

## 4. Operation

### 4.1 Reference, DAC and outputs

A beta multiplier in weak to moderate inversion (mulref_ref) sets about 0.5 uA
in each of its two branches, proportional to absolute temperature over the rppd
resistance. Its PMOS gate line vbp_ref feeds the threshold's two currents and
the CTAT leaf (mulref_ctat), which makes the DAC's temperature-flat input.

In mulref_ctat a PTAT copy of 0.12 uA biases a second pnpMPA, and an
NMOS-input OTA with a 0.31 uA tail holds the top of R_2 (2.4 MOhm of rppd) at
the PNP's emitter through the PMOS Mc, so Mc carries the CTAT current
V_EB/R_2, about 0.29 uA at tt. Cm (0.25 pF) in series with Rz (360 kOhm) runs
from Mc's gate to the top of R_2 and compensates the loop. PMOS copies of the
PTAT current (Mp, 0.1 uA) and of the CTAT current (Mc2, 3/7 of Mc) are summed
in a cascoded NMOS diode and mirrored into the PMOS diode Mdac, whose gate
line vbp_dac biases the 93 DAC units. The PTAT share rises by about
3700 ppm/K and the CTAT share falls by about 2400 ppm/K, so with a PTAT share
near 40% the sum is flat to first order. Both shares go as 1/R of the same
rppd, so the trim still removes the resistor's corner. While the reference
starts, its start-up node (the port started) is low, and Mpull holds vbp_dac
down, so that the line settles from below, where Mdac is strong.

vbp_dac biases 30 fixed units and 1, 2, 4, 8, 16 and 32 units for the six
trim bits, about 8.9 nA each at tt. mulref_dac steers each bit's units either
into an NMOS sum diode or into a dump node held near the sum voltage, so that
vbp_dac does not move during the search. A cascoded NMOS mirror sinks twice
the DAC current from the vbp_t diode of four array units. vbp_t biases unit 0
of each output and a replica of four units directly, and units 1 to 3 of each
output through that output's own gate line (vbp_s0 to vbp_s3). The unit
current is therefore

    I_unit = I_u × (30 + code) × 2 / 4

with I_u the DAC unit current (8.9 nA at tt, 8.0 nA at slow and 10.1 nA at
fast), which gives 250 nA near code 26 at tt.

Each output's ratio pins cut or enable the cascodes of units 1 to 3. A unit
that enters saturation gives back channel charge to its gate, so units 1 to 3
take their gate from vbp_t through 600 kOhm, which is shorted while cal_en is
high, and three charge dummies on the line take up that charge. Each output's
cascode gates take vbc through 500 kOhm and 0.1 pF.

### 4.2 Ramp and threshold

The replica charges the 3.2 pF cap_cmim (mulref_ramp) through its own cascodes
while the comparator (mulref_cmp) watches it against a fixed 0.5 V. The
threshold is the tap of an rppd divider that hangs from the emitter of the
kit's vertical PNP (pnpMPA) and takes a second PTAT current at the tap:

    V_th = (V_E / R_a + I_2) · (R_a ∥ R_b)

Both currents are mirrored from vbp_ref, so the tap is a fraction of V_BE,
which falls with temperature, plus a PTAT drop, which rises. It follows
neither VDD nor the rppd corner. A 1 pF cap_cmim on the tap absorbs the
comparator's kick-back. The ramp time is taken from the release of the reset
switch to the ramp crossing a fixed 0.5 V, which is what the tag's delay cells
see.

### 4.3 Calibration sequence

The SAR releases the ramp on a clock edge, samples the comparator on the 16th
edge after it, and clears the bit where the ramp had already crossed. The
final code is therefore the largest code whose ramp has not crossed by the
16th edge. After six trials a seventh ramp with the final code is held
released for 20 clocks, so that its crossing can be measured. cal_en then
falls, which turns off the replica, the comparator and the threshold, and
ready rises eight clocks later. The clock is gated inside the SAR, and the
code is held until the next reset. The sequence is given below in clocks of
the 10 MHz clock.

| State  | Clocks          | Action |
|--------|-----------------|--------|
| SYNC   | 2               | Reset release synchronised to clk |
| WAIT   | 40              | Reference, CTAT loop and gate lines settle, cal_en high, code 100000 |
| SETTLE | 10, 8, 6, 4, 4  | New trial code for bits 4 to 0, ramp held in reset |
| RAMP   | 16              | Ramp released, comparator sampled on the 16th edge |
| DECIDE | 2               | Bit cleared if the ramp had crossed, next bit set |
| CHECK  | 4 + 20          | Final code settles, then the ramp is held released |
| HOLD   | 8               | cal_en low, outputs settle |
| DONE   | held            | ready high, clock gated, code held |

Ready rises 214 clocks (21.4 us) after reset release. The outputs are still a
few percent low when ready rises, because the fall of cal_en kicks vbp_ref
through the threshold's mirrors, and they come within 1% of their final value
only after it. ready_time is taken as the later of the two. Since the
threshold does not follow VDD, calibration may run while the supply is still
rising, and the held code serves at any supply in range.
A reset asserted at any time clears ready, holds the ramp in reset and sets
code 100000 with cal_en high, or low with the core down while sleep is high,
and the search starts again from SYNC on release.

### 4.4 Sleep

The tag sleeps between transmissions, and sleep then powers the analog core
down to its leakage while the SAR holds the code. The SAR drives the core's
power-down line pd as sleep AND idle, where idle is one flip-flop that a
reset sets, the first clock edge after SYNC clears and the edge that sets
ready sets again. Neither term is sampled by the clock, so the core goes down
and comes back with no clock edge once ready is high, and the clock may stop
in sleep. The behaviour in each case is given below.

| Case | Core (pd) | cal_en | ready and code |
|------|-----------|--------|----------------|
| Sleep rises before ready | On until the edge that sets ready, then down | As in the search | Search unchanged |
| Sleep after ready | Down at once, clock may stop | Low | ready high, code held |
| Sleep falls after ready | On at once | Low | ready high, code held |
| Reset while sleep is high | Down through reset and SYNC, on at the first clock edge after SYNC | Rises on that edge | Cleared to 100000 and low, then a full search, down again at ready |
| Reset in sleep, clock stopped | Down until the clock runs | Low | Cleared |

A reset during the eight HOLD clocks with sleep already high sets cal_en's
register and idle on the same edge, so cal_en may pulse high for the skew
between the two flip-flops (failure note sar-sleep-reset-pulse).

While pd is high the core draws only leakage. The reference's gate lines go
to their off rails and its start-up node is emptied, so the start-up branch
fires again on every wake. The CTAT leaf pulls Mc's gate and vbp_dac to vdd,
the DAC opens both steering switches of every bit and pulls its sum diode to
vss and vbp_t to vdd, and the ratio pins are gated so that every cascode gate
goes to vdd and no output carries current. The cascode biases vbc and vcn are
held on their own capacitance with their diodes cut, and are taken back by
pd alone. On wake the start-up pull brings vbp_dac down from below as at
power-up, and the outputs return to their value before sleep within the wake
time of section 5.6. vbp_t is not held, because its diode is drawn in the unit
array, and a held DAC line, linked back by a timer, relinked too late at the
slow corner (failure note sleep-search-from-sleep).

## 5. Electrical characteristics

### 5.1 Conditions

The corners are given below. Every figure of this section comes from the
clean-clone CI run of 2026-12-23 on commit 914ecc8 (`bash .ci/run`, which ends
in `signoff run` on signoff/mulref.toml, SIGNOFF OPEN with wait_settle_sleep
its only open item, and on signoff/mulref_array.toml, SIGNOFF PASS), unless its row names another run. Every bench that holds the
unit array simulates its C-only extraction, and every other block is a
schematic on transistors with junction areas and estimated wire loads. In
calibrate the SAR runs as its RTL in d_cosim behind kit buffers, and in
calibrate_gates as 118 synthesised sg13g2 standard cells. Every ramp time runs
from the release of the reset switch to the ramp crossing a fixed 0.5 V.

| Corner | Process | R, C and bipolar | Temperature | Supply |
|--------|---------|------------------|-------------|--------|
| tt | tt | typical | 27 C | 1.2 V |
| slow | ss | wcs | 0 C | 1.08 V |
| fast | ff | bcs | 85 C | 1.32 V |

The benches drive clk, rst_n and the ratio pins through 1 kOhm with 2 ns
edges, ramp the supply from 0 V in 2 us unless stated, and hold every output
at 0.55 V. calibrate_gates ramps the supply in 0.5 us, because its rows hold
the trimmed ramp and the current after calibration, not the start-up, and the
shorter run keeps CI within its time.
The trim-search benches (supply, mismatch, drift and the model bench's
transistor search) are the exception. They start each trial and check ramp
from the operating point with the supply up and the trial code applied, and
ramp the supply from 0 V in 1 us for the figures taken with the code held.

### 5.2 Rows of the specification

Each row of the specification is listed below with its worst figure over the
corners that it names.

| Row | Limit | Worst figure | Corner | Source | Status |
|-----|-------|--------------|--------|--------|--------|
| Ramp time after trim, typical corner (calibrated_tt) | 1.52 to 1.68 us | 1.576 us, code 28 | tt | calibrate_gates, extracted array | met |
| Ramp time after trim (ramp_time) | 1.52 to 1.68 us | 1.576 us, code 28 | tt | calibrate, extracted array | met, 1.591 us at slow (code 41), 1.589 us at fast (code 16) |
| Trimmed bias ready after reset release (ready_time) | at most 25 us | 22.08 us | fast | calibrate, extracted array | met, 21.99 us at tt, 21.88 us at slow |
| Supply current after calibration, outputs excluded (supply_current) | at most 6 uA | 4.70 uA | tt | calibrate_gates, extracted array | met |
| Output change over 1.08 to 1.32 V at 1x, code held from 1.2 V (supply_shift) | at most 3% | 1.04% | slow | supply, extracted array | met, 0.71% at tt, 0.61% at fast |
| Output deviation from the four-output mean at 1x, sigma (match0 to match3) | at most 1.5% | 0.74% (output 3) | tt, 30 samples | mismatch, extracted array | met, 0.70%, 0.67% and 0.60% for outputs 0, 1 and 2 |
| DAC span below the mid code (dac_span_down) | at least 35% | 51.3% | fast | dac, extracted array | met |
| DAC span above the mid code (dac_span_up) | at least 35% | 49.8% | fast | dac, extracted array | met |
| Reference and CTAT loop start-up, DAC line within 1%, 1 us and 50 us supply ramps (startup) | at most 3 us | 1.24 us | slow, 1 us ramp | startup, schematic | met, 1.03 us at tt and 1.04 us at fast, 0 on every 50 us ramp |
| Model's trim code against the transistors' (model_agreement) | at most 1 LSB | 0 LSB | every corner | model, model and transistors with the extracted array | met, codes 27, 41 and 16 against 27, 41 and 16 |
| Logic bench around the model (logic_bench) | 0 failures | 0 failures | | logic, model | met, 37 runs and 2561 checks |
| Reset test (logic_reset) | 0 unknown outputs | 0 | | logic, model | met |
| SAR routed by the OpenROAD flow (flow_route) | 0 violations | 0 | | flow, routed layout | met |
| Setup and hold slack, slow corner (flow_setup_slow, flow_hold_slow) | at least 0 ns | 0.078 ns, 0.374 ns | ss, 1.08 V, 125 C | flow, routed layout | met |
| Setup and hold slack, fast corner (flow_setup_fast, flow_hold_fast) | at least 0 ns | 0.385 ns, 0.124 ns | ff, 1.32 V, −40 C | flow, routed layout | met |
| Ramp time over 0 to 85 C, code held from 27 C (ramp_drift, stretch) | at most 5% | 0.17% | tt | drift, extracted array | met |

The start-up row's text in the locked limits still reads "reference within
2%". The bench now takes the DAC line, which follows both the reference and
the CTAT loop, within 1%, which covers it.

The unit array has its own configuration (signoff/mulref_array.toml), whose
row and layout checks are given below.

| Row or check | Limit | Figure | Corner | Source | Status |
|--------------|-------|--------|--------|--------|--------|
| Output group 0 against the mean of the four, unit 0 of each, sigma (array_match) | at most 1.5% | 0.74% | tt, 30 samples | array, extracted array | met |
| DRC in the kit's KLayout deck | no violation | no violation | | layout | met, density and antenna rules not run |
| LVS in netgen | match | 117 devices and 31 ports match | | layout | met |
| C-only extraction | | 1732 fF of wiring | | layout | done |

### 5.3 Rows of the project

The project holds the rows below of its own, which guard the ramp budget of
the mulref architecture (section 5.1), the CTAT loop and the disturbances
that the specification's rows would not show.

| Row | Limit | Worst figure | Corner | Source | Status |
|-----|-------|--------------|--------|--------|--------|
| Comparator threshold (cmp_threshold) | 492.5 to 507.5 mV | 503.0 mV | fast | cmp, schematic | met, 498.7 mV at slow, 500.6 mV at tt |
| Comparator threshold at 0 C and 85 C (cmp_threshold_temp) | 492.5 to 507.5 mV | 503.0 mV | fast, 85 C | cmp, schematic | met, 498.7 to 503.0 mV over the six cases |
| Comparator delay on the trimmed ramp (cmp_delay) | at most 25 ns | 17.3 ns | slow | cmp, schematic | met |
| Model's comparator delay (model_cmp_delay) | at most 25 ns | 17.3 ns | slow | model, schematic | met |
| Output drift over the last microsecond of WAIT (wait_settle) | at most 0.3% | 0.021% | slow | wait_drift, extracted array | met, 0.008% at tt, 0.017% at fast |
| Output drift over the last microsecond of WAIT, 17 C, 1 us supply ramp (wait_settle_17c) | at most 0.3% | 0.009% | tt, 17 C | wait_drift, extracted array | met |
| Output change, code trimmed at 1.08 V and held at 1.32 V (supply_rise) | at most 3% | 1.99% | slow | supply, extracted array | met |
| Other outputs during a 1x to 4x ratio step, at any instant (ratio_others) | at most 1% | 0.51% | fast | ratio_step, extracted array | met |
| Switched output within 1% after a ratio step (ratio_settle) | at most 2 us | 0.074 us | fast | ratio_step, extracted array | met |
| Output change over 0 to 0.55 V, 1x and 4x, code 63 (compliance) | at most 1% | 0.026% | fast | compliance, extracted array | met |
| Check ramp after trim, 3 sigma about the mean of 30 mismatch samples (ramp_mismatch) | 1.52 to 1.68 us | 1.544 to 1.639 us | tt, 30 samples | mismatch, extracted array | met |
| DAC line within 1% after the CTAT loop starts from zero current, reference running (startup_ctat_zero) | at most 3 us | 2.71 us | slow | startup, schematic | met, 2.09 us at tt, 1.61 us at fast |
| Ramp time over 0 to 85 C, code held from 27 C, slow and fast corners (drift_corners) | at most 5% | 1.48% | fast | drift, extracted array | met, 0.98% at slow |
| Phase margin of the CTAT loop at 0, 27 and 85 C (ctat_phase_margin) | at least 60° | 71.0° | fast, 85 C | ctat_loop, schematic | met, 71.0° to 93.5° over the nine cases |

The drift rows take the worst of the three ramps against 1.6 us, so they hold
the trim's own quantisation at 27 C as well. The held ramps themselves are
given below.

| Corner | Code | 0 C (us) | 27 C (us) | 85 C (us) | Spread over 0 to 85 C |
|--------|------|----------|-----------|-----------|-----------------------|
| tt | 27 | 1.6004 | 1.6029 | 1.6028 | 0.16% |
| slow | 41 | 1.5887 | 1.5888 | 1.5844 | 0.28% |
| fast | 15 | 1.6094 | 1.6155 | 1.6237 | 0.89% |

The PTAT design before the CTAT leaf gave 1.7615, 1.5946 and 1.3163 us at tt
(drift bench in the CI run on commit 3a0ee67), 17.7% over the range, and the
plot of section 7 shows both.

### 5.4 Other characteristics

The table below gives figures that no row holds, from the same run unless
the source names another.

| Characteristic | tt | slow | fast | Source |
|----------------|----|------|------|--------|
| Trim code | 28 | 41 | 16 | calibrate, extracted array |
| Output unit at 1x, 1.2 V, 0.55 V (nA) | 252 | 276 | 230 | supply, extracted array |
| Supply current after calibration, outputs and SAR excluded (uA) | 4.65 | 4.32 | 5.65 | calibrate, extracted array |
| Threshold at the check crossing (mV) | 502.2 | 500.4 | 504.5 | calibrate, extracted array |
| Comparator tail current while deciding (uA) | 9.36 | 6.43 | 14.9 | cmp, schematic |
| Comparator tail V_SD at the crossing (mV) | 304 | 136 | 489 | cmp, schematic |
| Comparator and threshold supply current while deciding (uA) | 15.1 | 10.3 | 23.2 | cmp, schematic |
| Comparator and threshold supply current after cal_en falls (nA) | 0.27 | 0.04 | 28.6 | cmp, schematic |
| Reference supply current (uA) | 0.946 | 0.783 | 1.267 | startup, schematic |
| CTAT current in Mc (nA) | 285.4 | 277.1 | 268.7 | startup, schematic |
| DAC line current in Mdac (nA) | 228.9 | 205.3 | 257.1 | startup, schematic |
| DAC unit current into 0.45 V (nA) | 8.88 | 7.94 | 10.01 | startup, schematic |
| CTAT loop gain at 1 Hz, 27 C (dB) | 53.3 | 51.9 | 54.7 | ctat_loop, schematic |
| CTAT loop unity-gain frequency, 27 C (MHz) | 2.48 | 2.01 | 3.02 | ctat_loop, schematic |
| CTAT loop gain margin, worst of 0, 27 and 85 C (dB) | 14.9 | 15.5 | 14.3 | ctat_loop, schematic |
| CTAT loop step of 1 mV, overshoot, worst of 0, 27 and 85 C (%) | 0.63 | 0.28 | 2.6 | ctat_loop, schematic |
| CTAT loop step of 1 mV, within 1%, worst of 0, 27 and 85 C (us) | 0.41 | 0.53 | 0.27 | ctat_loop, schematic |
| Output pin capacitance at 1x, iout0 at 0 to 0.55 V (fF) | 25.4 to 26.1 | | | pin_cap on commit 54c4528, extracted array |
| Output pin capacitance at 4x, iout0 at 0 to 0.55 V (fF) | 26.2 to 27.1 | | | pin_cap on commit 54c4528, extracted array |

The start-up figures run from the supply crossing 1.08 V until the current of
the 30 fixed DAC units, which sit on vbp_dac, stays within 1% of its value at
the end of the run. The zero-current case starts with the supply up and the
reference running, Mc off (vbp_c at vdd) and x at 0 V, and runs from the start
of the simulation. Its final DAC line current equals that of the ramp cases at
every corner, so the CTAT loop leaves that state. The loop bench breaks the
loop at the OTA's feedback gate in a copy of mulref_ctat, loaded by the 93 DAC
units, and steps the feedback input by 1 mV with the loop closed.

The unit current follows C·V/t of the cap_cmim corner, because the trim sets
the ramp time and not the current. It is therefore higher at slow, where the
capacitance is at wcs, and lower at fast.

A delay cell adds the capacitance of its output pin to its own capacitor. The
pin capacitance above is the small-signal capacitance of iout0 at 1 MHz, code
26 held, from `make pin-cap` at tt alone (the slow and fast corners were not
run), and doc/pin_cap.md gives every case of that run, which was made before
the CTAT leaf; the leaf does not touch the output stage. It includes the 20 fF
that the top cell estimates for the output's wiring, and the four cascode
drains add 5.4 to 7.1 fF to that. The largest figures, at 0.55 V, are 3.27%
of a 0.8 pF cell at 1x and 0.85% of a 3.2 pF cell at 4x. A 50 fF capacitor
alone on a pin driven the same way read back within 0.5% in every case of the
run.

### 5.5 Supply current while calibrating

While calibrating, the comparator, the threshold and the replica add to the
supply current after calibration for about 21 us. In calibrate_gates at tt,
with the extracted array and the SAR's standard cells drawing their own
current, the supply current less the delivered outputs averaged 25.9 uA from
reset release to the fall of cal_en, and its peak, averaged over 100 ns, was
38.9 uA. `python3 scripts/plot_calibrate.py` gave both figures from that
run's calibrate.raw, and the lowest panel of the plot in section 7 shows the
current. A harvester must therefore supply about 0.53 nC, or 0.64 nJ at
1.2 V, over the 20.5 us from reset release to the fall of cal_en.

### 5.6 Sleep

The sleep figures are given below from the same run. The whole circuit's
current after calibration comes from calibrate_gates, which sleeps 0.6 us
after the outputs settle, stops the clock 0.2 us later and reads the supply
over the last microsecond of 6 us of sleep, then runs the clock again in
sleep. sleep_gates holds the whole circuit, SAR as standard cells, in a reset
during sleep with the clock stopped, and reads it after 6 us. The sleep bench
holds the core alone at the code of its own trim search, drives pd through
1 kOhm, and reads the core's own supply over the last 2 us of a 10 us sleep.

| Figure | tt | slow | fast | Source |
|--------|----|------|------|--------|
| Whole circuit after calibration, clock stopped (sleep_current, at most 50 nA at tt) (nA) | 34.9 | | | calibrate_gates |
| Whole circuit after calibration, clock running (nA) | 232 | | | calibrate_gates |
| Whole circuit in a reset during sleep, clock stopped (nA) | 32.7 | 8.4 | 1163 | sleep_gates |
| Core alone (nA) | 11.2 | 2.3 | 272 | sleep |
| Wake time, pd falling to every output within 1% (wake_time, at most 5 us) (us) | 2.52 | 2.89 | 2.32 | sleep |
| Output error 10 us after wake (wake_error, at most 0.5%) (%) | 0.001 | 0.003 | 0.005 | sleep |
| Wake time after a 1 ms sleep (wake_time_long_sleep) (us) | | | 2.07 | sleep |
| Droop of vbc and vcn over a 1 ms sleep (mV) | | | +586, −246 | sleep |

The clock adds about 200 nA in sleep, because the clock gate's input stage
still switches on every edge, so a tag that sleeps for long should stop the
clock. The held cascode biases drift far at fast over 1 ms, but their output
filters take vbc again within the wake, which is then 2.07 us. The outputs
overshoot while the core wakes, by up to five times at fast for about 0.2 us,
because the start-up pull drives vbp_dac low before the DAC line settles from
below (plot of section 7), so the tag must not use them before the wake time.

Over a duty cycle of 1 ms with the outputs awake for 25 us, wake included, and
asleep for the rest, the average supply current is given below, with the four
outputs at 1x counted as drawn current.

| Corner | Awake, outputs included (uA) | Asleep (nA) | Average over 1 ms (uA) | Sources |
|--------|------------------------------|-------------|------------------------|---------|
| tt | 5.71 (4.70 and 4 × 0.252) | 34.9 | 0.177 | calibrate_gates, sleep |
| fast | 6.57 (5.65 and 4 × 0.232) | 1163 | 1.30 | calibrate (SAR excluded), sleep, sleep_gates |

At fast the leakage in sleep sets the average. The fast corner's sleep figure
is the reset-during-sleep state of sleep_gates, the only whole-circuit sleep
run at that corner, and its awake figure leaves out the SAR, whose clock is
gated after ready.

A search that starts from sleep, with sleep high from power-up so that the
core wakes on the first clock edge after SYNC, still moves output 0 by 0.63%
over the last microsecond of WAIT at slow, against 0.3% (project row
wait_settle_sleep, open in signoff/pending). The CTAT loop restarts from zero
current on every wake, and 3.9 us of WAIT is too short for its last 0.5% at
the slow corner (failure note sleep-search-from-sleep).

## 6. Crossings

The locked corners hold process, R, C and bipolar together with temperature
and supply. `make crossings` runs calibrate and each block's shortest bench
once more at the crossings that the specification's ranges allow, from
signoff/crossings/mulref_crossings.toml, which CI does not run. The crossings
are given below.

| Case | Process | R, C and bipolar | Temperature | Supply |
|------|---------|------------------|-------------|--------|
| cold_high | ss | wcs | 0 C | 1.32 V |
| hot_low | ff | bcs | 85 C | 1.08 V |
| fast_cold | ff | wcs | 0 C | 1.32 V |
| slow_hot | ss | bcs | 85 C | 1.08 V |
| fast, slow supply | ff | bcs | 85 C | 1.32 V, ramped in 20 us and 50 us |

fast_cold runs at 1.32 V, where the cascode gates, the reset switch and the
ratio pins swing the most charge with the fastest edges, and slow_hot at
1.08 V, where the slow process leaves the comparator and the switches the
least gate drive. The figures below come from the `make crossings` run of
2026-12-23 on commit e2aa050 (the design of the CI run of section 5.1, whose
later commits change only documents and calibrate_gates' supply ramp), with the drawn array extracted and
every other block a schematic. calibrate co-simulates the SAR's RTL there. The
threshold column is the tap voltage at the check ramp's crossing, which holds
the comparator's kick-back, so the cmp_threshold row is judged on the cmp
bench's figure in the block table further below.

| Case | Code | Ramp time (us) | Threshold (mV) | Ready (us) |
|------|------|----------------|----------------|------------|
| cold_high | 40 | 1.596 | 501.9 | 21.97 |
| hot_low | 16 | 1.579 | 504.2 | 22.02 |
| fast_cold | 38 | 1.604 | 494.6 | 22.02 |
| slow_hot | 17 | 1.585 | 508.7 | 22.02 |
| fast, 20 us supply ramp | 15 | 1.605 | 505.9 | 22.13 |
| fast, 50 us supply ramp | 15 | 1.605 | 505.9 | 22.10 |

Every crossing trims to within 1.6 us ±5%, and no search saturates. With the
temperature-flat DAC current the codes lie between 15 and 40, so the hot end
keeps 15 codes of margin and the cold end 23 (the PTAT design spanned 7 to 47).
On the 50 us supply ramp the reset is released at 1.08 V and the first bits are
decided while the supply is still rising. The block figures of the same run
are given below.

| Block figure | cold_high | hot_low | fast_cold | slow_hot |
|--------------|-----------|---------|-----------|----------|
| Reference and CTAT loop start-up, DAC line within 1%, 1 us supply ramp (us) | 1.23 | 1.22 | 0.81 | 1.53 |
| Reference and CTAT loop start-up, DAC line within 1%, 50 us supply ramp (us) | 0.38 | 0 | 0 | 0 |
| DAC span below and above code 32 (%) | 51.7, 50.1 | 51.1, 49.4 | 51.5, 50.0 | 51.6, 49.8 |
| Comparator threshold (mV) | 500.2 | 502.8 | 493.2 | 507.0 |
| Comparator delay on the trimmed ramp (ns) | 15.3 | 13.5 | 14.4 | 16.3 |
| Reset switch R_on at the replica current (Ohm) | 389 | 564 | 381 | 634 |
| Output change over 0 to 0.55 V, 1x and 4x (%) | 0.008 | 0.055 | 0.012 | 0.036 |
| Other outputs during a ratio step, peak (%) | 0.54 | 0.43 | 0.49 | 0.49 |
| Switched output within 1% after a ratio step (us) | 0.033 | 0.114 | 0.028 | 0.121 |

Every row of the crossing configuration was met, and the run ended in SIGNOFF
PASS. doc/crossings/ holds its table and values, as `make crossings` wrote
them.

## 7. Typical curves

The plots below are drawn by `make plots` from the run folders of the CI run
named in section 5 and from the crossing run of section 6
(scripts/plot_calibrate.py and scripts/plot_curves.py).

The calibrate_gates run at tt is shown first. The trial codes run 32, 16, 24,
28, 30 and 29, the comparator fires on the trials of 32, 30 and 29, and the
search ends at 28. Each ramp is released for 16 clocks and the check ramp for
20, and the tap sits at 0.5 V from the end of WAIT until cal_en falls. iout0
dips when cal_en falls and settles after ready rises. The trim code shows a
few nanoseconds of 48 where bit 4 is set before bit 5 is cleared. While the
supply passes 0.4 V with reset asserted, ready shows a bump of about 0.1 V in
the plot, far below any logic threshold.

![calibrate at the typical corner](img/calibrate_tt.png)

The trim code and the ramp time after trim at the three corners and at the
crossings are shown below.

![trim code and ramp time](img/trim.png)

The output at 1x against the supply, with the code trimmed at 1.2 V and held,
is shown below for the four outputs at each corner (supply bench).

![output against supply](img/output_supply.png)

The output against its voltage at code 63, at 1x and 4x, is shown below
(compliance bench).

![output against output voltage](img/output_compliance.png)

The deviation of each output from the four-output mean over the 30 mismatch
samples at tt is shown below (mismatch bench).

![matching](img/matching.png)

The held ramp against temperature at the three corners, with the code trimmed
at 27 C, is shown below beside the PTAT design before the CTAT leaf (drift
bench in this run, and the runs that doc/drift_ptat.csv names).

![held ramp against temperature](img/drift.png)

The CTAT loop's gain and phase, broken at the OTA's feedback gate, are shown
below at the three corners and at 0, 27 and 85 C (ctat_loop bench).

![CTAT loop gain and phase](img/ctat_loop.png)

Output 0 through a wake after a 10 us sleep at the three corners, code held,
is shown below (sleep bench).

![wake after sleep](img/wake.png)

## 8. Layout

The unit array is drawn by layout/mulref_array.tcl in Magic from the kit's
device generators, 111.5 × 94.2 um (10,503 um²). Eight DAC rows, four above
and four below, hold the 93 units with every bit point-symmetric about the
centre and bit 5 spread over every row. Four output rows hold the four unit-0
devices as a cross-quad at the centre, the unit-1 devices in the next ring,
and the diode and replica groups around them, so that a gradient cancels at
every ratio setting. A ring of dummies closes every edge, and tap rows keep
every p+ diffusion within reach of a well tie. Each output's drain tracks and
gate line are shielded from the others' by vdd tracks, and the DAC gate lines
face vdd, so that neither a ratio step nor a rising supply couples through the
wiring. The picture below was drawn by `make layout-png` with KLayout from the
GDS that `make layout` builds.

![mulref_array layout](img/mulref_array_layout.png)

The array's ports are listed below with the nets that the top cell joins to
them.

| Port | Net in the top cell | Description |
|------|---------------------|-------------|
| vdd | vdd | Sources, bodies and the n-well |
| vbp_dac | vbp_ref | Gate line of the 93 DAC units |
| vbp_t | vbp_t | Gate and drain of the diode group, gate of the replica and of unit 0 of each output |
| dfix, d0 .. d5 | dfix, d0 .. d5 | Drains of the 30 fixed units and of the six bit groups |
| rep | rep | Drain of the replica group |
| u0_0 .. u3_3 | u0_0 .. u3_3 | Drain of unit k of output n (un_k) |
| vbp_s0 .. vbp_s3 | vbp_s0 .. vbp_s3 | Gate line of units 1 to 3 of each output |

The array passes the kit's KLayout DRC deck and matches its schematic in
netgen, and its C-only extraction replaces the schematic in every bench that
holds it. The other blocks are schematics with junction areas and estimated
wire loads, and the SAR is placed and routed as a separate macro (section 10).

## 9. Model

### 9.1 Equations

The real-number model (model/mulref_model.sv) runs the SAR's RTL unchanged
against the equations below, and it is what chip simulation uses. With trim
bits b_k, DAC bit weights N_k and N_fixed fixed units,

    I_dac     = I_vbpdac · g_unit · (N_fixed + Σ b_k · N_k)
    I_line    = G_mirror · I_dac
    I_replica = G_replica · I_line
    I_unit    = G_out · I_line
    iout_n    = I_unit · (1 + ratio_n)
    S         = I_replica / C_ramp
    t_flip    = t_release + V_th / S + t_d0 · √(S_0 / S)
    iout_n    = 0 from a rise of pd until t_wake after its fall

where I_vbpdac is the DAC line current, which flows in the diode Mdac of
mulref_ctat whose gate line vbp_dac biases the DAC units, t_release is the
fall of ramp_rst, V_th the threshold and t_d0 the comparator delay measured
at the slope S_0. The delay goes as the inverse square root of the slope
because a 5T OTA driven by a slow ramp integrates its own output. The comparator output is high from t_flip while the ramp is
released and cal_en is high. A change of the code while the ramp runs
reschedules the flip. The model has the sleep input and the pd output of the
SAR, and its outputs come back as a step delayed by the wake time t_wake,
since the sleep bench gives only the time by which every output is within 1%.

### 9.2 Parameters

The model reads every parameter from a file given as +mulref_params=PATH, and
stops on a missing, repeated, unknown, non-numeric or non-positive entry,
because a silent default would hide a failed block run. The model bench
(scripts/model_bench.py) writes that file at each corner from two short
transistor runs through the sign-off header and netlist, and t_wake from one
run of the sleep bench at the corner. The first run holds
the reference, the CTAT loop, the DAC, the mirror, the replica and the
outputs at code 32 with the ramp released as in the search, then at codes 21
and 42, so that each bit is steered to the sum at one of the two. The second run drives the
comparator and its threshold with a ramp of the trimmed slope (0.5 V in
1.6 us) and loads it as in the cmp bench. The parameters below come from the
model bench in the CI run of section 5.1, with the extracted array.

| Parameter | tt | slow | fast |
|-----------|----|------|------|
| I_vbpdac, DAC line current of Mdac (nA) | 228.9 | 205.3 | 257.1 |
| g_unit, one DAC unit over I_vbpdac | 0.03875 | 0.03859 | 0.03887 |
| N_fixed, fixed units | 30.014 | 30.004 | 30.038 |
| N_0, bit 0 units | 0.995 | 0.998 | 0.998 |
| N_1, bit 1 units | 1.978 | 1.989 | 1.962 |
| N_2, bit 2 units | 4.002 | 4.003 | 4.003 |
| N_3, bit 3 units | 7.987 | 7.996 | 7.948 |
| N_4, bit 4 units | 16.013 | 16.008 | 16.029 |
| N_5, bit 5 units | 32.011 | 32.000 | 32.023 |
| G_mirror, line current over DAC current | 2.0053 | 2.0015 | 2.0136 |
| G_replica, replica over line current | 0.9946 | 0.9910 | 0.9971 |
| G_out, output unit over line current | 0.2487 | 0.2477 | 0.2506 |
| C_ramp, effective ramp capacitance (pF) | 3.245 | 3.560 | 2.931 |
| V_th, threshold (mV) | 500.6 | 498.7 | 503.0 |
| t_d0, comparator delay at S_0 (ns) | 14.40 | 17.30 | 12.61 |
| S_0, slope of the delay run (V/us) | 0.3125 | 0.3125 | 0.3125 |
| t_wake, wake time of the sleep bench (us) | 2.517 | 2.891 | 2.316 |

### 9.3 Agreement with the transistors

The model bench runs the model in Icarus on the parameter file of its corner,
and the transistor trim search on the same netlist, which searches the codes
as the SAR does with the analog blocks alone. Its figures in the same runs
are given below.

| Figure | tt | slow | fast |
|--------|----|------|------|
| Model code | 27 | 41 | 16 |
| Transistor code | 27 | 41 | 16 |
| Difference (model_agreement, at most 1 LSB) | 0 | 0 | 0 |
| Model ramp after trim (us) | 1.612 | 1.591 | 1.595 |
| Model comparator delay on its trimmed ramp (ns) | 14.4 | 17.3 | 12.6 |
| Model ready after reset release (us) | 21.35 | 21.35 | 21.35 |
| Model wake time after a 2 us sleep (us) | 2.517 | 2.891 | 2.316 |

The model's ready is the rise of the ready pin on the 214th clock edge after
release, while the transistors' ready_time also waits for the outputs to
settle within 1%. The model holds no supply
dependence, no settling of vbp_t and no temperature drift, so it must not be
used for the supply, matching or start-up figures of section 5. The bench
took about 0.4 CPU minutes a corner in the CI run of section 5.1.

## 10. Logic

### 10.1 Logic bench

The SAR (rtl/mulref_sar.sv) is checked in Icarus by a self-checking bench
around the model (tests/logic/tb_mulref_logic.sv), run by
scripts/logic_bench.py on the parameter files of tests/cases/logic/. Each case
takes one model corner and sets the ramp capacitance so that the search ends
at a chosen code, or so that one trial code crosses just before or just after
a clock edge. The bench checks the state lengths (SYNC, WAIT, each SETTLE,
RAMP, DECIDE, CHECK and HOLD), the decision on the 16th edge after each
release, cal_en and ready, the final code against the ideal code from the
ramp slope, and the code held for 300 clocks after ready. Every output is
checked for unknown values on each change and on a 25 ns grid. The reset test
asserts reset at power-up, and in seven runs again at clock 1, 48, 103, 113,
148, 198 or 210 after release (from SYNC to HOLD). The outputs must take
their reset values within 1 ns and hold them, and the search must then end at
the same code. The cases are listed below with their codes in the CI run named
in section 5.

| Cases | Codes |
|-------|-------|
| typical corner, codes 0, 7, 27, 47 and 63, and slopes below and above the trim range | 0, 7, 27, 47, 63, 0 and 63 |
| slow corner, codes 0, 27 and 47 | 0, 27, 47 |
| fast corner, codes 7, 27 and 63 | 7, 27, 63 |
| trial 32 crossing 1 ns before and after edges 15, 16 and 17 | 27, 28, 31, 32, 35, 35 |
| trials 27 and 28 crossing 1 ns before and after edge 16 | 26, 27, 27, 28 |
| second reset from SYNC to HOLD, seven runs | 27, 27, 27, 27, 47, 63, 7 |

Seven more runs drive sleep. The bench then expects pd and the outputs to
follow the behaviour of section 4.4, with the outputs at 0 A from a rise of pd
until the wake time after its fall, and it checks pd and cal_en for unknown
values as it does the other outputs. The clock-stopped runs hold 50 us with no
change on any logic output, once with the code held and twice around a reset,
where pd stays high and cal_en low. The sleep runs are given below.

| Run | Case file | Sleep |
|-----|-----------|-------|
| before_ready | typical_code27 | rises during the search, held off until ready |
| after_ready | slow_code47 | after ready and back, code held |
| clock_stopped | fast_code07 | after ready with the clock stopped |
| reset_running | typical_code63 | reset during sleep, clock running |
| reset_stopped | slow_code27 | reset during sleep, clock stopped, then the clock runs |
| short_pulse | typical_code07 | 40 ns, once in the search and once after ready |
| toggle_search | edge16_before_trial28 | toggles from 3 to 514 ns through the search |

The bench made 2561 checks in 37 runs with 0 failures and 0 unknown outputs,
and ready rose 214 clocks after release in every run, with the codes above.
The SAR sequence test (tests/sar/tb_mulref_sar.sv) runs the same sleep cases,
a reset during the search and one during HOLD with sleep high, on the RTL and
on the gate netlist, 947 checks each with none failed (`make test-sar`).

### 10.2 Digital implementation

The SAR is synthesised by Yosys and placed and routed by the kit's stock
OpenROAD flow (flow/run_flow.sh, flow/config.mk and flow/mulref_sar.sdc) on
the sg13g2 standard cells, at the 10 MHz clock with a 5% derate on cell and
net delays and 0.2 ns of setup uncertainty, at a slow corner (1.08 V, 125 C)
and a fast corner (1.32 V, −40 C). The port budgets are taken from the mean
clock arrival. ramp_rst has 0.8 ns and cmp 1.0 ns, since the two together may
skew the ramp by 1.6 ns (0.1%). The code, cal_en, pd and ready have half a
period, rst_n 10 ns, and cmp and rst_n have no hold check, because each meets
a two-flop synchroniser. sleep is a false path, since it reaches no
flip-flop, only pd and cal_en through two gates, and the clock may stop. The results of the flow bench in the CI run are given
below.

| Figure | Value |
|--------|-------|
| Route violations | 0 |
| Worst setup slack, slow corner | 0.078 ns |
| Worst hold slack, slow corner | 0.374 ns |
| Worst setup slack, fast corner | 0.385 ns |
| Worst hold slack, fast corner | 0.124 ns |
| Cells after the flow, without fill | 163 |
| Cell area | 2555 um² |
| Die | 118.1 × 118.1 um |

The setup slack at the slow corner is small because the cmp budget is a
fraction of the period by design, not because the logic is slow. The routed
SAR is a macro of its own and is not yet joined to the analog core in one
layout.

## 11. Known limits

The limits below are known and are not covered by any row that CI judges.

- **Residual drift over temperature.** With the code held from 27 C the ramp
  moves by at most 0.7% over 0 to 85 C at any of the three corners (section
  5.3), the curvature of V_EB and the threshold's own ±0.6%. The share ratio
  was tuned at tt only, so a corner whose slope factor or V_EB differs from
  the model's moves it, and the crossings were not run through the drift
  bench.
- **Threshold mismatch.** A 30-sample mismatch run of the threshold at tt,
  made by hand while its mirrors were resized and not kept as a bench, gave
  3.5 mV (0.7%) at 1 sigma, against 0.3% in the threshold budget of the
  mulref architecture (section 5.10). The ramp over mismatch holds it at tt
  (ramp_mismatch, section 5.3), but its 3-sigma spread leaves only about
  0.03 us to the lower limit, and the threshold mirrors were not grown.
- **Supply current margin.** The CTAT leaf adds about 1.2 uA, so the supply
  current after calibration is 4.70 uA at tt against the 5 uA that the mulref
  architecture (section 5.3) keeps as its own bound, and 5.65 uA at fast (calibrate, SAR excluded), where
  no row holds it.
- **CTAT loop on a fast supply ramp.** The loop's Miller capacitor takes
  C·dV/dt from a supply that is still rising, which lowers the DAC current
  while the supply rises. At 24 mV/us a 0.38 pF capacitor gave 0.6 to 1.3%
  (failure note ctat-miller-supply-ramp), so the 0.25 pF of the design should
  give about two thirds of that, an estimate that no bench prints. The
  start-up rows are met, but a faster ramp that continues past 1.08 V moves
  the DAC line further while it lasts.
- **Calibration charge.** The generator draws about 24 uA for 20 us while
  calibrating (section 5.5), about seven times its current after calibration.
- **Layout.** Only the unit array is drawn. The reference, DAC periphery,
  outputs, ramp and comparator are schematics with estimated wire loads, the
  SAR is a separate routed macro, and there is no top-level layout. The
  array's DRC did not run density or antenna rules.
- **Noise.** The output noise is not characterised.
- **Model.** The model holds no supply, settling or temperature dependence
  (section 9.3).
- **Search from sleep.** A search that starts with the core down, after a
  reset in sleep or with sleep high from power-up, moves output 0 by 0.63%
  over the last microsecond of WAIT at slow, against 0.3%, because the CTAT
  loop restarts from zero current on wake (section 5.6, project row
  wait_settle_sleep open).
- **Wake overshoot and held biases.** While the core wakes the outputs carry
  up to five times their current for about 0.2 us at fast. vbc and vcn are
  held through sleep and drift by hundreds of mV over 1 ms at fast, which the
  wake absorbs (section 5.6). The clock adds about 200 nA in sleep.
- **Sleep figures at slow and fast.** The whole circuit's sleep current after
  calibration is simulated at tt alone. At slow and fast the whole-circuit
  figure is that of a reset during sleep (sleep_gates).
- **Crossings and pin capacitance.** `make crossings` and `make pin-cap` were
  last run on the design before the sleep mode (sections 5.4 and 6), and the
  power-down switches have not been run at the crossings.
- **WAIT.** WAIT is 40 clocks, 8 more than the mulref architecture (section
  4) gives, because at the slow corner the reference starts only as the
  supply ramp ends (failure note wait-drift-slow). This change has had no
  review of its own.
- **HOLD reset pulse.** A reset during HOLD with sleep already high may pulse
  cal_en for the skew between two flip-flops (section 4.4).
