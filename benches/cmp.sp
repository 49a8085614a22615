mulref ramp comparator threshold, delay, offset and supply current
* =============================================================================
* cmp.sp  -  comparator threshold, delay, offset and supply current
* =============================================================================

* -----------------------------------------------------------------------------
* Timing
* -----------------------------------------------------------------------------

.param t_supply   = 1u
.param t_enable   = 5u
.param t_fast     = 9u
.param t_fast_end = 11u
.param t_slow     = 11.5u
.param t_slow_end = 18.5u
.param t_disable  = 19u
.param t_stop     = 26u
.param edge       = 2n
.param fall       = 20n

* The fast ramp has the trimmed slope, 0.5 V in 1.6 us, and the slow ramp is
* four times slower. Enable kicks vbp_ref through the threshold mirrors, so the
* tap is given 4 us to settle, close to the first crossing of a calibration.
.param slope      = {0.5/1.6u}
.param v_fast     = {slope*(t_fast_end-t_fast)}
.param v_slow     = {slope/4*(t_slow_end-t_slow)}

* -----------------------------------------------------------------------------
* Supply, reference and comparator
* -----------------------------------------------------------------------------

vdd    vdd 0 pwl(0 0 {t_supply} {vdd})
vi_cmp vdd vdd_cmp 0

xref   vdd 0 vbp_ref started pd mulref_ref
rpd    pd 0 1k
xdut   vdd_cmp 0 vbp_ref ramp cal_en cmp mulref_cmp

* Load: the first synchroniser flip-flop of the SAR
xsync  sync_q sync_qn sync_clk cmp sync_rb vdd 0 sg13g2_dfrbp_1
vclk   sync_clk 0 0
vrb    sync_rb vdd 0

* Wire loads
xw_ref  vbp_ref 0 cparasitic c=20f
xw_ramp ramp    0 cparasitic c=20f
xw_cmp  cmp     0 cparasitic c=10f

* -----------------------------------------------------------------------------
* Stimulus through 1 kOhm
* -----------------------------------------------------------------------------

ven    en_src 0 pwl(0 0 {t_enable} 0 {t_enable+edge} {vdd}
+                   {t_disable} {vdd} {t_disable+edge} 0)
ren    en_src cal_en 1k

vramp  ramp_src 0 pwl(0 0 {t_fast} 0 {t_fast_end} {v_fast} {t_fast_end+fall} 0
+                     {t_slow} 0 {t_slow_end} {v_slow} {t_slow_end+fall} 0)
rramp  ramp_src ramp 1k

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------

.save v(ramp) v(xdut.tap) v(cmp) v(xdut.tail) i(vi_cmp)
.save @n.xdut.xmtail.nsg13_lv_pmos[ids]
.tran 1n {t_stop} 0 2n

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

* Threshold, settled, ramp at 0 V
.meas tran vth_avg avg v(xdut.tap) from='t_fast-0.3u' to='t_fast'
.meas tran vth_mv  param='vth_avg*1e3'

* Fast ramp at the trimmed slope
.meas tran t_cross_fast when v(ramp)=v(xdut.tap) rise=1 td=t_fast
.meas tran t_flip_fast  when v(cmp)='vdd/2' rise=1 td=t_fast
.meas tran ramp_fast    find v(ramp)     when v(cmp)='vdd/2' rise=1 td=t_fast
.meas tran tap_fast     find v(xdut.tap) when v(cmp)='vdd/2' rise=1 td=t_fast
.meas tran delay_ns     param='(t_flip_fast-t_cross_fast)*1e9'

* Tail current and the drop across the tail device at the crossing
.meas tran itail        find @n.xdut.xmtail.nsg13_lv_pmos[ids] when v(ramp)=v(xdut.tap) rise=1 td=t_fast
.meas tran tail_node    find v(xdut.tail) when v(ramp)=v(xdut.tap) rise=1 td=t_fast
.meas tran itail_ua         param='abs(itail)*1e6'
.meas tran tail_headroom_mv param='(vdd-tail_node)*1e3'

* Slow ramp
.meas tran ramp_slow    find v(ramp)     when v(cmp)='vdd/2' rise=1 td=t_slow
.meas tran tap_slow     find v(xdut.tap) when v(cmp)='vdd/2' rise=1 td=t_slow

* The integrating delay grows as the square root of 1/slope, so the overshoot
* at the flip is offset + k*sqrt(slope). Two slopes 4 apart solve for the offset.
.meas tran offset_mv param='(2*(ramp_slow-tap_slow)-(ramp_fast-tap_fast))*1e3'

* Supply current with the ramp held at 0 V, with the ramp above the tap (the
* most that the cell draws while enabled), and 5 us after disable
.meas tran iq_avg    avg i(vi_cmp) from='t_enable+3u' to='t_fast-50n'
.meas tran iflip_avg avg i(vi_cmp) from='t_fast_end-0.2u' to='t_fast_end'
.meas tran ioff_avg  avg i(vi_cmp) from='t_disable+5u' to='t_disable+7u'
.meas tran iq_ua     param='iq_avg*1e6'
.meas tran iflip_ua  param='iflip_avg*1e6'
.meas tran ioff_na   param='ioff_avg*1e9'

.end
