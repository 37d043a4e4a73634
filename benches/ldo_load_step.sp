LDO load steps
*------------------------------------------------------------
* ldo_load_step.sp  VOUT through load steps with 1 us edges
*------------------------------------------------------------

.param ten   = 5u
.param tstep = 100u
.param edge  = 1u
.param thold = 40u
.param ilight = 5e-6
.param iheavy = 2e-5

* steps 0 -> light -> heavy -> light -> 0
.param t1 = 'tstep + edge'
.param t2 = 't1 + thold'
.param t3 = 't2 + edge'
.param t4 = 't3 + thold'
.param t5 = 't4 + edge'
.param t6 = 't5 + thold'
.param t7 = 't6 + edge'
.param tstop = 't7 + thold'

* storage node at the corner's voltage
vsup    vsup_src 0   {vdd}
rsup    vsup_src VSTORE 100
cstore  VSTORE 0     1n

* reference, bias
vref    vref_src 0   {vref}
rref    vref_src VREF 10k
xbias   VSTORE IB VSTORE VSTORE 0 bias

* enable after the bias has started
ven     en_src 0     pwl(0 0 {ten} 0 {ten+1u} {vdd})
ren     en_src EN    10k

* device under test and its loads
xldo    VSTORE VREF IB EN VOUT FB FB READY 0 ldo
iext    VOUT 0       pwl(0 0 {tstep} 0 {t1} {ilight} {t2} {ilight} {t3} {iheavy} {t4} {iheavy} {t5} {ilight} {t6} {ilight} {t7} 0)
cready  READY 0      20f

* EN is low at t = 0, so the output is discharged: without this the operating
* point can land on a false state (VOUT at -4 V at tt, 1.45 V)
.ic v(VOUT)=0 v(FB)=0

* 10 ns at most: the READY latch resolves within one step otherwise
.tran 5n {tstop} 0 10n
.csparam tstep = {tstep}
.csparam tstop = {tstop}

.control
set num_threads=1
save v(vout) v(ready)
run
let tsettled = tstep - 10e-6
meas tran vout_before_v avg v(vout) from=$&tsettled to=$&tstep
meas tran vout_min_v min v(vout) from=$&tsettled to=$&tstop
meas tran vout_max_v max v(vout) from=$&tsettled to=$&tstop
meas tran ready_min_v min v(ready) from=$&tsettled to=$&tstop
echo vout_before_v = $&vout_before_v
echo vout_v = $&vout_min_v
echo vout_v = $&vout_max_v
echo ready_min_v = $&ready_min_v
.endc
.end
