* ---------------------------------------------------------------------------
* rectifier_wells.spice   rectifier with its well junctions and wire loads
* ---------------------------------------------------------------------------
* Magic extracts p-well over deep n-well only as a linear overlap capacitance,
* so the kit's junction diodes stay here after layout too (about 30% more
* well capacitance than drawn, on the safe side). Areas in um2 and perimeters
* in um are estimates from the planned floorplan until the rectifier is drawn:
* each p-well about 11.5 x 1.75 um around a one-finger 10 um device and its
* tap, the deep n-well 90 x 16 um under all ten.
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

* isolated p-wells to the deep n-well (anode: each device's gate-drain node)
dpw1  GND VSTORE well_junction area=20 pj=22
dpw2  N1  VSTORE well_junction area=20 pj=22
dpw3  N2  VSTORE well_junction area=20 pj=22
dpw4  N3  VSTORE well_junction area=20 pj=22
dpw5  N4  VSTORE well_junction area=20 pj=22
dpw6  N5  VSTORE well_junction area=20 pj=22
dpw7  N6  VSTORE well_junction area=20 pj=22
dpw8  N7  VSTORE well_junction area=20 pj=22
dpw9  N8  VSTORE well_junction area=20 pj=22
dpw10 N9  VSTORE well_junction area=20 pj=22

* deep n-well to substrate
xdnw  GND VSTORE sky130_fd_pr__model__parasitic__diode_ps2dn area=1440 perim=212

* wire loads until drawn: RF bus to five plates, MIM bottom plates and straps
crf   RF GND 40f
cn1   N1 GND 20f
cn2   N2 GND 20f
cn3   N3 GND 20f
cn4   N4 GND 20f
cn5   N5 GND 20f
cn6   N6 GND 20f
cn7   N7 GND 20f
cn8   N8 GND 20f
cn9   N9 GND 20f
.ends rectifier_wells

* ---- comparison: bodies tied to the sources, same wells and loads ----------
.subckt rectifier_conv_wells RF VSTORE GND N1 N2 N3 N4 N5 N6 N7 N8 N9
xcore RF VSTORE GND N1 N2 N3 N4 N5 N6 N7 N8 N9 rectifier_conv

dpw1  N1  VSTORE well_junction area=20 pj=22
dpw2  N2  VSTORE well_junction area=20 pj=22
dpw3  N3  VSTORE well_junction area=20 pj=22
dpw4  N4  VSTORE well_junction area=20 pj=22
dpw5  N5  VSTORE well_junction area=20 pj=22
dpw6  N6  VSTORE well_junction area=20 pj=22
dpw7  N7  VSTORE well_junction area=20 pj=22
dpw8  N8  VSTORE well_junction area=20 pj=22
dpw9  N9  VSTORE well_junction area=20 pj=22
xdnw  GND VSTORE sky130_fd_pr__model__parasitic__diode_ps2dn area=1440 perim=212

crf   RF GND 40f
cn1   N1 GND 20f
cn2   N2 GND 20f
cn3   N3 GND 20f
cn4   N4 GND 20f
cn5   N5 GND 20f
cn6   N6 GND 20f
cn7   N7 GND 20f
cn8   N8 GND 20f
cn9   N9 GND 20f
.ends rectifier_conv_wells
