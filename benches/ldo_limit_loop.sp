LDO current limit loop gain
*------------------------------------------------------------
* ldo_limit_loop.sp  the current limit's loop in a short
*------------------------------------------------------------

.param lbreak = 1e9
.param rshort = 100

* supply, reference, enable, bias
vstore  VSTORE 0     {vdd}
vref    vref_src 0   {vref}
rref    vref_src VREF 10k
ven     en_src 0     {vdd}
ren     en_src EN    10k
xbias   VSTORE IB VSTORE VSTORE 0 bias

* the LDO from its four sub-sheets, wired as its own sheet wires them except
* for the limit's sense gate: the loop is broken there, between GATE and SENSE
xcore   VSTORE VREF IB EN VOUT FB FB GATE ENB NB PA D1 X XS RB DONE SENSE 0 ldo_core
xfeed   VSTORE IB ENB PA GATE VOUT Y QO U 0 ldo_feedforward
xstart  VSTORE IB ENB NB PA GATE D1 X XS RB DONE Q QB 0 ldo_start
xready  VSTORE VREF FB NB DONE READY VOUT 0 ldo_ready
cready  READY 0      20f

* a 100 ohm short on VOUT holds the pass device at its limit
rshort  VOUT 0       {rshort}

* the same LDO whole, in the same short: its limit is the broken loop's
* operating point, and the margin is only given where the two agree
xbias2  VSTORE IB2 VSTORE VSTORE 0 bias
xldo    VSTORE VREF IB2 EN VOUT2 FB2 FB2 READY2 0 ldo
rshort2 VOUT2 0      {rshort}
cready2 READY2 0     20f

* loop break
* SENSE is a MOS gate, so 1 GH is an open at every frequency of interest and a
* short for the operating point only
lbreak  GATE SENSE   {lbreak}
cbreak  SENSE inject 1
vinject inject 0     dc 0 ac 1

* operating point: the start done, as after a start (DONE and the latch set),
* the gate near its limit level
.nodeset v(Q)={vdd} v(QB)=0 v(DONE)={vdd} v(GATE)='vdd-0.9' v(VOUT)=0.007
.nodeset v(xldo.Q)={vdd} v(xldo.QB)=0 v(xldo.DONE)={vdd} v(xldo.GATE)='vdd-0.9' v(VOUT2)=0.007
.option itl1=1000 rshunt=1e12
.csparam rshort = {rshort}

.control
set num_threads=1
op
let ishort_ua = 1e6 * v(vout) / rshort
let whole_ua = 1e6 * v(vout2) / rshort
echo limit_ua = $&ishort_ua
echo whole_limit_ua = $&whole_ua
echo gate_dc_v = $&v(gate)
* the broken loop sits where the whole LDO sits
set agrees = 0
if abs(ishort_ua - whole_ua) < 0.02 * whole_ua
  set agrees = 1
end
ac dec 40 1 1g

* loop gain sign
* SENSE up lowers the replica's current and the pull-up, so GATE falls: the
* loop gain is -GATE/SENSE, near 0 deg at low frequency, PM = 180 + its phase
let loop  = -v(gate)/v(sense)
let gain  = db(loop)
let phase = 180/pi*cph(loop)
meas ac dc_gain_db find gain at=1
meas ac phase_low_deg find phase at=1
meas ac ugf_hz when gain=0 fall=1
meas ac phase_ugf find phase at=ugf_hz
let pm = 180 + phase_ugf - 360*floor((phase_low_deg + 180)/360)
let ugf_khz = ugf_hz/1e3
echo limit_dc_gain_db = $&dc_gain_db
echo limit_ugf_khz = $&ugf_khz
if $agrees
  echo limit_pm_deg = $&pm
else
  echo limit_pm_deg = nan
end
.endc
.end
