v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldo.sch   1.2 V LDO: PMOS pass, 5T OTA, Miller} -400 -320 0 0 0.5 0.5 {}
L 4 -400 -280 2600 -280 {}
C {devices/iopin.sym} -400 0 0 0 {name=p_VSTORE lab=VSTORE}
C {devices/ipin.sym} -400 40 0 0 {name=p_VREF lab=VREF}
C {devices/iopin.sym} -400 80 0 0 {name=p_IB lab=IB}
C {devices/ipin.sym} -400 120 0 0 {name=p_EN lab=EN}
C {devices/opin.sym} -400 160 0 0 {name=p_VOUT lab=VOUT}
C {devices/ipin.sym} -400 200 0 0 {name=p_FB lab=FB}
C {devices/opin.sym} -400 240 0 0 {name=p_FBDIV lab=FBDIV}
C {devices/opin.sym} -400 280 0 0 {name=p_READY lab=READY}
C {devices/iopin.sym} -400 320 0 0 {name=p_GND lab=GND}
C {ldo_core.sym} 200 200 0 0 {name=xcore}
N 100 100 60 100 {lab=VSTORE}
C {devices/lab_pin.sym} 60 100 0 0 {name=l1 lab=VSTORE}
N 100 120 60 120 {lab=VREF}
C {devices/lab_pin.sym} 60 120 0 0 {name=l2 lab=VREF}
N 100 140 60 140 {lab=IB}
C {devices/lab_pin.sym} 60 140 0 0 {name=l3 lab=IB}
N 100 160 60 160 {lab=EN}
C {devices/lab_pin.sym} 60 160 0 0 {name=l4 lab=EN}
N 100 180 60 180 {lab=FB}
C {devices/lab_pin.sym} 60 180 0 0 {name=l5 lab=FB}
N 100 200 60 200 {lab=GATE}
C {devices/lab_pin.sym} 60 200 0 0 {name=l6 lab=GATE}
N 100 220 60 220 {lab=D1}
C {devices/lab_pin.sym} 60 220 0 0 {name=l7 lab=D1}
N 100 240 60 240 {lab=RB}
C {devices/lab_pin.sym} 60 240 0 0 {name=l8 lab=RB}
N 100 260 60 260 {lab=DONE}
C {devices/lab_pin.sym} 60 260 0 0 {name=l9 lab=DONE}
N 100 280 60 280 {lab=GATE}
C {devices/lab_pin.sym} 60 280 0 0 {name=l10 lab=GATE}
N 100 300 60 300 {lab=GND}
C {devices/lab_pin.sym} 60 300 0 0 {name=l11 lab=GND}
N 300 100 340 100 {lab=VOUT}
C {devices/lab_pin.sym} 340 100 0 1 {name=l12 lab=VOUT}
N 300 120 340 120 {lab=FBDIV}
C {devices/lab_pin.sym} 340 120 0 1 {name=l13 lab=FBDIV}
N 300 140 340 140 {lab=ENB}
C {devices/lab_pin.sym} 340 140 0 1 {name=l14 lab=ENB}
N 300 160 340 160 {lab=NB}
C {devices/lab_pin.sym} 340 160 0 1 {name=l15 lab=NB}
N 300 180 340 180 {lab=PA}
C {devices/lab_pin.sym} 340 180 0 1 {name=l16 lab=PA}
N 300 200 340 200 {lab=X}
C {devices/lab_pin.sym} 340 200 0 1 {name=l17 lab=X}
N 300 220 340 220 {lab=XS}
C {devices/lab_pin.sym} 340 220 0 1 {name=l18 lab=XS}
T {Regulation core: EN inverter and bias, the OTA
(input pair, mirror, tail, detectors X and XS),
pass device, Miller and output capacitors,
undershoot pull-down, current limit and divider.
SENSE, the current limit's sense gate, joins
GATE here: a bench can break the limit's loop there} 60 380 0 0 0.2 0.2 {}
C {ldo_feedforward.sym} 900 200 0 0 {name=xfeedforward}
N 800 140 760 140 {lab=VSTORE}
C {devices/lab_pin.sym} 760 140 0 0 {name=l19 lab=VSTORE}
N 800 160 760 160 {lab=IB}
C {devices/lab_pin.sym} 760 160 0 0 {name=l20 lab=IB}
N 800 180 760 180 {lab=ENB}
C {devices/lab_pin.sym} 760 180 0 0 {name=l21 lab=ENB}
N 800 200 760 200 {lab=PA}
C {devices/lab_pin.sym} 760 200 0 0 {name=l22 lab=PA}
N 800 220 760 220 {lab=GATE}
C {devices/lab_pin.sym} 760 220 0 0 {name=l23 lab=GATE}
N 800 240 760 240 {lab=VOUT}
C {devices/lab_pin.sym} 760 240 0 0 {name=l24 lab=VOUT}
N 800 260 760 260 {lab=GND}
C {devices/lab_pin.sym} 760 260 0 0 {name=l25 lab=GND}
N 1000 140 1040 140 {lab=Y}
C {devices/lab_pin.sym} 1040 140 0 1 {name=l26 lab=Y}
N 1000 160 1040 160 {lab=QO}
C {devices/lab_pin.sym} 1040 160 0 1 {name=l27 lab=QO}
N 1000 180 1040 180 {lab=U}
C {devices/lab_pin.sym} 1040 180 0 1 {name=l28 lab=U}
T {Slope feed-forward: CFF carries VSTORE's slope
and CV VOUT's slope into Y; MFF and the pair on
Y against its replica YR put both onto the gate.
Y, QO and U come out to this level, where a bench
can preset them (.nodeset)} 760 340 0 0 0.2 0.2 {}
C {ldo_start.sym} 1600 200 0 0 {name=xstart}
N 1500 110 1460 110 {lab=VSTORE}
C {devices/lab_pin.sym} 1460 110 0 0 {name=l29 lab=VSTORE}
N 1500 130 1460 130 {lab=IB}
C {devices/lab_pin.sym} 1460 130 0 0 {name=l30 lab=IB}
N 1500 150 1460 150 {lab=ENB}
C {devices/lab_pin.sym} 1460 150 0 0 {name=l31 lab=ENB}
N 1500 170 1460 170 {lab=NB}
C {devices/lab_pin.sym} 1460 170 0 0 {name=l32 lab=NB}
N 1500 190 1460 190 {lab=PA}
C {devices/lab_pin.sym} 1460 190 0 0 {name=l33 lab=PA}
N 1500 210 1460 210 {lab=GATE}
C {devices/lab_pin.sym} 1460 210 0 0 {name=l34 lab=GATE}
N 1500 230 1460 230 {lab=D1}
C {devices/lab_pin.sym} 1460 230 0 0 {name=l35 lab=D1}
N 1500 250 1460 250 {lab=X}
C {devices/lab_pin.sym} 1460 250 0 0 {name=l36 lab=X}
N 1500 270 1460 270 {lab=XS}
C {devices/lab_pin.sym} 1460 270 0 0 {name=l37 lab=XS}
N 1500 290 1460 290 {lab=GND}
C {devices/lab_pin.sym} 1460 290 0 0 {name=l38 lab=GND}
N 1700 110 1740 110 {lab=RB}
C {devices/lab_pin.sym} 1740 110 0 1 {name=l39 lab=RB}
N 1700 130 1740 130 {lab=DONE}
C {devices/lab_pin.sym} 1740 130 0 1 {name=l40 lab=DONE}
N 1700 150 1740 150 {lab=Q}
C {devices/lab_pin.sym} 1740 150 0 1 {name=l41 lab=Q}
N 1700 170 1740 170 {lab=QB}
C {devices/lab_pin.sym} 1740 170 0 1 {name=l42 lab=QB}
T {Start: the start sink while FB is low, the pass
replica that holds the strong pull-down off, the
keep-alive on D1 and the start-done latch (DONE).
Q and QB come out to this level, where a bench
can preset the latch (.nodeset)} 1460 370 0 0 0.2 0.2 {}
C {ldo_ready.sym} 2300 200 0 0 {name=xready}
N 2200 150 2160 150 {lab=VSTORE}
C {devices/lab_pin.sym} 2160 150 0 0 {name=l43 lab=VSTORE}
N 2200 170 2160 170 {lab=VREF}
C {devices/lab_pin.sym} 2160 170 0 0 {name=l44 lab=VREF}
N 2200 190 2160 190 {lab=FB}
C {devices/lab_pin.sym} 2160 190 0 0 {name=l45 lab=FB}
N 2200 210 2160 210 {lab=NB}
C {devices/lab_pin.sym} 2160 210 0 0 {name=l46 lab=NB}
N 2200 230 2160 230 {lab=DONE}
C {devices/lab_pin.sym} 2160 230 0 0 {name=l47 lab=DONE}
N 2200 250 2160 250 {lab=GND}
C {devices/lab_pin.sym} 2160 250 0 0 {name=l48 lab=GND}
N 2400 150 2440 150 {lab=READY}
C {devices/lab_pin.sym} 2440 150 0 1 {name=l49 lab=READY}
N 2400 170 2440 170 {lab=VOUT}
C {devices/lab_pin.sym} 2440 170 0 1 {name=l1020 lab=VOUT}
T {READY: window comparators on FB and the gate
READY = DONE and OKL and OKH} 2160 330 0 0 0.2 0.2 {}
