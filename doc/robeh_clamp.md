# robeh_clamp: the shunt clamp on VOUT

Cell: `cells/robeh_clamp.spice` (ports VOUT VSS). VOUT is its only supply, VSS the substrate and
the only ground. The clamp draws almost nothing below about 1.35 V once BIAS has settled. Just
after VOUT rises it draws more, until BIAS settles. Above that it sinks whatever the multiplier
delivers beyond the load, so that a strong field cannot drive VOUT past the 1.8 V devices' limit.
It is two subcircuits joined at the shunt's gate, GATE: `robeh_clamp_sense` (the reference, the
level, the sense pfet, the threshold sink and the mirror's diode) and `robeh_clamp_shunt` (the
shunt nfet). The split lets clampstab break the loop at the shunt's gate with the cell's own
devices on both sides.

## How it works

```
 VOUT --+-- feed XF1-XF14 --> BIAS --+-- stack XA1-XA4 -- VSS          (nA reference)
        |                            +-- XCC 200 fF to VOUT             (start-up)
        +-- XC1 (lvt 60/0.18, gate BIAS) --> REF --+-- sink XM1-XM6 (gate BIAS) -- VSS
        |                                          +-- XCR 72 fF -- VSS
        +-- XP (hvt pfet 1/1, gate REF) --> GATE --+-- XN1-XN2 (2 x 0.5/13, gate BIAS) -- VSS
        |                                          +-- XD (0.5/0.15, diode) -- VSS
        +-- XSH (12.5/0.15, gate GATE) -- VSS                           (shunt, 25 x XD)
```

- Bias: a long pfet feed with its gate on VSS charges a stack of four long diode-connected nfets.
  BIAS sits at 0.50-0.78 V over VOUT 1.0-1.7 V (typ) and carries about a nanoampere.
- Level: the wide low-Vt follower XC1 and the long sink XM1-XM6 share the gate BIAS. In weak
  inversion their gate-source voltages differ by n phi_t ln(S_C1/S_M) plus the Vt difference of
  the two device types, whatever BIAS is. So REF is a level that rises with temperature: at
  VOUT = 1.6 V it is 0.35 / 0.46 / 0.56 V (slow_cold / typ / fast_hot).
- Sense: XP (source VOUT, gate REF) conducts in proportion to exp((VOUT - REF - |Vtp|)/n phi_t).
  |Vtp| falls with temperature about as fast as REF rises, so across the three corners the 150 uA
  point stays within 0.04 V and the 1 uA point within 0.09 V. The high-Vt device keeps XP near
  weak inversion up to the top of the range, which is what sharpens the knee.
- Threshold: XN1-XN2 (gates on BIAS) sink up to a few tens of nA with GATE near 0 V. Below that,
  the clamp's whole current is XP's own current plus the bias branches. The mirror conducts only
  the excess.
- Mirror: XD (gate and drain on GATE) takes the excess of XP's current over the threshold sink,
  and XSH, 25 times XD at the same length, sinks 25 times that current. At zero excess GATE is
  near 0 V, so at VOUT = 1.0 V the shunt adds only its leakage (25 x XD's, and XD carries none).

## Current-voltage curve (clampiv)

Clamp current at VOUT = 1.0 V and 1.2 V, at the chain's -14 dBm operating point into 1 uA
(1.29 V typ, 1.15 V slow_cold, 1.10 V fast_hot; design review W3), and at 1.85 V. Below that, the
VOUT at which the clamp sinks 1, 10, 150 and 250 uA. Runs `build/clamp/iv_<corner>_c1`; the
landed cell before this design (65f1893) in brackets, `build/clamp/iv_<corner>_base`.

| | typ | slow_cold | fast_hot |
|---|---|---|---|
| at 1.0 V, nA (clamp_leak <= 10 at typ) | 1.34 [3.94] | 0.27 [0.53] | 3.85 [16.8] |
| at 1.2 V, nA (clamp_leak_hot <= 1000 at fast_hot) | 10.6 [69.8] | 4.8 [17.9] | 20.0 [194] |
| at the -14 dBm operating point, nA | 25.8 at 1.29 V [227] | 2.7 at 1.15 V [8.3] | 8.7 at 1.10 V [59.6] |
| at 1.85 V, uA (clamp_sink >= 150 at slow_cold) | 283 [254] | 360 [228] | 274 [291] |
| VOUT at 1 uA / 10 uA, V | 1.368 / 1.442 | 1.428 / 1.475 | 1.337 / 1.417 |
| VOUT at 150 uA / 250 uA, V | 1.713 / 1.819 | 1.680 / 1.766 | 1.714 / 1.826 |

At 1.29 V typ the 25.8 nA splits into the sense pfet's 12.8 nA, which goes into the threshold
sink, the feed's 7.8 nA and the follower's 5.2 nA. The shunt carries 2 pA (operating point,
build/clamp/x/op.sp). At 1.0 V the shunt carries 0.43 pA / 0.7 fA / 14 pA (typ / slow_cold /
fast_hot), because the threshold sink takes all of the sense pfet's 41 / 3 / 184 pA and the
diode carries none. The 1.34 / 0.27 / 3.8 nA there is the feed and the follower
(build/clamp/x/op1_<corner>.sp).

## The loop (clampstab)

VOUT -> XP (g_mP) -> GATE (1/g_mD against C_G) -> XSH (25 g_mD) -> VOUT (the 10 pF store beside the
multiplier's output resistance). Above the store's pole the loop crosses unity near
f_c = 25 g_mP / (2 pi C_store). The gate's pole sits at g_mD / (2 pi C_G), with C_G the gate
capacitance of XSH, XD and XP's drain (about 30 fF). Their ratio is (g_mD / g_mP) x C_store /
(25 C_G), and g_mD rises with the clamp's current as the crossing does, so the ratio does not
close with the current the way the old high-impedance gate did. The ratio is smallest just above
the knee (1 uA), where XP still carries mostly the threshold current and g_mD / g_mP is small. The
threshold sink's size and the mirror ratio are set there: a sink of 2 x 0.5/10 gives 44 degrees at
slow_cold, and a ratio of 40 gives 37 degrees (build/clamp/attempts.md, v7 and v11).

Phase margin, worst over 1-150 uA (runs `build/clamp/stab_<corner>_c1`; at the crossings
`build/clamp/xstab_<corner>_c1`, crossings/robeh_crossings.toml):

| corner | pm_deg | worst point | [landed cell] |
|---|---|---|---|
| typ | 76.5 | 1 uA | [32.5] |
| slow_cold | 54.4 | 1 uA | [35.6] |
| fast_hot | 80.5 | 1 uA | [35.3] |
| ss_hot | 68.1 | 1 uA | |
| ff_cold | 65.2 | 1 uA | |
| tt_rc_high | 78.9 | 1 uA | |
| tt_rc_low | 72.5 | 1 uA | |

The loop gain is 14-25 dB at 1 kHz, and the crossing runs from about 1 MHz at 1 uA to 14 MHz at
150 uA.

## Start-up

BIAS is a nA node with about 110 um2 of gate. XCC couples it to VOUT so that it follows a fast
rise; without it, BIAS stayed near 0.07 V for 50 us. XCR keeps REF from following the rise through
XC1's drain capacitance. The mirror needs no start-up help of its own: the gate rises as soon as
XP's current passes the threshold sink. Charge coupled into GATE on a rise (through XP's drain
junction and XSH's gate-drain overlap) meets the threshold sink first. In the chain's start-up the
switch closes once at every corner: at -14 dBm at 1.141 / 1.063 / 1.126 V after 7.2 / 9.5 /
6.2 us, and at 0 dBm at 1.395 / 1.498 / 1.200 V (typ / slow_cold / fast_hot; start_<corner>_c1,
start0_<corner>_c1). The clamp does not hold VOUT back on the way up. In the chain from empty at
0 dBm (bench `clamp`, load off) the highest VOUT is 1.533 / 1.536 / 1.521 V (typ / slow_cold /
fast_hot; runs `build/clamp/clamp0_<corner>_c1`; row clamp <= 1.9 V). At +10 dBm from empty it is
1.703 / 1.666 / 1.711 V within the 16 us run. VOUT is still rising there by about 4 mV in the last
microsecond, so the bench prints vout_max as unsettled; its extrapolated end state is
1.715 / 1.684 / 1.720 V, within the devices' 1.95 V (runs `build/clamp/clamp10_<corner>_c1`).
The creep is most likely BIAS and REF settling on their nA currents (not traced).

## Release

When VOUT falls, XP's current drops under the threshold sink. XN1-XN2 and the diode XD then empty
GATE, and the shunt lets go (its time was not measured on its own). clampstep (150 uA into
10 pF, stepped to a -14 dBm source) gives a lowest VOUT of 1.150 / 1.151 / 1.149 V (row
clamp_step >= 0.9 V). Before the step
it gives a highest VOUT of 1.713 / 1.682 / 1.712 V and a ripple of 5.5 / 4.6 / 4.3 mV, so no
relaxation oscillation (runs `build/clamp/step_<corner>_c1`). In the chain (bench `release`:
settled at 0 dBm, then stepped to -14 dBm with 1 uA behind the closed switch) the lowest VLOAD
within 5 us of the step is 1.400 / 1.370 / 1.301 V, with no reopening of the switch (runs
`build/clamp/rel_<corner>_c1`; row clamp_release >= 0.9 V). VLOAD then settles to its -14 dBm
level.

## Rows that read the clamp

| row | bench | typ | slow_cold | fast_hot | limit | runs |
|---|---|---|---|---|---|---|
| clamp_stability | clampstab | 76.5 | 54.4 | 80.5 | >= 45 deg | stab_<corner>_c1 |
| clamp | clamp, 0 dBm | 1.533 | 1.536 | 1.521 | <= 1.9 V | clamp0_<corner>_c1 |
| vdev_max | clamp, 0 dBm | 1.533 | 1.536 | 1.521 | <= 1.95 V | clamp0_<corner>_c1 |
| clamp_sink | clampiv | 283 | 360 | 274 | >= 150 uA (slow_cold) | iv_<corner>_c1 |
| clamp_leak | clampiv | 1.34 | 0.27 | 3.85 | <= 10 nA (typ) | iv_<corner>_c1 |
| clamp_leak_hot | clampiv | 10.6 | 4.8 | 20.0 | <= 1000 nA (fast_hot) | iv_<corner>_c1 |
| clamp_step | clampstep | 1.150 | 1.151 | 1.149 | >= 0.9 V | step_<corner>_c1 |
| clamp_release | release | 1.400 | 1.370 | 1.301 | >= 0.9 V | rel_<corner>_c1 |
| quiescent | iq | 65.9 | 39.1 | 212 | <= 100 nA (typ only) | iq_<corner>_c1 |

All run folders are under build/clamp/. Other chain benches were run once as checks, not searched.
sense at -14 dBm into 1 uA gives V_L 1.351 / 1.154 / 1.211 V (typ / slow_cold / fast_hot; the
landed cell gave 1.287 V typ), settled at every corner (sense_<corner>_c1). startup at -14 dBm gives
t_up 7.16 / 9.47 / 6.20 us, v_close_first 1.141 / 1.063 / 1.126 V and n_close 1
(start_<corner>_c1). At 0 dBm it gives 0.59 / 2.45 / 0.38 us, 1.395 / 1.498 / 1.200 V and n_close
1 (start0_<corner>_c1). pce, model, rect, brownout, thresh and the inductor's edges were
not rerun.

## Layout

Drawn by layout/robeh_clamp.tcl (`make layout`) from the kit's device generators: a top cell
robeh_clamp with the two subcells robeh_clamp_sense and robeh_clamp_shunt side by side, joined at
GATE. In the sense cell, from the left: the feed XF1-XF14, a column of 0.5/20 pfets in one n-well
(n-taps on VOUT); the bias and sink stacks XA1-XA4 and XM6-XM1, a column of 0.5/20 nfets; then
the threshold sink XN1-XN2 with the follower XC1 (12 fingers of 5/0.18) above it and the ref MIM
XCR (bottom plate on VSS) above that; the start-up MIM XCC (bottom plate on VOUT) above the nfet
column. In each series stack the devices' tap rings overlap, the gates are joined in metal 1 and
drain and source in metal-1 jogs at alternate ends. At the edge that faces the shunt are the
sense pfet XP and, level with the shunt's gate strap, the mirror's diode XD; XD and XSH are drawn
alike (one finger each at L = 0.15, gate vertical). VSS is a metal-2 rail along the bottom with
every p-tap ring on it, VOUT a metal-3 rail along the top. Over the nfet column lie a VOUT
metal-2 plane and, over its lower third, a BIAS metal-3 plate (PLATE_H): BIAS's wiring couples
73 fF to VOUT beside XCC, against its 94 fF to VSS. 72 x 38 um (robeh_clamp.area_um2 2705 um2,
wiring 435 fF).

![robeh_clamp layout](robeh_clamp_layout.png)

The extraction (build/layout/robeh_clamp.pex.spice, capacitance only) is the flat extraction of
the whole cell, its subcells' nets written xsense_REF and so on, as signoff names the inner nets
of an extracted cell, with the two subcells' own extractions beside it as robeh_clamp_sense and
robeh_clamp_shunt (layout/pex_ports.py --hier). signoff/clamp.toml (DRC, LVS, clamp_sink on the
extraction) ends SIGNOFF PASS. Three things came out of the drawing (the clamp-lay helper's
attempts):
- XSH is one finger of 12.5 um, as the schematic has it. 25 fingers of 0.5 um, an exact copy of
  XD, sank 40-57 % less at 1.85 V: the kit's model takes each finger's own width, and a 0.5 um
  finger has the narrow device's higher threshold.
- GATE's wiring costs the loop margin (about 1 degree a fF at slow_cold): a gate loop round the
  shunt and XP 16 um from XD (9.5 fF) gave 47.0 degrees at slow_cold; one gate strap and XP
  beside XD (3.3 fF) give the figures below.
- The gate wiring of the twelve long nfets on BIAS (94 fF to VSS, 8.5 fF for each 0.5/20 of the
  generator) lowers the share of a fast rise that XCC couples onto BIAS, which then creeps up on
  the feed's nA. In the chain from empty at 0 dBm VOUT then still rose by more than the bench's
  1 mV in its last microsecond (vout_max unsettled): 7.8 mV at typ with neither plane nor plate,
  5.2 mV at slow_cold with the plane alone. With the plate over the whole column the run
  overshot and crept up at fast_hot (2.3 mV), with half of it by 1.03 mV. The last-microsecond
  change is that sensitive to BIAS's coupling share; with a third of the plate it is -1.4 mV at
  slow_cold and 0.16 mV at fast_hot.

From the extraction (runs under build/clamp-lay/ of the clamp-lay branch; schematic in brackets:
the same bench with --schematic, or for clamp and clampstab the rows above, from CI):

| bench, figure | typ | slow_cold | fast_hot | runs |
|---|---|---|---|---|
| clampiv, i_1v0_na | 1.342 [1.341] | 0.273 [0.274] | 3.81 [3.85] | clampiv_<corner> |
| clampiv, i_1v2_na | 10.60 [10.57] | 4.82 [4.80] | 19.58 [19.96] | clampiv_<corner> |
| clampiv, i_1v35_na | 48.9 [48.7] | 22.4 [22.1] | 1562 [1930] | clampiv_<corner> |
| clampiv, i_1v85_ua | 281.9 [282.8] | 361.0 [359.9] | 268.1 [274.0] | clampiv_<corner> |
| clampiv, v_knee_10ua, V | 1.4414 [1.4416] | 1.4730 [1.4747] | 1.4215 [1.4169] | clampiv_<corner> |
| clampstab, pm_deg (by hand, see below) | 75.90 [76.53] | 54.38 [54.35] | 78.99 [80.50] | stabx_<corner> |
| clampstep, vout_min, V | 1.1503 [1.1502] | 1.1511 [1.1509] | 1.1494 [1.1494] | clampstep_<corner> |
| clampstep, vout_pk, V | 1.7177 [1.7129] | 1.6836 [1.6820] | 1.7222 [1.7118] | clampstep_<corner> |
| clampstep, vout_ripple_mv | 6.74 [5.46] | 5.35 [4.57] | 5.83 [4.26] | clampstep_<corner> |
| clamp, 0 dBm, vout_max, V | 1.5314 [1.533] | 1.5347 [1.536] | 1.5236 [1.521] | clamp_<corner> |

The clampstab figures in this table were run by hand on the clamp-lay branch: signoff's own deck
of each corner with the two subcircuits replaced by an .include of the extraction (the deck then
instantiated only the two halves, so `signoff sim` kept the schematic's). The deck now also
instantiates the whole cell (copy W, DC only), so signoff puts the extraction in place of the
schematic for it; the row clampstab_split holds the two halves biased apart to the whole cell
(within 1 mV). On main after the merge, from the extraction (`signoff sim signoff/robeh.toml
clampstab`, build/lead/cst_<corner>): pm_deg 75.84 / 53.84 / 79.58 degrees, split_dv_mv 4.5e-5 /
2.4e-7 / 0.014 at typ / slow_cold / fast_hot.
