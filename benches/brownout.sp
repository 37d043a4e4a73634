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

* storage preset: optran ignores .ic, so the capacitor is held at {vdd} while
* time is zero and released at the first step
bstore xstore.top 0 i = (time <= 0) ? (v(xstore.top) - {vdd}) : 0

.control
set num_threads=1

* operating point by pseudo-transient only, as surplus and regulation: at ss and
* 70 C gmin stepping overflowed inside res_xhigh_po (crossing table); 50 ns
* steps, as surplus
optran 0 0 0 50n 150u 40u
set wr_singlescale
set wr_vecnames
save v(vout) v(vstore) v(en) v(ready)
* 10 ns at most, as in every bench where the READY latch switches: at 20 ns
* ngspice can land it in its other state (failure log, LDO)
tran 10n 150u 0 10n
wrdata brownout.txt v(vout) v(vstore) v(en) v(ready)
.endc
.end
