* ======================================================================
* limiter_dc.sp  limiter current against storage voltage
* ======================================================================

* storage source, 0.1 ohm
vstore  supply 0        {vdd}
rsource supply sense    0.1
vsense  sense VSTORE    0

* bias ahead of the sense, its other outputs into the supply
xbias   supply supply supply IB 0 bias

xlimiter VSTORE IB 0 limiter

.control
set num_threads=1
dc vstore 1.2 2.0 1m
let ilimit = i(vsense)
meas dc onset_v find v(VSTORE) when ilimit=1u
meas dc i_1v6_a find ilimit when v(VSTORE)=1.6
let i_1v6_ua = i_1v6_a * 1e6
meas dc i_1v5_a find ilimit when v(VSTORE)=1.5
let i_1v5_ua = i_1v5_a * 1e6

* travel reads 999 where 2 mA is never reached
let travel_mv = 999
if vecmax(ilimit) ge 2m
  meas dc v_2ma_v find v(VSTORE) when ilimit=2m
  let travel_mv = (v_2ma_v - onset_v) * 1000
end

echo onset_v = $&onset_v
echo travel_mv = $&travel_mv
echo i_1v6_ua = $&i_1v6_ua
echo i_1v5_ua = $&i_1v5_ua
.endc
.end
