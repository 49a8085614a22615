# mulref

mulref is a self-calibrating bias generator on IHP SG13G2 for an energy-harvested
temperature tag with an impulse-UWB transmitter. The tag's pulse-width and
pulse-position cells set their delay as t = C·V/I on cap_cmim, and an untrimmed
rppd reference spreads that ratio by tens of percent. mulref therefore trims its
reference against the 10 MHz bench clock. A replica ramp of 3.2 pF at 1 uA is
trimmed by a 6-bit successive-approximation search until it crosses a fixed
0.5 V threshold, taken from the kit's vertical PNP, on the 16th clock edge
(1.6 us), and four cascode PMOS outputs then deliver the trimmed current,
250 nA a unit, 1x to 4x each.

The datasheet (doc/datasheet.md) describes the design, its ports and its
calibration sequence, and gives every figure with the run that made it.

## 1. Status

Every row of the specification is met at every corner that it names, the
stretch row on the ramp's temperature drift included, since the DAC now takes
a temperature-flat current, the sum of the reference's PTAT current and a
CTAT current V_EB/R_2 from a second PNP held by a small OTA loop (mulref_ctat).
The figures below come from the clean-clone CI run of 2026-12-23 on commit
5c80fbd, which ended in SIGNOFF PASS on both configurations. The datasheet
(section 5) gives the corners, the sources and the project's own rows.

| Row | Limit | Worst figure | Source | Status |
|-----|-------|--------------|--------|--------|
| calibrated_tt | 1.52 to 1.68 us | 1.576 us at tt | calibrate_gates, extracted array | met |
| ramp_time | 1.52 to 1.68 us | 1.576 us at tt | calibrate, extracted array | met |
| ready_time | at most 25 us | 22.08 us at fast | calibrate, extracted array | met |
| supply_current | at most 6 uA | 4.71 uA at tt | calibrate_gates, extracted array | met |
| supply_shift | at most 3% | 0.96% at slow | supply, extracted array | met |
| match0 to match3 | at most 1.5% | 0.84% (output 1) | mismatch, extracted array | met |
| dac_span_down, dac_span_up | at least 35% | 51.1%, 49.5% at fast | dac, extracted array | met |
| startup | at most 3 us | 1.22 us at slow | startup, schematic | met |
| model_agreement | at most 1 LSB | 1 LSB at fast (codes 27, 41 and 16 against 27, 41 and 15) | model against transistors with the extracted array | met |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | logic, model | met |
| flow_route | 0 violations | 0 | flow, routed SAR | met |
| flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast | at least 0 ns | 0.067, 0.368, 0.381, 0.123 ns | flow, routed SAR | met |
| array_match | at most 1.5% | 0.74% | array, extracted array | met |
| ramp_drift (stretch) | at most 5% | 0.04% at tt | drift, extracted array | met |

The project's own rows are met as well: drift_corners (1.01% at slow),
ctat_phase_margin (71.0° at fast and 85 C), wait_settle at every corner
(0.053% at slow), startup_ctat_zero (2.71 us at slow) and ramp_mismatch
(1.549 to 1.635 us). signoff/pending holds no item. The unit array is drawn
and extracted, and every other analog block is a schematic with estimated
wire loads. The datasheet (section 11) lists the known limits, and section 5
below gives the CI time, 29.9 minutes.

## 2. Files

The design is kept in the files below.

| Path | Contents |
|------|----------|
| xschem/ | Leaf cells as xschem schematics with their symbols |
| layout/mulref_array.tcl | Magic script that draws the unit array |
| spice/mulref.spice | Top cell and its analog core, with estimated wire loads |
| rtl/mulref_sar.sv | SAR, cycle counter, synchronisers and clock gate |
| model/ | Real-number model of the generator, and its calibration run |
| flow/ | The SAR through the kit's OpenROAD flow: script, config.mk, SDC and hooks |
| benches/ | ngspice benches, one a row of the specification |
| scripts/ | SAR synthesis, gate netlist to SPICE, trim search, model, logic and flow benches, array generator, plots |
| signoff/ | Sign-off configurations, locked limits and the list of open items |
| signoff/crossings/ | Configuration of the crossing runs, which CI does not run |
| tests/ | SAR sequence test, logic bench, script tests and planted faults |
| tests/cases/ | Model parameter files of the logic bench, and flow reports for the flow bench's tests |
| doc/ | Datasheet, design review table, failure notes, plots, the crossing table and the pin capacitance table |

## 3. Building and testing

The build needs the IHP SG13G2 PDK under PDK_ROOT, OpenROAD-flow-scripts under
FLOW_HOME (default /opt/orfs/flow), and xschem, Magic, ngspice, Yosys, Icarus
Verilog, OpenROAD, KLayout, Netgen and `signoff` on the path. `signoff` is the
project's sign-off tool, which the project needs but does not contain. Its
last line is the verdict, and only SIGNOFF PASS is signed off.

```
make calibrate        # build, then the whole circuit with the SAR's RTL co-simulated, typical corner
make calibrate-gates  # the same with the SAR as standard cells
make layout           # draw the unit array (build/layout/mulref_array.gds)
make flow             # the SAR through the OpenROAD flow, in build/flow
make crossings        # the crossing runs (datasheet, section 6), outside CI
make pin-cap          # output pin capacitance at tt (doc/pin_cap.md), outside CI
make plots            # the datasheet's plots, from RUN (default build/signoff/mulref)
make test             # build, SAR sequence test, script tests, then signoff run on every configuration
```

`make calibrate CORNER=slow` runs another corner. `make plots` installs
matplotlib with pip and reads the run folders of a whole `signoff run` of
signoff/mulref.toml, so `make test` or `signoff run signoff/mulref.toml` must
come first. The datasheet's plots were made with RUN set to the build folder
of the CI run named in section 1.

## 4. Planted faults

Each planted fault is a patch in tests/faults/ that `signoff run` applies to a
copy of the project, and each was caught in the CI run named in section 1, as
given below.

| Fault | Slip | Caught by | Figure |
|-------|------|-----------|--------|
| dac_msb_8_units | DAC bit 5 wired with 8 units in place of 32 | dac_span_down | 20.7% at fast, against at least 35% |
| cmp_tail_weak | Comparator tail mirror ten times weaker | model_cmp_delay | 50.9 ns at slow, against at most 25 ns |
| sar_counter_early | Ramp counter ends one clock early, so the comparator is sampled on the 15th edge | logic_bench | 499 failures |
| ctat_no_comp | CTAT loop without its compensation Cm and Rz | ctat_phase_margin | −5.5° at fast and 0 C, against at least 60° |
| array_out2_drain_on_out3 | One unit of output 2 drawn with its drain on output 3 | LVS of the array | 24 devices in the layout against 25 |

## 5. CI time

Every simulation runs on one ngspice thread. The CPU minutes of each bench in
the clean-clone CI run on commit 5c80fbd are given below, beside those of the
CI run on commit 0982a1e, before the temperature-flat current. Both are the
user and system time of every process of the run, read from /proc every 2 s
while it ran, so runs shorter than 2 s are partly missed. One hand run of
calibrate at tt shared the machine for 5 minutes of the 5c80fbd run and is
left out of the table.

| Configuration | Bench | Runs | CPU minutes, 5c80fbd | CPU minutes, 0982a1e |
|---------------|-------|------|---------------------:|---------------------:|
| mulref | calibrate_gates | 1 (tt) | 28.5 | 26.8 |
| mulref | calibrate | 3 (tt, slow, fast) | 13.8 | 13.1 |
| mulref | mismatch | 30 samples (tt) | 11.1 | 11.1 |
| mulref | wait_drift | 4 (each corner, and tt at 17 C on a 1 us supply ramp) | 4.2 | 0.9 (tt at 17 C only) |
| mulref | supply | 3 | 3.0 | 2.5 |
| mulref | cmp | 9 (3 corners, each also at 0 C and 85 C) | 1.4 | 1.6 |
| mulref | compliance | 3 | 1.2 | 1.2 |
| mulref | drift | 3 (tt only before) | 1.1 | 0.4 |
| mulref | model | 3 | 1.1 | 1.1 |
| mulref | ratio_step | 3 | 0.8 | 0.8 |
| mulref | dac | 3 | 0.6 | 0.7 |
| mulref | startup | 9 (3 corners, 1 us and 50 us ramps and the CTAT loop from zero current) | 0.6 | 0.4 |
| mulref | flow | 1 | 0.6 | 0.5 |
| mulref | ctat_loop | 9 (3 corners at 0, 27 and 85 C) | 0.3 | |
| mulref | logic | 30 Icarus runs | under 0.1 | under 0.1 |
| mulref | faults | cmp_tail_weak, dac_msb_8_units, sar_counter_early, ctat_no_comp | 2.2 | 1.7 |
| mulref_array | array and fault | 30 samples (tt), array_out2_drain_on_out3 | 0.1 | under 0.1 |
| | Sign-off tool, builds, DRC, extraction and the rest | | 5.0 | 2.4 |
| | Total | | 75.6 | 65.1 |

`time bash .ci/run` on the clean clone of commit 5c80fbd, with an empty HOME,
reported 29.9 minutes of wall time and 74.4 CPU minutes (user and system) on
this 8-core machine, within the 30 minutes and 100 CPU minutes that the mulref
architecture (section 5.9) allows, with 4 seconds to spare on the wall time.
The two runs before it missed the 30 minutes: 32.7 minutes on commit 68a2c98,
with R_2 drawn as twenty units, and 31.2 minutes on commit 7646323, with four
units (failure note ctat-transient-cost). Commit 5c80fbd ramps calibrate_gates'
supply in 0.5 us in place of 2 us, since its rows hold the trimmed ramp and
the current after calibration, while calibrate and wait_drift hold the start-up
and WAIT on the 2 us ramp. Every figure printed by every other bench was the
same in the runs on 7646323 and 5c80fbd, and calibrate_gates kept its code 28
and its ramp of 1.576 us, with 4.709 uA in place of 4.706 uA after calibration.

calibrate_gates sets the wall time. It took 28.5 minutes on one thread, and
every other bench had finished within 16 minutes of the start. Against the run
on 0982a1e it simulates 0.8 us more, because WAIT is 40 clocks (failure note
wait-drift-slow), 1.35 us less before reset release, and the CTAT leaf adds
its devices to every Newton iteration. Eight copies of the first 4 us of its
deck run at once took 266 to 280 s each against 277 s for one alone, so the
other benches do not slow it. The margin to 30 minutes is a few seconds, so a
slower machine of the same kind, or a longer calibrate_gates, would exceed
the aim. On a two-core machine, calibrate_gates on one core and the other
47 CPU minutes on the other would take about 48 minutes, an estimate, not a
run.

## 6. Runs outside CI

`make crossings` runs calibrate and each block's shortest bench at the
crossings that the specification's ranges allow, from
signoff/crossings/mulref_crossings.toml, and copies its table to
doc/crossings/. Its run on commit e2aa050, whose design is that of the CI run
of section 1 (the later commits change only documents and calibrate_gates'
supply ramp), ended in SIGNOFF PASS with every crossing row met. The codes are
40 (cold_high), 16 (hot_low), 38 (fast_cold), 17 (slow_hot) and 15 (fast on
20 us and 50 us supply ramps), at least 15 from either end, and every ramp
lies within 1.579 to 1.605 us, inside 1.6 us ±5%. The datasheet (section 6)
gives its figures.

`make pin-cap` runs the pin_cap bench at tt, which no row names, and writes
doc/pin_cap.md with the command and commit of its run. Its run on commit
54c4528 gave 25.4 to 26.1 fF on iout0 at 1x and 26.2 to 27.1 fF at 4x over
0 to 0.55 V, of which 20 fF is the estimated wire load of the top cell, and
the datasheet (section 5.4) gives them as shares of the delay cells'
capacitors.
