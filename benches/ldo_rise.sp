LDO rising store
*------------------------------------------------------------
* ldo_rise.sp  VOUT as the store rises at 0.1 V/us and 10 mV/us
*------------------------------------------------------------

.param iload = 5e-6
.param vlow  = 1.45
.param vhigh = 1.75
.param ten   = 5u
.param tfast = 100u
.param dfast = 3u
.param thold = 50u
.param dfall = 30u
.param dslow = 30u

* phases: fast rise, hold, fall back at 10 mV/us, hold, slow rise, hold
.param tf1 = 'tfast + dfast'
.param tf2 = 'tf1 + thold'
.param tf3 = 'tf2 + dfall'
.param ts0 = 'tf3 + thold'
.param ts1 = 'ts0 + dslow'
.param tstop = 'ts1 + thold'

* storage node charged by the rectifier's surplus
vsup    vsup_src 0   pwl(0 {vlow} {tfast} {vlow} {tf1} {vhigh} {tf2} {vhigh} {tf3} {vlow} {ts0} {vlow} {ts1} {vhigh})
rsup    vsup_src VSTORE 100
cstore  VSTORE 0     1n

* reference, bias
vref    vref_src 0   {vref}
rref    vref_src VREF 10k
xbias   VSTORE IB VSTORE VSTORE 0 bias

* enable follows the storage node, as the POR output does
ven     en_src 0     pwl(0 0 {ten} 0 {ten+1u} {vlow} {tfast} {vlow} {tf1} {vhigh} {tf2} {vhigh} {tf3} {vlow} {ts0} {vlow} {ts1} {vhigh})
ren     en_src EN    10k

* device under test and its loads
xldo    VSTORE VREF IB EN VOUT FB FB READY 0 ldo
* the load as a resistor: a current sink would pull VOUT below ground before
* the start
rload   VOUT 0       {1.2/max(iload, 1e-12)}
cready  READY 0      20f

* EN is low at t = 0, so the output is discharged: without this the operating
* point can land on a false state (VOUT at -4 V at tt, 1.45 V)
.ic v(VOUT)=0 v(FB)=0

* 10 ns at most: the READY latch resolves within one step otherwise
.tran 5n {tstop} 0 10n
.csparam tfast = {tfast}
.csparam tf2 = {tf2}
.csparam ts0 = {ts0}
.csparam tstop = {tstop}
.csparam vlow = {vlow}
.csparam vhigh = {vhigh}
.csparam dfast = {dfast}

.control
set num_threads=1
save v(vout) v(vstore) v(ready)
run
let tsettled = tfast - 10e-6
meas tran vout_before_v avg v(vout) from=$&tsettled to=$&tfast
meas tran vout_min_v min v(vout) from=$&tsettled to=$&tstop
meas tran vout_max_v max v(vout) from=$&tsettled to=$&tstop
meas tran fast_max_v max v(vout) from=$&tfast to=$&tf2
meas tran slow_max_v max v(vout) from=$&ts0 to=$&tstop
meas tran ready_min_v min v(ready) from=$&tsettled to=$&tstop
echo vout_before_v = $&vout_before_v
echo vout_v = $&vout_min_v
echo vout_v = $&vout_max_v
echo fast_max_v = $&fast_max_v
echo slow_max_v = $&slow_max_v
echo ready_min_v = $&ready_min_v
* the fast rise's slope, which make rise-slopes sets through dfast
let fast_slope_mv_us = 1e-3 * (vhigh - vlow) / dfast
echo fast_slope_mv_us = $&fast_slope_mv_us
.endc
.end
