* ======================================================================
* limiter_step.sp  limiter on the storage network, current step
* ======================================================================

.param vstart = 1.6
.param istep  = 1m
.param tstep  = 0.3u
.param tstop  = 4u

* storage: 1 nF, 0.1 ohm, 1 nH
cstore  VSTORE esr     1n
resr    esr    esl     0.1
lesl    esl    0       1n

* rectifier current, 20 ns edges
irect   0 VSTORE pulse(0 {istep} {tstep} 20n 20n 1 2)

* bias, its other outputs into VSTORE
xbias   VSTORE VSTORE VSTORE IB 0 bias

xlimiter VSTORE IB 0 limiter

.ic v(VSTORE)={vstart}
* the bias starts running: without these its start-up latch can take its
* unstable third state at t = 0 (RUNNING half way, injector half on) and still
* be leaving it at the step, and the limiter then trips late
.ic v(xbias.RUNNING)={vstart} v(xbias.START)=0
.tran 1n {tstop}

.control
set num_threads=1
save VSTORE
run
meas tran peak max v(VSTORE)

* ripple over the last 30% of the run
let tend = time[length(time) - 1]
let tsettled = 0.7 * tend
meas tran settle_max_v max v(VSTORE) from=$&tsettled to=$&tend
meas tran settle_min_v min v(VSTORE) from=$&tsettled to=$&tend
let ripple_mv = (settle_max_v - settle_min_v) * 1000
echo peak_v = $&peak
echo ripple_mv = $&ripple_mv
.endc
.end
