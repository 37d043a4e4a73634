* hot_start: power core on 1 nF charged from 0 V by {ifeed}, 5 uA on VOUT
* ---------------------------------------------------------------------------
* hot_start.sp   VSTORE's peak in a start fed hard, the bias free
* ---------------------------------------------------------------------------
* The rectifier gives about 100 uA at +3 dBm; 1 mA stands for a stronger field.
* Every node starts at 0 V and nothing is forced, so the bias's start-up latch
* finds its own state while the store races past the limiter's knee. Maximum
* step 10 ns, as in cold_start.
.include spice/power_core.spice
.include benches/include/storage.spice

.param ifeed = 100u

ifeed 0 vstore dc 0 pwl(0 0 1u {ifeed})
xcore vstore vref vout ready en 0 power_core
xstore vstore 0 storage
rload vout 0 240k
cready ready 0 50f
vrefsrc vrefin 0 {vref}
rref vrefin vref 10k

.control
set num_threads=1
save v(vout) v(vstore) v(en) v(ready)
tran 10n 150u 0 10n uic
meas tran peak max v(vstore)
meas tran vstore_end avg v(vstore) from=140u to=150u
meas tran vout_end avg v(vout) from=140u to=150u
echo vstore_peak_v = $&peak
echo vstore_end_v = $&vstore_end
echo vout_end_v = $&vout_end
.endc
.end
