v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldo_start.sch   start sink, pass replica and start-done latch} -400 -320 0 0 0.5 0.5 {}
L 4 -400 -280 7310 -280 {}
T {Ports} -440 100 0 0 0.3 0.3 {}
T {Keep-alive} 40 -120 0 0 0.4 0.4 {}
T {Start sink and pass replica} 860 -120 0 0 0.4 0.4 {}
T {Start path and detector resets} 3120 -120 0 0 0.4 0.4 {}
T {Start-done latch} 4930 -120 0 0 0.4 0.4 {}
C {devices/iopin.sym} -100 0 0 1 {name=p_VSTORE lab=VSTORE}
C {devices/iopin.sym} -100 780 0 1 {name=p_GND lab=GND}
C {devices/iopin.sym} -400 160 0 0 {name=p_IB lab=IB}
C {devices/ipin.sym} -400 200 0 0 {name=p_ENB lab=ENB}
C {devices/ipin.sym} -400 240 0 0 {name=p_NB lab=NB}
C {devices/ipin.sym} -400 280 0 0 {name=p_PA lab=PA}
C {devices/iopin.sym} -400 320 0 0 {name=p_GATE lab=GATE}
C {devices/iopin.sym} -400 360 0 0 {name=p_D1 lab=D1}
C {devices/ipin.sym} -400 400 0 0 {name=p_X lab=X}
C {devices/ipin.sym} -400 440 0 0 {name=p_XS lab=XS}
C {devices/opin.sym} -400 480 0 0 {name=p_RB lab=RB}
C {devices/opin.sym} -400 520 0 0 {name=p_DONE lab=DONE}
C {devices/opin.sym} -400 560 0 0 {name=p_Q lab=Q}
C {devices/opin.sym} -400 600 0 0 {name=p_QB lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 100 520 0 0 {name=MDK L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 660 0 0 {name=MDKS L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3690 660 0 0 {name=MXO L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4190 660 0 0 {name=MXSO L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 660 0 0 {name=MN9A L=1 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3180 240 0 0 {name=MP5S L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3180 380 0 0 {name=MP6S L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3180 660 0 0 {name=MN8S L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1440 100 0 0 {name=MRS L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1440 240 0 0 {name=MR L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1440 660 0 0 {name=MRN L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1940 660 0 0 {name=MRO L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2430 100 0 0 {name=MRIP L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2430 660 0 0 {name=MRIN L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4990 100 0 0 {name=MQP1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4990 240 0 0 {name=MQP2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4990 660 0 0 {name=MQN1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5500 660 0 0 {name=MQN2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5850 100 0 0 {name=MBP1 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5850 240 0 0 {name=MBP2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5850 660 0 0 {name=MBN1 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6360 660 0 0 {name=MBN2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 6710 100 0 0 {name=MOP1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6710 660 0 0 {name=MON1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 7120 100 0 0 {name=MOP2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 7120 660 0 0 {name=MON2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 70 450 0 0 {name=l6 lab=D1}
C {devices/lab_pin.sym} 60 520 0 0 {name=l7 lab=NB}
C {devices/lab_pin.sym} 60 660 0 0 {name=l8 lab=RDYB}
C {devices/lab_pin.sym} 70 590 0 0 {name=l9 lab=DK}
C {devices/lab_pin.sym} 880 660 0 0 {name=l30 lab=NPS}
C {devices/lab_pin.sym} 1400 100 0 0 {name=l32 lab=DONE}
C {devices/lab_pin.sym} 1410 190 0 0 {name=l33 lab=RA}
C {devices/lab_pin.sym} 1400 660 0 0 {name=l34 lab=NB}
C {devices/lab_pin.sym} 2010 590 0 1 {name=l35 lab=R}
C {devices/lab_pin.sym} 1900 660 0 0 {name=l36 lab=ENB}
C {devices/lab_pin.sym} 2500 380 0 1 {name=l37 lab=RB}
C {devices/lab_pin.sym} 3250 170 0 1 {name=l39 lab=PA}
C {devices/lab_pin.sym} 3140 240 0 0 {name=l44 lab=IB}
C {devices/lab_pin.sym} 3140 380 0 0 {name=l45 lab=XS}
C {devices/lab_pin.sym} 3150 310 0 0 {name=l46 lab=PCS}
C {devices/lab_pin.sym} 3250 470 0 1 {name=l47 lab=NPS}
C {devices/lab_pin.sym} 3710 590 0 1 {name=l48 lab=X}
C {devices/lab_pin.sym} 3650 660 0 0 {name=l49 lab=ENB}
C {devices/lab_pin.sym} 4210 590 0 1 {name=l50 lab=XS}
C {devices/lab_pin.sym} 4150 660 0 0 {name=l51 lab=ENB}
C {devices/lab_pin.sym} 4950 100 0 0 {name=l52 lab=ENB}
C {devices/lab_pin.sym} 4950 240 0 0 {name=l53 lab=QB}
C {devices/lab_pin.sym} 4960 190 0 0 {name=l54 lab=QM}
C {devices/lab_pin.sym} 4950 660 0 0 {name=l55 lab=ENB}
C {devices/lab_pin.sym} 5460 660 0 0 {name=l56 lab=QB}
C {devices/lab_pin.sym} 5810 100 0 0 {name=l57 lab=X}
C {devices/lab_pin.sym} 5810 240 0 0 {name=l58 lab=Q}
C {devices/lab_pin.sym} 5820 190 0 0 {name=l59 lab=QBM}
C {devices/lab_pin.sym} 5920 450 0 1 {name=l60 lab=QB}
C {devices/lab_pin.sym} 5810 660 0 0 {name=l61 lab=X}
C {devices/lab_pin.sym} 6320 660 0 0 {name=l62 lab=Q}
C {devices/lab_pin.sym} 5580 340 0 1 {name=l63 lab=Q}
C {devices/lab_pin.sym} 6620 380 0 0 {name=l64 lab=Q}
C {devices/lab_pin.sym} 6780 480 0 1 {name=l65 lab=RDYB}
C {devices/lab_pin.sym} 7190 380 0 1 {name=l66 lab=DONE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5520 1000 0 0 {name=CQ model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5520 950 0 1 {name=l161 lab=Q}
C {devices/lab_pin.sym} 5520 1050 0 1 {name=l162 lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6420 1000 0 0 {name=CQB model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 6420 950 0 1 {name=l163 lab=QB}
C {devices/lab_pin.sym} 6420 1050 0 1 {name=l164 lab=VSTORE}
C {devices/lab_pin.sym} 820 310 0 0 {name=l1000 lab=GATE}
T {W=0.42 L=8  keeps the mirror diode
D1 near its working level during
the start: about 9 nA (7..10 over
corners), under a third of M2S, so
XS and X do not trip on it} 240 492 0 0 0.2 0.2 {}
T {W=0.42 L=0.5  keep-alive off once
READY: no offset in regulation} 240 632 0 0 0.2 0.2 {}
T {W=5 L=1  start sink, ramp about 70
mV/us into Cc and CV together} 1060 632 0 0 0.2 0.2 {}
T {W=0.42 L=0.35  replica off once
the start is done} 1580 72 0 0 0.2 0.2 {}
T {W=0.42 L=0.35  pass replica 1:48} 1580 212 0 0 0.2 0.2 {}
T {W=1 L=4  12 nA: R high at 0.6 uA
of pass current} 1580 632 0 0 0.2 0.2 {}
T {W=0.42 L=0.5  R low with EN low} 2080 632 0 0 0.2 0.2 {}
T {W=0.42 L=0.5  RB inverter} 2570 72 0 0 0.2 0.2 {}
T {W=0.42 L=0.5  RB inverter} 2570 632 0 0 0.2 0.2 {}
T {W=2 L=4  start path limit, about
100 nA} 3320 212 0 0 0.2 0.2 {}
T {W=0.42 L=0.5  on while XS low (FB
under 0.56 V)} 3320 352 0 0 0.2 0.2 {}
T {W=1 L=1  start mirror diode} 3320 632 0 0 0.2 0.2 {}
T {W=0.42 L=0.5  X low with EN low:
no false READY} 3830 632 0 0 0.2 0.2 {}
T {W=0.42 L=0.5  XS low with EN low} 4330 632 0 0 0.2 0.2 {}
T {W=0.42 L=0.5  NOR: Q = ENB nor QB} 5130 72 0 0 0.2 0.2 {}
T {W=0.42 L=0.5} 5130 212 0 0 0.2 0.2 {}
T {W=0.42 L=0.5} 5130 632 0 0 0.2 0.2 {}
T {W=0.42 L=0.5} 5640 632 0 0 0.2 0.2 {}
T {W=2 L=0.15  NOR QB = X nor Q;
strong pull-up, trips late} 5990 72 0 0 0.2 0.2 {}
T {W=2 L=0.15} 5990 212 0 0 0.2 0.2 {}
T {W=0.42 L=1  weak: sets READY once
MP6 is off} 5990 632 0 0 0.2 0.2 {}
T {W=0.42 L=0.5} 6500 632 0 0 0.2 0.2 {}
T {W=0.42 L=0.5  buffer} 6850 72 0 0 0.2 0.2 {}
T {W=0.42 L=0.5  buffer} 6850 632 0 0 0.2 0.2 {}
T {W=0.42 L=0.5  DONE: start over,
latch set} 7260 72 0 0 0.2 0.2 {}
T {W=0.42 L=0.5  DONE driver} 7260 632 0 0 0.2 0.2 {}
T {W=3 L=3  about 20 fF: Q\nstays low as EN rises;\nthe latch set at release\nin a 10 ns step without it} 5560 980 0 0 0.2 0.2 {}
T {W=3 L=3  about 20 fF: QB\nstays high as EN rises} 6460 980 0 0 0.2 0.2 {}
N 120 520 140 520 {lab=GND}
N 120 660 140 660 {lab=GND}
N 120 690 120 780 {lab=GND}
N 940 660 960 660 {lab=GND}
N 940 690 940 780 {lab=GND}
N 1460 100 1480 100 {lab=VSTORE}
N 1460 70 1460 0 {lab=VSTORE}
N 1460 240 1480 240 {lab=VSTORE}
N 1460 660 1480 660 {lab=GND}
N 1460 690 1460 780 {lab=GND}
N 1960 660 1980 660 {lab=GND}
N 1960 690 1960 780 {lab=GND}
N 2450 100 2470 100 {lab=VSTORE}
N 2450 70 2450 0 {lab=VSTORE}
N 2450 660 2470 660 {lab=GND}
N 2450 690 2450 780 {lab=GND}
N 3200 240 3220 240 {lab=VSTORE}
N 3200 380 3220 380 {lab=VSTORE}
N 3200 660 3220 660 {lab=GND}
N 3200 690 3200 780 {lab=GND}
N 3710 660 3730 660 {lab=GND}
N 3710 690 3710 780 {lab=GND}
N 4210 660 4230 660 {lab=GND}
N 4210 690 4210 780 {lab=GND}
N 5010 100 5030 100 {lab=VSTORE}
N 5010 70 5010 0 {lab=VSTORE}
N 5010 240 5030 240 {lab=VSTORE}
N 5010 660 5030 660 {lab=GND}
N 5010 690 5010 780 {lab=GND}
N 5520 660 5540 660 {lab=GND}
N 5520 690 5520 780 {lab=GND}
N 5870 100 5890 100 {lab=VSTORE}
N 5870 70 5870 0 {lab=VSTORE}
N 5870 240 5890 240 {lab=VSTORE}
N 5870 660 5890 660 {lab=GND}
N 5870 690 5870 780 {lab=GND}
N 6380 660 6400 660 {lab=GND}
N 6380 690 6380 780 {lab=GND}
N 6730 100 6750 100 {lab=VSTORE}
N 6730 70 6730 0 {lab=VSTORE}
N 6730 660 6750 660 {lab=GND}
N 6730 690 6730 780 {lab=GND}
N 7140 100 7160 100 {lab=VSTORE}
N 7140 70 7140 0 {lab=VSTORE}
N 7140 660 7160 660 {lab=GND}
N 7140 690 7140 780 {lab=GND}
N 140 520 140 780 {lab=GND}
N 960 660 960 780 {lab=GND}
N 1480 240 1480 0 {lab=VSTORE}
N 1480 660 1480 780 {lab=GND}
N 1980 660 1980 780 {lab=GND}
N 2470 100 2470 0 {lab=VSTORE}
N 2470 660 2470 780 {lab=GND}
N 3220 380 3220 0 {lab=VSTORE}
N 3220 660 3220 780 {lab=GND}
N 3730 660 3730 780 {lab=GND}
N 4230 660 4230 780 {lab=GND}
N 5030 240 5030 0 {lab=VSTORE}
N 5030 660 5030 780 {lab=GND}
N 5540 660 5540 780 {lab=GND}
N 5890 240 5890 0 {lab=VSTORE}
N 5890 660 5890 780 {lab=GND}
N 6400 660 6400 780 {lab=GND}
N 6750 100 6750 0 {lab=VSTORE}
N 6750 660 6750 780 {lab=GND}
N 7160 100 7160 0 {lab=VSTORE}
N 7160 660 7160 780 {lab=GND}
N 120 490 120 450 {lab=D1}
N 120 450 520 450 {lab=D1}
N 70 450 120 450 {lab=D1}
N 60 520 80 520 {lab=NB}
N 60 660 80 660 {lab=RDYB}
N 120 550 120 630 {lab=DK}
N 70 590 120 590 {lab=DK}
N 820 310 940 310 {lab=GATE}
N 940 310 1400 310 {lab=GATE}
N 1400 310 1400 240 {lab=GATE}
N 1400 240 1420 240 {lab=GATE}
N 940 630 940 310 {lab=GATE}
N 880 660 900 660 {lab=NPS}
N 1400 100 1420 100 {lab=DONE}
N 1460 130 1460 210 {lab=RA}
N 1410 190 1460 190 {lab=RA}
N 1460 270 1460 630 {lab=R}
N 1400 660 1420 660 {lab=NB}
N 1960 630 1960 590 {lab=R}
N 1460 590 1960 590 {lab=R}
N 1960 590 2010 590 {lab=R}
N 1900 660 1920 660 {lab=ENB}
N 2390 100 2410 100 {lab=R}
N 2390 100 2390 660 {lab=R}
N 2390 660 2410 660 {lab=R}
N 1460 380 2390 380 {lab=R}
N 2450 130 2450 630 {lab=RB}
N 2450 380 2500 380 {lab=RB}
N 3080 170 3200 170 {lab=PA}
N 3200 170 3200 210 {lab=PA}
N 3200 170 3250 170 {lab=PA}
N 3140 240 3160 240 {lab=IB}
N 3140 380 3160 380 {lab=XS}
N 3200 270 3200 350 {lab=PCS}
N 3150 310 3200 310 {lab=PCS}
N 3200 410 3200 630 {lab=NPS}
N 3140 660 3160 660 {lab=NPS}
N 3140 660 3140 590 {lab=NPS}
N 3140 590 3200 590 {lab=NPS}
N 3200 470 3250 470 {lab=NPS}
N 3710 630 3710 590 {lab=X}
N 3650 660 3670 660 {lab=ENB}
N 4210 630 4210 590 {lab=XS}
N 4150 660 4170 660 {lab=ENB}
N 4950 100 4970 100 {lab=ENB}
N 4950 240 4970 240 {lab=QB}
N 5010 130 5010 210 {lab=QM}
N 4960 190 5010 190 {lab=QM}
N 5010 270 5010 630 {lab=Q}
N 5520 630 5520 590 {lab=Q}
N 5010 590 5520 590 {lab=Q}
N 4950 660 4970 660 {lab=ENB}
N 5460 660 5480 660 {lab=QB}
N 5810 100 5830 100 {lab=X}
N 5810 240 5830 240 {lab=Q}
N 5870 130 5870 210 {lab=QBM}
N 5820 190 5870 190 {lab=QBM}
N 5870 270 5870 630 {lab=QB}
N 6380 630 6380 590 {lab=QB}
N 5870 590 6380 590 {lab=QB}
N 5870 450 5920 450 {lab=QB}
N 5810 660 5830 660 {lab=X}
N 6320 660 6340 660 {lab=Q}
N 6670 100 6690 100 {lab=Q}
N 6670 100 6670 660 {lab=Q}
N 6670 660 6690 660 {lab=Q}
N 5010 380 5580 380 {lab=Q}
N 5580 380 5580 340 {lab=Q}
N 6620 380 6670 380 {lab=Q}
N 6730 130 6730 630 {lab=RDYB}
N 7080 100 7100 100 {lab=RDYB}
N 7080 100 7080 660 {lab=RDYB}
N 7080 660 7100 660 {lab=RDYB}
N 6730 380 7080 380 {lab=RDYB}
N 6730 480 6780 480 {lab=RDYB}
N 7140 130 7140 630 {lab=DONE}
N 7140 380 7190 380 {lab=DONE}
N 5520 970 5520 950 {lab=Q}
N 5520 1030 5520 1050 {lab=GND}
N 6420 970 6420 950 {lab=QB}
N 6420 1030 6420 1050 {lab=VSTORE}
N -100 0 7310 0 {lab=VSTORE}
N -100 780 7310 780 {lab=GND}
