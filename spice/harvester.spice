* ---------------------------------------------------------------------------
* harvester.spice   rectifier and power core: the whole harvester
* ---------------------------------------------------------------------------
* Needs spice/rectifier_wells.spice and spice/power_core.spice included first.

.subckt harvester RFIN VSTORE VREF VOUT READY GND
xrect RFIN VSTORE GND n1 n2 n3 n4 n5 n6 n7 n8 n9 rectifier_wells
xcore VSTORE VREF VOUT READY en GND power_core

* wire load: rectifier output to the core's supply strap
cstore_wire VSTORE GND 50f
.ends harvester
