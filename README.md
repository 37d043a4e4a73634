# Kitharv

Kitharv is a 915 MHz RF energy-harvesting power unit for passive RFID and wireless sensor-node chips, on SKY130 (sky130A). From -10 dBm of available RF power at a 50 ohm port it charges an off-chip 1 nF storage node VSTORE and regulates VOUT = 1.2 V at a 5 uA load. Its rectifier is a five-stage Dickson multiplier of diode-connected nfet_01v8 whose bodies are tied to the gate-drain node, each in its own p-well over a deep n-well tied to VSTORE: forward bias lowers the threshold, and reverse bias turns the body junction off. The LDO's pass gate follows the store's slope both ways through a feed-forward node, a replica of the pass device limits its current into a short, and READY is high only while VOUT lies inside its window.

```
 50-ohm port -- L-match (off-chip, Q 40) -- RFIN --> rectifier ------+--> VSTORE -- 1 nF off-chip
                                                     5 stages,        |
                                                     body to gate-    +--> limiter  (shunt across VSTORE)
                                                     drain, own       +--> bias     (beta multiplier, three sinks)
                                                     p-well           +--> por      (hysteretic comparator) --> EN
                        VREF 0.6 V (off-chip) ------------------------+--> ldo      (PMOS pass, 5T OTA, Miller, slope feed-forward) --> VOUT
                                                                                    (window comparators on FB) --> READY
```

## Results

The table below gives each row of the specification and of the project's own configuration with its limit and its worst figure over the corners that the row names. All figures come from run CI-12: `.ci/run` on a clean clone of commit 91523b9 on 2026-12-25, which exited 0 with SIGNOFF PASS for all five configurations (signoff/harvester.toml, rectifier.toml, limiter.toml, bias.toml and por.toml). In run CI-12 the limiter, bias and POR were simulated in every harvester bench as their merged extractions (Magic, capacitance only, each device's fingers as one instance; see Layout) and the rectifier as signoff's own extraction inside the well wrapper of R15; the LDO is a schematic. "Extracted" below names those four blocks where a bench holds them. The model's rows come from the model bench (see Model), which fits the Python model at each corner to runs of the extracted rectifier and the core.

| row | limit | worst figure | at | from |
|---|---|---|---|---|
| harvest_typical | 1.14..1.26 V | 1.1768..1.1854 V | tt | extracted rectifier, limiter, bias, POR; schematic LDO |
| efficiency | >= 15 % | 15.38 % (17.40 at tt, 17.79 at ff_hot) | ss_cold | extracted rectifier |
| surplus | > 0 uA | 2.03 uA (2.98 at tt) | ff_hot | extracted rectifier, limiter, bias, POR; schematic LDO |
| surplus_mismatch | > 0 uA | 2.19 uA, every one of 16 samples a figure | ss_cold, sample 13 | the same |
| regulation | 1.14..1.26 V | 1.1669..1.2280 V | ff_hot, from 1.9 V | the same |
| clamp | > 0 uA | 16289 uA | ss_cold | extracted rectifier and limiter |
| phase_margin | >= 45 deg | 80.5 deg | ff_hot, 0 uA | extracted bias; schematic LDO |
| quiescent | <= 5 uA | 3.26 uA | tt | extracted rectifier, limiter, bias, POR; schematic LDO |
| settling | <= 250 us at tt | 136.3 us (162.7 at ss_cold, 124.3 at ff_hot, printed) | tt | model |
| bias_startup | 0.9..1.1 | 0.9997 | ss_cold | extracted bias |
| model_agreement | <= 5 % | 1.56 % (0.54 at tt, 0.10 at ff_hot) | ss_cold | model against the extracted rectifier |
| sensitivity (stretch) | <= -14 dBm at tt | -11.50 dBm, missed (-11.17 at ss_cold, -11.22 at ff_hot) | tt | model |
| output_noise (stretch) | <= 150 uVrms | 108.5 uVrms, the divider's thermal noise added (see Noise) | ss_cold | schematic LDO, extracted bias; .noise estimate and the model's divider term |
| conventional_diode (comparison) | none | -21.6 % | tt | schematic, with the drawn rectifier's well areas and wire loads |
| limiter_onset | >= 1.5 V | 1.564 V (1.742 at ss_cold) | ff_hot | extracted limiter and bias |
| limiter_travel | <= 60 mV | 55.6 mV | ff_hot | the same |
| limiter_peak | <= 1.95 V | 1.832 V | ss_cold | the same |
| limiter_ripple | <= 10 mV | 3.02 mV | ss_cold | the same |
| limiter_loop | >= 45 deg | 50.7 deg, 1 uA to 2 mA | ss_cold | the same |
| limiter_peak_crossings | <= 1.95 V | 1.896 V | ff, 0 C | the same |
| limiter_onset_mismatch | >= 1.5 V, 3 sigma of 16 samples | 1.5330 V | ff_hot | the same |
| limiter_peak_mismatch | <= 1.95 V, 3 sigma of 16 samples | 1.9297 V | ff, 0 C | the same |
| limiter_travel_crossings | <= 60 mV | 55.6 mV | ff, 70 C | the same |
| ldo_line | >= 1.14 V | 1.183 V | ss_cold, from 1.9 V | schematic LDO, extracted bias |
| ldo_rise | 1.14..1.26 V | 1.1796..1.2538 V | ss_cold, 20 uA, 0.1 V/us | the same |
| ldo_load_step | 1.14..1.26 V | 1.1617..1.2547 V | ff_hot | the same |
| ldo_current_limit | 30..100 uA | 45.2..70.2 uA | ss_cold and ff_hot | the same |
| ldo_overload_recovery | 1.14..1.26 V | 1.1996..1.2014 V | ff_hot | the same |
| ldo_limit_margin | >= 45 deg | 86.8 deg | ff_hot | the same |
| ready_window | <= 2 us | 1.04 us (0.59 at best) | ss_cold | the same |
| ready_mismatch | 1 | 1 in 16 of 16 samples | tt | the same |
| ready_brownout | 1 | 1 | every corner | extracted limiter, bias, POR; schematic LDO |
| cold_start | 1.14..1.26 V | 1.1966..1.2013 V | ss_cold | the same |
| ready_start | 1 | 1 | every corner | the same |
| cold_start_restarts | 0 | 0 | every corner | the same |
| hot_start | <= 1.95 V | 1.845 V | ss_cold, 1 mA from 0 V | the same |
| bias_step | 0.9..1.1 | 0.9998 | ss_cold | extracted bias |
| por_release | <= 1.45 V | 1.393 V | ss_cold | extracted POR and bias |
| por_early | <= 0.3 V | 0.180 V | ss_cold | the same |
| por_release_mismatch | <= 1.45 V | 1.408 V over 16 samples | ss_cold, sample 8 | the same |
| por_gap | >= 60 mV | 112.8 mV | ff_hot | the same |
| ldo_start | <= 30 us | 24.0 us | tt | extracted rectifier, limiter, bias, POR; schematic LDO |
| ready_start_time | <= 30 us | 26.1 us | tt | the same |
| phase_margin_crossings | >= 45 deg | 80.5 deg | ff, 70 C, 1.9 V, 0 uA | schematic LDO, extracted bias |
| cold_start_crossings | 1.14..1.26 V | 1.1966..1.2009 V | ss, 0 C | extracted limiter, bias, POR; schematic LDO |
| ldo_untrimmed_low | >= 1.14 V | 1.1779 V | ss_cold | model: the LDO's runs less 3 sigma of mismatch |
| ldo_untrimmed_high | <= 1.26 V | 1.2197 V | ff_hot | model: the LDO's runs plus 3 sigma of mismatch |
| ldo_untrimmed_mismatch | 1.14..1.26 V, 3 sigma of 16 samples | 1.1850..1.2151 V | tt | schematic LDO, extracted bias |

The drawn blocks' own configurations passed in run CI-12: KLayout's and Magic's DRC with no error, LVS matched by netgen, capacitance extracted, and each one's row on its merged extraction at every corner (efficiency for the rectifier, limiter_onset for the limiter with the drawn bias, bias_startup, and por_release for the POR with the drawn bias).

In the startup bench at tt the POR released at 2.71 us, VOUT held its window from 24.0 us later, READY rose 26.1 us after release and stayed high, and VOUT ended at 1.1854 V within 1.1768..1.1854 V over the last 10 us (run CI-12). The start sink now runs until FB is about 23 mV below VREF, past detector X's threshold, so the start latch sets as the sink stops and VOUT is inside READY's window when the OTA takes over (design review R28; failure log, Run time). In run CI-10, before that change, VOUT sat at 1.149..1.154 V at the end of the same bench and READY never rose.

All six planted faults were caught in run CI-12. In signoff/harvester.toml: the Miller capacitor moved to ground fails ldo_load_step (1.063..1.373 V; the phase margin alone no longer shows it, since the capacitor from VOUT to the feed-forward node splits the poles too and leaves 62.7..70.0 deg on commit 651af1c, outside CI; failure log), the POR's outputs swapped leave the surplus row without a figure, and the coupling MIMs drawn with the hold MIMs' side (a slip that cuts the rectifier's current to about 0.59 of its value at tt through the fixed match) fail the settling row: the model, refitted to the faulty runs, prints its time limit of 2000 us because the store can no longer carry the LDO and its load after release (design review R17). In signoff/rectifier.toml: the deep n-well drawn one device short fails LVS, the n-well's taps left out fail Magic's DRC, and the deep n-well's tie to VSTORE cut in metal, which DRC and LVS cannot see (pending row dnwell_tie), fails the well wrapper's test.

The bulk-to-gate-drain connection gives 17.4 % end to end at tt where the same array with source-tied bodies gives -21.6 % (run CI-12; that array exists only as a schematic, with the drawn rectifier's well areas and extracted wire loads): with its body on the source, each device's body-drain junction conducts on every reverse half cycle and drains VSTORE. That comparison is reported and is no pass mark.

## Main function

The startup bench runs the whole harvester at tt, -10 dBm and 5 uA, with the rectifier, limiter, bias and POR extracted and the LDO on transistors, from VSTORE = 1.38 V with the stage nodes preset and the POR in reset (EN and ENB held), for 42 us. VOUT's lowest value is taken over the last 10 us of the run and its highest over everything after release; the bench also prints READY's rise after release, READY's state and VOUT at its end. In run CI-12 the POR released at 2.71 us, VOUT held its window from 24.0 us later, READY rose 26.1 us after release and was high at the end, VOUT stayed within 1.1768..1.1854 V over the last 10 us, and EN never fell again. The cold_start bench covers the same sequence at every corner from 0 V, with the rectifier replaced by a 10 uA DC feed: in run CI-12 VOUT stayed within 1.1966..1.2013 V over its last 10 us at every corner and temperature, READY rose 18.5 us (ff_hot) to 31.5 us (ss_cold) after release and was high at the end (row ready_start), and EN never fell again. The hot_start bench does the same at 100 uA and 1 mA with nothing forced: VSTORE peaked at 1.845 V at worst.

## Model

kitharv/model.py holds the harvester's model as equations in SI units, and the model bench (`python3 -m kitharv.model_bench`, a command bench of signoff/harvester.toml; `make model CORNER=tt`) fits it at each corner to that corner's own runs and prints its figures. It shares nothing between corners or runs. At each corner it runs, four at a time and one ngspice thread each: rect_eff on the extracted rectifier through the fixed match at 20 grid points (-16, -12, -8, -3 and +3 dBm into VSTORE held at 0.3, 1.0, 1.45 and 1.95 V) and at the held-out point, -10 dBm into 1.6 V; the core (limiter, bias, POR, LDO with 5 uA on VOUT) on a VSTORE ramp to 1.95 V and back, 1 ms each way (benches/model/core_ramp.sp); the LDO with its bias at nine operating points (1.45, 1.6, 1.9 V by 0, 5, 20 uA; benches/ldo_offset.sp); and, after the fit, the core on the 1 nF store from 0 V fed at the fitted rectifier current of the release point (benches/model/core_start.sp). Any failed run stops the bench with exit 1, except that a rectifier point whose start from the stage presets meets gear's step floor is run once more from its operating point (failure log, Model).

The rectifier is the Dickson chain of ten subthreshold diodes: Iout = Is (B0(a) exp(-V/(10 m Vt)) - 1) with a = k Vp/(n Vt), its RF conductance 2 N k (Is + Iout) B1(a)/B0(a)/Vp beside the input capacitance Cin, and Vp solved through the 50 ohm source, the series inductor with its loss and the pad. Cin is the mean parallel capacitance of the grid's runs at -12 and -8 dBm; Is, n, m and k are fitted to the 20 grid currents. The DC share takes its own ideality m because reverse bias raises each diode's threshold through its body (failure log, Model). The fit and its check at the held-out point, from run CI-12 (on the 68 nH inductor of the match; see Match):

| corner | Is (A) | n | m | k | Cin (fF) | held-out current, run (uA) | model (uA) | error (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 9.03e-11 | 1.66 | 1.78 | 0.954 | 342.2 | 10.878 | 10.936 | 0.54 |
| ss_cold | 4.99e-12 | 1.75 | 3.55 | 0.982 | 364.7 | 9.612 | 9.762 | 1.56 |
| ff_hot | 4.18e-10 | 1.43 | 1.16 | 0.922 | 318.2 | 11.117 | 11.128 | 0.10 |

The store charges as C dV/dt = Irect(P, V) - Icore(V), with the core's draw before release from the ramp's rising half and after release (5 uA load included) from its falling half, the POR's release and fall points and the LDO's dropout from the same ramp, and the LDO's start (its time and the charge it takes beyond the steady draw) from the start run. The equation is stepped by linearised backward Euler at 0.1 us (0.5 us in the sensitivity search). settle_us is the time from VSTORE = 0 until VOUT enters its window for good; when VOUT never settles it is the 2000 us limit. sensitivity_dbm is the least power, to 0.05 dB, at which VOUT settles and holds within 10 ms; clamp_v is where the fitted rectifier at +3 dBm meets the core's draw, so where the limiter holds the store. From run CI-12:

| corner | release (V) | fall (V) | LDO start (us) | start charge (pC) | settle (us) | sensitivity (dBm) | clamp at +3 dBm (V) |
|---|---|---|---|---|---|---|---|
| tt | 1.3914 | 1.2742 | 22.9 | 62.6 | 136.3 | -11.50 | 1.707 |
| ss_cold | 1.3930 | 1.2720 | 29.0 | 63.7 | 162.7 | -11.17 | 1.756 |
| ff_hot | 1.3900 | 1.2766 | 16.7 | 64.1 | 124.3 | -11.22 | 1.584 |

VOUT stays in its window down to the POR's fall point at every corner, so the dropout is the fall point. The sensitivity misses its -14 dBm stretch aim by about 2.5 dB: after release the rectifier must carry the 5 uA load and the core's 3.3 uA near 1.3..1.4 V, about 11 uW out of 40 uW available at -14 dBm, which asks for 28% end to end against the 17.4% that the rectifier gives at -10 dBm. Limits of the model: the grid starts at 0.3 V, so the first millivolts of a cold start use the fitted law below its data; the POR releases at 1.3914 V on the ramp's 2 mV/us and at about 1.40 V on the faster rise of a start; and the LDO's start time and charge come from one start fed at the release point's current, whatever the power.

The LDO's untrimmed error (design review R16) adds to the envelope of its nine operating points (systematic, line and load) three times the sigma of its mismatch, worked out from the kit's coefficients and the device sizes in the netlist: the input pair's threshold sigma (5.456 mV um over the square root of W L for nfet_01v8_lvt; four units against two) and the mirror's (5.856 mV um for pfet_01v8; four against two), at a gain of 2 to VOUT, 2.63 mV at the input; and the divider's ratio (4.64% um for res_xhigh_po; two units a side), 2.01 mV at VOUT. In all 5.64 mV, so 16.9 mV for 3 sigma, and VOUT untrimmed 1.1779..1.2197 V over the corners (run CI-12). The bench cannot draw mismatch itself (signoff runs a command bench at the nominal point), so the row ldo_untrimmed_mismatch checks it with 16 fixed-seed samples of ldo_offset at tt, where the kit varies every device together: 1.1850..1.2151 V at 3 sigma about the mean, a sigma of 5.02 mV against the model's 5.64 mV (run CI-12; 9.29 mV in run CI-10). The model's terms cover the input pair, mirror and divider only. The feed-forward's pair against its replica adds its own share (a mismatched part leaves a small standing sink from Y, whose copy returns to the gate only as exactly as its two mirrors match), which the model does not carry; in run CI-10 it made the samples read wider than the model, and with that pair's tail doubled and its sink halved to 1:10 of its diode (failure log, LDO) they now read narrower. ldo_offset now settles VOUT in a 100 us transient from EN instead of an operating point, which in 3 of 16 samples had landed on false states with the new devices (failure log).

## Layout

Four of the five blocks are drawn, each by one short Magic script with the kit's device generators (`make layout`; `make layout-png` redraws the PNGs in doc/), and each is signed off on its own: DRC in KLayout and Magic, LVS by netgen, and one row on its extracted netlist at every corner (signoff/rectifier.toml, limiter.toml, bias.toml, por.toml). The blocks' own configurations simulate all four extracted (capacitance only) and merged as below, and so do the harvester's benches for the limiter, bias and POR, with signoff's own extraction of the rectifier (below); the LDO is still its schematic, and the wire loads between the blocks stay in spice/power_core.spice until the top is drawn.

| block | script | size (um) | area (um2), signoff's figure in run CI-12 | matching |
|---|---|---|---|---|
| rectifier | layout/rectifier.tcl | 212.65 x 94.45 | 20085 | ten devices in a row, one p-well each over one deep n-well; RF trunk symmetric to the five coupling MIMs |
| limiter | layout/limiter.tcl | 96.05 x 117.65 | 11300 | each mirror's output split either side of its input device; the sense pair in two stacked rows; the shunt in five groups of 15 fingers with substrate taps between them |
| bias | layout/bias.tcl | 81.05 x 43.65 | 3538 | the four K devices two each side of the unit device, dummies at the ends, the three output sinks beside them in the same row; the resistor one snake away from the start-up branch |
| POR | layout/por.tcl | 132.76 x 81.19 | 10779 | input pair and mirror load each ABBA between dummies; the three divider legs as side-by-side snakes of one pitch with a grounded dummy at each end |

The resistors are drawn as snakes, which Magic extracts as one device each, and the limiter's shunt as 75 fingers of 2 um: res_xhigh_po is a behavioural subcircuit in ngspice that costs about a second of a cold_start run each, and Magic extracts every finger as its own device. With the POR's divider in 100 straight segments and the shunt in 150 fingers, the three blocks extracted made cold_start nine times slower than on their schematics (290 s against 30 s, design runs outside CI).

Magic's extraction gives each finger its own device, 165 transistors in the limiter for the 15 on its sheet (164 before the gate diode's second finger), and a bench's cost follows the count. The blocks' configurations therefore simulate the project's own netlist of each drawn block (the `extracted` keys in signoff/*.toml), build/merged/BLOCK.spice, which `make merged` writes from signoff's extraction with kitharv/merge_fingers.py. The fingers of one device (the same model, L, gate, bulk and pair of drain and source nets) become one instance of their summed width, with nf their count and their junction areas and perimeters summed; every extracted capacitor is kept, and shorted dummies, which carry no current, are left out. It is not m=, whose copies would share one mismatch draw: the kit scales mismatch with the whole width of one instance, so the merged device keeps the fingers' spread. signoff checks the merged netlist against the schematic, sizes included, and its capacitance against Magic's. The limiter goes from 165 transistors to 11, the bias from 25 to 16 and the POR from 22 to 14. The rectifier has one finger a device, so its merged netlist is Magic's line for line; signoff/rectifier.toml simulates it, but signoff/harvester.toml keeps signoff's own extraction of the rectifier. Its coupling_mim_side fault draws the coupling MIMs at the hold MIMs' size, a slip that LVS sees, and signoff extract writes no netlist for a layout that does not match its schematic: on a merged netlist the fault would stop in its build instead of reaching the settling row that it is planted for (design review R17).

`make merge-check` runs each block's own row at every corner on the merged netlists and on Magic's finger-by-finger ones, then the harvester's limiter rows on signoff/harvester.toml, where the limiter is merged, and on a copy that takes it finger by finger: limiter_loop at every corner and the two mismatch rows with their 16 samples (run folders in build/merge-check). Its result on commit 48ee4f0, outside CI, gives each corner in the order tt, ss_cold, ff_hot:

| block | row | merged | fingers | merged less fingers |
|---|---|---|---|---|
| rectifier | efficiency | 17.384, 15.541, 17.598 % | the same | 0 |
| bias | bias_startup | 0.99998, 0.99971, 0.99994 | the same | under 3e-6 |
| POR | por_release | 1.3918, 1.3928, 1.3898 V | the same | under 0.01 mV |
| limiter | limiter_onset | 1.6903, 1.7424, 1.5640 V | 1.6903, 1.7542, 1.5527 V | 0, -11.8, +11.3 mV |
| limiter | limiter_loop | 53.30, 50.73, 56.03 deg | 53.30, 54.06, 53.51 deg | 0, -3.3, +2.5 deg |
| limiter | limiter_onset_mismatch, low end of 3 sigma at ff_hot | 1.5330 V | 1.5127 V | +20.3 mV |
| limiter | limiter_peak_mismatch, high end of 3 sigma at fast and 0 C | 1.9297 V | 1.9317 V | -2.0 mV |

The rectifier, bias and POR agree to the digits printed, and the limiter at tt. At ss and ff the kit's binned model cards give one instance of nf fingers a different current from the same fingers drawn apart, while the continuous cards at tt give the same: in a probe deck one nfet_01v8 of W = 6 um, L = 0.5 um and nf = 3 drew 4.6% more than three of W = 2 um at ss and 4.2% less at ff (1.2% with 7.5 um fingers). The merged netlist reads the devices as the schematic does, with the layout's capacitance added. On the limiter's earlier sizes (commit e015982) two of the harvester's limiter rows missed on it, limiter_loop at ss_cold (39.9 deg) and limiter_peak_mismatch (1.9543 V), while both held finger by finger; the layout's load on GATE, COMPARE and CASCODE cost the loop about 9 deg. The gate diode now has two 2 um fingers (1:37.5 to the shunt) and the sense feed-forward capacitor 10 um a side, and the rows that `make merge-check` compares hold both ways (the table above; failure log, Run time). The mismatch rows' samples draw differently on the two netlists, which moves a 3-sigma figure of 16 samples by some millivolts.

Run CI-12 holds every limiter row, and every harvester row that the limiter's draw touches, on the limiter's merged extraction (Results).

![limiter layout](doc/limiter_layout.png) ![bias layout](doc/bias_layout.png) ![POR layout](doc/por_layout.png)

The rectifier is drawn by layout/rectifier.tcl (Magic, the kit's device generators; `make layout`): ten nfet_01v8 in their own isolated p-wells (2.11 x 12.10 um each, body tap on the gate-drain node) over one 205 x 16 um deep n-well tied to VSTORE through an n+ tap ring, the five 28 x 28 um coupling MIMs above on an RF trunk of metal5 with one via for each stage, the four 40 x 40 um hold MIMs below, and a substrate ring to GND; 212.65 x 94.45 um in all. doc/rectifier_layout.png shows it (`make layout-png`).

![rectifier layout](doc/rectifier_layout.png)

Magic's extraction (`make extract`, which runs `signoff extract`; read from build/extracted/rectifier.spice of run CI-8, the same as in run CI-5 and on commit b0cc957) gives 88.5 fF from RF to GND, most of it the coupling MIMs' bottom plates over the substrate, and 7.8 fF from N1 to VSTORE. It also counts the metal3 to metal4 overlap inside each MIM (about 76 fF on a coupling MIM and 144 fF on a hold MIM) on top of the MIM's model; taking those entries out moved the efficiency by 0.02 points or less in a scratch run made while the layout was drawn, so they stay. Magic gives the wells only linear capacitance (0.12 fF/um2 of p-well to the deep n-well, and of deep n-well to the substrate) and no junction diodes. spice/rectifier_wells.spice therefore adds the kit's junctions with the drawn areas and perimeters and takes Magic's linear terms out again with equal negative capacitors, so each well is counted once with the kit's voltage dependence (design review R15); tests/test_rectifier_wells.py checks the wrapper against the drawn GDS and the total well capacitance at N1 against the kit's junction.

## Use

Two commands cover the normal work:

```
make harvest        # netlists, then signoff run on signoff/harvester.toml
make test           # the pytest suite of the measurement, match and figure code
```

`make check` is the project's test command: netlists, the drawn blocks' layouts and their merged extractions (`make merged`), the pytest suite, then `signoff run` on every configuration in signoff/ (the harvester and the four drawn blocks), and it prints signoff/pending. `.ci/run` installs the Python packages of requirements.txt and runs it. `make sim BENCH=rect_eff CORNER=tt` runs one bench at one corner. `make match` redesigns the off-chip match (it writes benches/include/rf_port.spice), and `make match-tolerance` gives the efficiency at both ends of the inductor's tolerance. `make rise-slopes` runs ldo_rise over a range of the store's slopes (see the datasheet's input range). `make merge-check` compares the merged netlists with Magic's finger-by-finger ones (see Layout). These four run outside CI, with at most `JOBS` (2) simulations at once. `make crossings BENCH=rect_eff` runs one bench at each crossing corner of signoff/crossings/crossings.toml, outside CI; doc/crossings.md holds the table of every block's shortest bench there.

`make model CORNER=tt` runs the model bench at one corner. `make datasheet` runs the model, limiter_dc, ldo_loop and cold_start at the corners the datasheet plots and writes its curves (doc/*.png) with kitharv/plots.py. The leaves are xschem sheets, edited in xschem, each device with the reason for its size beside it; only the rectifier's regular array is typed out, by xschem/gen_rectifier.py with net labels (`make schematics`). The LDO's sheet places four sub-sheets, each with its symbol: the regulation core (ldo_core), the slope feed-forward (ldo_feedforward), the start with its done latch (ldo_start) and READY's window (ldo_ready). `make netlist` writes their SPICE with xschem, the LDO's sub-sheets into the LDO's own netlist.

The project needs `signoff`, the sign-off command installed on these machines, with ngspice, xschem, Magic, netgen, KLayout's Python module and the sky130A kit under PDK_ROOT. The last line that `signoff run` prints is its verdict; only SIGNOFF PASS is signed off. Rows not met yet and parts not built yet are listed, with their reasons, in signoff/pending.

## Match

The off-chip L-match is a series 68 nH inductor from the port with no shunt part at RFIN (the 0.1 pF pad stays), each part with a Q of 40. The inductor is a bought wire-wound part, so its value is taken from the E24 series and its grade is 2 %, the tightest commonly sold at this size. Every figure here takes it as a lumped 68 nH with its Q-40 loss, so 68 nH is its inductance at 915 MHz. A part's catalogue inductance is given at a lower frequency and rises toward its self-resonance, so the part is chosen by its inductance at 915 MHz: with more there the efficiency falls below 15 % at ss_cold (the tolerance table below) and, beyond about 10 % more, at tt (figures in the datasheet's Application circuit). `python3 -m kitharv.match` designed it on the extracted rectifier: each pass runs rect_eff through the present match at tt, ss_cold, ff_hot and the temperature crossings ss at 70 C and ff at 0 C, takes the rectifier's large-signal input impedance and conversion at each, finds the parts that maximise the lowest end-to-end efficiency over those corners and both ends of the inductor's tolerance, and then takes whichever of the two E24 values on either side of that inductor gives the higher lowest efficiency; a shunt part under 0.1 mS (17 fF or 1.7 uH) is left off. Its report (extracted rectifier, on the tree of commit c8d34df, outside CI) gives the table below at the nominal value; "to rectifier" is the share of the available power that reaches RFIN, after mismatch and the parts' loss, and "conversion" is the rectifier's DC output over what reaches it.

| corner | Zrect (ohm) | abs(Gamma) | mismatch loss (dB) | to rectifier (%) | conversion (%) | efficiency (%) |
|---|---|---|---|---|---|---|
| tt | 68.3 - 512.4j | 0.061 | 0.02 | 80.3 | 21.7 | 17.40 |
| ss_cold | 52.0 - 483.3j | 0.158 | 0.11 | 74.6 | 20.9 | 15.38 |
| ff_hot | 83.5 - 548.9j | 0.261 | 0.31 | 77.5 | 22.8 | 17.79 |
| ss, 70 C | 52.8 - 473.5j | 0.208 | 0.19 | 73.6 | 21.8 | 15.78 |
| ff, 0 C | 76.4 - 560.9j | 0.319 | 0.47 | 73.4 | 21.8 | 16.16 |

`make match-tolerance` runs rect_eff through `signoff sim` at each of those corners with the inductor at its nominal value and at both ends of its tolerance (the include's inductor_scale at 0.98, 1 and 1.02), and prints the efficiency of each run. The table below is its result on commit c8d34df (extracted rectifier, outside CI). The specification's efficiency limit of 15 % holds at the nominal value at every corner (15.38 % at ss_cold). At the tolerance's high end it does not hold at ss_cold (14.76 %) or at ss, 70 C (14.99 %), and that is reported here, not judged by a row.

| corner | 66.64 nH (-2 %) | 68.00 nH | 69.36 nH (+2 %) |
|---|---|---|---|
| tt | 17.17 | 17.40 | 17.40 |
| ss_cold | 15.75 | 15.38 | 14.76 |
| ff_hot | 16.99 | 17.79 | 18.34 |
| ss, 70 C | 16.35 | 15.78 | 14.99 |
| ff, 0 C | 15.12 | 16.16 | 16.93 |

The previous match, 67.6 nH (not a sold value), gave 15.52 % at ss_cold at its nominal value and 14.63 % at worst over the same tolerance, at ff, 0 C and its low end (the same runs with inductor_scale at 0.9722, 0.9941 and 1.016, on commit c8d34df, outside CI). 68 nH thus raises the lowest efficiency over the tolerance by 0.13 points and lowers the nominal one at ss_cold by 0.14 points. No other value does better. The slow corners lose efficiency as the inductor grows and ff at 0 C loses it as the inductor shrinks, so a 4 % window of inductance cannot sit on the best point of both. Interpolated from the table's slopes (not run), the best that any nominal value could give over a 2 % tolerance is about 14.9 %, near 67.7 nH. The design's own estimate of the lowest figure, 15.09 %, holds the rectifier's impedance and conversion fixed at each corner as the drive changes, so it reads the loss at the ends about 0.3 points low. The design also searches a shunt part at RFIN and finds none above 0.1 mS: the rectifier's input, about 4.5 kohm in parallel with 0.36 pF at ss_cold, sets the match's loaded Q near 9, and a shunt part would add its own loss without lowering it.

The new value changes every figure of the 915 MHz benches and of the model bench; the Results table and the datasheet's characteristics come from run CI-12, on the 68 nH match.

The rectifier was resized for one match (R14 in the design review), from sizing runs of rect_zin through `signoff sim` whose script was not committed; the figures beside the devices come from those runs. The lowest efficiency, 15.4 % at ss_cold, meets the row but not the 17 % that the review aimed at: ss_cold's conversion (20.9 %) is the lowest of the corners, and the match cannot add to it.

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

Trap at T/20 gives the same figures but is slower, so the bench runs at gear T/20. Gear's damping reads the rectifier current about 17% low at that step, which only makes the start harder: VOUT and the start time are the LDO's. At 946 s in run CI-12 (1259 s in run CI-10, 1236 s in run CI-8) it is still over its 15 minute budget (pending row startup_cpu, three attempts in the failure log).

The power core's step was taken apart with ngspice's own counters (`rusage all`) in copies of the surplus deck at tt on the merged netlists (commit 3e7525d, outside CI). The transient takes 35,011 points at 2.96 Newton iterations each and about 1.2 ms a point, 73% of it loading the devices, and the pseudo-transient operating point before it took 24% of the run in 10 ns steps (8% in the 50 ns steps that the core benches now take; failure log, Run time). With a part left out of a copy, the LDO (107 transistors and four res_xhigh_po) carries about 62% of a step, the bias, POR and limiter (45 transistors and eight res_xhigh_po in those copies) about 34%, and the rectifier alone 0.06 ms a point, 5%. A res_xhigh_po costs about 20 us a point, as much as three or four transistors (about 5.4 us each): with those eight replaced by plain resistors of their nominal value the bias, POR and limiter took 10.6 s of transient instead of 16.2 s. The LDO's transistors therefore dominate a step, then the resistors' behavioural bodies.

## Bench run times

Each run is one ngspice thread. The times below are the wall time of each run in run CI-12, from its run folders' files, with up to eight runs side by side on eight cores, so they are close to CPU time or above it. Run CI-12 took 1120 s of wall time in all (18.7 minutes, against the 30 minute aim), and its processes added up to 4584 s of CPU (user and system, from /usr/bin/time around `.ci/run`): 76.4 minutes, inside the 90 minute budget; on two cores that is about 40 minutes. Run CI-10 took 1449 s and 6364 s. The startup bench starts first (the locked rows list harvest_typical first) and set the length of the harvester's simulations (953 s); the fault reruns took 105 s after them. The CPU fell with the merged extractions (the limiter's 165 transistors simulate as 11), the pseudo-transient operating point in 50 ns steps in surplus, regulation, quiescent and brownout, and the shorted dummies left out of the merged bias and POR (failure log, Run time); the startup bench took 946 s against 1259 s, for a reason not isolated here, and the three new LDO benches added about 150 s.

| bench | time of one run |
|---|---|
| startup | 946 s (42 us of simulated time at gear T/20); over its 15 minute budget, pending |
| regulation | 163..181 s for each corner and start voltage |
| model | 78..92 s a corner, its own runs four at a time |
| surplus | 38..47 s, for the nominal run and each mismatch sample |
| cold_start | 24..27 s |
| ldo_rise | 17..19 s |
| brownout | 15..17 s |
| ldo_load_step, ldo_overload | 14..16 s |
| hot_start | 13..16 s |
| ready_window | 12..16 s, for each corner and each of its 16 samples |
| clamp, ldo_line | 8..10 s |
| ldo_offset | 6..7 s, for each of its 16 samples |
| quiescent, rect_eff, rect_conv | 5 s or less |
| limiter_dc, limiter_step, limiter_loop, por_ramp, ldo_noise, ldo_limit_loop, bias_start, ldo_loop | 3 s or less |

With the drawn limiter simulated extracted finger by finger (run CI-9, stopped before its end), surplus took 122..158 s a run, regulation 427..486 s and the startup bench more than 1600 s. Merged (see Layout), the limiter extracted costs what its schematic costs: in one run of each bench at tt (`signoff sim signoff/harvester.toml BENCH --corner tt --samples 0`, up to three runs side by side on a machine shared with other work, outside CI; ngspice's time from each run folder) surplus took 50 s with the limiter's schematic (commit e68d31e), 98 s with its fingers and 43 s merged (commit 3e7525d), regulation 165..166, 297..299 and 155..160 s, and clamp 10, 34 and 9 s, with the same figures on the schematic and the merged netlist to 0.01% (surplus 3.3006 and 3.3000 uA).

## Noise

The output noise is a .noise estimate from 100 Hz to 100 kHz (ldo_noise, schematic LDO, extracted bias). ngspice's res_xhigh_po body is a behavioural resistor and makes no noise, so only the divider's heads are in ngspice's figure: a one-resistor .noise run at 27 C, made outside CI while the LDO was sized and not committed, gave 1.5 nV/rtHz for 200 kohm where 4kTR gives 57.6 nV/rtHz. benches/ldo_noise_post.py therefore adds the divider's thermal noise with the model's equation: 4kT of the divider's Thevenin resistance at FB (each side two units of the kit's sheet resistance times L/W, 2000 ohm a square at typical, 2300 at high and 1700 at low), carried to VOUT by the closed loop's VOUT/VREF, which the .noise run gives as the ratio of its output and input-referred spectra. In run CI-12 the divider adds 112.7 nV/rtHz at 100 Hz at tt, 13.9 uVrms over the band at tt, 11.8 at ss_cold and 16.8 at ff_hot, and output_noise (the sum) is 104.4, 108.5 and 103.5 uVrms (120.8, 121.7 and 122.7 in run CI-10): the capacitor from VOUT to the feed-forward node narrows the loop's bandwidth at VOUT.

## Documents

doc/datasheet.md is the part's datasheet, with its curves and the changes from the 0.18 um design. doc/design_review.rst holds every design review's findings with the test or run that covers each; doc/failures.md holds each design failure with its cause and fix; doc/crossings.md holds the crossing table.
