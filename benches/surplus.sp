* surplus: rectifier current minus the core's draw at -10 dBm, 5 uA load, VSTORE held at {vdd}
* ---------------------------------------------------------------------------
* surplus.sp   rectifier and power core apart, each through its own sense
* ---------------------------------------------------------------------------
.include spice/rectifier_wells.spice
.include spice/power_core.spice
.include benches/include/rf_port.spice

.param prf_dbm = -10
.csparam f_rf = {f_rf}

* port, rectifier and its sense
xport rfin 0 rf_port prf_dbm={prf_dbm}
xrect rfin vrect 0 n1 n2 n3 n4 n5 n6 n7 n8 n9 rectifier_wells
vrect vrect vstore 0

* power core, its sense and the 5 uA load
vcore vstore vcorein 0
xcore vcorein vref vout ready en 0 power_core
rload vout 0 240k
cready ready 0 50f

* storage node held, reference through its source resistance
vhold vstore 0 {vdd}
vrefsrc vrefin 0 {vref}
rref vrefin vref 10k

* stage presets: the operating point is a pseudo-transient one (optran below),
* which ignores .ic, so each stage node is held at its share of VSTORE while
* time is zero and released at the first step, as .ic would do
bpre1 n1 0 i = (time <= 0) ? (v(n1) - 0.1 * v(vstore)) : 0
bpre2 n2 0 i = (time <= 0) ? (v(n2) - 0.2 * v(vstore)) : 0
bpre3 n3 0 i = (time <= 0) ? (v(n3) - 0.3 * v(vstore)) : 0
bpre4 n4 0 i = (time <= 0) ? (v(n4) - 0.4 * v(vstore)) : 0
bpre5 n5 0 i = (time <= 0) ? (v(n5) - 0.5 * v(vstore)) : 0
bpre6 n6 0 i = (time <= 0) ? (v(n6) - 0.6 * v(vstore)) : 0
bpre7 n7 0 i = (time <= 0) ? (v(n7) - 0.7 * v(vstore)) : 0
bpre8 n8 0 i = (time <= 0) ? (v(n8) - 0.8 * v(vstore)) : 0
bpre9 n9 0 i = (time <= 0) ? (v(n9) - 0.9 * v(vstore)) : 0

.options method=gear
.control
set num_threads=1

* operating point by pseudo-transient only: the supplies ramp up over 40 us and
* the core starts as it would on the chip; direct and gmin-stepped solutions
* land on false states of res_xhigh_po in mismatch samples. 50 ns steps: at
* 10 ns it took a quarter of the run for the same figures (failure log, Run time)
optran 0 0 0 50n 150u 40u
set wr_singlescale
set wr_vecnames
let f = f_rf
wrdata port.txt f
save i(vrect) i(vcore) v(vout) v(en) v(vstore)
let period = 1 / f_rf
let tstop = 700 * period
let tmax = period / 50
tran $&tmax $&tstop 0 $&tmax
wrdata surplus.txt i(vrect) i(vcore) v(vout) v(en) v(vstore)
.endc
.end
