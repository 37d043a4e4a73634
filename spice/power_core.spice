* ---------------------------------------------------------------------------
* power_core.spice   limiter, bias, POR and LDO on the storage node
* ---------------------------------------------------------------------------
* Wire loads are estimates until the blocks are drawn: 20 fF on each bias and
* enable line across the core, 50 fF on VREF from its pad.

.subckt power_core VSTORE VREF VOUT READY EN GND
xbias    VSTORE ib_ldo ib_por ib_lim GND bias
xpor     VSTORE VREF ib_por EN enb GND por
xlimiter VSTORE ib_lim GND limiter
xldo     VSTORE VREF ib_ldo EN VOUT fb fb READY GND ldo

* wire loads
cib_ldo  ib_ldo GND 20f
cib_por  ib_por GND 20f
cib_lim  ib_lim GND 20f
cen      EN     GND 20f
cvref    VREF   GND 50f
.ends power_core
