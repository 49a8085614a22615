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

Every row of the specification is met at every corner that it names, except
the stretch row on the ramp's temperature drift, which the architecture does
not aim to meet. The figures below come from the clean-clone CI run of
2026-12-22 on commit 0459d59, which ended in SIGNOFF PASS on both
configurations. The datasheet (section 5) gives the corners, the sources and
the project's own rows.

| Row | Limit | Worst figure | Source | Status |
|-----|-------|--------------|--------|--------|
| calibrated_tt | 1.52 to 1.68 us | 1.597 us at tt | calibrate_gates, extracted array | met |
| ramp_time | 1.52 to 1.68 us | 1.579 us at fast | calibrate, extracted array | met |
| ready_time | at most 25 us | 21.44 us at tt | calibrate, extracted array | met |
| supply_current | at most 6 uA | 3.51 uA at tt | calibrate_gates, extracted array | met |
| supply_shift | at most 3% | 1.06% at slow | supply, extracted array | met |
| match0 to match3 | at most 1.5% | 0.72% (output 2) | mismatch, extracted array | met |
| dac_span_down, dac_span_up | at least 35% | 51.2%, 49.6% at fast | dac, extracted array | met |
| startup | at most 3 us | 1.27 us at slow | startup, schematic | met |
| model_agreement | at most 1 LSB | 0 LSB at every corner | model against transistors with the extracted array | met |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | logic, model | met |
| flow_route | 0 violations | 0 | flow, routed SAR | met |
| flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast | at least 0 ns | 0.059, 0.367, 0.382, 0.121 ns | flow, routed SAR | met |
| array_match | at most 1.5% | 0.74% | array, extracted array | met |
| ramp_drift (stretch) | at most 5% | 17.7% at tt | drift, extracted array | missed |

signoff/pending lists what is not met, which is the stretch row alone. The
unit array is drawn and extracted, and every other analog block is a
schematic with estimated wire loads. The datasheet (section 11) lists the
known limits.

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
| doc/ | Datasheet, design review table, failure notes, plots and the crossing table |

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
| dac_msb_8_units | DAC bit 5 wired with 8 units in place of 32 | dac_span_down | 20.8% at fast, against at least 35% |
| cmp_tail_weak | Comparator tail mirror ten times weaker | model_cmp_delay | 50.9 ns at slow, against at most 25 ns |
| sar_counter_early | Ramp counter ends one clock early, so the comparator is sampled on the 15th edge | logic_bench | 499 failures |
| array_out2_drain_on_out3 | One unit of output 2 drawn with its drain on output 3 | LVS of the array | 24 devices in the layout against 25 |

## 5. CI time

Every simulation runs on one ngspice thread. The time of each bench in the CI
run named in section 1 is given below, taken as the sum of the wall times of
its one-thread runs from their run folders.

| Configuration | Bench | Runs | Minutes |
|---------------|-------|------|---------|
| mulref | calibrate | 4 (tt, slow, fast, tt at 17 C) | 46.9 |
| mulref | calibrate_gates | 1 (tt) | 43.8 |
| mulref | mismatch | 30 samples (tt) | 40.4 |
| mulref | supply | 3 | 10.8 |
| mulref | model | 3 | 3.5 |
| mulref | cmp | 9 (3 corners, each also at 0 C and 85 C) | 2.9 |
| mulref | compliance | 3 | 2.0 |
| mulref | drift | 1 (tt) | 1.9 |
| mulref | flow | 1 | 1.9 |
| mulref | ratio_step | 3 | 1.4 |
| mulref | dac | 3 | 1.2 |
| mulref | startup | 6 (3 corners, 1 us and 50 us ramps) | 0.8 |
| mulref | logic | 30 Icarus runs | 0.1 |
| mulref | faults | dac_msb_8_units, cmp_tail_weak, sar_counter_early | 15.0 |
| mulref_array | array | 30 samples (tt) | 1.0 |
| mulref_array | fault | array_out2_drain_on_out3 | 0.2 |
| | Total | | 173.8 |

`time bash .ci/run` reported 46.5 minutes of wall time and 164 CPU minutes on
8 cores. That is over both the 30 minutes that the specification aims at and
the 120 CPU minutes that the mulref architecture (section 5.9) allows for a
machine of two cores. Most of the excess came from running eight benches at
once: the same calibrate, mismatch and cmp runs took 1.7 to 1.8 times as long
as in the CI run on commit a4a9c97, whose circuits differ only in the
threshold's tap mirror, and calibrate_gates, which ran mostly alone, took
43.8 minutes against 32.1. The longest bench, calibrate_gates, is allowed 60
minutes. A repeat on a clean clone of commit 403e292, whose circuits are
the same, gave the same figures in 50.2 minutes of wall time and
180 CPU minutes.

## 6. Runs outside CI

`make crossings` runs calibrate and each block's shortest bench at the
crossings that the specification's ranges allow, from
signoff/crossings/mulref_crossings.toml, and copies its table to
doc/crossings/. Every crossing row was met in the run on commit b6f4782, and
the datasheet (section 6) gives its figures.
