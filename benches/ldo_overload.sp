LDO overload
*------------------------------------------------------------
* ldo_overload.sp  current limit into a short, and VOUT after it
*------------------------------------------------------------

.param ten    = 5u
.param tshort = 100u
.param dshort = 40u
.param tstop  = 240u
.param rshort = 100

* storage node at the corner's voltage, stiff enough for the overload
vsup    vsup_src 0   {vdd}
rsup    vsup_src VSTORE 1
cstore  VSTORE 0     1n

* reference, bias
vref    vref_src 0   {vref}
rref    vref_src VREF 10k
xbias   VSTORE IB VSTORE VSTORE 0 bias

* enable after the bias has started
ven     en_src 0     pwl(0 0 {ten} 0 {ten+1u} {vdd})
ren     en_src EN    10k

* device under test and its loads
xldo    VSTORE VREF IB EN VOUT FB FB READY 0 ldo
rload   VOUT 0       240k
cready  READY 0      20f

* a 100 ohm short on VOUT for 40 us, on and off with 1 us edges; vshort
* carries the short's current
vctl    short_ctl 0  pwl(0 0 {tshort} 0 {tshort+1u} 1 {tshort+dshort} 1 {tshort+dshort+1u} 0)
sshort  VOUT SHORT short_ctl 0 shorting
.model  shorting sw vt=0.5 vh=0.1 ron={rshort} roff=1e12
vshort  SHORT 0      0

* EN is low at t = 0, so the output is discharged: without this the operating
* point can land on a false state
.ic v(VOUT)=0 v(FB)=0

* 10 ns at most: the READY latch resolves within one step otherwise
.tran 5n {tstop} 0 10n
.csparam tshort = {tshort}
.csparam dshort = {dshort}
.csparam tstop = {tstop}

.control
set num_threads=1
save v(vout) v(vstore) i(vshort) i(vsup)
run
* the limit: the short's current over its last 10 us, and what the store gives
let tlate = tshort + dshort - 10e-6
let tend = tshort + dshort
let tafter = tshort + dshort + 1e-6
let tlast = tstop - 10e-6
meas tran ishort avg i(vshort) from=$&tlate to=$&tend
meas tran isupply avg i(vsup) from=$&tlate to=$&tend
meas tran vshorted avg v(vout) from=$&tlate to=$&tend
* VOUT once the short is removed: its peak, and where it settles
meas tran vout_peak max v(vout) from=$&tafter to=$&tstop
meas tran vout_end avg v(vout) from=$&tlast to=$&tstop
let limit_ua = 1e6 * ishort
let store_ua = -1e6 * isupply
echo limit_ua = $&limit_ua
echo store_ua = $&store_ua
echo vout_shorted_v = $&vshorted
echo vout_peak_v = $&vout_peak
echo vout_end_v = $&vout_end
.endc
.end
