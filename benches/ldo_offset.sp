* ldo_offset: LDO with its bias at VSTORE = {vdd}, {iload} on VOUT, operating point
* ---------------------------------------------------------------------------
* ldo_offset.sp   untrimmed VOUT of the LDO, one sample a run
* ---------------------------------------------------------------------------
.param iload = 5u

vstore  VSTORE 0     {vdd}
vref    vref_src 0   {vref}
rref    vref_src VREF 10k
ven     en_src 0     {vdd}
ren     en_src EN    10k
xbias   VSTORE IB VSTORE VSTORE 0 bias
xldo    VSTORE VREF IB EN VOUT FB FB READY 0 ldo
iext    VOUT 0       {iload}
cready  READY 0      20f

* operating point from the regulating state, as in ldo_loop: the direct
* iteration may take 1000 steps, and gmin stepping lands on false states
.nodeset v(VOUT)=1.2 v(FB)={vref}
.option itl1=1000

.control
set num_threads=1
op
echo vout_v = $&v(vout)
.endc
.end
