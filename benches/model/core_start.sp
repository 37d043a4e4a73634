* core_start: power core on the 1 nF store charged from 0 V by {ifeed}, 5 uA load on VOUT
* ---------------------------------------------------------------------------
* core_start.sp   the LDO's start after release, on transistors
* ---------------------------------------------------------------------------
* A run of the model bench, which sets ifeed to the fitted rectifier's net
* current at the POR's release point and tstop past release by the LDO's
* start and a hold. As in cold_start, every node starts at 0 V and the
* maximum step is 10 ns.
.include spice/power_core.spice
.include benches/include/storage.spice

.param ifeed = 10u
.param tstop = 300u
.csparam tstop = {tstop}

ifeed 0 vstore dc 0 pwl(0 0 1u {ifeed})
xcore vstore vref vout ready en 0 power_core
xstore vstore 0 storage
rload vout 0 240k
cready ready 0 50f
vrefsrc vrefin 0 {vref}
rref vrefin vref 10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(vstore) v(en)
tran 10n $&tstop 0 10n uic
wrdata core_start.txt v(vout) v(vstore) v(en)
.endc
.end
