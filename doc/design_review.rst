Design review
=============

Every finding of every review round is listed below with the test or run that covers it. Each figure says whether it comes from a schematic simulation or from extracted layout; the rectifier, limiter, bias and POR are drawn, the LDO is a schematic.

1. Review of the plan
---------------------

The plan was read against the specification before any circuit existed, by reading only.

.. list-table::
   :header-rows: 1

   * - Case
     - Severity
     - Fix
     - Covered by
   * - R1. The limiter's knee cannot fit its window between 1.5 V (surplus at ff_hot) and 1.95 V (clamp at ss_cold).
     - Surplus or clamp lost at one corner.
     - Two long PMOS set the knee against a bias-current sink, with a gain stage driving the shunt.
     - limiter_dc at every corner (rows limiter_onset, limiter_travel); rows clamp and surplus. Window closed in run CI-1. Travel of 75..146 mV in run CI-2 is 40.9..52.8 mV in run CI-5; the crossing table (doc/crossings.md) lowered the knee by about 60 mV so that the peak holds at fast and 0 C (rows limiter_peak_crossings, limiter_travel_crossings).
   * - R2. The LDO's start is slew-limited, and the startup bench ended too early.
     - Settling row lost.
     - A shaped start boost on the pass gate; the startup bench runs through the start to regulation.
     - startup (rows harvest_typical, ldo_start); cold_start at every corner.
   * - R3. A fast VSTORE fall from 1.9 V drops VOUT.
     - VOUT leaves its window.
     - Feed-forward from VSTORE into a regulated cascode on the pass gate.
     - ldo_line at every corner (row ldo_line); regulation from 1.9 V.
   * - R4. The extracted rectifier would lose its well junctions.
     - Efficiency reads high after layout.
     - spice/rectifier_wells.spice keeps one junction per p-well and one for the deep n-well with the drawn areas; the over-count is gone with R15.
     - test_wrapper_areas_are_the_drawn_wells (wrapper against the drawn GDS); rows efficiency, surplus, regulation, clamp and harvest_typical on the extracted rectifier. Closed with R15.
   * - R5. The surplus bench could pass with the LDO not regulating.
     - False pass.
     - surplus_ua is given only while VOUT stays in 1.14..1.26 V and EN stays high.
     - Planted fault por_stuck_low, which must fail the surplus row in every signoff run.
   * - R6. READY and the POR's fall point ignore the LDO's drop-out.
     - READY high with VOUT out of its window.
     - Fall point 1.28 V; READY from regulation, falling with EN.
     - brownout at every corner (row ready_brownout); por_ramp.
   * - R7. One match tuned at tt costs efficiency at ss_cold.
     - Efficiency row lost at ss_cold.
     - Match centred between tt and ss_cold, with its loss printed at every corner; redone after each rectifier change.
     - python3 -m kitharv.match; row efficiency.
   * - R8. The startup bench would overrun its run-time budget.
     - CI time.
     - Start near release with the stage nodes preset; see R13.
     - Run times in the README.
   * - R9. The LDO's error budget left out the divider.
     - Untrimmed error over 60 mV.
     - Divider legs 1.41 um wide.
     - In the circuit; the sampled run and the model's untrimmed error come with the model (pending row model).

2. Second review of the plan
----------------------------

The cases below came from a second reading of the plan and the specification, without simulation. Each was run on the shortest bench that shows it, on the schematic, and is kept as a row of the project's own configuration.

.. list-table::
   :header-rows: 1

   * - Case
     - Severity
     - Fix
     - Covered by
   * - 1. With the bias off, the limiter's shunt turns on during a cold start and VSTORE stalls below 0.9 V.
     - Blocks every start.
     - The shunt gate itself is held low by a resistor, and the stage that pulls it up runs only on bias current; polarity checked. Running the power core from 0 V showed a second stall of the same kind in the LDO (VOUT following VSTORE with EN low), fixed by opening the detector branches while EN is low.
     - cold_start at every corner (rows cold_start, cold_start_restarts).
   * - 2. The limiter is a fast loop on slow stages and no bench closes it.
     - Oscillation at +3 dBm.
     - Feed-forward capacitor across the sense stack and a short excess mirror. Once the travel was met, the gate diode's degeneration is bypassed by 10 pF to VSTORE, the diode made 2 um wide and the gating device 0.5 um: at least 56.9 degrees from 1 uA to 2 mA at ss_cold, 62.4 at tt and 64.1 at ff_hot (limiter_loop with ``signoff sim``, outside CI).
     - limiter_step at every corner (rows limiter_peak, limiter_ripple); limiter_loop at every corner (row limiter_loop).
   * - 3. The pass-gate capacitor cannot keep VOUT in its window when VSTORE falls 300 mV in 1 us.
     - VOUT leaves its window.
     - A feed-forward capacitor equal to Cc from VSTORE removes the Miller charge from the pass gate through a regulated cascode; an FB-undershoot pull-down stays in and is in the stability runs. The regulation window starts at t = 0 with VOUT settled.
     - ldo_line at every corner (row ldo_line); regulation from 1.9 V.
   * - 4. The LDO's start-up charge can trip the POR again, and corner rows start above release.
     - Repeated starts.
     - The start is shaped to about 70 mV/us; the release-to-fall gap has its own minimum of 60 mV (about 107 mV at every corner).
     - cold_start at every corner through release (rows cold_start_restarts, cold_start); por_ramp (row por_gap).
   * - 5. No row holds the POR's release below 1.45 V over corners or mismatch.
     - Part stays in reset.
     - None needed in the circuit; the rows were missing.
     - por_ramp at every corner and in 16 fixed-seed samples at ss_cold (rows por_release, por_release_mismatch).

3. Review of the first whole harvester
--------------------------------------

Held on the design as built, from its netlists and short runs of single benches outside CI.

.. list-table::
   :header-rows: 1

   * - Case
     - Severity
     - Fix
     - Covered by
   * - R10. False operating points in mismatch samples: 6 of 16 surplus samples at tt gave no figure (VOUT at -44.5, 2.38, 2.69 V; overflow inside res_xhigh_po).
     - Row surplus_mismatch void.
     - surplus, quiescent and regulation take a pseudo-transient operating point only (optran with a 40 us supply ramp); the stage nodes (and in regulation the storage capacitor) are held at their start values while time is zero.
     - surplus with 16 samples at tt and ss_cold (row surplus_mismatch).
   * - R11. harvest_typical read its own window entry as its lowest VOUT.
     - Lowest figure meaningless.
     - The lowest VOUT is taken over the last 10 us of the run and the highest over everything after release.
     - startup (row harvest_typical); tests test_startup_end_*.
   * - R12. Gear at coarse steps loses rectifier current.
     - Efficiency and surplus read low.
     - Method and step chosen from the tables in the README: trap drifts at every step tried on the rectifier, so gear stays; T/50 where a current is the figure, T/30 for regulation, T/20 for startup (trap at T/20 gave the same figures there in 2340 s against 1258 s).
     - The time step table in the README (runs of that table at tt and ss_cold).
   * - R13. CI over its aim; the startup bench alone took 2220..3574 s.
     - CI does not land on a slower or 2-core machine.
     - Startup from 1.38 V for 42 us instead of 1.32 V for 60 us, at gear T/20; regulation at gear T/30. The core's cost was profiled at 1.13 ms a step, 73% of it device evaluation at 2.95 Newton iterations a step, so it cannot be cut without removing devices.
     - Run times in the README from run CI-8, with the model bench and its fault: 1611 s of wall time on 8 cores and 4581 s of CPU in all (budgets 30 and 90 minutes; run CI-7 of the same benches 1725 s and 5070 s; run CI-5 1620 s and 4462 s before the model); startup 1236 s, over its 15 minutes after three recorded attempts (pending row startup_cpu).
   * - R14. No fixed match serves the corners: the input susceptance spread 2.46..2.95 mS, 2.3 times the conductance.
     - Efficiency below 15% at ss_cold and ff_hot.
     - Diodes cut to one 10 um finger, 1.6 pF coupling and 3.2 pF hold capacitors with the coupling capacitors' bottom plates on RF: susceptance 1.54..1.80 mS on the schematic, a spread of 1.2 times the conductance. The match (kitharv.match) maximises the lowest efficiency over tt, ss_cold, ff_hot and the ss/70 C and ff/0 C crossings, designed on the extracted rectifier: series 67.6 nH, no shunt part. The 17% aim at ss_cold is not reached (15.5% extracted).
     - Row efficiency at every corner on the extracted rectifier (signoff/rectifier.toml and signoff/harvester.toml); the crossing table (doc/crossings.md); tests test_worst_case_match_lifts_the_lowest_corner and test_negligible_shunt_is_left_off.
   * - R15. Well capacitance counted twice after extraction.
     - Match designed on about 34 fF too much.
     - The rectifier is drawn (layout/rectifier.tcl) and every bench simulates its extraction. The wrapper keeps the kit's p-well and deep n-well junctions with the drawn areas and perimeters, loses its wire-load estimates, and takes Magic's linear p-well overlap and deep n-well area capacitance (0.12 fF/um2 each) out again with equal negative capacitors, so each well is counted once with the kit's voltage dependence.
     - tests test_wrapper_areas_are_the_drawn_wells (wrapper against the drawn GDS), test_magic_linear_terms_are_taken_out_once and test_well_capacitance_at_n1_is_the_kit_junction (within 5% at the efficiency row's bias); the planted fault dnwell_tie_cut of signoff/rectifier.toml, which that last test catches. Closed.
   * - R16. The model's command bench has no mismatch, so the LDO offset reads zero.
     - Untrimmed error understated.
     - kitharv/model.py takes the offset's sigma by equation from the kit's mismatch coefficients and the LDO's device sizes read from the netlist (input pair 4 units against 2, mirror 4 against 2, the mirror's share at a gm ratio of 1), and the divider's from the res_xhigh_po coefficient, counted once; the untrimmed spread is the envelope of nine LDO operating points at the corner (1.45, 1.6, 1.9 V by 0, 5, 20 uA) widened by 3 sigma. The sampled bench ldo_offset checks it: its VOUT holds the pair, mirror and divider mismatch together.
     - Rows ldo_untrimmed_low and ldo_untrimmed_high (model) and ldo_untrimmed_mismatch (ldo_offset, 16 samples, 3 sigma) at every corner; tests test_offset_sigma_of_four_against_two_units, test_divider_sigma_at_a_gain_of_two. In run CI-8 the model's sigma at VOUT is 5.64 mV (offset 2.63 mV at the input, times 2; divider 2.01 mV) and the 16 samples' is 5.95 mV; untrimmed VOUT 1.1789..1.2177 V (model) and 1.1810..1.2167 V (samples, 3 sigma about the mean). Closed.
   * - R17. A fault that kills the rectifier is no catch for the model.
     - Model fault not caught.
     - The model prints its time limit (2000 us) as settle_us when VOUT never settles, and the planted slip degrades the rectifier instead of killing it: the coupling MIMs drawn with the hold MIMs' side (tests/faults/coupling_mim_side.patch) load RFIN through the fixed match, and the rectifier's current at tt falls to about 0.59 of its value.
     - The [[fault]] on row settling of signoff/harvester.toml (the model is refitted to the faulty runs); tests test_settle_time_is_the_limit_when_the_load_outweighs_the_rectifier and test_settle_time_is_the_limit_when_the_store_never_releases. In run CI-8 the fault is caught. On the same slip outside CI (a copy of the working tree before commit 4cbf737, with the patch; run folder build/fc of that copy) the model at tt read 6.39 uA at the held-out point against 10.87 uA without it, kept its agreement (0.78%), and printed settle_us = 2000 us against 136.9 us. Closed.
   * - R18. Schematics of the power core are device grids joined by net labels.
     - Sheets unreadable.
     - The bias, POR, LDO and limiter sheets are drawn with wires in signal-flow order, VSTORE along the top and GND along the bottom, each device beside its sizing note; xschem/gen_bias.py, gen_por.py and gen_ldo.py type them out with wires and refuse a drawing whose wires do not make the named nets (xschem/schgen.py, xschem/ldo_sheet.py); the limiter sheet is kept by hand. The rectifier's regular array stays typed out with labels.
     - Netlist comparison: the six netlists written by `make netlist` from commit 2d50bfc (sheets before) and from commit f97adea (sheets after) are identical apart from the sch_path comment on their first line. The planted fault miller_to_gnd was rewritten against the new LDO sheet and still changes only XCC's second node to GND. Closed.

4. Review of the signed-off harvester and of the work beyond the specification
-----------------------------------------------------------------------------

Held on commit 07b009e (run CI-8), from the netlists, benches and documents and from short probe runs of single benches outside CI. Figures come from run CI-10 (commit 9ed9c87), which simulates the rectifier, bias and POR extracted and the limiter and LDO as schematics, unless another run is named.

.. list-table::
   :header-rows: 1

   * - Case
     - Severity
     - Fix
     - Covered by
   * - R19. VOUT cannot follow a rising store: at 0.1 V/us VOUT peaked at 1.42..1.46 V, at 10 mV/us 1.28..1.32 V; the gate rose on the OTA's 66 nA into Cc.
     - VOUT out of its window whenever the input power rises.
     - The feed-forward node Y is held both ways: a PMOS pair against a replica of Y's working level sinks the rising store's current out of Y and copies it, cascoded, 1:1 onto the pass gate (CFF = Cc, so the pull-up is Cc times the slope and does not depend on the loop's gain). The pair carries a dead zone of about 10 mV so that no mismatch sample keeps its sink on; that costs the 0.1 V/us rise with load. Three attempts before it, and the ones that traded the dead zone, are in the failure log.
     - Row ldo_rise at every corner, 0, 5 and 20 uA: 1.45 -> 1.75 V at 0.1 V/us, back at 10 mV/us and up again at 10 mV/us. Missed at 0.1 V/us with load in run CI-10 (1.2762 V); met in run CI-12 (1.1796..1.2538 V) after the pair's tail was doubled and its sink halved to 1:10 (R29 and the failure log). Phase margin rows kept: phase_margin 80.5 deg at worst, phase_margin_crossings 80.5 deg, ldo_line 1.183 V, cold_start 1.1966..1.2013 V, ldo_start 24.0 us (run CI-12). The datasheet's input power range (R30). Closed.
   * - R20. READY is a set-once flag: it stayed high with VOUT at 1.43 V, and a flag tied to EN stays high about 2 us with VOUT under 1.14 V at 20 uA and ss_cold.
     - READY lies.
     - The latch is only the start's flag (DONE); READY is DONE and two comparators on FB with width-ratioed input pairs (6:4 and 6.2:4), tripping at VOUT 1.155..1.167 V and 1.236..1.248 V over the corners (a probe deck outside CI); the LDO's own 3-sigma error is 1.174..1.230 V in 16 samples and the comparators' about 15 mV at VOUT by the kit's coefficients, so the budget is met at the nominal corners with about one comparator's 3 sigma to spare each way.
     - Rows ready_window (READY low within 2 us of VOUT leaving its window, both ways, at every corner: 1.12 us at worst) and ready_mismatch (READY high in regulation in 16 of 16 samples at tt); ready_brownout kept; tests test_ready_*.
   * - R21. The limiter's knee was never run in mismatch: onset 1.557..1.629 V at ff_hot (sigma 17.6 mV), 1 mA-step peak near 1.95 V at 3 sigma at fast and 0 C.
     - Surplus or device rating lost in some parts.
     - Mirrors grown four times in area with their ratios (MBIAS/MREFERENCE, MSENSEDIODE/MSENSEMIRROR), the sense feed-forward capacitor from 5.5 to 9 um a side to hold the step's peak.
     - Rows limiter_onset_mismatch (ff_hot, 16 samples, 3 sigma) and limiter_peak_mismatch (ff_hot at 0 C, 16 samples, 3 sigma): 1.5337 V and 1.9237 V on the schematic limiter in run CI-10; 1.5238 V and 1.9378 V with the limiter extracted in run CI-9. On the limiter's merged extraction in every harvester bench, after its gate diode and feed-forward capacitor were resized: 1.5330 V and 1.9297 V (run CI-12). The limiter's own configuration holds limiter_onset on its merged extraction (1.564 V at worst in run CI-12).
   * - R22. The bias's middle state was hidden by every limiter bench, and bias_start's step ratio and por_ramp's early EN were held by no row.
     - A start that parks the bias half way would go unseen.
     - A hard start from 0 V with nothing forced; rows on the printed figures.
     - Rows hot_start (100 uA and 1 mA from 0 V, VSTORE's peak at most 1.95 V, every corner), bias_step and por_early: hot_start 1.842 V at worst, bias_step 0.9997, por_early 0.180 V.
   * - R23. The bias, POR and LDO sheets were typed out by 1,334 lines of Python.
     - A sheet edited in xschem is overwritten.
     - The LDO's repairs were typed into its sheet by the last run of its generator; then gen_bias.py, gen_por.py, gen_ldo.py and ldo_sheet.py were removed and schgen.py cut to the rectifier's array. The sheets are edited in xschem from here on (the LDO's two latch capacitors were added so).
     - Netlists of the six leaves written before and after the removal: identical apart from the first comment line. Closed.
   * - R24. A 60..70 nH on-chip coil self-resonates below 915 MHz.
     - On-chip match delivers almost nothing.
     - Belongs to the on-chip match, later work; not started here.
     - Open: pending row onchip_match.
   * - R25. The coil's extraction and sign-off.
     - Coil's model unchecked.
     - Belongs to the on-chip match, later work; not started here.
     - Open: pending row onchip_match.
   * - R26. CI time: startup took 1236..1416 s of one core and started about four minutes in.
     - CI over its aim.
     - The lock lists harvest_typical first; the drawn bias and POR were redrawn so that their extraction simulates at about the schematic's cost (the POR's divider as three snakes instead of 100 segments, the bias's resistor as one snake); the limiter, whose extraction finger by finger doubled every 915 MHz bench, is simulated there as its merged extraction since commit 2e38911, at its schematic's cost (README, Layout).
     - Run times in the README from run CI-12: 1120 s of wall time, under the 30 minute aim, and 4584 s of CPU, inside the 90 minutes (6364 s in run CI-10); startup 946 s, still over its 15 minutes (pending row startup_cpu).
   * - R27. VOUT leaves its window on load steps: 0 -> 5 -> 0 uA gave 1.126..1.441 V with 1 us edges.
     - VOUT out of its window on ordinary load changes.
     - A 5 pF capacitor from VOUT to Y carries VOUT's slope through the same two paths onto the gate, so the gate moves about twice as far as VOUT; the start sink is doubled so that the start ramps as before. Attempts before it are in the failure log. The start's last 50 mV now come slower (harvest_typical 1.1488 V, 9 mV inside its window, against 1.191 V in run CI-8).
     - Row ldo_load_step at every corner: 0 -> 5 -> 20 -> 5 -> 0 uA with 1 us edges. 1.1575..1.2836 V in run CI-10, missed at ss_cold; 1.1617..1.2547 V in run CI-12, met at every corner after R29's repair. Closed.

The review's weaker observations: ldo_loop's operating point depended on READY's state, which it neither forced nor reported; it now starts from the latched state and gives no margin unless READY is high. The well wrapper's net capacitance at VSTORE on the schematic (about -0.15 pF) is unchanged and harmless beside 1 nF. The regulation row's 5 us window after a settled start is unchanged; ldo_rise and ldo_load_step judge VOUT over 200 us and more.

5. Review of the rising-store and READY landing
-----------------------------------------------

Held on commit e68d31e, from the netlists, benches, pending list and documents, from the waveforms of that landing's CI and from probe runs of single benches outside CI. Figures come from run CI-12 (`.ci/run` on a clean clone of commit 91523b9), which simulates the rectifier, limiter, bias and POR extracted (the last three merged) and the LDO as a schematic, unless another run is named.

.. list-table::
   :header-rows: 1

   * - Case
     - Severity
     - Fix
     - Covered by
   * - R28. READY never rose in the main-function bench: VOUT sat at 1.149..1.154 V after the start sink stopped at FB = VREF - 36 mV, under READY's lower threshold, and harvest_typical fell to 1.1488 V.
     - The main function never signals its output ready.
     - XS's third source unit reaches XS through a switch (MSU) that RB opens while the start runs, so the start sink runs to about FB = VREF - 23 mV, past detector X, and the start latch sets as it stops; after the start XS has its three units as before. READY is driven from VOUT, so its high level is the load's supply. The startup bench holds the POR's ENB in reset too, since with EN alone it once came up released. Tried first and not taken are in the failure log.
     - Row ready_start (READY high at the end of cold_start, every corner; READY high 18.5..31.5 us after release); the startup bench prints READY's rise, its state and VOUT at its end, and row ready_start_time holds READY's rise there to the 30 us of ldo_start (cold_start alone would pass a READY that rose late): READY high 26.1 us after release, harvest_typical 1.1768..1.1854 V, ldo_start 24.0 us; tests test_ready_rise_is_the_last_rise_from_release, test_ready_low_at_the_end_has_no_rise, test_ready_end_sees_the_last_sample_only and test_ready_reads_high_at_the_load_domain_level_not_the_store. Closed.
   * - R29. The load step's worst case is an overcorrection of the undershoot pull-down (1.2811 V at ss_cold), and a short on VOUT has no current limit: it drains the store and VOUT overshoots to 1.30..1.58 V once the short is removed.
     - VOUT out of its window on load steps; the store drained by a fault on the load.
     - After the start the undershoot pull-down delivers one limited charge instead of a held current; the OTA's tail and the feed-forward pair's tail are doubled, the feed-forward sink halved to 1:10 of its diode; a replica of the pass device, its drain held near VOUT from FB, pulls the pass gate up once its current passes a reference. Three attempts each are in the failure log.
     - Rows ldo_load_step (1.1617..1.2547 V), ldo_rise (1.1796..1.2538 V), ldo_current_limit (30..100 uA: 45.2..70.2 uA), ldo_overload_recovery (1.1996..1.2014 V) and ldo_limit_margin (86.8 deg), every corner. The pending rows ldo_rise and ldo_load_step are gone. Closed.
   * - R30. The datasheet understated the input range (VOUT held up to 60 mV/us at every corner and load, where it said 10 mV/us).
     - The part's range misstated.
     - `make rise-slopes`: ldo_rise at 10..100 mV/us at every corner and load.
     - Its result on commit aaba4fd (outside CI): VOUT held at every slope up to 100 mV/us, at most 1.2538 V, so from the sensitivity up to +3 dBm; the datasheet's input range names that run. Closed.
   * - R31. Simulating the drawn core cost more than CI could carry (106 CPU minutes in run CI-10), with the limiter simulated as its schematic.
     - CI would not land on two cores; the limiter's layout untested in the whole.
     - Each drawn block's extraction with its fingers merged into one instance of summed width and nf (kitharv/merge_fingers.py, `make merged`), named by the `extracted` keys; the limiter extracted in every harvester bench, its gate diode in two fingers and its feed-forward capacitor 10 um a side so that its loop holds with the layout's load; the pseudo-transient operating point in 50 ns steps.
     - `make merge-check` (README, Layout: each block's row merged and finger by finger); tests test_merge_fingers and test_merge_check; run CI-12: 1120 s of wall time and 4584 s of CPU. Closed; the startup bench alone stays over its own budget (pending row startup_cpu).
   * - R32. The LDO was one sheet of 107 devices.
     - A reader cannot find the loop; the layout needs the cut.
     - Sub-sheets ldo_core, ldo_feedforward, ldo_start and ldo_ready, each with its symbol and its sizes' reasons, placed by xschem/ldo.sch.
     - The flattened netlists before and after the split list the same 117 devices with the same models, sizes and connections (commit 3f741e2), and ldo_loop gave the same figures. Closed.
   * - R33. `make datasheet` stopped in ldo_loop on a false operating point (VOUT at -219 V at ss_cold, 70 C, 1.9 V, 20 uA).
     - A make target that cannot run.
     - ldo_loop solves a point that does not regulate again by source stepping and gives no margin unless the loop's gain at 1 Hz is above 40 dB; the target lists a point still left without a margin and goes on, since the plot reads only the phase_margin rows' points and stops if one of those lacks its margin.
     - `make datasheet` ran to its end on commits b82cd48 and aaba4fd (outside CI); on the second, one point that no row and no curve uses (tt, 70 C, 1.9 V, 20 uA) had a false operating point and was listed (failure log). Closed for the target; the bench's operating point at that point stays open.
   * - R34. The match had no margin for its inductor's tolerance.
     - Up to 1.8 points of efficiency lost at ss_cold with a 5 % part.
     - A 68 nH (E24) 2 % wire-wound inductor, chosen by kitharv/match.py for the largest lowest efficiency over the corners and both ends of its tolerance.
     - `make match-tolerance` on commit c8d34df (README, Match): 15.38 % at the nominal value at worst, and 14.76 % at ss_cold at the top of the tolerance, under the 15 % that the efficiency row asks at the nominal value; no value of the inductor does better than about 14.9 % at both ends (datasheet, Application circuit; failure log). Row efficiency at the nominal value: 15.38 % (run CI-12).

The review's minor points: READY's high level is now VOUT (R28). VOUT's dip below ground as the LDO starts is -23.4 mV in the startup bench of run CI-12, for about 2 us while READY is low (datasheet, Typical characteristics); it is not changed.

6. Review of the datasheet
--------------------------

.. list-table::
   :header-rows: 1

   * - Case
     - Severity
     - Fix
     - Covered by
   * - Issue 21. Datasheet: store above the 1.8 V rating, inductor at 915 MHz, capacitance on VOUT.
     - A user exceeds the rating or misses a row.
     - Datasheet and README reworded.
     - hot_start, rect_eff, ldo_loop probe runs, commit 9a6d567, outside CI.
