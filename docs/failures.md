# Design failures

Each entry gives what was seen, its cause and the fix. Runs are schematic simulations at the corner named.

## Rectifier and match

**Transient stops at the first RF peaks (rect_eff, tt).** ngspice stopped with "timestep too small" at 12 ns, and again at 396 ns once the output well was taken out. Cause: the kit's pw2dn model divides its 0.9 nohm series resistance by the area, and the resulting 1e11 S conductance leaves the matrix badly conditioned; a single forward-biased pw2dn diode driven through 1 kohm fails the same way (build/dev/wells/t.sp). The p-wells near the output are forward biased by about 0.5 V at each RF peak. Fix: spice/rectifier_wells.spice models each p-well junction with the kit's parameters and zero series resistance (well_junction); its capacitance equals the kit model's (26.3 fF for 60 um2 and 34 um at 1 V reverse).

**Transient stops at 1.3 ps with the stage nodes preset by `uic`.** Cause: with `uic` every other node starts at 0 V and the preset stage capacitors step against the match inductors. Fix: the benches take an operating point with the stage nodes held by `.ic` and release them at t = 0.

**No power reaches the rectifier through the first match.** With the match designed for a guessed 3 kohm in parallel with 0.7 pF, only 0.3 uW reached RFIN and the rectifier never conducted. Cause: the real input is about 0.47 pF; a Q of 8 network detuned by 40% passes almost nothing, and the small-signal input then points the design further off. Fix: `kitharv.match` first drives RFIN directly (rect_zin) at the amplitude that takes in the expected power, then refines the design with rect_eff through the match.

## LDO

**The loop bench did not break the loop.** A 1 H inductor from FBDIV to FB left the loop closed: no 0 dB crossing at tt. Cause: 1 H is about 6 kohm at 1 kHz against a 200 kohm divider tap. Fix: 1 GH, with the reason in the deck.

**Ports in the wrong order.** The first netlist had `.subckt ldo VSTORE VREF IB EN FB GND VOUT ...`. Cause: xschem takes the port order from the symbol's pin boxes. Fix: symbol pins written in port order.

**Tail current three times too high.** The tail ran at 337 nA instead of 100 nA, and a W = 3 to W = 5 PMOS ratio gave 0.82 instead of 0.6, putting VOUT 25 mV off. Cause: in weak inversion the kit's current does not scale with W. Fix: identical unit devices as separate instances, half units as two in series.

**READY latched high as EN rose.** Cause: with a 50 ns maximum step ngspice could land the bistable READY latch in its other state. Fix: 10 ns maximum step in the line and start benches.

**VOUT overshot to 1.29..1.50 V during the start.** Cause: the start boost was gated by the READY detector, whose nA currents made it slow to trip. Fix: a separate start detector at FB = VREF - 36 mV, and the READY latch skewed to trip late.

**VOUT dipped 150..190 mV, then rose to 1.44 V, when VSTORE fell 300 mV in 1 us.** Cause: with Miller compensation dVOUT/dt is the gate current over Cc, and the FB-undershoot pull-down reacts in about 1.5 us. Fix: a feed-forward capacitor equal to Cc from VSTORE into a regulated cascode that removes the same charge from the pass gate; the dip is now 15 mV.

**DC gain fell from 56 to 42 dB at ss_cold with the feed-forward.** Cause: the cascode's source sat at the pass-gate level and loaded the gate in triode. Fix: an lvt regulating device brings that node down, and the pass device was widened to 40 um.

**The feed-forward raised VOUT by up to 17 mV.** Cause: its standing current through the cascode pulls on the pass gate. Fix: a matched PMOS returns that current to the gate, leaving +-1 mV.
