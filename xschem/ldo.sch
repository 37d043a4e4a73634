v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldo.sch  1.2 V LDO, PMOS pass, 5T OTA, Miller  (typed out by xschem/gen_ldo.py)} -400 -1000 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -480 0 0 {name=p_VSTORE lab=VSTORE}
C {devices/ipin.sym} -400 -460 0 0 {name=p_VREF lab=VREF}
C {devices/iopin.sym} -400 -440 0 0 {name=p_IB lab=IB}
C {devices/ipin.sym} -400 -420 0 0 {name=p_EN lab=EN}
C {devices/opin.sym} -400 -400 0 0 {name=p_VOUT lab=VOUT}
C {devices/ipin.sym} -400 -380 0 0 {name=p_FB lab=FB}
C {devices/opin.sym} -400 -360 0 0 {name=p_FBDIV lab=FBDIV}
C {devices/opin.sym} -400 -340 0 0 {name=p_READY lab=READY}
C {devices/iopin.sym} -400 -320 0 0 {name=p_GND lab=GND}
T {Bias and enable} -60 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPB L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=IB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VSTORE}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSTORE}
T {W=2 L=4  IB diode, 100 nA sunk by the bias} 45 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MSN L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l5 lab=NS}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 lab=ENB}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 lab=VSTORE}
C {devices/lab_pin.sym} 20 160 0 0 {name=l8 lab=VSTORE}
T {W=2 L=0.5  NB branch on with EN} 45 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MPN L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 350 0 0 {name=l9 lab=NB}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 lab=IB}
C {devices/lab_pin.sym} 20 290 0 0 {name=l11 lab=NS}
C {devices/lab_pin.sym} 20 320 0 0 {name=l12 lab=VSTORE}
T {W=2 L=4  1:1 of IB, 100 nA} 45 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MNB L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 0 {name=l13 lab=NB}
C {devices/lab_pin.sym} -20 480 0 0 {name=l14 lab=NB}
C {devices/lab_pin.sym} 20 510 0 0 {name=l15 lab=GND}
C {devices/lab_pin.sym} 20 480 0 0 {name=l16 lab=GND}
T {W=2 L=2  NB diode; same unit as the tail} 45 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MNO L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 0 {name=l17 lab=NB}
C {devices/lab_pin.sym} -20 640 0 0 {name=l18 lab=ENB}
C {devices/lab_pin.sym} 20 670 0 0 {name=l19 lab=GND}
C {devices/lab_pin.sym} 20 640 0 0 {name=l20 lab=GND}
T {W=0.42 L=0.5  tail off with EN low} 45 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MT L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l21 lab=TS}
C {devices/lab_pin.sym} -20 800 0 0 {name=l22 lab=NB}
C {devices/lab_pin.sym} 20 830 0 0 {name=l23 lab=GND}
C {devices/lab_pin.sym} 20 800 0 0 {name=l24 lab=GND}
T {W=2 L=2  tail 100 nA, 1:1; Vds >= 0.2 V at ss_cold} 45 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MIP L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 990 0 0 {name=l25 lab=ENB}
C {devices/lab_pin.sym} -20 960 0 0 {name=l26 lab=EN}
C {devices/lab_pin.sym} 20 930 0 0 {name=l27 lab=VSTORE}
C {devices/lab_pin.sym} 20 960 0 0 {name=l28 lab=VSTORE}
T {W=0.42 L=0.5  ENB inverter} 45 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=MIN L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1090 0 0 {name=l29 lab=ENB}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l30 lab=EN}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l31 lab=GND}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l32 lab=GND}
T {W=0.42 L=0.5  ENB inverter} 45 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1280 0 0 {name=MUP L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1310 0 0 {name=l33 lab=GATE}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l34 lab=EN}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l35 lab=VSTORE}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l36 lab=VSTORE}
T {W=0.42 L=0.35  pass gate to VSTORE with EN low} 45 1260 0 0 0.2 0.2 {}
T {OTA and pass device} 840 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=M1A L=2 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l37 lab=D1}
C {devices/lab_pin.sym} 880 0 0 0 {name=l38 lab=FB}
C {devices/lab_pin.sym} 920 30 0 0 {name=l39 lab=TS}
C {devices/lab_pin.sym} 920 0 0 0 {name=l40 lab=GND}
T {W=3 L=2  input unit, 4 a side, 12 nA each, weak inversion} 945 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 160 0 0 {name=M1B L=2 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 130 0 0 {name=l41 lab=D1}
C {devices/lab_pin.sym} 880 160 0 0 {name=l42 lab=FB}
C {devices/lab_pin.sym} 920 190 0 0 {name=l43 lab=TS}
C {devices/lab_pin.sym} 920 160 0 0 {name=l44 lab=GND}
T {W=3 L=2  FB side} 945 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 320 0 0 {name=M1C L=2 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 290 0 0 {name=l45 lab=D1}
C {devices/lab_pin.sym} 880 320 0 0 {name=l46 lab=FB}
C {devices/lab_pin.sym} 920 350 0 0 {name=l47 lab=TS}
C {devices/lab_pin.sym} 920 320 0 0 {name=l48 lab=GND}
T {W=3 L=2  FB side} 945 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 480 0 0 {name=M1D L=2 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 450 0 0 {name=l49 lab=D1}
C {devices/lab_pin.sym} 880 480 0 0 {name=l50 lab=FB}
C {devices/lab_pin.sym} 920 510 0 0 {name=l51 lab=TS}
C {devices/lab_pin.sym} 920 480 0 0 {name=l52 lab=GND}
T {W=3 L=2  FB side} 945 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 640 0 0 {name=M2A L=2 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 610 0 0 {name=l53 lab=GATE}
C {devices/lab_pin.sym} 880 640 0 0 {name=l54 lab=VREF}
C {devices/lab_pin.sym} 920 670 0 0 {name=l55 lab=TS}
C {devices/lab_pin.sym} 920 640 0 0 {name=l56 lab=GND}
T {W=3 L=2  VREF side, 2 units to the pass gate} 945 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 800 0 0 {name=M2B L=2 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 770 0 0 {name=l57 lab=GATE}
C {devices/lab_pin.sym} 880 800 0 0 {name=l58 lab=VREF}
C {devices/lab_pin.sym} 920 830 0 0 {name=l59 lab=TS}
C {devices/lab_pin.sym} 920 800 0 0 {name=l60 lab=GND}
T {W=3 L=2} 945 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 960 0 0 {name=M2X L=2 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 930 0 0 {name=l61 lab=XD}
C {devices/lab_pin.sym} 880 960 0 0 {name=l62 lab=VREF}
C {devices/lab_pin.sym} 920 990 0 0 {name=l63 lab=TS}
C {devices/lab_pin.sym} 920 960 0 0 {name=l64 lab=GND}
T {W=3 L=2  VREF side, 1 unit to detector X} 945 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1120 0 0 {name=M2S L=2 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 1090 0 0 {name=l65 lab=XSD}
C {devices/lab_pin.sym} 880 1120 0 0 {name=l66 lab=VREF}
C {devices/lab_pin.sym} 920 1150 0 0 {name=l67 lab=TS}
C {devices/lab_pin.sym} 920 1120 0 0 {name=l68 lab=GND}
T {W=3 L=2  VREF side, 1 unit to start detector XS} 945 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1280 0 0 {name=MXE L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1250 0 0 {name=l69 lab=X}
C {devices/lab_pin.sym} 880 1280 0 0 {name=l70 lab=EN}
C {devices/lab_pin.sym} 920 1310 0 0 {name=l71 lab=XD}
C {devices/lab_pin.sym} 920 1280 0 0 {name=l72 lab=GND}
T {W=1 L=0.5  opens with EN low: X and XS are held low then, and through M2X, M2S the tail node would pull the pass gate down} 945 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1440 0 0 {name=MXSE L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1410 0 0 {name=l73 lab=XS}
C {devices/lab_pin.sym} 880 1440 0 0 {name=l74 lab=EN}
C {devices/lab_pin.sym} 920 1470 0 0 {name=l75 lab=XSD}
C {devices/lab_pin.sym} 920 1440 0 0 {name=l76 lab=GND}
T {W=1 L=0.5  the same for XS} 945 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1600 0 0 {name=M3A L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1630 0 0 {name=l77 lab=D1}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l78 lab=D1}
C {devices/lab_pin.sym} 920 1570 0 0 {name=l79 lab=VSTORE}
C {devices/lab_pin.sym} 920 1600 0 0 {name=l80 lab=VSTORE}
T {W=2 L=4  mirror unit; units only: weak-inversion current is not linear in W} 945 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1760 0 0 {name=M3B L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1790 0 0 {name=l81 lab=D1}
C {devices/lab_pin.sym} 880 1760 0 0 {name=l82 lab=D1}
C {devices/lab_pin.sym} 920 1730 0 0 {name=l83 lab=VSTORE}
C {devices/lab_pin.sym} 920 1760 0 0 {name=l84 lab=VSTORE}
T {W=2 L=4  mirror diode, 4 units} 945 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1920 0 0 {name=M3C L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1950 0 0 {name=l85 lab=D1}
C {devices/lab_pin.sym} 880 1920 0 0 {name=l86 lab=D1}
C {devices/lab_pin.sym} 920 1890 0 0 {name=l87 lab=VSTORE}
C {devices/lab_pin.sym} 920 1920 0 0 {name=l88 lab=VSTORE}
T {W=2 L=4} 945 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2080 0 0 {name=M3D L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2110 0 0 {name=l89 lab=D1}
C {devices/lab_pin.sym} 880 2080 0 0 {name=l90 lab=D1}
C {devices/lab_pin.sym} 920 2050 0 0 {name=l91 lab=VSTORE}
C {devices/lab_pin.sym} 920 2080 0 0 {name=l92 lab=VSTORE}
T {W=2 L=4} 945 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2240 0 0 {name=M4A L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2270 0 0 {name=l93 lab=GATE}
C {devices/lab_pin.sym} 880 2240 0 0 {name=l94 lab=D1}
C {devices/lab_pin.sym} 920 2210 0 0 {name=l95 lab=VSTORE}
C {devices/lab_pin.sym} 920 2240 0 0 {name=l96 lab=VSTORE}
T {W=2 L=4  2 units against M2A, M2B; gate up to VSTORE-0.1 V} 945 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2400 0 0 {name=M4B L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2430 0 0 {name=l97 lab=GATE}
C {devices/lab_pin.sym} 880 2400 0 0 {name=l98 lab=D1}
C {devices/lab_pin.sym} 920 2370 0 0 {name=l99 lab=VSTORE}
C {devices/lab_pin.sym} 920 2400 0 0 {name=l100 lab=VSTORE}
T {W=2 L=4} 945 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2560 0 0 {name=M4X L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2590 0 0 {name=l101 lab=X}
C {devices/lab_pin.sym} 880 2560 0 0 {name=l102 lab=D1}
C {devices/lab_pin.sym} 920 2530 0 0 {name=l103 lab=VSTORE}
C {devices/lab_pin.sym} 920 2560 0 0 {name=l104 lab=VSTORE}
T {W=2 L=4  X source: 1 + 0.5 units against 1, X falls at FB = VREF-13 mV} 945 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2720 0 0 {name=M4XB L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2750 0 0 {name=l105 lab=XM}
C {devices/lab_pin.sym} 880 2720 0 0 {name=l106 lab=D1}
C {devices/lab_pin.sym} 920 2690 0 0 {name=l107 lab=VSTORE}
C {devices/lab_pin.sym} 920 2720 0 0 {name=l108 lab=VSTORE}
T {W=2 L=4  half unit: two in series} 945 2700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2880 0 0 {name=M4XC L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2910 0 0 {name=l109 lab=X}
C {devices/lab_pin.sym} 880 2880 0 0 {name=l110 lab=D1}
C {devices/lab_pin.sym} 920 2850 0 0 {name=l111 lab=XM}
C {devices/lab_pin.sym} 920 2880 0 0 {name=l112 lab=VSTORE}
T {W=2 L=4} 945 2860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 3040 0 0 {name=M4S L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 3070 0 0 {name=l113 lab=XS}
C {devices/lab_pin.sym} 880 3040 0 0 {name=l114 lab=D1}
C {devices/lab_pin.sym} 920 3010 0 0 {name=l115 lab=VSTORE}
C {devices/lab_pin.sym} 920 3040 0 0 {name=l116 lab=VSTORE}
T {W=2 L=4  XS source: 3 units against 1, XS falls at FB = VREF-36 mV} 945 3020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 3200 0 0 {name=M4T L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 3230 0 0 {name=l117 lab=XS}
C {devices/lab_pin.sym} 880 3200 0 0 {name=l118 lab=D1}
C {devices/lab_pin.sym} 920 3170 0 0 {name=l119 lab=VSTORE}
C {devices/lab_pin.sym} 920 3200 0 0 {name=l120 lab=VSTORE}
T {W=2 L=4} 945 3180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 3360 0 0 {name=M4U L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 3390 0 0 {name=l121 lab=XS}
C {devices/lab_pin.sym} 880 3360 0 0 {name=l122 lab=D1}
C {devices/lab_pin.sym} 920 3330 0 0 {name=l123 lab=VSTORE}
C {devices/lab_pin.sym} 920 3360 0 0 {name=l124 lab=VSTORE}
T {W=2 L=4} 945 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 3520 0 0 {name=MP L=0.35 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 3550 0 0 {name=l125 lab=VOUT}
C {devices/lab_pin.sym} 880 3520 0 0 {name=l126 lab=GATE}
C {devices/lab_pin.sym} 920 3490 0 0 {name=l127 lab=VSTORE}
C {devices/lab_pin.sym} 920 3520 0 0 {name=l128 lab=VSTORE}
T {W=40 L=0.35  pass; 20 uA at 150 mV drop-out, ss_cold; wide keeps the gate above Y} 945 3500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 3680 0 0 {name=CC model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 3650 0 0 {name=l129 lab=GATE}
C {devices/lab_pin.sym} 900 3710 0 0 {name=l130 lab=VOUT}
T {W=50 L=50  Miller 5 pF; UGF gm1/2Cc below gm2/Cout} 930 3660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 3840 0 0 {name=COUT model=cap_mim_m3_1 W=224 L=224 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 3810 0 0 {name=l131 lab=VOUT}
C {devices/lab_pin.sym} 900 3870 0 0 {name=l132 lab=GND}
T {W=224 L=224  output 100 pF} 930 3820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 4000 0 0 {name=MDK L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 3970 0 0 {name=l133 lab=D1}
C {devices/lab_pin.sym} 880 4000 0 0 {name=l134 lab=NB}
C {devices/lab_pin.sym} 920 4030 0 0 {name=l135 lab=DK}
C {devices/lab_pin.sym} 920 4000 0 0 {name=l136 lab=GND}
T {W=0.42 L=8  keeps the mirror diode D1 near its working level during the start: about 9 nA (7..10 over corners), under a third of M2S, so XS and X do not trip on it} 945 3980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 4160 0 0 {name=MDKS L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 4130 0 0 {name=l137 lab=DK}
C {devices/lab_pin.sym} 880 4160 0 0 {name=l138 lab=RDYB}
C {devices/lab_pin.sym} 920 4190 0 0 {name=l139 lab=GND}
C {devices/lab_pin.sym} 920 4160 0 0 {name=l140 lab=GND}
T {W=0.42 L=0.5  keep-alive off once READY: no offset in regulation} 945 4140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 4320 0 0 {name=MYO L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 4290 0 0 {name=l141 lab=Y}
C {devices/lab_pin.sym} 880 4320 0 0 {name=l142 lab=ENB}
C {devices/lab_pin.sym} 920 4350 0 0 {name=l143 lab=GND}
C {devices/lab_pin.sym} 920 4320 0 0 {name=l144 lab=GND}
T {W=0.42 L=0.5  Y low with EN low: the store's rise before release would charge Y through CFF past its working level, and MFF would stay off until MYS had drained it} 945 4300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 4480 0 0 {name=MFO L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 4450 0 0 {name=l145 lab=FFG}
C {devices/lab_pin.sym} 880 4480 0 0 {name=l146 lab=ENB}
C {devices/lab_pin.sym} 920 4510 0 0 {name=l147 lab=GND}
C {devices/lab_pin.sym} 920 4480 0 0 {name=l148 lab=GND}
T {W=0.42 L=0.5  MFF off with EN low, or it would pull the pass gate to the held Y against MUP} 945 4460 0 0 0.2 0.2 {}
T {Divider 2:1, 4 x 200 kohm} 1740 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1800 0 0 0 {name=R1 L=135.5 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l149 lab=VOUT}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l150 lab=DA}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l151 lab=GND}
T {L=135.5  200 kohm unit; 1.41 um for ratio match} 1830 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1800 160 0 0 {name=R2 L=135.5 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 130 0 0 {name=l152 lab=DA}
C {devices/lab_pin.sym} 1800 190 0 0 {name=l153 lab=FBDIV}
C {devices/lab_pin.sym} 1780 160 0 0 {name=l154 lab=GND}
T {L=135.5  200 kohm unit} 1830 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1800 320 0 0 {name=R3 L=135.5 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 290 0 0 {name=l155 lab=FBDIV}
C {devices/lab_pin.sym} 1800 350 0 0 {name=l156 lab=DB}
C {devices/lab_pin.sym} 1780 320 0 0 {name=l157 lab=GND}
T {L=135.5  200 kohm unit} 1830 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1800 480 0 0 {name=R4 L=135.5 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 450 0 0 {name=l158 lab=DB}
C {devices/lab_pin.sym} 1800 510 0 0 {name=l159 lab=GND}
C {devices/lab_pin.sym} 1780 480 0 0 {name=l160 lab=GND}
T {L=135.5  200 kohm unit; 1.5 uA least load} 1830 460 0 0 0.2 0.2 {}
T {Start and undershoot pull-down} 2640 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 0 0 0 {name=CFF model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 -30 0 0 {name=l161 lab=VSTORE}
C {devices/lab_pin.sym} 2700 30 0 0 {name=l162 lab=Y}
T {W=50 L=50  5 pF = Cc: VSTORE slope current} 2730 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 160 0 0 {name=MFF L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 130 0 0 {name=l163 lab=GATE}
C {devices/lab_pin.sym} 2680 160 0 0 {name=l164 lab=FFG}
C {devices/lab_pin.sym} 2720 190 0 0 {name=l165 lab=Y}
C {devices/lab_pin.sym} 2720 160 0 0 {name=l166 lab=GND}
T {W=2 L=0.5  takes Cc dVSTORE/dt from the pass gate} 2745 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 320 0 0 {name=MA L=0.5 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 290 0 0 {name=l167 lab=FFG}
C {devices/lab_pin.sym} 2680 320 0 0 {name=l168 lab=Y}
C {devices/lab_pin.sym} 2720 350 0 0 {name=l169 lab=GND}
C {devices/lab_pin.sym} 2720 320 0 0 {name=l170 lab=GND}
T {W=10 L=0.5  holds Y near 0.2 V, below the lowest pass gate} 2745 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 480 0 0 {name=MPL L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 510 0 0 {name=l171 lab=FFG}
C {devices/lab_pin.sym} 2680 480 0 0 {name=l172 lab=IB}
C {devices/lab_pin.sym} 2720 450 0 0 {name=l173 lab=PA}
C {devices/lab_pin.sym} 2720 480 0 0 {name=l174 lab=VSTORE}
T {W=1 L=16  MA load, a few nA} 2745 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 640 0 0 {name=MY L=16 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 610 0 0 {name=l175 lab=Y}
C {devices/lab_pin.sym} 2680 640 0 0 {name=l176 lab=Y}
C {devices/lab_pin.sym} 2720 670 0 0 {name=l177 lab=GND}
C {devices/lab_pin.sym} 2720 640 0 0 {name=l178 lab=GND}
T {W=0.42 L=16  Y clamp on VSTORE rises; under 1 nA standing} 2745 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 800 0 0 {name=MPC1 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 830 0 0 {name=l179 lab=YD}
C {devices/lab_pin.sym} 2680 800 0 0 {name=l180 lab=IB}
C {devices/lab_pin.sym} 2720 770 0 0 {name=l181 lab=PA}
C {devices/lab_pin.sym} 2720 800 0 0 {name=l182 lab=VSTORE}
T {W=1 L=16  standing current for MFF, a few nA} 2745 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 960 0 0 {name=MYD L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 930 0 0 {name=l183 lab=YD}
C {devices/lab_pin.sym} 2680 960 0 0 {name=l184 lab=YD}
C {devices/lab_pin.sym} 2720 990 0 0 {name=l185 lab=GND}
C {devices/lab_pin.sym} 2720 960 0 0 {name=l186 lab=GND}
T {W=1 L=4  standing current diode} 2745 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1120 0 0 {name=MYS L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1090 0 0 {name=l187 lab=Y}
C {devices/lab_pin.sym} 2680 1120 0 0 {name=l188 lab=YD}
C {devices/lab_pin.sym} 2720 1150 0 0 {name=l189 lab=GND}
C {devices/lab_pin.sym} 2720 1120 0 0 {name=l190 lab=GND}
T {W=1 L=4  pulls the standing current through MFF: fast start of the feedforward} 2745 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1280 0 0 {name=MPC2 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1310 0 0 {name=l191 lab=GATE}
C {devices/lab_pin.sym} 2680 1280 0 0 {name=l192 lab=IB}
C {devices/lab_pin.sym} 2720 1250 0 0 {name=l193 lab=PA}
C {devices/lab_pin.sym} 2720 1280 0 0 {name=l194 lab=VSTORE}
T {W=1 L=16  returns the standing current to the pass gate: no offset} 2745 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1440 0 0 {name=MXO L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1410 0 0 {name=l195 lab=X}
C {devices/lab_pin.sym} 2680 1440 0 0 {name=l196 lab=ENB}
C {devices/lab_pin.sym} 2720 1470 0 0 {name=l197 lab=GND}
C {devices/lab_pin.sym} 2720 1440 0 0 {name=l198 lab=GND}
T {W=0.42 L=0.5  X low with EN low: no false READY} 2745 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1600 0 0 {name=MXSO L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1570 0 0 {name=l199 lab=XS}
C {devices/lab_pin.sym} 2680 1600 0 0 {name=l200 lab=ENB}
C {devices/lab_pin.sym} 2720 1630 0 0 {name=l201 lab=GND}
C {devices/lab_pin.sym} 2720 1600 0 0 {name=l202 lab=GND}
T {W=0.42 L=0.5  XS low with EN low} 2745 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1760 0 0 {name=MSP L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1790 0 0 {name=l203 lab=PA}
C {devices/lab_pin.sym} 2680 1760 0 0 {name=l204 lab=ENB}
C {devices/lab_pin.sym} 2720 1730 0 0 {name=l205 lab=VSTORE}
C {devices/lab_pin.sym} 2720 1760 0 0 {name=l206 lab=VSTORE}
T {W=0.5 L=0.5  pull-down source on with EN} 2745 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1920 0 0 {name=MP5 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1950 0 0 {name=l207 lab=PC}
C {devices/lab_pin.sym} 2680 1920 0 0 {name=l208 lab=IB}
C {devices/lab_pin.sym} 2720 1890 0 0 {name=l209 lab=PA}
C {devices/lab_pin.sym} 2720 1920 0 0 {name=l210 lab=VSTORE}
T {W=4 L=4  strong path limit, about 200 nA} 2745 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 2080 0 0 {name=MP6 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 2110 0 0 {name=l211 lab=NPD}
C {devices/lab_pin.sym} 2680 2080 0 0 {name=l212 lab=X}
C {devices/lab_pin.sym} 2720 2050 0 0 {name=l213 lab=PC}
C {devices/lab_pin.sym} 2720 2080 0 0 {name=l214 lab=VSTORE}
T {W=0.42 L=0.5  switch, on while X low; small load on X} 2745 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 2240 0 0 {name=MN8 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 2210 0 0 {name=l215 lab=NPD}
C {devices/lab_pin.sym} 2680 2240 0 0 {name=l216 lab=NPD}
C {devices/lab_pin.sym} 2720 2270 0 0 {name=l217 lab=GND}
C {devices/lab_pin.sym} 2720 2240 0 0 {name=l218 lab=GND}
T {W=1 L=1  pull-down mirror diode} 2745 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 2400 0 0 {name=MN9A L=1 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 2370 0 0 {name=l219 lab=GATE}
C {devices/lab_pin.sym} 2680 2400 0 0 {name=l220 lab=NPS}
C {devices/lab_pin.sym} 2720 2430 0 0 {name=l221 lab=GND}
C {devices/lab_pin.sym} 2720 2400 0 0 {name=l222 lab=GND}
T {W=2.5 L=1  start sink, ramp about 70 mV/us into Cc} 2745 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 2560 0 0 {name=MP5S L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 2590 0 0 {name=l223 lab=PCS}
C {devices/lab_pin.sym} 2680 2560 0 0 {name=l224 lab=IB}
C {devices/lab_pin.sym} 2720 2530 0 0 {name=l225 lab=PA}
C {devices/lab_pin.sym} 2720 2560 0 0 {name=l226 lab=VSTORE}
T {W=2 L=4  start path limit, about 100 nA} 2745 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 2720 0 0 {name=MP6S L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 2750 0 0 {name=l227 lab=NPS}
C {devices/lab_pin.sym} 2680 2720 0 0 {name=l228 lab=XS}
C {devices/lab_pin.sym} 2720 2690 0 0 {name=l229 lab=PCS}
C {devices/lab_pin.sym} 2720 2720 0 0 {name=l230 lab=VSTORE}
T {W=0.42 L=0.5  on while XS low (FB under 0.56 V)} 2745 2700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 2880 0 0 {name=MN8S L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 2850 0 0 {name=l231 lab=NPS}
C {devices/lab_pin.sym} 2680 2880 0 0 {name=l232 lab=NPS}
C {devices/lab_pin.sym} 2720 2910 0 0 {name=l233 lab=GND}
C {devices/lab_pin.sym} 2720 2880 0 0 {name=l234 lab=GND}
T {W=1 L=1  start mirror diode} 2745 2860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 3040 0 0 {name=MN9B L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 3010 0 0 {name=l235 lab=GATE}
C {devices/lab_pin.sym} 2680 3040 0 0 {name=l236 lab=NPD}
C {devices/lab_pin.sym} 2720 3070 0 0 {name=l237 lab=NS9}
C {devices/lab_pin.sym} 2720 3040 0 0 {name=l238 lab=GND}
T {W=10 L=1  about 2 uA on FB undershoot after READY, and in the first gate fall} 2745 3020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 3200 0 0 {name=MN10 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 3170 0 0 {name=l239 lab=NS9}
C {devices/lab_pin.sym} 2680 3200 0 0 {name=l240 lab=RB}
C {devices/lab_pin.sym} 2720 3230 0 0 {name=l241 lab=GND}
C {devices/lab_pin.sym} 2720 3200 0 0 {name=l242 lab=GND}
T {W=1 L=0.5  strong path off while the pass device ramps} 2745 3180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 3360 0 0 {name=MRS L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 3390 0 0 {name=l243 lab=RA}
C {devices/lab_pin.sym} 2680 3360 0 0 {name=l244 lab=READY}
C {devices/lab_pin.sym} 2720 3330 0 0 {name=l245 lab=VSTORE}
C {devices/lab_pin.sym} 2720 3360 0 0 {name=l246 lab=VSTORE}
T {W=0.42 L=0.35  replica off once READY} 2745 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 3520 0 0 {name=MR L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 3550 0 0 {name=l247 lab=R}
C {devices/lab_pin.sym} 2680 3520 0 0 {name=l248 lab=GATE}
C {devices/lab_pin.sym} 2720 3490 0 0 {name=l249 lab=RA}
C {devices/lab_pin.sym} 2720 3520 0 0 {name=l250 lab=VSTORE}
T {W=0.42 L=0.35  pass replica 1:48} 2745 3500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 3680 0 0 {name=MRN L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 3650 0 0 {name=l251 lab=R}
C {devices/lab_pin.sym} 2680 3680 0 0 {name=l252 lab=NB}
C {devices/lab_pin.sym} 2720 3710 0 0 {name=l253 lab=GND}
C {devices/lab_pin.sym} 2720 3680 0 0 {name=l254 lab=GND}
T {W=1 L=4  12 nA: R high at 0.6 uA of pass current} 2745 3660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 3840 0 0 {name=MRO L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 3810 0 0 {name=l255 lab=R}
C {devices/lab_pin.sym} 2680 3840 0 0 {name=l256 lab=ENB}
C {devices/lab_pin.sym} 2720 3870 0 0 {name=l257 lab=GND}
C {devices/lab_pin.sym} 2720 3840 0 0 {name=l258 lab=GND}
T {W=0.42 L=0.5  R low with EN low} 2745 3820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 4000 0 0 {name=MRIP L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 4030 0 0 {name=l259 lab=RB}
C {devices/lab_pin.sym} 2680 4000 0 0 {name=l260 lab=R}
C {devices/lab_pin.sym} 2720 3970 0 0 {name=l261 lab=VSTORE}
C {devices/lab_pin.sym} 2720 4000 0 0 {name=l262 lab=VSTORE}
T {W=0.42 L=0.5  RB inverter} 2745 3980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 4160 0 0 {name=MRIN L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 4130 0 0 {name=l263 lab=RB}
C {devices/lab_pin.sym} 2680 4160 0 0 {name=l264 lab=R}
C {devices/lab_pin.sym} 2720 4190 0 0 {name=l265 lab=GND}
C {devices/lab_pin.sym} 2720 4160 0 0 {name=l266 lab=GND}
T {W=0.42 L=0.5  RB inverter} 2745 4140 0 0 0.2 0.2 {}
T {READY latch} 3540 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MQP1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 30 0 0 {name=l267 lab=QM}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l268 lab=ENB}
C {devices/lab_pin.sym} 3620 -30 0 0 {name=l269 lab=VSTORE}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l270 lab=VSTORE}
T {W=0.42 L=0.5  NOR: Q = ENB nor QB} 3645 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 160 0 0 {name=MQP2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 190 0 0 {name=l271 lab=Q}
C {devices/lab_pin.sym} 3580 160 0 0 {name=l272 lab=QB}
C {devices/lab_pin.sym} 3620 130 0 0 {name=l273 lab=QM}
C {devices/lab_pin.sym} 3620 160 0 0 {name=l274 lab=VSTORE}
T {W=0.42 L=0.5} 3645 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 320 0 0 {name=MQN1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 290 0 0 {name=l275 lab=Q}
C {devices/lab_pin.sym} 3580 320 0 0 {name=l276 lab=ENB}
C {devices/lab_pin.sym} 3620 350 0 0 {name=l277 lab=GND}
C {devices/lab_pin.sym} 3620 320 0 0 {name=l278 lab=GND}
T {W=0.42 L=0.5} 3645 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 480 0 0 {name=MQN2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 450 0 0 {name=l279 lab=Q}
C {devices/lab_pin.sym} 3580 480 0 0 {name=l280 lab=QB}
C {devices/lab_pin.sym} 3620 510 0 0 {name=l281 lab=GND}
C {devices/lab_pin.sym} 3620 480 0 0 {name=l282 lab=GND}
T {W=0.42 L=0.5} 3645 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 640 0 0 {name=MBP1 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 670 0 0 {name=l283 lab=QBM}
C {devices/lab_pin.sym} 3580 640 0 0 {name=l284 lab=X}
C {devices/lab_pin.sym} 3620 610 0 0 {name=l285 lab=VSTORE}
C {devices/lab_pin.sym} 3620 640 0 0 {name=l286 lab=VSTORE}
T {W=2 L=0.15  NOR QB = X nor Q; strong pull-up, trips late} 3645 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 800 0 0 {name=MBP2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 830 0 0 {name=l287 lab=QB}
C {devices/lab_pin.sym} 3580 800 0 0 {name=l288 lab=Q}
C {devices/lab_pin.sym} 3620 770 0 0 {name=l289 lab=QBM}
C {devices/lab_pin.sym} 3620 800 0 0 {name=l290 lab=VSTORE}
T {W=2 L=0.15} 3645 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 960 0 0 {name=MBN1 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 930 0 0 {name=l291 lab=QB}
C {devices/lab_pin.sym} 3580 960 0 0 {name=l292 lab=X}
C {devices/lab_pin.sym} 3620 990 0 0 {name=l293 lab=GND}
C {devices/lab_pin.sym} 3620 960 0 0 {name=l294 lab=GND}
T {W=0.42 L=1  weak: sets READY once MP6 is off} 3645 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1120 0 0 {name=MBN2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 1090 0 0 {name=l295 lab=QB}
C {devices/lab_pin.sym} 3580 1120 0 0 {name=l296 lab=Q}
C {devices/lab_pin.sym} 3620 1150 0 0 {name=l297 lab=GND}
C {devices/lab_pin.sym} 3620 1120 0 0 {name=l298 lab=GND}
T {W=0.42 L=0.5} 3645 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1280 0 0 {name=MOP1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 1310 0 0 {name=l299 lab=RDYB}
C {devices/lab_pin.sym} 3580 1280 0 0 {name=l300 lab=Q}
C {devices/lab_pin.sym} 3620 1250 0 0 {name=l301 lab=VSTORE}
C {devices/lab_pin.sym} 3620 1280 0 0 {name=l302 lab=VSTORE}
T {W=0.42 L=0.5  buffer} 3645 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1440 0 0 {name=MON1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 1410 0 0 {name=l303 lab=RDYB}
C {devices/lab_pin.sym} 3580 1440 0 0 {name=l304 lab=Q}
C {devices/lab_pin.sym} 3620 1470 0 0 {name=l305 lab=GND}
C {devices/lab_pin.sym} 3620 1440 0 0 {name=l306 lab=GND}
T {W=0.42 L=0.5  buffer} 3645 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1600 0 0 {name=MOP2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 1630 0 0 {name=l307 lab=READY}
C {devices/lab_pin.sym} 3580 1600 0 0 {name=l308 lab=RDYB}
C {devices/lab_pin.sym} 3620 1570 0 0 {name=l309 lab=VSTORE}
C {devices/lab_pin.sym} 3620 1600 0 0 {name=l310 lab=VSTORE}
T {W=1 L=0.5  READY driver, rail to rail} 3645 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1760 0 0 {name=MON2 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 1730 0 0 {name=l311 lab=READY}
C {devices/lab_pin.sym} 3580 1760 0 0 {name=l312 lab=RDYB}
C {devices/lab_pin.sym} 3620 1790 0 0 {name=l313 lab=GND}
C {devices/lab_pin.sym} 3620 1760 0 0 {name=l314 lab=GND}
T {W=0.5 L=0.5  READY driver} 3645 1740 0 0 0.2 0.2 {}
