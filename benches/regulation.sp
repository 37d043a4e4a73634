* regulation: VOUT at -10 dBm and 5 uA, harvester on its storage capacitor from VSTORE = {vstart}
* ---------------------------------------------------------------------------
* regulation.sp   VOUT window from a settled start at vstart
* ---------------------------------------------------------------------------
* The window starts at t = 0 with VOUT already settled at its operating point,
* so a dip right after the start cannot fall outside it. Gear at T/30: the
* rectifier current reads 2.4% low, on the safe side for a VOUT window.
.include spice/rectifier_wells.spice
.include spice/power_core.spice
.include spice/harvester.spice
.include benches/include/rf_port.spice
.include benches/include/storage.spice

.param prf_dbm = -10
.param window_us = 5
.csparam f_rf = {f_rf}
.csparam window_us = {window_us}

xport rfin 0 rf_port prf_dbm={prf_dbm}
xh rfin vstore vref vout ready 0 harvester
xstore vstore 0 storage
rload vout 0 240k
cready ready 0 50f
vrefsrc vrefin 0 {vref}
rref vrefin vref 10k

* guess for the LDO output: res_xhigh_po can otherwise lead the operating point to a false solution of hundreds of volts
.nodeset v(vout)=1.2

.ic v(vstore)={vstart} v(xstore.top)={vstart} v(xstore.mid)={vstart}
+   v(xh.n1)={0.1*vstart} v(xh.n2)={0.2*vstart} v(xh.n3)={0.3*vstart} v(xh.n4)={0.4*vstart}
+   v(xh.n5)={0.5*vstart} v(xh.n6)={0.6*vstart} v(xh.n7)={0.7*vstart} v(xh.n8)={0.8*vstart}
+   v(xh.n9)={0.9*vstart}

.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(vstore) v(ready) v(xh.en)
let period = 1 / f_rf
let tstop = window_us * 1e-6
let tmax = period / 30
tran $&tmax $&tstop 0 $&tmax
wrdata regulation.txt v(vout) v(vstore) v(ready) v(xh.en)
.endc
.end
