# ROBEH review table

One row for each finding of the design review of the architecture (ROBEH design review, DR1 to
DR9) and for the case of the second review of the plan, with the test or run that covers it and
its result. Figures are those of the sign-off run named in the README (signoff run -j 8 on commit 9a1c228, 2026-12-24) unless a row
names another run. A row whose test does not exist yet says so.

| Finding | Test or run | Result |
|---|---|---|
| DR1 passive stack cannot clamp | clamp row (chain, 0 dBm, from empty) at every corner; clamp_sink, clamp_leak, clamp_leak_hot rows (clampiv, the block's DC I-V); the I-V at each corner in doc/clamp_iv.png (made by benches/clamp_iv_plot.py); planted fault clamp_open | clamp met: highest VOUT 1.736 V typ, 1.859 V slow_cold, 1.642 V fast_hot (the first microsecond's overshoot; the extrapolated end states lie 0.2 to 0.3 V lower). Block: 924 uA at 1.85 V slow_cold (>= 150), 2.9 nA at 1.0 V typ (<= 10), 95 nA at 1.2 V fast_hot (<= 1000). A literal diode stack was tried and failed (doc/failures.md, note 9); the stack now sets a reference for a pfet sense stage. clamp_open caught (faults check). |
| DR2 conjugate-match sizing misses cold and pce | `make design` prints both rows' predicted figures at each corner, for its own choice and for the built cells; sense and pce rows at every corner | Design script, built cells (V_L after the switch, -14 dBm, 1 uA): typ 1.250, slow_cold 0.935, fast_hot 1.176 V; benches: 1.191 (typ), 0.954 (slow_cold), 1.139 (fast_hot) V. pce point (-10 dBm, 100 kohm): script 0.781/0.715/0.802 V (6.1/5.1/6.4 %); bench: switch opens at typ and fast_hot (0 %), 4.5 % at slow_cold. The script's own best choice predicts a miss at every corner (doc/failures.md, note 23). sensitivity (slow_cold) and pce are open, in signoff/pending. |
| DR3 RF-node capacitance left out parasitics | `make design` prints the RF-node capacitance term by term and alpha_P; the multiplier's schematic carries pockets, bottom plates and wiring as marked wire loads | Built cells, typ: RF node 159.7 fF (N C_D 61.5, pockets 49.5, plates and wiring 36.0, series reduction -14.2, RF rail 5.0, robeh_match 21.9); alpha_P 0.903 to 0.919 on the RF-coupled nodes at the three corners. The comparison with the extracted multiplier waits for its layout (second issue; signoff/pending layout-multiplier). |
| DR4 sense read its end state from above | sense and pce start latched closed below the estimated end state and print unsettled when the last microsecond moved more than 1 mV; the clamp bench judges a still-rising VOUT against its extrapolated end state; planted fault sense_short | sense approached from below at every corner (drift under 1 mV). sense_short caught (faults check). The rule's verdict is also a figure, settled, with its own row sense_settled (met at every corner), at which sense_short is aimed; a chain that has lost the load is reported as such, load_lost = 1, with the output it leaves (doc/failures.md, note 4). |
| DR5 load capacitance breaks the start-up | every chain bench loads the switch with 1 uA or 100 kohm beside C_L = 1 pF; own row n_close = 1 at every corner (startup) | n_close 1 at typ and slow_cold, 2 at fast_hot: the second closing comes from the detector's fast-ramp fault (DR6 row below), not from charge sharing. Open, in signoff/pending. The C_L sweep for the datasheet is not run yet (signoff/pending datasheet). |
| DR6 brown-out re-entry through the dead zone | thresh (0 -> 1.4 -> 0.3 -> 1.4 -> 0.6 V at 1 V/ms) with own row vsg_dead <= 50 mV at every corner and all 30 samples; brownout at typ; planted fault switch_default_on; added here: detramp (the same at the start-up's 0.3 V/us) with vsg_dead_fast, v_close_fast, n_close_first | vsg_dead met: worst 23.5 mV (typ, 30 samples each corner). brownout met: VOUT 0.656 V when RF returns, up again 3.07 us later. switch_default_on caught. detramp misses: on a 0.3 V/us ramp the detector closes the switch at 0.66 V (fast_hot) and 0.86 V (typ), VOUT - GATE 0.85 V, because its bias takes 30 to 40 us to settle; five attempts recorded (doc/failures.md, note 31). Open, in signoff/pending. |
| DR7 quiescent current in one state only | iq holds 1.0 V before and after a closing at 1.2 V and reports the larger mean | 67.7 nA (open hold 67.7, closed hold 66.0), met (<= 100). |
| DR8 the model's DC solution is not unique | model_agreement from an envelope transient; up and down sweeps | Not built: the Verilog-A model is the third issue (signoff/pending model, robeh:spec:model_agreement). |
| DR9 simulation cost | each bench's CPU time from the sign-off run below; the whole run's time in the README | Run times of the sign-off run (wall time of each run while eight ran at once on eight cores, about its CPU time): brownout 1 runs, 4.3 min (longest 4.3); clamp 3 runs, 14.6 min (longest 4.9); clampiv 3 runs, 0.0 min (longest 0.0); clampstep 3 runs, 0.0 min (longest 0.0); detdelay 1 runs, 0.0 min (longest 0.0); detramp 3 runs, 0.1 min (longest 0.0); iq 1 runs, 0.1 min (longest 0.1); pce 3 runs, 12.7 min (longest 4.3); release 3 runs, 6.8 min (longest 2.4); sense 4 runs, 16.7 min (longest 4.3); startup 3 runs, 25.1 min (longest 8.5); switchdc 2 runs, 0.0 min (longest 0.0); thresh 93 runs, 12.6 min (longest 0.3). All benches 93 CPU-min, planted faults about 8 more. Every RF run is within 10 CPU-min (longest: startup 8.5 at a 25 ps step, 30 us); every threshold run within 20 s (longest 0.3 min, with the clamp). The brown-out bench first took 17 CPU-min and the start-up 11.7 (doc/failures.md, notes 2 and 3); both were changed. |
| Second review, case 1: the clamp lets go too slowly | release (chain, 1 uA, settled at 0 dBm, stepped to -14 dBm) at every corner, own row clamp_release >= 0.9 V; clampstep (block, the same step) with clamp_step >= 0.9 V | release met: lowest VLOAD after the step 1.226 V (worst, fast_hot), and no dip at a constant 0 dBm (lowest VLOAD from 1 to 3 us 1.59 V or more). clampstep met: lowest VOUT 1.148 V. The clamp's pfet sense loses its drive as soon as VOUT falls, and its pull-down empties the shunt's gate in about 20 ns. |
