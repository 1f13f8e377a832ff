ROBEH design review: findings, fixes and covering runs
======================================================

One row for each finding of the ROBEH design review (DR1 to DR9 of the first round; the case of
the second round, the clamp's release; R1 to R5 of the review of the revised plan): the failing
case, its severity, the fix or the reason for none, the test or run that covers it, and its
result. Figures are those of the sign-off run named in the README (RUN_NAME) unless a row names
another run. doc/failures.md holds the attempts behind each open row.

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
       clamp_leak_hot (clampiv); doc/clamp_iv.png; planted fault clamp_open.
     - DR1_RESULT
   * - DR2
     - Conjugate-match sizing misses the cold corner and the pce row.
     - serious
     - Capacitance-limited sizing with a resonant step-up; the design script maps both rows per N
       (feasibility map) and evaluates the built chain.
     - make design (map, built chain at each corner); sense and pce rows at every corner.
     - DR2_RESULT
   * - DR3
     - The RF-node budget left out pockets, plates and wiring.
     - serious
     - The multiplier is drawn; the design script sums the RF node from the kit's devices, the
       drawn pockets and the tile's extracted wiring.
     - signoff/multiplier.toml, row rf_node_cap (extracted against the script's sum, +/- 3 %),
       every corner.
     - DR3_RESULT
   * - DR4
     - sense read its end state from above and could pass a failing chain.
     - serious
     - sense and pce start latched closed below the estimated end state; the drift rule (shared
       include benches/lib/drift.spice) prints unsettled when the last microsecond moved > 1 mV.
     - sense_settled row; planted fault sense_short; tests/test_measure.py (drift cases).
     - DR4_RESULT
   * - DR5
     - C_L breaks the start-up by charge sharing.
     - serious
     - Every chain bench loads the switch with C_L = 1 pF; own row n_close = 1.
     - startup (n_close) at every corner.
     - DR5_RESULT
   * - DR6
     - Brown-out re-entry through the detector's dead zone.
     - serious
     - A keeper that works with no comparator; the detector's resting nodes on their safe rails.
     - thresh (vsg_dead, 30 samples a corner), detramp (vsg_dead_fast, v_close_fast,
       n_close_first), brownout at typ, planted fault switch_default_on.
     - DR6_RESULT
   * - DR7
     - Quiescent current measured in one state only.
     - serious
     - iq holds 1.0 V before and after a closing and reports the larger mean.
     - quiescent row (iq, typ).
     - DR7_RESULT
   * - DR8
     - The model's DC solution is not unique inside the hysteresis band.
     - serious
     - V_L of the model from an envelope transient; up and down sweeps.
     - model_agreement (next issue).
     - Not built: the Verilog-A model is the next issue (signoff/pending: model,
       robeh:spec:model_agreement).
   * - DR9
     - Simulation cost over its budget.
     - serious
     - Steady-state benches start near their end state; RF runs within 10 CPU-min.
     - doc/cost.md from the CI run; CI's total in the README.
     - DR9_RESULT
   * - Second round, case 1
     - The clamp lets go too slowly when 0 dBm steps to -14 dBm.
     - serious
     - The sense pfet's source is VOUT, so a fall cuts its drive at once; the pull-down empties the
       shunt gate in tens of ns.
     - release (chain) at every corner, row clamp_release; clampstep (block), row clamp_step.
     - CASE1_RESULT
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
     - R1_RESULT
   * - R2
     - The inductor's tolerance was outside every row.
     - serious
     - The inductor is a part class of +/- 2 % at Q = 10; sense and pce at the worst corner at both
       edges, outside CI.
     - make crossings (crossings/inductor_edges.sh), recorded in doc/crossings.md.
     - R2_RESULT
   * - R3
     - detector_startup could not see a switch passing less than the load.
     - serious
     - The row's figure is VOUT where the switch first conducts: its current above 100 nA or
       VOUT - GATE above 50 mV.
     - detector_startup (startup.v_close_first) at -14 dBm and 0 dBm, every corner.
     - R3_RESULT
   * - R4
     - No row saw the half-open settle.
     - serious
     - The decision regenerates through the transition (detector); a chain bench with a closed end
       state below 0.90 V.
     - snap bench, rows snap_mid (<= 1 us mid-way) and snap_open (>= 1 full opening), every
       corner.
     - R4_RESULT
   * - R5
     - The CPU budget did not close on the plan's own numbers.
     - serious
     - Per-bench cost table from CI's run; 0 dBm start-up a few microseconds; faults on short
       benches; the multiplier's row and fault on capacitance and LVS.
     - doc/cost.md; the README's CI time.
     - R5_RESULT
