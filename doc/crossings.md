# Crossing corners

The specification's corners put slow with cold and fast with hot. Its ranges also allow the crossings below, each defined in signoff/crossings/crossings.toml; every block's shortest bench was run once at each of them, outside CI, with `signoff sim` and no mismatch samples:

```
make crossings BENCH=bias_start    # and por_ramp, limiter_dc, limiter_step, limiter_loop, ldo_loop, ldo_line, cold_start, brownout, rect_eff
python3 -m kitharv.crossing_table bias_start por_ramp limiter_dc limiter_step limiter_loop ldo_loop ldo_line cold_start brownout rect_eff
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

Each cell is the row's worst figure at that crossing and signoff's verdict on it. Runs: every bench on commit d9e0c78 (2026-12-24; the limiter with its lowered knee, the LDO with its feed-forward node held at release), one run folder a bench and corner under build/crossings/; rect_eff on the extracted rectifier and the match designed on it. The project rows that reach a crossing by their own temperature and store voltage (phase_margin_crossings, limiter_travel_crossings, limiter_peak_crossings, cold_start_crossings) are left out of the table: they run in CI.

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

Every row holds at every crossing on the final design. On the way there the crossings found the following; each is in the failure log (section Crossing corners) with its cause and fix.

- **ldo_loop** gave no margin at ff_hot_1v45 (a false operating point with VOUT at 2.38 V) and stopped at ff_cold with 20 uA (an overflow inside res_xhigh_po). The bench was mended and the case is kept as the project row phase_margin_crossings (fast, 1.45 and 1.9 V, 0 and 70 C).
- **brownout** stopped at ss_hot on the same overflow; it now takes the pseudo-transient operating point.
- **rect_eff** stopped at ss_rc_low on the schematic wrapper before the rectifier was drawn; on the extracted rectifier it runs. The four probes of the review of the first whole harvester, at 1.6 V and now extracted: ss at 0 C with res and cap low 15.57%, ff at 70 C with res and cap high 17.75%, ss at 70 C 15.98%, ff at 0 C 15.90% (before: 14.4, 14.4, 13.9 and 9.7% on the schematic).
- **limiter_step** missed limiter_peak at ff_cold (2.0165 V, and 2.0099 V with the limiter before), and limiter_dc and limiter_loop read false states of the bias's start latch there and at ss_rc_low. The limiter benches now start the bias running, and the limiter's knee sits about 60 mV lower (wider sense pair): 1.937 V peak and 48.1 mV travel at ff_cold. Kept as the project rows limiter_peak_crossings and limiter_travel_crossings (fast at 0 and 70 C). limiter_loop is least at ss_rc_low: 45.7 deg, met with little to spare.
- **cold_start** missed at ss_hot (1.2616 V): charge left on the LDO's feed-forward node before release held an offset that the limiter's knee released late in the start. That node and its cascode gate are now held low while EN is low: 1.2034 V at ss_hot. Kept as the project row cold_start_crossings (slow at 0 and 70 C). The highest figure is now 1.2188 V at ss_rc_low, at the end of the LDO's start; its cause was not isolated.
