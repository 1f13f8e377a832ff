# Crossings: each block's shortest bench outside the three sign-off corners

`make crossings` runs crossings/robeh_crossings.toml (kept outside signoff/, so CI does not run
it), crossings/inductor_edges.sh, the clamp at +10 dBm and crossings/robeh_sense_crossings.toml. The block figures below are from
`signoff run crossings/robeh_crossings.toml -j 2 --out build/crossings/so` on the working tree of
commit cf67dfd (2026-12-25; the clamp and detector of doc/failures.md notes 62 and 64, the drawn
switch from its extraction), with other simulations sharing the machine; that run ends SIGNOFF
PASS. The sense runs at the crossings of process and temperature and the clamp at +10 dBm name
their runs in their sections.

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
mismatch run stays at the three sign-off corners. The two detector delay rows were read on
detdelay's former 0.2 us steps, which read delays short (the drawn detector's by 4.5 to 38 % at
the sign-off corners, doc/failures.md note 81); they were not run again. The clamp's +10 dBm runs
are in their own section below.

## The rated output at the crossings of process and temperature

V_L after the switch at -14 dBm into 1 uA (the sense bench: switch latched closed, settled
within 1 mV), resistors and capacitors typical, every cell as drawn and extracted, with the
211 nH tank. Seven crossings and ff at -20 C from `signoff run crossings/robeh_sense_crossings.toml
-j 8 -v --out build/crossings/sense9` on the working tree of commit 534cd79 (2026-12-26; that
run ends SIGNOFF PASS, every run settled); tt at 27 C is the sign-off corner typ and ff at -40 C
signoff/robeh_cold.toml's ff_cold, both from the CI run of 534cd79.

| Transistors | -40 C | -20 C | 27 C | 85 C |
|---|---|---|---|---|
| ss | 1.1326 V | | 1.1980 V | 1.2373 V |
| tt | 1.2584 V | | 1.3587 V (typ) | 1.3335 V |
| ff | 1.0560 V (ff_cold) | 1.1469 V | 1.3009 V | 1.3297 V |

The limit is 1.0 V. The worst is ff at -40 C, 56 mV above it; with resistors and capacitors
high, ss at -40 C (the sign-off corner slow_cold) gives 1.0527 V. On the 207 nH tank ff at -40 C
ended unsettled at 0.905 V and ff at -20 C gave 0.984 V (doc/failures.md note 80). ff at -40 C
with resistors and capacitors low was not run.

## The inductor's tolerance: 211 nH, Q = 10

The tank is tuned over the sign-off corners and ff at -40 and -20 C (doc/failures.md note 80),
and the RF node's spread over process takes the tuning window. The design script's worst V_L
after the switch at -14 dBm into 1 uA over typ, slow_cold, fast_hot and ff at -40 C and -20 C
(`python3 design/robeh_design.py --predict` on the drawn cells, 2026-12-26) with the inductor at
its edges:

| Inductor tolerance | Worst V_L (script) | At |
|---|---|---|
| +/- 0.25 % | 1.017 V | ff, -40 C |
| +/- 0.5 % | 0.994 V | ff, -40 C |
| +/- 1 % | 0.950 V | ff, -40 C |
| +/- 2 % | 0.861 V | ff, -40 C |

On transistors the chain at ff, -40 C ran 16 mV above the script at the nominal value. A +/- 2 %
part class does not hold the rated output at every corner. crossings/inductor_edges.sh (sense
and pce at the +/- 2 % edges) was not run on 211 nH; its last runs, on 207 nH at the three
sign-off corners, are in this file as of commit 6eabd05.

## The clamp in a strong field: +10 dBm from empty

A tag near a reader sees more than the 0 dBm of the clamp row. `signoff sim signoff/robeh.toml
clamp --corner typ,slow_cold,fast_hot --at pav_dbm=10 -j 3` (the clamp bench: the chain from
empty, load off, 16 us), on the working tree of commit cf67dfd, 2026-12-25, with the 207 nH tank;
not run again on 211 nH:

| Corner | Highest VOUT in the run (vdev_max) | VOUT at the end | Still rising in the last us | Extrapolated end state |
|---|---|---|---|---|
| typ | 1.703 V | 1.695 V | 3.8 mV | 1.715 V |
| slow_cold | 1.666 V | 1.658 V | 4.1 mV | 1.685 V |
| fast_hot | 1.711 V | 1.703 V | 3.7 mV | 1.720 V |

The bench prints vout_max as unsettled at every corner, since VOUT still creeps up on the clamp's
slow inner nodes after 16 us; the extrapolated end states stay within the devices' 1.95 V by
230 mV or more (before the clamp's redesign: highest 1.782 / 1.895 / 1.700 V, scratch runs of the
landed chain).
