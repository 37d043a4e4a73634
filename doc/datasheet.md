# Kitharv: 915 MHz RF energy-harvesting power unit, SKY130

Kitharv turns -10 dBm of 915 MHz power at a 50 ohm port into a regulated 1.2 V supply of 5 uA for passive RFID and sensor-node chips. A five-stage Dickson rectifier of diode-connected nfet_01v8, each with its body on its gate-drain node in its own p-well over a deep n-well, charges an off-chip 1 nF store. A shunt limiter holds the store below the devices' rating, a beta-multiplier bias feeds the core, a power-on reset releases the LDO once the store can carry its start, and the LDO gives VOUT with a READY flag.

Every figure in this datasheet names its source: the Python model (kitharv/model.py, fitted per corner), a schematic simulation, or a simulation with the extracted rectifier (Magic, capacitance only). Figures without another run named come from run CI-8: `.ci/run` on a clean clone of commit 0fa5b95. The rectifier is drawn; the limiter, bias, POR and LDO are schematics.

## 1. Features

- Input -10 dBm at 915 MHz through an off-chip series inductor; efficiency into a 1.6 V store 15.54 % end to end at the worst corner (extracted rectifier), 17.38 % at tt.
- From cold to a regulated VOUT in 136.9 us at tt (model), 162.5 us at worst over the corners.
- VOUT 1.2 V at 5 uA, 1.1666..1.2211 V over the corners and the store's range (extracted rectifier, schematic core).
- Quiescent current 2.76 uA at VSTORE = 1.6 V (schematic).
- Storage node held at 1.745 V at most at +3 dBm (model), below the 1.8 V rating of the core's devices.
- READY low whenever VOUT is out of 1.14..1.26 V as the store falls (row ready_brownout, schematic).
- Rectifier 212.65 x 94.45 um on SKY130, no special devices beyond the isolated p-well and deep n-well.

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
| VOUT | output | regulated 1.2 V, 100 pF on chip |
| READY | output | high while VOUT is in its window; a logic level on VSTORE |
| GND | supply | ground and substrate |

## 4. Absolute maximum ratings

The table gives the largest voltage that the harvester puts across its own devices at the highest input power of the specification, +3 dBm, with the limiter clamping the store, against the kit's rating of 1.8 V for its 1.8 V devices.

| quantity | figure | source |
|---|---|---|
| VSTORE where the limiter holds the store at +3 dBm | 1.706 V at tt, 1.745 V at ss_cold, 1.592 V at ff_hot | model: the fitted rectifier at +3 dBm against the core's draw on its VSTORE ramp (limiter, bias, POR, LDO with 5 uA), figure clamp_v |
| largest voltage across any core device | equal to VSTORE: at most 1.745 V | the core's devices sit between VSTORE and GND |
| largest voltage across a rectifier diode, VSTORE held at 1.95 V, +3 dBm | 1.169 V (ss_cold; 1.137 at tt, 1.111 at ff_hot) | clamp bench (extracted rectifier), figure vstress_v |
| kit rating of nfet_01v8, pfet_01v8 and their lvt forms | 1.8 V | sky130 device rating |

The store's voltage is set by the limiter, not by the input power: above the knee its current rises by a decade in about 15 mV, so +3 dBm (about 100 uA of rectifier current) lifts the store only some tens of millivolts above the 1 uA onset. The clamp row of the specification holds the store at 1.95 V and asks the limiter to sink more than the rectifier gives there; it does at every corner (9305 uA to spare at the worst corner, extracted rectifier). The 1.95 V of that row is a test condition above the rating; in use the store stays at the resting voltage of the table.

## 5. Electrical characteristics

The table gives each row of the specification and the project's own main rows, with the limit, the worst figure over the corners the row names and where it falls. Corners: tt at 1.6 V and 27 C; ss_cold at 1.45 V and 0 C with resistors and capacitors high; ff_hot at 1.9 V and 70 C with them low; VSTORE is the corner's supply where a bench holds it.

| parameter | conditions | limit | worst figure | at | source |
|---|---|---|---|---|---|
| efficiency, end to end | -10 dBm into VSTORE held at 1.6 V, through the match | >= 15 % | 15.54 % (17.38 at tt, 17.60 at ff_hot) | ss_cold | extracted rectifier |
| surplus current | -10 dBm, VSTORE held at 1.5 V, 5 uA load: rectifier less the core's draw | > 0 uA | 2.76 uA (3.50 at tt) | ss_cold | extracted rectifier, schematic core |
| surplus in mismatch | the same, 16 fixed-seed samples | > 0 uA | 2.69 uA | ss_cold, sample 5 | extracted rectifier, schematic core |
| VOUT in regulation | -10 dBm, 5 uA, VSTORE starting at 1.45 V and 1.9 V | 1.14..1.26 V | 1.1666..1.2211 V | ff_hot, from 1.9 V | extracted rectifier, schematic core |
| VOUT through a start | -10 dBm, 5 uA, from just below release, last 10 us | 1.14..1.26 V | 1.1913..1.1991 V | tt | extracted rectifier, schematic core |
| LDO start after release | the same run | <= 30 us | 25.7 us | tt | extracted rectifier, schematic core |
| settling from cold | -10 dBm, 5 uA, VSTORE from 0 V, VOUT within 5 % | <= 250 us at tt | 136.9 us (162.5 at ss_cold, 125.2 at ff_hot) | tt | model |
| sensitivity (stretch) | least power that holds VOUT at 5 uA | <= -14 dBm | -11.59 dBm, missed | tt | model |
| model agreement | rectifier current at -10 dBm into 1.6 V, model against transistors | <= 5 % | 1.45 % | ss_cold | model, extracted rectifier |
| limiter sink at the clamp | +3 dBm, VSTORE held at 1.95 V: sink less rectifier current | > 0 uA | 9305 uA | ss_cold | extracted rectifier, schematic core |
| limiter onset (1 uA) | VSTORE ramped | >= 1.5 V | 1.574 V (1.734 at ss_cold) | ff_hot | schematic |
| limiter travel, 1 uA to 2 mA | VSTORE ramped | <= 60 mV | 52.8 mV | ff_hot | schematic |
| quiescent current | VSTORE = 1.6 V, no load | <= 5 uA | 2.76 uA | tt | schematic |
| LDO phase margin | 0 and 20 uA of load | >= 45 deg | 72.2 deg | ff_hot, 0 uA | schematic |
| VOUT on a fast store fall | 300 mV in 1 us from 1.9 V, 5 uA | >= 1.14 V | 1.183 V | tt | schematic |
| VOUT untrimmed, model | LDO at 1.45..1.9 V and 0..20 uA, 3 sigma of mismatch | 1.14..1.26 V | 1.1789..1.2177 V | ss_cold, ff_hot | model |
| VOUT untrimmed, sampled | 1.6 V, 5 uA, 3 sigma of 16 samples | 1.14..1.26 V | 1.1810..1.2167 V | tt | schematic |
| output noise (stretch) | 100 Hz to 100 kHz, divider's thermal noise added | <= 150 uVrms | 144.4 uVrms | ff_hot | schematic .noise estimate and the model's divider term |
| POR release | rising VSTORE | <= 1.45 V | 1.387 V (1.404 V over 16 samples at ss_cold) | tt | schematic |
| POR hysteresis | release to fall | >= 60 mV | 106.8 mV | ff_hot | schematic |
| READY | VOUT out of its window as VSTORE falls | low | low at every corner | every corner | schematic |
| bias start | current after VSTORE ramps from 0 V, over its forced point | 0.9..1.1 | 0.9997 | ss_cold | schematic |

The model's figures come from the model bench, which simulates at each corner: the extracted rectifier through the fixed match at 20 points of -16..+3 dBm and 0.3..1.95 V plus the held-out point (-10 dBm into 1.6 V), the core on a VSTORE ramp of 1 ms each way with 5 uA on VOUT, the LDO's start on the 1 nF store fed at the fitted rectifier current of the release point, and nine LDO operating points. Its fitted parameters and its agreement at the held-out point are in the README (Model).

## 6. Typical characteristics

The curves below were drawn by `make datasheet` on commit b668280, outside CI (run folders under build/datasheet, named in each PNG's comment); the circuits and benches behind them are those of run CI-8.

The efficiency of the rectifier through the match, with the store held at 1.45 V, against available power; points are transistor runs of the model bench on the extracted rectifier, lines are the fitted model of the same corner.

![efficiency](efficiency.png)

The rectifier's output current against the store's voltage at tt, at each power of the model's grid; the cross is the held-out point.

![rectifier current](rect_current.png)

VSTORE and VOUT through a start from 0 V at tt, with the rectifier replaced by a 10 uA DC feed (cold_start, schematic). Just after release VOUT dips below ground: to -23 mV in this run, and to -32.7 mV, 1.8 us after release, in the startup bench at 915 MHz with the extracted rectifier (run CI-8). It comes as the start pulls the pass gate down: the Miller capacitor couples that edge to VOUT before the pass device conducts (the design review's reading of the waveform; no run isolates it). A load on VOUT sees that negative swing of some tens of millivolts for about 2 us while READY is still low, so it must hold its logic in reset until READY rises; no junction of the load conducts at that level.

![start-up](startup.png)

The LDO's loop gain and phase at tt, ss_cold and ff_hot with 0 and 20 uA of external load (ldo_loop, schematic). The least phase margin over the corners is 72.2 deg.

![LDO loop](ldo_loop.png)

The limiter's shunt current against VSTORE at tt, ss_cold and ff_hot (limiter_dc, schematic).

![limiter I-V](limiter_iv.png)

## 7. Application circuit

The harvester needs three parts off chip and a reference.

| part | value | note |
|---|---|---|
| series inductor, port to RFIN | 67.6 nH, Q 40 at 915 MHz (9.72 ohm) | chosen by `python3 -m kitharv.match` for the largest lowest efficiency over tt, ss_cold, ff_hot, ss at 70 C and ff at 0 C; no shunt part is needed |
| storage capacitor, VSTORE to GND | 1 nF, ESR 0.1 ohm, ESL 1 nH | sets the start time: about 1.4 nC before the POR releases |
| VREF | 0.6 V through 10 kohm | the same at every corner |

```
 antenna 50 ohm ---[ 67.6 nH ]---+--- RFIN    Kitharv    VOUT ----- load (5 uA)
                                 |                       READY ---- load's reset
                              (pad 0.1 pF)               VSTORE --+
                                                                  = 1 nF
 0.6 V ---[ 10 k ]-------------------- VREF             GND ------+--- GND
```

## 8. Layout of the rectifier

The rectifier is drawn by layout/rectifier.tcl: ten nfet_01v8 of one 10 um finger at 0.15 um, each in its own isolated p-well (2.11 x 12.10 um) over one deep n-well tied to VSTORE, five 28 x 28 um coupling MIMs (about 1.6 pF) above on a metal5 RF trunk, four 40 x 40 um hold MIMs (about 3.2 pF) below, and a grounded substrate ring, 212.65 x 94.45 um in all. It is DRC clean in KLayout and Magic and matches its schematic in netgen (signoff/rectifier.toml, run CI-8).

![rectifier layout](rectifier_layout.png)

## 9. Usable storage window

The table gives, at each corner, the points that bound the store's working range: the POR's release and fall, the lowest store at which VOUT stays in its window, and the limiter's 1 uA onset and 2 mA point, against the 1.9 V top of the store's specified range.

| corner | POR fall (V) | VOUT in window down to (V) | POR release (V) | limiter 1 uA (V) | limiter 2 mA (V) | store at +3 dBm (V) |
|---|---|---|---|---|---|---|
| tt | 1.278 | 1.278 | 1.387 | 1.691 | 1.736 | 1.706 |
| ss_cold | 1.277 | 1.277 | 1.387 | 1.734 | 1.775 | 1.745 |
| ff_hot | 1.279 | 1.279 | 1.386 | 1.574 | 1.626 | 1.592 |

The POR's points and the dropout are from the model bench's ramp (1 ms each way; the POR's release on a faster rise is 1.387 V at worst in por_ramp), the limiter's from limiter_dc (schematic) and the store at +3 dBm from the model, all in run CI-8. Every limiter point sits below 1.9 V, so the store never reaches the top of its specified range: the usable window is 1.28 V to 1.57..1.73 V.

The store works between the POR's fall and the limiter's knee. Below the fall point the LDO is off; above the onset the limiter takes the surplus, so the store rests a few tens of millivolts above it while the rectifier gives more than the load needs. At ff_hot the knee sits lowest, and the usable range is narrowest there.

## 10. Changes from the 0.18 um design

Kitharv takes its diode from the 0.18 um CMOS RF energy harvester for wireless sensor networks published in The Scientific World Journal (its section 2: the bulk tied to the gate-drain node lowers the threshold in forward bias and the leakage in reverse) and its system from the same paper (section 5: a matching network, five stages, a limiter near 2 V, 1.1 V and 1.8 V LDOs and a POR). Four things changed on SKY130, each for a reason that a figure of this project supports.

**Device rating.** The 0.18 um design limits its store to about 2 V and feeds regulators from 1.8..2.1 V. SKY130's 1.8 V devices are rated at 1.8 V, so the limiter here starts at 1.574..1.734 V over the corners (limiter_dc, schematic) and holds the store at 1.745 V at most at +3 dBm (model), and the LDO gives 1.2 V from as low as the POR's fall point (1.277..1.279 V).

**Well isolation.** The bulk-to-gate-drain diode needs each device's body on its own node. In SKY130 an nfet's body is the p-substrate unless it sits in an isolated p-well over a deep n-well, so each diode has its own p-well and the deep n-well is tied to VSTORE, the highest node, so that every p-well junction stays reverse biased except at the RF peaks near the output. The same array with source-tied bodies converts -21.6 % against 17.38 % at tt (row conventional_diode, schematic of that array with the drawn rectifier's well areas): with the body on the source, each device's body-drain junction conducts on every reverse half cycle and drains the store. The paper reports about 50% more efficiency than conventional diodes once the input amplitude passes 400 mV (its section 3). Both are comparisons, not pass marks.

**Stage capacitance.** The 0.18 um design uses 8.15 pF a stage (its section 3). Here the coupling capacitors are about 1.6 pF and the hold capacitors about 3.2 pF: the input capacitance at RFIN, not the ripple, sets what a fixed off-chip match can pass over the corners (design review R14), and with the rectifier's input capacitance at 318..365 fF over the corners (model bench, -12 and -8 dBm, run CI-8) a single series inductor serves every corner with no shunt part (efficiency 15.54 % at worst). The coupling capacitors still dominate their nodes: the model's fitted coupling ratio k, the share of the RFIN swing that reaches a pumped node, is 0.92..0.98 (run CI-8).

**Clamp level.** The 0.18 um design clamps its store near 2 V; here the store rests at 1.59..1.745 V at +3 dBm (model), under the 1.8 V rating. The limiter is set by two long PMOS against a bias-current sink with a gain stage on the shunt, so its knee sits between the surplus row's need at ff_hot (no current at 1.5 V: onset 1.574 V) and the clamp row's at ss_cold (more than the rectifier's current at 1.95 V). Its travel from 1 uA to 2 mA is 52.8 mV at worst (row limiter_travel).
