v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch  beta multiplier, K=4, with static start-up latch  (typed out by xschem/gen_bias.py)} -400 -1000 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -640 0 0 {name=p_VSTORE lab=VSTORE}
C {devices/opin.sym} -400 -620 0 0 {name=p_IB_LDO lab=IB_LDO}
C {devices/opin.sym} -400 -600 0 0 {name=p_IB_POR lab=IB_POR}
C {devices/opin.sym} -400 -580 0 0 {name=p_IB_LIM lab=IB_LIM}
C {devices/iopin.sym} -400 -560 0 0 {name=p_GND lab=GND}
T {core  I = n Vt ln4 / R, about 100 nA a branch} 0 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 -560 0 0 {name=M3 L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 60 -530 0 0 {name=l1 lab=VP}
C {devices/lab_pin.sym} 20 -560 0 0 {name=l2 lab=VP}
C {devices/lab_pin.sym} 60 -590 0 0 {name=l3 lab=VSTORE}
C {devices/lab_pin.sym} 60 -560 0 0 {name=l4 lab=VSTORE}
T {W=16 L=4  lvt: Vsg 0.55 V at ss_cold, fits 0.9 V} 85 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 -400 0 0 {name=M4 L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 60 -370 0 0 {name=l5 lab=VN}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l6 lab=VP}
C {devices/lab_pin.sym} 60 -430 0 0 {name=l7 lab=VSTORE}
C {devices/lab_pin.sym} 60 -400 0 0 {name=l8 lab=VSTORE}
T {W=16 L=4  copy of M3, long for low CLM} 85 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 -240 0 0 {name=M1 L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 -270 0 0 {name=l9 lab=VN}
C {devices/lab_pin.sym} 20 -240 0 0 {name=l10 lab=VN}
C {devices/lab_pin.sym} 60 -210 0 0 {name=l11 lab=GND}
C {devices/lab_pin.sym} 60 -240 0 0 {name=l12 lab=GND}
T {W=16 L=4  unit: 100 nA in weak inversion} 85 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 -80 0 0 {name=M2A L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 -110 0 0 {name=l13 lab=VP}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l14 lab=VN}
C {devices/lab_pin.sym} 60 -50 0 0 {name=l15 lab=SOURCE}
C {devices/lab_pin.sym} 60 -80 0 0 {name=l16 lab=GND}
T {K=4: four unit copies} 85 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -80 0 0 {name=M2B L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -110 0 0 {name=l17 lab=VP}
C {devices/lab_pin.sym} 280 -80 0 0 {name=l18 lab=VN}
C {devices/lab_pin.sym} 320 -50 0 0 {name=l19 lab=SOURCE}
C {devices/lab_pin.sym} 320 -80 0 0 {name=l20 lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 560 -80 0 0 {name=M2C L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -110 0 0 {name=l21 lab=VP}
C {devices/lab_pin.sym} 540 -80 0 0 {name=l22 lab=VN}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l23 lab=SOURCE}
C {devices/lab_pin.sym} 580 -80 0 0 {name=l24 lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 820 -80 0 0 {name=M2D L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -110 0 0 {name=l25 lab=VP}
C {devices/lab_pin.sym} 800 -80 0 0 {name=l26 lab=VN}
C {devices/lab_pin.sym} 840 -50 0 0 {name=l27 lab=SOURCE}
C {devices/lab_pin.sym} 840 -80 0 0 {name=l28 lab=GND}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 40 80 0 0 {name=R1 L=160 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 40 50 0 0 {name=l29 lab=SOURCE}
C {devices/lab_pin.sym} 40 110 0 0 {name=l30 lab=GND}
C {devices/lab_pin.sym} 20 80 0 0 {name=l31 lab=GND}
T {W=0.69 L=160  470 kohm sets 100 nA, 47 mV drop} 70 60 0 0 0.2 0.2 {}
T {outputs  100 nA sinks} 0 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 260 0 0 {name=MOUT1 L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 230 0 0 {name=l32 lab=IB_LDO}
C {devices/lab_pin.sym} 20 260 0 0 {name=l33 lab=VN}
C {devices/lab_pin.sym} 60 290 0 0 {name=l34 lab=GND}
C {devices/lab_pin.sym} 60 260 0 0 {name=l35 lab=GND}
T {unit copy of M1; L=4 for output resistance} 85 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=MOUT2 L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 0 {name=l36 lab=IB_POR}
C {devices/lab_pin.sym} 280 260 0 0 {name=l37 lab=VN}
C {devices/lab_pin.sym} 320 290 0 0 {name=l38 lab=GND}
C {devices/lab_pin.sym} 320 260 0 0 {name=l39 lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 560 260 0 0 {name=MOUT3 L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 230 0 0 {name=l40 lab=IB_LIM}
C {devices/lab_pin.sym} 540 260 0 0 {name=l41 lab=VN}
C {devices/lab_pin.sym} 580 290 0 0 {name=l42 lab=GND}
C {devices/lab_pin.sym} 580 260 0 0 {name=l43 lab=GND}
T {start-up latch  no static current once running} 1100 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 -600 0 0 {name=MLIM L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 -570 0 0 {name=l44 lab=LIMIT}
C {devices/lab_pin.sym} 1120 -600 0 0 {name=l45 lab=VN}
C {devices/lab_pin.sym} 1160 -630 0 0 {name=l46 lab=VSTORE}
C {devices/lab_pin.sym} 1160 -600 0 0 {name=l47 lab=VSTORE}
T {W=0.42 L=8  limits pull-up; gate on VN weakens it as the core starts} 1185 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 -460 0 0 {name=MPU2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 -430 0 0 {name=l48 lab=STACK}
C {devices/lab_pin.sym} 1120 -460 0 0 {name=l49 lab=RUNNING}
C {devices/lab_pin.sym} 1160 -490 0 0 {name=l50 lab=LIMIT}
C {devices/lab_pin.sym} 1160 -460 0 0 {name=l51 lab=VSTORE}
T {W=0.42 L=0.5  lvt: wins the race at power-up} 1185 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 -320 0 0 {name=MPU1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 -290 0 0 {name=l52 lab=START}
C {devices/lab_pin.sym} 1120 -320 0 0 {name=l53 lab=RUNNING}
C {devices/lab_pin.sym} 1160 -350 0 0 {name=l54 lab=STACK}
C {devices/lab_pin.sym} 1160 -320 0 0 {name=l55 lab=VSTORE}
T {stacked pair cuts leakage to 3 nA at ff_hot} 1185 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -160 0 0 {name=MSENSE1 L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -190 0 0 {name=l56 lab=START}
C {devices/lab_pin.sym} 1120 -160 0 0 {name=l57 lab=VN}
C {devices/lab_pin.sym} 1160 -130 0 0 {name=l58 lab=GND}
C {devices/lab_pin.sym} 1160 -160 0 0 {name=l59 lab=GND}
T {two unit copies: core current pulls START low} 1185 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -160 0 0 {name=MSENSE2 L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -190 0 0 {name=l60 lab=START}
C {devices/lab_pin.sym} 1380 -160 0 0 {name=l61 lab=VN}
C {devices/lab_pin.sym} 1420 -130 0 0 {name=l62 lab=GND}
C {devices/lab_pin.sym} 1420 -160 0 0 {name=l63 lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -460 0 0 {name=MINVP L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -430 0 0 {name=l64 lab=RUNNING}
C {devices/lab_pin.sym} 1680 -460 0 0 {name=l65 lab=START}
C {devices/lab_pin.sym} 1720 -490 0 0 {name=l66 lab=VSTORE}
C {devices/lab_pin.sym} 1720 -460 0 0 {name=l67 lab=VSTORE}
T {W=0.42 L=4  regular Vth 1 V: slow to raise RUNNING} 1745 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -320 0 0 {name=MINVN L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -350 0 0 {name=l68 lab=RUNNING}
C {devices/lab_pin.sym} 1680 -320 0 0 {name=l69 lab=START}
C {devices/lab_pin.sym} 1720 -290 0 0 {name=l70 lab=GND}
C {devices/lab_pin.sym} 1720 -320 0 0 {name=l71 lab=GND}
T {W=2 L=0.15  low trip point} 1745 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -600 0 0 {name=MINJ L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -570 0 0 {name=l72 lab=VN}
C {devices/lab_pin.sym} 1680 -600 0 0 {name=l73 lab=RUNNING}
C {devices/lab_pin.sym} 1720 -630 0 0 {name=l74 lab=VSTORE}
C {devices/lab_pin.sym} 1720 -600 0 0 {name=l75 lab=VSTORE}
T {W=1 L=1  injects into VN while RUNNING is low; regular Vth for low off leakage} 1745 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 0 0 0 {name=CSTART L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 30 0 0 {name=l76 lab=VSTORE}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l77 lab=START}
C {devices/lab_pin.sym} 1160 -30 0 0 {name=l78 lab=VSTORE}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l79 lab=VSTORE}
T {W=2 L=2  gate capacitor: START follows VSTORE at power-up} 1185 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=CRUN L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l80 lab=GND}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l81 lab=RUNNING}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l82 lab=GND}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l83 lab=GND}
T {W=2 L=2  gate capacitor: RUNNING stays low at power-up} 1745 -20 0 0 0.2 0.2 {}
