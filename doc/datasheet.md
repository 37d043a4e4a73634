# Kitharv: 915 MHz RF energy-harvesting power unit, SKY130

Kitharv turns -10 dBm of 915 MHz power at a 50 ohm port into a regulated 1.2 V supply of 5 uA for passive RFID and sensor-node chips. A five-stage Dickson rectifier of diode-connected nfet_01v8, each with its body on its gate-drain node in its own p-well over a deep n-well, charges an off-chip 1 nF store. A shunt limiter clamps the store under the specification's 1.95 V, a beta-multiplier bias feeds the core, a power-on reset releases the LDO once the store can carry its start, and the LDO gives VOUT with a READY flag.

Every figure in this datasheet names its source: the Python model (kitharv/model.py, fitted per corner), a schematic simulation, or a simulation with extracted blocks (Magic, capacitance only). Figures without another run named come from run CI-12: `.ci/run` on a clean clone of commit 91523b9. The rectifier, limiter, bias and POR are drawn; the harvester's benches simulate all four extracted (the limiter, bias and POR with each device's fingers merged into one instance) and the LDO as its schematic.

## 1. Features

- Input -10 dBm at 915 MHz through an off-chip series inductor of 68 nH at 915 MHz, 2 %; efficiency into a 1.6 V store 15.38 % end to end at the worst corner (extracted rectifier), 17.40 % at tt. The part is chosen by its inductance at 915 MHz, not its catalogue value: with more inductance there the efficiency falls below 15 % at ss_cold, and at tt beyond about 10 % more (section 8).
- From cold to a regulated VOUT in 136.3 us at tt (model), 162.7 us at worst over the corners.
- VOUT 1.2 V at 5 uA, 1.1669..1.2280 V over the corners and the store's range (extracted rectifier, limiter, bias and POR; schematic LDO).
- VOUT held through a store rising at up to 100 mV/us (+3 dBm) and falling at 300 mV/us, and through load steps of 0..20 uA (schematic LDO).
- Quiescent current 3.26 uA at VSTORE = 1.6 V.
- Storage node resting at 1.584..1.756 V at +3 dBm at tt, ss_cold and ff_hot (model). It passes that while it charges and rests higher at fast and 0 C, so at ss_cold and at fast and 0 C it exceeds the 1.8 V rating of the core's devices (section 4); it stays under the specification's 1.95 V.
- READY at VOUT's level, high by the end of the start and low within 2 us of VOUT leaving 1.14..1.26 V either way, and as the store falls (schematic LDO).
- Output current limited to 45..70 uA into a short, under the rectifier's 100 uA at +3 dBm; VOUT returns to 1.2 V without overshoot once the short is removed (schematic LDO).
- Drawn rectifier, limiter, bias and POR, 45.7 thousand um2 together, no special devices beyond the isolated p-well and deep n-well.

## 2. Block diagram

```
 50-ohm port -- series L (off-chip) -- RFIN --> rectifier ------+--> VSTORE -- 1 nF off-chip
                                                5 stages,        |
                                                body to gate-    +--> limiter  (shunt across VSTORE)
                                                drain, own       +--> bias     (beta multiplier, three sinks)
                                                p-well           +--> por      (hysteretic comparator) --> EN
                   VREF 0.6 V (off-chip) ------------------------+--> ldo      (PMOS pass, 5T OTA, Miller) --> VOUT, READY
```

## 3. Pins

The harvester (spice/harvester.spice) has six pins.

| pin | direction | function |
|---|---|---|
| RFIN | input | RF input after the off-chip match; 0.1 pF pad |
| VSTORE | supply | storage node: the rectifier's output and the core's supply; 1 nF to GND off-chip |
| VREF | input | 0.6 V reference, fed through 10 kohm in every bench |
| VOUT | output | regulated 1.2 V, 100 pF on chip. The phase margin of section 5 is shown with nothing added on VOUT beyond those 100 pF; a load may add at most 500 pF (52.2 deg at worst, ff_hot, 0 uA), and 1 nF added takes it to 41.5 deg at ff_hot, below 45 deg (a copy of ldo_loop with the capacitance added on VOUT, not committed, at every corner and the phase_margin_crossings points, 0 and 20 uA; schematic LDO, extracted bias; commit 9a6d567, outside CI) |
| READY | output | high once the LDO's start is done while VOUT lies between its two thresholds (1.155..1.167 V and 1.236..1.248 V over the corners); low within 2 us of VOUT leaving 1.14..1.26 V (row ready_window); its high level is VOUT, so it drives the 1.2 V load's logic directly and never exceeds the load's supply |
| GND | supply | ground and substrate |

## 4. Absolute maximum ratings

The table gives the largest voltage that the harvester puts across its own devices at the highest input power of the specification, +3 dBm, with the limiter clamping the store, against the kit's rating of 1.8 V for its 1.8 V devices.

| quantity | figure | source |
|---|---|---|
| VSTORE at rest at +3 dBm, where the limiter takes the surplus | 1.707 V at tt, 1.756 V at ss_cold, 1.584 V at ff_hot | model: the fitted rectifier at +3 dBm against the core's draw on its VSTORE ramp (limiter, bias, POR, LDO with 5 uA), figure clamp_v |
| largest voltage across any core device | equal to VSTORE, whose peak in a start from 0 V fed at 100 uA (+3 dBm) is 1.801 V at ss_cold (1.749 V at tt, 1.621 V at ff_hot) and 1.857 V at fast and 0 C (res and cap low), where the store then rests at 1.819 V. The limiter's 1 uA onset at fast and 0 C is 1.800 V, at the rating (1.810 V in the crossing table, on the schematic limiter of commit d9e0c78), so the store rests above it there. The peaks at ss_cold and at fast and 0 C and that resting voltage are above the 1.8 V rating | the core's devices sit between VSTORE and GND. Peaks: hot_start at 100 uA (extracted limiter, bias, POR; schematic LDO), `signoff sim` at tt, ss_cold, ff_hot and the crossing ff_cold on commit 9a6d567, outside CI (at 1 mA, a field above +3 dBm, 1.845 V at ss_cold, run CI-12). Onset: limiter_dc at the crossing ff_cold on the merged limiter, commit 9a6d567, outside CI |
| largest voltage across a rectifier diode, VSTORE held at 1.95 V, +3 dBm | 1.169 V (ss_cold; 1.137 at tt, 1.110 at ff_hot) | clamp bench (extracted rectifier and limiter, run CI-12), figure vstress_v |
| kit rating of nfet_01v8, pfet_01v8 and their lvt forms | 1.8 V | sky130 device rating |

The store's voltage is set by the limiter, not by the input power: above the knee its current rises by a decade in about 15 mV, so +3 dBm (about 100 uA of rectifier current) lifts the store only some tens of millivolts above the 1 uA onset. The clamp row of the specification holds the store at 1.95 V and asks the limiter to sink more than the rectifier gives there; it does at every corner (16289 uA to spare at the worst corner, extracted rectifier and limiter, run CI-12). The 1.95 V of that row is a test condition above the rating. While the store charges at +3 dBm, at about 0.1 V/us into 1 nF, it passes its resting voltage before the limiter takes the current, so its peak, not its resting voltage, is the largest that the core sees.

## 5. Electrical characteristics

The table gives each row of the specification and the project's own main rows, with the limit, the worst figure over the corners the row names and where it falls. Corners: tt at 1.6 V and 27 C; ss_cold at 1.45 V and 0 C with resistors and capacitors high; ff_hot at 1.9 V and 70 C with them low; VSTORE is the corner's supply where a bench holds it.

| parameter | conditions | limit | worst figure | at | source |
|---|---|---|---|---|---|
| efficiency, end to end | -10 dBm into VSTORE held at 1.6 V, through the match | >= 15 % | 15.38 % (17.40 at tt, 17.79 at ff_hot) | ss_cold | extracted rectifier |
| surplus current | -10 dBm, VSTORE held at 1.5 V, 5 uA load: rectifier less the core's draw | > 0 uA | 2.03 uA (2.98 at tt) | ff_hot | extracted rectifier, limiter, bias, POR; schematic LDO |
| surplus in mismatch | the same, 16 fixed-seed samples | > 0 uA | 2.19 uA | ss_cold, sample 13 | the same |
| VOUT in regulation | -10 dBm, 5 uA, VSTORE starting at 1.45 V and 1.9 V | 1.14..1.26 V | 1.1669..1.2280 V | ff_hot, from 1.9 V | the same |
| VOUT through a start | -10 dBm, 5 uA, from just below release, last 10 us | 1.14..1.26 V | 1.1768..1.1854 V | tt | the same |
| LDO start after release | the same run | <= 30 us | 24.0 us (READY high 26.1 us after release) | tt | the same |
| READY at the end of a start | from 0 V at 10 uA, 300 us | high | high, 18.5..31.5 us after release | every corner | extracted limiter, bias, POR; schematic LDO |
| settling from cold | -10 dBm, 5 uA, VSTORE from 0 V, VOUT within 5 % | <= 250 us at tt | 136.3 us (162.7 at ss_cold, 124.3 at ff_hot) | tt | model |
| sensitivity (stretch) | least power that holds VOUT at 5 uA | <= -14 dBm | -11.50 dBm, missed | tt | model |
| model agreement | rectifier current at -10 dBm into 1.6 V, model against transistors | <= 5 % | 1.56 % | ss_cold | model, extracted rectifier |
| limiter sink at the clamp | +3 dBm, VSTORE held at 1.95 V: sink less rectifier current | > 0 uA | 16289 uA | ss_cold | extracted rectifier and limiter |
| limiter onset (1 uA) | VSTORE ramped | >= 1.5 V | 1.564 V (1.742 at ss_cold) | ff_hot | extracted limiter and bias |
| limiter onset in mismatch | 16 samples, 3 sigma | >= 1.5 V | 1.5330 V | ff_hot | the same |
| limiter travel, 1 uA to 2 mA | VSTORE ramped | <= 60 mV | 55.6 mV | ff_hot | the same |
| limiter loop | phase margin on the 1 nF store, 1 uA to 2 mA | >= 45 deg | 50.7 deg | ss_cold | the same |
| limiter step peak in mismatch | 1 mA step, 16 samples, 3 sigma | <= 1.95 V | 1.9297 V | ff, 0 C | the same |
| store's peak in a hard start | from 0 V at 100 uA and 1 mA | <= 1.95 V | 1.845 V | ss_cold, 1 mA | extracted limiter, bias, POR; schematic LDO |
| quiescent current | VSTORE = 1.6 V, no load | <= 5 uA | 3.26 uA | tt | extracted rectifier, limiter, bias, POR; schematic LDO |
| LDO phase margin | 0 and 20 uA of load, nothing added on VOUT (section 3) | >= 45 deg | 80.5 deg | ff_hot, 0 uA | schematic LDO, extracted bias |
| VOUT on a fast store fall | 300 mV in 1 us from 1.9 V, 5 uA | >= 1.14 V | 1.183 V | ss_cold | the same |
| VOUT on a rising store | 1.45 -> 1.75 V at 0.1 V/us and 10 mV/us, 0, 5, 20 uA | 1.14..1.26 V | 1.1796..1.2538 V | ss_cold, 20 uA | the same |
| VOUT on load steps | 0 -> 5 -> 20 -> 5 -> 0 uA, 1 us edges | 1.14..1.26 V | 1.1617..1.2547 V | ff_hot | the same |
| output current limit | 100 ohm short on VOUT, after 40 us | 30..100 uA | 45.2..70.2 uA | ss_cold, ff_hot | the same |
| VOUT after a short | peak once the 100 ohm short is removed, 5 uA | 1.14..1.26 V | 1.1996..1.2014 V | ff_hot | the same |
| current limit's loop | phase margin in the short | >= 45 deg | 86.8 deg | ff_hot | the same |
| VOUT untrimmed, model | LDO at 1.45..1.9 V and 0..20 uA, 3 sigma of mismatch | 1.14..1.26 V | 1.1779..1.2197 V | ss_cold, ff_hot | model |
| VOUT untrimmed, sampled | 1.6 V, 5 uA, 3 sigma of 16 samples | 1.14..1.26 V | 1.1850..1.2151 V | tt | schematic LDO, extracted bias |
| output noise (stretch) | 100 Hz to 100 kHz, divider's thermal noise added | <= 150 uVrms | 108.5 uVrms | ss_cold | schematic .noise estimate and the model's divider term |
| POR release | rising VSTORE | <= 1.45 V | 1.393 V (1.408 V over 16 samples at ss_cold) | ss_cold | extracted POR and bias |
| POR hysteresis | release to fall | >= 60 mV | 112.8 mV | ff_hot | the same |
| EN before the bias runs | VSTORE below 0.9 V | <= 0.3 V | 0.180 V | ss_cold | the same |
| READY response | VOUT driven out of its window either way | low within 2 us | 1.04 us | ss_cold | schematic LDO, extracted bias |
| READY in regulation | 16 samples | high | high in 16 of 16 | tt | the same |
| READY on a brown-out | VOUT out of its window as VSTORE falls | low | low at every corner | every corner | extracted limiter, bias, POR; schematic LDO |
| bias start | current after VSTORE ramps from 0 V, and after a 1 us step, over its forced point | 0.9..1.1 | 0.9997 | ss_cold | extracted bias |

READY's thresholds are not a bench's figure: a probe deck that sweeps FB at 0.1 mV/us (outside CI, not committed) reads them at VOUT = 1.155..1.167 V and 1.236..1.248 V over the three corners; the comparators' offset adds about 15 mV at 3 sigma by the kit's coefficients.

The model's figures come from the model bench, which simulates at each corner: the extracted rectifier through the fixed match at 20 points of -16..+3 dBm and 0.3..1.95 V plus the held-out point (-10 dBm into 1.6 V), the core on a VSTORE ramp of 1 ms each way with 5 uA on VOUT, the LDO's start on the 1 nF store fed at the fitted rectifier current of the release point, and nine LDO operating points. Its fitted parameters and its agreement at the held-out point are in the README (Model).

## 6. Input power range and transients

The store rises whenever the rectifier gives more than the core and the load draw, at the surplus over 1 nF. The table below gives the rectifier's current into a 1.45 V store at each power of the model's grid (the model bench's transistor runs on the extracted rectifier through the 68 nH match, run CI-12) and the slope that the surplus gives, with the core and a 5 uA load taking about 8.3 uA.

| power (dBm) | rectifier current into 1.45 V (uA) | store slope at 5 uA (mV/us) |
|---|---|---|
| -12 | 5.0..6.3 | none: below the draw |
| -8 | 16.1..18.4 | 8..10 |
| -3 | 41.3..45.3 | 33..37 |
| +3 | 102.5..109.6 | 94..101 |

The LDO follows a rising store through a feed-forward of the store's slope onto the pass gate (design review R19). VOUT stays within 1.14..1.26 V as the store rises from 1.45 V to 1.75 V at every slope tried up to 100 mV/us, at every corner and at 0, 5 and 20 uA: at most 1.2538 V, at ss_cold, 20 uA and 100 mV/us. The figures come from `make rise-slopes` on commit aaba4fd (ldo_rise at 10, 30, 45, 60, 75, 90 and 100 mV/us; schematic LDO, extracted bias, outside CI); the table gives VOUT's highest value at each corner and load at the slowest and the fastest of those slopes.

| load | tt, 10 / 100 mV/us | ss_cold, 10 / 100 mV/us | ff_hot, 10 / 100 mV/us |
|---|---|---|---|
| 0 uA | 1.2207 / 1.2512 V | 1.2209 / 1.2492 V | 1.2195 / 1.2510 V |
| 5 uA | 1.2194 / 1.2513 V | 1.2197 / 1.2502 V | 1.2174 / 1.2495 V |
| 20 uA | 1.2183 / 1.2499 V | 1.2196 / 1.2538 V | 1.2154 / 1.2461 V |

A store rising at 100 mV/us takes about 108 uA from the rectifier at 5 uA, which it gives near +3 dBm (the table above), the highest input power of the specification. VOUT therefore holds its window from the sensitivity (-11.50 dBm at tt, model) up to +3 dBm at every corner and load. Before the feed-forward pair's tail was doubled (run CI-10's LDO) it held only up to 60 mV/us, about +1 dBm (`make rise-slopes` on commit 3a6c3ea).

Load steps of 0 -> 5 -> 20 -> 5 -> 0 uA with 1 us edges keep VOUT within 1.1617..1.2547 V at every corner (row ldo_load_step, run CI-12). An undershoot now gives the pass gate one limited charge instead of a held pull-down, so the arriving load no longer carries VOUT over its window (design review R29). A short on VOUT draws 45.2..70.2 uA over the corners through the pass device's current limit, and once it is removed VOUT returns to 1.1996..1.2014 V without overshoot (rows ldo_current_limit and ldo_overload_recovery). READY stays high through the load steps while VOUT is inside its thresholds, and falls during the short.

## 7. Typical characteristics

The curves below were drawn by `make datasheet`: the efficiency and rectifier-current curves on commit b82cd48, on the 68 nH match of section 8 and the circuits that it shares with run CI-12 (extracted rectifier), and the start-up, loop and limiter curves on commit aaba4fd, on the repaired LDO and the merged limiter (run folders under build/datasheet, named in each PNG's comment; outside CI). The target ran to its end both times. In the second run ldo_loop gave no margin at one point that no row and no curve uses (tt, 70 C, 1.9 V, 20 uA), where its operating point is false; the target lists such a point and goes on (failure log, LDO).

The efficiency of the rectifier through the match, with the store held at 1.45 V, against available power; points are transistor runs of the model bench on the extracted rectifier, lines are the fitted model of the same corner.

![efficiency](efficiency.png)

The rectifier's output current against the store's voltage at tt, at each power of the model's grid; the cross is the held-out point.

![rectifier current](rect_current.png)

VSTORE and VOUT through a start from 0 V at tt, with the rectifier replaced by a 10 uA DC feed (cold_start, extracted limiter, bias and POR, schematic LDO). The start sink carries VOUT to about 1.18 V, READY rises 25 us after release and VOUT settles at 1.20 V. Just after release VOUT dips below ground: to -14 mV in this run, and to -23.4 mV, 1.4 us after release, in the startup bench at 915 MHz with the extracted rectifier (run CI-12). It comes as the start pulls the pass gate down: the Miller capacitor couples that edge to VOUT before the pass device conducts (the design review's reading of the waveform; no run isolates it). A load on VOUT sees that negative swing of some tens of millivolts for about 2 us while READY is still low, so it must hold its logic in reset until READY rises; no junction of the load conducts at that level.

![start-up](startup.png)

The LDO's loop gain and phase at tt, ss_cold and ff_hot with 0 and 20 uA of external load (ldo_loop, schematic LDO, extracted bias). The least phase margin over the corners is 80.5 deg.

![LDO loop](ldo_loop.png)

The limiter's shunt current against VSTORE at tt, ss_cold and ff_hot (limiter_dc, merged extraction of the drawn limiter, extracted bias).

![limiter I-V](limiter_iv.png)

## 8. Application circuit

The harvester needs three parts off chip and a reference.

| part | value | note |
|---|---|---|
| series inductor, port to RFIN | 68 nH at 915 MHz, 2 %, wire-wound, Q 40 at 915 MHz (9.77 ohm) | chosen by `python3 -m kitharv.match` (E24 values as the inductance at 915 MHz) for the largest lowest efficiency over tt, ss_cold, ff_hot, ss at 70 C and ff at 0 C and both ends of its tolerance; no shunt part is needed. A part's catalogue inductance is given at a lower frequency and rises toward its self-resonance, so choose it by its inductance at 915 MHz: with more there the efficiency falls below 15 % at ss_cold, and at tt beyond about 10 % more (below) |
| storage capacitor, VSTORE to GND | 1 nF, ESR 0.1 ohm, ESL 1 nH | sets the start time: about 1.4 nC before the POR releases |
| VREF | 0.6 V through 10 kohm | the same at every corner |

At 68 nH the end-to-end efficiency at -10 dBm into a 1.6 V store is 15.38 % at worst (ss_cold) and 17.40 % at tt. Over its 2 % tolerance it spans 14.76 % (ss_cold, 69.36 nH) to 18.34 % (ff_hot, 69.36 nH), so the specification's 15 % is met at 68 nH and missed by up to 0.24 points at the slow corners' high end. These figures come from `make match-tolerance` on commit c8d34df (extracted rectifier, outside CI), whose table is in the README (Match). With 5 % more inductance at 915 MHz the efficiency is 16.96 % at tt and 13.39 % at ss_cold, with 10 % more 15.24 % and 10.11 %, and with 12 % more 14.25 % and 8.49 % (rect_eff at inductor_scale 1.05, 1.10 and 1.12 on commit 9a6d567, extracted rectifier, outside CI); the characteristics of section 5 come from run CI-12 on the same 68 nH match.

```
 antenna 50 ohm ---[ 68 nH 2% ]--+--- RFIN    Kitharv    VOUT ----- load (5 uA)
                                 |                       READY ---- load's reset
                              (pad 0.1 pF)               VSTORE --+
                                                                  = 1 nF
 0.6 V ---[ 10 k ]-------------------- VREF             GND ------+--- GND
```

## 9. Layout

Four blocks are drawn with the kit's device generators, each by one Magic script, and each is clean in KLayout's and Magic's DRC and matches its schematic in netgen (signoff/rectifier.toml, limiter.toml, bias.toml, por.toml; run CI-12). The LDO is not drawn yet. Pads and ESD are the chip's, not this IP's.

| block | size (um) | area (um2), signoff's figure in run CI-12 | drawn |
|---|---|---|---|
| rectifier | 212.65 x 94.45 | 20085 | ten nfet_01v8 of one 10 um finger at 0.15 um, each in its own isolated p-well (2.11 x 12.10 um) over one deep n-well tied to VSTORE; five 28 x 28 um coupling MIMs (about 1.6 pF) above on a metal5 RF trunk, four 40 x 40 um hold MIMs (about 3.2 pF) below; a grounded substrate ring |
| limiter | 96.05 x 117.65 | 11300 | the sense pair in two stacked rows, each mirror split either side of its input device, the shunt in five groups of 15 fingers with substrate taps between them, VSTORE and GND straps in metal2 and metal3 for 2 mA |
| bias | 81.05 x 43.65 | 3538 | the four K devices two each side of the unit device with dummies, the output sinks beside them in the same row, the resistor as one snake |
| POR | 132.76 x 81.19 | 10779 | input pair and mirror load ABBA between dummies, the divider's three legs as side-by-side snakes of one pitch with a grounded dummy at each end |

![rectifier layout](rectifier_layout.png)

![limiter layout](limiter_layout.png) ![bias layout](bias_layout.png) ![POR layout](por_layout.png)

## 10. Usable storage window

The table gives, at each corner, the points that bound the store's working range: the POR's release and fall, the lowest store at which VOUT stays in its window, and the limiter's 1 uA onset and 2 mA point, against the 1.9 V top of the store's specified range.

| corner | POR fall (V) | VOUT in window down to (V) | POR release (V) | limiter 1 uA (V) | limiter 2 mA (V) | store at +3 dBm (V) |
|---|---|---|---|---|---|---|
| tt | 1.274 | 1.274 | 1.391 | 1.690 | 1.739 | 1.707 |
| ss_cold | 1.272 | 1.272 | 1.393 | 1.742 | 1.785 | 1.756 |
| ff_hot | 1.277 | 1.277 | 1.390 | 1.564 | 1.620 | 1.584 |

The POR's points and the dropout are from the model bench's ramp (1 ms each way; the POR's release on a faster rise is 1.393 V at worst in por_ramp), the limiter's from limiter_dc (merged extraction of the drawn limiter) and the store at +3 dBm from the model, all in run CI-12. Every limiter point sits below 1.9 V, so the store never reaches the top of its specified range: the usable window is 1.28 V to 1.56..1.74 V.

The store works between the POR's fall and the limiter's knee. Below the fall point the LDO is off; above the onset the limiter takes the surplus, so the store rests a few tens of millivolts above it while the rectifier gives more than the load needs. At ff_hot the knee sits lowest, and the usable range is narrowest there.

## 11. Changes from the 0.18 um design

Kitharv takes its diode from the 0.18 um CMOS RF energy harvester for wireless sensor networks published in The Scientific World Journal (its section 2: the bulk tied to the gate-drain node lowers the threshold in forward bias and the leakage in reverse) and its system from the same paper (section 5: a matching network, five stages, a limiter near 2 V, 1.1 V and 1.8 V LDOs and a POR). Four things changed on SKY130, each for a reason that a figure of this project supports.

**Device rating.** The 0.18 um design limits its store to about 2 V and feeds regulators from 1.8..2.1 V. SKY130's 1.8 V devices are rated at 1.8 V, so the limiter here starts at 1.564..1.742 V over the corners (limiter_dc, merged extraction, run CI-12) and the store rests at 1.584..1.756 V at +3 dBm (model). The store still passes the rating: it peaks at 1.801 V at ss_cold and 1.857 V at fast and 0 C while it charges at +3 dBm, and at fast and 0 C the limiter's onset is 1.800 V and the store rests at 1.819 V (hot_start at 100 uA and limiter_dc, commit 9a6d567, outside CI; section 4). The LDO gives 1.2 V from as low as the POR's fall point (1.272..1.277 V).

**Well isolation.** The bulk-to-gate-drain diode needs each device's body on its own node. In SKY130 an nfet's body is the p-substrate unless it sits in an isolated p-well over a deep n-well, so each diode has its own p-well and the deep n-well is tied to VSTORE, the highest node, so that every p-well junction stays reverse biased except at the RF peaks near the output. The same array with source-tied bodies converts -21.6 % against 17.38 % at tt (row conventional_diode, schematic of that array with the drawn rectifier's well areas): with the body on the source, each device's body-drain junction conducts on every reverse half cycle and drains the store. The paper reports about 50% more efficiency than conventional diodes once the input amplitude passes 400 mV (its section 3). Both are comparisons, not pass marks.

**Stage capacitance.** The 0.18 um design uses 8.15 pF a stage (its section 3). Here the coupling capacitors are about 1.6 pF and the hold capacitors about 3.2 pF: the input capacitance at RFIN, not the ripple, sets what a fixed off-chip match can pass over the corners (design review R14), and with the rectifier's input capacitance at 318..365 fF over the corners (model bench, -12 and -8 dBm, run CI-12) a single series inductor serves every corner with no shunt part (efficiency 15.38 % at worst). The coupling capacitors still dominate their nodes: the model's fitted coupling ratio k, the share of the RFIN swing that reaches a pumped node, is 0.92..0.98 (run CI-12).

**Clamp level.** The 0.18 um design clamps its store near 2 V; here the store rests at 1.584..1.756 V at +3 dBm (model, run CI-12) and peaks at up to 1.857 V while it charges (hot_start at 100 uA at fast and 0 C, commit 9a6d567, outside CI; section 4), above the 1.8 V rating and under the specification's 1.95 V. The limiter is set by two long PMOS against a bias-current sink with a gain stage on the shunt, so its knee sits between the surplus row's need at ff_hot (no current at 1.5 V: onset 1.564 V) and the clamp row's at ss_cold (more than the rectifier's current at 1.95 V). Its travel from 1 uA to 2 mA is 55.6 mV at worst (row limiter_travel, run CI-12).
