LDO READY window
*------------------------------------------------------------
* ready_window.sp  READY as VOUT is driven out of its window
*------------------------------------------------------------

.param ten   = 5u
.param tover = 100u
.param dover = 20u
.param tpull = 160u
.param dpull = 20u
.param tstop = 220u
.param rover = 100
.param rpull = 20k

* storage node at the corner's voltage, stiff enough for the overload
vsup    vsup_src 0   {vdd}
rsup    vsup_src VSTORE 1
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
rload   VOUT 0       240k
cready  READY 0      20f

* out of the window both ways: a 100 ohm overload switched on for 20 us, then a
* pull-up through 20 kohm from the store's voltage, each with 1 us edges
vover   over_ctl 0   pwl(0 0 {tover} 0 {tover+1u} 1 {tover+dover} 1 {tover+dover+1u} 0)
sover   VOUT 0 over_ctl 0 overload
.model  overload sw vt=0.5 vh=0.1 ron={rover} roff=1e12
vpull   pull_src 0   pwl(0 1.2 {tpull} 1.2 {tpull+1u} {vdd} {tpull+dpull} {vdd} {tpull+dpull+1u} 1.2)
rpull   pull_src VOUT {rpull}

* EN is low at t = 0, so the output is discharged: without this the operating
* point can land on a false state
.ic v(VOUT)=0 v(FB)=0

* 10 ns at most: the READY latch resolves within one step otherwise
.tran 5n {tstop} 0 10n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(ready) v(vstore)
run
wrdata ready_window.txt v(vout) v(ready) v(vstore)
.endc
.end
