v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldo_core.sch   regulation core with OTA, pass device and undershoot pull-down} -400 -320 0 0 0.5 0.5 {}
L 4 -400 -280 16800 -280 {}
T {Ports} -440 100 0 0 0.3 0.3 {}
T {Enable and bias} 340 -120 0 0 0.4 0.4 {}
T {Mirror source, on with EN} 2620 -120 0 0 0.4 0.4 {}
T {Input pair, mirror and tail} 3420 -120 0 0 0.4 0.4 {}
T {Detectors X and XS} 5170 -120 0 0 0.4 0.4 {}
T {OTA output} 7300 -120 0 0 0.4 0.4 {}
T {Pass device, Miller and output capacitors} 8130 -120 0 0 0.4 0.4 {}
T {Undershoot pull-down} 10090 -120 0 0 0.4 0.4 {}
T {Pull-down source, switch and mirror} 10910 -120 0 0 0.4 0.4 {}
T {Divider 2:1, 4 x 200 kohm} 11720 -120 0 0 0.4 0.4 {}
C {devices/iopin.sym} -100 0 0 1 {name=p_VSTORE lab=VSTORE}
C {devices/iopin.sym} -100 780 0 1 {name=p_GND lab=GND}
C {devices/iopin.sym} -400 160 0 0 {name=p_GATE lab=GATE}
C {devices/opin.sym} -400 200 0 0 {name=p_ENB lab=ENB}
C {devices/opin.sym} -400 240 0 0 {name=p_NB lab=NB}
C {devices/opin.sym} -400 280 0 0 {name=p_PA lab=PA}
C {devices/iopin.sym} -400 320 0 0 {name=p_D1 lab=D1}
C {devices/opin.sym} -400 360 0 0 {name=p_X lab=X}
C {devices/opin.sym} -400 400 0 0 {name=p_XS lab=XS}
C {devices/ipin.sym} -400 440 0 0 {name=p_RB lab=RB}
C {devices/ipin.sym} -400 480 0 0 {name=p_DONE lab=DONE}
C {devices/ipin.sym} -400 520 0 0 {name=p_SENSE lab=SENSE}
C {devices/ipin.sym} 7320 520 0 0 {name=p_VREF lab=VREF}
C {devices/iopin.sym} 780 170 0 0 {name=p_IB lab=IB}
C {devices/ipin.sym} 270 380 0 0 {name=p_EN lab=EN}
C {devices/opin.sym} 9850 450 0 0 {name=p_VOUT lab=VOUT}
C {devices/ipin.sym} 3440 520 0 0 {name=p_FB lab=FB}
C {devices/opin.sym} 11900 450 0 0 {name=p_FBDIV lab=FBDIV}
C {sky130_fd_pr/pfet_01v8.sym} 860 100 0 0 {name=MPB L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1370 100 0 0 {name=MSN L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1370 240 0 0 {name=MPN L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1370 660 0 0 {name=MNB L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1860 660 0 0 {name=MNO L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3480 660 0 0 {name=MT L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MIP L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 660 0 0 {name=MIN L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 8190 100 0 0 {name=MUP L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3480 520 0 0 {name=M1A L=2 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3990 520 0 0 {name=M1B L=2 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4470 520 0 0 {name=M1C L=2 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4850 520 0 0 {name=M1D L=2 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7360 520 0 0 {name=M2A L=2 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7880 520 0 0 {name=M2B L=2 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5230 520 0 0 {name=M2X L=2 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6260 520 0 0 {name=M2S L=2 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5230 380 0 0 {name=MXE L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6260 380 0 0 {name=MXSE L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3480 100 0 0 {name=M3A L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3990 100 0 0 {name=M3B L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4470 100 0 0 {name=M3C L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4850 100 0 0 {name=M3D L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 7360 100 0 0 {name=M4A L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 7880 100 0 0 {name=M4B L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5230 100 0 0 {name=M4X L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5750 100 0 0 {name=M4XB L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5750 240 0 0 {name=M4XC L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 6260 100 0 0 {name=M4S L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 6740 100 0 0 {name=M4T L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 7050 100 0 0 {name=M4U L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 7050 220 0 0 {name=MSU L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7100 220 0 1 {name=l1003 lab=GND}
C {devices/lab_wire.sym} 7070 160 0 0 {name=l1005 lab=SU}
C {devices/lab_pin.sym} 7010 220 0 0 {name=l1004 lab=RB}
C {sky130_fd_pr/pfet_01v8.sym} 9170 100 0 0 {name=MP L=0.35 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 8710 380 0 0 {name=CC model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 9690 700 0 0 {name=COUT model=cap_mim_m3_1 W=224 L=224 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 11780 240 0 0 {name=R1 L=135.5 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 11780 380 0 0 {name=R2 L=135.5 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 11780 520 0 0 {name=R3 L=135.5 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 11780 660 0 0 {name=R4 L=135.5 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 2680 100 0 0 {name=MSP L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 10970 240 0 0 {name=MP5 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 10970 380 0 0 {name=MP6 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 10970 660 0 0 {name=MN8 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 10150 520 0 0 {name=MN9B L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 10150 660 0 0 {name=MN10 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 380 0 1 {name=l1 lab=ENB}
C {devices/lab_pin.sym} 1330 100 0 0 {name=l2 lab=ENB}
C {devices/lab_pin.sym} 1440 170 0 1 {name=l3 lab=NS}
C {devices/lab_pin.sym} 1930 590 0 1 {name=l4 lab=NB}
C {devices/lab_pin.sym} 1820 660 0 0 {name=l5 lab=ENB}
C {devices/lab_pin.sym} 7950 590 0 1 {name=l10 lab=TS}
C {devices/lab_pin.sym} 3440 660 0 0 {name=l11 lab=NB}
C {devices/lab_pin.sym} 3950 520 0 0 {name=l12 lab=FB}
C {devices/lab_pin.sym} 4430 520 0 0 {name=l13 lab=FB}
C {devices/lab_pin.sym} 4810 520 0 0 {name=l14 lab=FB}
C {devices/lab_pin.sym} 5190 520 0 0 {name=l15 lab=VREF}
C {devices/lab_pin.sym} 6220 520 0 0 {name=l16 lab=VREF}
C {devices/lab_pin.sym} 7840 520 0 0 {name=l17 lab=VREF}
C {devices/lab_pin.sym} 5820 190 0 1 {name=l18 lab=XM}
C {devices/lab_pin.sym} 5820 310 0 1 {name=l19 lab=X}
C {devices/lab_pin.sym} 5200 450 0 0 {name=l20 lab=XD}
C {devices/lab_pin.sym} 5190 380 0 0 {name=l21 lab=EN}
C {devices/lab_pin.sym} 7120 310 0 1 {name=l22 lab=XS}
C {devices/lab_pin.sym} 6230 450 0 0 {name=l23 lab=XSD}
C {devices/lab_pin.sym} 6220 380 0 0 {name=l24 lab=EN}
C {devices/lab_pin.sym} 7960 270 0 1 {name=l25 lab=GATE}
C {devices/lab_pin.sym} 8150 100 0 0 {name=l26 lab=EN}
C {devices/lab_pin.sym} 10110 310 0 0 {name=l27 lab=GATE}
C {devices/lab_pin.sym} 10110 520 0 0 {name=l28 lab=NPD}
C {devices/lab_pin.sym} 10110 660 0 0 {name=l29 lab=RB}
C {devices/lab_pin.sym} 10120 590 0 0 {name=l31 lab=NS9}
C {devices/lab_pin.sym} 2640 100 0 0 {name=l38 lab=ENB}
C {devices/lab_pin.sym} 10930 240 0 0 {name=l40 lab=IB}
C {devices/lab_pin.sym} 10930 380 0 0 {name=l41 lab=X}
C {devices/lab_pin.sym} 10940 310 0 0 {name=l42 lab=PC}
C {devices/lab_pin.sym} 11040 470 0 1 {name=l43 lab=NPD}
C {devices/lab_pin.sym} 11780 160 0 1 {name=l158 lab=VOUT}
C {devices/lab_pin.sym} 11830 310 0 1 {name=l159 lab=DA}
C {devices/lab_pin.sym} 11830 590 0 1 {name=l160 lab=DB}
C {devices/lab_pin.sym} 3380 450 0 0 {name=l1000 lab=D1}
C {devices/lab_pin.sym} 3080 170 0 0 {name=l1001 lab=PA}
C {devices/lab_pin.sym} 10870 170 0 0 {name=l1002 lab=PA}
T {W=0.42 L=0.5  ENB inverter} 540 72 0 0 0.2 0.2 {}
T {W=0.42 L=0.5  ENB inverter} 540 632 0 0 0.2 0.2 {}
T {W=2 L=4  IB diode, 100 nA sunk by
the bias} 1000 72 0 0 0.2 0.2 {}
T {W=2 L=0.5  NB branch on with EN} 1510 72 0 0 0.2 0.2 {}
T {W=2 L=4  1:1 of IB, 100 nA} 1510 212 0 0 0.2 0.2 {}
T {W=2 L=2  NB diode; same unit as
the tail} 1510 632 0 0 0.2 0.2 {}
T {W=0.42 L=0.5  tail off with EN low} 2000 632 0 0 0.2 0.2 {}
T {W=2 L=4  mirror unit; units only:
weak-inversion current is not
linear in W} 3620 72 0 0 0.2 0.2 {}
T {W=3 L=2  input unit, 4 a side, 12
nA each, weak inversion} 3620 492 0 0 0.2 0.2 {}
T {W=2 L=2  tail unit, 100 nA, 1:1 of
NB; with MT2 200 nA, so the loop
settles in about 15 us; Vds >= 0.2 V
at ss_cold} 3620 632 0 0 0.2 0.2 {}
T {W=2 L=4  mirror diode, 4 units} 4130 72 0 0 0.2 0.2 {}
T {W=3 L=2  FB side} 4130 492 0 0 0.2 0.2 {}
T {W=2 L=4} 4610 72 0 0 0.2 0.2 {}
T {W=3 L=2  FB side} 4610 492 0 0 0.2 0.2 {}
T {W=2 L=4} 4990 72 0 0 0.2 0.2 {}
T {W=3 L=2  FB side} 4990 492 0 0 0.2 0.2 {}
T {W=2 L=4  X source: 1 + 0.5 units
against 1, X falls at FB = VREF-13
mV} 5370 72 0 0 0.2 0.2 {}
T {W=1 L=0.5  opens with EN low: X
and XS are held low then, and
through M2X, M2S the tail node
would pull the pass gate down} 5370 352 0 0 0.2 0.2 {}
T {W=3 L=2  VREF side, 1 unit to
detector X} 5370 492 0 0 0.2 0.2 {}
T {W=2 L=4  half unit: two in series} 5890 72 0 0 0.2 0.2 {}
T {W=2 L=4} 5890 212 0 0 0.2 0.2 {}
T {W=2 L=4  XS source: 3 units
against 1 after the start, XS
falls at FB = VREF-36 mV; 2
units while it runs (MSU open),
VREF-23 mV, so the start sink
carries VOUT into READY's window} 6400 72 0 0 0.2 0.2 {}
T {W=1 L=0.5  the same for XS} 6400 352 0 0 0.2 0.2 {}
T {W=3 L=2  VREF side, 1 unit to
start detector XS} 6400 492 0 0 0.2 0.2 {}
T {W=2 L=4} 6880 72 0 0 0.2 0.2 {}
T {W=2 L=4  third XS unit} 7190 72 0 0 0.2 0.2 {}
T {W=0.42 L=0.15  switch: open
while RB is low (the start)} 7190 192 0 0 0.2 0.2 {}
T {W=2 L=4  2 units against M2A, M2B;
gate up to VSTORE-0.1 V} 7500 72 0 0 0.2 0.2 {}
T {W=3 L=2  VREF side, 2 units to the
pass gate} 7500 492 0 0 0.2 0.2 {}
T {W=2 L=4} 8020 72 0 0 0.2 0.2 {}
T {W=3 L=2} 8020 492 0 0 0.2 0.2 {}
T {W=0.42 L=0.35  pass gate to VSTORE
with EN low} 8330 72 0 0 0.2 0.2 {}
T {W=50 L=50  Miller 5 pF; UGF
gm1/2Cc below gm2/Cout} 8850 352 0 0 0.2 0.2 {}
T {W=40 L=0.35  pass; 20 uA at 150 mV
drop-out, ss_cold; wide keeps the
gate above Y} 9310 72 0 0 0.2 0.2 {}
T {W=224 L=224  output 100 pF} 9830 672 0 0 0.2 0.2 {}
T {W=10 L=1  10 times the mirror diode:
2 uA in the first gate fall, one
kick of CB after DONE} 10290 492 0 0 0.2 0.2 {}
T {W=1 L=0.5  strong path off while
the pass device ramps} 10290 632 0 0 0.2 0.2 {}
T {W=0.5 L=0.5  pull-down source on
with EN} 2820 72 0 0 0.2 0.2 {}
T {W=4 L=4  first gate fall, about
200 nA, through MDC} 11110 212 0 0 0.2 0.2 {}
T {W=0.42 L=0.5  switch, on while X
low: dumps CB into the mirror
diode; small load on X} 11110 352 0 0 0.2 0.2 {}
T {W=1 L=1  pull-down mirror diode} 11110 632 0 0 0.2 0.2 {}
T {L=135.5  200 kohm unit; 1.41 um
for ratio match} 11920 212 0 0 0.2 0.2 {}
T {L=135.5  200 kohm unit} 11920 352 0 0 0.2 0.2 {}
T {L=135.5  200 kohm unit} 11920 492 0 0 0.2 0.2 {}
T {L=135.5  200 kohm unit; 1.5 uA
least load} 11920 632 0 0 0.2 0.2 {}
N 420 100 440 100 {lab=VSTORE}
N 420 70 420 0 {lab=VSTORE}
N 420 660 440 660 {lab=GND}
N 420 690 420 780 {lab=GND}
N 880 100 900 100 {lab=VSTORE}
N 880 70 880 0 {lab=VSTORE}
N 1390 100 1410 100 {lab=VSTORE}
N 1390 70 1390 0 {lab=VSTORE}
N 1390 240 1410 240 {lab=VSTORE}
N 1390 660 1410 660 {lab=GND}
N 1390 690 1390 780 {lab=GND}
N 1880 660 1900 660 {lab=GND}
N 1880 690 1880 780 {lab=GND}
N 3500 100 3520 100 {lab=VSTORE}
N 3500 70 3500 0 {lab=VSTORE}
N 3500 520 3520 520 {lab=GND}
N 3500 660 3520 660 {lab=GND}
N 3500 690 3500 780 {lab=GND}
N 4010 100 4030 100 {lab=VSTORE}
N 4010 70 4010 0 {lab=VSTORE}
N 4010 520 4030 520 {lab=GND}
N 4490 100 4510 100 {lab=VSTORE}
N 4490 70 4490 0 {lab=VSTORE}
N 4490 520 4510 520 {lab=GND}
N 4870 100 4890 100 {lab=VSTORE}
N 4870 70 4870 0 {lab=VSTORE}
N 4870 520 4890 520 {lab=GND}
N 5250 100 5270 100 {lab=VSTORE}
N 5250 70 5250 0 {lab=VSTORE}
N 5250 380 5270 380 {lab=GND}
N 5250 520 5270 520 {lab=GND}
N 5770 100 5790 100 {lab=VSTORE}
N 5770 70 5770 0 {lab=VSTORE}
N 5770 240 5790 240 {lab=VSTORE}
N 6280 100 6300 100 {lab=VSTORE}
N 6280 70 6280 0 {lab=VSTORE}
N 6280 380 6300 380 {lab=GND}
N 6280 520 6300 520 {lab=GND}
N 6760 100 6780 100 {lab=VSTORE}
N 6760 70 6760 0 {lab=VSTORE}
N 7070 100 7090 100 {lab=VSTORE}
N 7070 70 7070 0 {lab=VSTORE}
N 7380 100 7400 100 {lab=VSTORE}
N 7380 70 7380 0 {lab=VSTORE}
N 7380 520 7400 520 {lab=GND}
N 7900 100 7920 100 {lab=VSTORE}
N 7900 70 7900 0 {lab=VSTORE}
N 7900 520 7920 520 {lab=GND}
N 8210 100 8230 100 {lab=VSTORE}
N 8210 70 8210 0 {lab=VSTORE}
N 9190 100 9210 100 {lab=VSTORE}
N 9190 70 9190 0 {lab=VSTORE}
N 10170 520 10190 520 {lab=GND}
N 10170 660 10190 660 {lab=GND}
N 10170 690 10170 780 {lab=GND}
N 2700 100 2720 100 {lab=VSTORE}
N 2700 70 2700 0 {lab=VSTORE}
N 10990 240 11010 240 {lab=VSTORE}
N 10990 380 11010 380 {lab=VSTORE}
N 10990 660 11010 660 {lab=GND}
N 10990 690 10990 780 {lab=GND}
N 440 100 440 0 {lab=VSTORE}
N 440 660 440 780 {lab=GND}
N 900 100 900 0 {lab=VSTORE}
N 1410 240 1410 0 {lab=VSTORE}
N 1410 660 1410 780 {lab=GND}
N 1900 660 1900 780 {lab=GND}
N 3520 100 3520 0 {lab=VSTORE}
N 3520 520 3520 780 {lab=GND}
N 4030 100 4030 0 {lab=VSTORE}
N 4030 520 4030 780 {lab=GND}
N 4510 100 4510 0 {lab=VSTORE}
N 4510 520 4510 780 {lab=GND}
N 4890 100 4890 0 {lab=VSTORE}
N 4890 520 4890 780 {lab=GND}
N 5270 100 5270 0 {lab=VSTORE}
N 5270 380 5270 780 {lab=GND}
N 5790 240 5790 0 {lab=VSTORE}
N 6300 100 6300 0 {lab=VSTORE}
N 6300 380 6300 780 {lab=GND}
N 6780 100 6780 0 {lab=VSTORE}
N 7090 100 7090 0 {lab=VSTORE}
N 7400 100 7400 0 {lab=VSTORE}
N 7400 520 7400 780 {lab=GND}
N 7920 100 7920 0 {lab=VSTORE}
N 7920 520 7920 780 {lab=GND}
N 8230 100 8230 0 {lab=VSTORE}
N 9210 100 9210 0 {lab=VSTORE}
N 10190 520 10190 780 {lab=GND}
N 2720 100 2720 0 {lab=VSTORE}
N 11010 380 11010 0 {lab=VSTORE}
N 11010 660 11010 780 {lab=GND}
N 360 100 380 100 {lab=EN}
N 360 100 360 660 {lab=EN}
N 360 660 380 660 {lab=EN}
N 270 380 360 380 {lab=EN}
N 420 130 420 630 {lab=ENB}
N 420 380 480 380 {lab=ENB}
N 820 100 840 100 {lab=IB}
N 820 100 820 170 {lab=IB}
N 820 170 880 170 {lab=IB}
N 880 170 880 130 {lab=IB}
N 780 170 820 170 {lab=IB}
N 880 170 1330 170 {lab=IB}
N 1330 170 1330 240 {lab=IB}
N 1330 240 1350 240 {lab=IB}
N 1330 100 1350 100 {lab=ENB}
N 1390 130 1390 210 {lab=NS}
N 1390 170 1440 170 {lab=NS}
N 1390 270 1390 590 {lab=NB}
N 1390 590 1390 630 {lab=NB}
N 1330 660 1350 660 {lab=NB}
N 1330 660 1330 590 {lab=NB}
N 1330 590 1390 590 {lab=NB}
N 1390 590 1880 590 {lab=NB}
N 1880 590 1880 630 {lab=NB}
N 1880 590 1930 590 {lab=NB}
N 1820 660 1840 660 {lab=ENB}
N 3440 100 3460 100 {lab=D1}
N 3440 100 3440 170 {lab=D1}
N 3500 130 3500 170 {lab=D1}
N 3950 100 3970 100 {lab=D1}
N 3950 100 3950 170 {lab=D1}
N 4010 130 4010 170 {lab=D1}
N 4430 100 4450 100 {lab=D1}
N 4430 100 4430 170 {lab=D1}
N 4490 130 4490 170 {lab=D1}
N 4810 100 4830 100 {lab=D1}
N 4810 100 4810 170 {lab=D1}
N 4870 130 4870 170 {lab=D1}
N 3440 170 3500 170 {lab=D1}
N 3500 170 3950 170 {lab=D1}
N 3950 170 4010 170 {lab=D1}
N 4010 170 4430 170 {lab=D1}
N 4430 170 4490 170 {lab=D1}
N 4490 170 4810 170 {lab=D1}
N 4810 170 4870 170 {lab=D1}
N 5190 100 5210 100 {lab=D1}
N 5190 100 5190 170 {lab=D1}
N 5710 100 5730 100 {lab=D1}
N 5710 100 5710 170 {lab=D1}
N 6220 100 6240 100 {lab=D1}
N 6220 100 6220 170 {lab=D1}
N 6700 100 6720 100 {lab=D1}
N 6700 100 6700 170 {lab=D1}
N 7010 100 7030 100 {lab=D1}
N 7010 100 7010 170 {lab=D1}
N 7320 100 7340 100 {lab=D1}
N 7320 100 7320 170 {lab=D1}
N 7840 100 7860 100 {lab=D1}
N 7840 100 7840 170 {lab=D1}
N 4870 170 7840 170 {lab=D1}
N 5710 240 5730 240 {lab=D1}
N 5710 240 5710 170 {lab=D1}
N 3500 170 3500 450 {lab=D1}
N 3500 450 3500 490 {lab=D1}
N 4010 170 4010 450 {lab=D1}
N 4010 450 4010 490 {lab=D1}
N 4490 170 4490 450 {lab=D1}
N 4490 450 4490 490 {lab=D1}
N 4870 170 4870 450 {lab=D1}
N 4870 450 4870 490 {lab=D1}
N 3380 450 3500 450 {lab=D1}
N 3500 450 4010 450 {lab=D1}
N 4010 450 4490 450 {lab=D1}
N 4490 450 4870 450 {lab=D1}
N 3500 550 3500 590 {lab=TS}
N 4010 550 4010 590 {lab=TS}
N 4490 550 4490 590 {lab=TS}
N 4870 550 4870 590 {lab=TS}
N 5250 550 5250 590 {lab=TS}
N 6280 550 6280 590 {lab=TS}
N 7380 550 7380 590 {lab=TS}
N 7900 550 7900 590 {lab=TS}
N 3500 590 4010 590 {lab=TS}
N 4010 590 4490 590 {lab=TS}
N 4490 590 4870 590 {lab=TS}
N 4870 590 5250 590 {lab=TS}
N 5250 590 6280 590 {lab=TS}
N 6280 590 7380 590 {lab=TS}
N 7380 590 7900 590 {lab=TS}
N 7900 590 7950 590 {lab=TS}
N 3500 630 3500 590 {lab=TS}
N 3440 660 3460 660 {lab=NB}
N 3950 520 3970 520 {lab=FB}
N 4430 520 4450 520 {lab=FB}
N 4810 520 4830 520 {lab=FB}
N 3440 520 3460 520 {lab=FB}
N 5190 520 5210 520 {lab=VREF}
N 6220 520 6240 520 {lab=VREF}
N 7840 520 7860 520 {lab=VREF}
N 7320 520 7340 520 {lab=VREF}
N 5250 130 5250 350 {lab=X}
N 5770 130 5770 210 {lab=XM}
N 5770 190 5820 190 {lab=XM}
N 5770 270 5770 310 {lab=X}
N 5250 310 5770 310 {lab=X}
N 5770 310 5820 310 {lab=X}
N 5250 410 5250 490 {lab=XD}
N 5200 450 5250 450 {lab=XD}
N 5190 380 5210 380 {lab=EN}
N 6280 130 6280 350 {lab=XS}
N 6760 130 6760 310 {lab=XS}
N 7070 130 7070 190 {lab=SU}
N 7070 250 7070 310 {lab=XS}
N 7070 220 7100 220 {lab=GND}
N 7010 220 7030 220 {lab=RB}
N 6280 310 6760 310 {lab=XS}
N 6760 310 7070 310 {lab=XS}
N 7070 310 7120 310 {lab=XS}
N 6280 410 6280 490 {lab=XSD}
N 6230 450 6280 450 {lab=XSD}
N 6220 380 6240 380 {lab=EN}
N 7380 130 7380 310 {lab=GATE}
N 7380 310 7380 490 {lab=GATE}
N 7900 130 7900 310 {lab=GATE}
N 7900 310 7900 490 {lab=GATE}
N 7380 310 7900 310 {lab=GATE}
N 7960 310 7960 270 {lab=GATE}
N 8150 100 8170 100 {lab=EN}
N 7900 310 8210 310 {lab=GATE}
N 8210 310 8710 310 {lab=GATE}
N 8710 310 9130 310 {lab=GATE}
N 9130 310 9130 100 {lab=GATE}
N 9130 100 9150 100 {lab=GATE}
N 8210 130 8210 310 {lab=GATE}
N 8710 310 8710 350 {lab=GATE}
N 9190 130 9190 450 {lab=VOUT}
N 9190 450 9690 450 {lab=VOUT}
N 9690 450 9850 450 {lab=VOUT}
N 8710 410 8710 450 {lab=VOUT}
N 8710 450 9190 450 {lab=VOUT}
N 9690 670 9690 450 {lab=VOUT}
N 9690 730 9690 780 {lab=GND}
N 10110 310 10170 310 {lab=GATE}
N 10170 490 10170 310 {lab=GATE}
N 10170 310 10570 310 {lab=GATE}
N 10110 520 10130 520 {lab=NPD}
N 10110 660 10130 660 {lab=RB}
N 10170 550 10170 630 {lab=NS9}
N 10120 590 10170 590 {lab=NS9}
N 2640 100 2660 100 {lab=ENB}
N 2700 130 2700 170 {lab=PA}
N 2700 170 3080 170 {lab=PA}
N 10870 170 10990 170 {lab=PA}
N 10990 170 11380 170 {lab=PA}
N 10990 210 10990 170 {lab=PA}
N 10930 240 10950 240 {lab=IB}
N 10930 380 10950 380 {lab=X}
N 10990 270 10990 310 {lab=PC}
N 10990 350 10990 330 {lab=K}
C {devices/lab_pin.sym} 10990 330 0 1 {name=l2999 lab=K}
N 10940 310 10990 310 {lab=PC}
N 10990 410 10990 630 {lab=NPD}
N 10930 660 10950 660 {lab=NPD}
N 10930 660 10930 590 {lab=NPD}
N 10930 590 10990 590 {lab=NPD}
N 10990 470 11040 470 {lab=NPD}
N 11780 210 11780 160 {lab=VOUT}
N 11780 270 11780 350 {lab=DA}
N 11780 310 11830 310 {lab=DA}
N 11780 410 11780 490 {lab=FBDIV}
N 11780 450 11900 450 {lab=FBDIV}
N 11780 550 11780 630 {lab=DB}
N 11780 590 11830 590 {lab=DB}
N 11780 690 11780 780 {lab=GND}
N 11740 240 11760 240 {lab=GND}
N 11740 380 11760 380 {lab=GND}
N 11740 520 11760 520 {lab=GND}
N 11740 660 11760 660 {lab=GND}
N 11740 240 11740 780 {lab=GND}
N -100 0 16800 0 {lab=VSTORE}
N -100 780 16800 780 {lab=GND}
T {Undershoot kick} 12560 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 12700 240 0 0 {name=MDC L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 12680 240 12660 240 {lab=DONE}
C {devices/lab_pin.sym} 12660 240 0 0 {name=l3000 lab=DONE}
N 12720 210 12720 190 {lab=PC}
C {devices/lab_pin.sym} 12720 190 0 1 {name=l3001 lab=PC}
N 12720 270 12720 290 {lab=K}
C {devices/lab_pin.sym} 12720 290 0 1 {name=l3002 lab=K}
N 12720 240 12740 240 {lab=VSTORE}
N 12740 240 12740 0 {lab=VSTORE}
T {W=0.42 L=0.5  MP5's 200 nA to the
mirror until DONE: the first gate
fall keeps its 2 uA} 12840 212 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 13200 240 0 0 {name=MPK L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 13180 240 13160 240 {lab=IB}
C {devices/lab_pin.sym} 13160 240 0 0 {name=l3003 lab=IB}
N 13220 210 13220 190 {lab=PA}
C {devices/lab_pin.sym} 13220 190 0 1 {name=l3004 lab=PA}
N 13220 270 13220 290 {lab=K}
C {devices/lab_pin.sym} 13220 290 0 1 {name=l3005 lab=K}
N 13220 240 13240 240 {lab=VSTORE}
N 13240 240 13240 0 {lab=VSTORE}
T {W=1 L=16  refills CB with a few nA
once DONE: about 10 us for the
next kick, and only tens of nA
of boost while X stays low} 13340 212 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 12950 560 0 0 {name=CB model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 12950 530 12950 510 {lab=K}
C {devices/lab_pin.sym} 12950 510 0 1 {name=l3006 lab=K}
N 12950 590 12950 780 {lab=GND}
T {W=5 L=5  about 55 fF: one kick of
CB (VSTORE - 0.5 V), 10 times
that on the gate, about 0.4 pC:
40 mV of VOUT through Cc and CV.
A charge, not a current, so the
kick ends as VOUT recovers} 12990 540 0 0 0.2 0.2 {}
T {Current limit} 13860 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 14000 240 0 0 {name=MLS L=0.35 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 13980 240 13960 240 {lab=SENSE}
C {devices/lab_pin.sym} 13960 240 0 0 {name=l3007 lab=SENSE}
N 14020 210 14020 0 {lab=VSTORE}
N 14020 270 14020 290 {lab=CSV}
C {devices/lab_pin.sym} 14020 290 0 1 {name=l3008 lab=CSV}
N 14020 240 14040 240 {lab=VSTORE}
N 14040 240 14040 0 {lab=VSTORE}
T {W=0.5 L=0.35  pass replica 1:80;
its drain near VOUT through MLC,
so that it sees the pass device's
drop at 1.45 V and 20 uA too} 14140 212 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 14000 660 0 0 {name=MLR L=2 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 13980 660 13960 660 {lab=NB}
C {devices/lab_pin.sym} 13960 660 0 0 {name=l3009 lab=NB}
N 14020 630 14020 610 {lab=CS}
C {devices/lab_pin.sym} 14020 610 0 1 {name=l3010 lab=CS}
N 14020 690 14020 780 {lab=GND}
N 14020 660 14040 660 {lab=GND}
N 14040 660 14040 780 {lab=GND}
T {W=16 L=2  8 units of NB, 0.8 uA:
the limit is about 80 times this
and the excess that holds the gate,
45..70 uA: over the 20 uA load and
under the rectifier's 100 uA at +3 dBm} 14140 632 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 14500 660 0 0 {name=MCD L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 14480 660 14460 660 {lab=CS}
C {devices/lab_pin.sym} 14460 660 0 0 {name=l3011 lab=CS}
N 14520 630 14520 610 {lab=CS}
C {devices/lab_pin.sym} 14520 610 0 1 {name=l3012 lab=CS}
N 14520 690 14520 780 {lab=GND}
N 14520 660 14540 660 {lab=GND}
N 14540 660 14540 780 {lab=GND}
T {W=1 L=1  takes the replica's
excess over MLR} 14640 632 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 15000 660 0 0 {name=MCM L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 14980 660 14960 660 {lab=CS}
C {devices/lab_pin.sym} 14960 660 0 0 {name=l3013 lab=CS}
N 15020 630 15020 610 {lab=CM}
C {devices/lab_pin.sym} 15020 610 0 1 {name=l3014 lab=CM}
N 15020 690 15020 780 {lab=GND}
N 15020 660 15040 660 {lab=GND}
N 15040 660 15040 780 {lab=GND}
T {W=1 L=1  1:1 of the excess} 15140 632 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 15000 240 0 0 {name=MCPD L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 14980 240 14960 240 {lab=CM}
C {devices/lab_pin.sym} 14960 240 0 0 {name=l3015 lab=CM}
N 15020 210 15020 0 {lab=VSTORE}
N 15020 270 15020 290 {lab=CM}
C {devices/lab_pin.sym} 15020 290 0 1 {name=l3016 lab=CM}
N 15020 240 15040 240 {lab=VSTORE}
N 15040 240 15040 0 {lab=VSTORE}
T {W=1 L=1  pull-up mirror diode} 15140 212 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 15500 240 0 0 {name=MCPU L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 15480 240 15460 240 {lab=CM}
C {devices/lab_pin.sym} 15460 240 0 0 {name=l3017 lab=CM}
N 15520 210 15520 0 {lab=VSTORE}
N 15520 270 15520 290 {lab=GATE}
C {devices/lab_pin.sym} 15520 290 0 1 {name=l3018 lab=GATE}
N 15520 240 15540 240 {lab=VSTORE}
N 15540 240 15540 0 {lab=VSTORE}
T {W=4 L=1  1:4 onto the pass gate:
holds the pass at the limit
against the sinks on the gate;
the gain sets the limit loop's
crossover below its mirror poles} 15640 212 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3990 660 0 0 {name=MT2 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3970 660 3950 660 {lab=NB}
C {devices/lab_pin.sym} 3950 660 0 0 {name=l6000 lab=NB}
N 4010 630 4010 610 {lab=TS}
C {devices/lab_pin.sym} 4010 610 0 1 {name=l6001 lab=TS}
N 4010 690 4010 780 {lab=GND}
N 4010 660 4030 660 {lab=GND}
N 4030 660 4030 780 {lab=GND}
T {W=2 L=2  second tail unit} 4130 632 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 16200 380 0 0 {name=MLC L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 16180 380 16160 380 {lab=FB}
C {devices/lab_pin.sym} 16160 380 0 0 {name=l7000 lab=FB}
N 16220 350 16220 330 {lab=CSV}
C {devices/lab_pin.sym} 16220 330 0 1 {name=l7001 lab=CSV}
N 16220 410 16220 430 {lab=CS}
C {devices/lab_pin.sym} 16220 430 0 1 {name=l7002 lab=CS}
N 16220 380 16240 380 {lab=VSTORE}
N 16240 380 16240 0 {lab=VSTORE}
T {W=0.5 L=0.5  common gate on FB:
holds the replica's drain one Vsg
above VOUT/2, near VOUT, with no
current from VOUT} 16340 352 0 0 0.2 0.2 {}
