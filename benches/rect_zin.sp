* rect_zin: rectifier driven by a sine of {vrf_pk} at RFIN, VSTORE held at {vdd}
* ---------------------------------------------------------------------------
* rect_zin.sp   large-signal input impedance for the match design
* ---------------------------------------------------------------------------
.include spice/rectifier_wells.spice
.include benches/include/rf_port.spice

.param vrf_pk = 0.77
.csparam f_rf = {f_rf}
.csparam rs_port = {rs_port}

* stiff drive through a 1 ohm sense resistor, ten-cycle ramp
bdrive drive 0 v = {vrf_pk} * min(time * {f_rf} / 10, 1) * sin(2 * pi * {f_rf} * time)
rdrive drive rfin 1
vsense rfin rfrect 0
xrect rfrect vstore 0 n1 n2 n3 n4 n5 n6 n7 n8 n9 rectifier_wells
vstore vstore 0 {vdd}

.ic v(n1)={0.1*vdd} v(n2)={0.2*vdd} v(n3)={0.3*vdd} v(n4)={0.4*vdd} v(n5)={0.5*vdd}
+   v(n6)={0.6*vdd} v(n7)={0.7*vdd} v(n8)={0.8*vdd} v(n9)={0.9*vdd}

.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let rs = rs_port
let f = f_rf
wrdata port.txt rs f
save v(rfin) i(vsense) v(vstore) i(vstore) v(drive)
let period = 1 / f_rf
let tstop = 700 * period
let tmax = period / 50
tran $&tmax $&tstop 0 $&tmax
wrdata rect.txt v(rfin) i(vsense) v(vstore) i(vstore) v(drive)
.endc
.end
