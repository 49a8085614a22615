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
 │mulref_ref │─────────►│ mulref_array                         │           │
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
        │SAR,counter│◄────────────────┼─────────────────┼─ cmp ──┤ rppd div.  │
        └─────┬─────┘                 └─────────────────┘        └────────────┘
              └──► trim[5:0], ready
```

## 2. Results

RESULTS_TABLE

## 3. Operation

A beta multiplier in weak to moderate inversion (mulref_ref) sets 0.5 uA in
each of its two branches, proportional to absolute temperature over the rppd
resistance. Its PMOS gate line vbp_ref biases 93 DAC units of 8.93 nA in
mulref_array: 30 fixed units and 1, 2, 4, 8, 16 and 32 units for the six trim
bits. mulref_dac steers each bit's units either into an NMOS sum diode or into a
dump node held near the sum voltage, so that vbp_ref never moves during the
search. A cascoded NMOS mirror sinks twice the DAC current from the vbp_t diode
of four array units, and vbp_t biases 16 output units and a replica of four
units. The unit current is therefore 8.93 nA × (30 + code) × 2 / 4, which is
250 nA at code 26.

The replica charges a 3.2 pF cap_cmim (mulref_ramp) through its own cascodes
while the comparator (mulref_cmp) watches it against 5/12 of VDD from a 240 kOhm
rppd divider, which is 0.5 V at 1.2 V. The SAR (mulref_sar) releases the ramp on
a clock edge, samples the comparator on the 16th edge after it, and clears the
bit where the ramp had already crossed. After six trials a seventh ramp with the
final code is held released for 20 clocks so that its crossing can be measured.
cal_en then falls, which turns off the replica, the comparator and the divider,
and ready rises eight clocks later. The clock is gated inside the SAR, and the
code is held until the next reset.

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

Ready rises 206 clocks (20.6 us) after reset release. The supply must be within
1% of its final value by the end of WAIT, because the trim holds for the supply
at which it ran.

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
| spice/mulref.spice | Top cell and its analog core, with estimated wire loads |
| rtl/mulref_sar.sv | SAR, cycle counter, synchronisers and clock gate |
| scripts/ | SAR synthesis, gate netlist to SPICE, trim search, array generator, plots |
| benches/ | ngspice benches, one a row of the specification |
| signoff/ | Sign-off configuration, locked limits and the list of open items |
| tests/ | SAR sequence test, script tests and planted faults |
| doc/ | Design review table, failure notes and plots |

## 6. Building and testing

The build needs the IHP SG13G2 PDK under PDK_ROOT, and xschem, ngspice, Yosys,
Icarus Verilog and `signoff` on the path. `signoff` is the project's sign-off
tool, which the project needs but does not contain. Its last line is the
verdict, and only SIGNOFF PASS is signed off. While items stand in
signoff/pending, the verdict is SIGNOFF OPEN.

```
make calibrate    # build, then the whole-circuit calibrate bench at the typical corner
make test         # build, SAR sequence test, script tests, then signoff run on every configuration
```

`make calibrate CORNER=slow` runs another corner, and `make calibrate-cosim`
runs the same bench with the SAR co-simulated from its RTL.

The calibrate bench simulates the whole circuit with the SAR as 116 synthesised
standard cells. Its CPU time was measured on this project's 8-core machine, one
ngspice thread a corner, with the three corners running side by side.

| Corner | calibrate CPU time | calibrate_cosim CPU time |
|--------|--------------------|--------------------------|
| tt     | 25.6 min           | 4.0 min                  |
| slow   | 25.6 min           | about 4 min              |
| fast   | 26.1 min           | about 4 min              |

Each corner is over the plan's budget of 10 minutes, which the pending list
records. The co-simulated fallback (calibrate_cosim) was tried and gives the same
code and a ramp time within 0.3% at the typical corner.

## 7. Runs outside CI

The runs below were made once with `signoff sim` and are recorded here. They use
calibrate_cosim, the co-simulated fallback, in which the analog core is on
transistors and the SAR runs as its RTL in Icarus through XSPICE d_cosim, with
kit buffers on every SAR pin. Its supply current leaves out the SAR.

| Case | Conditions | Code | ramp_us | ramp_abs_us | ready_us | wait_drift_pct |
|------|------------|------|---------|-------------|----------|----------------|
| Cold crossing | ss, 0 C, 1.32 V, res and cap wcs | 54 | 1.588 | 1.441 | 20.51 | 0.26 |
| Hot crossing | ff, 85 C, 1.08 V, res and cap bcs | 4 | 1.599 | 1.773 | 20.55 | 0.01 |
| Slow supply | fast corner, 20 us supply ramp | 11 | 1.613 | 1.463 | 20.59 | 0.13 |
| Fast supply, 17 C | tt, 17 C, 1.2 V, 1 us supply ramp | 29 | 1.599 | 1.596 | 20.55 | 0.10 |
| Fast supply, slow | slow corner, 1 us supply ramp | 39 | 1.595 | 1.769 | 20.55 | 0.18 |
| Typical | tt, 27 C, 1.2 V, 2 us supply ramp | 27 | 1.597 | 1.594 | 20.55 | 0.07 |

The search stays inside the code range at both crossings, with 9 codes to spare
at the cold end and 4 at the hot end. The hot end is the closer one. The slow
20 us supply ramp at the fast corner still trims to 1.613 us, because the supply
is settled before the first trial.

The blocks' shortest benches were also run by hand at the same two crossings,
from scratch decks that are not kept. Their figures are given below.

| Block figure | Cold crossing | Hot crossing |
|--------------|---------------|--------------|
| Reference start-up after a 1 us supply ramp (us) | 1.14 | 0.74 |
| Reference unit current change over 1.08 to 1.32 V (%) | 0.56 | 0.52 |
| Comparator delay on the trimmed ramp (ns) | 17.5 | 9.6 |
| Comparator offset, bench definition (mV) | +0.75 | -1.24 |
| Reset switch R_on at 1 uA (Ohm) | 389 | 565 |
