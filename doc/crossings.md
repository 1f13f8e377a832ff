# Crossings: each block's shortest bench outside the three sign-off corners

`make crossings` runs crossings/robeh_crossings.toml (kept outside signoff/, so CI does not run
it) and crossings/inductor_edges.sh. The figures below are from those runs, on the sources of
commit 4c43aed (the blocks; 67960ad adds the multiplier's row, with the same cells) and b737918 (the inductor's edges; the multiplier, match and
bench library are the same in both), 2026-12-24, with other simulations sharing the machine.

Corners: ss_hot (ss, 85 C), ff_cold (ff, -40 C), tt_rc_high (tt, 27 C, resistors and capacitors
high), tt_rc_low (tt, 27 C, both low); each row with the sign-off row's limit.

| Row (bench) | Limit | ss_hot | ff_cold | tt_rc_high | tt_rc_low |
|---|---|---|---|---|---|
| rf_node_cap (multcap), % | -3 to 3 | -1.17 | -1.32 | -1.17 | -1.31 |
| clamp_sink (clampiv), uA at 1.85 V | >= 150 | 236.3 | 268.8 | 233.0 | 281.8 |
| clamp_leak (clampiv), nA at 1.0 V | <= 10 (set at typ) | 8.94 | 0.68 | 3.94 | 3.94 |
| clamp_leak_hot (clampiv), nA at 1.2 V | <= 1000 | 125.6 | 20.8 | 69.8 | 69.8 |
| clamp_stability (clampstab), deg | >= 45 | **30.5** | **42.7** | **34.7** | **29.3** |
| close_threshold (thresh, nominal), V | 0.975 to 1.125 | 1.0424 | 1.0537 | 1.0487 | 1.0424 |
| hysteresis (thresh, nominal), V | >= 0.1 | 0.1447 | 0.1605 | 0.1536 | 0.1461 |
| vsg_dead (thresh, nominal), V | <= 0.05 | 0.0033 | 0.0125 | 0.0067 | 0.0078 |
| det_delay_close (detdelay), us | <= 1 | 0.279 | 0.724 | 0.498 | 0.376 |
| det_delay_open (detdelay), us | <= 1 | 0.257 | 0.755 | 0.444 | 0.284 |
| switch_drop (switchdc), mV at 11 uA | <= 20 | 1.00 | 6.43 | 1.27 | 1.27 |
| switch_leak (switchdc), nA at Vsg = 50 mV | <= 100 | 0.043 | 0.001 | 0.002 | 0.002 |

Every block works at every crossing. The one miss, the clamp's phase margin, is the sign-off
row already open (signoff/pending, robeh:spec:clamp_stability; doc/failures.md, note 33); the
crossings add no new case. The thresholds here are the nominal sample; the mismatch run stays
at the three sign-off corners.

## The inductor's part class: 207 nH +/- 2 %, Q = 10

sense (-14 dBm, 1 uA) and pce (-10 dBm, 100 kohm) with the series inductor at its edges, the
extracted multiplier and match (crossings/inductor_edges.sh at each corner, on the sources of
commit 1c19c77, 2026-12-24, with the design
script's map sharing the machine):

| Corner | Inductor | sense: V_L after the switch | pce |
|---|---|---|---|
| slow_cold | 202.9 nH (-2 %) | 1.1685 V | 4.07 % (VLOAD 0.638 V) |
| slow_cold | 211.1 nH (+2 %) | 1.0626 V | 3.50 % (VLOAD 0.592 V) |
| typ | 202.9 nH (-2 %) | 1.2326 V | 0 % (the switch cycles within the run) |
| typ | 211.1 nH (+2 %) | unsettled: VLOAD 1.312 V, falling 1.4 mV in its last us | 0 % (the switch cycles) |
| fast_hot | 202.9 nH (-2 %) | unsettled: VLOAD 1.071 V, falling 1.3 mV in its last us | 0 % (load lost, cycling) |
| fast_hot | 211.1 nH (+2 %) | 1.2324 V | 0 % (load lost, cycling) |

At the nominal 207 nH see the sign-off run of the README. The sensitivity row holds at both
edges at every corner, with 33 mV over the 1.03 V budget at the worst settled edge (slow_cold,
+2 %); the two unsettled runs were still above 1.07 V and falling slowly at 4 us, so their end
states are not known to the millivolt: the fast_hot -2 % edge is the closest to the budget
(the design script puts it at 1.082 V, doc/failures.md note 56). pce is missed at every edge,
as at the nominal value (signoff/pending).

The runs before this issue's design moves (185 nH, the 15 um diodes) are in the project's
history: the cold corner lost the load at both edges.
