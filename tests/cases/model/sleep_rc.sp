mulref model bench wake figure on a first-order recovery
* =============================================================================
* sleep_rc.sp  -  known wake time for the model bench's parser
* =============================================================================

* The output recovers through 1 MOhm into 1 pF (tau = 1 us) from the fall of
* pd, so it is within 1% of its final value ln(100) tau = 4.605 us later.
vpd pd 0 pwl(0 1.2 1u 1.2 1.002u 0)
vout out_source 0 pwl(0 0 1u 0 1.002u 1)
rout out_source out 1meg
cout out 0 1p

.control
tran 5n 10u
meas tran t_fall when v(pd)=0.6 fall=1
meas tran t_back when v(out)=0.99 rise=1
let wake_us = (t_back - t_fall) * 1e6
print wake_us
.endc
.end
