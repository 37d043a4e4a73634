* por_ramp.sp  POR release and fall on a slow VSTORE ramp
* ----------------------------------------------------------------------------

.param vpeak = 1.9
.param slope = 2e3
.param vearly = 0.9
.param trise = 'vpeak/slope'
.csparam tstop = '2*vpeak/slope'
.csparam vearly = 'vearly'

* supply ramp up and back down
vstore VSTORE 0 pwl(0 0 'trise' 'vpeak' '2*trise' 0)

* reference through its source resistance
vreference REFSOURCE 0 {vref}
rreference REFSOURCE VREF 10k

* bias and POR, unused sinks drawn from VSTORE
xbias VSTORE VSTORE IB_POR VSTORE 0 bias
xpor VSTORE VREF IB_POR EN ENB 0 por
cenable EN 0 50f

.control
set num_threads=1
tran 0.5u $&tstop
let half = v(EN) - 0.5*v(VSTORE)
meas tran t_release when half=0 rise=1
set release_s = $&t_release
meas tran t_fall when half=0 fall=1 td=$release_s
meas tran release_v find v(VSTORE) at=t_release
meas tran fall_v find v(VSTORE) at=t_fall
meas tran t_early when v(VSTORE)=$&vearly rise=1
meas tran early_v max v(EN) from=0 to=t_early
let gap_mv = (release_v - fall_v)*1e3
echo release_v = $&release_v
echo fall_v = $&fall_v
echo gap_mv = $&gap_mv
echo early_v = $&early_v
.endc

.end
