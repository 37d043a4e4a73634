LDO line step
*------------------------------------------------------------
* ldo_line.sp  VOUT dip for a 300 mV VSTORE fall
*------------------------------------------------------------

.param vhigh = {vdd}
.param vfall = 0.3
.param tfall = 1u
.param ten   = 5u
.param tline = 100u
.param tstop = 160u

* storage node pulled down from vhigh by the limiter
vsup    vsup_src 0   pwl(0 {vhigh} {tline} {vhigh} {tline+tfall} {vhigh-vfall})
rsup    vsup_src VSTORE 100
cstore  VSTORE 0     1n

* reference, bias
vref    vref_src 0   {vref}
rref    vref_src VREF 10k
xbias   VSTORE IB VSTORE VSTORE 0 bias

* enable follows the storage node, as the POR output does
ven     en_src 0     pwl(0 0 {ten} 0 {ten+1u} {vhigh} {tline} {vhigh} {tline+tfall} {vhigh-vfall})
ren     en_src EN    10k

* device under test and its loads
xldo    VSTORE VREF IB EN VOUT FB FB READY 0 ldo
rload   VOUT 0       240k
cready  READY 0      20f

* analysis; small steps, since the READY latch resolves within one step otherwise
.tran 5n {tstop} 0 10n
.csparam tline = {tline}
.csparam tstop = {tstop}

.control
set num_threads=1
run
let tsettled = tline - 10e-6
meas tran vout_before avg v(vout) from=$&tsettled to=$&tline
meas tran vout_min_v min v(vout) from=$&tline to=$&tstop
meas tran vout_max_v max v(vout) from=$&tline to=$&tstop
meas tran ready_min_v min v(ready) from=$&tline to=$&tstop
let dip_mv = (vout_before - vout_min_v)*1e3
echo vout_before_v = $&vout_before
echo vout_min_v = $&vout_min_v
echo dip_mv = $&dip_mv
echo vout_max_v = $&vout_max_v
echo ready_min_v = $&ready_min_v
.endc
.end
