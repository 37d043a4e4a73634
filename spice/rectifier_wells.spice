* ---------------------------------------------------------------------------
* rectifier_wells.spice   rectifier with its well junctions
* ---------------------------------------------------------------------------
* The rectifier is drawn (layout/rectifier.tcl) and the benches simulate its
* extracted netlist, which holds the wiring capacitance. Magic's extraction
* gives each isolated p-well only a linear overlap to the deep n-well
* (0.12 fF/um2 of p-well) and the deep n-well a linear area capacitance to the
* substrate (0.12 fF/um2); it gives no junction diodes. So this wrapper adds
* the kit's junctions in full, with the drawn areas and perimeters, and takes
* Magic's two linear terms out again with equal negative capacitors: each
* well is then counted once, with the kit's voltage dependence (design review
* R15). The drawn areas come from the layout script (p-well 2.11 x 12.10 um
* around each device and its body tap; deep n-well 205 x 16 um under all
* ten); tests/test_rectifier_wells.py fails when they differ from the drawn
* GDS, and when the total well capacitance at N1 differs from the kit's
* junction by more than 5%.
*
* The negative capacitors belong with the extracted netlist only: a
* schematic run (signoff sim --schematic) of this wrapper reads the wells
* 0.12 fF/um2 low.
*
* The p-well junctions use well_junction below: the kit's pw2dn diode with two
* changes, for ngspice's sake. Its 0.9 nohm series resistance is set to zero:
* divided by the area it leaves the matrix badly conditioned, and a single
* forward-biased pw2dn driven through 1 kohm stops the transient (timestep too
* small). The forward-bias capacitance is linearised from 0.3 of the built-in
* potential (fc, fcs) instead of the default 0.5: with the default, the surplus
* bench stopped at ss_cold and in most mismatch samples whenever a well near the
* output was forward biased by an RF peak, and with the junction replaced by
* plain capacitors it ran. Reverse-biased capacitance is unchanged: 26.3 fF for
* 60 um2 and 34 um at 1 V reverse, as the kit's model gives.

.model well_junction d level=3 tlevc=1 area=1e12
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758 fc=0.3 fcs=0.3
+ cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-017 jsw=7.41e-018 n=1.0791 rs=0 ik={2.08e-009/1e-12}
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106 trs=0 eg=1.17 xti=3.0 tref=30

.subckt rectifier_wells RF VSTORE GND N1 N2 N3 N4 N5 N6 N7 N8 N9
xcore RF VSTORE GND N1 N2 N3 N4 N5 N6 N7 N8 N9 rectifier

* isolated p-wells to the deep n-well (anode: each device's gate-drain node),
* 25.531 um2 and 28.42 um each as drawn
dpw1  GND VSTORE well_junction area=25.531 pj=28.42
dpw2  N1  VSTORE well_junction area=25.531 pj=28.42
dpw3  N2  VSTORE well_junction area=25.531 pj=28.42
dpw4  N3  VSTORE well_junction area=25.531 pj=28.42
dpw5  N4  VSTORE well_junction area=25.531 pj=28.42
dpw6  N5  VSTORE well_junction area=25.531 pj=28.42
dpw7  N6  VSTORE well_junction area=25.531 pj=28.42
dpw8  N7  VSTORE well_junction area=25.531 pj=28.42
dpw9  N8  VSTORE well_junction area=25.531 pj=28.42
dpw10 N9  VSTORE well_junction area=25.531 pj=28.42

* Magic's p-well overlap taken out: 0.12 fF/um2 x 25.531 um2 each
cpw1  GND VSTORE -3.0637f
cpw2  N1  VSTORE -3.0637f
cpw3  N2  VSTORE -3.0637f
cpw4  N3  VSTORE -3.0637f
cpw5  N4  VSTORE -3.0637f
cpw6  N5  VSTORE -3.0637f
cpw7  N6  VSTORE -3.0637f
cpw8  N7  VSTORE -3.0637f
cpw9  N8  VSTORE -3.0637f
cpw10 N9  VSTORE -3.0637f

* deep n-well to substrate, 3280 um2 and 442 um as drawn, and Magic's area
* capacitance taken out: 0.12 fF/um2 x 3280 um2
xdnw  GND VSTORE sky130_fd_pr__model__parasitic__diode_ps2dn area=3280 perim=442
cdnw  GND VSTORE -393.6f
.ends rectifier_wells

* ---- comparison: bodies tied to the sources, same wells ---------------------
* Only the schematic of this array exists, so it keeps the kit's junctions with
* the drawn rectifier's well areas and, as wire loads, the drawn rectifier's
* extracted RF-to-GND and node-to-GND capacitance (88 fF; about 6 fF a node).
.subckt rectifier_conv_wells RF VSTORE GND N1 N2 N3 N4 N5 N6 N7 N8 N9
xcore RF VSTORE GND N1 N2 N3 N4 N5 N6 N7 N8 N9 rectifier_conv

dpw1  N1  VSTORE well_junction area=25.531 pj=28.42
dpw2  N2  VSTORE well_junction area=25.531 pj=28.42
dpw3  N3  VSTORE well_junction area=25.531 pj=28.42
dpw4  N4  VSTORE well_junction area=25.531 pj=28.42
dpw5  N5  VSTORE well_junction area=25.531 pj=28.42
dpw6  N6  VSTORE well_junction area=25.531 pj=28.42
dpw7  N7  VSTORE well_junction area=25.531 pj=28.42
dpw8  N8  VSTORE well_junction area=25.531 pj=28.42
dpw9  N9  VSTORE well_junction area=25.531 pj=28.42
xdnw  GND VSTORE sky130_fd_pr__model__parasitic__diode_ps2dn area=3280 perim=442

crf   RF GND 88f
cn1   N1 GND 6f
cn2   N2 GND 6f
cn3   N3 GND 6f
cn4   N4 GND 6f
cn5   N5 GND 6f
cn6   N6 GND 6f
cn7   N7 GND 6f
cn8   N8 GND 6f
cn9   N9 GND 6f
.ends rectifier_conv_wells
