* ldo_offset: LDO with its bias at VSTORE = {vdd}, {iload} on VOUT, settled VOUT
* ---------------------------------------------------------------------------
* ldo_offset.sp   untrimmed VOUT of the LDO, one sample a run
* ---------------------------------------------------------------------------
.param iload = 5u
.param ten   = 2u
.param tstop = 100u

vstore  VSTORE 0     {vdd}
vref    vref_src 0   {vref}
rref    vref_src VREF 10k
ven     en_src 0     pwl(0 0 {ten} 0 {ten+1u} {vdd})
ren     en_src EN    10k
xbias   VSTORE IB VSTORE VSTORE 0 bias
xldo    VSTORE VREF IB EN VOUT FB FB READY 0 ldo
iext    VOUT 0       {iload}
cready  READY 0      20f

* Settled VOUT from a start, not an operating point: Newton's iteration and gmin
* stepping landed on false states (VOUT at 2.1 V or -20 V with READY low) in
* three of 16 mismatch samples. EN is low at t = 0, so the output is
* discharged.
.ic v(VOUT)=0 v(FB)=0

* 10 ns at most: the READY latch resolves within one step otherwise
.tran 10n {tstop} 0 10n
.csparam tstop = {tstop}

.control
set num_threads=1
save v(vout) v(ready) v(vstore)
run
let tsettled = tstop - 10e-6
meas tran vout_end avg v(vout) from=$&tsettled to=$&tstop
meas tran ready_end min v(ready) from=$&tsettled to=$&tstop
meas tran vstore_end avg v(vstore) from=$&tsettled to=$&tstop
echo ready_v = $&ready_end
* a VOUT is only the regulating LDO's with READY high: in the latch's other
* state the start keep-alive loads the mirror and offsets VOUT
if ready_end > 0.5*vstore_end
  echo vout_v = $&vout_end
else
  echo vout_v = nan
end
.endc
.end
