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

RESULTS_PLACEHOLDER
