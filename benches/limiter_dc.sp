* ======================================================================
* limiter_dc.sp  limiter current against storage voltage
* ======================================================================
* A slow ramp, not a DC sweep: the bias's start-up latch has a third,
* unstable state (RUNNING half way, its injector half on, IB up to 1.7x)
* that a DC sweep lands on at some points, and in it the limiter stays off.
* The operating point at 1.2 V is a pseudo-transient one (the source ramps up
* from 0 V as on the chip), and the ramp from there follows the state the
* chip is in. At 0.2 mV/us the capacitive current (10 pF of CDEGEN, mostly)
* is about 2 nA, 0.2% of the onset's 1 uA.

.param vbegin = 1.2
.param vend   = 2.0
.param tramp  = 4m

* storage source, 0.1 ohm
vstore  supply 0        pwl(0 {vbegin} {tramp} {vend})
rsource supply sense    0.1
vsense  sense VSTORE    0

* bias ahead of the sense, its other outputs into the supply
xbias   supply supply supply IB 0 bias

xlimiter VSTORE IB 0 limiter

.tran 1u {tramp}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
optran 0 0 0 10n 60u 40u
save VSTORE vsense#branch
run
let ilimit = i(vsense)
wrdata limiter_dc.txt v(VSTORE) ilimit
meas tran onset find v(VSTORE) when ilimit=1u
let onset_v = onset
meas tran i_1v6_a find ilimit when v(VSTORE)=1.6
let i_1v6_ua = i_1v6_a * 1e6
meas tran i_1v5_a find ilimit when v(VSTORE)=1.5
let i_1v5_ua = i_1v5_a * 1e6

* travel reads 999 where 2 mA is never reached
let travel_mv = 999
if vecmax(ilimit) ge 2m
  meas tran v_2ma_v find v(VSTORE) when ilimit=2m
  let travel_mv = (v_2ma_v - onset_v) * 1000
end

echo onset_v = $&onset_v
echo travel_mv = $&travel_mv
echo i_1v6_ua = $&i_1v6_ua
echo i_1v5_ua = $&i_1v5_ua
.endc
.end
