# Kitharv

Kitharv is a 915 MHz RF energy-harvesting power unit for passive RFID and wireless sensor-node chips, on SKY130 (sky130A). From -10 dBm of available RF power at a 50 ohm port it charges an off-chip 1 nF storage node VSTORE and regulates VOUT = 1.2 V at a 5 uA load. Its rectifier is a five-stage Dickson multiplier of diode-connected nfet_01v8 whose bodies are tied to the gate-drain node, each in its own p-well over a deep n-well tied to VSTORE: forward bias lowers the threshold, and reverse bias turns the body junction off.

```
 50-ohm port -- L-match (off-chip, Q 40) -- RFIN --> rectifier ------+--> VSTORE -- 1 nF off-chip
                                                     5 stages,        |
                                                     body to gate-    +--> limiter  (shunt, knee ~1.74 V)
                                                     drain, own       +--> bias     (beta multiplier, 3 x 100 nA)
                                                     p-well           +--> por      (release 1.39 V, fall 1.28 V) --> EN
                        VREF 0.6 V (off-chip) ------------------------+--> ldo      (PMOS pass, 5T OTA, Miller) --> VOUT, READY
```

## Results

The table below gives each row of the specification and of the project's own configuration with its limit and its worst figure over the corners that the row names. Every figure is from a schematic simulation (junction areas from the kit's symbols, estimated wire loads, the rectifier's well junctions with estimated areas); nothing is drawn or extracted yet, and the Python model does not exist yet. The figures come from the whole `signoff run signoff/harvester.toml` of 2026-12-24 (run R2, 33 minutes on 8 cores) except where a row names another run.

| row | limit | worst figure | at | from | run |
|---|---|---|---|---|---|
| efficiency | >= 15 % | 13.6 % (16.6 at tt, 14.1 at ss_cold) | ff_hot | schematic | R2; missed, pending |
| surplus | > 0 uA | 0.44 uA (3.05 at tt, 1.83 at ss_cold) | ff_hot | schematic | R2 |
| surplus_mismatch | > 0 uA | 1.74 uA in 15 of 16 samples | ss_cold | schematic | R2 (sample 5 void, since mended) |
| regulation | 1.14..1.26 V | 1.174..1.221 V | ff_hot, from 1.9 V | schematic | R2 |
| clamp | > 0 uA | 5184 uA | ss_cold | schematic | R2 |
| phase_margin | >= 45 deg | 72.2 deg | ff_hot, 0 uA | schematic | R2 |
| quiescent | <= 5 uA | 2.79 uA | tt | schematic | R2 |
| harvest_typical | 1.14..1.26 V | see below | tt | schematic | R3 |
| bias_startup | 0.9..1.1 | 0.9997 | ss_cold | schematic | R2 |
| settling, model_agreement, sensitivity | | not built (model) | | | pending |
| output_noise (stretch) | <= 150 uVrms | 143.3 uVrms, see section Noise | ff_hot | schematic, .noise estimate | R2 |
| conventional_diode (comparison) | none | -18.0 % | tt | schematic | R2 |
| limiter_onset | >= 1.5 V | 1.587 V | ff_hot | schematic | R2 |
| limiter_travel | <= 60 mV | 146 mV (75 at ss_cold) | ff_hot | schematic | R2; missed, pending |
| limiter_peak, limiter_ripple | <= 1.95 V, <= 10 mV | 1.846 V, 1.5 mV at tt | tt | schematic | single-bench run, tt |
| ldo_line | >= 1.14 V | 1.183 V | tt | schematic | single-bench runs, all corners |
| ready_brownout | 1 | 1 | all | schematic | R2 |
| cold_start | 1.14..1.26 V | 1.141..1.260 V | tt, ss_cold | schematic | single-bench runs, all corners |
| cold_start_restarts | 0 | 0 | all | schematic | single-bench runs, all corners |
| por_release, por_release_mismatch | <= 1.45 V | 1.387 V; 1.404 V in 16 samples | tt; ss_cold | schematic | single-bench run; R2 |
| por_gap | >= 60 mV | 107 mV | ff_hot | schematic | helper's bench runs of por_ramp |

Rows marked as single-bench runs were judged by `signoff sim` on one bench after a change to their configuration; the next whole run replaces them. The bulk-to-gate-drain connection gives 16.6 % end to end at tt where the same array with source-tied bodies gives -18.0 %: with its body on the source, each device's body-drain junction conducts on every reverse half cycle and drains VSTORE (rect_eff and rect_conv at tt, R2). That comparison is reported and is no pass mark.

## Use

Two commands cover the normal work:

```
make harvest        # netlists, then signoff run on signoff/harvester.toml
make test           # the pytest suite of the measurement, match and figure code
```

`make check` is the project's test command: netlists, the pytest suite, then `signoff run` on every configuration in signoff/, and it prints signoff/pending. `.ci/run` installs the Python packages of requirements.txt and runs it. `make sim BENCH=rect_eff CORNER=tt` runs one bench at one corner, and `make match` redesigns the off-chip match (it writes benches/include/rf_port.spice).

The project needs `signoff`, the sign-off command installed on these machines, with ngspice, xschem and the sky130A kit under PDK_ROOT. The last line that `signoff run` prints is its verdict; only SIGNOFF PASS is signed off. Rows not met yet and parts not built yet are listed, with their reasons, in signoff/pending.

## Bench run times

Each run is one ngspice thread. The times below are the wall time of each run in R2, from its run folder's command and log files, with up to eight runs side by side on eight cores, so they are close to CPU time.

| bench | time of one run |
|---|---|
| regulation | 272..290 s for each corner and start voltage |
| surplus | 40..44 s; 39..46 s for each mismatch sample |
| clamp | 12..14 s |
| brownout | 7..8 s |
| rect_eff, rect_conv, quiescent, limiter_dc | 2..3 s |
| ldo_loop, ldo_noise, bias_start, por_ramp | 2 s or less |
| startup | over 30 minutes for 75 us of simulated time (time-out in R2); see the section on the main function |

## Noise

The output noise is a .noise estimate. ngspice's res_xhigh_po model is almost silent (1.5 nV/rtHz where 4kTR gives 57.6 nV/rtHz for 200 kohm at 27 C), so the figure leaves out the divider's thermal noise; worked out by hand it adds about 14 uVrms in quadrature, which takes ff_hot to about 144 uVrms.

## Documents

docs/review.md and doc/design_review.rst hold the two design reviews' findings with the test or run that covers each; docs/failures.md holds each design failure with its cause and fix.
