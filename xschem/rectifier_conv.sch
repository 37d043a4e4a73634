v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rectifier_conv.sch  the same array with source-tied bodies, for comparison only  (typed out by xschem/gen_rectifier.py)} -400 -1000 0 0 0.3 0.3 {}
T {Five-stage Dickson, ten diode-connected nfet_01v8, body to gate-drain in its own p-well over one DNW at VSTORE} -400 -940 0 0 0.18 0.18 {}
T {D1..D10  W=10 (one finger) L=0.15  the input capacitance, not the conversion, sets the efficiency through the} -400 -915 0 0 0.18 0.18 {}
T {         Q-40 match: at 70 uW into RFIN, W=20 in two fingers gave 19.8% conversion at ss_cold at 2.96 mS input} -400 -890 0 0 0.18 0.18 {}
T {         susceptance, W=10 in one finger 19.3% at 1.80 mS, and the best fixed match rose from 14.2% to 15.3% (with Cc 32, Ch 40) at} -400 -865 0 0 0.18 0.18 {}
T {         the worst corner; one wide finger converts 0.7 points more than two narrow ones; L=0.18 lost 0.2 points} -400 -840 0 0 0.18 0.18 {}
T {Cc       28 x 28 um MIM, about 1.6 pF  over 20x the odd node's capacitance; bottom plate (metal3) on RF so} -400 -815 0 0 0.18 0.18 {}
T {         that its substrate capacitance loads the port, not the node that Cc drives} -400 -790 0 0 0.18 0.18 {}
T {Ch       40 x 40 um MIM, about 3.2 pF  bottom plate on GND; larger hold capacitors cut ripple on the even nodes} -400 -765 0 0 0.18 0.18 {}
T {         and add no load at RF (Cc 24 / Ch 32 gave 15.2% at the worst corner, Cc 32 / Ch 40 15.3%)} -400 -740 0 0 0.18 0.18 {}
C {devices/iopin.sym} -400 -780 0 0 {name=p_RF lab=RF}
C {devices/iopin.sym} -400 -760 0 0 {name=p_VSTORE lab=VSTORE}
C {devices/iopin.sym} -400 -740 0 0 {name=p_GND lab=GND}
C {devices/iopin.sym} -400 -720 0 0 {name=p_N1 lab=N1}
C {devices/iopin.sym} -400 -700 0 0 {name=p_N2 lab=N2}
C {devices/iopin.sym} -400 -680 0 0 {name=p_N3 lab=N3}
C {devices/iopin.sym} -400 -660 0 0 {name=p_N4 lab=N4}
C {devices/iopin.sym} -400 -640 0 0 {name=p_N5 lab=N5}
C {devices/iopin.sym} -400 -620 0 0 {name=p_N6 lab=N6}
C {devices/iopin.sym} -400 -600 0 0 {name=p_N7 lab=N7}
C {devices/iopin.sym} -400 -580 0 0 {name=p_N8 lab=N8}
C {devices/iopin.sym} -400 -560 0 0 {name=p_N9 lab=N9}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=MD1 L=0.15 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l1 lab=GND}
C {devices/lab_pin.sym} 220 0 0 0 {name=l2 lab=GND}
C {devices/lab_pin.sym} 260 30 0 0 {name=l3 lab=N1}
C {devices/lab_pin.sym} 260 0 0 0 {name=l4 lab=N1}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=MD2 L=0.15 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l5 lab=N1}
C {devices/lab_pin.sym} 460 0 0 0 {name=l6 lab=N1}
C {devices/lab_pin.sym} 500 30 0 0 {name=l7 lab=N2}
C {devices/lab_pin.sym} 500 0 0 0 {name=l8 lab=N2}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MD3 L=0.15 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l9 lab=N2}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 lab=N2}
C {devices/lab_pin.sym} 740 30 0 0 {name=l11 lab=N3}
C {devices/lab_pin.sym} 740 0 0 0 {name=l12 lab=N3}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MD4 L=0.15 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l13 lab=N3}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=N3}
C {devices/lab_pin.sym} 980 30 0 0 {name=l15 lab=N4}
C {devices/lab_pin.sym} 980 0 0 0 {name=l16 lab=N4}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MD5 L=0.15 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=N4}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=N4}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=N5}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=N5}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=MD6 L=0.15 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l21 lab=N5}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l22 lab=N5}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l23 lab=N6}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l24 lab=N6}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=MD7 L=0.15 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l25 lab=N6}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l26 lab=N6}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l27 lab=N7}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l28 lab=N7}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 0 {name=MD8 L=0.15 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -30 0 0 {name=l29 lab=N7}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l30 lab=N7}
C {devices/lab_pin.sym} 1940 30 0 0 {name=l31 lab=N8}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l32 lab=N8}
C {sky130_fd_pr/nfet_01v8.sym} 2160 0 0 0 {name=MD9 L=0.15 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -30 0 0 {name=l33 lab=N8}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l34 lab=N8}
C {devices/lab_pin.sym} 2180 30 0 0 {name=l35 lab=N9}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l36 lab=N9}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MD10 L=0.15 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l37 lab=N9}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l38 lab=N9}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l39 lab=VSTORE}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l40 lab=VSTORE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 200 0 0 {name=CC1 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 170 0 0 {name=l41 lab=N1}
C {devices/lab_pin.sym} 240 230 0 0 {name=l42 lab=RF}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 200 0 0 {name=CH1 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 170 0 0 {name=l43 lab=N2}
C {devices/lab_pin.sym} 480 230 0 0 {name=l44 lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 200 0 0 {name=CC2 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 0 {name=l45 lab=N3}
C {devices/lab_pin.sym} 720 230 0 0 {name=l46 lab=RF}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 200 0 0 {name=CH2 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 170 0 0 {name=l47 lab=N4}
C {devices/lab_pin.sym} 960 230 0 0 {name=l48 lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=CC3 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l49 lab=N5}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l50 lab=RF}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 200 0 0 {name=CH3 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 170 0 0 {name=l51 lab=N6}
C {devices/lab_pin.sym} 1440 230 0 0 {name=l52 lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 200 0 0 {name=CC4 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 170 0 0 {name=l53 lab=N7}
C {devices/lab_pin.sym} 1680 230 0 0 {name=l54 lab=RF}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 200 0 0 {name=CH4 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 170 0 0 {name=l55 lab=N8}
C {devices/lab_pin.sym} 1920 230 0 0 {name=l56 lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 200 0 0 {name=CC5 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2160 170 0 0 {name=l57 lab=N9}
C {devices/lab_pin.sym} 2160 230 0 0 {name=l58 lab=RF}
