# Design review findings and their coverage

The first review of the plan found nine faults (R1..R9). Each is listed here with the test or run that now covers it and its status after the runs of the first whole harvester. Figures are from schematic simulations at the corner named; the run that made each is run CI-1, the whole run recorded in the README. The second review's cases are in doc/design_review.rst.

| id | finding | covered by | status |
|---|---|---|---|
| R1 | The limiter's knee cannot fit its window | `limiter_dc` at every corner (rows limiter_onset, limiter_travel); rows clamp and surplus | Window closed: onset 1.59 V at ff_hot (at least 1.5 V), 2 mA reached by 1.87 V at ss_cold. Travel 75..146 mV misses its 60 mV budget and is listed as pending. |
| R2 | The LDO's start is slew-limited and the startup bench ends too early | `startup` (row harvest_typical, project row ldo_start); `cold_start` at every corner | A shaped start boost (about 70 mV/us); the startup bench runs until VOUT has held its window for 20 us. In run CI-1 VOUT entered its window 24.9 us after release at tt and held 1.140..1.228 V; cold_start gives 26..40 us at the three corners. |
| R3 | A fast VSTORE fall from 1.9 V drops VOUT | `ldo_line` at every corner (row ldo_line); `regulation` from 1.9 V | A feed-forward capacitor from VSTORE removes the Miller charge from the pass gate; VOUT stays at or above 1.18 V at tt. |
| R4 | The extracted rectifier would lose its well junctions | spice/rectifier_wells.spice keeps one junction per p-well and one for the deep n-well | Schematic only: the rectifier is not drawn yet. The test that the wrapper's areas equal the drawn wells comes with the layout and is on the pending list. |
| R5 | The surplus bench could pass with the LDO not regulating | `surplus` gives no figure unless VOUT stays in 1.14..1.26 V and EN stays high; planted fault por_stuck_low | In place; the fault is judged by every `signoff run`. |
| R6 | READY and the POR's fall point ignore the LDO's drop-out | `brownout` (row ready_brownout); `por_ramp` (fall point) | READY comes from regulation and falls with EN; fall at 1.28 V. |
| R7 | One match tuned at tt costs efficiency at ss_cold | `python3 -m kitharv.match` prints abs(Gamma) at every corner; row efficiency | The match is centred between tt and ss_cold on the schematic; efficiency misses 15% at ss_cold and ff_hot (pending). It must be redone from the extracted rectifier. |
| R8 | The startup bench would overrun its run-time budget | CPU time of each bench in the README | Starts at 1.32 V with preset stage nodes and a T/30 step, and stops 60 us later; it still took 2220 s in run CI-1 against the 6 minute budget (pending). |
| R9 | The LDO's error budget left out the divider | Divider legs 1.41 um wide in the LDO | Done in the circuit; the mismatch run and the model's untrimmed error come with the model (pending). |
