* brownout: READY against VOUT as VSTORE falls from {vdd} with RF removed, 5 uA load
* ---------------------------------------------------------------------------
* brownout.sp   READY low whenever VOUT is out of its window
* ---------------------------------------------------------------------------
.include spice/power_core.spice
.include benches/include/storage.spice

xcore vstore vref vout ready en 0 power_core
xstore vstore 0 storage
rload vout 0 240k
cready ready 0 50f
vrefsrc vrefin 0 {vref}
rref vrefin vref 10k

* guess for the LDO output: res_xhigh_po can otherwise lead the operating point to a false solution of hundreds of volts
.nodeset v(vout)=1.2

.ic v(vstore)={vdd} v(xstore.top)={vdd} v(xstore.mid)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(vstore) v(en) v(ready)
* 10 ns at most, as in every bench where the READY latch switches: at 20 ns
* ngspice can land it in its other state (failure log, LDO)
tran 10n 150u 0 10n
wrdata brownout.txt v(vout) v(vstore) v(en) v(ready)
.endc
.end
