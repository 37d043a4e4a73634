* startup: whole harvester from VSTORE = 1.38 V through POR release and the LDO start, -10 dBm, 5 uA
* ---------------------------------------------------------------------------
* startup.sp   main function of the harvester on transistors
* ---------------------------------------------------------------------------
* Starts just below the POR's release with the latch set to reset (EN low)
* and the stage nodes near their steady state, so that the 915 MHz run stays
* short. ENB is held high too: between the POR's fall and release points both
* of its states solve the operating point, and with EN alone held it once came
* up released. Gear at T/20 here (README, time step table): trap at T/20 gave the
* same VOUT but took 2340 s against 1258 s, and gear at T/30 took 1754 s.
* Gear's damping at T/20 reads the rectifier current about 17% low, which
* only makes the start harder: VOUT and the LDO's start time are the LDO's.
.include spice/rectifier_wells.spice
.include spice/power_core.spice
.include spice/harvester.spice
.include benches/include/rf_port.spice
.include benches/include/storage.spice

.param prf_dbm = -10
.param vbegin = 1.38
.param run_us = 42
.csparam f_rf = {f_rf}
.csparam run_us = {run_us}

xport rfin 0 rf_port prf_dbm={prf_dbm}
xh rfin vstore vref vout ready 0 harvester
xstore vstore 0 storage
rload vout 0 240k
cready ready 0 50f
vrefsrc vrefin 0 {vref}
rref vrefin vref 10k

.ic v(vstore)={vbegin} v(xstore.top)={vbegin} v(xstore.mid)={vbegin} v(vout)=0 v(xh.en)=0
+   v(xh.xcore.enb)={vbegin}
+   v(xh.n1)={0.1*vbegin} v(xh.n2)={0.2*vbegin} v(xh.n3)={0.3*vbegin} v(xh.n4)={0.4*vbegin}
+   v(xh.n5)={0.5*vbegin} v(xh.n6)={0.6*vbegin} v(xh.n7)={0.7*vbegin} v(xh.n8)={0.8*vbegin}
+   v(xh.n9)={0.9*vbegin}

.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(vstore) v(xh.en) v(ready)
let period = 1 / f_rf
let tstop = run_us * 1e-6
let tmax = period / 20
tran $&tmax $&tstop 0 $&tmax
wrdata startup.txt v(vout) v(vstore) v(xh.en) v(ready)
.endc
.end
