v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================================} -200 -300 0 0 0.3 0.3 {}
T {limiter.sch  shunt limiter for the storage node} -200 -270 0 0 0.3 0.3 {}
T {==================================================================} -200 -240 0 0 0.3 0.3 {}
T {Knee set by MSENSE1 + MSENSE2 only: the x8 sense copy meets the 4 x IB reference at COMPARE.
The excess above the reference is mirrored x25, then x270 (0.1 mA) to x800 (2 mA) into MSHUNT; RDEGEN raises
that last ratio at high current only, and CDEGEN bypasses it above about 0.45 MHz, so the
loop crosses over on the undegenerated ratio with at least 45 degrees on 1 nF.
MGATING has its gate on IB, so with the bias off nothing drives GATE and RPULLDOWN holds it low.} -200 -200 0 0 0.2 0.2 {}

T {sense} -40 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MSENSE1 L=8 W=7.98 nf=19 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VSTORE}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=MID}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=MID}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSTORE}
T {W=7.98 (19 x 0.42) L=8
50 nA at the knee; narrow long
fingers: least knee spread over
0..70 C. 19, not 11: the knee
sits 60 mV lower, so the 1 mA
step peaks at 1.937 V at ff 0 C
(11: 1.979 V) and the onset
stays 1.537 V at ff 70 C res
high (17: peak 1.945 V; 22:
onset 1.518 V)} 60 -40 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MSENSE2 L=8 W=7.98 nf=19 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 lab=MID}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=GND}
C {devices/lab_pin.sym} 20 230 0 0 {name=l7 lab=SENSE}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 lab=MID}
T {same as MSENSE1, own well
gate at GND: Vsg = MID, so the
drain may sit on SENSE} 60 160 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} -200 200 0 0 {name=CFEEDFORWARD model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 170 0 0 {name=l9 lab=SENSE}
C {devices/lab_pin.sym} -200 230 0 0 {name=l10 lab=VSTORE}
T {5.5 x 5.5  60 fF
lead across the L=8 sense
stack; wakes the loop on a
fast VSTORE rise} -420 160 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MSENSEDIODE L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l11 lab=SENSE}
C {devices/lab_pin.sym} -20 400 0 0 {name=l12 lab=SENSE}
C {devices/lab_pin.sym} 20 430 0 0 {name=l13 lab=GND}
C {devices/lab_pin.sym} 20 400 0 0 {name=l14 lab=GND}
T {W=1 L=0.5  1:16 to the mirror
its Vgs is not in the knee} 60 440 0 0 0.2 0.2 {}

T {compare} 260 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MBIAS L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l15 lab=VSTORE}
C {devices/lab_pin.sym} 280 0 0 0 {name=l16 lab=IB}
C {devices/lab_pin.sym} 320 30 0 0 {name=l17 lab=IB}
C {devices/lab_pin.sym} 320 0 0 0 {name=l18 lab=VSTORE}
T {W=0.42 L=4  IB 100 nA
Vsg 1.05 V: headroom
for MGATING} 360 -40 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MREFERENCE L=4 W=1.68 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l19 lab=VSTORE}
C {devices/lab_pin.sym} 280 200 0 0 {name=l20 lab=IB}
C {devices/lab_pin.sym} 320 230 0 0 {name=l21 lab=COMPARE}
C {devices/lab_pin.sym} 320 200 0 0 {name=l22 lab=VSTORE}
T {4 x MBIAS fingers
0.4 uA reference: the limiter
stays under 1 uA up to the
trip at ff 70 C} 360 160 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MSENSEMIRROR L=0.5 W=8 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l23 lab=COMPARE}
C {devices/lab_pin.sym} 280 400 0 0 {name=l24 lab=SENSE}
C {devices/lab_pin.sym} 320 430 0 0 {name=l25 lab=GND}
C {devices/lab_pin.sym} 320 400 0 0 {name=l26 lab=GND}
T {8 x 1 um fingers
x8 sense copy; equal
finger W keeps the ratio} 360 440 0 0 0.2 0.2 {}

T {gain} 560 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MEXCESS L=0.3 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l27 lab=VSTORE}
C {devices/lab_pin.sym} 580 0 0 0 {name=l28 lab=COMPARE}
C {devices/lab_pin.sym} 620 30 0 0 {name=l29 lab=COMPARE}
C {devices/lab_pin.sym} 620 0 0 0 {name=l30 lab=VSTORE}
T {W=0.5 L=0.3  takes
the excess, 0..0.3 uA
L=0.3: the x25 copy leaks
0.1 uA at ff 70 C at L=0.15} 660 -40 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MEXCESSMIRROR L=0.3 W=12.5 nf=25 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l31 lab=VSTORE}
C {devices/lab_pin.sym} 880 0 0 0 {name=l32 lab=COMPARE}
C {devices/lab_pin.sym} 920 30 0 0 {name=l33 lab=CASCODE}
C {devices/lab_pin.sym} 920 0 0 0 {name=l34 lab=VSTORE}
T {25 x MEXCESS fingers
x25; more puts the
COMPARE pole below
the loop crossover} 960 -40 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MGATING L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 0 {name=l35 lab=CASCODE}
C {devices/lab_pin.sym} 880 200 0 0 {name=l36 lab=IB}
C {devices/lab_pin.sym} 920 230 0 0 {name=l37 lab=GATE}
C {devices/lab_pin.sym} 920 200 0 0 {name=l38 lab=CASCODE}
T {W=0.5 L=0.15  own well
gate on IB: off until the
bias sinks; not lvt, which
leaks 10s of nA at ff 70 C.
0.5 um caps the GATE drive at
6..17 uA (2 mA needs 3.5..4.4),
so a shunt held on at 1.9 V lets
go fast: at 2 um a 1.9 V start
fell 0.24 V further (ff 70 C).
Narrow also keeps its Cgs from
coupling CASCODE into IB} 960 160 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MGATEDIODE L=0.15 W=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 0 {name=l39 lab=GATE}
C {devices/lab_pin.sym} 880 400 0 0 {name=l40 lab=GATE}
C {devices/lab_pin.sym} 920 430 0 0 {name=l41 lab=DEGEN}
C {devices/lab_pin.sym} 920 400 0 0 {name=l42 lab=GND}
T {2 x 1 um fingers, L=0.15
1:75 drawn; 0.37 uA at 0.1 mA,
2.3..2.9 uA at 2 mA with RDEGEN
2 um, not 1: lower and faster
GATE, 45 degrees from 30 uA up} 960 440 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po_0p35.sym} 900 600 0 0 {name=RDEGEN L=35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 570 0 0 {name=l50 lab=DEGEN}
C {devices/lab_pin.sym} 900 630 0 0 {name=l51 lab=GND}
C {devices/lab_pin.sym} 880 600 0 0 {name=l52 lab=GND}
T {0.35 x 35  36 kohm (32..39)
89..95 mV at 2 mA: the ratio
rises with current, little below
0.1 mA; 21 kohm gave 63 mV of
travel at ff 70 C} 920 640 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 700 0 0 {name=CDEGEN model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 670 0 0 {name=l53 lab=DEGEN}
C {devices/lab_pin.sym} 1200 730 0 0 {name=l54 lab=VSTORE}
T {70 x 70  10 pF
shorts RDEGEN above about
0.45 MHz, so its DC gain stays
out of the 1..10 MHz crossover.
To VSTORE, not GND: a falling
VSTORE pulls DEGEN and GATE
down with it; to GND a 1.9 V
start fell to 0.78 V (ff 70 C)} 1240 680 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 400 0 0 {name=RPULLDOWN L=80 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 370 0 0 {name=l43 lab=GATE}
C {devices/lab_pin.sym} 600 430 0 0 {name=l44 lab=GND}
C {devices/lab_pin.sym} 580 400 0 0 {name=l45 lab=GND}
T {0.35 x 80  0.6 Mohm
holds GATE low against
leakage while the bias is
off; speeds GATE at low
current; 1.2 uA at 2 mA} 620 440 0 0 0.2 0.2 {}

T {shunt} 1160 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MSHUNT L=0.15 W=150 nf=150 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l46 lab=VSTORE}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l47 lab=GATE}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l48 lab=GND}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l49 lab=GND}
T {150 x 1 um fingers, L=0.15
2 mA at GATE 0.82 V (ss 0 C)
min L; narrower than 200 um
for a faster GATE pole
VSTORE held at 1.95 V: 8.5..33 mA,
GATE 0.98..1.23 V, 57..219 uA
a finger; no terminal beyond
VSTORE, the 1.95 V to which the
kit rates nfet_01v8} 1260 440 0 0 0.2 0.2 {}

C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=VSTORE}
C {devices/iopin.sym} -400 -80 0 0 {name=p2 lab=IB}
C {devices/iopin.sym} -400 -60 0 0 {name=p3 lab=GND}
