# Crossings: each block's shortest bench outside the three sign-off corners

`make crossings` runs crossings/robeh_crossings.toml (kept outside signoff/, so CI does not run
it), crossings/inductor_edges.sh and the clamp at +10 dBm. The block figures below are from
`signoff run crossings/robeh_crossings.toml -j 2 --out build/crossings/so` on the working tree of
commit cf67dfd (2026-12-25; the clamp and detector of doc/failures.md notes 62 and 64, the drawn
switch from its extraction), with other simulations sharing the machine; that run ends SIGNOFF
PASS. The inductor's edges are from an earlier run, named in their section.

Corners: ss_hot (ss, 85 C), ff_cold (ff, -40 C), tt_rc_high (tt, 27 C, resistors and capacitors
high), tt_rc_low (tt, 27 C, both low); each row with the sign-off row's limit.

| Row (bench) | Limit | ss_hot | ff_cold | tt_rc_high | tt_rc_low |
|---|---|---|---|---|---|
| rf_node_cap (multcap), % | -3 to 3 | -0.027 | -0.012 | -0.018 | -0.018 |
| clamp_sink (clampiv), uA at 1.85 V | >= 150 | 251.1 | 443.6 | 282.8 | 282.8 |
| clamp_leak (clampiv), nA at 1.0 V | <= 10 (set at typ) | 2.71 | 0.22 | 1.34 | 1.34 |
| clamp_leak_hot (clampiv), nA at 1.2 V | <= 1000 | 13.8 | 5.5 | 10.6 | 10.6 |
| clamp_stability (clampstab), deg | >= 45 | 68.1 | 65.2 | 78.9 | 72.5 |
| close_threshold (thresh, nominal), V | 0.975 to 1.125 | 1.0488 | 1.0507 | 1.0509 | 1.0509 |
| hysteresis (thresh, nominal), V | >= 0.1 | 0.1522 | 0.1573 | 0.1553 | 0.1541 |
| vsg_dead (thresh, nominal), V | <= 0.05 | 0.0038 | 0.0142 | 0.0078 | 0.0090 |
| det_delay_close (detdelay), us | <= 1 | 0.331 | 0.604 | 0.325 | 0.351 |
| det_delay_open (detdelay), us | <= 1 | 0.222 | 0.438 | 0.234 | 0.263 |
| switch_drop (switchdc, extracted), mV at 11 uA | <= 20 | 1.00 | 6.43 | 1.27 | 1.27 |
| switch_leak (switchdc, extracted), nA at Vsg = 50 mV | <= 100 | 0.048 | 0.001 | 0.002 | 0.002 |

Every block works at every crossing, the clamp's loop included (it missed at every crossing
before its redesign, 29.3 to 42.7 degrees). The thresholds here are the nominal sample; the
mismatch run stays at the three sign-off corners. The clamp's +10 dBm runs are in their own
section below.

## The inductor's part class: 207 nH +/- 2 %, Q = 10

sense (-14 dBm, 1 uA) and pce (-10 dBm, 100 kohm) with the series inductor at its edges, the
extracted multiplier and match (crossings/inductor_edges.sh at each corner, on the sources of
commit 1c19c77, 2026-12-24, with the design script's map sharing the machine): the clamp and the
detector before their redesign (notes 62, 64) and the switch and store as schematics; not run
again on this issue's design:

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

## The clamp in a strong field: +10 dBm from empty

A tag near a reader sees more than the 0 dBm of the clamp row. `signoff sim signoff/robeh.toml
clamp --corner typ,slow_cold,fast_hot --at pav_dbm=10 -j 3` (the clamp bench: the chain from
empty, load off, 16 us), on the working tree of commit cf67dfd, 2026-12-25:

| Corner | Highest VOUT in the run (vdev_max) | VOUT at the end | Still rising in the last us | Extrapolated end state |
|---|---|---|---|---|
| typ | 1.703 V | 1.695 V | 3.8 mV | 1.715 V |
| slow_cold | 1.666 V | 1.658 V | 4.1 mV | 1.685 V |
| fast_hot | 1.711 V | 1.703 V | 3.7 mV | 1.720 V |

The bench prints vout_max as unsettled at every corner, since VOUT still creeps up on the clamp's
slow inner nodes after 16 us; the extrapolated end states stay within the devices' 1.95 V by
230 mV or more (before the clamp's redesign: highest 1.782 / 1.895 / 1.700 V, scratch runs of the
landed chain).
