v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -110 80 110 {}
T {@symname} -60 -130 0 0 0.2 0.2 {}
T {@name} -60 115 0 0 0.2 0.2 {}
L 4 -100 -90 -80 -90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=VSTORE dir=inout}
T {VSTORE} -75 -95 0 0 0.15 0.15 {}
L 4 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=IB dir=inout}
T {IB} -75 -75 0 0 0.15 0.15 {}
L 4 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=ENB dir=in}
T {ENB} -75 -55 0 0 0.15 0.15 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=NB dir=in}
T {NB} -75 -35 0 0 0.15 0.15 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=PA dir=in}
T {PA} -75 -15 0 0 0.15 0.15 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=GATE dir=inout}
T {GATE} -75 5 0 0 0.15 0.15 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=D1 dir=inout}
T {D1} -75 25 0 0 0.15 0.15 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=X dir=in}
T {X} -75 45 0 0 0.15 0.15 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=XS dir=in}
T {XS} -75 65 0 0 0.15 0.15 {}
L 4 80 -90 100 -90 {}
B 5 97.5 -92.5 102.5 -87.5 {name=RB dir=out}
T {RB} 75 -95 0 1 0.15 0.15 {}
L 4 80 -70 100 -70 {}
B 5 97.5 -72.5 102.5 -67.5 {name=DONE dir=out}
T {DONE} 75 -75 0 1 0.15 0.15 {}
L 4 80 -50 100 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=Q dir=out}
T {Q} 75 -55 0 1 0.15 0.15 {}
L 4 80 -30 100 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=QB dir=out}
T {QB} 75 -35 0 1 0.15 0.15 {}
L 4 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=GND dir=inout}
T {GND} -75 85 0 0 0.15 0.15 {}
