* core_ramp: power core with 5 uA on VOUT while VSTORE is ramped from 0 V to {vtop} and back
* ---------------------------------------------------------------------------
* core_ramp.sp   the core's draw on VSTORE, POR points, LDO dropout
* ---------------------------------------------------------------------------
* A run of the model bench. The ramp takes 1 ms each way, so the
* displacement current of the core's capacitance on VSTORE (tens of pF)
* stays near 0.1 uA against a draw of some microamperes.
.include spice/power_core.spice

.param vtop = 1.95
.param tramp = 1m
.csparam tramp = {tramp}

vstore vstore 0 pwl(0 0 {tramp} {vtop} {2*tramp} 0)
xcore vstore vref vout ready en 0 power_core
rload vout 0 240k
cready ready 0 50f
vrefsrc vrefin 0 {vref}
rref vrefin vref 10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vstore) i(vstore) v(vout) v(en) v(ready)
let tstop = 2 * tramp
tran 100n $&tstop 0 100n uic
wrdata core_ramp.txt v(vstore) i(vstore) v(vout) v(en)
.endc
.end
