# Design failures

Each entry gives what was seen, its cause and the fix. Runs are schematic simulations at the corner named.

## Rectifier and match

**Transient stops at the first RF peaks (rect_eff, tt).** ngspice stopped with "timestep too small" at 12 ns, and again at 396 ns once the output well was taken out. Cause: the kit's pw2dn model divides its 0.9 nohm series resistance by the area, and the resulting 1e11 S conductance leaves the matrix badly conditioned; a single forward-biased pw2dn diode driven through 1 kohm fails the same way (build/dev/wells/t.sp). The p-wells near the output are forward biased by about 0.5 V at each RF peak. Fix: spice/rectifier_wells.spice models each p-well junction with the kit's parameters and zero series resistance (well_junction); its capacitance equals the kit model's (26.3 fF for 60 um2 and 34 um at 1 V reverse).

**The surplus bench stopped at ss_cold, and in 3 of 16 mismatch samples at tt, with "timestep too small".** Cause: the forward-bias capacitance of the well junctions with the default linearisation point (fc = 0.5); with the junctions replaced by plain capacitors, or with no conduction but the same capacitance model, the result separated the two, and only the capacitance mattered. Fix: well_junction linearises its forward capacitance from 0.3 of the built-in potential (fc, fcs); reverse-bias capacitance is unchanged.

**Transient stops at 1.3 ps with the stage nodes preset by `uic`.** Cause: with `uic` every other node starts at 0 V and the preset stage capacitors step against the match inductors. Fix: the benches take an operating point with the stage nodes held by `.ic` and release them at t = 0.

**No power reaches the rectifier through the first match.** With the match designed for a guessed 3 kohm in parallel with 0.7 pF, only 0.3 uW reached RFIN and the rectifier never conducted. Cause: the real input is about 0.47 pF; a Q of 8 network detuned by 40% passes almost nothing, and the small-signal input then points the design further off. Fix: `kitharv.match` first drives RFIN directly (rect_zin) at the amplitude that takes in the expected power, then refines the design with rect_eff through the match.

**The match lost up to 0.9 points of efficiency over its inductor's tolerance, below the specification's 15 % (design review R34).** The match had been designed for 67.6 nH exactly, which is no sold value, and wire-wound parts of that size are sold at 2 % at best. At 67.6 nH and 2 % the lowest efficiency over tt, ss_cold, ff_hot, ss at 70 C and ff at 0 C was 14.63 % (ff at 0 C, low end), against 15.52 % at ss_cold at the nominal value (rect_eff with inductor_scale 0.9722, 0.9941 and 1.016 on commit c8d34df, extracted rectifier, outside CI). Cause: the rectifier's input capacitance moves by about 15 % over the corners (318..365 fF), the match's loaded Q is near 9, and the slow corners lose efficiency as the inductor grows while ff at 0 C loses it as the inductor shrinks, so a 4 % window of inductance cannot sit on the best point of both. Fix: kitharv/match.py now takes the lowest efficiency over the corners and both tolerance ends and chooses between the E24 values either side of the best continuous value: 68 nH, 2 %. `make match-tolerance` on commit c8d34df gives 14.76 % at worst (ss_cold, high end) and 15.38 % at worst at the nominal value (ss_cold), so the row holds at the nominal value and the high end misses by up to 0.24 points at the slow corners. Interpolated from the same table (not run), no nominal value would do better than about 14.9 %; the 15 % over the tolerance needs more conversion at the slow corners, not another match.

## LDO

**The loop bench did not break the loop.** A 1 H inductor from FBDIV to FB left the loop closed: no 0 dB crossing at tt. Cause: 1 H is about 6 kohm at 1 kHz against a 200 kohm divider tap. Fix: 1 GH, with the reason in the deck.

**Ports in the wrong order.** The first netlist had `.subckt ldo VSTORE VREF IB EN FB GND VOUT ...`. Cause: xschem takes the port order from the symbol's pin boxes. Fix: symbol pins written in port order.

**Tail current three times too high.** The tail ran at 337 nA instead of 100 nA, and a W = 3 to W = 5 PMOS ratio gave 0.82 instead of 0.6, putting VOUT 25 mV off. Cause: in weak inversion the kit's current does not scale with W. Fix: identical unit devices as separate instances, half units as two in series.

**READY latched high as EN rose.** Cause: with a 50 ns maximum step ngspice could land the bistable READY latch in its other state. Fix: 10 ns maximum step in the line and start benches.

**VOUT overshot to 1.29..1.50 V during the start.** Cause: the start boost was gated by the READY detector, whose nA currents made it slow to trip. Fix: a separate start detector at FB = VREF - 36 mV, and the READY latch skewed to trip late.

**VOUT dipped 150..190 mV, then rose to 1.44 V, when VSTORE fell 300 mV in 1 us.** Cause: with Miller compensation dVOUT/dt is the gate current over Cc, and the FB-undershoot pull-down reacts in about 1.5 us. Fix: a feed-forward capacitor equal to Cc from VSTORE into a regulated cascode that removes the same charge from the pass gate; the dip is now 15 mV.

**DC gain fell from 56 to 42 dB at ss_cold with the feed-forward.** Cause: the cascode's source sat at the pass-gate level and loaded the gate in triode. Fix: an lvt regulating device brings that node down, and the pass device was widened to 40 um.

**The feed-forward raised VOUT by up to 17 mV.** Cause: its standing current through the cascode pulls on the pass gate. Fix: a matched PMOS returns that current to the gate, leaving +-1 mV.

**VOUT followed VSTORE during a cold start and VSTORE stalled near 1.08 V (cold_start, tt).** With EN low the pass device conducted and the 240 kohm load drew the feed current, so VSTORE never reached release. Cause: X and XS are held low while EN is low, and through M2X and M2S the OTA's tail node followed them to ground; the VREF-side input devices then pulled the pass gate down with about 270 nA, more than the PMOS that should hold it at VSTORE. Fix: NMOS switches (MXE, MXSE) between M2X, M2S and the detector nodes, open while EN is low.

**Two fixes of that stall that did not hold.** An lvt PMOS holding the pass gate leaked enough at ff_hot with EN high to pull VOUT to 1.17 V and turn the loop's phase margin negative; made 4 um long it no longer held the gate at tt. Pulling the tail node to VSTORE instead drew 8 uA at ff_hot through M2X and M2S, which conduct backwards into the held X and XS nodes.

## Limiter

**The knee spread about 300..350 mV from ss_cold to ff_hot.** Cause: at |Vgs| of 0.85 V the pfet_01v8 is in weak inversion, far below its zero-TC point, so the two-PMOS knee moves about -3.3 mV/K and with process. Fix: narrow long fingers (0.42 x 8 um) bring the spread to about 240 mV, which closes the window between 1.5 V at ff_hot and 1.95 V at ss_cold.

**Mirror ratios off by 2..4x, the knee 90 mV off.** Cause: the narrow-width effect, so one wide device did not match N narrow ones. Fix: every ratioed pair drawn with equal finger widths.

**A 230 mV limit cycle at ss_cold in the first cut.** Cause: the slow sense node (the 8 um channel and its drain capacitance) and a slow compare node gave -35 degrees of phase margin at 0.3 mA. Fix: 60 fF feed-forward from VSTORE to the sense node, an 8 x IB reference and a short excess mirror; at least 47 degrees in the small-signal runs.

**Shunt on at ff_hot with the bias off (22 uA with an lvt gating PMOS).** Cause: the lvt device leaks at Vsg near 0 at 70 C. Fix: a regular PMOS, with the IB diode made narrow and long so that its 1.05 V leaves headroom; 9 nA now.

**Netlist aborts ("could not find a valid modelname", negative Vsat) for a 0.42 um pfet finger at L = 0.15 um** when ngspice runs without the kit's compatibility mode. Fix: 0.5 um fingers at that length.

**About 90 mV of overshoot on a 1 V/us rise.** Cause: the compare node swings about 0.85 V before the shunt wakes. Fix: the same feed-forward capacitor, 60 fF rather than 40 fF; the ss_cold peak fell from 1.944 V to 1.871 V.

**Travel of 75..146 mV against the 60 mV budget (limiter_dc).** The shunt went from 1 uA to 2 mA over 99 mV at tt, 75 mV at ss_cold and 146 mV at ff_hot. Cause: the excess above the reference reached the shunt with a current gain of only about 2400, so at 2 mA the sense current had to rise 1.6 to 2 times above its knee value. At ff_hot the 0.8 uA reference and the bias took the limiter past 1 uA about 50 mV before the shunt woke at all. Fix: see the three entries below; the last is the design now on the sheet.

**More excess-mirror gain alone rang at 10 uA..1 mA.** A x40 excess mirror with the reference halved (x8 sense copy, 4 x IB) gave travel of 51 mV at tt, 43 mV at ss_cold and 77 mV at ff_hot, but the loop gain on 1 nF fell to between -39 and +6 degrees of phase margin from 10 uA to 300 uA at ss_cold (hand-run AC sweep of the limiter, bias and storage impedance, schematic). Cause: the loop's crossover rises with the product of chain gain and reference, while the COMPARE and GATE poles fall with the excess current that the larger gain leaves them; the 10 um MGATING also coupled CASCODE into IB and peaked the response near 4 MHz. At ff_hot the L = 0.15 x40 mirror leaked 0.1 uA into GATE below the knee.

**A smaller gate pull-down traded travel for phase.** With RPULLDOWN at 0.23 Mohm and 2 pF from IB to VSTORE the least phase margin rose to 22 degrees (ss_cold, 100 uA) at 63, 53 and 78 mV of travel (tt, ss_cold, ff_hot); at 0.1 Mohm the margin was at least 40 degrees but travel was 90, 78 and 105 mV. Cause: the resistor sets both the GATE pole and the chain's gain at low current, and the high-current end, which holds most of the travel, was not helped.

**A standing current in MEXCESS was stable but slow to wake.** A 33..66 nA sink at COMPARE kept MEXCESS conducting, with an offset sink at CASCODE to cancel its mirrored copy; the margin was at least 55 degrees at every current and corner, but travel was 98..131 mV at tt, 86..102 mV at ss_cold and 105..131 mV at ff_hot. Cause: the excess must first climb through the standing current and the offset sink before GATE moves, which adds its own 20..30 mV at the knee. The next cut, which met the travel: no standing current; a x25 excess mirror at L = 0.3 (no leakage into GATE at ff_hot), 21 kohm under a 1 um gate diode so that the gate ratio rises from about 1:300 to about 1:700 only at high current, a 150 um shunt and a 2 um MGATING for a faster GATE and no IB peaking, and a 0.6 Mohm pull-down. Its loop is the subject of the next entry.

**Travel met, but 19..38 degrees of phase margin on 1 nF (limiter_loop).** That cut gave travel of 45.3, 38.2 and 54.2 mV (tt, ss_cold, ff_hot), but its least phase margin from 1 uA to 2 mA was 30.2 degrees at tt, 19.2 at ss_cold and 38.5 at ff_hot, each at 2 mA; at ss_cold it stayed below 33 degrees from 30 uA up (29.2 at 0.1 mA, 25.0 at 1 mA). Cause: at high current RDEGEN raised the gain at every frequency, so at 2 mA the loop crossed over at 14 MHz (ss_cold), above the GATE pole near 10 MHz; from 30 uA to 0.3 mA the GATE node, set by the 0.6 Mohm pull-down and a 1 um diode carrying 0.1..1 uA, had its pole near 3 MHz against a 2.5..6 MHz crossover. Three changes were tried before the fix:
- A 10 pF MIM across RDEGEN alone kept the travel (45.3, 38.2, 54.2 mV) and lifted the 2 mA margin to 49..62 degrees, but ss_cold kept 32.9 degrees at 30 uA and 30.9 at 0.1 mA.
- With it, the pull-down halved to 0.3 Mohm gave at least 46.3 degrees at every corner, but travel rose to 58.2, 51.6 and 67.6 mV: at ff_hot the first 2 uA above the 1 uA point alone took 15 mV, because the pull-down now draws about 1 uA at the gate voltage where the shunt wakes.
- With both, RDEGEN doubled to 42 kohm brought travel back to 49.9, 43.0 and 58.2 mV but the margin fell to 40 degrees at 1..2 mA at ss_cold: a larger ratio leaves less current in the gate diode, so the bypassed GATE is slower.

A fourth cut met both rows on the small-signal benches and was taken back. A 2 um gate diode (1:75 drawn) lowered the GATE node's impedance, which lowers the crossover and raises the GATE pole together, RDEGEN went to 36 kohm to win the DC ratio back, and the 10 pF sat from DEGEN to GND: at least 53.7 degrees and 38.0..51.2 mV of travel. But the brownout row failed at ff_hot. Cause: with VSTORE started at 1.9 V the shunt begins saturated, DEGEN charged to 0.8 V, and the capacitor held it there while the gate diode could not pull GATE below DEGEN plus a threshold, so the shunt kept sinking tens of mA and VSTORE fell to 0.82 V (brownout) and 0.78 V in a hand-run deck of the limiter, bias and store alone started at 1.9 V (not committed). The cut before it fell only to 1.53 V.

Fix, on the sheet until commit a148019 gave the gate diode a second 2 um finger (Run time, below): the 2 um gate diode and 36 kohm, with the 10 pF CDEGEN from DEGEN to VSTORE, so a falling VSTORE drags DEGEN and GATE down with it, and MGATING cut from 2 um to 0.5 um, which caps the drive into GATE at 6..17 uA (2 mA needs 3.5..4.4 uA) and keeps DEGEN within 0.19..0.46 V when the shunt is held on. From 1.9 V that deck now falls to 1.716 V at tt and 1.578 V at ff_hot (1.565 and 1.335 V with the 2 um MGATING, 1.690 and 1.529 V for the cut before the fourth). Least phase margin 62.4, 56.9 and 64.1 degrees, travel 45.8, 41.0 and 53.4 mV (tt, ss_cold, ff_hot), from limiter_loop and limiter_dc. All figures in this entry are schematic runs with `signoff sim` outside CI.

**The loop bench read false operating points.** A plain operating point at a held VSTORE found the bias switched off in one trial (0.8 uA at 1.82 V, ss_cold, where the sweep gives 0.3 mA), and a pseudo-transient one read 14..23 uA at the 1 uA point though every node voltage matched the sweep's. Fix: the bench takes the plain operating point and refuses a point whose current is more than 10% off the sweep's, so a false state fails the run instead of giving a margin.

## Bias and POR

**The start latch powered up "running" with the core off (start_ratio near 0 at ss_cold).** Cause: the pull-up's gate capacitance coupled RUNNING up with VSTORE while the sense mirror held START down. Fix: an lvt pull-up against a regular inverter PMOS, and two gate capacitors that set the latch's power-up state (START follows VSTORE, RUNNING stays low).

**Start stuck half-injecting: 1.4..4.7x the forced current at crossing corners.** Cause: the NMOS injector gated by START fed the mirror that senses START, so it settled where it balanced the pull-up. Fix: a PMOS injector gated by RUNNING, which stops as soon as the latch flips.

**The core could not run from 0.9 V with pfet_01v8 mirrors.** Cause: |Vth| near 1 V at long L. Fix: pfet_01v8_lvt in the core mirror (Vsg 0.41 V at tt, 0.54 V at ss_cold).

**A 9 uA spike and a false start at t = 0 in a `uic` transient.** Cause: the 0.6 V load sources step while every node is forced to 0 V. Fix: the transient starts from the operating point at VSTORE = 0.

**fall_v read 0 V.** Cause: EN and half of VSTORE are both 0 at t = 0, which counts as a falling crossing. Fix: the fall is measured after the release.

**pfet at L = 20 um gave no current at ss ("Pclm is not positive").** Cause: that length is outside the ss model's range. Fix: pfet lengths up to 8 um.

## Whole harvester

**False operating point: VOUT at -245 V in one mismatch sample of surplus.** Cause: the res_xhigh_po divider of the LDO, whose voltage-dependent model admits such solutions. Fix: `.nodeset v(vout)=1.2` in the decks that hold the whole power core; the result is checked by the window on VOUT.

**Surplus regulated at VOUT = 1.166 V and falling when VOUT was preset by `.ic`.** Cause: holding VOUT during the operating point left the LDO's internal nodes away from their regulating state, and the 100 pF output fed the load for the whole window. Fix: the decks let the operating point find VOUT (guided by `.nodeset`), and the surplus figure is refused unless VOUT stays in its window.

**One mismatch sample of surplus is void at ss_cold.** In sample 5 the direct operating point fails, and during gmin stepping ngspice prints an overflow ("out of range for ^") inside res_xhigh_po's voltage-coefficient expression; signoff voids any run with an ngspice error, although the run finishes at 1.76 uA. A 1 Tohm shunt on every node (`rshunt`) removed the message but led two samples to false operating points (VOUT at 2.0 and 2.5 V with VSTORE at 1.5 V), so it was taken out again; holding the divider nodes with `.ic` left the LDO out of regulation. Open, on the pending list.

**False operating points in 6 of 16 mismatch samples of surplus at tt.** VOUT settled at -44.5, 2.38 and 2.69 V with VSTORE held at 1.5 V in three samples, and in three more ngspice overflowed ("out of range for ^") inside res_xhigh_po during gmin stepping. Cause: direct and gmin-stepped solutions pass through states that the circuit never reaches, where res_xhigh_po's voltage-coefficient expression admits false solutions. Fix: surplus and quiescent take a pseudo-transient operating point only (`optran 0 0 0 10n 150u 40u`: the supplies ramp up over 40 us and the core starts as on the chip). optran ignores `.ic`, so surplus holds each stage node at its share of VSTORE with a bench current source that acts only while time is zero; the rectifier current equals the direct solution's (10.634 uA at tt). All 16 samples at tt give a figure (surplus, schematic, least 2.95 uA). This replaces the open entry above on sample 5 at ss_cold.

## Rectifier and match, corners

**Efficiency missed 15% at ss_cold (14.1%) and ff_hot (13.6%) through the fixed match.** The rectifier's input susceptance moved from 2.42 to 2.96 mS over the corners against a conductance of about 0.24 mS, so one match could not serve both ends (the best single match gave 14.2% at the worst corner in the sizing runs). Cause: the ten diodes pin the RFIN amplitude, so the input resistance is set by the power and not by the width, while the width and the wells set the capacitance. Fix: one 10 um finger instead of two, smaller wells, 1.6 pF coupling and 3.2 pF hold capacitors; the susceptance now spans 1.54..1.80 mS and the match needs almost no shunt element. Sizing runs (`signoff sim` of rect_zin at 70 uW into RFIN, tt, ss_cold, ff_hot, on the schematic): two 5 um fingers converted 0.7 points less than one 10 um finger at ss_cold, L = 0.18 um 0.2 points less, and W = 20 um lost more in the match than it gained in conversion.

**Trap gave no usable rectifier current at any step.** rect_eff at tt, efficiency against the maximum step: trap T/50 17.59%, T/30 15.16%, T/20 16.52%, T/15 17.05%, against gear T/200 16.51%; the figure's drift between two 100-cycle windows was 6.6%, 12.0% and 2.8% for the first three. Cause: trap rings on the stage nodes and never settles to one average. Fix: gear everywhere, T/50 where a current is the figure.

## LDO, corners

**cold_start passed with VOUT above its window.** VOUT peaked at 1.2628 V at ss_cold and 1.3037 V at ff_hot after release, but the row read 1.25998 V. Cause: the figure was taken over the 20 us after VOUT last entered its window, so an overshoot that left the window and came back was never seen. Fix of the figure: the highest VOUT is now taken over everything after release, and the lowest over the last 10 us of the run; the overshoot itself is not fixed yet (the start boost's detector trips late, so the boost carries VOUT past its window) and the row is on the pending list.

**VOUT overshot to 1.2628 V at ss_cold and 1.3037 V at ff_hot at the end of the start (cold_start, 1.2475 V at tt; run CI-2).** Reruns of the cold_start deck with the LDO's inner nodes saved (schematic, outside CI) showed two causes. At ff_hot the READY latch landed high 10 ns after release at the bench's 20 ns maximum step; at 10, 5 and 2 ns it stays low and the peak is 1.2303 V each time. READY high turned the pass replica off, so the strong pull-down MN9B stayed on through the start, VOUT rose at 0.32 V/us and ran into drop-out at VSTORE: the latch failure recorded above, in a bench that had kept 20 ns. At every corner the start detector XS also tripped 1.4..3.3 us after FB passed its threshold (VREF - 36 mV, VOUT 1.128 V), while the boost kept sinking 195..255 nA and VOUT rose at 40..70 mV/us: to 1.21 V at tt and 1.24 V at ss_cold before XS tripped. Cause: XS and the OTA's pull-up on the pass gate both come from the PMOS mirror, whose diode D1 sits at VSTORE while FB is far below VREF, since the FB side of the input pair then carries almost nothing; D1 has to fall about 0.85 V before the mirror conducts, and the current that pulls it down grows only as FB nears VREF. A sink on NPS gated by XS would have changed nothing, since XS itself is late. Fix: MDK keeps about 9 nA (7..10 over corners) in D1 from release until READY (MDKS), so D1 waits near its working level; it is under a third of M2S, so neither detector trips on it, and it is off in regulation. cold_start runs at 10 ns. `signoff sim` of cold_start at commit 2bfdae6 (run folder build/sim/fix1, schematic): VOUT 1.1958..1.1995 V at tt, 1.1867..1.2001 V at ss_cold, 1.1997..1.2118 V at ff_hot; LDO start 26.3, 32.7 and 19.3 us after release. Until READY the keep-alive holds VOUT up to 40 mV low (1.163 V at ff_hot), inside the window. On the same commit, schematic: regulation 1.1755..1.2219 V over the three corners from 1.45 and 1.9 V (build/sim/regulation); startup at tt 1.1917..1.2001 V, LDO start 25.9 us (build/sim/startup_tt); ldo_loop, ldo_line, brownout, quiescent and ldo_noise within 1 mV, 0.01 degree and 0.01 uVrms of their figures before the change (build/sim/fix1 against build/sim/base).

**regulation is void at ss_cold from 1.9 V after the rectifier resize.** ngspice prints an overflow inside res_xhigh_po ("out of range for ^") during gmin stepping towards the operating point, and signoff voids the run, although the run finishes with VOUT at 1.184..1.218 V. Cause: the same false paths of the direct and gmin-stepped operating point as R10, which surplus and quiescent no longer take. Fix: regulation takes the same pseudo-transient operating point, with the stage nodes and the storage capacitor held at their start values while time is zero; `signoff sim` of regulation at tt, ss_cold and ff_hot then gave no error and VOUT within 1.176..1.222 V in all six cases (schematic, outside CI).

## Rectifier layout

Runs here: `make layout` and `signoff run signoff/rectifier.toml` (run RL-1: commit 8fdb43b on branch helper-layout, 2026-12-24, two cores); figures from the extracted layout unless said otherwise.

**Magic found 68 errors in the first drawing.** 60 were met1.6 (metal1 under 0.083 um2): the generator puts 0.29 x 0.23 um of metal1 on each gate contact, and here the gate is joined on li, so that metal1 went nowhere. The other 8 were licon.7 at the corners of the n+ tap ring, whose contacts sat 0.1 um inside the tap. Fix: the metal1 on each gate contact grown to 0.4 x 0.39 um, away from the source, and the ring's contacts 0.13 um inside the tap. In run RL-1, Magic's full rules and KLayout's deck find nothing.

**The efficiency row reads 0.0 % on the extracted rectifier at every corner (run RL-1: -0.003 % at tt, -0.003 % at ss_cold, 0.12 % at ff_hot).** Only 0.22 uW of the 100 uW available reaches RFIN at tt (0.20 uW at ss_cold, 0.64 uW at ff_hot). The rectifier's input then reads 0.27 - 382j ohm at tt: it is not conducting. Cause: the board's match is still the one designed on the schematic's input, a Q-40 L-match with a 22 fF shunt capacitor. The extraction adds 88 fF from RF to GND on top of the well wrapper's 40 fF estimate. About 76 fF of that is the coupling MIMs' bottom plates over the substrate (by the extraction's area and edge coefficients), and most of the rest is the RF trunk. That moves the match's resonance far from 915 MHz. The layout takes off what it can: the RF trunk moved from metal3 beside the MIMs to metal5 over their top plates, which cut RF to GND from 92.7 to 88.4 fF (signoff extract). Fix: the well wrapper lost its estimated wire loads and now counts each well once (R15), and `python3 -m kitharv.match` redesigned the match on the extracted rectifier for the largest lowest efficiency over tt, ss_cold, ff_hot and the two temperature crossings: series 67.6 nH and no shunt part. Its report (extracted, commit b0cc957, outside CI) gives 17.38% at tt, 15.53% at ss_cold, 17.59% at ff_hot, 15.98% at ss and 70 C and 15.90% at ff and 0 C; `signoff run signoff/rectifier.toml` then passed its efficiency row at every corner.

**Cutting the deep n-well's tie to VSTORE in metal is caught by no check.** In a scratch copy, MD10's source strap stopped short of the n+ tap ring and the VSTORE label moved onto the strap, so the ring, the n-well and the deep n-well floated. LVS matched and DRC passed (KLayout and Magic). Cause: Magic extracts the p-well to deep n-well and deep n-well to substrate junctions only as capacitance (here to a floating net). No device sits on the well's net, so netgen has nothing to compare. Fix (of the planted fault, not of the layout): the layout's faults are two slips that the checks do see. The deep n-well is drawn one device short, which puts MD10's p-well on the substrate, and LVS finds N9 shorted to GND. The n+ taps of the n-well are left out, and Magic's nwell.4 fails. The tie cut in metal alone remains unchecked. Then the smallest own check was added for the cut itself: the well wrapper's test requires the extraction's N1-to-VSTORE capacitance to hold at least the p-well's overlap, which goes to the floating well when the tie is cut. The cut is now a third planted fault (dnwell_tie_cut) that runs that test on the patched copy's extraction, and signoff/pending keeps a 'tool:' row saying that DRC and LVS cannot see it.

## Crossing corners

Runs here: `make crossings BENCH=...` on the commits named in doc/crossings.md, outside CI.

**ldo_loop gave no phase margin at ff, 70 C with the store at 1.45 V: its operating point had VOUT at 2.38 V above a 1.45 V supply and the pass gate at 0.6 mV.** At ff and 0 C with 20 uA of load the same bench stopped on an overflow inside res_xhigh_po ("out of range for ^") during gmin stepping. Cause: the direct Newton iteration gave up after its default 100 steps, and dynamic gmin stepping then landed on a false state of the divider's res_xhigh_po. A hand run of the same deck without signoff's ngspice settings (ngbehavior=hsa) found the right state, so such a check must run with them. Fix: the direct iteration starts from the regulating state (.nodeset of VOUT, FB and FBDIV) and may take 400 steps; the bench prints no margin unless VOUT at the operating point lies in 1.14..1.26 V. The case is kept as the project row phase_margin_crossings (fast, 0 and 70 C, 1.45 and 1.9 V): 72.2 deg at worst.

**brownout stopped at ss and 70 C on an overflow inside res_xhigh_po during gmin stepping.** Cause: the same false operating points as R10, in a bench that still took the direct one. Fix: brownout takes the pseudo-transient operating point of surplus and regulation, with the storage capacitor held at its start voltage while time is zero; ready_brownout is met at every corner and crossing.

**The limiter missed limiter_peak (2.0165 V) and limiter_travel (70.9 mV, onset 1.849 V) at fast, 0 C, res and cap low (crossing ff_cold), and limiter_loop gave no figure there (its point at 1.8406 V sank 0.60 uA, not 1 uA) nor at ss, 0 C, res and cap low (crossing ss_rc_low: 0.96 uA at 1.84575 V, not 300 uA).** Schematic, `signoff sim` on commit 238c84d (run folders build/sim/base_dc_ffc, base_step_ffc, base_loop_ffc, base_loop_ssrc). Seen, from the signoff-written decks of those runs run again by hand with more nodes saved (ngspice, ngbehavior=hsa): a 0.2 mV DC sweep at ff_cold alternated, point by point, between two solutions. In one the bias runs (RUNNING at VSTORE, START at 0); in the other its start-up latch sits half way (RUNNING 0.80 V, START 0.46 V), its injector is half on, IB is 1.7 times larger and the limiter stays off up to 2.0 V. At ss_rc_low the sweep also met a state with the bias's resistor node SOURCE at 5e8 V. Started from the half-way state, a transient leaves it within microseconds for the running one, and a ramp from 0 V reaches the running one, so it is the latch's unstable third equilibrium: a false operating point of the benches, not hysteresis of the limiter. limiter_dc's onset had been read on such a point, and limiter_step's operating point at t = 0 had RUNNING at 0.61 V, still leaving it at the step. Cause: DC sweeps and plain operating points of a bias with a start-up latch. Fix of the benches (commit 10b2c78): limiter_dc takes a pseudo-transient operating point at 1.2 V and ramps its source to 2.0 V over 4 ms (a ramp over 8 ms gave the same onset within 0.01 mV and travel within 0.02 mV); limiter_loop finds the voltage of each current on a second copy on that ramp and takes each operating point from the bias's running state (`.nodeset`, as bias_start does; a pseudo-transient operating point left the 1 uA point at 3.5..20 uA after 60..600 us, still settling), and its 10% check now holds at every point; limiter_step starts the latch running (`.ic` on RUNNING and START). With the old limiter (run folders build/sim/fix1/BENCH/CORNER): travel 41.0..53.4 mV and onset 1.6098..1.8704 V over the three corners and six crossings, loop 57.0..66.3 deg, but the peak still 1.9789 V at ff_cold (1.9333 V at ss_rc_low). The dynamic part of that peak is real: the knee falls about 3 mV/K, so fast and cold sit highest. Fix of the limiter: MSENSE1 and MSENSE2 of 19 fingers instead of 11 (W = 7.98 um, L = 8 um): the knee sits about 60 mV lower at every corner. Sizing runs (the same decks with the limiter edited, build/dev/trial): 15 fingers peak 1.9542 V at ff_cold; 17 fingers 1.9449 V with the lowest onset 1.5517 V (ff_rc_high); 22 fingers 1.927 V but onset 1.5175 V; 19 fingers 1.937 V and 1.5369 V; 20 and 21 fingers (W/nf = 0.42 um by the expression) stop on a model-bin error (Pclm not positive), so 19 was taken. After (the commit of this entry, 79c8401, schematic, run folders build/sim/fix2/BENCH/CORNER): limiter_peak 1.937 V at ff_cold, 1.6395..1.8979 V elsewhere; limiter_travel 40.9..52.8 mV; limiter_onset 1.5369 V (ff_rc_high) .. 1.8101 V (ff_cold); limiter_ripple 0.044..1.58 mV; limiter_loop 45.73 deg at ss_rc_low (thin: the wider sense pair adds capacitance on MID and SENSE; 57.0 deg before) and 54.5..63.8 deg elsewhere. The case is kept as project rows limiter_peak_crossings and limiter_travel_crossings (ff_hot at 0 and 70 C). At the three corners (schematic, build/sim/fix2main/BENCH/CORNER) clamp, ready_brownout, surplus (2.75..3.50 uA) and cold_start hold, but cold_start's highest VOUT at ss_cold rose from 1.2004 V (old limiter, build/sim/base_cold/ss_cold) to 1.2508 V, 9 mV inside its window: the lower knee stops the store's rise earlier, the effect listed in doc/crossings.md for cold_start. At the ss_hot crossing it went from 1.2616 V, missed, to 1.2576 V (build/sim/base_cold/ss_hot, build/sim/fix2/cold_start/ss_hot). Not mended here.

**rect_eff stopped at ss, 0 C with res and cap low ("timestep too small" at 4.9 ns, node xport.loss),** on the schematic wrapper of commit 44d7ef4 (estimated wire loads and well areas) with the match of that commit. A tighter reltol (1e-4) ran through, and so did a copy without the ten p-well junctions; the cause was not isolated further. After the rectifier was drawn, with the wrapper of R15 and the match redesigned on the extracted rectifier, the same corner runs (15.57%). Listed, not mended: if it comes back, the p-well junctions' forward-bias region is the first suspect.

**cold_start missed at ss_hot: VOUT reached 1.2616 V, 122 us after release (schematic, commit 238c84d, run build/sim/base_sshot; 1.2496 V at ff_rc_high).** The cold_start deck with the LDO's inner nodes and device currents saved (schematic, outside CI, not committed) corrects the reading in the crossing table. Before release the store rises at about 10 mV/us, so CFF drives about 50 nA into the feed-forward node Y, more than its standing sink MYS (22 nA at ss_hot): Y rose to 0.67 V on its clamp MY, far above its working level (0.25 V), MA held MFF's gate FFG at ground, and MFF was cut off. After release the store rose at only 2.4 mV/us, so Y drained at the difference of MYS and the CFF current (about 10 nA into 5 pF) and reached its working level only near 285 us. Until then MPC2's 22.8 nA, which MFF should return, pulled the pass gate up unopposed. The rising store took about 12 nA of it (Cc times its slope) and the OTA sank the rest with FB 12.5 mV below VREF (VOUT 1.175 V), next to detector X's threshold (VREF - 13 mV). At the limiter's knee (258 us) the store stopped, so that 12 nA was gone too: FB fell further, X tripped at 263 us, and MN9B's 2 uA pulled the gate down within 1 us, lifting VOUT from 1.157 to 1.2613 V. The OTA's pull-up of about 20 nA into Cc then brought it down at 4 mV/us. At tt the run ends before the knee with FB at the same offset; at ss_cold Y stayed high too, but FB was only 1..2 mV low. Cause: nothing brings Y back to its working level once the store's fast rise before release has charged it. Fix: MYO holds Y, and MFO holds FFG, at ground while EN is low. At release the feed-forward starts below its working level, MA brings Y up to it within about 30 us at ss_hot, and MFF carries the standing current from then on. Both switches are off once EN is high. MYO alone did not do: with EN low FFG floated high, MFF pulled the pass gate towards the held Y against MUP with 1.5..5 uA, and at ss_cold the store stalled at 1.146 V without release (same deck, run build/sim/fixA_ss_cold). At ss_cold the store's rise after release still drives about as much into Y as MYS sinks, so there Y reaches its working level only near 275 us; FB stays within 2 mV of VREF. `signoff sim` of cold_start on commit 2d7a2e3 (schematic, outside CI): VOUT 1.2000..1.2012 V at tt, 1.1984..1.2006 V at ss_cold, 1.1997..1.2013 V at ff_hot (build/sim/after_cold_tt, after_cold_ss_cold, after_cold_ff_hot); at the crossings (`make crossings BENCH=cold_start`, build/crossings/cold_start/): ss_cold_1v9 1.1984..1.2006, ff_hot_1v45 1.1997..1.2013, ss_hot 1.1993..1.2034, ff_cold 1.1996..1.2001, ss_rc_low 1.1995..1.2188, ff_rc_high 1.1992..1.2009 V; EN never fell again. Before the fix, on commit 238c84d (same benches; build/dev run of that commit): 1.1713..1.1865 V at tt, 1.1905..1.2004 V at ss_cold, 1.1998..1.2098 V at ff_hot, 1.1992..1.1995 V at ss_rc_low, 1.1984..1.2496 V at ff_rc_high. At ss_rc_low the highest VOUT is now the end of the LDO's start (1.2188 V, 24 us after release, as READY rises): at release MFF now takes the charge that lifts Y to its working level from the pass gate, which probably hastens the start (not isolated in the time); 41 mV remain. LDO start in that bench 24.9 us at tt, 31.4 us at ss_cold, 17.9 us at ff_hot, and 27.1 us at ss_hot (123.0 us before the fix, VOUT having sat low while Y drained). The case is kept as the project row cold_start_crossings (slow, 0 and 70 C). The switches changed the direct operating point of the loop bench: at ff_hot, 70 C, 1.9 V and 20 uA its 400 steps ran out, and gmin stepping found VOUT at -240 V. The bench now allows 1000 steps, which finds the regulating state with the margin it had before (86.9 deg, build/dev run of the deck at 1000 steps; 86.9 deg on commit 238c84d). One point moved: at ff_hot, 0 C, 1.45 V and no load the margin is 68.9 deg (unity gain at 20.5 kHz) against 76.6 deg (12.3 kHz) on commit 238c84d (build/sim/after2_ldo_loop_ff_hot against a run of that commit). The operating point there differs slightly (D1 0.467 against 0.499 V, Y 0.308 against 0.291 V, VOUT 1.2008 against 1.1999 V, READY high in both), and with only one of the two switches the old point and margin come back. Whether this is a second state of the LDO or the solver's path was not found in the time; the row holds with 23.9 deg to spare. On commit 2d7a2e3 with the loop bench of commit 825cfa6 (schematic core, outside CI): the startup bench at tt gives an LDO start of 25.7 us and VOUT 1.1913..1.199 V (build/sim/after_startup_tt). Regulation gives 1.1729..1.2219 V at ff_hot, 1.1844..1.2176 V at ss_cold and 1.1805..1.2214 V at tt (build/sim/after_regulation_*). ldo_line gives 1.1831, 1.1841 and 1.1833 V, output_noise 137.5, 134.3 and 143.3 uVrms (tt, ss_cold, ff_hot), quiescent 2.656 uA at tt, and ready_brownout is met at all three corners.

## LDO: rising store, load steps and READY (design review R19, R20, R27)

Runs here: `signoff sim` of ldo_rise, ldo_load_step, ready_window, ldo_offset and ldo_loop on the working tree of this change, with the LDO as a schematic edited in a scratch copy of its netlist until the design below was taken into the sheet (build/work/ldo/pN), outside CI. The figures are VOUT's lowest and highest over the judged span unless said otherwise.

**VOUT left its window as the store rose and as the load stepped.** On the design of run CI-8 at tt: 1.1602..1.4518 V in ldo_rise at 20 uA (1.452 V at 0.1 V/us, 1.276 V at 10 mV/us), and 1.1262..1.4230 V in ldo_load_step; READY stayed high. Cause: the only fast path on the pass gate was MFF, which pulls it down; on a rise the gate followed the store only through the OTA's 50 nA into Cc (10 mV/us). On a load step the dip is the pass device's Miller response alone (VOUT must fall by about nVt ln(6.5/1.5) before the pass carries the new load), and the overshoot that followed came from MN9B's 2 uA pull-down: detector X held it on for 1..2 us after the dip, the gate fell 0.2 V too far, and the OTA took 30 us to bring it back.

**Attempt 1, a fast pull-up from an overshoot detector (rejected).** A detector XO mirrored on X (one mirror unit against 1.5 VREF-side units, tripping at FB = VREF + 15 mV) switched 0.4..1 uA onto the pass gate through a PMOS mirror. ldo_load_step at tt gave 0.878..1.463 V: a relaxation oscillation of about 10 us between XO's pull-up and X's pull-down. Cause: the detectors run on the OTA's 12 nA units and answer in 1..2 us, while the switched microamperes move the gate in 0.2 us. Any feedback boost strong enough for 0.1 V/us would need a gain that the loop cannot carry, so the rise needs a feed-forward that does not depend on the loop.

**Attempt 2, the store's slope through a diode mirror (rejected).** CFF's current on a rise went into an NMOS diode at Y and was mirrored up onto the gate (x1.5). ldo_rise at tt, 20 uA: 1.43 V. Cause: Y sat at the MA loop's level, a few nA into that diode, and had to climb 0.26 V before the diode took 0.5 uA; each volt of Y withholds CFF times that volt from the gate, here about 1.5 pC, and VOUT rises by that charge over Cc. The slope's node must be held by a loop, not by a diode.

**Attempt 3, a flipped voltage follower on Y (rejected).** Its bias current must leave Y through its own sink, so it held Y above the MA loop's level, shut MFF off for good and left the falling store without its path: 1.40 V at tt after the rise, and the start slowed.

**Attempt 4, Y held both ways.** A PMOS pair (MQ1, MQ2) compares Y with YR, a replica of Y's working level (MAR fed like MA), and puts the difference into a diode (MSD) whose mirror MSNK takes the rising store's current out of Y, so the loop holds Y within some tens of millivolts at 0.1 V/us; MSNK2 copies that current through a cascode (MCAS, its drain held near Y's level) into a PMOS mirror onto the gate, 1:1, so CFF = Cc delivers Cc dVSTORE/dt. Without MCAS the copy's larger drain voltage made it 10..20% too strong and ldo_offset's 16 samples at tt ran down to 1.164 V. MSNK at 1:10 of MSD ran out of current at ss_cold (1.2575 V at 5 uA); at 1:20, with CV below and an equal pair, ldo_rise gave 1.1783..1.2542 V and ldo_load_step 1.1589..1.2533 V over the three corners, both met. But in 2 of ready_mismatch's 16 samples VOUT settled at 1.27 V with READY rightly low: the pair's offset against the replica (about 4.4 mV of sigma from the pair, MA against MAR and their current sources, by the kit's coefficients) put Y above YR, QO stayed high, and the 4 uA that MSNK then draws from Y through MFF came back onto the gate through the copy a few percent off. A standing sink that large must not exist in any part.

**Fix of the rise, taken: a dead zone.** The pair is drawn 10:8 at L = 2 um, so Y must stand about 10 mV above YR before the sink starts (about 2 sigma of that offset); ready_mismatch then holds in 16 of 16 samples and ldo_untrimmed_mismatch gives 1.1738..1.2295 V at 3 sigma. The price is the rise: Y climbs through the dead zone before the sink acts, and ldo_rise reads 1.1786..1.2762 V over the three corners. It holds 1.14..1.26 V at 10 mV/us at every corner and load (highest 1.2246 V) and at 0.1 V/us with no load (1.2501 V at worst), and misses at 0.1 V/us with 5 and 20 uA at tt (1.2620, 1.2683 V) and ss_cold (1.2691, 1.2762 V); ff_hot holds (1.2581 V). Tried against that price, each worse: the copy made 1.5 times the sink (MUU 6 um) to win the dead zone's charge back, 1.2733 V at ss_cold, and ldo_untrimmed_mismatch 1.123 V at 3 sigma, since a standing sink in a sample then comes back half as strong again; a 5:4 pair at L = 1 um (about 9 mV, more offset) with that copy and a 1 pF capacitor on YR, 1.2614 V, but the sink still stuck on in 2 of 16 samples; the 1 pF on YR (it had dipped and risen 13 mV as the pair's tail followed the store) slowed YR's settling after the start so much that ldo_untrimmed_mismatch fell to 1.136 V, and it was taken out. ldo_rise stays on the pending list with 1.2762 V.

**Load steps, attempt A: a weaker undershoot pull-down and a larger divider current (rejected).** MN9B at 4, 2 and 0 um instead of 10 gave 1.125..1.31 V over the corners (4 um) and 1.139..1.258 V at tt (2 um); the divider at 3 uA instead of 1.5 uA 1.149..1.341 V with MN9B and 1.133..1.252 V without. The dip hardly moved: it is the Miller response, over before X acts; a larger divider current costs 1.5 uA of quiescent current and the surplus.

**Load steps, attempt B: VOUT's slope into Y, with the start (rejected forms).** A 5 pF CV from VOUT to Y carries VOUT's slope through the same two paths onto the gate, so the gate moves about twice as far as VOUT and the dip halves: 1.1557..1.2576 V at tt. But during the start CV drew 0.2 uA through the pull-up against the start sink's 0.35 uA, and VOUT had not settled 100 us after EN (1.2245 V at ss_cold). With the pair's tail switched on only once the start was done, Y collected CV's charge during the start and dumped it into the gate at DONE: at 1.45 V and 20 uA READY never rose (VOUT 1.125 V). With CV switched to Y at DONE and held by a diode before it, the held node reached 0.72 V during the start and its charge kicked VOUT to 1.32 V at DONE.

**Fix of the load steps, taken:** CV always connected and the start sink MN9A doubled (5 um), so the start ramps as before into Cc and CV together. With the equal pair of attempt 4: ldo_load_step 1.1589..1.2533 V, cold_start 1.1994..1.2160 V, ldo_loop's least phase margin 84.7 deg (was 72.2), output_noise 124.2 uVrms at worst (was 144.4): CV narrows the loop's bandwidth at VOUT. With the dead zone taken above, a load leaving lifts Y through the dead zone first, and ldo_load_step reads 1.1575..1.2836 V: met at tt (1.2588 V) and ff_hot (1.2572 V), missed at ss_cold; it stays on the pending list. A larger CV (7.7 pF) lowered ldo_load_step to 1.1432 V at ss_cold and was not taken.

**More pull-up than 1:1 with the equal pair (MUU 1.25 times MUD) was not taken either.** It lowered ldo_rise's highest VOUT at ss_cold from 1.2542 to 1.2514 V, but ldo_untrimmed_mismatch fell to 1.130 V at 3 sigma.

**The start latch set at release in a 10 ns step (the model's start run at tt, extracted POR).** VOUT rose at 120 mV/us and overshot to 1.347 V, the LDO start read 66.6 us and 160 pC; cold_start passed only because the latch fell the other way there. In that step EN rose, the LDO's ENB fell from 1.42 V to 0 and Q rose to VSTORE: once ENB is low both states of Q = NOR(ENB, QB), QB = NOR(X, Q) are solutions, and ngspice took the set one. Cause: nothing in the latch holds its state against a step of ENB. Fix: about 20 fF from Q to GND and from QB to VSTORE (CQ, CQB, 3 x 3 um MIMs), which hold the reset state through the step; the same start then gives 1.205 V at most and the model an LDO start of 25.2 us and 54.2 pC.

**READY stayed high with VOUT out of its window.** Cause: a set-once latch that only EN cleared. Fix: the latch stays as the start's own flag (DONE, which still turns the keep-alive and the pass replica off), and READY is DONE and two window comparators on FB whose input pairs are ratioed in width. At 7:4 both ways a probe deck that sweeps FB at 0.1 mV/us (outside CI, not committed) read the thresholds at VOUT = 1.146..1.158 V and 1.248..1.259 V over the three corners: the high one almost at 1.26 V at ff_hot. At 6:4 (low) and 6.2:4 (high) the same deck reads 1.155..1.167 V and 1.236..1.248 V (ff_hot lowest and highest): inside 1.14..1.26 V by 15 and 12 mV at the worst corner, against the LDO's own 1.174..1.230 V (3 sigma of 16 samples at tt). The margins leave about one comparator's 3-sigma offset each way (about 15 mV at VOUT by the kit's coefficients), so a part at the tails of both could raise READY a few millivolts outside the window or hold it low just inside; rows ready_window and ready_mismatch check the nominal corners and 16 samples.

**VOUT overshoots after a short is removed.** In ready_window, when the 100 ohm overload comes off, VOUT rises to 1.313 V at tt, 1.301 V at ss_cold and 1.584 V at ff_hot and stays above its window for 16..23 us (run CI-11, from the bench's own waveforms); READY is low throughout. Cause: during the short the loop drives the pass gate to ground, and the gate's pull-up paths answer the store's and VOUT's slopes, not a gate that starts far too low. Mended by the current limit below (design review R29).

## LDO: the load step's overcorrection and an overload (design review R29)

Runs here: `signoff sim signoff/harvester.toml BENCH --corner C --samples 0` on the working tree of each change, outside CI, schematic LDO with the extracted bias; probe copies of ldo_load_step and ldo_rise that also save the LDO's inner nodes (not committed) for the waveforms. Figures are VOUT's lowest and highest over the judged span unless said otherwise.

**The worst load step was an overcorrection, not the load leaving.** At ss_cold the arriving load (0 -> 5 uA) dipped VOUT to 1.1575 V; the detector X, on the OTA's 12 nA units, fell from 1.41 V to 0.55 V over the next 4 us, and only then did MN9B's 2 uA reach the gate. It stayed on until X rose again about 1 us after VOUT had passed 1.2 V, and VOUT went on to 1.2836 V. The gate moves VOUT through Cc and CV at about its current over 10 pF, so a switched 2 uA overshoots by some 0.2 V for each microsecond that the detector is late.

**Fix of the overcorrection, taken: a kick limited in charge.** Once DONE is high, MP5's 200 nA no longer reaches the mirror (MDC); the switch MP6 instead empties a capacitor CB (5 x 5 um, about 55 fF) that a few nA from MPK keep full at the store's voltage, and MN9B puts ten times that charge on the gate, about 0.4 pC, some 40 mV of VOUT. Before DONE, MDC passes MP5's current as before, so the first gate fall of the start is unchanged. The arriving load's peak at ss_cold fell from 1.2836 V to 1.2294 V. The leaving load (5 -> 0 uA) then set the row: 1.2613 V at ss_cold, from a VOUT 13 mV above its level, since the 20 -> 5 uA step's peak (1.24 V) had decayed with the loop's time constant of about 30 us. The three attempts at the leaving load follow.

**Load steps, attempt 1: an overshoot detector with its own kick (rejected).** A detector XO on the OTA (one mirror unit against 1.5 VREF-side units, rising at FB = VREF + 13 mV) emptied a capacitor through a x10 PMOS mirror onto the gate. XO rose 2..3 us after the load left, as VOUT peaked, and the row read 1.2587 V at ss_cold, under 1 mV inside; it also took 1.5 more units from the OTA's tail.

**Load steps, attempt 2: a pull-up kick fired by the feed-forward pair (rejected).** The pair's output QO rises as Y climbs past its dead zone, earlier than XO. Its kick switch, a PMOS on the kick mirror's diode node, needs two PMOS thresholds under the store and did not conduct at 1.45 V: 1.2621 V at ss_cold.

**Load steps, attempt 3, taken: the OTA's tail doubled.** A second tail unit (MT2, 200 nA in all) doubles the loop's bandwidth (10 kHz at tt in ldo_loop, was 5 kHz), so VOUT settles between the steps and the leaving load starts from its level: ldo_load_step 1.1549..1.2569 V over the three corners on commit 934b12b, met. It costs 100 nA of quiescent current and raises VOUT's systematic level by 2..6 mV.

**The current limit first limited VOUT in regulation.** A replica of the pass device (1:80) against a reference from NB, its excess mirrored x4 onto the gate, gave 24 uA into a short at ss_cold with 0.5 uA of reference, and VOUT fell to 0.85 V at 20 uA in ldo_load_step; with 1 uA it gave 46..74 uA into the short, but at tt, 0 C, 1.45 V and 20 uA ldo_loop found VOUT at 1.1754 V and a margin of -0.19 deg. Cause: at 250 mV of drop and 20 uA the pass device is in triode while the replica, its drain near ground, is saturated, so the replica reads about twice the pass device's share. Fix: a common gate MLC holds the replica's drain near VOUT. Biased from VOUT through a diode and a 9 nA sink (MLB, MLBS), it let ldo_loop's operating point land on VOUT = -221 V at ff_hot and 20 uA; with its gate on FB instead it draws nothing from VOUT and holds the replica's drain one Vsg above VOUT/2. With 0.8 uA of reference the limit is 45..70 uA.

**Fix of the overload, taken: the current limit.** During a 100 ohm short the pass device gives 45.0 uA at ss_cold, 53.7 uA at tt and 70.4 uA at ff_hot instead of milliamps, and its gate rests at its limit level instead of ground. When the short comes off, the limit releases as VOUT rises and the start detector and OTA take over: VOUT's peak is 1.1995..1.2014 V (ldo_overload). The limit's own loop, broken at the replica's gate in a short, crosses at 0.6..1.0 MHz with 86.8..88.1 deg of margin (ldo_limit_loop). These figures are from commit 651af1c.

**VOUT still overshot as the store rose at 0.1 V/us.** With the changes above ldo_rise read 1.1680..1.2696 V: over 1.26 V at tt with 5 and 20 uA (1.2610, 1.2696 V) and at ss_cold with 5 uA (1.2687 V). In the first microsecond of the rise Y climbed 72 mV above its replica before the pair's output QO, charged by a 200 nA tail, carried the rising store's current; the charge that Y withheld from the gate lifted VOUT.

**Rising store, attempt 1: a pull-up kick fired by QO (rejected).** A PMOS load against a copy of MSNK made QO's rise a rail-to-rail edge that connected an empty 35 fF capacitor to a x10 kick mirror onto the gate through an NMOS switch. It fired 1.1 us into the rise, as VOUT peaked, and its fast gate step raised the peak to 1.2793 V at tt and 20 uA, then VOUT fell to 1.1514 V.

**Rising store, attempt 2, taken: the pair's tail doubled.** A second tail unit of the feed-forward pair (MQT2, 400 nA in all) halves Y's excursion: ldo_rise 1.1795..1.2597 V over the corners and loads (working tree of commit bdc4d1e). A third unit gave 1.2624 V at tt and was not taken. But in sample 2 of ldo_offset's 16 at tt VOUT settled at 1.2725 V with READY low: at twice the tail MSNK's 1:20 could draw up to 8 uA from Y, and the pair's offset held that sink on while its copy returned it to the gate a few percent off.

**Rising store, attempt 3, taken: the sink 1:10 of its diode.** MSNK, its copy and the copy's cascode halved in width keep the sink's ceiling at 4 uA as before, while the pair still answers twice as fast. On commit 651af1c, outside CI: ldo_offset over 16 samples at tt has READY high in every sample and VOUT 1.1820..1.2160 V at 3 sigma; ldo_rise reads 1.1796..1.2521 V and ldo_load_step 1.1589..1.2547 V over the three corners, both met; ready_window with 16 samples at tt has READY high in every sample.

**The Miller fault no longer fails phase_margin.** With Cc moved to GND (tests/faults/miller_to_gnd.patch) ldo_loop still gives 62.7..70.0 deg of margin over the three corners on commit 651af1c, since CV carries VOUT's slope onto the gate through Y and the faster pair makes that path split the poles too. The loop is small-signal stable but the gate no longer follows VOUT on a load step: ldo_load_step reads 1.0628..1.3109 V at ss_cold and 1.0643..1.3577 V at tt. The fault now names that row.

**ldo_loop's operating point lands on false states at some crossing points.** On commit 651af1c its Newton iteration finds VOUT at -222..-262 V at three of the ten points at ss_cold (0 C and 1.9 V with 0 and 20 uA, 70 C and 1.9 V with 20 uA); phase_margin's points regulate at every corner, and so do phase_margin_crossings' points at ff_hot, the corner that row judges. Which points fail moved with each device added or removed during this work, and a probe copy of the deck that also preset the bias's nodes (as bias_start.sp does) still failed at one point of ss_cold and one of tt. Not mended in the circuit: it is the bench's operating point (design review R33).

**The LDO benches' operating points went false with the new devices.** ldo_loop with signoff's ngspice settings overflowed inside res_xhigh_po during gmin stepping at fast, 0 C, 1.9 V; ldo_offset landed on false states (READY low, VOUT at 2.13 V and -19.9 V) in 3 of 16 samples at tt. Cause: the direct iteration wandered, and gmin stepping went through states the circuit never reaches. Fix: ldo_loop starts Newton from the regulating state with the latch set (`.nodeset` of Q, QB, DONE, READY, Y, QO, U and the gate), allows 1 pA a volt from every node to ground (`rshunt`), and gives no margin unless READY is high; ldo_offset takes VOUT settled 98 us after EN in a transient instead of an operating point, and gives no figure unless READY is high at the end (it was in every sample and model point of runs CI-10 and CI-11) (a pseudo-transient operating point of 400 us left VOUT about 20 mV high, still settling). On the 16 samples where Newton found the regulating state the two agree within 3 mV.

**ldo_loop still has a false operating point at one combination that no row uses.** After the LDO's repair for R29, `make datasheet` on commit aaba4fd (outside CI) gave no margin at tt, 70 C, 1.9 V and 20 uA: the first operating point and the second try by source stepping both ended at VOUT 0.635 V with READY low (dc_gain_db -56.7), and ngspice reported that source stepping failed. That point is the crossing row's store voltage and temperature run at tt, which only `signoff sim --corner tt` reaches; the row judges ff_hot, where every point regulates (80.5 deg at worst, run CI-12), and the datasheet's loop curve reads only the phase_margin rows' points. Which points go false moved with every device added to the LDO. Not mended: the target lists such a point and goes on, and the plot stops if one of its own points lacks a margin.

## Run time

**The startup bench stays over its 15 minute budget after three attempts (startup_cpu).** The power core costs about 1.1..1.5 ms a step whatever the method, and a 915 MHz run through release, the LDO's start (25 us at tt) and a 10 us judging span needs about 40 us, so the budget asks for fewer steps than the rectifier's current can stand. The attempts, each one run of the startup bench at tt outside CI with other runs beside it:
1. Start just below release (1.38 V) and run 42 us at gear T/30, instead of 60 us from 1.32 V: 1754 s in run CI-2 (was 2220 s in run CI-1). VOUT 1.218..1.229 V, LDO start 25.1 us.
2. Trap at T/20, which the time step table at tt had shown close to gear T/200 for the rectifier current (16.52% against 16.51%): 2340 s, slower than gear at T/30, with the same figures (VOUT 1.2179..1.229 V, start 24.9 us; build/dev run on commit 44d7ef4). Trap rejects and shortens steps at the RF edges.
3. Gear at T/20: 1258 s with the same figures (VOUT 1.2171..1.2266 V, start 25.3 us; commit b0cc957, extracted rectifier, LDO before the cold_start fix). Gear's damping reads the rectifier current about 17% low at this step, which only makes the start harder. Kept: the bench now runs at gear T/20, but 1258 s is still over 900 s. In CI the same bench took 1294 s (run CI-5), 1342 s (run CI-7) and 1236 s (run CI-8).
What is left would cut the circuit, not the bench: the LDO's start (25 us) is most of the run, and it cannot be hurried without sagging the store past the POR's gap (design review R13).

**The drawn blocks' extraction made every harvester bench several times slower.** With the limiter, bias and POR first drawn, cold_start at tt took 290 s against 30 s on their schematics (three runs side by side, design runs outside CI); one block at a time, the POR added about 100 s, the limiter 43 s and the bias 12 s. Cause: res_xhigh_po is a behavioural subcircuit in ngspice, about a second of that run for each instance, and the POR's divider was drawn as 100 segments and the bias's resistor as 16; Magic extracts each finger as its own device, 240 MOSFETs in the limiter against 15 in its schematic. Attempts, each measured on cold_start at tt with one block extracted: the POR's legs as three snakes and two dummies (5 resistors), 129.7 s to 32.0 s; the bias's resistor as one snake, 46.9 s to 35.1 s (34.2 s with no block drawn); the limiter's shunt in 75 fingers of 2 um instead of 150 of 1 um, 73.2 s to 60.7 s (fewer, wider fingers leave the gate diode's finger width and broke the loop's margin: 25.7 deg at ss_cold with 10 fingers; the sweep is in the limiter's section of R21). With the limiter still at 164 fingers the 915 MHz benches of run CI-9 ran 2..2.5 times slower than in run CI-8 (surplus 122..158 s a run against 51..62 s, regulation 427..486 s against 199..224 s, and the startup bench past 1606 s when the run was stopped), which on two cores would not finish in two hours. Kept at the time: the harvester's benches simulated the limiter's schematic and the bias and POR extracted; since commit 2e38911 they simulate the limiter's merged extraction (The limiter's loop and peak rows missed on its merged extraction, below).

**CI's CPU over its budget (run CI-10: 6364 s, against 90 minutes).** The attempts above cut the drawn blocks' share; what is left is the new rows (ready_window with 16 samples, ldo_rise, ldo_load_step, hot_start and the limiter's 32 samples, about 800 s together) and the LDO's 34 new devices, which cost about 20% on every bench that holds the core (surplus 69..89 s a run against 51..62 s in run CI-8, regulation 242..268 s against 199..224 s). On the pending list as ci_cpu; on two cores the run takes about an hour. In run CI-12, with the merged extractions, the pseudo-transient operating point in 50 ns steps and the shorted dummies left out (below), CI's processes added up to 4584 s of CPU and 1120 s of wall time, inside both budgets, and ci_cpu left the pending list.

**The limiter extracted finger by finger doubled the 915 MHz benches (the former pending row limiter_extracted).** Seen: with Magic's extraction of the limiter in the harvester's benches, one run at tt of surplus took 98 s against 50 s with the limiter's schematic, regulation 297..299 s against 165..166 s and clamp 34 s against 10 s (`signoff sim signoff/harvester.toml BENCH --corner tt --samples 0`, up to three runs side by side on a shared machine, outside CI; the schematic on commit e68d31e, the fingers on a copy of the configuration without its extracted keys). Cause: Magic gives each finger its own instance, 164 transistors in the limiter for 15 on its sheet, and every instance is loaded at every step. Fix: the drawn blocks' configurations simulate the extraction with the fingers of each device merged into one instance of summed width and nf (kitharv/merge_fingers.py, `make merged`): 43 s, 155..160 s and 9 s on commit 3e7525d, the schematic's cost, with the same figures as the schematic to 0.01% at tt. The harvester's benches took the bias and POR merged; the limiter merged missed two rows until its gain stage was resized (next entry), and it is simulated merged since commit 2e38911.

**The limiter's loop and peak rows missed on its merged extraction.** Seen: with the merged limiter in the harvester's benches (commits 3e7525d..3563f3a; `make merge-check` and single `signoff sim` runs, outside CI), limiter_loop gave 48.62, 39.93 and 53.13 deg at tt, ss_cold and ff_hot, and limiter_peak_mismatch 1.9543 V at 3 sigma of 16 samples at fast and 0 C. Finger by finger the same layout gives 48.44 deg at ss_cold and 1.9475 V (`make merge-check` on commit e015982, with the bias merged in both; 1.9378 V with the bias finger by finger too, whose samples draw differently), and the schematic gave 48.5 deg and 1.9237 V in run CI-10. Cause: at ss and ff the kit's binned model cards give one instance of nf fingers a different current from the same fingers drawn apart, while the continuous cards at tt give the same (a probe deck of one nfet_01v8 of W = 6 um, L = 0.5 um and nf = 3 against three of W = 2 um drew 4.6% more at ss and 4.2% less at ff). The merged netlist thus puts the layout's capacitance on the schematic's device model, a combination that no earlier run had seen, and the loop at ss_cold, whose margin was won by degrees (Limiter, above), loses about 8.6 deg to that capacitance.

The load's share was measured by taking Magic's capacitors of one node at a time out of a copy of the merged netlist (ngspice on the decks that `signoff sim` wrote for limiter_loop at ss_cold, limiter_step at fast and 0 C and limiter_dc at ff_hot, tree of commit f2dc7e7, outside CI; nominal figures, no mismatch). GATE carries 47 fF, COMPARE 22 fF and CASCODE 16 fF:

| capacitors taken out | limiter_loop at ss_cold (deg) | step peak at fast, 0 C (V) |
|---|---|---|
| none (the merged netlist) | 39.93 | 1.9272 |
| GATE's | 43.96 | 1.9239 |
| COMPARE's | 42.83 | 1.9011 |
| CASCODE's | 43.34 | 1.9216 |
| all three nodes' | 48.68 | 1.8971 |

Most of each node's load is its devices' own gate bars and strips, which no route can shorten (MSHUNT's gate bars run through its five groups, MEXCESSMIRROR's 25 fingers carry COMPARE), so the routes alone could win a few degrees at most. The attempts, three in all, each with sheet and layout changed together:
1. The sense feed-forward capacitor from 9 to 9.5 um a side (Magic DRC clean; `signoff sim` of limiter_loop, limiter_dc and limiter_step with the limiter merged in the harvester's configuration, tree of commit 3563f3a, outside CI): peak 1.9376 V but limiter_loop 46.3, 38.78 and 50.6 deg. Taken back.
2. RPULLDOWN from 80 to 60 um, 0.45 Mohm (the same runs, tree of commit e84ba8f): limiter_loop 49.10, 41.98 and 53.02 deg, travel 53.96 mV at ff_hot and the peak 1.9548 V. The pull-down would have to fall further, which takes the travel past its 60 mV (Limiter, above). Taken back.
3. The gain stage's sizes, tried first on copies of the merged netlist (the same ngspice runs as the table above, nominal figures; travel from limiter_dc at ff_hot), then drawn:

| sizing | limiter_loop at ss_cold (deg) | step peak at fast, 0 C (V) | travel at ff_hot (mV) |
|---|---|---|---|
| as drawn (MGATEDIODE 2/0.15, RDEGEN 35 um, CFEEDFORWARD 9 um) | 39.93 | 1.9272 | 49.46 |
| MGATING 1 um instead of 0.5 | 38.86 | 1.9259 | 48.25 |
| CFEEDFORWARD 8 um | 44.97 | 1.9587 | 49.45 |
| RDEGEN 30 um | 42.38 | 1.9272 | 52.43 |
| RDEGEN 42 um | 38.72 | 1.9272 | 46.15 |
| RPULLDOWN 70 um | 41.95 | 1.9274 | 51.39 |
| CDEGEN 50 um | 38.53 | 1.9274 | 49.43 |
| MEXCESSMIRROR x22 | 44.44 | 1.9277 | 54.42 |
| MEXCESSMIRROR x20 | 48.13 | 1.9283 | 58.39 |
| MGATEDIODE one 2.5 um finger | 46.68 | 1.9272 | 52.15 |
| MGATEDIODE two 2 um fingers | 53.01 | 1.9273 | 55.58 |
| the same, RDEGEN 50 um | 47.60 | 1.9273 | 47.79 |
| the same, RDEGEN 40 um, CFEEDFORWARD 10 um | 47.76 | 1.8967 | 52.52 |
| the same, RDEGEN 35 um, CFEEDFORWARD 11 um | 47.93 | 1.8706 | 55.59 |
| the same, RDEGEN 35 um, CFEEDFORWARD 10 um (taken) | 50.81 | 1.8968 | 55.59 |

A second 2 um finger in the gate diode halves the gate ratio (1:37.5 drawn, x150..x180 at 0.1 mA and x560..x740 at 2 mA), which lowers the loop's crossover and the GATE node's impedance together, so the wire load on GATE and CASCODE costs less phase; the finger keeps MSHUNT's width, so the ratio holds over the corners (The shunt in fewer fingers broke the loop, below). The margin that it leaves pays for the feed-forward capacitor at 10 um a side, which takes 30 mV off the step's peak that COMPARE's load had added. A 2.5 um finger would have broken that width match, and a smaller excess mirror took the travel to 58 mV.

Fix, now on the sheet and drawn (commits a148019 and b510129; KLayout's and Magic's DRC clean and LVS matched in `signoff run signoff/limiter.toml --only drc,lvs`): MGATEDIODE as two 2 um fingers and CFEEDFORWARD 10 um a side. On the merged extraction (`signoff sim signoff/harvester.toml limiter_loop limiter_dc limiter_step --corner tt,ss_cold,ff_hot --samples 0` and `signoff sim signoff/harvester.toml limiter_dc limiter_step --corner ff_hot --samples 16`, tree of commit b510129 with the limiter merged in the harvester's configuration, outside CI): limiter_loop 53.30, 50.73 and 56.03 deg at tt, ss_cold and ff_hot, travel 48.4, 42.7 and 55.6 mV, limiter_peak 1.832 V at ss_cold, limiter_ripple 3.02 mV, limiter_peak_crossings 1.8955 V at fast and 0 C, limiter_onset_mismatch 1.5330 V and limiter_peak_mismatch 1.9297 V. `make merge-check` on commit 48ee4f0 gives the same merged and, finger by finger, limiter_loop 54.06 deg at ss_cold, limiter_onset_mismatch 1.5127 V and limiter_peak_mismatch 1.9317 V, so both readings hold. The harvester's benches now simulate the limiter merged (pending row limiter_extracted removed).

**The coupling MIM fault stopped in its build on the merged rectifier.** Seen: with the rectifier's extracted key in signoff/harvester.toml and the fault's build as `make layout merged`, the patched layout (coupling MIMs of 40 um) made `signoff extract` fail its match (XCC1..XCC5 area 1600 against 784 in the schematic) and write no netlist, so make stopped; a merged netlist written by hand from that layout is refused by the harvester's runs ("not an extraction of this cell"), and an old one would have been simulated unpatched. Cause: signoff takes a project's netlist only where it matches the schematic, while its own extraction in the harvester's configuration is simulated whatever LVS says, which is how the settling row caught this slip (design review R17). Fix: the rectifier, which has one finger a device and so nothing to merge, keeps signoff's own extraction in signoff/harvester.toml, and the fault builds the layout only; the rectifier's own configuration simulates its merged netlist, and its layout faults (DRC, LVS) build the layout only, as they judge the layout itself (commit bcbb5c5, tried in a copy of the tree with the fault's patch, outside CI).

**CI's CPU after the merge: the attempts, each measured outside CI.**
1. Shorted dummies left out of the merged netlists (commit 33caf0d): four transistors in the bias and POR and the POR's two dummy res_xhigh_po, which carry no current and hold no charge. The figures cannot move; a res_xhigh_po costs as much as three or four transistors a step (README, Time step and method), so every bench with the core loses about 2% of its run.
2. Device bypass (`.options bypass=1`) in a copy of the surplus deck at tt: 17% faster, but the core's draw moved from 7.770 to 7.522 uA and VOUT from 1.1992 to 1.2000 V. Not taken: it changes the figure.
3. The surplus's settling before its 100-cycle window cut from 600 to 400 RF cycles, worked out from the 700-cycle waveforms of its 16 mismatch samples at ss_cold (commit 33caf0d): a window ending at cycle 500 reads up to 0.038 uA lower and up to 0.021 uA higher than the one ending at 700, and the worst sample 0.021 uA higher (2.5499 against 2.5294 uA). Not taken: in the samples the core's draw still drifts over the run, either way, so a shorter run could read a sample too high.
4. The pseudo-transient operating point in 50 ns steps instead of 10 ns, over the same 150 us with its 40 us ramp, in surplus, regulation, quiescent and brownout (taken). In the surplus deck at tt it took 8% of the run instead of 24%. surplus_mismatch at ss_cold over the 16 samples: 649 s of CPU against 871 s, worst 2.5273 against 2.5294 uA (sample 4 both times), single samples moving by up to 0.05 uA either way, as much as they drift within a run (attempt 3). The nominal runs: surplus 3.2972, 2.6839 and 2.4896 uA at tt, ss_cold and ff_hot (3.3000 and 2.6829 uA in 10 ns steps at tt and ss_cold), quiescent 2.95903 uA (2.95902), regulation the same to 0.07 mV at tt, ss_cold and ff_hot (1.1653..1.2414 V over both start voltages), and ready_brownout 1 at every corner.
5. The extracted capacitors left out, in copies of the surplus deck at tt. Without the bias's, POR's and limiter's 129 the run took 40.2 s against 41.0 s, within the scatter of a shared machine, and the core's draw moved from 7.7726 to 7.7560 uA. Without the rectifier's too its current fell to nothing, as the well wrapper's negative capacitors (design review R15) were then left alone. Not taken: linear capacitors add no device to load, and they move the figures.

**The start's last 50 mV came slower (harvest_typical 1.1488..1.1541 V at tt in run CI-10, against 1.191..1.199 V in run CI-8).** The startup bench's VOUT reached 1.149 V 27 us after release and climbed about 1 mV/us to 1.154 V at the end of the run; cold_start, which runs 300 us, settles at 1.19..1.23 V. Cause, read from the waveform: the start sink MN9A stops when XS trips at FB = VREF - 36 mV (VOUT 1.128 V), and from there the OTA alone moves the gate into Cc and CV together, about half the rate it had into Cc alone, while the store is still rising. The row held with 9 mV to spare, but READY (lower threshold 1.155..1.167 V) never rose in that bench, and in cold_start it rose only 37..48 us after release, when detector X finally set the start latch and MN9B's pull-down carried VOUT the rest of the way (design review R28).

**Fix of the start's hand-over, taken: XS nearer VREF while the start runs.** XS's third source unit (M4U) now reaches XS through MSU, an nfet switched by RB, which is low only while the start runs (DONE low and the pass gate pulled down). During the start XS compares two units against one and trips at about FB = VREF - 23 mV, so the start sink carries VOUT to about 1.18 V, past X's threshold, and the latch sets within about 1 us; from DONE on XS compares three units against one, as before, so the undershoot detectors are unchanged. Tried first on a scratch copy of the netlist (cold_start at tt, ss_cold and ff_hot, outside CI): RB held high through the start, so that MN9B pulled the gate too, overshot to 1.301..1.326 V; XS at one unit against one for good overshot to 1.238..1.241 V; two units for good gave the same start as the fix but would move the undershoot detector after DONE. `signoff sim` of cold_start on commit dbcd8dc (schematic LDO, extracted bias and POR, outside CI): READY high 27.5 us after release at tt, 33.6 us at ss_cold, 20.4 us at ff_hot (24.5..29.5 us at 0 and 70 C), against 48.0, 41.0 and 36.8 us before; VOUT ends at 1.1931..1.1999 V and never passes 1.2020 V after release. `signoff sim` of the startup bench at tt on commit 0aa37ed (its ENB held, below; extracted rectifier, bias and POR, schematic limiter and LDO): VOUT 1.1764..1.1836 V over the last 10 us (harvest_typical, was 1.1488..1.1541 V), LDO start 26.1 us, READY high 28.3 us after release and at the end.

**The startup bench's POR once came up released.** On the sub-sheet netlist the startup bench released EN 5 ns into the run instead of 2.7 us in: with only EN held by `.ic`, both states of the POR solve the operating point between its fall (1.27 V) and release (1.39 V) points, and the solver took the released one with ENB low. Fix: the bench holds ENB high as well, which puts the POR's divider in its reset setting; the release then comes at 2.70 us as in run CI-10.

**ldo_loop still landed on a false state at one combination outside its rows.** At ss_cold, 70 C, 1.9 V and 20 uA (a combination that signoff sim runs when the crossing row's settings meet the other corners, as `make datasheet` does; no row names it) the operating point had VOUT at -219 V and READY low, so the bench gave no margin and `make datasheet` stopped there (design review R33). The rows' own corners and crossings gave their margins in run CI-10. Cause: the direct iteration from the nodesets gave up, and dynamic gmin stepping then went to a false state. A transient of the same deck with the loop closed, EN stepped at 2 us and 10 ns steps settled at VOUT 1.1971 V with READY high after 300 us (build/dev/tr, outside CI). A pseudo-transient operating point was tried and not taken: with the loop break's 1 GH inductor and 1 F capacitor the loop is open during its transient, and with a series injection source instead it landed on VOUT 1.17..1.25 V at 50 ns steps (READY low after 400 us) and took 18..38 s a run at 10 ns, still 4 mV from the settled VOUT after 300 us. Fix: where the first operating point does not regulate, the bench solves it again with gmin stepping off, so that source stepping follows the direct iteration, and the AC analysis takes the same path; the bench prints source_stepping, and gives no margin unless the loop's gain at 1 Hz is above 40 dB as well. That point then gives VOUT 1.1970 V, READY high and 89.42 deg; no other point of the sweep takes the second try, and each of their margins and VOUT is the same as before to the printed digit (`signoff sim signoff/harvester.toml ldo_loop --corner tt,ss_cold,ff_hot --samples 0` before and after, on commit e68d31e and its working tree, schematic LDO, outside CI).

## Limiter in mismatch (design review R21)

Runs here: `signoff sim` of limiter_dc, limiter_step, limiter_loop, clamp and quiescent with 16 fixed-seed samples where the rows ask for them, schematic unless said, outside CI (build/work/limiter).

**The knee's 3-sigma spread missed both mismatch rows on the sizes of run CI-8:** onset 1.5265 V at ff_hot (sigma 17.6 mV) and step peak 1.9915 V at fast and 0 C, against 1.5 V and 1.95 V. Cause: small mirrors set the knee (MBIAS 0.42/4 against MREFERENCE 1.68/4, MSENSEDIODE 1/0.5 against MSENSEMIRROR 8/0.5). Tried, onset and peak at 3 sigma: the bias pair four times larger alone, 1.5267 / 2.0048 V (the reference pair does not spread the knee); the sense mirror four times larger as W = 2, L = 1, 1.5384 / 1.9862 V; as W = 1, L = 2 with the bias four times, 1.5476 / 2.0001 V; eight times at L = 4, 1.5550 / 2.0377 V; sixteen times (W = 4, L = 2), 1.5377 / 2.061 V, and with the bias sixteen times 1.5423 / 2.073 V: the peak's mean rises to 2.05 V as SENSE slows, and below about 9 mV of onset sigma the mirrors barely help; with the excess pair four times as well, 1.5446 / 2.084 V. Fix: the sense mirror four times in area at L = 0.5 (W = 4 in 2 um fingers against 32), the bias pair four times (0.84/8 against 3.36/8), and the sense feed-forward capacitor from 5.5 to 9 um a side to hold the step's peak: onset 1.5371 V (sigma 10.3 mV), peak 1.9268 V, limiter_loop 49.3 deg at ss_cold. The capacitor trades peak against the loop: 5.5 um a side 2.0077 V and 49.1 deg, 7.5 um 1.9698 V and 55.6 deg, 8.5 um 1.9423 V and 52.0 deg, 9.5 um 46.5 deg, 11 um 1.8783 V and 40.5 deg; the sense mirror at twice its area with 7.5 um, 1.9550 V; eight times with 11 um, 1.9111 V and 45.5 deg.

**On the first drawing the peak row missed on the extraction (1.9547 V at 3 sigma)** while the schematic held it (1.9268 V). Cause: Magic extracts each finger as its own device, which lowers the knee by about 11 mV, and the layout adds about 22 fF on COMPARE (about 1.2 mV of peak a femtofarad) and 70 fF on GATE. The same 16-sample figure moved from 1.9466 to 1.9594 V between two extractions with the devices numbered differently, so its noise is some millivolts. With the shunt in 75 fingers and its gate diode in one (below) the extraction gave 1.9378 V in a scratch run and in run CI-9, limiter_onset_mismatch 1.5238 V and limiter_loop 48.45 deg.

**The shunt in fewer fingers broke the loop.** MSHUNT mirrors MGATEDIODE, whose fingers were 1 um: 15 um fingers fall in another model bin, the ratio moves and the loop's margin fell to 25.7..31.0 deg (nf = 10). With the gate diode at nf = 2 the margin at ss_cold against MSHUNT's finger count: 150 fingers 49.3 deg, 125 45.6, 100 44.2, 75 40.9, 50 39.4, 30 41.8, 10 25.7. Fix: the gate diode as one 2 um finger and the shunt as 75 fingers of 2 um, the same width: 48.1 deg at ss_cold on the schematic. The gate diode has two such fingers since commit a148019, for the merged extraction's load (Run time, above).

## Model

Runs here: the model bench (kitharv/model_bench.py) through `signoff sim signoff/harvester.toml model` at tt, ss_cold and ff_hot, on the extracted rectifier and the schematic core, on the working tree before commit 4cbf737 (build/dev/m_CORNER, build/dev/m2_CORNER), outside CI.

**The first fit missed the held-out point at ss_cold by 5.9% (tt 2.0%, ff_hot 0.4%).** That fit had four parameters (Is, n, k, Cin) and took the RFIN amplitude into its residuals as well as the current. Its residuals at ss_cold ran from +39% at -16 dBm and 0.3 V to -73% at -16 dBm and 1.95 V, and -19% at -12 dBm and 1.95 V: on transistors the current falls more slowly with the store's voltage than the model's single ideality lets it. Cause: the DC share V/N reverse-biases each diode, and with the body tied to the anode this raises its threshold, which the exponential in n alone does not carry; the amplitude term pulled the fit further towards the RF side. Fix: the DC share takes its own ideality m, and the fit compares currents only (relative to the larger of the point's current and 1 uA). The choice was made by leave-one-out over the grid's points at -12 and -8 dBm and 1.0..1.95 V: the worst error left out was 20.3% (ss_cold), 1.9% (tt), 3.6% (ff_hot) with four parameters and currents only, and 4.2%, 1.35% and 1.27% with m. The held-out point's error had been seen for the first fit and for the six weightings tried before the leave-one-out was run, so that point is not one the choice was blind to. With m the held-out error was 0.94% (ss_cold), 0.46% (tt) and 0.18% (ff_hot); m comes out 3.1 at ss_cold against n = 1.7. That fit left Cin at 337.3 fF at all three corners: the currents alone do not fix it, and the fit stops where the series inductor resonates with it, so the match's detuning over the corners was carried by the other parameters. Cin is now taken from the runs themselves, the mean parallel capacitance of the grid's points at -12 and -8 dBm (342, 365 and 318 fF at tt, ss_cold and ff_hot on the runs of commit 4cbf737, build/datasheet/model), and four parameters are fitted. The leave-one-out worst is then 1.37%, 4.17% and 1.53%, about as before, and the held-out error 0.47%, 1.45% and 0.06%; the change was made for the corners' detuning, and it made ss_cold's held-out error larger.

**rect_eff runs of the model's grid stopped on "timestep too small" within the first 40 ns (node xport.loss):** one of 42 points at tt (-13 dBm into 1.6 V; 0.6 and 0.7 V ran) and four of 42 at ss_cold. Tighter reltol, abstol, vntol, gmin or a smaller first step did not help; a tighter chgtol helped at one point only. Cause: the operating point that ngspice takes with the stage nodes held by `.ic`; the points where it happens move with any small change. Fix: the rectifier benches start the transient from the presets themselves (`uic`, rect_drive.spice). Every failing point then ran, and rect_eff at tt gives the same figures as before (17.384%, 10.865 uA). An older entry above records that `uic` stopped a transient at 1.3 ps; that was with the match before R14 and the presets on estimated wire loads, and it has not come back on the extracted rectifier at the three corners.

**The coupling MIM fault stopped the model bench on a grid point instead of moving its settle time.** With the 68 nH match and the fault's patch (`signoff run signoff/harvester.toml --only faults` on commit 8010539, outside CI), the rect_eff run at -16 dBm into 0.3 V stopped 9.4 ns in on gear's step floor at node xport.loss, the bench exited 1 and the settling row had no figure: a crash, not a caught fault (design review R17). A smaller maximum step (T/60, T/40) and a tighter reltol met the same floor; starting from the operating point instead of from the stage presets ran to its end. Fix: the model bench runs such a point once more from its operating point (`from_presets = 0` in rect_drive.spice), chosen from the run's log where ngspice names the step floor, and prints that it did. In the fault's rerun of run CI-12 the bench then gives settle_us = 2000, its limit, and the row fails as planted; no point of the nominal runs needed the second start.

**The sensitivity search read -9.95 dBm at tt, its upper bound, where the settle time at -10 dBm had been found.** Cause: the storage equation was stepped forward at 0.5 us, and near its resting point the limiter's draw rises by milliamperes over tens of millivolts, so the forward step oscillated about that point and the store looked as if it were falling at the end. Fix: each step is a linearised backward Euler step, and VOUT counts as held once the store comes to rest inside the window. Sensitivity is then -11.59 dBm at tt, -11.31 at ss_cold and -11.36 at ff_hot on the same runs, against the stretch aim of -14 dBm.
