* ---------------------------------------------------------------------------
* rect_drive.spice   port, held storage node and run of the rectifier benches
* ---------------------------------------------------------------------------
* The deck that includes this defines rectifier_under_test and prf_dbm.
.csparam f_rf = {f_rf}
.csparam rs_port = {rs_port}
.csparam from_presets = {from_presets}

* port, match and pad
xport rfin 0 rf_port prf_dbm={prf_dbm}
vsense rfin rfrect 0

* device under test: storage node held by the bench
xrect rfrect vstore 0 n1 n2 n3 n4 n5 n6 n7 n8 n9 rectifier_under_test
vstore vstore 0 {vdd}

* stage nodes near their steady state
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
save v(rfin) i(vsense) v(vstore) i(vstore) v(xport.open)
let period = 1 / f_rf
let tstop = 700 * period
let tmax = period / 50
* uic: at some powers and store voltages (the model's grid) the operating
* point under these presets sent gear's step to its floor within the first
* cycles; starting from the presets themselves does not, and rect_eff at tt
* gives the same figures either way. The model bench runs a point again from
* the operating point (from_presets = 0) where the start from the presets
* meets the same floor, as one point of a faulty layout's grid did.
if from_presets
  tran $&tmax $&tstop 0 $&tmax uic
else
  tran $&tmax $&tstop 0 $&tmax
end
wrdata rect.txt v(rfin) i(vsense) v(vstore) i(vstore) v(xport.open)
.endc
