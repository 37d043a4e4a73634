v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================================
bias.sch  beta multiplier, K=4, with static start-up latch
==================================================================} -420 -820 0 0 0.3 0.3 {}
T {core  I = n Vt ln4 / R, about 100 nA a branch} 880 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -400 0 0 {name=M3 L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {W=16 L=4  lvt: Vsg 0.55 V at
ss_cold, fits 0.9 V} 1220 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -400 0 1 {name=M4 L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {W=16 L=4  copy of M3,
long for low CLM} 740 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 1 {name=M1 L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=16 L=4  unit: 100
nA in weak inversion} 950 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=M2A L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {K=4: four unit copies} 1240 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -100 0 0 {name=M2B L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1620 -100 0 0 {name=M2C L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -100 0 0 {name=M2D L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1300 100 0 0 {name=R1 L=160 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
T {W=0.69 L=160  470 kohm sets 100
nA, 47 mV drop} 1440 80 0 0 0.2 0.2 {}
T {outputs  100 nA sinks} 2050 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2050 100 0 0 {name=MOUT1 L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {unit copy of M1; L=4 for output
resistance} 2050 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2310 100 0 0 {name=MOUT2 L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2570 100 0 0 {name=MOUT3 L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {start-up latch  no static current once running} -200 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -400 0 1 {name=MLIM L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {W=0.42 L=8  limits pull-up; gate
on VN weakens it as the core
starts} -224 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -280 0 1 {name=MPU2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {W=0.42 L=0.5  lvt: wins the race
at power-up} -224 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -160 0 1 {name=MPU1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {stacked pair cuts leakage to 3 nA
at ff_hot} -224 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 1 {name=MSENSE1 L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two unit copies: core current
pulls START low} -150 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 100 0 1 {name=MSENSE2 L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -230 0 0 {name=MINVP L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.42 L=4  regular Vth 1
V: slow to raise RUNNING} 470 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -10 0 0 {name=MINVN L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {W=2 L=0.15  low trip point} 450 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=MINJ L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=1 L=1  injects into VN
while RUNNING is low;
regular Vth for low off
leakage} 470 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -400 0 0 {name=CSTART L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {W=2 L=2  gate capacitor: START follows
VSTORE at power-up} 150 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 150 0 0 {name=CRUN L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=2 L=2  gate capacitor: RUNNING stays
low at power-up} 470 230 0 0 0.2 0.2 {}
C {devices/iopin.sym} -420 -500 0 1 {name=p_VSTORE lab=VSTORE}
C {devices/opin.sym} 2070 -50 0 0 {name=p_IB_LDO lab=IB_LDO}
N 2070 70 2070 -50 {lab=IB_LDO}
C {devices/opin.sym} 2330 -50 0 0 {name=p_IB_POR lab=IB_POR}
N 2330 70 2330 -50 {lab=IB_POR}
C {devices/opin.sym} 2590 -50 0 0 {name=p_IB_LIM lab=IB_LIM}
N 2590 70 2590 -50 {lab=IB_LIM}
C {devices/iopin.sym} -420 300 0 1 {name=p_GND lab=GND}
N -420 -500 1140 -500 {lab=VSTORE}
N -420 300 2610 300 {lab=GND}
N 80 -430 80 -500 {lab=VSTORE}
N 80 -370 80 -310 {lab=LIMIT}
N 80 -250 80 -190 {lab=STACK}
N 80 -130 80 70 {lab=START}
N 80 -400 60 -400 {lab=VSTORE}
N 80 -280 60 -280 {lab=VSTORE}
N 80 -160 60 -160 {lab=VSTORE}
N 60 -160 60 -500 {lab=VSTORE}
N 120 -400 140 -400 {lab=VN}
C {devices/lab_pin.sym} 140 -400 0 1 {name=l1 lab=VN}
N 120 -280 170 -280 {lab=RUNNING}
N 170 -280 170 -160 {lab=RUNNING}
N 170 -160 120 -160 {lab=RUNNING}
C {devices/lab_pin.sym} 170 -220 0 1 {name=l2 lab=RUNNING}
N -220 70 -220 50 {lab=START}
N -220 50 80 50 {lab=START}
N 80 130 80 300 {lab=GND}
N 80 100 60 100 {lab=GND}
N 60 100 60 300 {lab=GND}
N 120 100 140 100 {lab=VN}
C {devices/lab_pin.sym} 140 100 0 1 {name=l3 lab=VN}
N -220 130 -220 300 {lab=GND}
N -220 100 -240 100 {lab=GND}
N -240 100 -240 300 {lab=GND}
N -180 100 -160 100 {lab=VN}
C {devices/lab_pin.sym} -160 100 0 1 {name=l4 lab=VN}
C {devices/lab_pin.sym} 80 -340 0 1 {name=l5 lab=LIMIT}
C {devices/lab_pin.sym} 80 -220 0 1 {name=l6 lab=STACK}
C {devices/lab_pin.sym} 80 0 0 1 {name=l7 lab=START}
N 280 -430 280 -500 {lab=VSTORE}
N 280 -370 300 -370 {lab=VSTORE}
N 300 -370 300 -500 {lab=VSTORE}
N 280 -400 300 -400 {lab=VSTORE}
N 240 -400 220 -400 {lab=START}
N 220 -400 220 -100 {lab=START}
N 80 -100 360 -100 {lab=START}
N 380 -230 360 -230 {lab=START}
N 360 -230 360 -10 {lab=START}
N 360 -10 380 -10 {lab=START}
N 420 -200 420 -40 {lab=RUNNING}
N 420 -260 420 -500 {lab=VSTORE}
N 420 -230 440 -230 {lab=VSTORE}
N 440 -230 440 -500 {lab=VSTORE}
N 420 20 420 300 {lab=GND}
N 420 -10 440 -10 {lab=GND}
N 440 -10 440 300 {lab=GND}
N 420 -120 640 -120 {lab=RUNNING}
N 680 -400 640 -400 {lab=RUNNING}
N 640 -400 640 150 {lab=RUNNING}
N 640 150 680 150 {lab=RUNNING}
C {devices/lab_pin.sym} 640 40 0 1 {name=l8 lab=RUNNING}
N 720 -430 720 -500 {lab=VSTORE}
N 720 -400 740 -400 {lab=VSTORE}
N 740 -400 740 -500 {lab=VSTORE}
N 720 180 720 300 {lab=GND}
N 720 120 740 120 {lab=GND}
N 740 120 740 300 {lab=GND}
N 720 150 740 150 {lab=GND}
N 880 -430 880 -500 {lab=VSTORE}
N 1120 -430 1120 -500 {lab=VSTORE}
N 880 -400 860 -400 {lab=VSTORE}
N 860 -400 860 -500 {lab=VSTORE}
N 1120 -400 1140 -400 {lab=VSTORE}
N 1140 -400 1140 -500 {lab=VSTORE}
N 920 -400 1080 -400 {lab=VP}
N 1060 -400 1060 -340 {lab=VP}
N 1060 -340 1120 -340 {lab=VP}
N 1120 -370 1120 -130 {lab=VP}
N 880 -370 880 -130 {lab=VN}
N 720 -370 720 -250 {lab=VN}
N 720 -250 880 -250 {lab=VN}
N 920 -100 1080 -100 {lab=VN}
N 940 -100 940 -160 {lab=VN}
N 940 -160 880 -160 {lab=VN}
N 880 -70 880 300 {lab=GND}
N 880 -100 860 -100 {lab=GND}
N 860 -100 860 300 {lab=GND}
C {devices/lab_pin.sym} 1000 -100 0 0 {name=l9 lab=VN}
N 1120 -160 1900 -160 {lab=VP}
N 1120 -40 1900 -40 {lab=SOURCE}
N 1120 -70 1120 -40 {lab=SOURCE}
N 1380 -130 1380 -160 {lab=VP}
N 1380 -70 1380 -40 {lab=SOURCE}
N 1340 -100 1320 -100 {lab=VN}
C {devices/lab_pin.sym} 1320 -100 0 0 {name=l10 lab=VN}
N 1640 -130 1640 -160 {lab=VP}
N 1640 -70 1640 -40 {lab=SOURCE}
N 1600 -100 1580 -100 {lab=VN}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l11 lab=VN}
N 1900 -130 1900 -160 {lab=VP}
N 1900 -70 1900 -40 {lab=SOURCE}
N 1860 -100 1840 -100 {lab=VN}
C {devices/lab_pin.sym} 1840 -100 0 0 {name=l12 lab=VN}
N 1120 -100 1170 -100 {lab=GND}
C {devices/lab_pin.sym} 1170 -100 0 1 {name=l13 lab=GND}
N 1380 -100 1430 -100 {lab=GND}
C {devices/lab_pin.sym} 1430 -100 0 1 {name=l14 lab=GND}
N 1640 -100 1690 -100 {lab=GND}
C {devices/lab_pin.sym} 1690 -100 0 1 {name=l15 lab=GND}
N 1900 -100 1950 -100 {lab=GND}
C {devices/lab_pin.sym} 1950 -100 0 1 {name=l16 lab=GND}
C {devices/lab_pin.sym} 1900 -40 0 1 {name=l17 lab=SOURCE}
C {devices/lab_pin.sym} 1900 -160 0 1 {name=l18 lab=VP}
N 1300 70 1300 -40 {lab=SOURCE}
N 1300 130 1300 300 {lab=GND}
N 1280 100 1260 100 {lab=GND}
N 1260 100 1260 300 {lab=GND}
N 2070 130 2070 300 {lab=GND}
N 2070 100 2090 100 {lab=GND}
N 2090 100 2090 300 {lab=GND}
N 2030 100 2010 100 {lab=VN}
C {devices/lab_pin.sym} 2010 100 0 0 {name=l19 lab=VN}
N 2330 130 2330 300 {lab=GND}
N 2330 100 2350 100 {lab=GND}
N 2350 100 2350 300 {lab=GND}
N 2290 100 2270 100 {lab=VN}
C {devices/lab_pin.sym} 2270 100 0 0 {name=l20 lab=VN}
N 2590 130 2590 300 {lab=GND}
N 2590 100 2610 100 {lab=GND}
N 2610 100 2610 300 {lab=GND}
N 2550 100 2530 100 {lab=VN}
C {devices/lab_pin.sym} 2530 100 0 0 {name=l21 lab=VN}
