ROBEH design review: findings, fixes and covering runs
======================================================

One row for each finding of the ROBEH design review (DR1 to DR9 of the first round; the case of
the second round, the clamp's release; R1 to R5 of the review of the revised plan): the failing
case, its severity, the fix or the reason for none, the test or run that covers it, and its
result. Figures are those of the sign-off run named in the README unless a row names another
run (the rows of the first rounds keep the runs they were written from: `.ci/run` on a clean
clone of commit d672906, 2026-12-24). doc/failures.md holds the attempts behind each open row.

.. list-table::
   :header-rows: 1
   :widths: 8 22 8 22 20 20

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
     - Result
   * - DR1
     - A passive diode stack cannot clamp 40-540 uA at 0 dBm below 1.9 V and stay under 10 nA at
       1.0 V.
     - serious
     - A PTAT-referenced pfet sense drives a shunt nfet (robeh_clamp).
     - clamp row (chain, 0 dBm, from empty) at every corner; clamp_sink, clamp_leak,
       clamp_leak_hot (clampiv); doc/clamp_iv.png; planted faults clamp_open and clamp_sense_width
       (the latter moves the model's clamp figures).
     - clamp met: highest VOUT 1.743 V typ, 1.847 V slow_cold, 1.667 V fast_hot. clamp_sink 228 uA at 1.85 V slow_cold (>= 150), clamp_leak 3.9 nA at 1.0 V typ (<= 10), clamp_leak_hot 194 nA at 1.2 V fast_hot (<= 1000). clamp_open and clamp_sense_width caught (faults 6 of 6 in that run). The clamp was redrawn in this issue for its loop (R-rows below, note 33).
   * - DR2
     - Conjugate-match sizing misses the cold corner and the pce row.
     - serious
     - Capacitance-limited sizing with a resonant step-up; the design script maps both rows per N
       (feasibility map) and evaluates the built chain.
     - make design (map, built chain at each corner); sense and pce rows at every corner.
     - Map (make design): the best worst-corner figures over N 2-10 are 0.68 V at -14 dBm into 1 uA and 9.1 % PCE at -10 dBm: both rows beyond reach in the model. Built chain, transistors: sense 1.223 V typ, 1.006 V fast_hot, load lost at slow_cold (0.14 V); pce 0 % typ (load lost), 3.5 % slow_cold, no value at fast_hot (the switch cycles). Three pce attempts and the cold corner's inductor scan in doc/failures.md notes 37-38; both rows open in signoff/pending.
   * - DR3
     - The RF-node budget left out pockets, plates and wiring.
     - serious
     - The multiplier is drawn; the design script sums the RF node from the kit's devices, the
       drawn pockets and the tile's extracted wiring.
     - signoff/multiplier.toml, row rf_node_cap (extracted against the script's sum, +/- 3 %),
       every corner.
     - met: extracted RF node against the script's sum -1.13 to -1.38 % at the three corners, -1.17 to -1.32 % at the four crossings (doc/crossings.md); 137.8 fF at typ.
   * - DR4
     - sense read its end state from above and could pass a failing chain.
     - serious
     - sense and pce start latched closed below the estimated end state; the drift rule (shared
       include benches/lib/drift.spice) prints unsettled when the last microsecond moved > 1 mV.
     - sense_settled row; planted fault sense_short; tests/test_measure.py (drift cases).
     - sense_settled met at every corner (each run ended settled or with the load visibly lost); sense_short caught (aimed at sense_settled_typ); the drift include's cases pass in pytest. A run whose last microsecond moves prints no value (pce at fast_hot in the named run).
   * - DR5
     - C_L breaks the start-up by charge sharing.
     - serious
     - Every chain bench loads the switch with C_L = 1 pF; own row n_close = 1.
     - startup (n_close) at every corner.
     - n_close = 1 at every corner (met). Outside CI, the start-up with a larger C_L (crossings/loadcap.toml, `make loadcap`; datasheet, Load capacitance): one closing up to 2.5 pF at fast_hot (five at 2.75 pF) and up to 3.5 pF at typ (two at 5 pF); nominal devices, slow_cold not run (the chain cannot carry the load there).
   * - DR6
     - Brown-out re-entry through the detector's dead zone.
     - serious
     - A keeper that works with no comparator; the detector's resting nodes on their safe rails.
     - thresh (vsg_dead, 30 samples a corner), detramp (vsg_dead_fast, v_close_fast,
       n_close_first), brownout at typ, planted fault switch_default_on.
     - vsg_dead met: worst 20.6 mV (slow_cold, 30 samples at each corner); brownout 3.50 us at typ (met); switch_default_on caught. detramp: v_close_fast 1.073-1.163 V and n_close_first 1 (met); vsg_dead_fast met on the rise everywhere and on the fall at typ and fast_hot (11-20 mV), missed on the fall at slow_cold (0.81 V, the switch opens late): open in signoff/pending.
   * - DR7
     - Quiescent current measured in one state only.
     - serious
     - iq holds 1.0 V before and after a closing and reports the larger mean.
     - quiescent row (iq, typ).
     - 68.2 nA at typ (<= 100), the larger of the open and closed holds; VOUT fed through 100 kohm with the store.
   * - DR8
     - The model's DC solution is not unique inside the hysteresis band.
     - serious
     - V_L of the model from an envelope transient from empty; the sweep steps up and down and
       marks the steps where the switch cycles.
     - model bench (row model_agreement, every corner); `make sweep` (doc/sweep.md);
       tests/test_model.py (the detector's hysteresis on a ramp, no event function in the source).
     - model_agreement 15.2 mV at typ and 14.1 mV at fast_hot (met); 212 mV at slow_cold (missed: the chain cannot carry the load there, the transistors' sense run ends as the switch opens and the model's switch cycles; three attempts in doc/failures.md note 47, open in signoff/pending). The sweep (doc/sweep.md, make sweep on d672906) marks the steps where the switch cycles at each corner. tests/test_model.py passes (15 cases).
   * - DR9
     - Simulation cost over its budget.
     - serious
     - Steady-state benches start near their end state; RF runs within 10 CPU-min.
     - doc/cost.md from the CI run; CI's total in the README.
     - doc/cost.md from the CI run named in the README: all bench runs 148 minutes (the model bench adds 18), CI 24.4 min on 8 cores. Every RF run is within 10 CPU-min: the -14 dBm start-up took 12.9 min a run in the CI run of commit 83c9a01 and now runs 25 us at 31.25 ps, 8.8 min (doc/failures.md note 43).
   * - Second round, case 1
     - The clamp lets go too slowly when 0 dBm steps to -14 dBm.
     - serious
     - The sense pfet's source is VOUT, so a fall cuts its drive at once; the pull-down empties the
       shunt gate in tens of ns.
     - release (chain) at every corner, row clamp_release; clampstep (block), row clamp_step.
     - clamp_release met: lowest VLOAD within 5 us of the step 1.125 V (fast_hot); clamp_step met: lowest VOUT 1.145 V (fast_hot).
   * - R1
     - Magic extracts the pocket junction by area only, a third of the kit's; an inductor retuned
       to that extraction fails on silicon.
     - serious
     - The extracted netlist carries each pocket's junction from the kit's area and sidewall
       capacitance over the drawn area and perimeter, at the corner (layout/robeh_mult_pockets.py);
       confirmed once at typ against the kit's diode; the inductor was rescanned on it.
     - rf_node_cap (signoff/multiplier.toml); a sense run at typ with the kit's junction diode
       (less its series resistance, which stops ngspice), recorded in doc/failures.md note 34;
       the inductor scan of note 38.
     - Done as described: equal to the kit's diode in .ac within 0.002 % at each corner; sense at typ 1.2173 V with the kit's junction diode against 1.2201 V with the linear pockets. With the drawn pockets the slow corner lost the load at every inductor scanned (165-190 nH, note 38): sensitivity at slow_cold open.
   * - R2
     - The inductor's tolerance was outside every row.
     - serious
     - The inductor is a part class of +/- 2 % at Q = 10; sense and pce at the worst corner at both
       edges, outside CI.
     - make crossings (crossings/inductor_edges.sh), recorded in doc/crossings.md.
     - Recorded (doc/crossings.md): at typ 1.168 V (-2 %) and 1.237 V (+2 %), so the typical row holds at both edges; at slow_cold the chain loses the load at both edges (the row is already missed there). pce 0 % at typ at both edges, 4.1 % and 0 % at slow_cold.
   * - R3
     - detector_startup could not see a switch passing less than the load.
     - serious
     - The row's figure is VOUT where the switch first conducts: its current above 100 nA or
       VOUT - GATE above 50 mV.
     - detector_startup (startup.v_close_first) at -14 dBm and 0 dBm, every corner.
     - met at every corner: first conduction at 1.157 / 1.115 / 1.118 V at -14 dBm and 1.736 / 1.847 / 1.365 V at 0 dBm (typ / slow_cold / fast_hot). The detector was redesigned for it (a bias from VREF, a bias-ready flag; doc/failures.md note 42).
   * - R4
     - No row saw the half-open settle.
     - serious
     - The decision regenerates through the transition (detector); a chain bench with a closed end
       state below 0.90 V.
     - snap bench, rows snap_mid (<= 1 us mid-way) and snap_open (>= 1 full opening), every
       corner.
     - met at every corner: snap_mid 0.014 / 0.026 / 0.007 us, snap_open 5 / 1 / 6 (typ / slow_cold / fast_hot); thresh_closings = 2 at every corner (no chatter through 100 kohm).
   * - R5
     - The CPU budget did not close on the plan's own numbers.
     - serious
     - Per-bench cost table from CI's run; 0 dBm start-up a few microseconds; faults on short
       benches; the multiplier's row and fault on capacitance and LVS.
     - doc/cost.md; the README's CI time.
     - doc/cost.md, from the CI run of 89f4d13: .ci/run 25.9 min on 8 cores, 178 bench-minutes, the longest chain run 8.3 min (the -14 dBm start-up); the 0 dBm start-up runs 4 us (about 2 CPU-min); faults on short benches or typical-only rows (clamp_open on clamp_sink, switch_default_on and no_hysteresis on the nominal thresh rows, sense_short on sense_settled_typ with a 1.2 us run, bessel_slip on pytest, clamp_sense_width on clamp_op; the six faults took 84 s of wall time); the multiplier's row and fault on capacitance and LVS (under 20 s).

Third review (V1 to V9, the corners, the drawn multiplier and the model). Figures from the runs
named in each row and, where the row says so, the sign-off run of the README (the CI run of
cf67dfd).

.. list-table::
   :header-rows: 1
   :widths: 8 22 8 22 20 20

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
     - Result
   * - V1
     - The design script did not predict the drawn chain (-117 / +503 mV at typ / fast_hot).
     - serious
     - design/robeh_rect.py: the drawn tile as extracted, a diode law from block runs of one
       drawn diode at the swing, the RF node's harmonics; the script runs on the drawn tile.
     - rect bench and its row rect_error (<= 30 mV at every corner); tests/test_rect.py; every
       design move's prediction in doc/failures.md (notes 50-52, 56) before its run.
     - rect_error within 8 mV at every corner on each of the four designs run (notes 48-52);
       in the sign-off run of the README (CI run of cf67dfd) 0.48 / 4.79 / 2.48 mV at typ /
       slow_cold / fast_hot. The papers' model stays for the optimum and its published answers.
   * - V2
     - pce had no figure at fast_hot (the switch cycles).
     - serious
     - A switch that cycles within the run gives 0 % and the mean over its whole cycles as a
       second figure (benches/lib/cycles.spice, with its cases in pytest).
     - pce at every corner; tests/test_measure.py (cycles cases).
     - A number at every corner (0 % where the switch cycles): 0 / 3.82 / 0 % at typ /
       slow_cold / fast_hot in the CI run of cf67dfd (fast_hot's mean over whole cycles
       5.86 %). pce stays open with its bound (note 57).
   * - V3
     - The clamp's gate is a high-impedance node at every current.
     - serious
     - The sense current into a diode-connected nfet that the shunt mirrors 25 times (the gate's
       impedance 1/gm falls as the current rises), a threshold sink ahead of it so that nothing
       is multiplied at 1.0 V, a low-Vt follower and a high-Vt sense pfet for a sharp knee
       (doc/failures.md note 62, thirteen recorded variants).
     - clampstab at every corner and at the crossings; clampiv, clampstep, release, clamp.
     - clamp_stability met: 76.5 / 54.4 / 80.5 degrees (typ / slow_cold / fast_hot; 32.5-35.6
       before), at the crossings 65.2-78.9 degrees (signoff run of crossings/robeh_crossings.toml
       on the clamp's branch, note 62); clamp, clamp_sink, clamp_leak, clamp_leak_hot, clamp_step,
       clamp_release met in the sign-off run of the README. The clamp drawn (V9): clampstab on
       its extraction 75.8 / 53.8 / 79.6 degrees, clampstab_split at most 0.014 mV (CI run of
       c67089f; notes 71, 72).
   * - V4
     - Sensitivity at fast_hot had 6 mV of margin.
     - serious
     - Moves of notes 50-52 and the inductor chosen with its edges (note 56).
     - sense at every corner; crossings/inductor_edges.sh at every corner (doc/crossings.md).
     - sense 1.277 / 1.164 / 1.147 V (typ / slow_cold / fast_hot, 206 nH, note 52); at 207 nH
       +/- 2 % every settled edge above 1.062 V (doc/crossings.md).
   * - V5
     - The cold corner sat at what the inductor could pass.
     - serious
     - Less capacitance that is not diode (the match at the kit's least MIM), alpha raised
       (30 um plates), narrower diodes along the map's ridge, one inductor chosen for the best
       worst-corner V_L (not centred); the C_in spread printed beside the inductor's +/- 2 %.
     - make design (map, drawn design, spread); three recorded moves (notes 50-52).
     - C_in spread +/- 8.9 % to +/- 6.1 %; slow_cold 0.45 V (rectifier alone) to 1.164 V after
       the switch in the chain (note 52).
   * - V6
     - model_agreement at slow_cold compared two different states.
     - serious
     - The model runs through the sense bench's procedure; both sides print the load state; a
       disagreement is a word that fails the row (note 55).
     - model_agreement at every corner; tests/test_model.py.
     - Met at every corner in the sign-off run of the README (CI run of cf67dfd): 7.61 / 19.38 /
       35.97 mV at typ / slow_cold / fast_hot, the load held on both sides at every corner
       (notes 60, 61).
   * - V7
     - The detector opens late at slow_cold.
     - serious
     - A fall path on the bias: a quarter-size mirror whose source follows VOUT through 10 Mohm
       and 98 fF, so that on a fall its current grows with the lag, more at the cold corner;
       two leaking devices narrowed to pay for it at fast_hot (note 64, thirteen recorded
       attempts).
     - detdelay and detramp at every corner; the own current (iq) at every corner.
     - On the drawn detector's extraction: det_delay_close / det_delay_open 1.017 / 0.952 us at
       slow_cold (5 ns steps; the closing over its budget, DD1), vsg_dead_fast 0.017 / 0.025 /
       0.008 V (typ / slow_cold / fast_hot; CI run of 89f4d13). The drawing first missed them
       (1.74 / 1.87 us, 0.62 V, note 69); built after O1 was made local, the tail raised to 16 x
       and NBP tied to VOUT by a MIM with a start-up pull-down (note 78). Own current, the
       quiescent row's figure, 91.8 / 52.5 / 255.6 nA at typ / slow_cold / fast_hot (CI run at
       typ; scratch iq runs at the others) against 71.6 / 41.1 / 210.0 nA on the schematic with
       its estimated wire loads: at fast_hot it costs some 9 mV of V_L, paid by the 0.2 V of
       margin there. On the schematic (CI run of c67089f, 0.2 us steps): 0.760 / 0.584 us and
       0.039 V at slow_cold.
   * - V8
     - Drawing could undo the rectifier's margin unseen.
     - serious
     - The match drawn with the multiplier and the tank tuned on both extractions (rectifier
       issue); the switch, the store (in this issue's first part) and the clamp drawn, each
       simulated from its extraction in every chain row; sense, pce, startup, detector_startup
       and clamp set beside the earlier named runs.
     - signoff/match.toml, switch.toml, store.toml, clamp.toml (DRC, LVS, each its row); every
       chain row on the extractions; the five rows against the CI runs of cf67dfd and a8bd5ea.
     - CI run of 89f4d13 (every cell drawn and built) against that of a8bd5ea (the detector a
       schematic with estimated wire loads): sense 1.349 / 1.149 / 1.198 V (typ / slow_cold /
       fast_hot; -1 / -2 / -16 mV), pce 0 / 3.81 / 0 % (-0.01 at slow_cold), startup 7.95 /
       11.89 / 6.78 us (+0.68 / +1.65 / +0.46 us), detector_startup at least 1.137 V (+36 mV),
       clamp 1.532 / 1.535 / 1.524 V (the same). Sense at fast_hot and startup are worse by more
       than 5 mV or their margin's noise: the built detector's own current and its start-up's
       overdrive (note 78, each figure and its cause). The sense bench now restarts 10 mV below
       its estimates (note 78): its figure depends on that start by up to some 4 mV. Against the
       CI run of c67089f the figures of a8bd5ea were within 1 mV.
   * - V9
     - Cells drawn before their design is settled.
     - serious
     - A cell is drawn once its rows pass at the corners and crossings: the switch and the
       store, then the clamp once its loop was closed, then the detector, whose first drawing
       missed the slow_cold delay rows on its extraction and was built once its first stage,
       bias and driver carried the drawn wiring (note 78).
     - signoff/switch.toml, store.toml, clamp.toml and det.toml (DRC, LVS, one row each on the
       block alone); every chain row on the extractions.
     - switch, store, clamp and det SIGNOFF PASS in the CI run of 89f4d13 (clamp_sink 361.0 uA
       on the extraction; the detector's close threshold on its extraction 1.0575-1.0583 V); no
       cell left unbuilt (layout-det off signoff/pending).

Fourth review (W1 to W4, the drawn rectifier and match). Figures from the runs named in each row
(working tree of 2026-12-25) and, where the row says so, the sign-off run of the README.

.. list-table::
   :header-rows: 1
   :widths: 8 22 8 22 20 20

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
     - Result
   * - W1
     - The switch stays closed as the output falls at slow_cold (pce holds VLOAD at 0.619 V).
     - serious
     - The detector's opening redesigned (V7). The pce case itself is not the detector's: VOUT
       settles 20 mV above the open threshold and the hvt switch near its threshold drops
       0.29 V at 6.2 uA (note 63); a wider switch waits for the detector's driver.
     - vsg_dead_fast and det_delay_open at every corner; sense and pce print vload_closed_min
       (the lowest VLOAD while the switch is closed); the datasheet's claim checked against them
       (datasheet, "The load's supply while the switch is closed").
     - The rows met (V7); pce at slow_cold still 0.618 V while closed: the datasheet states it,
       and fault-W1 stays in signoff/pending.
   * - W2
     - The model's tank was detuned by its refit point (state_differs at every corner).
     - serious
     - The cause was the card: the model ran with its default 185 nH, the benches with 207 nH;
       the card now takes the chain's inductor, and the RF block is refitted where the model's
       own latched run settles (note 60).
     - The model bench at the three corners (model_agreement).
     - model_agreement met at every corner (7.61 / 19.38 / 35.97 mV, the CI run of cf67dfd),
       the same load state on both sides; one refit at slow_cold and fast_hot, none at typ.
   * - W3
     - The clamp's soft knee cost the chain about 0.25 uA at typ's operating point.
     - minor
     - The mirror clamp's sharper knee (V3, note 62).
     - clampiv at the operating points; own row clamp_op (the clamp at 1.35 V, typ, at most
       100 nA), with the planted fault clamp_sense_width aimed at it.
     - 25.8 nA at 1.29 V typ (227 before), 2.7 nA at 1.15 V slow_cold, 8.7 nA at 1.10 V
       fast_hot; clamp_op 48.7 nA; sense at typ 1.352 V against 1.287 V.
   * - W4
     - Sensitivity's margin is under 1 dB at every corner.
     - minor
     - The datasheet gives the least available power that holds 1.0 V into 1 uA at each corner,
       to 0.25 dB.
     - `make sensitivity` (doc/sensitivity.md, doc/sensitivity_table.py and its cases in
       tests/test_sensitivity_table.py).
     - doc/sensitivity.md and the datasheet's "Sensitivity in dBm".
   * - FC1
     - Rated output below 1.0 V, ff at -40 and -20 C.
     - serious
     - Inductor retuned to 211 nH (note 80).
     - signoff/robeh_cold.toml; sense at the crossings.
     - 1.056 V ff -40 C, 1.053 V slow_cold (CI of 534cd79).
   * - FC2
     - Rated output 0.905 V at ff, -40 C, passives low.
     - serious
     - Pockets drawn to their diffusion; 225 nH (note 82).
     - signoff/robeh_cold.toml, corner ff_cold_rclow.
     - 1.089 V there, 1.073 V slow_cold (CI of e7775a4).
   * - DD1
     - Detector delays read on 0.2 us steps: closing 0.971 us printed.
     - minor
     - 5 ns steps, GATE's wire added (note 81).
     - detdelay at slow_cold.
     - Closing 1.017 us, over its 1 us budget (pending); opening 0.952 us.
