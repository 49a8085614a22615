* ============================================================================
* mulref.spice  -  mulref top cell
* ============================================================================

* ----------------------------------------------------------------------------
* Top cell
* ----------------------------------------------------------------------------

.subckt mulref vdd vss clk rst_n sleep
+ ratio0_0 ratio0_1 ratio1_0 ratio1_1 ratio2_0 ratio2_1 ratio3_0 ratio3_1
+ iout0 iout1 iout2 iout3 ready trim0 trim1 trim2 trim3 trim4 trim5

xcore  vdd vss ramp_rst cal_en cmp trim0 trim1 trim2 trim3 trim4 trim5
+      ratio0_0 ratio0_1 ratio1_0 ratio1_1 ratio2_0 ratio2_1 ratio3_0 ratio3_1
+      iout0 iout1 iout2 iout3 pd mulref_core
xsar   vdd vss clk rst_n sleep cmp ramp_rst cal_en pd ready trim0 trim1 trim2 trim3 trim4 trim5 mulref_sar

xwires vss clk rst_n sleep cmp ramp_rst cal_en pd trim0 trim1 trim2 trim3 trim4 trim5 mulref_sar_wires

.ends mulref

* ----------------------------------------------------------------------------
* Estimated wire loads on the SAR's nets
* ----------------------------------------------------------------------------

.subckt mulref_sar_wires vss clk rst_n sleep cmp ramp_rst cal_en pd trim0 trim1 trim2 trim3 trim4 trim5
xw_clk      clk      vss cparasitic c=20f
xw_rst_n    rst_n    vss cparasitic c=20f
xw_sleep    sleep    vss cparasitic c=20f
xw_cmp      cmp      vss cparasitic c=15f
xw_ramp_rst ramp_rst vss cparasitic c=20f
xw_cal_en   cal_en   vss cparasitic c=25f
* pd runs to every block of the core, as cal_en does
xw_pd       pd       vss cparasitic c=25f
xw_trim0    trim0    vss cparasitic c=15f
xw_trim1    trim1    vss cparasitic c=15f
xw_trim2    trim2    vss cparasitic c=15f
xw_trim3    trim3    vss cparasitic c=15f
xw_trim4    trim4    vss cparasitic c=15f
xw_trim5    trim5    vss cparasitic c=15f
.ends mulref_sar_wires

* ----------------------------------------------------------------------------
* Analog core, also simulated alone by the trim searches
* ----------------------------------------------------------------------------

.subckt mulref_core vdd vss ramp_rst cal_en cmp trim0 trim1 trim2 trim3 trim4 trim5
+ ratio0_0 ratio0_1 ratio1_0 ratio1_1 ratio2_0 ratio2_1 ratio3_0 ratio3_1
+ iout0 iout1 iout2 iout3 pd

* ----------------------------------------------------------------------------
* Reference and unit array
* ----------------------------------------------------------------------------

xref   vdd vss vbp_ref started pd mulref_ref
xctat  vdd vss vbp_ref started vbp_dac pd mulref_ctat

* Gate lines of units 1 to 3 tied to vbp_t
xarray vdd vbp_dac vbp_t dfix d0 d1 d2 d3 d4 d5 rep
+      u0_0 u0_1 u0_2 u0_3 u1_0 u1_1 u1_2 u1_3
+      u2_0 u2_1 u2_2 u2_3 u3_0 u3_1 u3_2 u3_3
+      vbp_s0 vbp_s1 vbp_s2 vbp_s3 mulref_array

* ----------------------------------------------------------------------------
* Trim DAC and outputs
* ----------------------------------------------------------------------------

xdac   vdd vss trim0 trim1 trim2 trim3 trim4 trim5 dfix d0 d1 d2 d3 d4 d5 vbp_t vbc pd mulref_dac

xout0  vdd vss vbc ratio0_0 ratio0_1 u0_0 u0_1 u0_2 u0_3 iout0 vbp_t vbp_s0 cal_en pd mulref_out
xout1  vdd vss vbc ratio1_0 ratio1_1 u1_0 u1_1 u1_2 u1_3 iout1 vbp_t vbp_s1 cal_en pd mulref_out
xout2  vdd vss vbc ratio2_0 ratio2_1 u2_0 u2_1 u2_2 u2_3 iout2 vbp_t vbp_s2 cal_en pd mulref_out
xout3  vdd vss vbc ratio3_0 ratio3_1 u3_0 u3_1 u3_2 u3_3 iout3 vbp_t vbp_s3 cal_en pd mulref_out

* ----------------------------------------------------------------------------
* Replica ramp and comparator
* ----------------------------------------------------------------------------

xramp  vdd vss rep vbc ramp_rst cal_en ramp mulref_ramp
xcmp   vdd vss vbp_ref ramp cal_en cmp mulref_cmp

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

* Removed net by net as the blocks are drawn and extracted. The nets of the
* drawn array (vbp_dac, vbp_t, vbp_s0 to vbp_s3, rep, dfix, d0 to d5) take
* their load from its extraction, and their routes between the blocks are not
* drawn yet.
xw_vbc      vbc      vss cparasitic c=40f
xw_ramp     ramp     vss cparasitic c=20f
xw_iout0    iout0    vss cparasitic c=20f
xw_iout1    iout1    vss cparasitic c=20f
xw_iout2    iout2    vss cparasitic c=20f
xw_iout3    iout3    vss cparasitic c=20f

.ends mulref_core
