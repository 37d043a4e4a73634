* bias_start.sp  bias start-up from a ramp and a step
* ----------------------------------------------------------------------------

* supplies
vramp VRAMP 0 dc {vdd} pwl(0 0 '{vdd}/1e4' {vdd})
vstep VSTEP 0 dc {vdd} pwl(0 0 1u {vdd})

* loads: each sink drawn from 0.6 V through a sense source
vload LOAD 0 0.6
vsense_ldo LOAD ramp_ldo 0
vsense_por LOAD ramp_por 0
vsense_lim LOAD ramp_lim 0
vsense_step LOAD step_ldo 0
vsense_step_por LOAD step_por 0
vsense_step_lim LOAD step_lim 0

xramp VRAMP ramp_ldo ramp_por ramp_lim 0 bias
xstep VSTEP step_ldo step_por step_lim 0 bias

* forced on-state for the operating point
.nodeset v(xramp.VN)=0.45 v(xramp.VP)='vdd-0.5' v(xramp.SOURCE)=0.05 v(xramp.START)=0 v(xramp.RUNNING)={vdd}
.nodeset v(xstep.VN)=0.45 v(xstep.VP)='vdd-0.5' v(xstep.SOURCE)=0.05 v(xstep.START)=0 v(xstep.RUNNING)={vdd}

.control
set num_threads=1
op
let ib_forced = i(vsense_ldo)
let ib_forced_step = i(vsense_step)
let idd_forced = -i(vramp)
let start_forced = v(xramp.START)
let running_forced = v(xramp.RUNNING)/v(VRAMP)
let ib_ua = ib_forced*1e6
let idd_ua = idd_forced*1e6
echo ib_ua = $&ib_ua
echo idd_ua = $&idd_ua
echo op_start_v = $&start_forced
echo op_running_frac = $&running_forced

* ramp at 10 mV/us from 0 V and held 50 us; the step runs alongside
let tstop = v(VRAMP)/1e4 + 50e-6
set tstop = $&tstop
tran 0.2u $tstop
meas tran ib_end find i(vsense_ldo) at=$tstop
meas tran ib_end_step find i(vsense_step) at=$tstop
meas tran idd_end find i(vramp) at=$tstop
let start_ratio = ib_end/op1.ib_forced
let step_ratio = ib_end_step/op1.ib_forced_step
let idd_end_ua = -idd_end*1e6
echo start_ratio = $&start_ratio
echo step_ratio = $&step_ratio
echo idd_end_ua = $&idd_end_ua
.endc

.end
