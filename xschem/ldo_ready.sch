v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldo_ready.sch   READY's window comparators on FB and its output gate} -400 -320 0 0 0.5 0.5 {}
L 4 -400 -280 3520 -280 {}
T {Ports} -440 100 0 0 0.3 0.3 {}
T {READY window} 40 -120 0 0 0.4 0.4 {}
C {devices/iopin.sym} -100 0 0 1 {name=p_VSTORE lab=VSTORE}
C {devices/iopin.sym} -100 780 0 1 {name=p_GND lab=GND}
C {devices/ipin.sym} -400 160 0 0 {name=p_VREF lab=VREF}
C {devices/ipin.sym} -400 200 0 0 {name=p_FB lab=FB}
C {devices/ipin.sym} -400 240 0 0 {name=p_NB lab=NB}
C {devices/ipin.sym} -400 280 0 0 {name=p_DONE lab=DONE}
C {devices/ipin.sym} -400 320 0 0 {name=p_VOUT lab=VOUT}
C {devices/opin.sym} 3420 380 0 0 {name=p_READY lab=READY}
C {sky130_fd_pr/nfet_01v8.sym} 100 660 0 0 {name=MLT L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 520 0 0 {name=MLA L=2 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 520 0 0 {name=MLB L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MLPA L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=MLPB L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1120 660 0 0 {name=MHT L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 520 0 0 {name=MHA L=2 W=6.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1620 520 0 0 {name=MHB L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1120 100 0 0 {name=MHPA L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1620 100 0 0 {name=MHPB L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2140 100 0 0 {name=MNP1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2620 100 0 0 {name=MNP2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2970 100 0 0 {name=MNP3 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2140 380 0 0 {name=MNN1 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2620 520 0 0 {name=MNN2 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2970 660 0 0 {name=MNN3 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3320 100 0 0 {name=MRDP L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3320 660 0 0 {name=MRDN L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 660 0 0 {name=l117 lab=NB}
C {devices/lab_pin.sym} 120 610 0 1 {name=l118 lab=LT}
C {devices/lab_pin.sym} 60 520 0 0 {name=l119 lab=FB}
C {devices/lab_pin.sym} 120 470 0 1 {name=l120 lab=LA}
C {devices/lab_pin.sym} 120 570 0 1 {name=l121 lab=LT}
C {devices/lab_pin.sym} 560 520 0 0 {name=l122 lab=VREF}
C {devices/lab_pin.sym} 620 470 0 1 {name=l123 lab=OKL}
C {devices/lab_pin.sym} 620 570 0 1 {name=l124 lab=LT}
C {devices/lab_pin.sym} 60 100 0 0 {name=l125 lab=LA}
C {devices/lab_pin.sym} 120 150 0 1 {name=l126 lab=LA}
C {devices/lab_pin.sym} 560 100 0 0 {name=l127 lab=LA}
C {devices/lab_pin.sym} 620 150 0 1 {name=l128 lab=OKL}
C {devices/lab_pin.sym} 1080 660 0 0 {name=l129 lab=NB}
C {devices/lab_pin.sym} 1140 610 0 1 {name=l130 lab=HT}
C {devices/lab_pin.sym} 1080 520 0 0 {name=l131 lab=VREF}
C {devices/lab_pin.sym} 1140 470 0 1 {name=l132 lab=HA}
C {devices/lab_pin.sym} 1140 570 0 1 {name=l133 lab=HT}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l134 lab=FB}
C {devices/lab_pin.sym} 1640 470 0 1 {name=l135 lab=OKH}
C {devices/lab_pin.sym} 1640 570 0 1 {name=l136 lab=HT}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l137 lab=HA}
C {devices/lab_pin.sym} 1140 150 0 1 {name=l138 lab=HA}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l139 lab=HA}
C {devices/lab_pin.sym} 1640 150 0 1 {name=l140 lab=OKH}
C {devices/lab_pin.sym} 2100 100 0 0 {name=l141 lab=DONE}
C {devices/lab_pin.sym} 2160 150 0 1 {name=l142 lab=RDYN}
C {devices/lab_pin.sym} 2580 100 0 0 {name=l143 lab=OKL}
C {devices/lab_pin.sym} 2640 150 0 1 {name=l144 lab=RDYN}
C {devices/lab_pin.sym} 2930 100 0 0 {name=l145 lab=OKH}
C {devices/lab_pin.sym} 2990 150 0 1 {name=l146 lab=RDYN}
C {devices/lab_pin.sym} 2100 380 0 0 {name=l147 lab=DONE}
C {devices/lab_pin.sym} 2160 330 0 1 {name=l148 lab=RDYN}
C {devices/lab_pin.sym} 2160 430 0 1 {name=l149 lab=NA1}
C {devices/lab_pin.sym} 2580 520 0 0 {name=l150 lab=OKL}
C {devices/lab_pin.sym} 2640 470 0 1 {name=l151 lab=NA1}
C {devices/lab_pin.sym} 2640 570 0 1 {name=l152 lab=NA2}
C {devices/lab_pin.sym} 2930 660 0 0 {name=l153 lab=OKH}
C {devices/lab_pin.sym} 2990 610 0 1 {name=l154 lab=NA2}
C {devices/lab_pin.sym} 3280 660 0 0 {name=l155 lab=RDYN}
C {devices/lab_pin.sym} 3340 610 0 1 {name=l156 lab=READY}
C {devices/lab_pin.sym} 3280 100 0 0 {name=l157 lab=RDYN}
T {W=2 L=4  mirror diode} 240 72 0 0 0.2 0.2 {}
T {W=6 L=2  6:4 against MLB: OKL
falls near VOUT = 1.16 V at tt
(6.6:4 read 1.154 V)} 240 492 0 0 0.2 0.2 {}
T {W=1 L=4  tail, about 25 nA} 240 632 0 0 0.2 0.2 {}
T {W=2 L=4  OKL high while VOUT above
1.16 V} 740 72 0 0 0.2 0.2 {}
T {W=4 L=2  VREF side} 740 492 0 0 0.2 0.2 {}
T {W=2 L=4  mirror diode} 1260 72 0 0 0.2 0.2 {}
T {W=6.2 L=2  6.2:4 against MHB: OKH
falls near VOUT = 1.24 V at tt
(7:4 read 1.252 V)} 1260 492 0 0 0.2 0.2 {}
T {W=1 L=4  tail, about 25 nA} 1260 632 0 0 0.2 0.2 {}
T {W=2 L=4  OKH high while VOUT below
1.24 V} 1760 72 0 0 0.2 0.2 {}
T {W=4 L=2  FB side} 1760 492 0 0 0.2 0.2 {}
T {W=0.42 L=0.5  NAND: RDYN = not
(DONE and OKL and OKH)} 2280 72 0 0 0.2 0.2 {}
T {W=0.84 L=0.5  stack of three:
twice the width} 2280 352 0 0 0.2 0.2 {}
T {W=0.42 L=0.5} 2760 72 0 0 0.2 0.2 {}
T {W=0.84 L=0.5} 2760 492 0 0 0.2 0.2 {}
T {W=0.42 L=0.5} 3110 72 0 0 0.2 0.2 {}
T {W=0.84 L=0.5} 3110 632 0 0 0.2 0.2 {}
T {W=1 L=0.5  READY driver from VOUT:
READY swings in the 1.2 V domain
that it tells, not up to VSTORE} 3460 72 0 0 0.2 0.2 {}
T {W=0.5 L=0.5  READY driver} 3460 632 0 0 0.2 0.2 {}
N 120 100 140 100 {lab=VSTORE}
N 120 70 120 0 {lab=VSTORE}
N 120 520 140 520 {lab=GND}
N 120 660 140 660 {lab=GND}
N 120 690 120 780 {lab=GND}
N 620 100 640 100 {lab=VSTORE}
N 620 70 620 0 {lab=VSTORE}
N 620 520 640 520 {lab=GND}
N 1140 100 1160 100 {lab=VSTORE}
N 1140 70 1140 0 {lab=VSTORE}
N 1140 520 1160 520 {lab=GND}
N 1140 660 1160 660 {lab=GND}
N 1140 690 1140 780 {lab=GND}
N 1640 100 1660 100 {lab=VSTORE}
N 1640 70 1640 0 {lab=VSTORE}
N 1640 520 1660 520 {lab=GND}
N 2160 100 2180 100 {lab=VSTORE}
N 2160 70 2160 0 {lab=VSTORE}
N 2160 380 2180 380 {lab=GND}
N 2640 100 2660 100 {lab=VSTORE}
N 2640 70 2640 0 {lab=VSTORE}
N 2640 520 2660 520 {lab=GND}
N 2990 100 3010 100 {lab=VSTORE}
N 2990 70 2990 0 {lab=VSTORE}
N 2990 660 3010 660 {lab=GND}
N 2990 690 2990 780 {lab=GND}
N 3340 100 3360 100 {lab=VSTORE}
N 3340 70 3340 40 {lab=VOUT}
C {devices/lab_pin.sym} 3340 40 3 0 {name=l1010 lab=VOUT}
N 3340 660 3360 660 {lab=GND}
N 3340 690 3340 780 {lab=GND}
N 140 100 140 0 {lab=VSTORE}
N 140 520 140 780 {lab=GND}
N 640 100 640 0 {lab=VSTORE}
N 640 520 640 780 {lab=GND}
N 1160 100 1160 0 {lab=VSTORE}
N 1160 520 1160 780 {lab=GND}
N 1660 100 1660 0 {lab=VSTORE}
N 1660 520 1660 780 {lab=GND}
N 2180 100 2180 0 {lab=VSTORE}
N 2180 380 2180 780 {lab=GND}
N 2660 100 2660 0 {lab=VSTORE}
N 2660 520 2660 780 {lab=GND}
N 3010 100 3010 0 {lab=VSTORE}
N 3010 660 3010 780 {lab=GND}
N 3360 100 3360 0 {lab=VSTORE}
N 3360 660 3360 780 {lab=GND}
N 60 660 80 660 {lab=NB}
N 120 630 120 610 {lab=LT}
N 60 520 80 520 {lab=FB}
N 120 490 120 470 {lab=LA}
N 120 550 120 570 {lab=LT}
N 560 520 580 520 {lab=VREF}
N 620 490 620 470 {lab=OKL}
N 620 550 620 570 {lab=LT}
N 60 100 80 100 {lab=LA}
N 120 130 120 150 {lab=LA}
N 560 100 580 100 {lab=LA}
N 620 130 620 150 {lab=OKL}
N 1080 660 1100 660 {lab=NB}
N 1140 630 1140 610 {lab=HT}
N 1080 520 1100 520 {lab=VREF}
N 1140 490 1140 470 {lab=HA}
N 1140 550 1140 570 {lab=HT}
N 1580 520 1600 520 {lab=FB}
N 1640 490 1640 470 {lab=OKH}
N 1640 550 1640 570 {lab=HT}
N 1080 100 1100 100 {lab=HA}
N 1140 130 1140 150 {lab=HA}
N 1580 100 1600 100 {lab=HA}
N 1640 130 1640 150 {lab=OKH}
N 2100 100 2120 100 {lab=DONE}
N 2160 130 2160 150 {lab=RDYN}
N 2580 100 2600 100 {lab=OKL}
N 2640 130 2640 150 {lab=RDYN}
N 2930 100 2950 100 {lab=OKH}
N 2990 130 2990 150 {lab=RDYN}
N 2100 380 2120 380 {lab=DONE}
N 2160 350 2160 330 {lab=RDYN}
N 2160 410 2160 430 {lab=NA1}
N 2580 520 2600 520 {lab=OKL}
N 2640 490 2640 470 {lab=NA1}
N 2640 550 2640 570 {lab=NA2}
N 2930 660 2950 660 {lab=OKH}
N 2990 630 2990 610 {lab=NA2}
N 3280 660 3300 660 {lab=RDYN}
N 3340 630 3340 610 {lab=READY}
N 3280 100 3300 100 {lab=RDYN}
N 3340 130 3340 380 {lab=READY}
N 3340 380 3420 380 {lab=READY}
N 3340 630 3340 380 {lab=READY}
N -100 0 3520 0 {lab=VSTORE}
N -100 780 3520 780 {lab=GND}
