* fingers_garbled.spice   a transistor line cut short, for test_merge_fingers.py
.subckt fingers A OUT GND
X0 OUT A GND GND sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.58 ps=4.58 w=2 l=0.15
X1 GND A OUT GND sky130_fd_pr__nfet_01v8 ad=0.58 pd=
.ends fingers
