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
stretch row on the ramp's temperature drift included. The DAC takes a
temperature-flat current from the CTAT leaf (mulref_ctat), and a sleep input
powers the analog core down after calibration and wakes it with the code held
(datasheet, sections 4.4 and 5.6). The figures below come from the clean-clone
CI run of 2026-12-23 on commit 914ecc8, which ended in SIGNOFF OPEN on
signoff/mulref.toml, whose one open item is the project row
wait_settle_sleep, and in SIGNOFF PASS on signoff/mulref_array.toml.

| Row | Limit | Worst figure | Source | Status |
|-----|-------|--------------|--------|--------|
| calibrated_tt | 1.52 to 1.68 us | 1.576 us at tt | calibrate_gates, extracted array | met |
| ramp_time | 1.52 to 1.68 us | 1.576 us at tt | calibrate, extracted array | met |
| ready_time | at most 25 us | 22.09 us at fast | calibrate, extracted array | met |
| supply_current | at most 6 uA | 4.70 uA at tt | calibrate_gates, extracted array | met |
| supply_shift | at most 3% | 1.04% at slow | supply, extracted array | met |
| match0 to match3 | at most 1.5% | 0.74% (output 3) | mismatch, extracted array | met |
| dac_span_down, dac_span_up | at least 35% | 51.3%, 49.8% at fast | dac, extracted array | met |
| startup | at most 3 us | 1.24 us at slow | startup, schematic | met |
| model_agreement | at most 1 LSB | 0 LSB at every corner | model against transistors with the extracted array | met |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | logic, model | met |
| flow_route | 0 violations | 0 | flow, routed SAR | met |
| flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast | at least 0 ns | 0.078, 0.374, 0.385, 0.124 ns | flow, routed SAR | met |
| array_match | at most 1.5% | 0.74% | array, extracted array | met |
| ramp_drift (stretch) | at most 5% | 0.17% at tt | drift, extracted array | met |

The sleep rows of the project are met: sleep_current 34.9 nA at tt after
calibration with the clock stopped (at most 50 nA, calibrate_gates),
sleep_reset_current 32.7 nA and sleep_reset_down for a reset during sleep with
the clock stopped (sleep_gates), wake_time 2.89 us at slow (at most 5 us),
wake_error 0.005% and wake_time_long_sleep 2.07 us after 1 ms at fast. The
other project rows are met as before (drift_corners 1.48% at fast,
ctat_phase_margin 71.0°, wait_settle 0.021% at slow, ramp_mismatch 1.544 to
1.639 us). wait_settle_sleep is not met: a search that starts with the core
down moves output 0 by 0.63% over the last microsecond of WAIT at slow,
against 0.3%, and it stands in signoff/pending (failure note
sleep-search-from-sleep). The unit array is drawn and extracted, and every
other analog block is a schematic with estimated wire loads. signoff/pending
also lists each of those blocks with its locked row (mulref architecture,
section 8) and the three planted layout slips that come with them, until they
are drawn. The datasheet (section 11) lists the known limits, and section 5
below gives the CI time, 23.3 minutes.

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
copy of the project, and each was caught in the CI run named in section 1.
The figures below come from the CI run on commit 5c80fbd, and that of
sleep_startup_stuck from a run of the sleep bench at tt on a patched copy of
commit dea862b.

| Fault | Slip | Caught by | Figure |
|-------|------|-----------|--------|
| dac_msb_8_units | DAC bit 5 wired with 8 units in place of 32 | dac_span_down | 20.7% at fast, against at least 35% |
| cmp_tail_weak | Comparator tail mirror ten times weaker | model_cmp_delay | 50.9 ns at slow, against at most 25 ns |
| sar_counter_early | Ramp counter ends one clock early, so the comparator is sampled on the 15th edge | logic_bench | 499 failures |
| ctat_no_comp | CTAT loop without its compensation Cm and Rz | ctat_phase_margin | −5.5° at fast and 0 C, against at least 60° |
| sleep_startup_stuck | Start-up node left out of the power-down, so the start-up never fires on wake | wake_time | the whole 12 us after wake, against at most 5 us |
| array_out2_drain_on_out3 | One unit of output 2 drawn with its drain on output 3 | LVS of the array | 24 devices in the layout against 25 |

## 5. CI time

Every simulation runs on one ngspice thread. The CPU minutes of each bench in
the clean-clone CI run on commit 914ecc8 are given below. They are the user
and system time of every process of the run, read from /proc every 2 s while
it ran, so runs shorter than 2 s are partly missed.

| Configuration | Bench | Runs | CPU minutes |
|---------------|-------|------|------------:|
| mulref | calibrate_gates | 1 (tt), with 6.8 us of sleep | 20.7 |
| mulref | calibrate | 3 | 16.0 |
| mulref | mismatch | 30 samples (tt) | 14.2 |
| mulref | wait_drift | 5 (each corner, tt at 17 C, slow from sleep) | 6.0 |
| mulref | supply | 3 | 3.3 |
| mulref | model | 3, each with a sleep run | 2.5 |
| mulref | sleep | 4 (each corner, and 1 ms at fast) | 1.9 |
| mulref | cmp, drift, compliance, ratio_step, dac, sleep_gates, startup, flow, ctat_loop | 3 to 9 each | 8.0 |
| mulref | faults | cmp_tail_weak, sleep_startup_stuck, dac_msb_8_units, ctat_no_comp, sar_counter_early | 5.4 |
| mulref_array | array and fault | 30 samples (tt), array_out2_drain_on_out3 | 0.1 |
| | Sign-off tool, builds, DRC, extraction and the rest | | 6.7 |
| | Total | | 84.8 |

`time bash .ci/run` on the clean clone of commit 914ecc8, with an empty HOME,
reported 23.3 minutes of wall time and 82.5 CPU minutes (user and system) on
this 8-core machine, within the 30 minutes and 100 CPU minutes of the mulref
architecture (section 5.9). calibrate_gates sets the wall time. It now sets
chgtol to 2e-14, which takes a sixth of its time points off with the same
code and ramp, and the SAR keeps its state in three flip-flops (failure note
calibrate-gates-charge-tolerance). The run before it, on commit 8473709 with
gmin also in every trim search, took 26.4 minutes and 99.5 CPU minutes on a
machine that ran every bench about a fifth slower, and failed on one mismatch
sample's operating point. On a two-core machine the 82.5 CPU minutes would
take about 42 minutes, an estimate, not a run. The clean-clone CI run on
commit 5da67b1, whose circuits and benches are those of 914ecc8, took 27.3
minutes of wall time and 95.6 CPU minutes on this machine, and its bench
times were not read.

## 6. Runs outside CI

`make crossings` runs calibrate and each block's shortest bench at the
crossings that the specification's ranges allow, from
signoff/crossings/mulref_crossings.toml, and copies its table to
doc/crossings/. Its run on commit e2aa050, before the sleep mode (not rerun
since), ended in SIGNOFF PASS with every crossing row met. The codes are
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
