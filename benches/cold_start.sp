* cold_start: power core on 1 nF charged from 0 V by a DC current of {ifeed}, 5 uA load on VOUT
* ---------------------------------------------------------------------------
* cold_start.sp   start through bias, POR release and LDO start, no RF
* ---------------------------------------------------------------------------
* The rectifier is replaced by a DC current of about its output at 1.5 V and
* ss_cold, ramped in over 1 us, and every node starts at 0 V. This runs every
* corner in seconds where the 915 MHz run through release would be too long.
* Maximum step 10 ns, as in the line and start benches: at 20 ns the READY
* latch could land high at release (ff_hot), which is not the circuit's state.
.include spice/power_core.spice
.include benches/include/storage.spice

.param ifeed = 10u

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
save v(vout) v(vstore) v(en) v(ready)
tran 10n 300u 0 10n uic
wrdata cold_start.txt v(vout) v(vstore) v(en) v(ready)
.endc
.end
