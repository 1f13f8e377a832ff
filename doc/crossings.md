# Crossings: each block's shortest bench outside the three sign-off corners

`make crossings` runs crossings/robeh_crossings.toml (kept outside signoff/, so CI does not run
it), crossings/inductor_edges.sh, the clamp at +10 dBm and crossings/robeh_sense_crossings.toml. The block figures below are from
`signoff run crossings/robeh_crossings.toml -j 2 --out build/crossings/so` on the working tree of
commit e7775a4 (2026-12-26; the multiplier and the switch from their extractions, the clamp and
the detector from their schematics, detdelay on its 5 ns steps), with other simulations sharing
the machine; that run ends SIGNOFF PASS. The sense runs at the crossings of process and
temperature and the clamp at +10 dBm name their runs in their sections.

Corners: ss_hot (ss, 85 C), ff_cold (ff, -40 C), tt_rc_high (tt, 27 C, resistors and capacitors
high), tt_rc_low (tt, 27 C, both low); each row with the sign-off row's limit.

| Row (bench) | Limit | ss_hot | ff_cold | tt_rc_high | tt_rc_low |
|---|---|---|---|---|---|
| rf_node_cap (multcap), % | -3 to 3 | -0.024 | -0.012 | -0.017 | -0.017 |
| clamp_sink (clampiv), uA at 1.85 V | >= 150 | 251.1 | 443.6 | 282.8 | 282.8 |
| clamp_leak (clampiv), nA at 1.0 V | <= 10 (set at typ) | 2.71 | 0.22 | 1.34 | 1.34 |
| clamp_leak_hot (clampiv), nA at 1.2 V | <= 1000 | 13.8 | 5.5 | 10.6 | 10.6 |
| clamp_stability (clampstab), deg | >= 45 | 68.1 | 65.2 | 78.9 | 72.5 |
| close_threshold (thresh, nominal), V | 0.975 to 1.125 | 1.0536 | 1.0466 | 1.0498 | 1.0519 |
| hysteresis (thresh, nominal), V | >= 0.1 | 0.1594 | 0.1554 | 0.1568 | 0.1583 |
| vsg_dead (thresh, nominal), V | <= 0.05 | 0.0018 | 0.0070 | 0.0036 | 0.0042 |
| det_delay_close (detdelay), us | <= 1 | 0.205 | 0.355 | 0.268 | 0.222 |
| det_delay_open (detdelay), us | <= 1 | 0.199 | 0.275 | 0.239 | 0.211 |
| switch_drop (switchdc, extracted), mV at 11 uA | <= 20 | 1.00 | 6.43 | 1.27 | 1.27 |
| switch_leak (switchdc, extracted), nA at Vsg = 50 mV | <= 100 | 0.048 | 0.001 | 0.002 | 0.002 |

Every block works at every crossing, the clamp's loop included (it missed at every crossing
before its redesign, 29.3 to 42.7 degrees). The thresholds here are the nominal sample; the
mismatch run stays at the three sign-off corners. The clamp's and the detector's rows here are
their schematics'; their drawn cells' rows run at the sign-off corners. The clamp's +10 dBm runs
are in their own section below.

## The rated output at the crossings of process and temperature

V_L after the switch at -14 dBm into 1 uA (the sense bench: switch latched closed, settled
within 1 mV), resistors and capacitors typical, every cell as drawn and extracted, with the
pockets drawn to their diffusion and the 225 nH tank (doc/failures.md note 82). Seven crossings
and ff at -20 C from `signoff run crossings/robeh_sense_crossings.toml -v -j 2 --out
build/crossings/sense9` on the working tree of commit e7775a4 (2026-12-26; that run ends SIGNOFF
PASS, every run settled); tt at 27 C is the sign-off corner typ and ff at -40 C
signoff/robeh_cold.toml's ff_cold, both from the CI run of e7775a4.

| Transistors | -40 C | -20 C | 27 C | 85 C |
|---|---|---|---|---|
| ss | 1.1671 V | | 1.2336 V | 1.2743 V |
| tt | 1.3213 V | | 1.3619 V (typ) | 1.3341 V |
| ff | 1.2247 V (ff_cold) | 1.2905 V | 1.3506 V | 1.3291 V |

The limit is 1.0 V. The worst crossing is ss at -40 C, 167 mV above it. With resistors and
capacitors high, ss at -40 C (the sign-off corner slow_cold) gives 1.0727 V, and with them low
ff at -40 C (signoff/robeh_cold.toml's ff_cold_rclow) gives 1.0892 V, both from the CI run of
e7775a4: the two ends of the RF node's spread, which the 225 nH tank evens.

## The inductor's tolerance: 225 nH, Q = 10

The tank is tuned over the sign-off corners and ff at -40 C (resistors and capacitors typical and
low) and -20 C (doc/failures.md notes 80 and 82), and the RF node's spread over the corners
(125.4 to 142.6 fF at -14 dBm) takes most of the tuning window. The design script's worst V_L
after the switch at -14 dBm into 1 uA over those six corners, with the inductor at its edges
(design/robeh_rect.py's rectifier of the drawn cells and design/robeh_map.py's worst(), a scratch
run on the working tree of commit e7775a4, 2026-12-26):

| Inductor tolerance | Worst V_L (script) | At |
|---|---|---|
| +/- 0.25 % | 1.049 V | ff, -40 C, passives low |
| +/- 0.5 % | 1.025 V | ff, -40 C, passives low |
| +/- 1 % | 0.979 V | ff, -40 C, passives low |
| +/- 2 % | 0.892 V | ff, -40 C, passives low |

On transistors the chain at ff, -40 C with passives low ran 17 mV above the script at the nominal
value (signoff sim of sense, note 82). A +/- 2 % part class does not hold the rated output at
every corner. crossings/inductor_edges.sh (sense and pce at the +/- 2 % edges) was not run on
225 nH; its last runs, on 207 nH at the three sign-off corners, are in this file as of commit
6eabd05.

## The clamp in a strong field: +10 dBm from empty

A tag near a reader sees more than the 0 dBm of the clamp row. `signoff sim signoff/robeh.toml
clamp --corner typ,slow_cold,fast_hot --at pav_dbm=10 -j 3 --out build/crossings/clamp_p10` (the
clamp bench: the chain from empty, load off, 16 us), on the working tree of commit e7775a4,
2026-12-26, every cell drawn and extracted, 225 nH:

| Corner | Highest VOUT in the run (vdev_max) | VOUT at the end | Still rising in the last us | Extrapolated end state |
|---|---|---|---|---|
| typ | 1.694 V | 1.672 V | 4.4 mV | 1.717 V |
| slow_cold | 1.653 V | 1.636 V | 4.4 mV | 1.729 V |
| fast_hot | 1.705 V | 1.683 V | 4.4 mV | 1.715 V |

The bench prints vout_max as unsettled at every corner, since VOUT still creeps up on the clamp's
slow inner nodes after 16 us; the extrapolated end states stay within the devices' 1.95 V by
220 mV or more.
