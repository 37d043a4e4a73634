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

* stage and storage presets: optran ignores .ic, so each node is held at its
* start value while time is zero and released at the first step
bpre1 xh.n1 0 i = (time <= 0) ? (v(xh.n1) - 0.1 * {vstart}) : 0
bpre2 xh.n2 0 i = (time <= 0) ? (v(xh.n2) - 0.2 * {vstart}) : 0
bpre3 xh.n3 0 i = (time <= 0) ? (v(xh.n3) - 0.3 * {vstart}) : 0
bpre4 xh.n4 0 i = (time <= 0) ? (v(xh.n4) - 0.4 * {vstart}) : 0
bpre5 xh.n5 0 i = (time <= 0) ? (v(xh.n5) - 0.5 * {vstart}) : 0
bpre6 xh.n6 0 i = (time <= 0) ? (v(xh.n6) - 0.6 * {vstart}) : 0
bpre7 xh.n7 0 i = (time <= 0) ? (v(xh.n7) - 0.7 * {vstart}) : 0
bpre8 xh.n8 0 i = (time <= 0) ? (v(xh.n8) - 0.8 * {vstart}) : 0
bpre9 xh.n9 0 i = (time <= 0) ? (v(xh.n9) - 0.9 * {vstart}) : 0
bstore xstore.top 0 i = (time <= 0) ? (v(xstore.top) - {vstart}) : 0

.options method=gear
.control
set num_threads=1

* operating point by pseudo-transient only: direct and gmin-stepped solutions
* overflow inside res_xhigh_po at ss_cold from 1.9 V; 50 ns steps, as surplus
optran 0 0 0 50n 150u 40u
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
