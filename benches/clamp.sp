* clamp: limiter sink against rectifier current at +3 dBm, VSTORE held at {vdd}
* ---------------------------------------------------------------------------
* clamp.sp   limiter and rectifier apart, each through its own sense
* ---------------------------------------------------------------------------
.include spice/rectifier_wells.spice
.include benches/include/rf_port.spice

.param prf_dbm = 3
.csparam f_rf = {f_rf}

xport rfin 0 rf_port prf_dbm={prf_dbm}
xrect rfin vrect 0 n1 n2 n3 n4 n5 n6 n7 n8 n9 rectifier_wells
vrect vrect vstore 0

* limiter fed by the bias, the other bias outputs into their usual nodes
vlim vstore vlimin 0
xlimiter vlimin ib_lim 0 limiter
xbias vstore ib_ldo ib_por ib_lim 0 bias
vib_ldo ib_ldo 0 0.3
vib_por ib_por 0 0.3

* VSTORE held 0.15..0.3 V above the limiter's knee, so its loop runs out of
* range and the shunt sinks 8..33 mA over the corners; left to the rectifier,
* VSTORE would sit near the knee with about 0.1 mA in the shunt.
vhold vstore 0 {vdd}

.ic v(n1)={0.1*vdd} v(n2)={0.2*vdd} v(n3)={0.3*vdd} v(n4)={0.4*vdd} v(n5)={0.5*vdd}
+   v(n6)={0.6*vdd} v(n7)={0.7*vdd} v(n8)={0.8*vdd} v(n9)={0.9*vdd}

.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let f = f_rf
wrdata port.txt f
save i(vrect) i(vlim) v(vstore) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8) v(n9)
let period = 1 / f_rf
let tstop = 700 * period
let tmax = period / 50
tran $&tmax $&tstop 0 $&tmax
wrdata clamp.txt i(vrect) i(vlim) v(vstore) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8) v(n9)
.endc
.end
