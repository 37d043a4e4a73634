* ---------------------------------------------------------------------------
* storage.spice   off-chip 1 nF storage capacitor with ESR and ESL
* ---------------------------------------------------------------------------
.subckt storage VSTORE GND
cstore top GND 1n
resr   mid top 0.1
lesl   VSTORE mid 1n
.ends storage
