LDO loop gain
*------------------------------------------------------------
* ldo_loop.sp  LDO loop gain, crossover and phase margin
*------------------------------------------------------------

.param iload = 0
.param lbreak = 1e9

* supply, reference, enable, bias
vstore  VSTORE 0     {vdd}
vref    vref_src 0   {vref}
rref    vref_src VREF 10k
ven     en_src 0     {vdd}
ren     en_src EN    10k
xbias   VSTORE IB VSTORE VSTORE 0 bias

* device under test and its loads
xldo    VSTORE VREF IB EN VOUT FB FBDIV READY 0 ldo
iext    VOUT 0       {iload}
cready  READY 0      20f

* loop break
* The divider tap is a 200 kohm source, so the break inductor must stay far above
* 200 kohm at the crossover: 1 GH is a short for the operating point only.
lbreak  FBDIV FB     {lbreak}
cbreak  FB inject    1
vinject inject 0     dc 0 ac 1

* operating point: at ff, 70 C and 1.45 V the direct Newton iteration gave up
* after its default 100 steps and dynamic gmin stepping then landed on a false
* state (VOUT 2.38 V above a 1.45 V supply, gate at 0 V; crossing table). The
* direct iteration starts from the regulating state and may take 1000 steps:
* with the feed-forward's EN-low switches (MYO, MFO) in the LDO, 400 steps ran
* out at ff, 70 C, 1.9 V and 20 uA, and gmin stepping found VOUT at -240 V.
.nodeset v(VOUT)=1.2 v(FB)={vref} v(FBDIV)={vref}
* The READY latch set and the feed-forward node at its working level, as after
* a start: in the latch's other state the start keep-alive loads the mirror and
* the loop is not the regulating one. READY is printed, and a margin is only
* given with READY high.
.nodeset v(xldo.Q)={vdd} v(xldo.QB)=0 v(xldo.DONE)={vdd} v(READY)={vdd}
.nodeset v(xldo.Y)=0.28 v(xldo.QO)=0.1 v(xldo.U)='vdd-0.4' v(xldo.GATE)='vdd-0.8'
* 1 pA a volt from every node to ground: without it Newton's iteration wandered
* and gmin stepping overflowed inside res_xhigh_po at some corners and samples
.option itl1=1000 rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let source_stepping = 0

* second try by source stepping
* At ss, 70 C, 1.9 V and 20 uA gmin stepping landed on VOUT at -219 V with READY
* low. Source stepping from zero finds the state that a 1 ms transient from EN
* settles to there (VOUT 1.1971 V, READY high); the AC analysis below takes the
* same path, since the option stays set.
if (v(vout) < 1.14) | (v(vout) > 1.26) | (v(ready) < 0.5*v(vstore))
  option gminsteps=0
  op
  let source_stepping = 1
end
echo source_stepping = $&source_stepping
echo vout_dc_v = $&v(vout)
echo ready_v = $&v(ready)

* a margin is only the LDO's where the operating point regulates, READY high
set regulates = 0
if (v(vout) > 1.14) & (v(vout) < 1.26) & (v(ready) > 0.5*v(vstore))
  set regulates = 1
end
echo gate_dc_v = $&v(xldo.gate)
ac dec 40 1 100meg

* loop gain sign
* FB drives the gate up and VOUT down, so FBDIV/FB is negative at low frequency;
* the loop gain is its negative, near 0 deg there, and PM = 180 + its phase at 0 dB.
let loop  = -v(fbdiv)/v(fb)
let gain  = db(loop)
let phase = 180/pi*cph(loop)
wrdata ldo_loop.txt gain phase
meas ac dc_gain_db find gain at=1
meas ac phase_low_deg find phase at=1
meas ac ugf_hz when gain=0 fall=1
meas ac phase_ugf find phase at=ugf_hz
let pm = 180 + phase_ugf - 360*floor((phase_low_deg + 180)/360)
let ugf_khz = ugf_hz/1e3
echo dc_gain_db = $&dc_gain_db
echo phase_low_deg = $&phase_low_deg
echo ugf_khz = $&ugf_khz
* the AC analysis solves its own operating point: a false one shows no gain
if dc_gain_db < 40
  set regulates = 0
end
if $regulates
  echo pm_deg = $&pm
else
  echo pm_deg = nan
end
.endc
.end
