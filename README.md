# mulref

mulref is a self-calibrating bias generator on IHP SG13G2 for an energy-harvested
temperature tag with an impulse-UWB transmitter. The tag's pulse-width and
pulse-position cells set their delay as t = C·V/I on cap_cmim, and an untrimmed
rppd reference spreads that ratio by tens of percent. mulref therefore trims its
reference against the 10 MHz bench clock. A replica ramp of 3.2 pF at 1 uA is
trimmed by a 6-bit successive-approximation search until it crosses its
threshold on the 16th clock edge (1.6 us), and four cascode PMOS outputs then
deliver the trimmed current, 250 nA a unit, 1x to 4x each.

## 1. Block diagram

```
 vdd ─┬──────────────┬───────────────────────────┬─────────────────────────┐
      │              │                           │                         │
 ┌────┴──────┐ vbp_ref  ┌──────────────────────────┴───────────┐           │
 │mulref_ref │─────────►│ mulref_array (drawn)                 │           │
 │beta mult. │          │ 93 DAC units │ 24 output units       │           │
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

## 2. Results

Every row of the specification is listed below with its worst figure over the
corners that it names. All figures come from the clean-clone CI run of
2026-12-22 on commit a4a9c97 (`bash .ci/run`, which ends in `signoff run` on
signoff/mulref.toml and signoff/mulref_array.toml). A repeat on commit f6c9a0c,
whose layout script writes the same GDS, gave the same figures. The unit array is drawn, and every bench that
holds it simulates its C-only extraction. Every other block is a schematic on
transistors with estimated wire loads. In calibrate the SAR runs as its RTL in
d_cosim, and in calibrate_gates as 116 synthesised sg13g2 standard cells. The
model does not exist yet. The corners are tt (tt, 1.2 V, 27 C), slow (ss,
1.08 V, 0 C, res, cap and hbt wcs) and fast (ff, 1.32 V, 85 C, res, cap and hbt
bcs). Every ramp time runs from the release of the reset switch to the ramp
crossing a fixed 0.5 V.

| Row | Limit | Worst figure | Corner | Source | Status |
|-----|-------|--------------|--------|--------|--------|
| Ramp time after trim, typical corner (calibrated_tt) | 1.52 to 1.68 us | 1.597 us (code 27) | tt | extracted array, calibrate_gates | met |
| Ramp time after trim (ramp_time) | 1.52 to 1.68 us | 1.579 us (code 8) | fast | extracted array, calibrate | met, 1.587 us at slow (code 47), 1.597 us at tt (code 27) |
| Trimmed bias ready after reset release (ready_time) | at most 25 us | 21.43 us | tt | extracted array, calibrate | met |
| Supply current after calibration (supply_current) | at most 6 uA | 3.51 uA | tt | extracted array, calibrate_gates | met |
| Output change over 1.08 to 1.32 V, code held from 1.2 V (supply_shift) | at most 3% | 1.06% | slow | extracted array, supply | met |
| Output deviation from the four-output mean, sigma (match0 to match3) | at most 1.5% | 0.72% (output 2) | tt, 30 samples | extracted array, mismatch | met |
| DAC span below the mid code (dac_span_down) | at least 35% | 51.2% | fast | extracted array, dac | met |
| DAC span above the mid code (dac_span_up) | at least 35% | 49.6% | fast | extracted array, dac | met |
| Reference start-up, 1 us and 50 us supply ramps (startup) | at most 3 us | 1.27 us | slow, 1 us ramp | extracted array, startup | met |
| Model's trim code against the transistors' (model_agreement) | at most 1 LSB | none | | model not built | pending |
| Logic bench and reset test (logic_bench, logic_reset) | 0 failures, 0 unknown outputs | none | | not built | pending |
| SAR through the OpenROAD flow (flow_route, flow_setup_*, flow_hold_*) | 0 violations, slack of at least 0 | none | | not built | pending |
| Ramp time over 0 to 85 C, code held from 27 C (ramp_drift, stretch) | at most 5% | 17.7% | tt | extracted array, drift | missed, as the mulref architecture (section 9) expects of a PTAT-over-R reference |

The drawn array has its own configuration (signoff/mulref_array.toml), whose
row is given below with its layout checks.

| Row or check | Limit | Figure | Corner | Source | Status |
|--------------|-------|--------|--------|--------|--------|
| Output group 0 against the mean of the four, unit 0 of each (the 1x case), sigma (array_match) | at most 1.5% | 0.74% | tt, 30 samples | extracted array, array | met |
| DRC in the kit's KLayout deck | no error | no error | | layout | met |
| LVS in netgen | match | 117 devices and 31 ports match | | layout | met |

The array is drawn by layout/mulref_array.tcl in Magic, 111.5 × 94.2 um
(10,503 um²). Eight DAC rows, four above and four below, hold the 93 units with
every bit point-symmetric about the centre and bit 5 spread over every row.
Four output rows hold the four unit-0 devices as a cross-quad at the centre,
the unit-1 devices in the next ring, and the diode and replica groups around
them. A ring of dummies closes every edge, and tap rows keep every p+ diffusion
within reach of a well tie. Each output's drain tracks and gate line are
shielded from the others' by vdd tracks, and the DAC gate lines face vdd, so
that neither a ratio step nor a rising supply couples through the wiring.
`make layout-png` drew the picture below with KLayout from the built GDS.

![mulref_array layout](doc/img/mulref_array_layout.png)

The project adds the rows below of its own.

| Row | Limit | Worst figure | Corner | Source | Status |
|-----|-------|--------------|--------|--------|--------|
| Comparator threshold (cmp_threshold) | 492.5 to 507.5 mV | 502.9 mV | fast | schematic, cmp | met, 497.1 mV at slow |
| Comparator threshold at 0 C and 85 C (cmp_threshold_temp) | 492.5 to 507.5 mV | 502.9 mV | fast, 85 C | schematic, cmp | met, 497.1 to 502.9 mV over all six cases, 498.6 and 499.9 mV at tt |
| Comparator delay on the trimmed ramp (cmp_delay) | at most 25 ns | 17.3 ns | slow | schematic, cmp | met |
| Output drift over the last microsecond of WAIT, 17 C, 1 us supply ramp (wait_settle_17c) | at most 0.3% | 0.15% | tt, 17 C | extracted array, calibrate | met |
| Output change, code trimmed at 1.08 V and held at 1.32 V (supply_rise) | at most 3% | 1.64% | slow | extracted array, supply | met |
| Other outputs during a 1x to 4x ratio step, at any instant (ratio_others) | at most 1% | 0.50% | slow | extracted array, ratio_step | met |
| Switched output within 1% after a ratio step (ratio_settle) | at most 2 us | 0.074 us | fast | extracted array, ratio_step | met |
| Output change over 0 to 0.55 V, 1x and 4x (compliance) | at most 1% | 0.023% | fast | extracted array, compliance | met |

The comparator's inputs sit at 0.5 V at every supply, so at the slow corner
its tail has little room. The cmp bench of the same run gives the figures
below, with the tail current and its V_SD at the crossing.

| Corner | Threshold (mV) | Delay (ns) | Tail current (uA) | Tail V_SD (mV) | Supply current while deciding (uA) |
|--------|----------------|------------|-------------------|----------------|------------------------------------|
| tt     | 499.1          | 14.4       | 9.37              | 306            | 15.1                               |
| slow   | 497.1          | 17.3       | 6.44              | 138            | 10.3                               |
| fast   | 502.9          | 12.6       | 15.0              | 489            | 23.3                               |

The supply current after calibration at the fast corner, which no row holds,
was 4.41 uA in calibrate, and at slow 3.22 uA, both without the SAR's own
current. A ratio step's edge couples charge through the array's wiring into
the other outputs for about 2 ns, so each output group's nets are shielded
from the others' in the drawn array. Averaged over 100 ns, the other outputs
moved by at most 0.36%. The calibrate_gates waveform at the typical
corner is shown below. The trial codes run 32, 16, 24, 28, 26 and 27, the
comparator fires on the trials of 32 and 28, each ramp is released for 16
clocks and the check ramp for 20, and the tap sits at 0.5 V from the end of
WAIT until cal_en falls. iout0 dips when cal_en falls and settles at 252.3 nA
after ready rises. `python3 scripts/plot_calibrate.py` made the plot from that
run's calibrate.raw.

![calibrate at the typical corner](doc/img/calibrate_tt.png)

## 3. Operation

A beta multiplier in weak to moderate inversion (mulref_ref) sets about 0.5 uA
in each of its two branches, proportional to absolute temperature over the rppd
resistance. Its PMOS gate line vbp_ref biases 93 DAC units of 8.93 nA in
mulref_array: 30 fixed units and 1, 2, 4, 8, 16 and 32 units for the six trim
bits. mulref_dac steers each bit's units either into an NMOS sum diode or into a
dump node held near the sum voltage, so that vbp_ref never moves during the
search. A cascoded NMOS mirror sinks twice the DAC current from the vbp_t diode
of four array units. vbp_t biases unit 0 of each output and a replica of four
units directly, and units 1 to 3 of each output through that output's own gate
line (vbp_s0 to vbp_s3). The unit current is therefore 8.93 nA × (30 + code) ×
2 / 4, which is 250 nA at code 26.

The replica charges a 3.2 pF cap_cmim (mulref_ramp) through its own cascodes
while the comparator (mulref_cmp) watches it against a fixed 0.5 V threshold.
The threshold is the tap of an rppd divider that hangs from the emitter of the
kit's vertical PNP (pnpMPA) and takes a second PTAT current at the tap. Both
currents are mirrored from vbp_ref, so the tap is a fraction of V_BE, which
falls with temperature, plus a PTAT drop, which rises, and it follows neither
VDD nor the rppd corner. A 1 pF cap_cmim on the tap absorbs the comparator's
kick-back. The ramp time is taken from the release of the reset switch to the
ramp crossing a fixed 0.5 V, which is what the tag's delay cells see.

The SAR (mulref_sar) releases the ramp on a clock edge, samples the comparator
on the 16th edge after it, and clears the bit where the ramp had already
crossed. After six trials a seventh ramp with the final code is held released
for 20 clocks so that its crossing can be measured. cal_en then falls, which
turns off the replica, the comparator and the threshold, and ready rises eight
clocks later. The clock is gated inside the SAR, and the code is held until the
next reset.

Each output's ratio pins cut or enable the cascodes of units 1 to 3. A unit
that enters saturation gives back channel charge to its gate, so units 1 to 3
take their gate from vbp_t through 600 kOhm, which is shorted while cal_en is
high, and three charge dummies on the line take up that charge. Each output's
cascode gates take vbc through 500 kOhm and 0.1 pF. A ratio step on one output
therefore leaves the others within 1%.

The sequence is given below in clocks of the 10 MHz bench clock.

| State  | Clocks          | Action |
|--------|-----------------|--------|
| SYNC   | 2               | Reset release synchronised to clk |
| WAIT   | 32              | Reference and gate lines settle, cal_en high, code 100000 |
| SETTLE | 10, 8, 6, 4, 4  | New trial code for bits 4 to 0, ramp held in reset |
| RAMP   | 16              | Ramp released, comparator sampled on the 16th edge |
| DECIDE | 2               | Bit cleared if the ramp had crossed, next bit set |
| CHECK  | 4 + 20          | Final code settles, then the ramp is held released |
| HOLD   | 8               | cal_en low, outputs settle |
| DONE   | held            | ready high, clock gated, code held |

Ready rises 206 clocks (20.6 us) after reset release. The outputs are within
1% of their final value about 0.7 us later, because the fall of cal_en kicks
vbp_ref through the threshold's mirrors. Since the threshold does not follow
VDD, calibration may run while the supply is still rising, and the held code
serves at any supply in range.

## 4. Ports

The top cell mulref (spice/mulref.spice) has the ports below.

| Port | Direction | Description |
|------|-----------|-------------|
| vdd, vss | supply | 1.08 to 1.32 V, 0 to 85 C |
| clk | input | 10 MHz bench clock |
| rst_n | input | Active-low reset, released when the supply reaches 1.08 V |
| ratio0_0 .. ratio3_1 | input | Output ratio of each output, 00 is 1x and 11 is 4x |
| iout0 .. iout3 | output | Sourced bias current, 250 nA unit, compliance 0 to 0.55 V |
| ready | output | High once the trim is done and checked |
| trim0 .. trim5 | output | Held trim code, for test |

## 5. Files

The design is kept in the files below.

| Path | Contents |
|------|----------|
| xschem/ | Leaf cells as xschem schematics with their symbols |
| layout/mulref_array.tcl | Magic script that draws the unit array |
| spice/mulref.spice | Top cell and its analog core, with estimated wire loads |
| rtl/mulref_sar.sv | SAR, cycle counter, synchronisers and clock gate |
| scripts/ | SAR synthesis, gate netlist to SPICE, trim search, array generator, plots |
| benches/ | ngspice benches, one a row of the specification |
| signoff/ | Sign-off configurations, locked limits and the list of open items |
| signoff/crossings/ | Configuration of the crossing runs, which CI does not run |
| tests/ | SAR sequence test, script tests and planted faults |
| doc/ | Design review table, failure notes, plots and the crossing table |

## 6. Building and testing

The build needs the IHP SG13G2 PDK under PDK_ROOT, and xschem, Magic, ngspice,
Yosys, Icarus Verilog, KLayout, Netgen and `signoff` on the path. KLayout and
Netgen serve the array's DRC and LVS. `signoff` is the project's
sign-off tool, which the project needs but does not contain. Its last line is
the verdict, and only SIGNOFF PASS is signed off. While items stand in
signoff/pending, the verdict is SIGNOFF OPEN.

```
make calibrate        # build, then the whole circuit with the SAR's RTL co-simulated, typical corner
make calibrate-gates  # the same with the SAR as standard cells
make layout           # draw the unit array (build/layout/mulref_array.gds)
make layout-png       # redraw doc/img/mulref_array_layout.png from that GDS with KLayout
make crossings        # the crossing runs of section 7, outside CI
make test             # build, SAR sequence test, script tests, then signoff run on every configuration
```

`make calibrate CORNER=slow` runs another corner. calibrate runs the analog core
on transistors and the SAR as its RTL in Icarus through XSPICE d_cosim, with
kit buffers on every SAR pin, at every corner. calibrate_gates runs the same
stimulus with the SAR as 116 synthesised standard cells at the typical corner
alone, because only the standard cells draw the SAR's supply current.

Every simulation runs on one ngspice thread. The CPU time of each bench in the
clean-clone CI run is given below, taken as the sum of its one-thread runs'
wall times from their run folders.

| Configuration | Bench | Runs | Minutes |
|---------------|-------|------|---------|
| mulref | calibrate_gates | 1 (tt) | 32.1 |
| mulref | calibrate | 4 (tt, slow, fast, tt at 17 C) | 26.9 |
| mulref | mismatch | 30 samples (tt) | 22.5 |
| mulref | supply | 3 | 6.8 |
| mulref | cmp | 9 (3 corners, each also at 0 C and 85 C) | 1.6 |
| mulref | compliance | 3 | 1.4 |
| mulref | ratio_step | 3 | 0.9 |
| mulref | drift | 1 (tt) | 0.9 |
| mulref | dac | 3 | 0.7 |
| mulref | startup | 6 (3 corners, 1 us and 50 us ramps) | 0.5 |
| mulref_array | array | 30 samples (tt) | 0.5 |
| | Total | | 94.9 |

The array's DRC, LVS and extraction took 6, 1 and 1 s, and the two planted
faults 17 s and 2 s. `time bash .ci/run` reported 95.5 CPU minutes and 32.7
minutes of wall time on 8 cores, which is under the 120 CPU minutes that a
two-core machine allows. The repeat on commit f6c9a0c took 94.1 CPU minutes and
32.0 minutes of wall time.

## 7. Runs outside CI

`make crossings` runs calibrate and each block's shortest bench at the crossings
that the specification's ranges allow, from signoff/crossings/mulref_crossings.toml,
which `make test` does not loop over. It copies its table to doc/crossings/.
The crossings are given below.

| Case | Process | R, C and bipolar | Temperature | Supply |
|------|---------|------------------|-------------|--------|
| cold_high | ss | wcs | 0 C | 1.32 V |
| hot_low | ff | bcs | 85 C | 1.08 V |
| fast_cold | ff | wcs | 0 C | 1.32 V |
| slow_hot | ss | bcs | 85 C | 1.08 V |
| fast, slow supply | ff | bcs | 85 C | 1.32 V, ramped in 20 us and 50 us |

fast_cold runs at 1.32 V, where the cascode gates, the reset switch and the
ratio pins swing the most charge with the fastest edges, and slow_hot at
1.08 V, where the slow process leaves the comparator and the switches the least
gate drive. The figures below come from the `make crossings` run of
2026-12-22 on commit a4a9c97, with the drawn array extracted and every other
block a schematic. The calibrate bench co-simulates the SAR's RTL.

| Case | Code | ramp_us | vth_mv at the check crossing | ready_us |
|------|------|---------|------------------------------|----------|
| cold_high | 46 | 1.595 | 500.4 | 21.46 |
| hot_low | 8 | 1.589 | 502.8 | 21.36 |
| fast_cold | 47 | 1.614 | 493.7 | 21.52 |
| slow_hot | 8 | 1.580 | 506.6 | 21.35 |
| fast, 20 us supply ramp | 8 | 1.579 | 504.4 | 21.46 |
| fast, 50 us supply ramp | 7 | 1.625 | 504.4 | 21.44 |

Every crossing trims to within 1.6 us ±5% of a fixed 0.5 V, and no search
saturates. The hot end keeps 7 codes of margin and the cold end 16. On the
50 us supply ramp the reset is released at 1.08 V and the first bits are
decided while the supply is still rising, and the held ramp is 1.625 us. The
block figures of the same run are given below.

| Block figure | cold_high | hot_low | fast_cold | slow_hot |
|--------------|-----------|---------|-----------|----------|
| Reference start-up, 1 us supply ramp (us) | 1.28 | 0.95 | 1.49 | 1.62 |
| Reference start-up, 50 us supply ramp (us) | 0 | 0 | 0 | 0 |
| DAC span below and above code 32 (%) | 51.7, 50.1 | 51.2, 49.4 | 51.5, 50.0 | 51.6, 49.4 |
| Comparator threshold (mV) | 498.6 | 501.4 | 492.3 | 504.8 |
| Comparator delay on the trimmed ramp (ns) | 15.3 | 13.5 | 14.4 | 16.3 |
| Reset switch R_on at the replica current (Ohm) | 389 | 564 | 381 | 634 |
| Output change over 0 to 0.55 V, 1x and 4x (%) | 0.008 | 0.081 | 0.012 | 0.051 |
| Other outputs during a ratio step, peak and 100 ns average (%) | 0.59, 0.46 | 0.34, 0.23 | 0.55, 0.45 | 0.36, 0.24 |
| Switched output within 1% after a ratio step (us) | 0.035 | 0.114 | 0.029 | 0.120 |

One block row is missed there, and it stands in signoff/pending. The
threshold at fast_cold is 492.3 mV, 1.54% under 0.5 V, which is inside the 3%
that the mulref architecture (section 5.10) budgets for the crossings, and that
case still trims to 1.614 us. The run ended in SIGNOFF FAIL only because the
pending list then still held a row for the 50 us start-up at 0 C, which the
first crossing run had missed (9.1 us) and this one meets, so that row was
removed. The first run's miss came from the drawn DAC rows, whose vbp_ref and
dfix lines coupled to nets that do not follow the supply (failure note
array-supply-ramp-coupling).
