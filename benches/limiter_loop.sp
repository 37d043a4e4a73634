* limiter_loop: limiter loop gain on the 1 nF store, 1 uA to 2 mA of shunt current
* ---------------------------------------------------------------------------
* limiter_loop.sp   loop gain from the limiter and store immittances
* ---------------------------------------------------------------------------
.include benches/include/storage.spice

* limiter and bias on a held VSTORE, the admittance that the store sees
* The limiter and the bias are the store's only load, so the loop gain is that
* admittance times the store's impedance, and 1 + their product vanishes at the
* closed loop's poles.
vhold   VSTORE 0        dc {vdd} ac 1
vsense  VSTORE limin    0
xlimiter limin IB 0 limiter
xbias   VSTORE VSTORE VSTORE IB 0 bias

* a second copy on a slow ramp gives the hold voltage of each shunt current
* (as in limiter_dc): a DC sweep lands at some points on the bias latch's
* unstable third state, where the limiter stays off
vramp   RAMP 0          pwl(0 1.2 4m 2.0)
vrsense RAMP rampin     0
xrlimiter rampin RIB 0 limiter
xrbias  RAMP RAMP RAMP RIB 0 bias

* the store alone, driven by a unit current for its impedance; 1 Gohm gives
* the node a DC path
idrive  0 STORE         dc 0 ac 1
xstore  STORE 0 storage
rdc     STORE 0         1g

* both biases start from their running state (as bias_start does): the
* operating point then takes the state the ramp is in. A pseudo-transient
* operating point was tried and left the point at 1 uA sinking 3.5..20 uA
* after 60..600 us, still settling.
.nodeset v(xbias.VN)=0.45 v(xbias.VP)={vdd-0.5} v(xbias.SOURCE)=0.05 v(xbias.START)=0 v(xbias.RUNNING)={vdd}
.nodeset v(xrbias.VN)=0.45 v(xrbias.VP)=0.7 v(xrbias.SOURCE)=0.05 v(xrbias.START)=0 v(xrbias.RUNNING)=1.2

.control
set num_threads=1

* the ramp: 0.2 mV/us, about 2 nA of capacitive current
save RAMP vrsense#branch vsense#branch vhold#branch STORE VSTORE
tran 1u 4m
let ilimit = i(vrsense)
let vramp_v = v(RAMP)
set pm_least = 999

* loop gain at each point, phase margin at every 0 dB crossing
foreach target 1e-6 3e-6 1e-5 3e-5 1e-4 3e-4 1e-3 2e-3
  setplot tran1
  if vecmax(ilimit) lt $target
    echo limiter_loop: the shunt never reaches $target A
    quit 1
  end
  meas tran vat find vramp_v when ilimit=$target
  set vat_v = "$&vat"
  alter vhold dc = $&vat

* The check below refuses a point that does not sink the current of the ramp.
  op
  let idc = i(vsense)
  set idc_a = "$&idc"
  if abs(idc/$target - 1) gt 0.1
    echo limiter_loop: the operating point at $vat_v V sinks $idc_a A, not $target A
    quit 1
  end
  ac dec 40 10 1g
  let loop  = -i(vhold)*v(STORE)
  let gain  = db(loop)
  let phase = 180/pi*cph(loop)
  let wrap  = 360*floor((phase[0] + 180)/360)
  let points = length(gain)
  let margin = 999
  let ugf_mhz = 0
  let crossings = 0
  let j = 1
  while j < points
    if gain[j - 1] ge 0 and gain[j] lt 0
      let turn = 180 + phase[j] - wrap
      if turn lt margin
        let margin = turn
        let ugf_mhz = real(frequency[j])/1e6
      end
      let crossings = crossings + 1
    end
    let j = j + 1
  end
  if crossings eq 0
    echo limiter_loop: no 0 dB crossing at $idc_a A
    quit 1
  end
  echo point: ishunt $idc_a A, vstore $vat_v V, $&crossings crossings, ugf $&ugf_mhz MHz, pm $&margin deg
  let least = $pm_least
  if margin lt least
    set pm_least = "$&margin"
  end
end

echo pm_deg = $pm_least
.endc
.end
