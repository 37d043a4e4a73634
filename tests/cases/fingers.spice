* fingers.spice   extracted-style netlist with parallel fingers, for test_merge_fingers.py
.subckt fingers A B OUT VDD GND
X0 OUT A GND GND sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.58 ps=4.58 w=2 l=0.15
X1 GND A OUT GND sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.33 ps=2.33 w=2 l=0.15
X2 OUT A GND GND sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.29 ps=2.29 w=2 l=0.15
X3 OUT B VDD VDD sky130_fd_pr__pfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=8
X4 OUT B VDD VDD sky130_fd_pr__pfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=8
X5 OUT A GND GND sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.5
X6 OUT B GND GND sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X7 OUT A GND VDD sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X8 OUT A GND GND sky130_fd_pr__nfet_01v8_lvt ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X9 A OUT sky130_fd_pr__cap_mim_m3_1 l=9 w=9
X10 GND B GND sky130_fd_pr__res_xhigh_po_0p35 l=40
X11 GND GND GND GND sky130_fd_pr__nfet_01v8 ad=4.6 pd=32 as=57.4 ps=404 w=16 l=4
X12 GND GND GND sky130_fd_pr__res_xhigh_po_0p69 l=50
X13 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=8
Cw0 GND OUT 2.5e-15
Cw1 A B 1.2e-16
.ends fingers
