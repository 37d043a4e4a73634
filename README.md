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

The table below gives each row of the specification and of the project's own configuration with its limit and its worst figure over the corners that the row names. Every figure is from a schematic simulation (junction areas from the kit's symbols, estimated wire loads, the rectifier's well junctions with estimated areas); nothing is drawn or extracted yet, and the Python model does not exist yet. All figures come from run CI-2: `.ci/run` on a clean clone of commit d08f59e on 2026-12-24, whose `signoff run signoff/harvester.toml` ended SIGNOFF FAIL on the regulation row alone: its run at ss_cold from 1.9 V was void (an overflow inside res_xhigh_po during gmin stepping). The regulation bench then took the pseudo-transient operating point of surplus, and its figures here come from `signoff sim` of regulation at tt, ss_cold and ff_hot on that deck, outside CI; the landed commit differs from d08f59e by that deck and by documents.

| row | limit | worst figure | at | from |
|---|---|---|---|---|
| efficiency | >= 15 % | 15.65 % (17.27 at tt, 17.62 at ff_hot) | ss_cold | schematic |
| surplus | > 0 uA | 2.73 uA (3.40 at tt, 2.82 at ss_cold) | ff_hot | schematic |
| surplus_mismatch | > 0 uA | 2.73 uA, every one of 16 samples a figure | ss_cold | schematic |
| regulation | 1.14..1.26 V | 1.176..1.222 V (single runs after the fix below) | ff_hot, from 1.9 V | schematic |
| clamp | > 0 uA | 5185 uA | ss_cold | schematic |
| phase_margin | >= 45 deg | 72.2 deg | ff_hot, 0 uA | schematic |
| quiescent | <= 5 uA | 2.79 uA | tt | schematic |
| harvest_typical | 1.14..1.26 V | 1.192..1.200 V (signoff sim of commit 2bfdae6 outside CI, after the start fix; 1.218..1.229 V in run CI-2) | tt | schematic |
| bias_startup | 0.9..1.1 | 0.9997 | ss_cold | schematic |
| settling, model_agreement, sensitivity | | model not built; pending | | |
| output_noise (stretch) | <= 150 uVrms | 143.3 uVrms (see Noise) | ff_hot | schematic, .noise estimate |
| conventional_diode (comparison) | none | -18.7 % | tt | schematic |
| limiter_onset | >= 1.5 V | 1.587 V | ff_hot | schematic |
| limiter_travel | <= 60 mV | 146 mV (75 at ss_cold); missed, pending | ff_hot | schematic |
| limiter_peak | <= 1.95 V | 1.901 V | ss_cold | schematic |
| limiter_ripple | <= 10 mV | 3.2 mV | ss_cold | schematic |
| ldo_line | >= 1.14 V | 1.183 V | tt | schematic |
| ready_brownout | 1 | 1 | every corner | schematic |
| cold_start | 1.14..1.26 V | 1.187..1.212 V (signoff sim of commit 2bfdae6 outside CI, after the start fix under Design failures, LDO, corners; 1.188..1.304 V in run CI-2) | ss_cold, ff_hot | schematic |
| cold_start_restarts | 0 | 0 | every corner | schematic |
| por_release | <= 1.45 V | 1.387 V | tt, ss_cold | schematic |
| por_release_mismatch | <= 1.45 V | 1.404 V over 16 samples | ss_cold | schematic |
| por_gap | >= 60 mV | 106.8 mV | ff_hot | schematic |
| ldo_start | <= 30 us | 25.9 us (signoff sim of commit 2bfdae6 outside CI, after the start fix; 25.1 us in run CI-2) | tt | schematic |

Both planted faults were caught in run CI-2: the Miller capacitor moved to ground fails phase_margin, and the POR's outputs swapped leave the surplus row without a figure.

The bulk-to-gate-drain connection gives 17.3 % end to end at tt where the same array with source-tied bodies gives -18.7 % (run CI-2): with its body on the source, each device's body-drain junction conducts on every reverse half cycle and drains VSTORE. That comparison is reported and is no pass mark.

## Main function

The startup bench runs the whole harvester on transistors at tt, -10 dBm and 5 uA, from VSTORE = 1.38 V with the stage nodes preset and the POR in reset, for 42 us. VOUT's lowest value is taken over the last 10 us of the run and its highest over everything after release. In run CI-2 the POR released at 1.4 us, VOUT held its window from 25.1 us later, it stayed within 1.218..1.229 V over the last 10 us, its highest value after release was 1.229 V, VSTORE sagged 2 mV after release, and EN never fell again. The cold_start bench covers the same sequence at every corner from 0 V, with the rectifier replaced by a 10 uA DC feed: in run CI-2 release came at 145..149 us and the LDO held its window 26..40 us later, but VOUT overshot to 1.2628 V at ss_cold and 1.3037 V at ff_hot at the end of the start (1.2475 V at tt). After the fix recorded under Design failures, LDO, corners (a keep-alive current in the OTA's mirror diode during the start, and 10 ns steps in the bench), `signoff sim` of cold_start on commit 2bfdae6 outside CI gave 1.187..1.212 V, the LDO holding its window 19..33 us after release.

## Use

Two commands cover the normal work:

```
make harvest        # netlists, then signoff run on signoff/harvester.toml
make test           # the pytest suite of the measurement, match and figure code
```

`make check` is the project's test command: netlists, the pytest suite, then `signoff run` on every configuration in signoff/, and it prints signoff/pending. `.ci/run` installs the Python packages of requirements.txt and runs it. `make sim BENCH=rect_eff CORNER=tt` runs one bench at one corner, and `make match` redesigns the off-chip match (it writes benches/include/rf_port.spice). `make crossings BENCH=rect_eff` runs one bench at each crossing corner of signoff/crossings/crossings.toml, outside CI.

The project needs `signoff`, the sign-off command installed on these machines, with ngspice, xschem and the sky130A kit under PDK_ROOT. The last line that `signoff run` prints is its verdict; only SIGNOFF PASS is signed off. Rows not met yet and parts not built yet are listed, with their reasons, in signoff/pending.

## Match

The off-chip L-match (series 70.5 nH from the port, shunt 0.022 pF at RFIN, each element with a Q of 40) was designed by `python3 -m kitharv.match` from the rectifier's large-signal input impedance at -10 dBm into 1.6 V, centred between tt and ss_cold. Its report on the schematic, run on commit c9581ae outside CI, gives the table below; "to rectifier" is the share of the available power that reaches RFIN, after mismatch and the elements' loss.

| corner | Zrect (ohm) | abs(Gamma) | mismatch loss (dB) | to rectifier (%) |
|---|---|---|---|---|
| tt | 86.3 - 578.3j | 0.085 | 0.03 | 79.7 |
| ss_cold | 67.6 - 546.7j | 0.103 | 0.05 | 76.0 |
| ff_hot | 104.8 - 617.8j | 0.264 | 0.31 | 76.8 |

The rectifier was resized for this (R14 in the design review), from sizing runs of rect_zin through `signoff sim` whose script was not committed; the figures beside the devices come from those runs. Its input susceptance now spans 1.54..1.80 mS over the corners against about 0.22 mS of conductance, where it spanned 2.42..2.96 mS before, so one match passes at least 76% at every corner and needs almost no shunt element. On the same commit, `signoff sim` of rect_eff on the schematic gave 17.3% at tt, 15.7% at ss_cold and 17.6% at ff_hot, and at the crossings of signoff/crossings/crossings.toml 16.2% at ss and 70 C and 16.1% at ff and 0 C (13.9% and 9.7% before). The match still maximises no worst case over the corners and crossings, and it is not yet designed from an extracted rectifier (pending).

## Time step and method

At 915 MHz the integration method matters as much as the step. The table below was run with `signoff sim` on copies of the benches that differ only in method and maximum step, on commit 2c6796b (schematic, before the rectifier was resized), outside CI.

| bench, corner | gear T/200 | gear T/50 | gear T/30 | trap T/50 | trap T/30 | trap T/20 | trap T/15 |
|---|---|---|---|---|---|---|---|
| rect_eff, tt: eff_pct | 16.51 | 16.58 | 16.11 | 17.59 | 15.16 | 16.52 | 17.05 |
| rect_eff, tt: drift between two 100-cycle windows (%) | 0.01 | 0.01 | 0.01 | 6.6 | -12.0 | -2.8 | 0.02 |
| surplus, tt: irect_ua | 10.317 | 10.364 | | | 9.474 | 10.323 | |
| surplus, tt: run time (s) | 178 | 47 | | | 31 | 22 | |

Trap drifts and scatters by up to 8% at every step tried, so every 915 MHz bench stays on gear. rect_eff, rect_conv, rect_zin, surplus and clamp take T/50, where the rectifier current is the figure. regulation and startup take T/30, where VOUT is the figure and a rectifier current 2.4% low is on the safe side. The clamp bench's table at ss_cold was run at the corner's 1.45 V instead of the row's 1.95 V and is not used.

The power core sets the cost of a step. A 100-cycle run of the surplus deck at tt took 1.13 ms a step, at 2.95 Newton iterations a step, and 73% of it was device evaluation, so the startup bench's cost follows from its length. It now starts at 1.38 V, just below release, and runs 42 us: release, at most the 30 us that the ldo_start row allows, and the 10 us over which VOUT is judged.

## Bench run times

Each run is one ngspice thread. The times below are the wall time of each run in run CI-2, from its run folder's files, with up to eight runs side by side on eight cores, so they are close to CPU time.

| bench | time of one run |
|---|---|
| startup | 1754 s (42 us of simulated time at a T/30 step); over its 15 minute budget, pending |
| regulation | 194..229 s for each corner and start voltage (before its operating point became a pseudo-transient one) |
| surplus | 54..62 s, for the nominal run and each mismatch sample |
| quiescent | 20 s |
| clamp, cold_start, ldo_line | 10..17 s |
| brownout | 7..9 s |
| rect_eff, rect_conv | 3 s |
| limiter_step, por_ramp, ldo_loop, ldo_noise, bias_start, limiter_dc | 4 s or less |

## Noise

The output noise is a .noise estimate. ngspice's res_xhigh_po model is almost silent: a one-resistor .noise run at 27 C, made outside CI while the LDO was sized and not committed, gave 1.5 nV/rtHz for 200 kohm where 4kTR gives 57.6 nV/rtHz, so the figure leaves out the divider's thermal noise; worked out by hand (115 nV/rtHz at VOUT over a closed-loop band of about 14 kHz) it adds about 14 uVrms in quadrature, which takes the ff_hot figure of run CI-2 to about 144 uVrms.

## Documents

doc/design_review.rst holds every design review's findings with the test or run that covers each; doc/failures.md holds each design failure with its cause and fix.
