mulref start-up of the reference and the CTAT loop
* =============================================================================
* startup.sp  -  reference and CTAT loop start-up from a supply ramp
* =============================================================================

.param ramp     = 1u
.param ctatzero = 0

* -----------------------------------------------------------------------------
* Supply ramp
* -----------------------------------------------------------------------------

* With ctatzero = 1 the supply is already up at the start of the run.
vsup   supply 0 pwl(0 {vdd*ctatzero} {ramp} {vdd})
rsup   supply vdd 10

* The reference has its own supply branch, so that its current can be read.
vmeter vdd vdd_ref 0

* -----------------------------------------------------------------------------
* Reference, CTAT loop and their loads
* -----------------------------------------------------------------------------

xref   vdd_ref 0 vbp_ref started pd mulref_ref
xctat  vdd 0 vbp_ref started vbp_dac pd mulref_ctat

* Power-down line held low (awake) through 1 kOhm
rpd    pd 0 1k

* Every DAC unit conducts into the sum diode's voltage, with its gate pin on
* vbp_dac as in the top cell. The output and replica units are held off with
* their gates (vbp_t and vbp_s0 to vbp_s3) at vdd.
xarray vdd vbp_dac vdd dfix sum sum sum sum sum sum sum
+      sum sum sum sum sum sum sum sum sum sum sum sum sum sum sum sum
+      vdd vdd vdd vdd mulref_array
vfix   dfix 0 0.45
vsum   sum  0 0.45

* Comparator enabled, as during calibration, with the ramp held at 0 V
xcmp   vdd 0 vbp_ref ramp cal_en cmp mulref_cmp
rcal   vdd cal_en 1k
rramp  ramp 0 1k
xw_cmp cmp 0 cparasitic c=5f

* -----------------------------------------------------------------------------
* CTAT loop held at zero current
* -----------------------------------------------------------------------------

* The operating point holds Mc off and the top of R_2 at 0 V while the
* reference runs, and the transient releases both.
.if (ctatzero == 1)
.ic v(xctat.vbp_c)={vdd} v(xctat.x)=0
.endif

* -----------------------------------------------------------------------------
* Run and figures
* -----------------------------------------------------------------------------
* start_us runs from the supply crossing 1.08 V, or from the start of the run
* with ctatzero = 1, to the last time the current of the 30 fixed DAC units is
* outside 1% of its value at the end of the run. A current that is already
* inside the band at the crossing gives 0.

.csparam t_cross = {(1 - ctatzero)*ramp*min(1, 1.08/vdd)}
.csparam t_stop  = {(1 - ctatzero)*ramp + 10u}
.csparam t_max   = {min(ramp/200, 50n)}

.control
set num_threads=1
save i(vfix) i(vmeter)
+    @n.xref.xmkick.nsg13_lv_pmos[ids]
+    @n.xref.xmpull.nsg13_lv_pmos[ids]
+    @n.xref.xmsense.nsg13_lv_pmos[ids]
+    @n.xctat.xmc.nsg13_lv_pmos[ids]
+    @n.xctat.xmdac.nsg13_lv_pmos[ids]
tran 1n $&t_stop 0 $&t_max

let ifix     = i(vfix)
let last     = length(ifix) - 1
let final    = ifix[last]
let ictat    = abs(@n.xctat.xmc.nsg13_lv_pmos[ids])
let ictat_ua = ictat[last] / 1u

* A reference that has not started leaves the DAC line far below 3 nA a unit,
* and a CTAT loop left at zero current far below 50 nA in Mc. The band means
* nothing then, so the whole run after the crossing is reported.
if final < 90n
  echo "DAC line did not start"
  let start_us = (t_stop - t_cross) / 1u
else
  if ictat_ua < 0.05
    echo "CTAT loop did not start"
    let start_us = (t_stop - t_cross) / 1u
  else
    let error = abs(ifix / final - 1)
    meas tran t_settle when error=0.01 cross=last
    let late     = (t_settle - t_cross) / 1u
    let start_us = (late + abs(late)) / 2
  end
end

let istart    = abs(@n.xref.xmkick.nsg13_lv_pmos[ids])
+             + abs(@n.xref.xmpull.nsg13_lv_pmos[ids])
+             + abs(@n.xref.xmsense.nsg13_lv_pmos[ids])
let idac      = abs(@n.xctat.xmdac.nsg13_lv_pmos[ids])
let istart_na = istart[last] / 1n
let iref_ua   = i(vmeter)[last] / 1u
let idac_ua   = idac[last] / 1u
let unit_na   = final / 30 / 1n
print start_us istart_na iref_ua ictat_ua idac_ua unit_na
.endc

.end
