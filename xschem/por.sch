v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {por.sch  divider against VREF, two-stage comparator, switched hysteresis  (typed out by xschem/gen_por.py)} -400 -1000 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -840 0 0 {name=p_VSTORE lab=VSTORE}
C {devices/ipin.sym} -400 -820 0 0 {name=p_VREF lab=VREF}
C {devices/ipin.sym} -400 -800 0 0 {name=p_IB lab=IB}
C {devices/opin.sym} -400 -780 0 0 {name=p_EN lab=EN}
C {devices/opin.sym} -400 -760 0 0 {name=p_ENB lab=ENB}
C {devices/iopin.sym} -400 -740 0 0 {name=p_GND lab=GND}
T {divider  26 + 20 + 3 units of W=0.69 L=100 (290 kohm), 113 nA at 1.6 V} -400 -600 0 0 0.2 0.2 {}
T {rise 0.6 x 46/20 = 1.380 V; fall 0.6 x 49/23 = 1.278 V} -400 -570 0 0 0.2 0.2 {}
T {each leg one device of whole units: sigma(ratio) 0.1 %; heads add 0.06 %, under the mismatch} -400 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} -400 -440 0 0 {name=RTOP L=2600 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -470 0 0 {name=l1 lab=VSTORE}
C {devices/lab_pin.sym} -400 -410 0 0 {name=l2 lab=TAP}
C {devices/lab_pin.sym} -420 -440 0 0 {name=l3 lab=GND}
T {L=2600  26 units} -370 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} -100 -440 0 0 {name=RBOTTOM L=2000 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -100 -470 0 0 {name=l4 lab=TAP}
C {devices/lab_pin.sym} -100 -410 0 0 {name=l5 lab=SWITCHED}
C {devices/lab_pin.sym} -120 -440 0 0 {name=l6 lab=GND}
T {L=2000  20 units} -70 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 200 -440 0 0 {name=RHYSTERESIS L=300 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -470 0 0 {name=l7 lab=SWITCHED}
C {devices/lab_pin.sym} 200 -410 0 0 {name=l8 lab=GND}
C {devices/lab_pin.sym} 180 -440 0 0 {name=l9 lab=GND}
T {L=300  3 units, shorted while EN is low} 230 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -300 0 0 {name=MHYST L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -330 0 0 {name=l10 lab=SWITCHED}
C {devices/lab_pin.sym} 1880 -300 0 0 {name=l11 lab=ENB}
C {devices/lab_pin.sym} 1920 -270 0 0 {name=l12 lab=GND}
C {devices/lab_pin.sym} 1920 -300 0 0 {name=l13 lab=GND}
T {W=2 L=0.15  shorts the hysteresis units while EN is low} 1945 -320 0 0 0.2 0.2 {}
T {comparator  PMOS pair, tail mirrored from IB} 0 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 120 0 0 {name=MBIAS L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 60 150 0 0 {name=l14 lab=IB}
C {devices/lab_pin.sym} 20 120 0 0 {name=l15 lab=IB}
C {devices/lab_pin.sym} 60 90 0 0 {name=l16 lab=VSTORE}
C {devices/lab_pin.sym} 60 120 0 0 {name=l17 lab=VSTORE}
T {W=4 L=4  diode for the 100 nA sink from the bias} 85 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 280 0 0 {name=MTAIL L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 60 310 0 0 {name=l18 lab=TAIL}
C {devices/lab_pin.sym} 20 280 0 0 {name=l19 lab=IB}
C {devices/lab_pin.sym} 60 250 0 0 {name=l20 lab=VSTORE}
C {devices/lab_pin.sym} 60 280 0 0 {name=l21 lab=VSTORE}
T {W=4 L=4  tail 100 nA} 85 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 120 0 0 {name=MLOAD2 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 150 0 0 {name=l22 lab=STAGE2}
C {devices/lab_pin.sym} 540 120 0 0 {name=l23 lab=IB}
C {devices/lab_pin.sym} 580 90 0 0 {name=l24 lab=VSTORE}
C {devices/lab_pin.sym} 580 120 0 0 {name=l25 lab=VSTORE}
T {W=2 L=4  second stage 50 nA} 605 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 440 0 0 {name=MINTAP L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 60 470 0 0 {name=l26 lab=STAGE1}
C {devices/lab_pin.sym} 20 440 0 0 {name=l27 lab=TAP}
C {devices/lab_pin.sym} 60 410 0 0 {name=l28 lab=TAIL}
C {devices/lab_pin.sym} 60 440 0 0 {name=l29 lab=VSTORE}
T {W=8 L=2  16 um2 pair for sigma(Vos) near 2 mV} 85 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 440 0 0 {name=MINREF L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 0 {name=l30 lab=MIRROR}
C {devices/lab_pin.sym} 280 440 0 0 {name=l31 lab=VREF}
C {devices/lab_pin.sym} 320 410 0 0 {name=l32 lab=TAIL}
C {devices/lab_pin.sym} 320 440 0 0 {name=l33 lab=VSTORE}
T {matched to MINTAP} 345 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 600 0 0 {name=MLOADTAP L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 570 0 0 {name=l34 lab=STAGE1}
C {devices/lab_pin.sym} 20 600 0 0 {name=l35 lab=MIRROR}
C {devices/lab_pin.sym} 60 630 0 0 {name=l36 lab=GND}
C {devices/lab_pin.sym} 60 600 0 0 {name=l37 lab=GND}
T {W=2 L=8  low gm load, small share of offset} 85 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MLOADREF L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=l38 lab=MIRROR}
C {devices/lab_pin.sym} 280 600 0 0 {name=l39 lab=MIRROR}
C {devices/lab_pin.sym} 320 630 0 0 {name=l40 lab=GND}
C {devices/lab_pin.sym} 320 600 0 0 {name=l41 lab=GND}
T {W=2 L=8  diode side on VREF} 345 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 600 0 0 {name=MGAIN L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 570 0 0 {name=l42 lab=STAGE2}
C {devices/lab_pin.sym} 540 600 0 0 {name=l43 lab=STAGE1}
C {devices/lab_pin.sym} 580 630 0 0 {name=l44 lab=GND}
C {devices/lab_pin.sym} 580 600 0 0 {name=l45 lab=GND}
T {W=1 L=1  common source; STAGE2 high releases} 605 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 600 0 0 {name=MDEFAULT L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 570 0 0 {name=l46 lab=STAGE2}
C {devices/lab_pin.sym} 800 600 0 0 {name=l47 lab=GND}
C {devices/lab_pin.sym} 840 630 0 0 {name=l48 lab=GND}
C {devices/lab_pin.sym} 840 600 0 0 {name=l49 lab=GND}
T {W=0.42 L=1  default pull-down by leakage: holds EN low while the bias is off} 865 580 0 0 0.2 0.2 {}
T {output inverters  rail to rail} 1100 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 120 0 0 {name=MINV1P L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 150 0 0 {name=l50 lab=ENB}
C {devices/lab_pin.sym} 1120 120 0 0 {name=l51 lab=STAGE2}
C {devices/lab_pin.sym} 1160 90 0 0 {name=l52 lab=VSTORE}
C {devices/lab_pin.sym} 1160 120 0 0 {name=l53 lab=VSTORE}
T {W=0.84 L=0.5  regular Vth: low leakage} 1185 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 280 0 0 {name=MINV1N L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 250 0 0 {name=l54 lab=ENB}
C {devices/lab_pin.sym} 1120 280 0 0 {name=l55 lab=STAGE2}
C {devices/lab_pin.sym} 1160 310 0 0 {name=l56 lab=GND}
C {devices/lab_pin.sym} 1160 280 0 0 {name=l57 lab=GND}
T {W=0.42 L=0.5  minimum width, regular Vth: low leakage} 1185 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 120 0 0 {name=MINV2P L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 150 0 0 {name=l58 lab=EN}
C {devices/lab_pin.sym} 1480 120 0 0 {name=l59 lab=ENB}
C {devices/lab_pin.sym} 1520 90 0 0 {name=l60 lab=VSTORE}
C {devices/lab_pin.sym} 1520 120 0 0 {name=l61 lab=VSTORE}
T {W=0.84 L=0.5  drives the LDO enable} 1545 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 280 0 0 {name=MINV2N L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 250 0 0 {name=l62 lab=EN}
C {devices/lab_pin.sym} 1480 280 0 0 {name=l63 lab=ENB}
C {devices/lab_pin.sym} 1520 310 0 0 {name=l64 lab=GND}
C {devices/lab_pin.sym} 1520 280 0 0 {name=l65 lab=GND}
T {W=0.42 L=0.5  half the PMOS width, so EN pulls up about as hard as it pulls down} 1545 260 0 0 0.2 0.2 {}
