* rect_eff: rectifier efficiency at -10 dBm into VSTORE held at {vdd}
* ---------------------------------------------------------------------------
* rect_eff.sp   rectifier efficiency, input impedance, output current
* ---------------------------------------------------------------------------
.include spice/rectifier_wells.spice
.include benches/include/rf_port.spice

.subckt rectifier_under_test RF VSTORE GND N1 N2 N3 N4 N5 N6 N7 N8 N9
xwells RF VSTORE GND N1 N2 N3 N4 N5 N6 N7 N8 N9 rectifier_wells
.ends rectifier_under_test

.param prf_dbm = -10
.param from_presets = 1
.include benches/include/rect_drive.spice
.end
