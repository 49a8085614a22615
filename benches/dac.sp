mulref trim DAC span
* =============================================================================
* dac.sp  -  trim DAC span at codes 32, 0 and 63
* =============================================================================

* -----------------------------------------------------------------------------
* Supply and cells
* -----------------------------------------------------------------------------

vdd vdd 0 {vdd}

xref   vdd 0 vbp_ref started pd mulref_ref
xctat  vdd 0 vbp_ref started vbp_dac pd mulref_ctat

xarray vdd vbp_dac vbp_t dfix d0 d1 d2 d3 d4 d5 rep
+      u0_0 u0_1 u0_2 u0_3 u1_0 u1_1 u1_2 u1_3 u2_0 u2_1 u2_2 u2_3 u3_0 u3_1 u3_2 u3_3
+      vbp_s0 vbp_s1 vbp_s2 vbp_s3 mulref_array
xdac   vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 dfix d0 d1 d2 d3 d4 d5 vbp_t vbc
+      pd mulref_dac

* Outputs at 1x into 0.55 V
xout0  vdd 0 vbc ratio_low ratio_low u0_0 u0_1 u0_2 u0_3 iout0 vbp_t vbp_s0 ratio_low pd mulref_out
xout1  vdd 0 vbc ratio_low ratio_low u1_0 u1_1 u1_2 u1_3 iout1 vbp_t vbp_s1 ratio_low pd mulref_out
xout2  vdd 0 vbc ratio_low ratio_low u2_0 u2_1 u2_2 u2_3 iout2 vbp_t vbp_s2 ratio_low pd mulref_out
xout3  vdd 0 vbc ratio_low ratio_low u3_0 u3_1 u3_2 u3_3 iout3 vbp_t vbp_s3 ratio_low pd mulref_out
vload0 iout0 0 0.55
vload1 iout1 0 0.55
vload2 iout2 0 0.55
vload3 iout3 0 0.55
rratio ratio_src ratio_low 1k
rpd    pd 0 1k
vratio ratio_src 0 0

* The replica stays cut, as after calibration, so rep has no load. cal_en is
* low on the outputs too, which leaves units 1 to 3 behind their gate lines.

* Wire load of vbc. The array's nets take theirs from its extraction.
xw_bc   vbc     0 cparasitic c=40f

* -----------------------------------------------------------------------------
* Trim code 32, then 0 at 10 us, then 63 at 18 us, 2 ns edges through 1 kOhm
* -----------------------------------------------------------------------------

.param t_zero = 10u
.param t_full = 18u
.param edge   = 2n

vcode0 code0 0 pwl(0 0 {t_full} 0 {t_full+edge} {vdd})
vcode1 code1 0 pwl(0 0 {t_full} 0 {t_full+edge} {vdd})
vcode2 code2 0 pwl(0 0 {t_full} 0 {t_full+edge} {vdd})
vcode3 code3 0 pwl(0 0 {t_full} 0 {t_full+edge} {vdd})
vcode4 code4 0 pwl(0 0 {t_full} 0 {t_full+edge} {vdd})
vcode5 code5 0 pwl(0 {vdd} {t_zero} {vdd} {t_zero+edge} 0 {t_full} 0 {t_full+edge} {vdd})
rcode0 code0 trim0 1k
rcode1 code1 trim1 1k
rcode2 code2 trim2 1k
rcode3 code3 trim3 1k
rcode4 code4 trim4 1k
rcode5 code5 trim5 1k

* -----------------------------------------------------------------------------
* Run and figures
* -----------------------------------------------------------------------------
* The DAC current is taken as the delivered current of output 0 at 1x into
* 0.55 V, which is the DAC current times the fixed mirror ratios (1:2 into the
* four diode units, one unit out). Each code is held for about 8 us before it
* is sampled.

.control
set num_threads=1
save i(vload0)
tran 5n 26u 0 10n

meas tran i_code32 find i(vload0) at=9.9u
meas tran i_code0  find i(vload0) at=17.9u
meas tran i_code63 find i(vload0) at=25.9u

let i_code32_na   = i_code32 * 1e9
let i_code0_na    = i_code0 * 1e9
let i_code63_na   = i_code63 * 1e9
let span_down_pct = (1 - i_code0 / i_code32) * 100
let span_up_pct   = (i_code63 / i_code32 - 1) * 100
print i_code0_na i_code32_na i_code63_na span_down_pct span_up_pct
.endc

.end
