mulref unit array output matching
* =============================================================================
* array.sp  -  unit-0 matching of the four outputs, array alone
* =============================================================================

* -----------------------------------------------------------------------------
* Supply, bias and array
* -----------------------------------------------------------------------------

vdd vdd 0 {vdd}

xarray vdd vbp_dac vbp_t dfix d0 d1 d2 d3 d4 d5 rep
+      u0_0 u0_1 u0_2 u0_3 u1_0 u1_1 u1_2 u1_3 u2_0 u2_1 u2_2 u2_3 u3_0 u3_1 u3_2 u3_3
+      vbp_s0 vbp_s1 vbp_s2 vbp_s3 mulref_array

* vbp_dac from a 56-finger copy of the DAC unit at 0.5 uA, so each DAC unit
* carries its 8.9 nA
xbias  vbp_dac vbp_dac vdd vdd sg13_lv_pmos w=28u l=4u ng=56 as=5.47p ad=5.32p ps=50.88u pd=49.28u
iref   vbp_dac 0 0.5u

* vbp_t diode group at the trimmed 1 uA
idiode vbp_t 0 1u

* Gate lines of units 1 to 3, fed from vbp_t as in mulref_out
rs0    vbp_s0 vbp_t 600k
rs1    vbp_s1 vbp_t 600k
rs2    vbp_s2 vbp_t 600k
rs3    vbp_s3 vbp_t 600k

* -----------------------------------------------------------------------------
* Drain voltages
* -----------------------------------------------------------------------------
* Taken from calibrate at tt, 1.2 V and 27 C, 0.3 us after ready at code 27
* with the outputs at 1x: d0, steered to the sum node, sat at 0.39 V and the
* source of each conducting output cascode (u0_0 to u3_0) at 0.85 V, which is
* 0.35 V below the supply. The cascode gate follows vdd, so that drop is kept
* at the other corners. Every unit and the replica are held at the cascode
* source, so all of them conduct here.

.param vsum    = 0.39
.param vsource = {vdd - 0.35}

vdfix dfix 0 {vsum}
vd0   d0   0 {vsum}
vd1   d1   0 {vsum}
vd2   d2   0 {vsum}
vd3   d3   0 {vsum}
vd4   d4   0 {vsum}
vd5   d5   0 {vsum}
vrep  rep  0 {vsource}

vu0_0 u0_0 0 {vsource}
vu0_1 u0_1 0 {vsource}
vu0_2 u0_2 0 {vsource}
vu0_3 u0_3 0 {vsource}
vu1_0 u1_0 0 {vsource}
vu1_1 u1_1 0 {vsource}
vu1_2 u1_2 0 {vsource}
vu1_3 u1_3 0 {vsource}
vu2_0 u2_0 0 {vsource}
vu2_1 u2_1 0 {vsource}
vu2_2 u2_2 0 {vsource}
vu2_3 u2_3 0 {vsource}
vu3_0 u3_0 0 {vsource}
vu3_1 u3_1 0 {vsource}
vu3_2 u3_2 0 {vsource}
vu3_3 u3_3 0 {vsource}

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
* dev0_pct is unit 0 of output 0 against the mean of the four unit-0 currents,
* which is what each output delivers at 1x.

.control
set num_threads=1
op

let unit0 = i(vu0_0)
let unit1 = i(vu1_0)
let unit2 = i(vu2_0)
let unit3 = i(vu3_0)
let mean  = (unit0 + unit1 + unit2 + unit3) / 4

let unit0_na = unit0 * 1e9
let dev0_pct = (unit0 / mean - 1) * 100
let dev1_pct = (unit1 / mean - 1) * 100
let dev2_pct = (unit2 / mean - 1) * 100
let dev3_pct = (unit3 / mean - 1) * 100
print unit0_na dev0_pct dev1_pct dev2_pct dev3_pct
.endc

.end
