# Crossing corners

The specification's corners put slow with cold and fast with hot. Its ranges also allow the crossings below, each defined in signoff/crossings/crossings.toml; every block's shortest bench was run once at each of them, outside CI, with `signoff sim` and no mismatch samples:

```
make crossings BENCH=bias_start    # and por_ramp, limiter_dc, ldo_loop, ldo_line, cold_start, brownout, rect_eff
python3 -m kitharv.crossing_table bias_start por_ramp limiter_dc ldo_loop ldo_line cold_start brownout rect_eff
```

| crossing | process | temperature | store | res, cap |
|---|---|---|---|---|
| ss_cold_1v9 | ss | 0 C | 1.9 V | high |
| ff_hot_1v45 | ff | 70 C | 1.45 V | low |
| ss_hot | ss | 70 C | 1.45 V | high |
| ff_cold | ff | 0 C | 1.9 V | low |
| ss_rc_low | ss | 0 C | 1.45 V | low |
| ff_rc_high | ff | 70 C | 1.9 V | high |

The rectifier's efficiency is from its extracted netlist at 1.6 V; every other bench runs the power core's schematics. The store voltage is the one the bench holds or starts from where its row takes the corner's (bias_start, ldo_loop, ldo_line, brownout); the others fix their own.

## Table

Each cell is the row's worst figure at that crossing and signoff's verdict on it. Runs (2026-12-24, one run folder a bench and corner under build/crossings/): bias_start, por_ramp and limiter_dc on commit ba157cd; ldo_loop, ldo_line and cold_start on commit 0dcb95f (the LDO with its cold-start fix); brownout on commit 77be1d6; rect_eff on commit b0cc957 (extracted rectifier, the match designed on it).

| bench | row | limit | unit | ss_cold_1v9 | ff_hot_1v45 | ss_hot | ff_cold | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|---|---|
| bias_start | bias_startup | at least 0.9, at most 1.1 |  | 1 met | 0.99995 met | 0.99999 met | 0.99987 met | 0.99999 met | 0.99973 met |
| por_ramp | por_release | at most 1.45 | V | 1.3868 met | 1.3858 met | 1.3868 met | 1.3858 met | 1.3858 met | 1.3878 met |
| por_ramp | por_gap | at least 60 | mV | 109.78 met | 106.78 met | 109.78 met | 106.78 met | 107.78 met | 109.78 met |
| limiter_dc | limiter_onset | at least 1.5 | V | 1.7339 met | 1.5735 met | 1.5573 met | 1.8101 met | 1.7626 met | 1.5369 met |
| limiter_dc | limiter_travel | at most 60 | mV | 40.893 met | 52.79 met | 42.634 met | 48.121 met | 43.036 met | 52.187 met |
| limiter_step | limiter_peak | at most 1.95 | V | 1.8486 met | 1.6422 met | 1.6395 met | 1.937 met | 1.8979 met | 1.6406 met |
| limiter_step | limiter_ripple | at most 10 | mV | 1.578 met | 0.126 met | 0.044 met | 1.575 met | 1.421 met | 0.095 met |
| limiter_loop | limiter_loop | at least 45 | deg | 56.239 met | 56.459 met | 54.506 met | 56.709 met | 45.728 met | 63.765 met |
| ldo_loop | phase_margin | at least 45 | deg | 75.063 met | 74.256 met | 75.249 met | 74.293 met | 77.34 met | 72.345 met |
| ldo_line | ldo_line | at least 1.14 | V | 1.1841 met | 1.1833 met | 1.1842 met | 1.1835 met | 1.1832 met | 1.1833 met |
| cold_start | cold_start | at least 1.14, at most 1.26 | V | 1.1982 met | 1.2013 met | 1.2034 met | 1.1996 met | 1.2188 met | 1.199 met |
| cold_start | cold_start_restarts | at most 0 |  | 0 met | 0 met | 0 met | 0 met | 0 met | 0 met |
| brownout | ready_brownout | at least 1 |  | 1 met | 1 met | 1 met | 1 met | 1 met | 1 met |
| rect_eff | efficiency | at least 15 | % | 15.532 met | 17.594 met | 15.976 met | 15.897 met | 15.569 met | 17.753 met |

## What the crossings found

- **ldo_loop** gave no margin at ff_hot_1v45 (a false operating point with VOUT at 2.38 V) and stopped at ff_cold with 20 uA (an overflow inside res_xhigh_po). The bench was mended (failure log, Crossing corners) and the case is kept as the project row phase_margin_crossings, run in CI at fast with 1.45 and 1.9 V and 0 and 70 C.
- **brownout** stopped at ss_hot on the same overflow; it now takes the pseudo-transient operating point, and every crossing meets ready_brownout.
- **rect_eff** stopped at ss_rc_low on the schematic wrapper before the rectifier was drawn; on the extracted rectifier it runs (failure log). The four probes of the review of the first whole harvester, at 1.6 V and now extracted: ss at 0 C with res and cap low 15.57%, ff at 70 C with res and cap high 17.75%, ss at 70 C 15.98%, ff at 0 C 15.90% (before: 14.4, 14.4, 13.9 and 9.7% on the schematic).
- **cold_start** holds its window at every crossing, but with 3 mV to spare at ss_hot (1.2571 V) and 16 mV at ff_rc_high (1.2441 V). Cause, from the cold_start deck with the LDO's inner nodes saved: about 115 us after release the limiter stops the store rising, the loop's offset that the rising store had held reverses, FB dips below the undershoot detector's threshold and its 2 uA pull-down on the pass gate lifts VOUT. After the limiter's loop fix (commit e3108c5) it missed at ss_hot (1.2616 V on commit 238c84d). Waveforms showed that the offset came from the LDO's feed-forward node, left charged from before release; mended in the LDO (failure log, Crossing corners), with 1.2034 V at ss_hot and at most 1.2188 V (ss_rc_low) at the crossings on commit 2d7a2e3, and kept as the project row cold_start_crossings.
- **limiter_dc** misses limiter_travel at every crossing, as at the specification's corners (pending row harvester:spec:limiter_travel). At ff_cold its 2 mA point lies at 1.958 V, above the 1.95 V clamp voltage; the clamp row still holds there, since the rectifier delivers about 0.1 mA at +3 dBm.
