v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================================
limiter.sch  shunt limiter for the storage node
==================================================================} -300 -700 0 0 0.3 0.3 {}
T {Knee set by MSENSE1 + MSENSE2 only: the x8 sense copy meets the 4 x IB reference at COMPARE.
The excess above the reference is mirrored x25, then x150..x180 (0.1 mA) to x560..x740 (2 mA) into MSHUNT; RDEGEN
raises that last ratio at high current only, and CDEGEN bypasses it above about 0.45 MHz, so the
loop crosses over on the undegenerated ratio with at least 45 degrees on 1 nF.
MGATING has its gate on IB, so with the bias off nothing drives GATE and RPULLDOWN holds it low.} -300 -580 0 0 0.2 0.2 {}
T {sense} -40 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MSENSE1 L=8 W=7.98 nf=19 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=7.98 (19 x 0.42) L=8
50 nA at the knee; narrow long
fingers: least knee spread over
0..70 C. 19, not 11: the knee
sits 60 mV lower, so the 1 mA
step peaks at 1.937 V at ff 0 C
(11: 1.979 V) and the onset
stays 1.537 V at ff 70 C res
high (17: peak 1.945 V; 22:
onset 1.518 V)} -300 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MSENSE2 L=8 W=7.98 nf=19 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same as MSENSE1, own well
gate at GND: Vsg = MID, so the
drain may sit on SENSE} -300 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -160 2 1 {name=CFEEDFORWARD model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {10 x 10  about 200 fF
lead across the L=8 sense
stack; wakes the loop on a
fast VSTORE rise. Grown with
the 4x sense mirror (R21): at
5.5 the 1 mA step peaked near
2.0 V (ff 0 C); 10, not 9, takes
30 mV off the drawn peak that
the layout's COMPARE load adds} 220 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MSENSEDIODE L=0.5 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=4 (2 x 2 um) L=0.5  1:8 to the
mirror; its Vgs is not in the knee.
4x the area of W=1 (R21): knee sigma
17.6 -> 10.3 mV at ff 70 C; wide and
short, as L=2 slows SENSE more} 60 190 0 0 0.2 0.2 {}
T {compare} 450 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 1 {name=MBIAS L=8 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.84 L=8  IB 100 nA
Vsg 1.05 V: headroom for
MGATING; 4x the area of
0.42/4, same W/L (R21)} 300 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=MREFERENCE L=8 W=3.36 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {4 x MBIAS fingers (0.84/8)
0.4 uA reference: the limiter
stays under 1 uA up to the
trip at ff 70 C} 750 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 150 0 0 {name=MSENSEMIRROR L=0.5 W=32 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {16 x 2 um fingers
x8 sense copy; equal
finger W keeps the ratio} 760 190 0 0 0.2 0.2 {}
T {gain} 960 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1010 -200 0 1 {name=MEXCESS L=0.3 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.5 L=0.3  takes
the excess, 0..0.3 uA
L=0.3: the x25 copy leaks
0.1 uA at ff 70 C at L=0.15} 1010 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1210 -200 0 0 {name=MEXCESSMIRROR L=0.3 W=12.5 nf=25 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {25 x MEXCESS fingers
x25; more puts the
COMPARE pole below
the loop crossover} 1270 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1210 -40 0 0 {name=MGATING L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.5 L=0.15  own well
gate on IB: off until the
bias sinks; not lvt, which
leaks 10s of nA at ff 70 C.
0.5 um caps the GATE drive at
6..17 uA (2 mA needs 3.9..4.8),
so a shunt held on at 1.9 V lets
go fast: at 2 um a 1.9 V start
fell 0.24 V further (ff 70 C).
Narrow also keeps its Cgs from
coupling CASCODE into IB} 1330 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1210 150 0 0 {name=MGATEDIODE L=0.15 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two 2 um fingers, L=0.15, as
wide as MSHUNT's: 1:37.5 drawn;
0.55..0.68 uA at 0.1 mA and
2.7..3.6 uA at 2 mA with RDEGEN.
Two, not one: lower and faster
GATE and less loop gain; with
the layout's 50 fF on GATE one
finger left 40 deg at ss_cold} 1370 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1230 280 0 0 {name=RDEGEN L=35 model=res_high_po_0p35 spiceprefix=X mult=1}
T {0.35 x 35  36 kohm (32..39)
105..115 mV at 2 mA: the ratio
rises with current, little below
0.1 mA; 21 kohm gave 63 mV of
travel at ff 70 C} 1280 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 260 0 1 {name=CDEGEN model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
T {70 x 70  10 pF
shorts RDEGEN above about
0.45 MHz, so its DC gain stays
out of the 1..10 MHz crossover.
To VSTORE, not GND: a falling
VSTORE pulls DEGEN and GATE
down with it; to GND a 1.9 V
start fell to 0.78 V (ff 70 C)} 880 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1650 160 0 1 {name=RPULLDOWN L=80 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
T {0.35 x 80  0.6 Mohm
holds GATE low against
leakage while the bias is
off; speeds GATE at low
current; 1.2 uA at 2 mA} 1470 300 0 0 0.2 0.2 {}
T {shunt} 1600 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 150 0 0 {name=MSHUNT L=0.15 W=150 nf=75 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {75 x 2 um fingers, L=0.15
75, not 150 x 1 um: the drawn
shunt extracts one device a
finger, each a cost in every
harvester bench; 2 um, as wide
as MGATEDIODE's fingers, keeps
the 1:37.5 ratio (10 x 15 um:
loop 25.7 deg at ss_cold)
2 mA at GATE 0.80 V (ss 0 C)
min L; narrower than 200 um
for a faster GATE pole
VSTORE held at 1.95 V (clamp):
17..41 mA, 0.22..0.55 mA a
finger; no terminal beyond
VSTORE, the 1.95 V to which the
kit rates nfet_01v8} 1960 190 0 0 0.2 0.2 {}
N -200 -300 1920 -300 {lab=VSTORE}
N -200 500 1940 500 {lab=GND}
N 20 -230 20 -300 {lab=VSTORE}
N 20 -200 40 -200 {lab=VSTORE}
N 40 -200 40 -300 {lab=VSTORE}
N 20 -170 20 -90 {lab=MID}
N -20 -200 -40 -200 {lab=MID}
N -40 -200 -40 -150 {lab=MID}
N -40 -150 20 -150 {lab=MID}
N 20 -60 40 -60 {lab=MID}
N 40 -60 40 -90 {lab=MID}
N 40 -90 20 -90 {lab=MID}
N -20 -60 -60 -60 {lab=GND}
N -60 -60 -60 500 {lab=GND}
N 20 -30 20 120 {lab=SENSE}
N 200 -190 200 -300 {lab=VSTORE}
N 200 -130 200 0 {lab=SENSE}
N 20 180 20 500 {lab=GND}
N 20 150 40 150 {lab=GND}
N 40 150 40 500 {lab=GND}
N -20 150 -40 150 {lab=SENSE}
N -40 150 -40 100 {lab=SENSE}
N -40 100 20 100 {lab=SENSE}
N 20 0 630 0 {lab=SENSE}
N 630 0 630 150 {lab=SENSE}
N 630 150 680 150 {lab=SENSE}
N 480 -230 480 -300 {lab=VSTORE}
N 480 -200 460 -200 {lab=VSTORE}
N 460 -200 460 -300 {lab=VSTORE}
N 480 -170 480 -60 {lab=IB}
N 520 -200 680 -200 {lab=IB}
N 540 -200 540 -140 {lab=IB}
N 540 -140 480 -140 {lab=IB}
N 720 -230 720 -300 {lab=VSTORE}
N 720 -200 740 -200 {lab=VSTORE}
N 740 -200 740 -300 {lab=VSTORE}
N 720 -170 720 120 {lab=COMPARE}
N 720 180 720 500 {lab=GND}
N 720 150 740 150 {lab=GND}
N 740 150 740 500 {lab=GND}
N 990 -230 990 -300 {lab=VSTORE}
N 990 -200 970 -200 {lab=VSTORE}
N 970 -200 970 -300 {lab=VSTORE}
N 990 -170 990 -100 {lab=COMPARE}
N 990 -100 720 -100 {lab=COMPARE}
N 1030 -200 1190 -200 {lab=COMPARE}
N 1050 -200 1050 -140 {lab=COMPARE}
N 1050 -140 990 -140 {lab=COMPARE}
N 1230 -230 1230 -300 {lab=VSTORE}
N 1230 -200 1250 -200 {lab=VSTORE}
N 1250 -200 1250 -300 {lab=VSTORE}
N 1230 -170 1230 -70 {lab=CASCODE}
N 1230 -40 1250 -40 {lab=CASCODE}
N 1250 -40 1250 -70 {lab=CASCODE}
N 1250 -70 1230 -70 {lab=CASCODE}
N 1190 -40 1170 -40 {lab=IB}
N 1230 -10 1230 120 {lab=GATE}
N 1190 150 1170 150 {lab=GATE}
N 1170 150 1170 80 {lab=GATE}
N 1170 80 1230 80 {lab=GATE}
N 1230 150 1250 150 {lab=GND}
N 1250 150 1250 500 {lab=GND}
N 1230 180 1230 250 {lab=DEGEN}
N 1230 310 1230 500 {lab=GND}
N 1210 280 1190 280 {lab=GND}
N 1190 280 1190 500 {lab=GND}
N 1230 200 1120 200 {lab=DEGEN}
N 1120 200 1120 230 {lab=DEGEN}
N 1120 290 1120 320 {lab=VSTORE}
N 1230 100 1840 100 {lab=GATE}
N 1650 100 1650 130 {lab=GATE}
N 1650 190 1650 500 {lab=GND}
N 1670 160 1690 160 {lab=GND}
N 1690 160 1690 500 {lab=GND}
N 1840 100 1840 150 {lab=GATE}
N 1840 150 1880 150 {lab=GATE}
N 1920 120 1920 -300 {lab=VSTORE}
N 1920 180 1920 500 {lab=GND}
N 1920 150 1940 150 {lab=GND}
N 1940 150 1940 500 {lab=GND}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l1 lab=MID}
C {devices/lab_pin.sym} 630 80 0 0 {name=l2 lab=SENSE}
C {devices/lab_pin.sym} 720 40 0 1 {name=l3 lab=COMPARE}
C {devices/lab_pin.sym} 1230 -100 0 1 {name=l4 lab=CASCODE}
C {devices/lab_pin.sym} 1170 -40 0 0 {name=l5 lab=IB}
C {devices/lab_pin.sym} 1840 125 0 0 {name=l6 lab=GATE}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l7 lab=DEGEN}
C {devices/lab_pin.sym} 1120 320 0 0 {name=l8 lab=VSTORE}
C {devices/iopin.sym} -200 -300 0 1 {name=p1 lab=VSTORE}
C {devices/iopin.sym} 480 -60 0 1 {name=p2 lab=IB}
C {devices/iopin.sym} -200 500 0 1 {name=p3 lab=GND}
