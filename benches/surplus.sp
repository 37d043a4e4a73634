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

* guess for the LDO output: res_xhigh_po can otherwise lead the operating point to a false solution of hundreds of volts
.nodeset v(vout)=1.2

.ic v(n1)={0.1*vdd} v(n2)={0.2*vdd} v(n3)={0.3*vdd} v(n4)={0.4*vdd} v(n5)={0.5*vdd}
+   v(n6)={0.6*vdd} v(n7)={0.7*vdd} v(n8)={0.8*vdd} v(n9)={0.9*vdd}

.options method=gear
.control
set num_threads=1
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
