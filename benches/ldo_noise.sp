LDO output noise
*------------------------------------------------------------
* ldo_noise.sp  LDO output noise, 100 Hz to 100 kHz
*------------------------------------------------------------

* supply, reference, enable, bias
vstore  VSTORE 0     {vdd}
vreference vref_src 0 dc {vref} ac 1
rref    vref_src VREF 10k
ven     en_src 0     {vdd}
ren     en_src EN    10k
xbias   VSTORE IB VSTORE VSTORE 0 bias

* device under test, loop closed, and its loads
xldo    VSTORE VREF IB EN VOUT FB FB READY 0 ldo
rload   VOUT 0       240k
cready  READY 0      20f

* analysis; the default sparse solver, since KLU breaks .noise
.control
set num_threads=1
op
echo vout_dc_v = $&v(vout)
noise v(vout) vreference dec 50 100 100k
* the spectra go to ldo_noise_post.py, which adds the divider's body noise:
* ngspice's res_xhigh_po body is a behavioural resistor and makes none
set wr_singlescale
set wr_vecnames
setplot noise1
wrdata noise.txt onoise_spectrum inoise_spectrum
.endc
.end
