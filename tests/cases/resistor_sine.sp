* resistor_sine: 1 kohm fed by a 1 V peak sine at 915 MHz, for the measurement tests
* ---------------------------------------------------------------------------
* resistor_sine.sp   known-power case for kitharv.measure
* ---------------------------------------------------------------------------
* P = V^2 / 2R = 0.5 mW into the resistor. vsource's current flows from its
* positive node through the source, so the current into the resistor is
* -i(vsource).
vsource drive 0 sin(0 1 915meg)
rload drive 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 22n 0 20p
let i_load = -i(vsource)
wrdata $outfile v(drive) i_load
.endc
.end
