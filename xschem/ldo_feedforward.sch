v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldo_feedforward.sch   slope feed-forward of VSTORE and VOUT onto the gate} -400 -320 0 0 0.5 0.5 {}
L 4 -400 -280 10100 -280 {}
T {Ports} -440 100 0 0 0.3 0.3 {}
T {Feed-forward} 40 -120 0 0 0.4 0.4 {}
T {Rising-store feed-forward} 4830 -120 0 0 0.4 0.4 {}
C {devices/iopin.sym} -100 0 0 1 {name=p_VSTORE lab=VSTORE}
C {devices/iopin.sym} -100 780 0 1 {name=p_GND lab=GND}
C {devices/iopin.sym} -400 160 0 0 {name=p_IB lab=IB}
C {devices/ipin.sym} -400 200 0 0 {name=p_ENB lab=ENB}
C {devices/ipin.sym} -400 240 0 0 {name=p_PA lab=PA}
C {devices/iopin.sym} -400 280 0 0 {name=p_GATE lab=GATE}
C {devices/ipin.sym} -400 320 0 0 {name=p_VOUT lab=VOUT}
C {devices/opin.sym} -400 360 0 0 {name=p_Y lab=Y}
C {devices/opin.sym} -400 400 0 0 {name=p_QO lab=QO}
C {devices/opin.sym} -400 440 0 0 {name=p_U lab=U}
C {sky130_fd_pr/nfet_01v8.sym} 2110 660 0 0 {name=MYO L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3590 660 0 0 {name=MFO L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1110 100 0 0 {name=CFF model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2620 380 0 1 {name=MFF L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 520 0 0 {name=MA L=0.5 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3100 240 0 0 {name=MPL L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1630 660 0 0 {name=MY L=16 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 240 0 0 {name=MPC1 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 660 0 0 {name=MYD L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 590 660 0 0 {name=MYS L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4110 240 0 0 {name=MPC2 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4890 240 0 0 {name=MARS L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4890 380 0 0 {name=MYCR L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4890 660 0 0 {name=MAR L=0.5 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5410 100 0 0 {name=MQT L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5410 240 0 0 {name=MQ1 L=2 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5920 240 0 0 {name=MQ2 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5410 660 0 0 {name=MQL1 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5920 660 0 0 {name=MQL2 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6440 660 0 0 {name=MSD L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6960 660 0 0 {name=MQO L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 7460 660 0 0 {name=MSNK L=0.5 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 7960 660 0 0 {name=MSNK2 L=0.5 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 7960 380 0 0 {name=MCAS L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 7960 100 0 0 {name=MUD L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 8470 100 0 0 {name=MUU L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 8990 380 0 0 {name=CV model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 240 0 0 {name=l67 lab=IB}
C {devices/lab_pin.sym} 120 170 0 0 {name=l68 lab=PA}
C {devices/lab_pin.sym} 170 450 0 1 {name=l69 lab=YD}
C {devices/lab_pin.sym} 2070 660 0 0 {name=l70 lab=ENB}
C {devices/lab_pin.sym} 560 450 0 0 {name=l71 lab=Y}
C {devices/lab_pin.sym} 2600 310 0 1 {name=l72 lab=GATE}
C {devices/lab_pin.sym} 3170 330 0 1 {name=l73 lab=FFG}
C {devices/lab_pin.sym} 3550 660 0 0 {name=l74 lab=ENB}
C {devices/lab_pin.sym} 3060 240 0 0 {name=l75 lab=IB}
C {devices/lab_pin.sym} 4070 240 0 0 {name=l76 lab=IB}
C {devices/lab_pin.sym} 4180 170 0 1 {name=l77 lab=PA}
C {devices/lab_pin.sym} 4130 400 0 1 {name=l78 lab=GATE}
C {devices/lab_pin.sym} 4850 240 0 0 {name=l79 lab=IB}
C {devices/lab_pin.sym} 4910 290 0 1 {name=l80 lab=YC}
C {devices/lab_pin.sym} 4910 190 0 1 {name=l81 lab=PA}
C {devices/lab_pin.sym} 4850 380 0 0 {name=l82 lab=YC}
C {devices/lab_pin.sym} 4910 330 0 1 {name=l83 lab=YC}
C {devices/lab_pin.sym} 4910 430 0 1 {name=l84 lab=YR}
C {devices/lab_pin.sym} 4850 660 0 0 {name=l85 lab=YR}
C {devices/lab_pin.sym} 4910 610 0 1 {name=l86 lab=YR}
C {devices/lab_pin.sym} 5370 100 0 0 {name=l87 lab=IB}
C {devices/lab_pin.sym} 5430 150 0 1 {name=l88 lab=QT}
C {devices/lab_pin.sym} 5430 50 0 1 {name=l89 lab=PA}
C {devices/lab_pin.sym} 5370 240 0 0 {name=l90 lab=Y}
C {devices/lab_pin.sym} 5430 290 0 1 {name=l91 lab=QA}
C {devices/lab_pin.sym} 5430 190 0 1 {name=l92 lab=QT}
C {devices/lab_pin.sym} 5880 240 0 0 {name=l93 lab=YR}
C {devices/lab_pin.sym} 5940 290 0 1 {name=l94 lab=QO}
C {devices/lab_pin.sym} 5940 190 0 1 {name=l95 lab=QT}
C {devices/lab_pin.sym} 5370 660 0 0 {name=l96 lab=QA}
C {devices/lab_pin.sym} 5430 610 0 1 {name=l97 lab=QA}
C {devices/lab_pin.sym} 5880 660 0 0 {name=l98 lab=QA}
C {devices/lab_pin.sym} 5940 610 0 1 {name=l99 lab=QO}
C {devices/lab_pin.sym} 6400 660 0 0 {name=l100 lab=QO}
C {devices/lab_pin.sym} 6460 610 0 1 {name=l101 lab=QO}
C {devices/lab_pin.sym} 6920 660 0 0 {name=l102 lab=ENB}
C {devices/lab_pin.sym} 6980 610 0 1 {name=l103 lab=QO}
C {devices/lab_pin.sym} 7420 660 0 0 {name=l104 lab=QO}
C {devices/lab_pin.sym} 7480 610 0 1 {name=l105 lab=Y}
C {devices/lab_pin.sym} 7920 660 0 0 {name=l106 lab=QO}
C {devices/lab_pin.sym} 7980 610 0 1 {name=l107 lab=UC}
C {devices/lab_pin.sym} 7920 380 0 0 {name=l108 lab=YC}
C {devices/lab_pin.sym} 7980 330 0 1 {name=l109 lab=U}
C {devices/lab_pin.sym} 7980 430 0 1 {name=l110 lab=UC}
C {devices/lab_pin.sym} 7920 100 0 0 {name=l111 lab=U}
C {devices/lab_pin.sym} 7980 150 0 1 {name=l112 lab=U}
C {devices/lab_pin.sym} 8430 100 0 0 {name=l113 lab=U}
C {devices/lab_pin.sym} 8490 150 0 1 {name=l114 lab=GATE}
C {devices/lab_pin.sym} 8990 330 0 1 {name=l115 lab=VOUT}
C {devices/lab_pin.sym} 8990 430 0 1 {name=l116 lab=Y}
T {W=1 L=16  standing current for
MFF, a few nA} 240 212 0 0 0.2 0.2 {}
T {W=1 L=4  standing current diode} 240 632 0 0 0.2 0.2 {}
T {W=1 L=4  pulls the standing
current through MFF: fast start of
the feedforward} 730 632 0 0 0.2 0.2 {}
T {W=50 L=50  5 pF = Cc: VSTORE slope
current} 1250 72 0 0 0.2 0.2 {}
T {W=0.42 L=16  Y clamp on VSTORE
rises; under 1 nA standing} 1770 632 0 0 0.2 0.2 {}
T {W=0.42 L=0.5  Y low with EN low:
the store's rise before release
would charge Y through CFF past
its working level, and MFF would
stay off until MYS had drained it} 2250 632 0 0 0.2 0.2 {}
T {W=2 L=0.5  takes Cc dVSTORE/dt
from the pass gate} 2650 388 0 0 0.2 0.2 {}
T {W=1 L=16  MA load, a few nA} 3240 212 0 0 0.2 0.2 {}
T {W=10 L=0.5  holds Y near 0.2 V,
below the lowest pass gate} 3240 492 0 0 0.2 0.2 {}
T {W=0.42 L=0.5  MFF off with EN low,
or it would pull the pass gate to
the held Y against MUP} 3730 632 0 0 0.2 0.2 {}
T {W=1 L=16  returns the standing
current to the pass gate: no
offset} 4250 212 0 0 0.2 0.2 {}
T {W=1 L=16  the same current as MPL,
so MAR sits at Y's working level} 5030 212 0 0 0.2 0.2 {}
T {W=0.42 L=1  lifts YC one Vgs above
YR: the cascode's gate} 5030 352 0 0 0.2 0.2 {}
T {W=10 L=0.5  replica of MA: YR is
Y's working level} 5030 632 0 0 0.2 0.2 {}
T {W=4 L=4  pair tail unit, 200 nA;
with MQT2 400 nA, so the pair puts
Y's excess on QO with half the
excursion of Y} 5550 72 0 0 0.2 0.2 {}
T {W=10 L=2  Y side; PMOS pair, since
Y sits near 0.3 V} 5550 212 0 0 0.2 0.2 {}
T {W=1 L=1  mirror diode} 5550 632 0 0 0.2 0.2 {}
T {W=8 L=2  YR side; 10:8 leaves a dead
zone of about 10 mV, 2 sigma of the
pair and replica: with none, the sink
stayed on in 2 of 16 samples} 6060 212 0 0 0.2 0.2 {}
T {W=1 L=1  mirror: QO takes the
pair's difference} 6060 632 0 0 0.2 0.2 {}
T {W=0.5 L=0.5  QO low-ohmic, so this
loop round Y has one slow pole} 6580 632 0 0 0.2 0.2 {}
T {W=0.42 L=0.5  QO low with EN low} 7100 632 0 0 0.2 0.2 {}
T {W=5 L=0.5  1:10 of MSD: up to 4
uA out of Y as the store rises, as
with 1:20 on the pair's 200 nA} 7600 632 0 0 0.2 0.2 {}
T {W=4 L=0.5  pull-up mirror diode} 8100 72 0 0 0.2 0.2 {}
T {W=4 L=0.5  holds MSNK2's drain
near Y's level: the copy is exact} 8100 352 0 0 0.2 0.2 {}
T {W=5 L=0.5  copy of MSNK; equal,
so a standing sink from Y comes
back to the gate} 8100 632 0 0 0.2 0.2 {}
T {W=4 L=0.5  1:1 onto the pass gate:
CFF dVSTORE/dt = Cc dVSTORE/dt} 8610 72 0 0 0.2 0.2 {}
T {W=50 L=50  5 pF: VOUT's slope
through Y onto the gate, both
ways; halves the dip of a load
step} 9130 352 0 0 0.2 0.2 {}
N 120 240 140 240 {lab=VSTORE}
N 120 660 140 660 {lab=GND}
N 120 690 120 780 {lab=GND}
N 610 660 630 660 {lab=GND}
N 610 690 610 780 {lab=GND}
N 1650 660 1670 660 {lab=GND}
N 1650 690 1650 780 {lab=GND}
N 2130 660 2150 660 {lab=GND}
N 2130 690 2130 780 {lab=GND}
N 2580 380 2600 380 {lab=GND}
N 3120 240 3140 240 {lab=VSTORE}
N 3120 520 3140 520 {lab=GND}
N 3120 550 3120 780 {lab=GND}
N 3610 660 3630 660 {lab=GND}
N 3610 690 3610 780 {lab=GND}
N 4130 240 4150 240 {lab=VSTORE}
N 4910 240 4930 240 {lab=VSTORE}
N 4910 380 4930 380 {lab=GND}
N 4910 660 4930 660 {lab=GND}
N 4910 690 4910 780 {lab=GND}
N 5430 100 5450 100 {lab=VSTORE}
N 5430 240 5450 240 {lab=VSTORE}
N 5430 660 5450 660 {lab=GND}
N 5430 690 5430 780 {lab=GND}
N 5940 240 5960 240 {lab=VSTORE}
N 5940 660 5960 660 {lab=GND}
N 5940 690 5940 780 {lab=GND}
N 6460 660 6480 660 {lab=GND}
N 6460 690 6460 780 {lab=GND}
N 6980 660 7000 660 {lab=GND}
N 6980 690 6980 780 {lab=GND}
N 7480 660 7500 660 {lab=GND}
N 7480 690 7480 780 {lab=GND}
N 7980 100 8000 100 {lab=VSTORE}
N 7980 70 7980 0 {lab=VSTORE}
N 7980 380 8000 380 {lab=GND}
N 7980 660 8000 660 {lab=GND}
N 7980 690 7980 780 {lab=GND}
N 8490 100 8510 100 {lab=VSTORE}
N 8490 70 8490 0 {lab=VSTORE}
N 140 240 140 0 {lab=VSTORE}
N 140 660 140 780 {lab=GND}
N 630 660 630 780 {lab=GND}
N 1670 660 1670 780 {lab=GND}
N 2150 660 2150 780 {lab=GND}
N 2580 380 2580 780 {lab=GND}
N 3140 240 3140 0 {lab=VSTORE}
N 3140 520 3140 780 {lab=GND}
N 3630 660 3630 780 {lab=GND}
N 4150 240 4150 0 {lab=VSTORE}
N 4930 240 4930 0 {lab=VSTORE}
N 4930 380 4930 780 {lab=GND}
N 5450 240 5450 0 {lab=VSTORE}
N 5450 660 5450 780 {lab=GND}
N 5960 240 5960 0 {lab=VSTORE}
N 5960 660 5960 780 {lab=GND}
N 6480 660 6480 780 {lab=GND}
N 7000 660 7000 780 {lab=GND}
N 7500 660 7500 780 {lab=GND}
N 8000 100 8000 0 {lab=VSTORE}
N 8000 380 8000 780 {lab=GND}
N 8510 100 8510 0 {lab=VSTORE}
N 60 240 80 240 {lab=IB}
N 120 210 120 170 {lab=PA}
N 120 270 120 630 {lab=YD}
N 120 450 170 450 {lab=YD}
N 60 660 80 660 {lab=YD}
N 60 660 60 590 {lab=YD}
N 60 590 120 590 {lab=YD}
N 120 590 550 590 {lab=YD}
N 550 590 550 660 {lab=YD}
N 550 660 570 660 {lab=YD}
N 610 630 610 450 {lab=Y}
N 1110 70 1110 0 {lab=VSTORE}
N 1110 130 1110 450 {lab=Y}
N 1650 630 1650 450 {lab=Y}
N 2130 630 2130 450 {lab=Y}
N 1590 660 1610 660 {lab=Y}
N 1590 660 1590 590 {lab=Y}
N 1590 590 1650 590 {lab=Y}
N 2070 660 2090 660 {lab=ENB}
N 2600 410 2600 450 {lab=Y}
N 3060 520 3080 520 {lab=Y}
N 3060 520 3060 450 {lab=Y}
N 610 450 1110 450 {lab=Y}
N 1110 450 1650 450 {lab=Y}
N 1650 450 2130 450 {lab=Y}
N 2130 450 2600 450 {lab=Y}
N 2600 450 3060 450 {lab=Y}
N 560 450 610 450 {lab=Y}
N 2600 350 2600 310 {lab=GATE}
N 3120 270 3120 490 {lab=FFG}
N 3120 330 3170 330 {lab=FFG}
N 2640 380 3120 380 {lab=FFG}
N 3610 630 3610 380 {lab=FFG}
N 3120 380 3610 380 {lab=FFG}
N 3550 660 3570 660 {lab=ENB}
N 3060 240 3080 240 {lab=IB}
N 4070 240 4090 240 {lab=IB}
N 3120 210 3120 170 {lab=PA}
N 3120 170 4130 170 {lab=PA}
N 4130 170 4130 210 {lab=PA}
N 4130 170 4180 170 {lab=PA}
N 4130 270 4130 400 {lab=GATE}
N 4850 240 4870 240 {lab=IB}
N 4910 270 4910 290 {lab=YC}
N 4910 210 4910 190 {lab=PA}
N 4850 380 4870 380 {lab=YC}
N 4910 350 4910 330 {lab=YC}
N 4910 410 4910 430 {lab=YR}
N 4850 660 4870 660 {lab=YR}
N 4910 630 4910 610 {lab=YR}
N 5370 100 5390 100 {lab=IB}
N 5430 130 5430 150 {lab=QT}
N 5430 70 5430 50 {lab=PA}
N 5370 240 5390 240 {lab=Y}
N 5430 270 5430 290 {lab=QA}
N 5430 210 5430 190 {lab=QT}
N 5880 240 5900 240 {lab=YR}
N 5940 270 5940 290 {lab=QO}
N 5940 210 5940 190 {lab=QT}
N 5370 660 5390 660 {lab=QA}
N 5430 630 5430 610 {lab=QA}
N 5880 660 5900 660 {lab=QA}
N 5940 630 5940 610 {lab=QO}
N 6400 660 6420 660 {lab=QO}
N 6460 630 6460 610 {lab=QO}
N 6920 660 6940 660 {lab=ENB}
N 6980 630 6980 610 {lab=QO}
N 7420 660 7440 660 {lab=QO}
N 7480 630 7480 610 {lab=Y}
N 7920 660 7940 660 {lab=QO}
N 7980 630 7980 610 {lab=UC}
N 7920 380 7940 380 {lab=YC}
N 7980 350 7980 330 {lab=U}
N 7980 410 7980 430 {lab=UC}
N 7920 100 7940 100 {lab=U}
N 7980 130 7980 150 {lab=U}
N 8430 100 8450 100 {lab=U}
N 8490 130 8490 150 {lab=GATE}
N 8990 350 8990 330 {lab=VOUT}
N 8990 410 8990 430 {lab=Y}
N -100 0 10100 0 {lab=VSTORE}
N -100 780 10100 780 {lab=GND}
T {Pair tail, second unit} 9260 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 9400 240 0 0 {name=MQT2 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 9380 240 9360 240 {lab=IB}
C {devices/lab_pin.sym} 9360 240 0 0 {name=l5500 lab=IB}
N 9420 210 9420 190 {lab=PA}
C {devices/lab_pin.sym} 9420 190 0 1 {name=l5501 lab=PA}
N 9420 270 9420 290 {lab=QT}
C {devices/lab_pin.sym} 9420 290 0 1 {name=l5502 lab=QT}
N 9420 240 9440 240 {lab=VSTORE}
N 9440 240 9440 0 {lab=VSTORE}
T {W=4 L=4  second tail unit of the
pair: 400 nA in all} 9540 212 0 0 0.2 0.2 {}
