# Kitharv

Kitharv is a 915 MHz RF energy-harvesting power unit for passive RFID and wireless sensor-node chips, on SKY130 (sky130A). From -10 dBm of available RF power at a 50 ohm port it charges an off-chip 1 nF storage node VSTORE and regulates VOUT = 1.2 V at a 5 uA load. Its rectifier is a five-stage Dickson multiplier of diode-connected nfet_01v8 whose bodies are tied to the gate-drain node, each in its own p-well over a deep n-well tied to VSTORE: forward bias lowers the threshold, and reverse bias turns the body junction off.

```
 50-ohm port -- L-match (off-chip, Q 40) -- RFIN --> rectifier ------+--> VSTORE -- 1 nF off-chip
                                                     5 stages,        |
                                                     body to gate-    +--> limiter  (shunt across VSTORE)
                                                     drain, own       +--> bias     (beta multiplier, three sinks)
                                                     p-well           +--> por      (hysteretic comparator) --> EN
                        VREF 0.6 V (off-chip) ------------------------+--> ldo      (PMOS pass, 5T OTA, Miller) --> VOUT, READY
```

## Results

The table below gives each row of the specification and of the project's own configuration with its limit and its worst figure over the corners that the row names. All figures come from run CI-8: `.ci/run` on a clean clone of commit 0fa5b95 on 2026-12-24, which ended SIGNOFF PASS for signoff/harvester.toml and for signoff/rectifier.toml, and exited 0. The rectifier is drawn: every bench that holds it simulates its extraction (Magic, capacitance only) inside the well wrapper of R15. The limiter, bias, POR and LDO are schematics. The model's rows come from the model bench (see Model), which fits the Python model at each corner to runs of the extracted rectifier and the schematic core.

| row | limit | worst figure | at | from |
|---|---|---|---|---|
| efficiency | >= 15 % | 15.54 % (17.38 at tt, 17.60 at ff_hot) | ss_cold | extracted rectifier |
| surplus | > 0 uA | 2.76 uA (3.50 at tt) | ss_cold | extracted rectifier, schematic core |
| surplus_mismatch | > 0 uA | 2.69 uA, every one of 16 samples a figure | ss_cold, sample 5 | extracted rectifier, schematic core |
| regulation | 1.14..1.26 V | 1.1666..1.2211 V | ff_hot, from 1.9 V | extracted rectifier, schematic core |
| clamp | > 0 uA | 9305 uA | ss_cold | extracted rectifier, schematic core |
| phase_margin | >= 45 deg | 72.2 deg | ff_hot, 0 uA | schematic |
| quiescent | <= 5 uA | 2.76 uA | tt | schematic |
| harvest_typical | 1.14..1.26 V | 1.1913..1.1991 V | tt | extracted rectifier, schematic core |
| bias_startup | 0.9..1.1 | 0.9997 | ss_cold | schematic |
| settling | <= 250 us at tt | 136.9 us (162.5 at ss_cold, 125.2 at ff_hot, printed) | tt | model |
| model_agreement | <= 5 % | 1.45 % (0.47 at tt, 0.06 at ff_hot) | ss_cold | model against the extracted rectifier |
| sensitivity (stretch) | <= -14 dBm at tt | -11.59 dBm, missed (-11.31 at ss_cold, -11.41 at ff_hot) | tt | model |
| output_noise (stretch) | <= 150 uVrms | 144.4 uVrms, the divider's thermal noise added (see Noise) | ff_hot | schematic, .noise estimate and the model's divider term |
| conventional_diode (comparison) | none | -21.6 % | tt | schematic, with the drawn rectifier's well areas and wire loads |
| limiter_onset | >= 1.5 V | 1.574 V (1.734 at ss_cold) | ff_hot | schematic |
| limiter_travel | <= 60 mV | 52.8 mV (40.9 at ss_cold) | ff_hot | schematic |
| limiter_peak | <= 1.95 V | 1.849 V | ss_cold | schematic |
| limiter_ripple | <= 10 mV | 1.58 mV | ss_cold | schematic |
| limiter_loop | >= 45 deg | 56.2 deg, 1 uA to 2 mA | ss_cold | schematic |
| limiter_peak_crossings | <= 1.95 V | 1.937 V | ff, 0 C | schematic |
| limiter_travel_crossings | <= 60 mV | 52.8 mV | ff, 70 C | schematic |
| ldo_line | >= 1.14 V | 1.183 V | tt | schematic |
| ready_brownout | 1 | 1 | every corner | schematic |
| cold_start | 1.14..1.26 V | 1.1982..1.2013 V | ss_cold, ff_hot | schematic |
| cold_start_crossings | 1.14..1.26 V | 1.2034 V | ss, 70 C | schematic |
| cold_start_restarts | 0 | 0 | every corner | schematic |
| por_release | <= 1.45 V | 1.387 V | tt | schematic |
| por_release_mismatch | <= 1.45 V | 1.404 V over 16 samples | ss_cold, sample 15 | schematic |
| por_gap | >= 60 mV | 106.8 mV | ff_hot | schematic |
| ldo_start | <= 30 us | 25.7 us | tt | extracted rectifier, schematic core |
| phase_margin_crossings | >= 45 deg | 68.9 deg | ff, 0 C, 1.45 V, 0 uA | schematic |
| ldo_untrimmed_low | >= 1.14 V | 1.1789 V | ss_cold | model: the LDO's runs less 3 sigma of mismatch |
| ldo_untrimmed_high | <= 1.26 V | 1.2177 V | ff_hot | model: the LDO's runs plus 3 sigma of mismatch |
| ldo_untrimmed_mismatch | 1.14..1.26 V, 3 sigma of 16 samples | 1.1810..1.2167 V | tt | schematic |

The drawn rectifier's own configuration, signoff/rectifier.toml, passed in run CI-8: KLayout's and Magic's DRC with no error, LVS matched by netgen, capacitance extracted, and its efficiency row on the extracted netlist at every corner (the same figures as the first row).

All six planted faults were caught in run CI-8. In signoff/harvester.toml: the Miller capacitor moved to ground fails phase_margin, the POR's outputs swapped leave the surplus row without a figure, and the coupling MIMs drawn with the hold MIMs' side (a slip that cuts the rectifier's current to about 0.59 of its value at tt through the fixed match) fail the settling row: the model, refitted to the faulty runs, prints its time limit of 2000 us because the store can no longer carry the LDO and its load after release (design review R17). In signoff/rectifier.toml: the deep n-well drawn one device short fails LVS, the n-well's taps left out fail Magic's DRC, and the deep n-well's tie to VSTORE cut in metal, which DRC and LVS cannot see (pending row dnwell_tie), fails the well wrapper's test.

The bulk-to-gate-drain connection gives 17.4 % end to end at tt where the same array with source-tied bodies gives -21.6 % (run CI-8; that array exists only as a schematic, with the drawn rectifier's well areas and extracted wire loads): with its body on the source, each device's body-drain junction conducts on every reverse half cycle and drains VSTORE. That comparison is reported and is no pass mark.

## Main function

The startup bench runs the whole harvester at tt, -10 dBm and 5 uA, with the rectifier extracted and the power core on transistors, from VSTORE = 1.38 V with the stage nodes preset and the POR in reset, for 42 us. VOUT's lowest value is taken over the last 10 us of the run and its highest over everything after release. In run CI-8 the POR released at 1.5 us, VOUT held its window from 25.7 us later, it stayed within 1.191..1.199 V over the last 10 us, its highest value after release was 1.199 V, and EN never fell again. The cold_start bench covers the same sequence at every corner from 0 V, with the rectifier replaced by a 10 uA DC feed: in run CI-8 VOUT stayed within 1.1982..1.2013 V after release at every corner, and EN never fell again.

## Model

kitharv/model.py holds the harvester's model as equations in SI units, and the model bench (`python3 -m kitharv.model_bench`, a command bench of signoff/harvester.toml; `make model CORNER=tt`) fits it at each corner to that corner's own runs and prints its figures. It shares nothing between corners or runs. At each corner it runs, four at a time and one ngspice thread each: rect_eff on the extracted rectifier through the fixed match at 20 grid points (-16, -12, -8, -3 and +3 dBm into VSTORE held at 0.3, 1.0, 1.45 and 1.95 V) and at the held-out point, -10 dBm into 1.6 V; the core (limiter, bias, POR, LDO with 5 uA on VOUT) on a VSTORE ramp to 1.95 V and back, 1 ms each way (benches/model/core_ramp.sp); the LDO with its bias at nine operating points (1.45, 1.6, 1.9 V by 0, 5, 20 uA; benches/ldo_offset.sp); and, after the fit, the core on the 1 nF store from 0 V fed at the fitted rectifier current of the release point (benches/model/core_start.sp). Any failed run stops the bench with exit 1.

The rectifier is the Dickson chain of ten subthreshold diodes: Iout = Is (B0(a) exp(-V/(10 m Vt)) - 1) with a = k Vp/(n Vt), its RF conductance 2 N k (Is + Iout) B1(a)/B0(a)/Vp beside the input capacitance Cin, and Vp solved through the 50 ohm source, the series inductor with its loss and the pad. Cin is the mean parallel capacitance of the grid's runs at -12 and -8 dBm; Is, n, m and k are fitted to the 20 grid currents. The DC share takes its own ideality m because reverse bias raises each diode's threshold through its body (failure log, Model). The fit and its check at the held-out point, from run CI-8:

| corner | Is (A) | n | m | k | Cin (fF) | held-out current, run (uA) | model (uA) | error (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 8.55e-11 | 1.64 | 1.69 | 0.951 | 342.2 | 10.865 | 10.916 | 0.47 |
| ss_cold | 5.57e-12 | 1.75 | 3.30 | 0.979 | 364.8 | 9.713 | 9.854 | 1.45 |
| ff_hot | 4.11e-10 | 1.42 | 1.13 | 0.919 | 318.1 | 10.999 | 11.006 | 0.06 |

The store charges as C dV/dt = Irect(P, V) - Icore(V), with the core's draw before release from the ramp's rising half and after release (5 uA load included) from its falling half, the POR's release and fall points and the LDO's dropout from the same ramp, and the LDO's start (its time and the charge it takes beyond the steady draw) from the start run. The equation is stepped by linearised backward Euler at 0.1 us (0.5 us in the sensitivity search). settle_us is the time from VSTORE = 0 until VOUT enters its window for good; when VOUT never settles it is the 2000 us limit. sensitivity_dbm is the least power, to 0.05 dB, at which VOUT settles and holds within 10 ms; clamp_v is where the fitted rectifier at +3 dBm meets the core's draw, so where the limiter holds the store. From run CI-8:

| corner | release (V) | fall (V) | LDO start (us) | start charge (pC) | settle (us) | sensitivity (dBm) | clamp at +3 dBm (V) |
|---|---|---|---|---|---|---|---|
| tt | 1.3866 | 1.2781 | 24.5 | 34.8 | 136.9 | -11.59 | 1.706 |
| ss_cold | 1.3871 | 1.2770 | 31.4 | 26.5 | 162.5 | -11.31 | 1.745 |
| ff_hot | 1.3862 | 1.2793 | 17.7 | 42.9 | 125.2 | -11.41 | 1.592 |

VOUT stays in its window down to the POR's fall point at every corner, so the dropout is the fall point. The sensitivity misses its -14 dBm stretch aim by about 2.5 dB: after release the rectifier must carry the 5 uA load and the core's 2.5 uA near 1.3..1.4 V, about 10 uW out of 40 uW available at -14 dBm, which asks for 24% end to end against the 17.4% that the rectifier gives at -10 dBm. Limits of the model: the grid starts at 0.3 V, so the first millivolts of a cold start use the fitted law below its data; the POR releases at 1.3866 V on the ramp's 2 mV/us and at about 1.40 V on the faster rise of a start; and the LDO's start time and charge come from one start fed at the release point's current, whatever the power.

The LDO's untrimmed error (design review R16) adds to the envelope of its nine operating points (systematic, line and load) three times the sigma of its mismatch, worked out from the kit's coefficients and the device sizes in the netlist: the input pair's threshold sigma (5.456 mV um over the square root of W L for nfet_01v8_lvt; four units against two) and the mirror's (5.856 mV um for pfet_01v8; four against two), at a gain of 2 to VOUT, 2.63 mV at the input; and the divider's ratio (4.64% um for res_xhigh_po; two units a side), 2.01 mV at VOUT. In all 5.64 mV, so 16.9 mV for 3 sigma, and VOUT untrimmed 1.1789..1.2177 V over the corners (run CI-8). The bench cannot draw mismatch itself (signoff runs a command bench at the nominal point), so the row ldo_untrimmed_mismatch checks it with 16 fixed-seed samples of ldo_offset at tt, where the kit varies the pair, the mirror and the divider's bodies together: 1.1810..1.2167 V at 3 sigma about the mean, a sigma of 5.95 mV against the model's 5.64 mV (run CI-8). In run CI-8 seven of the 16 samples, and five of the model's 27 LDO points (all at 20 uA), reached their operating point only through gmin stepping after the direct iteration gave up, which elsewhere in this project has landed on false states. Each of those twelve decks, run on by hand outside CI for 300 us of transient from its operating point, kept VOUT within 1 uV with READY high, so they are the regulating state.

## Layout

The rectifier is drawn by layout/rectifier.tcl (Magic, the kit's device generators; `make layout`): ten nfet_01v8 in their own isolated p-wells (2.11 x 12.10 um each, body tap on the gate-drain node) over one 205 x 16 um deep n-well tied to VSTORE through an n+ tap ring, the five 28 x 28 um coupling MIMs above on an RF trunk of metal5 with one via for each stage, the four 40 x 40 um hold MIMs below, and a substrate ring to GND; 212.65 x 94.45 um in all. doc/rectifier_layout.png shows it (`make layout-png`).

![rectifier layout](doc/rectifier_layout.png)

Magic's extraction (`make extract`, which runs `signoff extract`; read from build/extracted/rectifier.spice of run CI-8, the same as in run CI-5 and on commit b0cc957) gives 88.5 fF from RF to GND, most of it the coupling MIMs' bottom plates over the substrate, and 7.8 fF from N1 to VSTORE. It also counts the metal3 to metal4 overlap inside each MIM (about 76 fF on a coupling MIM and 144 fF on a hold MIM) on top of the MIM's model; taking those entries out moved the efficiency by 0.02 points or less in a scratch run made while the layout was drawn, so they stay. Magic gives the wells only linear capacitance (0.12 fF/um2 of p-well to the deep n-well, and of deep n-well to the substrate) and no junction diodes. spice/rectifier_wells.spice therefore adds the kit's junctions with the drawn areas and perimeters and takes Magic's linear terms out again with equal negative capacitors, so each well is counted once with the kit's voltage dependence (design review R15); tests/test_rectifier_wells.py checks the wrapper against the drawn GDS and the total well capacitance at N1 against the kit's junction.

## Use

Two commands cover the normal work:

```
make harvest        # netlists, then signoff run on signoff/harvester.toml
make test           # the pytest suite of the measurement, match and figure code
```

`make check` is the project's test command: netlists, the rectifier's layout and extraction, the pytest suite, then `signoff run` on every configuration in signoff/ (the harvester and the drawn rectifier), and it prints signoff/pending. `.ci/run` installs the Python packages of requirements.txt and runs it. `make sim BENCH=rect_eff CORNER=tt` runs one bench at one corner, and `make match` redesigns the off-chip match (it writes benches/include/rf_port.spice). `make crossings BENCH=rect_eff` runs one bench at each crossing corner of signoff/crossings/crossings.toml, outside CI; doc/crossings.md holds the table of every block's shortest bench there.

`make model CORNER=tt` runs the model bench at one corner. `make datasheet` runs the model, limiter_dc, ldo_loop and cold_start at the corners the datasheet plots and writes its curves (doc/*.png) with kitharv/plots.py. The leaves are xschem sheets: the bias, POR and LDO sheets are typed out with their wires by xschem/gen_bias.py, gen_por.py and gen_ldo.py from device tables that carry each size's reason (`make schematics`), the rectifier's regular array by gen_rectifier.py with net labels, and the limiter sheet is kept by hand. `make netlist` writes their SPICE with xschem.

The project needs `signoff`, the sign-off command installed on these machines, with ngspice, xschem, Magic, netgen, KLayout's Python module and the sky130A kit under PDK_ROOT. The last line that `signoff run` prints is its verdict; only SIGNOFF PASS is signed off. Rows not met yet and parts not built yet are listed, with their reasons, in signoff/pending.

## Match

The off-chip L-match is a series 67.6 nH inductor from the port with no shunt part at RFIN (the 0.1 pF pad stays), each part with a Q of 40. `python3 -m kitharv.match` designed it on the extracted rectifier: each pass runs rect_eff through the present match at tt, ss_cold, ff_hot and the temperature crossings ss at 70 C and ff at 0 C, takes the rectifier's large-signal input impedance and conversion at each, and chooses the parts that maximise the lowest end-to-end efficiency; a shunt part under 0.1 mS (17 fF or 1.7 uH) is left off. Its report (extracted rectifier, commit b0cc957, outside CI) gives the table below; "to rectifier" is the share of the available power that reaches RFIN, after mismatch and the parts' loss, and "conversion" is the rectifier's DC output over what reaches it.

| corner | Zrect (ohm) | abs(Gamma) | mismatch loss (dB) | to rectifier (%) | conversion (%) | efficiency (%) |
|---|---|---|---|---|---|---|
| tt | 68.2 - 512.4j | 0.084 | 0.03 | 80.1 | 21.7 | 17.38 |
| ss_cold | 52.5 - 483.1j | 0.138 | 0.08 | 75.3 | 20.9 | 15.53 |
| ff_hot | 82.8 - 549.3j | 0.282 | 0.36 | 76.5 | 22.8 | 17.59 |
| ss, 70 C | 53.4 - 473.2j | 0.185 | 0.15 | 74.6 | 21.7 | 15.98 |
| ff, 0 C | 75.4 - 561.5j | 0.342 | 0.54 | 72.1 | 21.8 | 15.90 |

The rectifier was resized for one match (R14 in the design review), from sizing runs of rect_zin through `signoff sim` whose script was not committed; the figures beside the devices come from those runs. The lowest efficiency, 15.5% at ss_cold, meets the row but not the 17% that the review aimed at: ss_cold's conversion (20.9%) is the lowest of the corners, and the match cannot add to it.

## Time step and method

At 915 MHz the integration method matters as much as the step. The table below was run with `signoff sim` on copies of the benches that differ only in method and maximum step, on commit 2c6796b (schematic, before the rectifier was resized), outside CI.

| bench, corner | gear T/200 | gear T/50 | gear T/30 | trap T/50 | trap T/30 | trap T/20 | trap T/15 |
|---|---|---|---|---|---|---|---|
| rect_eff, tt: eff_pct | 16.51 | 16.58 | 16.11 | 17.59 | 15.16 | 16.52 | 17.05 |
| rect_eff, tt: drift between two 100-cycle windows (%) | 0.01 | 0.01 | 0.01 | 6.6 | -12.0 | -2.8 | 0.02 |
| surplus, tt: irect_ua | 10.317 | 10.364 | | | 9.474 | 10.323 | |
| surplus, tt: run time (s) | 178 | 47 | | | 31 | 22 | |

Trap drifts and scatters by up to 8% at every step tried, so every 915 MHz bench stays on gear. rect_eff, rect_conv, rect_zin, surplus and clamp take T/50, where the rectifier current is the figure. regulation takes T/30, where VOUT is the figure and a rectifier current 2.4% low is on the safe side. The clamp bench's table at ss_cold was run at the corner's 1.45 V instead of the row's 1.95 V and is not used.

The power core sets the cost of a step. A 100-cycle run of the surplus deck at tt took 1.13 ms a step, at 2.95 Newton iterations a step, and 73% of it was device evaluation, so the startup bench's cost follows from its length and step. It starts at 1.38 V, just below release, and runs 42 us: release, at most the 30 us that the ldo_start row allows, and the 10 us over which VOUT is judged. Its method and step were chosen from three single runs at tt, outside CI, with other runs beside them:

| startup, tt | gear T/30 | trap T/20 | gear T/20 |
|---|---|---|---|
| run | CI-2 (commit d08f59e, schematic) | commit 44d7ef4, schematic | commit b0cc957, extracted rectifier |
| VOUT over the last 10 us (V) | 1.218..1.229 | 1.2179..1.2290 | 1.2171..1.2266 |
| LDO start after release (us) | 25.1 | 24.9 | 25.3 |
| run time (s) | 1754 | 2340 | 1258 |

Trap at T/20 gives the same figures but is slower, so the bench runs at gear T/20. Gear's damping reads the rectifier current about 17% low at that step, which only makes the start harder: VOUT and the start time are the LDO's. At 1236 s in run CI-8 (1342 s in run CI-7, 1294 s in run CI-5) it is still over its 15 minute budget (pending row startup_cpu, three attempts in the failure log).

## Bench run times

Each run is one ngspice thread. The times below are the wall time of each run in run CI-8, from its run folders' files, with up to eight runs side by side on eight cores, so they are close to CPU time or above it. Run CI-8 took 1611 s of wall time in all (26.9 minutes, against the 30 minute aim), and its processes added up to 4581 s of CPU (user and system, from /usr/bin/time around `.ci/run`): 76.3 minutes, against the 90 minute budget that lets CI land on two cores. Run CI-7 of the same benches (commit a575155) took 1725 s and 5070 s, so the spread between runs on this machine is some minutes. signoff starts the runs in the order of the locked rows, so the startup bench began about four minutes in, behind the surplus samples and the regulation runs, and set the length of the harvester's simulations (1452 s); the fault reruns took 121 s after them.

| bench | time of one run |
|---|---|
| startup | 1236 s (42 us of simulated time at gear T/20); over its 15 minute budget, pending |
| regulation | 199..224 s for each corner and start voltage |
| surplus | 51..62 s, for the nominal run and each mismatch sample |
| model | 53..63 s a corner, its own runs four at a time (about 130 s of CPU) |
| brownout | 29..30 s |
| quiescent | 27 s |
| cold_start | 23..26 s |
| clamp | 11 s |
| ldo_line | 9..10 s |
| rect_eff, rect_conv | 3..5 s |
| limiter_loop, limiter_dc, por_ramp, limiter_step, ldo_noise, ldo_offset, bias_start, ldo_loop | 4 s or less |

## Noise

The output noise is a .noise estimate from 100 Hz to 100 kHz (ldo_noise, schematic). ngspice's res_xhigh_po body is a behavioural resistor and makes no noise, so only the divider's heads are in ngspice's figure: a one-resistor .noise run at 27 C, made outside CI while the LDO was sized and not committed, gave 1.5 nV/rtHz for 200 kohm where 4kTR gives 57.6 nV/rtHz. benches/ldo_noise_post.py therefore adds the divider's thermal noise with the model's equation: 4kT of the divider's Thevenin resistance at FB (each side two units of the kit's sheet resistance times L/W, 2000 ohm a square at typical, 2300 at high and 1700 at low), carried to VOUT by the closed loop's VOUT/VREF, which the .noise run gives as the ratio of its output and input-referred spectra. In run CI-8 the divider adds 112.7 nV/rtHz at 100 Hz at tt, 14.2 uVrms over the band at tt, 12.1 at ss_cold and 17.2 at ff_hot, and output_noise (the sum) is 138.3, 134.8 and 144.4 uVrms; ngspice's figure alone was 137.5, 134.3 and 143.3 uVrms.

## Documents

doc/datasheet.md is the part's datasheet, with its curves and the changes from the 0.18 um design. doc/design_review.rst holds every design review's findings with the test or run that covers each; doc/failures.md holds each design failure with its cause and fix; doc/crossings.md holds the crossing table.
