v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================================
por.sch  divider against VREF, two-stage comparator, switched hysteresis
==================================================================} -200 -900 0 0 0.3 0.3 {}
T {divider  26 + 20 + 3 units of W=0.69 L=100 (290 kohm), 113 nA at 1.6 V} -200 -700 0 0 0.25 0.25 {}
T {rise 0.6 x 46/20 = 1.380 V; fall 0.6 x 49/23 = 1.278 V} -200 -665 0 0 0.2 0.2 {}
T {each leg one device of whole units: sigma(ratio) 0.1 %; heads add 0.06 %, under the mismatch} -200 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 -400 0 0 {name=RTOP L=2600 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
T {L=2600  26 units} 20 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 -200 0 0 {name=RBOTTOM L=2000 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
T {L=2000  20 units} 20 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 20 0 0 {name=RHYSTERESIS L=300 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
T {L=300  3 units,
shorted while EN is
low} 20 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 80 0 0 {name=MHYST L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=2 L=0.15  shorts
the hysteresis units
while EN is low} 360 120 0 0 0.2 0.2 {}
T {comparator  PMOS pair, tail mirrored from IB} 400 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 -420 0 1 {name=MBIAS L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {W=4 L=4  diode for the
100 nA sink from the
bias} 170 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 -420 0 0 {name=MTAIL L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {W=4 L=4  tail 100 nA} 770 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1050 -420 0 0 {name=MLOAD2 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {W=2 L=4  second
stage 50 nA} 1170 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -250 0 0 {name=MINTAP L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {W=8 L=2  16 um2 pair for
sigma(Vos) near 2 mV} 230 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 -250 0 1 {name=MINREF L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {matched to MINTAP} 900 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -60 0 1 {name=MLOADTAP L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=2 L=8  low gm load,
small share of offset} 540 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 -60 0 0 {name=MLOADREF L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=2 L=8  diode
side on VREF} 880 -20 0 0 0.2 0.2 {}
T {second stage} 1000 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1050 -60 0 0 {name=MGAIN L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {W=1 L=1  common
source; STAGE2 high
releases} 1100 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -60 0 0 {name=MDEFAULT L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {W=0.42 L=1  default
pull-down by leakage:
holds EN low while the
bias is off} 1360 10 0 0 0.2 0.2 {}
T {output inverters  rail to rail} 1560 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1650 -300 0 0 {name=MINV1P L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.84 L=0.5
regular Vth: low
leakage} 1490 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1650 -100 0 0 {name=MINV1N L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.42 L=0.5  minimum
width, regular Vth:
low leakage} 1700 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1950 -300 0 0 {name=MINV2P L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.84 L=0.5  drives
the LDO enable} 2010 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1950 -100 0 0 {name=MINV2N L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.42 L=0.5  half the
PMOS width, so EN pulls up
about as hard as it pulls
down} 2010 -40 0 0 0.2 0.2 {}
C {devices/iopin.sym} -150 -500 0 1 {name=p_VSTORE lab=VSTORE}
C {devices/ipin.sym} 940 -250 0 1 {name=p_VREF lab=VREF}
C {devices/ipin.sym} 330 -340 0 0 {name=p_IB lab=IB}
C {devices/opin.sym} 2100 -200 0 0 {name=p_EN lab=EN}
C {devices/opin.sym} 1760 -400 0 0 {name=p_ENB lab=ENB}
C {devices/iopin.sym} -150 200 0 1 {name=p_GND lab=GND}
N -150 -500 1990 -500 {lab=VSTORE}
N -150 200 1990 200 {lab=GND}
N 0 -430 0 -500 {lab=VSTORE}
N 0 -370 0 -230 {lab=TAP}
N 0 -170 0 -10 {lab=SWITCHED}
N 0 50 0 200 {lab=GND}
N -20 -400 -40 -400 {lab=GND}
N -20 -200 -40 -200 {lab=GND}
N -20 20 -40 20 {lab=GND}
N -40 -400 -40 200 {lab=GND}
C {devices/lab_pin.sym} 0 -320 0 1 {name=l1 lab=TAP}
C {devices/lab_pin.sym} 0 -100 0 0 {name=l2 lab=SWITCHED}
N 0 -80 320 -80 {lab=SWITCHED}
N 320 -80 320 50 {lab=SWITCHED}
N 320 110 320 200 {lab=GND}
N 320 80 340 80 {lab=GND}
N 340 80 340 200 {lab=GND}
N 280 80 260 80 {lab=ENB}
C {devices/lab_pin.sym} 260 80 0 0 {name=l3 lab=ENB}
N 430 -450 430 -500 {lab=VSTORE}
N 430 -420 410 -420 {lab=VSTORE}
N 410 -420 410 -500 {lab=VSTORE}
N 670 -450 670 -500 {lab=VSTORE}
N 670 -420 690 -420 {lab=VSTORE}
N 690 -420 690 -500 {lab=VSTORE}
N 470 -420 630 -420 {lab=IB}
N 490 -420 490 -360 {lab=IB}
N 490 -360 430 -360 {lab=IB}
N 430 -390 430 -340 {lab=IB}
N 430 -340 330 -340 {lab=IB}
N 670 -390 670 -320 {lab=TAIL}
N 500 -280 500 -320 {lab=TAIL}
N 500 -320 840 -320 {lab=TAIL}
N 840 -320 840 -280 {lab=TAIL}
C {devices/lab_pin.sym} 670 -350 0 1 {name=l4 lab=TAIL}
N 0 -250 460 -250 {lab=TAP}
N 880 -250 940 -250 {lab=VREF}
N 500 -250 840 -250 {lab=VSTORE}
N 670 -250 670 -220 {lab=VSTORE}
C {devices/lab_pin.sym} 670 -220 0 1 {name=l5 lab=VSTORE}
N 500 -220 500 -90 {lab=STAGE1}
N 840 -220 840 -90 {lab=MIRROR}
N 540 -60 800 -60 {lab=MIRROR}
N 780 -60 780 -120 {lab=MIRROR}
N 780 -120 840 -120 {lab=MIRROR}
C {devices/lab_pin.sym} 500 -150 0 0 {name=l6 lab=STAGE1}
C {devices/lab_pin.sym} 840 -160 0 1 {name=l7 lab=MIRROR}
N 500 -30 500 200 {lab=GND}
N 500 -60 480 -60 {lab=GND}
N 480 -60 480 200 {lab=GND}
N 840 -30 840 200 {lab=GND}
N 840 -60 860 -60 {lab=GND}
N 860 -60 860 200 {lab=GND}
N 1070 -450 1070 -500 {lab=VSTORE}
N 1070 -420 1090 -420 {lab=VSTORE}
N 1090 -420 1090 -500 {lab=VSTORE}
N 1030 -420 1010 -420 {lab=IB}
C {devices/lab_pin.sym} 1010 -420 0 0 {name=l8 lab=IB}
N 1070 -390 1070 -90 {lab=STAGE2}
N 1030 -60 1010 -60 {lab=STAGE1}
C {devices/lab_pin.sym} 1010 -60 0 0 {name=l9 lab=STAGE1}
N 1070 -30 1070 200 {lab=GND}
N 1070 -60 1090 -60 {lab=GND}
N 1090 -60 1090 200 {lab=GND}
N 1320 -90 1320 -120 {lab=STAGE2}
N 1320 -120 1070 -120 {lab=STAGE2}
N 1280 -60 1260 -60 {lab=GND}
N 1260 -60 1260 200 {lab=GND}
N 1320 -30 1320 200 {lab=GND}
N 1320 -60 1340 -60 {lab=GND}
N 1340 -60 1340 200 {lab=GND}
C {devices/lab_pin.sym} 1070 -250 0 1 {name=l10 lab=STAGE2}
N 1070 -200 1610 -200 {lab=STAGE2}
N 1630 -300 1610 -300 {lab=STAGE2}
N 1610 -300 1610 -100 {lab=STAGE2}
N 1610 -100 1630 -100 {lab=STAGE2}
N 1670 -270 1670 -130 {lab=ENB}
N 1670 -330 1670 -500 {lab=VSTORE}
N 1670 -300 1690 -300 {lab=VSTORE}
N 1690 -300 1690 -500 {lab=VSTORE}
N 1670 -70 1670 200 {lab=GND}
N 1670 -100 1690 -100 {lab=GND}
N 1690 -100 1690 200 {lab=GND}
N 1930 -300 1910 -300 {lab=ENB}
N 1910 -300 1910 -100 {lab=ENB}
N 1910 -100 1930 -100 {lab=ENB}
N 1970 -270 1970 -130 {lab=EN}
N 1970 -330 1970 -500 {lab=VSTORE}
N 1970 -300 1990 -300 {lab=VSTORE}
N 1990 -300 1990 -500 {lab=VSTORE}
N 1970 -70 1970 200 {lab=GND}
N 1970 -100 1990 -100 {lab=GND}
N 1990 -100 1990 200 {lab=GND}
N 1670 -200 1910 -200 {lab=ENB}
N 1760 -200 1760 -400 {lab=ENB}
N 1970 -200 2100 -200 {lab=EN}
