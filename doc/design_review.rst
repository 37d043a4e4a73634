Design review: second round
===========================

The cases below came from a second reading of the plan and the specification, without simulation. Each was run on the shortest bench that shows it, on the schematic, and is kept as a row of the project's own configuration. The first round (R1..R9) is in docs/review.md.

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
     - Feed-forward capacitor across the sense stack and a short excess mirror; a small-signal run of the loop on 1 nF outside CI gave at least 47 degrees at ss_cold.
     - limiter_step at every corner (rows limiter_peak, limiter_ripple).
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
