# Clamp attempts (clamp-v3 branch), issue 12 item 1 / design review V3, W3

Block benches only unless said; figures per corner typ / slow_cold / fast_hot. Run folders under
build/clamp/ (iv_<corner>_<tag>, stab_<corner>_<tag>, step_..., xstab_/xiv_ for crossings).
I(op) is the clamp current at the chain's -14 dBm operating point: 1.29 V typ, 1.15 V slow_cold,
1.10 V fast_hot (clampiv_iv.txt, interpolated).

## base (landed cell, 65f1893)
- clampstab pm_deg 32.5 / 35.6 / 35.3 (worst at 100 uA, crossing 60 MHz)
- clampiv: I(1.0) 3.94 / 0.53 / 16.8 nA; I(1.2) 69.8 / 17.9 / 194 nA; I(1.85) 254 / 228 / 291 uA
- I(op): 227 nA typ (1.29 V), 8.3 nA slow_cold (1.15 V), 59.6 nA fast_hot (1.10 V)
- V at 1 uA / 10 uA / 150 uA: typ 1.405/1.633/1.673, sc 1.451/1.661/1.700, fh 1.347/1.582/1.634

## Device study (x/vt.sp, x/ref*.sp, scratch ngspice at the sign-off corners' model sets)
- pfet_01v8 1/1 weak-inversion slope 100-170 mV/dec; Vsg at 100 nA falls 0.27 V from slow_cold to
  fast_hot. The old PTAT level (regular nfet follower 60/0.15) is 0.26 V typ and rises only
  0.16 V over the corners, so the sense pfet sits in strong inversion at the knee (Vsg 1.4 V):
  the reason for the soft knee of W3. A low-Vt follower raises the level (0.51 V at 1.6 V typ for
  60/0.15) and its PTAT spread (0.28 V for L 0.15, 0.21 V for L 0.18, 0.17 V for L 0.25).

## v1..v13: the mirror (sense current into a diode-connected nfet that the shunt mirrors)
Structure: XP (sense pfet, gate on ref) -> GATE; XD diode 0.5/L on GATE; XSH K x XD; XN a
threshold sink (gate on bias) that XP must exceed before the mirror conducts; no degeneration.
Break point unchanged (GATE between robeh_clamp_sense and robeh_clamp_shunt; XD is in sense).
- v1 lvt follower 60/0.15, XP 3/1, XN 0.5/10, XD 0.5/0.5, XSH 4/0.15: pm 98.7/98.7/96.4, but the
  mirror of unequal L compresses (the short shunt is velocity-limited): soft top, V(150u)
  1.77/1.73/1.82.
- v2 XD 0.5/2 (K ~ 100), XP 1/1: same softness (pm 94).
- v3 XD 0.5/0.15 matched to XSH 25/0.15 (K 50), XP 2/1: sharp (1 uA 1.40 -> 150 uA 1.57 typ) but
  pm 26.9/20.5/28.9 at 1 uA: near the knee the sense carries the threshold current, gm_p >> gm_D,
  and the gate's pole falls under the crossing.
- v4 K 25 (XSH 12.5), XN 0.5/20, XP 1/1: pm 75/59/72, V(150u) 1.68/1.61/1.76 (fast_hot high: the
  L 0.15 follower over-compensates in moderate inversion).
- v5 follower L 0.18, XP 1.5/1: corners flat (V(150u) 1.60/1.56/1.62) but knee 1.26 V typ:
  2.75 uA at 1.29 V typ.
- v6 XP 0.75/1, XN 0.5/4 (large threshold): knee sharp at 1.43 V but pm 41/30/48 at 1 uA and
  63 nA at 1.29 V (the threshold current is the pre-knee current).
- v7 XP pfet_01v8_hvt 1/1 (higher Vt: nearer weak inversion at the top), XN 2 x 0.5/10, K 25,
  follower lvt 60/0.18: pm 66.5/44.3/70.7; I(op) 25.8/2.7/8.5 nA; V(150u) 1.72/1.68/1.73.
- v8 XP 0.8/1, XN 2 x 0.5/20: pm 88/66/90 but top higher (V(150u) 1.73/1.69/1.74).
- v9 XP hvt 1/1, XN 2 x 0.5/13, XD 0.5/0.15, XSH 12.5/0.15: pm 76.8/55.2/79.8; I(op) 25.8/2.7/8.5
  nA; I(1.0) 1.34/0.27/3.81 nA; I(1.2) 10.6/4.9/19.1 nA; I(1.85) 283/365/267 uA;
  V(150u) 1.713/1.676/1.721; V(250u) 1.82/1.76/1.83.  CHOSEN.
  clampstep: vout_min 1.150/1.151/1.149, vout_pk 1.713/1.678/1.719, ripple 5.5/4.3/4.5 mV.
  Crossings (crossings/robeh_crossings.toml): clampstab ss_hot 68.7, ff_cold 63.2, tt_rc_high
  79.2, tt_rc_low 72.8; clampiv i_1v85 252/423/283/283 uA, i_1v2 13.9/5.3/10.6/10.6 nA.
- v10 K 20 (XSH 10): pm 80/60/82 but top +0.05 V (V(250u) 1.88/1.81/1.90).
- v11 K 40 (XSH 20), XP 0.7/1: top lower (V(150u) 1.67/1.64/1.67) but pm 54/37/59.
- v12 K 40, XN 2 x 0.5/20: pm 67.5/47.4/71.7, V(150u) 1.66/1.63/1.67.
- v13 K 32, XP 0.8/1, XN 2 x 0.5/15: pm 68.9/47.8/73.0, V(150u) 1.69/1.66/1.70.
v9 keeps 55 degrees at slow_cold with the top within 0.05 V of v12's; v12/v13 are the fallback if
a chain run needs a lower top.

## c1 = v9 written with fixed sizes and junction areas (the committed cell)
- clampstab pm_deg 76.5 / 54.4 / 80.5 (build/clamp/stab_<corner>_c1)
- clampiv: I(1.0) 1.34 / 0.27 / 3.85 nA; I(1.2) 10.6 / 4.8 / 20.0 nA; I(1.85) 283 / 360 / 274 uA
- I(op): 25.8 nA typ at 1.29 V (was 227), 2.7 nA slow_cold at 1.15 V (was 8.3), 8.7 nA fast_hot
  at 1.10 V (was 59.6)
- chain `clamp` at 0 dBm from empty (load off): vout_max 1.533 / 1.536 / 1.521 V (row <= 1.9; landed
  cell 1.74 typ, 1.84 worst), vdev_max the same (build/clamp/clamp0_<corner>_c1)
- chain `clamp` at +10 dBm from empty (scratch): highest VOUT 1.703 / 1.666 / 1.711 V in the 16 us;
  still rising about 4 mV in the last us, so the bench prints vout_max as unsettled (none);
  extrapolated end 1.715 / 1.684 / 1.720 V, all within 1.95 V (build/clamp/clamp10_<corner>_c1;
  landed cell 1.782 / 1.895 / 1.700)
- iq: iq_na 65.9 nA typ (row <= 100), 39.1 slow_cold, 212 fast_hot (build/clamp/iq_<corner>_c1)
- release (0 dBm -> -14 dBm, 1 uA): vload_min 1.400 / 1.370 / 1.301 V, n_close 0 (build/clamp/rel_<corner>_c1)
- clampstep: vout_min 1.150 / 1.151 / 1.149 V, vout_pk 1.713 / 1.682 / 1.712, ripple 5.5 / 4.6 / 4.3 mV (step_<corner>_c1)
- crossings on c1 (crossings/robeh_crossings.toml, xstab_/xiv_<corner>_c1): clampstab ss_hot 68.1,
  ff_cold 65.2, tt_rc_high 78.9, tt_rc_low 72.5 deg; clampiv i_1v85 251 / 444 / 283 / 283 uA,
  i_1v0 2.71 / 0.22 / 1.34 / 1.34 nA, i_1v2 13.8 / 5.5 / 10.6 / 10.6 nA. The inductor's +/- 2 %
  edges do not enter clampstab (no inductor in the bench); the chain's inductor edges were not run.
- extra chain checks on c1, typ: sense at -14 dBm into 1 uA: vload 1.351 V (landed 1.287 V; W3),
  settled, s11 -5.03 dB (reflection row, stretch, missed before as well) (sense_typ_c1);
  startup at -14 dBm: t_up 7.16 us, v_close_first 1.141 V, n_close 1 (start_typ_c1)
- sense at slow_cold 1.154 V, fast_hot 1.211 V, both settled (sense_<corner>_c1); startup typ at
  0 dBm: t_up 0.59 us, v_close_first 1.395 V, n_close 1 (start0_typ_c1)
- shunt current at VOUT = 1.0 V (op, x/op1_<corner>.sp): 0.43 pA / 0.7 fA / 14 pA; the sense
  pfet's 41 / 3 / 184 pA all go into the threshold sink; the clamp's 1.34 / 0.27 / 3.8 nA there
  is the feed and the follower
- startup (rows startup, detector_startup, n_close) at -14 dBm: t_up 7.16 / 9.47 / 6.20 us,
  v_close_first 1.141 / 1.063 / 1.126 V, n_close 1 / 1 / 1; at 0 dBm: 0.59 / 2.45 / 0.38 us,
  1.395 / 1.498 / 1.200 V, n_close 1 / 1 / 1 (start_<corner>_c1, start0_<corner>_c1)
