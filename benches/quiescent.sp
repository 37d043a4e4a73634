* quiescent: current drawn from VSTORE held at {vdd}, RF port terminated, no external load
* ---------------------------------------------------------------------------
* quiescent.sp   idle current of the whole harvester from a transient
* ---------------------------------------------------------------------------
* Taken from a transient, not the operating point, because a failed operating
* point falls back to a transient one and can leave the POR latch undecided.
.include spice/rectifier_wells.spice
.include spice/power_core.spice
.include spice/harvester.spice
.include benches/include/rf_port.spice

* port with its source switched off: 50 ohm and the match terminate RFIN
xport rfin 0 rf_port prf_dbm=-300
xh rfin vstore vref vout ready 0 harvester
cready ready 0 50f
vhold vstore 0 {vdd}
vrefsrc vrefin 0 {vref}
rref vrefin vref 10k

.control
set num_threads=1

* operating point by pseudo-transient only: the supplies ramp up over 40 us and
* the core starts as it would on the chip; direct and gmin-stepped solutions
* land on false states of res_xhigh_po; 50 ns steps, as surplus
optran 0 0 0 50n 150u 40u
save i(vhold) v(vout) v(xh.en) v(vstore)
tran 10n 40u 0 20n
meas tran idraw avg i(vhold) from=20u to=40u
meas tran vout_end find v(vout) at=40u
meas tran en_end find v(xh.en) at=40u
meas tran vstore_end find v(vstore) at=40u
let iq_ua = -idraw * 1e6

* no figure unless the LDO runs and regulates: a core held off draws less
let running = (vout_end ge 1.14) and (vout_end le 1.26) and (en_end ge 0.9 * vstore_end)
if running
  echo iq_ua = $&iq_ua
else
  echo iq_ua = nan
end
echo vout_end_v = $&vout_end
echo en_end_v = $&en_end
.endc
.end
