* ============================================================================
* calibrate_cosim.inc  -  whole circuit with the SAR's RTL in d_cosim
* ============================================================================

* The analog core is on transistors and the SAR runs as its RTL in Icarus
* through XSPICE d_cosim. Kit buffers drive the SAR's outputs and load its
* inputs, so every analog block still sees a CMOS pin. The SAR's own supply
* current is not simulated here.

.subckt mulref_cosim vdd vss clk rst_n sleep
+ ratio0_0 ratio0_1 ratio1_0 ratio1_1 ratio2_0 ratio2_1 ratio3_0 ratio3_1
+ iout0 iout1 iout2 iout3 ready trim0 trim1 trim2 trim3 trim4 trim5

xcore vdd vss ramp_rst cal_en cmp trim0 trim1 trim2 trim3 trim4 trim5
+     ratio0_0 ratio0_1 ratio1_0 ratio1_1 ratio2_0 ratio2_1 ratio3_0 ratio3_1
+     iout0 iout1 iout2 iout3 pd mulref_core

* Input pins
xpin_clk   clk_in   clk   vdd vss sg13g2_buf_1
xpin_rst_n rst_n_in rst_n vdd vss sg13g2_buf_1
xpin_sleep sleep_in sleep vdd vss sg13g2_buf_1
xpin_cmp   cmp_in   cmp   vdd vss sg13g2_buf_1

aread [clk_in rst_n_in sleep_in cmp_in] [clk_d rst_n_d sleep_d cmp_d] sar_read
.model sar_read adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)

* SAR RTL
asar [clk_d rst_n_d sleep_d cmp_d] [ramp_rst_d cal_en_d pd_d ready_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] sar_rtl
.model sar_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/mulref_sar_cosim.vvp"] delay=100p

adrive [ramp_rst_d cal_en_d pd_d ready_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+      [ramp_rst_a cal_en_a pd_a ready_a trim5_a trim4_a trim3_a trim2_a trim1_a trim0_a] sar_drive
.model sar_drive dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* Output pins
xout_ramp_rst ramp_rst ramp_rst_a vdd vss sg13g2_buf_1
xout_cal_en   cal_en   cal_en_a   vdd vss sg13g2_buf_1
xout_pd       pd       pd_a       vdd vss sg13g2_buf_1
xout_ready    ready    ready_a    vdd vss sg13g2_buf_1
xout_trim0    trim0    trim0_a    vdd vss sg13g2_buf_1
xout_trim1    trim1    trim1_a    vdd vss sg13g2_buf_1
xout_trim2    trim2    trim2_a    vdd vss sg13g2_buf_1
xout_trim3    trim3    trim3_a    vdd vss sg13g2_buf_1
xout_trim4    trim4    trim4_a    vdd vss sg13g2_buf_1
xout_trim5    trim5    trim5_a    vdd vss sg13g2_buf_1

xwires vss clk rst_n sleep cmp ramp_rst cal_en pd trim0 trim1 trim2 trim3 trim4 trim5 mulref_sar_wires

.ends mulref_cosim
