v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -260 0 0 1 {name=p_VSTORE lab=VSTORE}
C {devices/ipin.sym} 6340 520 0 0 {name=p_VREF lab=VREF}
C {devices/iopin.sym} 380 170 0 0 {name=p_IB lab=IB}
C {devices/ipin.sym} -130 380 0 0 {name=p_EN lab=EN}
C {devices/opin.sym} 8870 450 0 0 {name=p_VOUT lab=VOUT}
C {devices/ipin.sym} 2460 520 0 0 {name=p_FB lab=FB}
C {devices/opin.sym} 21400 450 0 0 {name=p_FBDIV lab=FBDIV}
C {devices/opin.sym} 16390 380 0 0 {name=p_READY lab=READY}
C {devices/iopin.sym} -260 780 0 1 {name=p_GND lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 460 100 0 0 {name=MPB L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 970 100 0 0 {name=MSN L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 970 240 0 0 {name=MPN L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 970 660 0 0 {name=MNB L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1460 660 0 0 {name=MNO L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2500 660 0 0 {name=MT L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MIP L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MIN L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 7210 100 0 0 {name=MUP L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 520 0 0 {name=M1A L=2 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3010 520 0 0 {name=M1B L=2 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3490 520 0 0 {name=M1C L=2 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3870 520 0 0 {name=M1D L=2 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6380 520 0 0 {name=M2A L=2 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6900 520 0 0 {name=M2B L=2 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4250 520 0 0 {name=M2X L=2 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5280 520 0 0 {name=M2S L=2 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4250 380 0 0 {name=MXE L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5280 380 0 0 {name=MXSE L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2500 100 0 0 {name=M3A L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3010 100 0 0 {name=M3B L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3490 100 0 0 {name=M3C L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3870 100 0 0 {name=M3D L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 6380 100 0 0 {name=M4A L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 6900 100 0 0 {name=M4B L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4250 100 0 0 {name=M4X L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4770 100 0 0 {name=M4XB L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4770 240 0 0 {name=M4XC L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5280 100 0 0 {name=M4S L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5760 100 0 0 {name=M4T L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 6070 100 0 0 {name=M4U L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 8190 100 0 0 {name=MP L=0.35 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7730 380 0 0 {name=CC model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 8710 700 0 0 {name=COUT model=cap_mim_m3_1 W=224 L=224 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1980 520 0 0 {name=MDK L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1980 660 0 0 {name=MDKS L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 18800 660 0 0 {name=MYO L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 20280 660 0 0 {name=MFO L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 21280 240 0 0 {name=R1 L=135.5 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 21280 380 0 0 {name=R2 L=135.5 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 21280 520 0 0 {name=R3 L=135.5 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 21280 660 0 0 {name=R4 L=135.5 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 17800 100 0 0 {name=CFF model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 19310 380 0 1 {name=MFF L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 19790 520 0 0 {name=MA L=0.5 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 19790 240 0 0 {name=MPL L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 18320 660 0 0 {name=MY L=16 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 16790 240 0 0 {name=MPC1 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 16790 660 0 0 {name=MYD L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 17280 660 0 0 {name=MYS L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 20800 240 0 0 {name=MPC2 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 13160 660 0 0 {name=MXO L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 13660 660 0 0 {name=MXSO L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 11640 100 0 0 {name=MSP L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 12140 240 0 0 {name=MP5 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 12140 380 0 0 {name=MP6 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 12140 660 0 0 {name=MN8 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 9690 660 0 0 {name=MN9A L=1 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 12650 240 0 0 {name=MP5S L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 12650 380 0 0 {name=MP6S L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 12650 660 0 0 {name=MN8S L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 9170 520 0 0 {name=MN9B L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 9170 660 0 0 {name=MN10 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 10200 100 0 0 {name=MRS L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 10200 240 0 0 {name=MR L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 10200 660 0 0 {name=MRN L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 10700 660 0 0 {name=MRO L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 11190 100 0 0 {name=MRIP L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 11190 660 0 0 {name=MRIN L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 14160 100 0 0 {name=MQP1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 14160 240 0 0 {name=MQP2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 14160 660 0 0 {name=MQN1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 14670 660 0 0 {name=MQN2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 15020 100 0 0 {name=MBP1 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 15020 240 0 0 {name=MBP2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 15020 660 0 0 {name=MBN1 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 15530 660 0 0 {name=MBN2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 15880 100 0 0 {name=MOP1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 15880 660 0 0 {name=MON1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 16290 100 0 0 {name=MOP2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 16290 660 0 0 {name=MON2 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.42 L=0.5  ENB inverter} 140 72 0 0 0.2 0.2 {}
N 20 100 40 100 {lab=VSTORE}
N 20 70 20 0 {lab=VSTORE}
T {W=0.42 L=0.5  ENB inverter} 140 632 0 0 0.2 0.2 {}
N 20 660 40 660 {lab=GND}
N 20 690 20 780 {lab=GND}
T {W=2 L=4  IB diode, 100 nA sunk by
the bias} 600 72 0 0 0.2 0.2 {}
N 480 100 500 100 {lab=VSTORE}
N 480 70 480 0 {lab=VSTORE}
T {W=2 L=0.5  NB branch on with EN} 1110 72 0 0 0.2 0.2 {}
N 990 100 1010 100 {lab=VSTORE}
N 990 70 990 0 {lab=VSTORE}
T {W=2 L=4  1:1 of IB, 100 nA} 1110 212 0 0 0.2 0.2 {}
N 990 240 1010 240 {lab=VSTORE}
T {W=2 L=2  NB diode; same unit as
the tail} 1110 632 0 0 0.2 0.2 {}
N 990 660 1010 660 {lab=GND}
N 990 690 990 780 {lab=GND}
T {W=0.42 L=0.5  tail off with EN low} 1600 632 0 0 0.2 0.2 {}
N 1480 660 1500 660 {lab=GND}
N 1480 690 1480 780 {lab=GND}
T {W=0.42 L=8  keeps the mirror diode
D1 near its working level during
the start: about 9 nA (7..10 over
corners), under a third of M2S, so
XS and X do not trip on it} 2120 492 0 0 0.2 0.2 {}
N 2000 520 2020 520 {lab=GND}
T {W=0.42 L=0.5  keep-alive off once
READY: no offset in regulation} 2120 632 0 0 0.2 0.2 {}
N 2000 660 2020 660 {lab=GND}
N 2000 690 2000 780 {lab=GND}
T {W=2 L=4  mirror unit; units only:
weak-inversion current is not
linear in W} 2640 72 0 0 0.2 0.2 {}
N 2520 100 2540 100 {lab=VSTORE}
N 2520 70 2520 0 {lab=VSTORE}
T {W=3 L=2  input unit, 4 a side, 12
nA each, weak inversion} 2640 492 0 0 0.2 0.2 {}
N 2520 520 2540 520 {lab=GND}
T {W=2 L=2  tail 100 nA, 1:1; Vds >=
0.2 V at ss_cold} 2640 632 0 0 0.2 0.2 {}
N 2520 660 2540 660 {lab=GND}
N 2520 690 2520 780 {lab=GND}
T {W=2 L=4  mirror diode, 4 units} 3150 72 0 0 0.2 0.2 {}
N 3030 100 3050 100 {lab=VSTORE}
N 3030 70 3030 0 {lab=VSTORE}
T {W=3 L=2  FB side} 3150 492 0 0 0.2 0.2 {}
N 3030 520 3050 520 {lab=GND}
T {W=2 L=4} 3630 72 0 0 0.2 0.2 {}
N 3510 100 3530 100 {lab=VSTORE}
N 3510 70 3510 0 {lab=VSTORE}
T {W=3 L=2  FB side} 3630 492 0 0 0.2 0.2 {}
N 3510 520 3530 520 {lab=GND}
T {W=2 L=4} 4010 72 0 0 0.2 0.2 {}
N 3890 100 3910 100 {lab=VSTORE}
N 3890 70 3890 0 {lab=VSTORE}
T {W=3 L=2  FB side} 4010 492 0 0 0.2 0.2 {}
N 3890 520 3910 520 {lab=GND}
T {W=2 L=4  X source: 1 + 0.5 units
against 1, X falls at FB = VREF-13
mV} 4390 72 0 0 0.2 0.2 {}
N 4270 100 4290 100 {lab=VSTORE}
N 4270 70 4270 0 {lab=VSTORE}
T {W=1 L=0.5  opens with EN low: X
and XS are held low then, and
through M2X, M2S the tail node
would pull the pass gate down} 4390 352 0 0 0.2 0.2 {}
N 4270 380 4290 380 {lab=GND}
T {W=3 L=2  VREF side, 1 unit to
detector X} 4390 492 0 0 0.2 0.2 {}
N 4270 520 4290 520 {lab=GND}
T {W=2 L=4  half unit: two in series} 4910 72 0 0 0.2 0.2 {}
N 4790 100 4810 100 {lab=VSTORE}
N 4790 70 4790 0 {lab=VSTORE}
T {W=2 L=4} 4910 212 0 0 0.2 0.2 {}
N 4790 240 4810 240 {lab=VSTORE}
T {W=2 L=4  XS source: 3 units
against 1, XS falls at FB =
VREF-36 mV} 5420 72 0 0 0.2 0.2 {}
N 5300 100 5320 100 {lab=VSTORE}
N 5300 70 5300 0 {lab=VSTORE}
T {W=1 L=0.5  the same for XS} 5420 352 0 0 0.2 0.2 {}
N 5300 380 5320 380 {lab=GND}
T {W=3 L=2  VREF side, 1 unit to
start detector XS} 5420 492 0 0 0.2 0.2 {}
N 5300 520 5320 520 {lab=GND}
T {W=2 L=4} 5900 72 0 0 0.2 0.2 {}
N 5780 100 5800 100 {lab=VSTORE}
N 5780 70 5780 0 {lab=VSTORE}
T {W=2 L=4} 6210 72 0 0 0.2 0.2 {}
N 6090 100 6110 100 {lab=VSTORE}
N 6090 70 6090 0 {lab=VSTORE}
T {W=2 L=4  2 units against M2A, M2B;
gate up to VSTORE-0.1 V} 6520 72 0 0 0.2 0.2 {}
N 6400 100 6420 100 {lab=VSTORE}
N 6400 70 6400 0 {lab=VSTORE}
T {W=3 L=2  VREF side, 2 units to the
pass gate} 6520 492 0 0 0.2 0.2 {}
N 6400 520 6420 520 {lab=GND}
T {W=2 L=4} 7040 72 0 0 0.2 0.2 {}
N 6920 100 6940 100 {lab=VSTORE}
N 6920 70 6920 0 {lab=VSTORE}
T {W=3 L=2} 7040 492 0 0 0.2 0.2 {}
N 6920 520 6940 520 {lab=GND}
T {W=0.42 L=0.35  pass gate to VSTORE
with EN low} 7350 72 0 0 0.2 0.2 {}
N 7230 100 7250 100 {lab=VSTORE}
N 7230 70 7230 0 {lab=VSTORE}
T {W=50 L=50  Miller 5 pF; UGF
gm1/2Cc below gm2/Cout} 7870 352 0 0 0.2 0.2 {}
T {W=40 L=0.35  pass; 20 uA at 150 mV
drop-out, ss_cold; wide keeps the
gate above Y} 8330 72 0 0 0.2 0.2 {}
N 8210 100 8230 100 {lab=VSTORE}
N 8210 70 8210 0 {lab=VSTORE}
T {W=224 L=224  output 100 pF} 8850 672 0 0 0.2 0.2 {}
T {W=10 L=1  about 2 uA on FB
undershoot after READY, and in the
first gate fall} 9310 492 0 0 0.2 0.2 {}
N 9190 520 9210 520 {lab=GND}
T {W=1 L=0.5  strong path off while
the pass device ramps} 9310 632 0 0 0.2 0.2 {}
N 9190 660 9210 660 {lab=GND}
N 9190 690 9190 780 {lab=GND}
T {W=2.5 L=1  start sink, ramp about
70 mV/us into Cc} 9830 632 0 0 0.2 0.2 {}
N 9710 660 9730 660 {lab=GND}
N 9710 690 9710 780 {lab=GND}
T {W=0.42 L=0.35  replica off once
READY} 10340 72 0 0 0.2 0.2 {}
N 10220 100 10240 100 {lab=VSTORE}
N 10220 70 10220 0 {lab=VSTORE}
T {W=0.42 L=0.35  pass replica 1:48} 10340 212 0 0 0.2 0.2 {}
N 10220 240 10240 240 {lab=VSTORE}
T {W=1 L=4  12 nA: R high at 0.6 uA
of pass current} 10340 632 0 0 0.2 0.2 {}
N 10220 660 10240 660 {lab=GND}
N 10220 690 10220 780 {lab=GND}
T {W=0.42 L=0.5  R low with EN low} 10840 632 0 0 0.2 0.2 {}
N 10720 660 10740 660 {lab=GND}
N 10720 690 10720 780 {lab=GND}
T {W=0.42 L=0.5  RB inverter} 11330 72 0 0 0.2 0.2 {}
N 11210 100 11230 100 {lab=VSTORE}
N 11210 70 11210 0 {lab=VSTORE}
T {W=0.42 L=0.5  RB inverter} 11330 632 0 0 0.2 0.2 {}
N 11210 660 11230 660 {lab=GND}
N 11210 690 11210 780 {lab=GND}
T {W=0.5 L=0.5  pull-down source on
with EN} 11780 72 0 0 0.2 0.2 {}
N 11660 100 11680 100 {lab=VSTORE}
N 11660 70 11660 0 {lab=VSTORE}
T {W=4 L=4  strong path limit, about
200 nA} 12280 212 0 0 0.2 0.2 {}
N 12160 240 12180 240 {lab=VSTORE}
T {W=0.42 L=0.5  switch, on while X
low; small load on X} 12280 352 0 0 0.2 0.2 {}
N 12160 380 12180 380 {lab=VSTORE}
T {W=1 L=1  pull-down mirror diode} 12280 632 0 0 0.2 0.2 {}
N 12160 660 12180 660 {lab=GND}
N 12160 690 12160 780 {lab=GND}
T {W=2 L=4  start path limit, about
100 nA} 12790 212 0 0 0.2 0.2 {}
N 12670 240 12690 240 {lab=VSTORE}
T {W=0.42 L=0.5  on while XS low (FB
under 0.56 V)} 12790 352 0 0 0.2 0.2 {}
N 12670 380 12690 380 {lab=VSTORE}
T {W=1 L=1  start mirror diode} 12790 632 0 0 0.2 0.2 {}
N 12670 660 12690 660 {lab=GND}
N 12670 690 12670 780 {lab=GND}
T {W=0.42 L=0.5  X low with EN low:
no false READY} 13300 632 0 0 0.2 0.2 {}
N 13180 660 13200 660 {lab=GND}
N 13180 690 13180 780 {lab=GND}
T {W=0.42 L=0.5  XS low with EN low} 13800 632 0 0 0.2 0.2 {}
N 13680 660 13700 660 {lab=GND}
N 13680 690 13680 780 {lab=GND}
T {W=0.42 L=0.5  NOR: Q = ENB nor QB} 14300 72 0 0 0.2 0.2 {}
N 14180 100 14200 100 {lab=VSTORE}
N 14180 70 14180 0 {lab=VSTORE}
T {W=0.42 L=0.5} 14300 212 0 0 0.2 0.2 {}
N 14180 240 14200 240 {lab=VSTORE}
T {W=0.42 L=0.5} 14300 632 0 0 0.2 0.2 {}
N 14180 660 14200 660 {lab=GND}
N 14180 690 14180 780 {lab=GND}
T {W=0.42 L=0.5} 14810 632 0 0 0.2 0.2 {}
N 14690 660 14710 660 {lab=GND}
N 14690 690 14690 780 {lab=GND}
T {W=2 L=0.15  NOR QB = X nor Q;
strong pull-up, trips late} 15160 72 0 0 0.2 0.2 {}
N 15040 100 15060 100 {lab=VSTORE}
N 15040 70 15040 0 {lab=VSTORE}
T {W=2 L=0.15} 15160 212 0 0 0.2 0.2 {}
N 15040 240 15060 240 {lab=VSTORE}
T {W=0.42 L=1  weak: sets READY once
MP6 is off} 15160 632 0 0 0.2 0.2 {}
N 15040 660 15060 660 {lab=GND}
N 15040 690 15040 780 {lab=GND}
T {W=0.42 L=0.5} 15670 632 0 0 0.2 0.2 {}
N 15550 660 15570 660 {lab=GND}
N 15550 690 15550 780 {lab=GND}
T {W=0.42 L=0.5  buffer} 16020 72 0 0 0.2 0.2 {}
N 15900 100 15920 100 {lab=VSTORE}
N 15900 70 15900 0 {lab=VSTORE}
T {W=0.42 L=0.5  buffer} 16020 632 0 0 0.2 0.2 {}
N 15900 660 15920 660 {lab=GND}
N 15900 690 15900 780 {lab=GND}
T {W=1 L=0.5  READY driver, rail to
rail} 16430 72 0 0 0.2 0.2 {}
N 16310 100 16330 100 {lab=VSTORE}
N 16310 70 16310 0 {lab=VSTORE}
T {W=0.5 L=0.5  READY driver} 16430 632 0 0 0.2 0.2 {}
N 16310 660 16330 660 {lab=GND}
N 16310 690 16310 780 {lab=GND}
T {W=1 L=16  standing current for
MFF, a few nA} 16930 212 0 0 0.2 0.2 {}
N 16810 240 16830 240 {lab=VSTORE}
T {W=1 L=4  standing current diode} 16930 632 0 0 0.2 0.2 {}
N 16810 660 16830 660 {lab=GND}
N 16810 690 16810 780 {lab=GND}
T {W=1 L=4  pulls the standing
current through MFF: fast start of
the feedforward} 17420 632 0 0 0.2 0.2 {}
N 17300 660 17320 660 {lab=GND}
N 17300 690 17300 780 {lab=GND}
T {W=50 L=50  5 pF = Cc: VSTORE slope
current} 17940 72 0 0 0.2 0.2 {}
T {W=0.42 L=16  Y clamp on VSTORE
rises; under 1 nA standing} 18460 632 0 0 0.2 0.2 {}
N 18340 660 18360 660 {lab=GND}
N 18340 690 18340 780 {lab=GND}
T {W=0.42 L=0.5  Y low with EN low:
the store's rise before release
would charge Y through CFF past
its working level, and MFF would
stay off until MYS had drained it} 18940 632 0 0 0.2 0.2 {}
N 18820 660 18840 660 {lab=GND}
N 18820 690 18820 780 {lab=GND}
T {W=2 L=0.5  takes Cc dVSTORE/dt
from the pass gate} 19340 388 0 0 0.2 0.2 {}
N 19290 380 19270 380 {lab=GND}
T {W=1 L=16  MA load, a few nA} 19930 212 0 0 0.2 0.2 {}
N 19810 240 19830 240 {lab=VSTORE}
T {W=10 L=0.5  holds Y near 0.2 V,
below the lowest pass gate} 19930 492 0 0 0.2 0.2 {}
N 19810 520 19830 520 {lab=GND}
N 19810 550 19810 780 {lab=GND}
T {W=0.42 L=0.5  MFF off with EN low,
or it would pull the pass gate to
the held Y against MUP} 20420 632 0 0 0.2 0.2 {}
N 20300 660 20320 660 {lab=GND}
N 20300 690 20300 780 {lab=GND}
T {W=1 L=16  returns the standing
current to the pass gate: no
offset} 20940 212 0 0 0.2 0.2 {}
N 20820 240 20840 240 {lab=VSTORE}
T {L=135.5  200 kohm unit; 1.41 um
for ratio match} 21420 212 0 0 0.2 0.2 {}
T {L=135.5  200 kohm unit} 21420 352 0 0 0.2 0.2 {}
T {L=135.5  200 kohm unit} 21420 492 0 0 0.2 0.2 {}
T {L=135.5  200 kohm unit; 1.5 uA
least load} 21420 632 0 0 0.2 0.2 {}
N 40 100 40 0 {lab=VSTORE}
N 40 660 40 780 {lab=GND}
N 500 100 500 0 {lab=VSTORE}
N 1010 240 1010 0 {lab=VSTORE}
N 1010 660 1010 780 {lab=GND}
N 1500 660 1500 780 {lab=GND}
N 2020 520 2020 780 {lab=GND}
N 2540 100 2540 0 {lab=VSTORE}
N 2540 520 2540 780 {lab=GND}
N 3050 100 3050 0 {lab=VSTORE}
N 3050 520 3050 780 {lab=GND}
N 3530 100 3530 0 {lab=VSTORE}
N 3530 520 3530 780 {lab=GND}
N 3910 100 3910 0 {lab=VSTORE}
N 3910 520 3910 780 {lab=GND}
N 4290 100 4290 0 {lab=VSTORE}
N 4290 380 4290 780 {lab=GND}
N 4810 240 4810 0 {lab=VSTORE}
N 5320 100 5320 0 {lab=VSTORE}
N 5320 380 5320 780 {lab=GND}
N 5800 100 5800 0 {lab=VSTORE}
N 6110 100 6110 0 {lab=VSTORE}
N 6420 100 6420 0 {lab=VSTORE}
N 6420 520 6420 780 {lab=GND}
N 6940 100 6940 0 {lab=VSTORE}
N 6940 520 6940 780 {lab=GND}
N 7250 100 7250 0 {lab=VSTORE}
N 8230 100 8230 0 {lab=VSTORE}
N 9210 520 9210 780 {lab=GND}
N 9730 660 9730 780 {lab=GND}
N 10240 240 10240 0 {lab=VSTORE}
N 10240 660 10240 780 {lab=GND}
N 10740 660 10740 780 {lab=GND}
N 11230 100 11230 0 {lab=VSTORE}
N 11230 660 11230 780 {lab=GND}
N 11680 100 11680 0 {lab=VSTORE}
N 12180 380 12180 0 {lab=VSTORE}
N 12180 660 12180 780 {lab=GND}
N 12690 380 12690 0 {lab=VSTORE}
N 12690 660 12690 780 {lab=GND}
N 13200 660 13200 780 {lab=GND}
N 13700 660 13700 780 {lab=GND}
N 14200 240 14200 0 {lab=VSTORE}
N 14200 660 14200 780 {lab=GND}
N 14710 660 14710 780 {lab=GND}
N 15060 240 15060 0 {lab=VSTORE}
N 15060 660 15060 780 {lab=GND}
N 15570 660 15570 780 {lab=GND}
N 15920 100 15920 0 {lab=VSTORE}
N 15920 660 15920 780 {lab=GND}
N 16330 100 16330 0 {lab=VSTORE}
N 16330 660 16330 780 {lab=GND}
N 16830 240 16830 0 {lab=VSTORE}
N 16830 660 16830 780 {lab=GND}
N 17320 660 17320 780 {lab=GND}
N 18360 660 18360 780 {lab=GND}
N 18840 660 18840 780 {lab=GND}
N 19270 380 19270 780 {lab=GND}
N 19830 240 19830 0 {lab=VSTORE}
N 19830 520 19830 780 {lab=GND}
N 20320 660 20320 780 {lab=GND}
N 20840 240 20840 0 {lab=VSTORE}
T {Enable and bias} -60 -120 0 0 0.4 0.4 {}
T {Input pair, mirror and tail} 1920 -120 0 0 0.4 0.4 {}
T {Start detectors X and XS} 4190 -120 0 0 0.4 0.4 {}
T {OTA output} 6320 -120 0 0 0.4 0.4 {}
T {Pass device, Miller and output capacitors} 7150 -120 0 0 0.4 0.4 {}
T {Start and undershoot pull-down} 9110 -120 0 0 0.4 0.4 {}
T {READY latch} 14100 -120 0 0 0.4 0.4 {}
T {Feed-forward} 16730 -120 0 0 0.4 0.4 {}
T {Divider 2:1, 4 x 200 kohm} 21220 -120 0 0 0.4 0.4 {}
T {ldo.sch   1.2 V LDO: PMOS pass, 5T OTA, Miller  (typed out by xschem/gen_ldo.py)} -260 -320 0 0 0.5 0.5 {}
L 4 -260 -280 21770 -280 {}
N -20 100 -40 100 {lab=EN}
N -40 100 -40 660 {lab=EN}
N -40 660 -20 660 {lab=EN}
N -130 380 -40 380 {lab=EN}
N 20 130 20 630 {lab=ENB}
N 20 380 80 380 {lab=ENB}
C {devices/lab_pin.sym} 80 380 0 1 {name=l1 lab=ENB}
N 440 100 420 100 {lab=IB}
N 420 100 420 170 {lab=IB}
N 420 170 480 170 {lab=IB}
N 480 170 480 130 {lab=IB}
N 380 170 420 170 {lab=IB}
N 480 170 930 170 {lab=IB}
N 930 170 930 240 {lab=IB}
N 930 240 950 240 {lab=IB}
N 950 100 930 100 {lab=ENB}
C {devices/lab_pin.sym} 930 100 0 0 {name=l2 lab=ENB}
N 990 130 990 210 {lab=NS}
N 990 170 1040 170 {lab=NS}
C {devices/lab_pin.sym} 1040 170 0 1 {name=l3 lab=NS}
N 990 270 990 590 {lab=NB}
N 990 590 990 630 {lab=NB}
N 950 660 930 660 {lab=NB}
N 930 660 930 590 {lab=NB}
N 930 590 990 590 {lab=NB}
N 990 590 1480 590 {lab=NB}
N 1480 590 1480 630 {lab=NB}
N 1480 590 1530 590 {lab=NB}
C {devices/lab_pin.sym} 1530 590 0 1 {name=l4 lab=NB}
N 1440 660 1420 660 {lab=ENB}
C {devices/lab_pin.sym} 1420 660 0 0 {name=l5 lab=ENB}
N 2480 100 2460 100 {lab=D1}
N 2460 100 2460 170 {lab=D1}
N 2520 130 2520 170 {lab=D1}
N 2990 100 2970 100 {lab=D1}
N 2970 100 2970 170 {lab=D1}
N 3030 130 3030 170 {lab=D1}
N 3470 100 3450 100 {lab=D1}
N 3450 100 3450 170 {lab=D1}
N 3510 130 3510 170 {lab=D1}
N 3850 100 3830 100 {lab=D1}
N 3830 100 3830 170 {lab=D1}
N 3890 130 3890 170 {lab=D1}
N 2460 170 2520 170 {lab=D1}
N 2520 170 2970 170 {lab=D1}
N 2970 170 3030 170 {lab=D1}
N 3030 170 3450 170 {lab=D1}
N 3450 170 3510 170 {lab=D1}
N 3510 170 3830 170 {lab=D1}
N 3830 170 3890 170 {lab=D1}
N 4230 100 4210 100 {lab=D1}
N 4210 100 4210 170 {lab=D1}
N 4750 100 4730 100 {lab=D1}
N 4730 100 4730 170 {lab=D1}
N 5260 100 5240 100 {lab=D1}
N 5240 100 5240 170 {lab=D1}
N 5740 100 5720 100 {lab=D1}
N 5720 100 5720 170 {lab=D1}
N 6050 100 6030 100 {lab=D1}
N 6030 100 6030 170 {lab=D1}
N 6360 100 6340 100 {lab=D1}
N 6340 100 6340 170 {lab=D1}
N 6880 100 6860 100 {lab=D1}
N 6860 100 6860 170 {lab=D1}
N 3890 170 6860 170 {lab=D1}
N 4750 240 4730 240 {lab=D1}
N 4730 240 4730 170 {lab=D1}
N 2000 490 2000 450 {lab=D1}
N 2520 170 2520 450 {lab=D1}
N 2520 450 2520 490 {lab=D1}
N 3030 170 3030 450 {lab=D1}
N 3030 450 3030 490 {lab=D1}
N 3510 170 3510 450 {lab=D1}
N 3510 450 3510 490 {lab=D1}
N 3890 170 3890 450 {lab=D1}
N 3890 450 3890 490 {lab=D1}
N 2000 450 2520 450 {lab=D1}
N 2520 450 3030 450 {lab=D1}
N 3030 450 3510 450 {lab=D1}
N 3510 450 3890 450 {lab=D1}
N 2000 450 1950 450 {lab=D1}
C {devices/lab_pin.sym} 1950 450 0 0 {name=l6 lab=D1}
N 1960 520 1940 520 {lab=NB}
C {devices/lab_pin.sym} 1940 520 0 0 {name=l7 lab=NB}
N 1960 660 1940 660 {lab=RDYB}
C {devices/lab_pin.sym} 1940 660 0 0 {name=l8 lab=RDYB}
N 2000 550 2000 630 {lab=DK}
N 2000 590 1950 590 {lab=DK}
C {devices/lab_pin.sym} 1950 590 0 0 {name=l9 lab=DK}
N 2520 550 2520 590 {lab=TS}
N 3030 550 3030 590 {lab=TS}
N 3510 550 3510 590 {lab=TS}
N 3890 550 3890 590 {lab=TS}
N 4270 550 4270 590 {lab=TS}
N 5300 550 5300 590 {lab=TS}
N 6400 550 6400 590 {lab=TS}
N 6920 550 6920 590 {lab=TS}
N 2520 590 3030 590 {lab=TS}
N 3030 590 3510 590 {lab=TS}
N 3510 590 3890 590 {lab=TS}
N 3890 590 4270 590 {lab=TS}
N 4270 590 5300 590 {lab=TS}
N 5300 590 6400 590 {lab=TS}
N 6400 590 6920 590 {lab=TS}
N 6920 590 6970 590 {lab=TS}
C {devices/lab_pin.sym} 6970 590 0 1 {name=l10 lab=TS}
N 2520 630 2520 590 {lab=TS}
N 2480 660 2460 660 {lab=NB}
C {devices/lab_pin.sym} 2460 660 0 0 {name=l11 lab=NB}
N 2990 520 2970 520 {lab=FB}
C {devices/lab_pin.sym} 2970 520 0 0 {name=l12 lab=FB}
N 3470 520 3450 520 {lab=FB}
C {devices/lab_pin.sym} 3450 520 0 0 {name=l13 lab=FB}
N 3850 520 3830 520 {lab=FB}
C {devices/lab_pin.sym} 3830 520 0 0 {name=l14 lab=FB}
N 2480 520 2460 520 {lab=FB}
N 4230 520 4210 520 {lab=VREF}
C {devices/lab_pin.sym} 4210 520 0 0 {name=l15 lab=VREF}
N 5260 520 5240 520 {lab=VREF}
C {devices/lab_pin.sym} 5240 520 0 0 {name=l16 lab=VREF}
N 6880 520 6860 520 {lab=VREF}
C {devices/lab_pin.sym} 6860 520 0 0 {name=l17 lab=VREF}
N 6360 520 6340 520 {lab=VREF}
N 4270 130 4270 350 {lab=X}
N 4790 130 4790 210 {lab=XM}
N 4790 190 4840 190 {lab=XM}
C {devices/lab_pin.sym} 4840 190 0 1 {name=l18 lab=XM}
N 4790 270 4790 310 {lab=X}
N 4790 310 4270 310 {lab=X}
N 4790 310 4840 310 {lab=X}
C {devices/lab_pin.sym} 4840 310 0 1 {name=l19 lab=X}
N 4270 410 4270 490 {lab=XD}
N 4270 450 4220 450 {lab=XD}
C {devices/lab_pin.sym} 4220 450 0 0 {name=l20 lab=XD}
N 4230 380 4210 380 {lab=EN}
C {devices/lab_pin.sym} 4210 380 0 0 {name=l21 lab=EN}
N 5300 130 5300 350 {lab=XS}
N 5780 130 5780 310 {lab=XS}
N 6090 130 6090 310 {lab=XS}
N 5300 310 5780 310 {lab=XS}
N 5780 310 6090 310 {lab=XS}
N 6090 310 6140 310 {lab=XS}
C {devices/lab_pin.sym} 6140 310 0 1 {name=l22 lab=XS}
N 5300 410 5300 490 {lab=XSD}
N 5300 450 5250 450 {lab=XSD}
C {devices/lab_pin.sym} 5250 450 0 0 {name=l23 lab=XSD}
N 5260 380 5240 380 {lab=EN}
C {devices/lab_pin.sym} 5240 380 0 0 {name=l24 lab=EN}
N 6400 130 6400 310 {lab=GATE}
N 6400 310 6400 490 {lab=GATE}
N 6920 130 6920 310 {lab=GATE}
N 6920 310 6920 490 {lab=GATE}
N 6400 310 6920 310 {lab=GATE}
N 6980 310 6980 270 {lab=GATE}
C {devices/lab_pin.sym} 6980 270 0 1 {name=l25 lab=GATE}
N 7190 100 7170 100 {lab=EN}
C {devices/lab_pin.sym} 7170 100 0 0 {name=l26 lab=EN}
N 6920 310 7230 310 {lab=GATE}
N 7230 310 7730 310 {lab=GATE}
N 7730 310 8150 310 {lab=GATE}
N 8150 310 8150 100 {lab=GATE}
N 8150 100 8170 100 {lab=GATE}
N 7230 130 7230 310 {lab=GATE}
N 7730 310 7730 350 {lab=GATE}
N 8210 130 8210 450 {lab=VOUT}
N 8210 450 8710 450 {lab=VOUT}
N 8710 450 8870 450 {lab=VOUT}
N 7730 410 7730 450 {lab=VOUT}
N 7730 450 8210 450 {lab=VOUT}
N 8710 670 8710 450 {lab=VOUT}
N 8710 730 8710 780 {lab=GND}
N 9190 310 9130 310 {lab=GATE}
C {devices/lab_pin.sym} 9130 310 0 0 {name=l27 lab=GATE}
N 9190 490 9190 310 {lab=GATE}
N 9190 310 9710 310 {lab=GATE}
N 9710 310 10160 310 {lab=GATE}
N 10160 310 10160 240 {lab=GATE}
N 10160 240 10180 240 {lab=GATE}
N 9710 630 9710 310 {lab=GATE}
N 9150 520 9130 520 {lab=NPD}
C {devices/lab_pin.sym} 9130 520 0 0 {name=l28 lab=NPD}
N 9150 660 9130 660 {lab=RB}
C {devices/lab_pin.sym} 9130 660 0 0 {name=l29 lab=RB}
N 9670 660 9650 660 {lab=NPS}
C {devices/lab_pin.sym} 9650 660 0 0 {name=l30 lab=NPS}
N 9190 550 9190 630 {lab=NS9}
N 9190 590 9140 590 {lab=NS9}
C {devices/lab_pin.sym} 9140 590 0 0 {name=l31 lab=NS9}
N 10180 100 10160 100 {lab=READY}
C {devices/lab_pin.sym} 10160 100 0 0 {name=l32 lab=READY}
N 10220 130 10220 210 {lab=RA}
N 10220 190 10170 190 {lab=RA}
C {devices/lab_pin.sym} 10170 190 0 0 {name=l33 lab=RA}
N 10220 270 10220 630 {lab=R}
N 10180 660 10160 660 {lab=NB}
C {devices/lab_pin.sym} 10160 660 0 0 {name=l34 lab=NB}
N 10720 630 10720 590 {lab=R}
N 10720 590 10220 590 {lab=R}
N 10720 590 10770 590 {lab=R}
C {devices/lab_pin.sym} 10770 590 0 1 {name=l35 lab=R}
N 10680 660 10660 660 {lab=ENB}
C {devices/lab_pin.sym} 10660 660 0 0 {name=l36 lab=ENB}
N 11170 100 11150 100 {lab=R}
N 11150 100 11150 660 {lab=R}
N 11150 660 11170 660 {lab=R}
N 10220 380 11150 380 {lab=R}
N 11210 130 11210 630 {lab=RB}
N 11210 380 11260 380 {lab=RB}
C {devices/lab_pin.sym} 11260 380 0 1 {name=l37 lab=RB}
N 11620 100 11600 100 {lab=ENB}
C {devices/lab_pin.sym} 11600 100 0 0 {name=l38 lab=ENB}
N 11660 130 11660 170 {lab=PA}
N 11660 170 12160 170 {lab=PA}
N 12160 170 12670 170 {lab=PA}
N 12670 170 12670 210 {lab=PA}
N 12160 210 12160 170 {lab=PA}
N 12670 170 12720 170 {lab=PA}
C {devices/lab_pin.sym} 12720 170 0 1 {name=l39 lab=PA}
N 12120 240 12100 240 {lab=IB}
C {devices/lab_pin.sym} 12100 240 0 0 {name=l40 lab=IB}
N 12120 380 12100 380 {lab=X}
C {devices/lab_pin.sym} 12100 380 0 0 {name=l41 lab=X}
N 12160 270 12160 350 {lab=PC}
N 12160 310 12110 310 {lab=PC}
C {devices/lab_pin.sym} 12110 310 0 0 {name=l42 lab=PC}
N 12160 410 12160 630 {lab=NPD}
N 12120 660 12100 660 {lab=NPD}
N 12100 660 12100 590 {lab=NPD}
N 12100 590 12160 590 {lab=NPD}
N 12160 470 12210 470 {lab=NPD}
C {devices/lab_pin.sym} 12210 470 0 1 {name=l43 lab=NPD}
N 12630 240 12610 240 {lab=IB}
C {devices/lab_pin.sym} 12610 240 0 0 {name=l44 lab=IB}
N 12630 380 12610 380 {lab=XS}
C {devices/lab_pin.sym} 12610 380 0 0 {name=l45 lab=XS}
N 12670 270 12670 350 {lab=PCS}
N 12670 310 12620 310 {lab=PCS}
C {devices/lab_pin.sym} 12620 310 0 0 {name=l46 lab=PCS}
N 12670 410 12670 630 {lab=NPS}
N 12630 660 12610 660 {lab=NPS}
N 12610 660 12610 590 {lab=NPS}
N 12610 590 12670 590 {lab=NPS}
N 12670 470 12720 470 {lab=NPS}
C {devices/lab_pin.sym} 12720 470 0 1 {name=l47 lab=NPS}
N 13180 630 13180 590 {lab=X}
C {devices/lab_pin.sym} 13180 590 0 1 {name=l48 lab=X}
N 13140 660 13120 660 {lab=ENB}
C {devices/lab_pin.sym} 13120 660 0 0 {name=l49 lab=ENB}
N 13680 630 13680 590 {lab=XS}
C {devices/lab_pin.sym} 13680 590 0 1 {name=l50 lab=XS}
N 13640 660 13620 660 {lab=ENB}
C {devices/lab_pin.sym} 13620 660 0 0 {name=l51 lab=ENB}
N 14140 100 14120 100 {lab=ENB}
C {devices/lab_pin.sym} 14120 100 0 0 {name=l52 lab=ENB}
N 14140 240 14120 240 {lab=QB}
C {devices/lab_pin.sym} 14120 240 0 0 {name=l53 lab=QB}
N 14180 130 14180 210 {lab=QM}
N 14180 190 14130 190 {lab=QM}
C {devices/lab_pin.sym} 14130 190 0 0 {name=l54 lab=QM}
N 14180 270 14180 630 {lab=Q}
N 14690 630 14690 590 {lab=Q}
N 14690 590 14180 590 {lab=Q}
N 14140 660 14120 660 {lab=ENB}
C {devices/lab_pin.sym} 14120 660 0 0 {name=l55 lab=ENB}
N 14650 660 14630 660 {lab=QB}
C {devices/lab_pin.sym} 14630 660 0 0 {name=l56 lab=QB}
N 15000 100 14980 100 {lab=X}
C {devices/lab_pin.sym} 14980 100 0 0 {name=l57 lab=X}
N 15000 240 14980 240 {lab=Q}
C {devices/lab_pin.sym} 14980 240 0 0 {name=l58 lab=Q}
N 15040 130 15040 210 {lab=QBM}
N 15040 190 14990 190 {lab=QBM}
C {devices/lab_pin.sym} 14990 190 0 0 {name=l59 lab=QBM}
N 15040 270 15040 630 {lab=QB}
N 15550 630 15550 590 {lab=QB}
N 15550 590 15040 590 {lab=QB}
N 15040 450 15090 450 {lab=QB}
C {devices/lab_pin.sym} 15090 450 0 1 {name=l60 lab=QB}
N 15000 660 14980 660 {lab=X}
C {devices/lab_pin.sym} 14980 660 0 0 {name=l61 lab=X}
N 15510 660 15490 660 {lab=Q}
C {devices/lab_pin.sym} 15490 660 0 0 {name=l62 lab=Q}
N 15860 100 15840 100 {lab=Q}
N 15840 100 15840 660 {lab=Q}
N 15840 660 15860 660 {lab=Q}
N 14180 380 14750 380 {lab=Q}
N 14750 380 14750 340 {lab=Q}
C {devices/lab_pin.sym} 14750 340 0 1 {name=l63 lab=Q}
N 15840 380 15790 380 {lab=Q}
C {devices/lab_pin.sym} 15790 380 0 0 {name=l64 lab=Q}
N 15900 130 15900 630 {lab=RDYB}
N 16270 100 16250 100 {lab=RDYB}
N 16250 100 16250 660 {lab=RDYB}
N 16250 660 16270 660 {lab=RDYB}
N 15900 380 16250 380 {lab=RDYB}
N 15900 480 15950 480 {lab=RDYB}
C {devices/lab_pin.sym} 15950 480 0 1 {name=l65 lab=RDYB}
N 16310 130 16310 630 {lab=READY}
N 16310 380 16390 380 {lab=READY}
N 16770 240 16750 240 {lab=IB}
C {devices/lab_pin.sym} 16750 240 0 0 {name=l66 lab=IB}
N 16810 210 16810 170 {lab=PA}
C {devices/lab_pin.sym} 16810 170 0 0 {name=l67 lab=PA}
N 16810 270 16810 630 {lab=YD}
N 16810 450 16860 450 {lab=YD}
C {devices/lab_pin.sym} 16860 450 0 1 {name=l68 lab=YD}
N 16770 660 16750 660 {lab=YD}
N 16750 660 16750 590 {lab=YD}
N 16750 590 16810 590 {lab=YD}
N 16810 590 17240 590 {lab=YD}
N 17240 590 17240 660 {lab=YD}
N 17240 660 17260 660 {lab=YD}
N 17300 630 17300 450 {lab=Y}
N 17800 70 17800 0 {lab=VSTORE}
N 17800 130 17800 450 {lab=Y}
N 18340 630 18340 450 {lab=Y}
N 18820 630 18820 450 {lab=Y}
N 18300 660 18280 660 {lab=Y}
N 18280 660 18280 590 {lab=Y}
N 18280 590 18340 590 {lab=Y}
N 18780 660 18760 660 {lab=ENB}
C {devices/lab_pin.sym} 18760 660 0 0 {name=l69 lab=ENB}
N 19290 410 19290 450 {lab=Y}
N 19770 520 19750 520 {lab=Y}
N 19750 520 19750 450 {lab=Y}
N 17300 450 17800 450 {lab=Y}
N 17800 450 18340 450 {lab=Y}
N 18340 450 18820 450 {lab=Y}
N 18820 450 19290 450 {lab=Y}
N 19290 450 19750 450 {lab=Y}
N 17300 450 17250 450 {lab=Y}
C {devices/lab_pin.sym} 17250 450 0 0 {name=l70 lab=Y}
N 19290 350 19290 310 {lab=GATE}
C {devices/lab_pin.sym} 19290 310 0 1 {name=l71 lab=GATE}
N 19810 270 19810 490 {lab=FFG}
N 19810 330 19860 330 {lab=FFG}
C {devices/lab_pin.sym} 19860 330 0 1 {name=l72 lab=FFG}
N 19330 380 19810 380 {lab=FFG}
N 20300 630 20300 380 {lab=FFG}
N 20300 380 19810 380 {lab=FFG}
N 20260 660 20240 660 {lab=ENB}
C {devices/lab_pin.sym} 20240 660 0 0 {name=l73 lab=ENB}
N 19770 240 19750 240 {lab=IB}
C {devices/lab_pin.sym} 19750 240 0 0 {name=l74 lab=IB}
N 20780 240 20760 240 {lab=IB}
C {devices/lab_pin.sym} 20760 240 0 0 {name=l75 lab=IB}
N 19810 210 19810 170 {lab=PA}
N 19810 170 20820 170 {lab=PA}
N 20820 170 20820 210 {lab=PA}
N 20820 170 20870 170 {lab=PA}
C {devices/lab_pin.sym} 20870 170 0 1 {name=l76 lab=PA}
N 20820 270 20820 400 {lab=GATE}
C {devices/lab_pin.sym} 20820 400 0 1 {name=l77 lab=GATE}
N 21280 210 21280 160 {lab=VOUT}
C {devices/lab_pin.sym} 21280 160 0 1 {name=l78 lab=VOUT}
N 21280 270 21280 350 {lab=DA}
N 21280 310 21330 310 {lab=DA}
C {devices/lab_pin.sym} 21330 310 0 1 {name=l79 lab=DA}
N 21280 410 21280 490 {lab=FBDIV}
N 21280 450 21400 450 {lab=FBDIV}
N 21280 550 21280 630 {lab=DB}
N 21280 590 21330 590 {lab=DB}
C {devices/lab_pin.sym} 21330 590 0 1 {name=l80 lab=DB}
N 21280 690 21280 780 {lab=GND}
N 21260 240 21240 240 {lab=GND}
N 21260 380 21240 380 {lab=GND}
N 21260 520 21240 520 {lab=GND}
N 21260 660 21240 660 {lab=GND}
N 21240 240 21240 780 {lab=GND}
N -260 0 20840 0 {lab=VSTORE}
N -260 780 21280 780 {lab=GND}
