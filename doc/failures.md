# Design failures met, with cause and fix

Each note says what went wrong, why, and what was changed. Figures name the run that made them.

## Chain and multiplier (first issue)

1. **RF transient 30 times slower and stopped on "timestep too small".** The multiplier's first
   schematic carried its deep-n-well pockets as the kit's p-well/deep-n-well junction diodes; one
   microsecond took 34 s and several runs stopped at node RF. Cause: the junction model's
   convergence at 900 MHz. Fix: the pockets are wire loads, linear capacitors of the kit's area
   capacitance at a typical reverse bias (16.5 fF each), as the architecture asks until the
   multiplier is drawn; 1 us now takes about 1 s for the multiplier alone.
2. **The output depends on the time step.** The same 3 us run gave 1.2767 V at 5 ps, 1.2777 V at
   10 ps, 1.2817 V at 20 ps, 1.3098 V at 100 ps (scratch runs of the multiplier with the L-match,
   typ). Fix: sense and pce step at 10 ps (1 mV from the 5 ps figure); the start-up, clamp,
   release and brown-out benches, which judge times and extremes rather than a settled millivolt,
   step at 25 ps, so that each RF run stays within 10 CPU-min (the start-up's 30 us took 11.7 min
   at 20 ps).
3. **A brown-out run of 17 CPU-min.** The first brown-out deck stepped the 40 us without RF at the
   RF's 20 ps. Fix: two passes, the RF-off part at up to 5 ns a step, the RF-on part at 25 ps from
   the state the first pass ended in (4.6 min; the figure moved from 3.11 to 3.07 us at typ).
4. **A failing chain gave no figure.** Where the chain could not hold the load, the switch opened
   in the last microsecond and sense and pce printed the word unsettled, so signoff could not
   list the row as a measured miss. Fix: a chain that has lost the load at the end of the run (VOUT below the 0.9 V open
   threshold, where the detector must open the switch, or the switch already open) is reported as
   such (load_lost = 1) with the output it leaves (sense: VLOAD of the last 100 ns; pce: 0 %).
   The drift rule now also prints its verdict as a figure, settled = 1 or 0, with its own row
   (sense_settled): signoff counts a run with no value as an error, not as a caught fault, so the
   planted fault sense_short is aimed at that row.
5. **A narrow, folded resonance.** The RF node is a high-Q tank whose capacitance depends on the
   diodes' state, so the output jumps between two branches with a few nH of the inductor: at
   -14 dBm into 1.1 uA (scratch, 8 us) the typical output was 1.04 V at 180 nH, 1.33 V at 190 nH,
   1.35 V at 200 nH and 1.06 V at 210 nH. Fix: the inductor is chosen where the cold corner's
   branch holds (see the sense rows); the datasheet must state the inductor's tolerance.
6. **A run that ends above 1.0 V but still falling.** The first sense deck started 3 mV below a
   single Aitken estimate of the end state; the estimate was 10 mV high and the run's last
   microsecond moved 1.3 mV, which the drift rule rightly printed as unsettled. Fix: two
   estimating passes, each restarted from the last one's estimate.
7. **The detector closed the switch at 0.6 V during the start-up.** In the first start-up run
   (typ, 30 us from empty) VOUT rose at 0.25 V/us and GATE fell to VSS at VOUT = 0.6 V, far below
   the 1.05 V threshold; the switch reopened at 1.0 V and closed again. The thresh bench ramps at
   1 V/ms and did not show it. Fixed by the redesign of note 42.
8. **The closing counter counted one closing as three.** The 900 MHz ripple on VOUT made the
   closed-state marker cross its threshold many times during one slow crossing. Fix: the marker
   goes through a 20 ns low-pass before its rising edges are counted.

## Clamp (robeh_clamp)

9. **A diode stack driving a shunt gate cannot clamp (design review DR1 confirmed).** A literal
   stack with a pull-down gave 3 uA at 1.85 V slow_cold and 126 nA at 1.0 V typ: too little gain,
   and each device's knee moves 0.17 V (nfet) or 0.31 V (pfet) from fast_hot to slow_cold. Fix: a
   diode-connected long-nfet stack now only sets a nA reference; a pfet with its source on VOUT
   compares VOUT with a PTAT level and drives the shunt's gate.
10. **A reference that fell with temperature.** A diode-referenced level gave knees of 1.45, 1.65
   and 1.87 V (fast_hot, typ, slow_cold). Fix: a PTAT level from the size ratio of a wide follower
   to a long sink; knees (10 uA) now 1.54, 1.60, 1.64 V.
11. **A leakage-fed reference collapsed at slow_cold.** Femtoamperes of leakage are swamped by
   ngspice's gmin of 1e-12 S and the level went to 0 V. Fix: a nA reference set by a size ratio.
12. **A kit model bin fails at ss.** The 0.42 x 20 um nfet and pfet bins stop the run at ss
    (negative Pclm). Fix: W = 0.5 um for the long devices.
13. **A nA bias node lagged at start-up.** About 110 um2 of gate fed through a distributed RC of
    about 1 Gohm and 1 pF held the bias at 0.07 V for over 50 us, and the clamp drew 20 nA at 1.0 V.
    Fix: a 200 fF MIM from VOUT to the bias node.
14. **The pull-down coupled a rising VOUT into the shunt gate.** One 0.5 x 20 um pull-down's gate
    capacitance drew 8 to 26 uA during a 0.24 V/us ramp through 0.4 to 0.6 V. Fix: four series
    0.5 x 5 um devices.
15. **A false operating point at hundreds of volts.** A .nodeset start with an exponential
    compliance source converged there. Fix: .ic and a bounded tanh source.
16. **A fault run voided instead of caught.** With the shunt cut the knee measure found nothing
    and an echo that rested on it voided the run. Fix: nothing rests on that measure.

## Detector and switch (robeh_det, robeh_switch)

17. **An ideal load sink behind the open switch** drove VLOAD to minus kilovolts and coupled GATE
    down. Fix: a sink that goes to zero at 0 V (robeh_iload in the bench library).
18. **The wrong default at low VOUT.** With the tap on the mirror's diode side, the tail could not
    pull the first stage's output below about 0.25 V at VOUT of 0.3 to 0.45 V (slow_cold), so the
    detector read "close" (VOUT - GATE 160 mV). Fix: the pair's inputs swapped, so a starved
    comparator defaults to "open".
19. **The second stage.** A standard-pfet stage was too weak at slow_cold (opened at 1.03 V); an
    lvt 1 x 1 um one leaked at fast_hot and pulled GATE low at start-up. Fix: an lvt 1 x 2 um
    device in a current-starved inverter.
20. **GATE lagged the ramp.** At slow_cold no transistor conducts below about 0.35 V and GATE
    followed VOUT only through the switch's own capacitance (about 48 mV behind). Fix: a 0.4 pF MIM
    from GATE to VOUT.
21. **The tap lagged.** 0.3 pF on the tap against about 10 Mohm lagged a 1 V/ms ramp by about
    3 us and would have made the step delay miss 1 us. Fix: a 0.3 pF compensation MIM from VOUT to
    the tap.
22. **Plain ngspice and signoff disagree.** signoff runs ngspice in its hsa compatibility mode
    without the model check; plain ngspice read the switch drop as 17.1 mV against signoff's
    14.2 mV, and without the check off the kit's 0.42 um hvt and standard pfet bins fail their
    parameter check at ss. Fix: explore with signoff's settings, and avoid those sizes.

## Design script (design/robeh_design.py)

23. **Sensitivity and pce predicted to fail for the script's own best choice, at every corner.**
    The best design of its search (N = 6, W = 20.24 um, L_d = 0.35 um, 120 nH) predicts 1.012,
    0.707 and 0.681 V (typ, slow_cold, fast_hot) at -14 dBm into 1 uA, and 0.95, 0.86, 0.86 V into
    100 kohm at -10 dBm. Cause: the V_A that a Q = 10 inductor allows (0.55 to 0.78 V) against the
    lvt's forward drop at microamperes at slow_cold and its n phi_t at fast_hot, with the width that
    fits the RF node (about 20 um a diode). Not fixed; the cells were chosen by transistor runs
    instead (note 25), and the misses stand in signoff/pending.
24. **The cold corner detuned when the tank was trimmed at typ.** slow_cold's MIMs are 11.5 %
    larger and its junctions 5 to 10 % larger, so V_A fell to 0.51 V. Fix: the script tunes to 0.95
    of the V_A-peaking capacitance at typ.
25. **The built chain evaluated with the script's guesses for an undrawn cell.** About 60 fF of
    guessed parasitics over the cell's own wire loads detuned the tank and predicted V_A = 0.36 V
    against 0.76 V in a transistor run. Fix: the script reads the cells' own sizes and loads
    (design/robeh_cells.py) and evaluates the built chain beside its own choice.
26. **Diode capacitance interpolated from a 2-finger drawing for a 3-finger cell**, 4 fF low on
    the RF node, about 150 mV of V_L. Fix: the cell's diode is extracted as drawn.
27. **A low-voltage fit is wrong for sizing.** A 0.15 to 0.3 V fit (0.8 fA/um, 22 mV at
    slow_cold) under-predicts the diode. Fix: the fit spans I_L/2 to 12 I_L.
28. **ngspice's default gmin adds 0.1 pA at 0.1 V in a DC sweep.** Fix: gmin = 1e-18 in the
    extraction decks.
29. **The current per um depends on the total width** (it halves from 10 to 200 um at
    slow_cold). Fix: extract at the design's width.
30. **Pocket loads will grow when the multiplier is drawn.** The schematic's 16.5 fF a pocket
    counts area only and does not move with the corner; the kit's p-well/deep-n-well junction adds
    0.32 fF/um of perimeter and about 12 % at slow_cold. With it the model predicts the slow_cold
    output collapsing (RF node 197 fF, V_A 0.50 V). Not fixed: after the multiplier is drawn and
    extracted the inductor must be retuned (second issue).

## The detector on fast ramps (open)

31. **The detector closes the switch at 0.6 to 0.86 V on a start-up ramp (design review DR6).**
    Seen in the chain's start-up from empty (typ and fast_hot: GATE falls at VOUT = 0.6 V, the
    switch closes, reopens at 1.055 V and closes again: n_close = 2 at fast_hot) and reproduced on
    the block by the detramp bench (VOUT ramped at the start-up's 0.3 V/us). Cause: the bias node
    NB (84 Mohm into about 0.7 pF of mirror gates) takes 30 to 40 us to settle, so on a fast ramp
    the comparator has no current, its first stage's output lags VOUT, the second stage's pfet
    lifts O2 and the driver's nfet overpowers the keeper. The same missing bias keeps the switch
    closed through a fast fall at typ and slow_cold. The 1 V/ms thresh bench cannot see it.
    Attempts, each on detramp at the three corners (none kept; the cell is the one that passes
    the thresh, iq and delay rows):
    1. a rectified speed-up for NB (MIM from VOUT, diode into NB, reset diode): returns improved,
       the rise did not (NB 0.09 V at VOUT = 0.6 V), GATE still pulled down;
    2. the same with the bias mirror at L = 2 um: NB faster, O1 still lagged, three closings at
       fast_hot;
    3. the same with an hvt second-stage pfet: still an early closing (0.75 V at fast_hot), and
       the slow_cold delay rose to 1.75 us (limit 1 us);
    4. a pull-down in series with the driver's nfet, gated by NB, with a plain MIM from VOUT to NB:
       the rise was held at every corner, but NB collapsed on falls and the switch stayed closed
       through them;
    5. the series pull-down with the rectified speed-up, lvt 4 to 40 um and standard-Vt 20 and
       40 um: the rise held at typ and fast_hot (best: standard-Vt 20 um, VOUT - GATE 41 and 46 mV)
       but slow_cold never closed within the bench's 7.7 us hold, typ did not close on the return
       pass, and the wider lvt devices leaked the switch closed at fast_hot.
    What a fix needs: a bias that is up before VOUT reaches about 0.5 V and survives falls, or a
    second stage whose unbiased state is "open" without slowing the slow_cold delay past 1 us.
    Fixed on the rise by the redesign of note 42 (a bias from VREF, present from t = 0, and a
    bias-ready flag); the fall at slow_cold stays open there.

## Sensitivity at slow_cold (open)

32. **-14 dBm gives 0.954 V after the switch at slow_cold, against 1.0 V (sign-off run of the README; 0.957 V in the inductor scan).** Three recorded
    attempts, each a sense run of the whole chain (signoff sim, 1 uA, latched closed, approached
    from below):
    1. the first sizing, N = 6, W = 15 um, 500 fF couplings, 190 nH: about 0.85 V (the switch
       opened; end-state estimate 0.849 V);
    2. the inductor at 175, 180 and 185 nH: 0.87 (unsettled), 0.934 and 0.957 V; typ 0.886
       (unsettled), 1.045 and 1.189 V. 185 nH is built;
    3. coupling MIMs of 1 pF (alpha_P about 0.95 instead of 0.91) at 170, 175 and 180 nH: the
       larger series capacitance on the RF node detuned the tank, 0.79 to 0.82 V at slow_cold and
       1.02 V at best at typ. Reverted.
    Cause, with the design script's analysis (note 23): the V_A that a Q = 10 inductor allows
    against the lvt's forward drop at microamperes at -40 C; the slow corner's MIMs (+11.5 %) also
    move the tank's resonance. Open, in signoff/pending.

## The clamp's loop (robeh_clamp, clampstab; second issue)

33. **The clamp's loop had 16.6 degrees of phase margin (clampstab, first run).** Broken at the
    shunt's gate with the multiplier's output resistance and the 10 pF store (clampstab, 1 to
    150 uA): worst 16.6 degrees at slow_cold, 150 uA (23.6 typ, 34.6 fast_hot), crossing at 73 to
    89 MHz. Cause: the shunt gate is a high-impedance node (the pull-up pfet against the series
    pull-down) whose pole sits near the crossing that the shunt's transconductance sets on 10 pF.
    Attempts, each on clampstab and the block's I-V, release and fast-ramp runs at the three
    corners (scratch copies; the block's fast ramp is 200 uA into 10 pF from 0 V):
    1. source degeneration of the shunt (poly, about 2 to 7 kohm): 28.9 degrees at best; with the
       larger values the clamp no longer sank 150 uA at 1.85 V;
    2. four times the pull-down current (series devices L 1.25 instead of 5 um) and four times the
       sense pfet's width (8 um), with degeneration: 52.7 degrees, met, but on a fast rise the
       stronger pull-down held the gate and VOUT reached 3.0 V (0 dBm start-up, chain, slow_cold);
    3. lag compensation, 76 kohm and 1 pF from the shunt gate to VSS: 56.9 degrees, met, but the
       1 pF holds the gate up on release: VOUT fell to 0.18 V in clampstep at fast_hot;
    4. a longer shunt (2/2, 4/2): worse, 16 to 26 degrees (more gate capacitance on the same node);
    5. a feed-forward MIM from VOUT to the gate (8 and 18 fF): 31 to 46 degrees, worst 31;
    6. attempt 2 with a small MIM from the PTAT level to VSS (72 fF), which keeps the level from
       following a fast rise: 31.8 degrees worst, block fast-ramp peak 1.90 V (1.96 V before),
       clamp_sink 228 uA, leakage 3.9 nA at 1.0 V typ. Kept: it is better than the first cell
       on both the margin and the overshoot. A larger MIM there (200 fF, 1 pF) lowers the
       overshoot further but takes the margin back to 14-25 degrees: the level's coupling to VOUT
       is itself a lead path of the loop.
    What a fix needs: a gate pole well above the crossing without a slow node that holds the
    shunt on at release or off at a fast rise. Open, in signoff/pending.

## The drawn multiplier (layout/, signoff/multiplier.toml; second issue)

34. **The kit's pocket junction could not be simulated as shipped.** The kit's pw2dn diode stopped
    the 1 us transient on "timestep too small" at 39 ns (at 183 ns with gear). Cause: its series
    resistance, 900e-12 ohm um2, about 40 pohm a pocket. Fix: each pocket is a linear capacitor of
    the kit's area and sidewall junction over the drawn area and perimeter at its reverse bias
    (layout/robeh_mult_pockets.py), with the kit's corner factor and temperature coefficients;
    equal to the kit's diode in .ac within 0.002 % at the three corners, and a sense run at typ
    with the kit's diode less its series resistance gave 1.2173 V against 1.2201 V (the helper's
    runs for this issue, build/layout_kitdiode/, not in CI).
35. **signoff could not read the pocket as an expression.** `signoff extract` stopped on
    "cannot read the value in 'Cpw_VSS VSS VOUT '21.0700*sw_pw_dnw_cj...", and `extracted` takes
    no corner in its path. Fix: the value is the junction at 27 C, typical process, and the
    corner enters through `scale={sw_func_pw_dnw_cj}` and tc1/tc2, which ngspice applies at each
    corner. signoff's own capacitance figure (pex, wiring_fF) reads the value field only, so it
    shows the typical figure; the simulated netlist is the corner's.
36. **The RF-node row missed at slow_cold (-3.7 %) with the script's wiring estimates.** Magic's
    wiring is the same at every corner, while the script's estimates (2 % bottom plate, 3 fF a
    node, a rail) followed the MIM's corner. Fix: the design script takes the drawn tile's wiring
    from its extraction (the capacitors of build/layout/robeh_mult.pex.spice less the pockets,
    design/robeh_cells.read_extracted_loads) and the pockets from the kit over the drawn area;
    the row is now -1.1 to -1.4 % at the three corners (signoff run signoff/multiplier.toml).
    Magic's extraction also puts about 23 fF of metal 4 over metal 3 inside each RF-side MIM in
    parallel with it, which its top plate shields on silicon; it moves the RF node by 0.5 fF and is
    left in.

## The rectifier against pce and the cold corner (second issue)

37. **pce: three attempts, each a different design move, all below 12 %.** Each was measured by
    sense (-14 dBm, 1 uA) and pce (-10 dBm, 100 kohm) at the three corners, in scratch copies of
    the chain with the multiplier's pockets as the kit's junction over the rule's area and
    perimeter (4.61 x 8.00 um, as the design script drew it before the layout existed), the
    inductor retuned to keep the slow corner's tank where the built one had it (L x C at
    slow_cold held):
    1. wider diodes, W = 20 um (4 fingers), 153 nH: pce 0 % (typ, load lost), 5.2 % (slow_cold),
       0 % (fast_hot); sense lost the load at every corner;
    2. fewer stages, N = 4 with W = 20 um, 215 nH: pce 0 / 6.1 / 0 %; sense lost the load
       (slow_cold VLOAD 0.85 V);
    3. smaller couplings (12 x 12 um, 290 fF, less bottom plate) with W = 18 um, 169 nH: pce
       0 / 4.1 / 0 %; sense lost the load.
    The feasibility map of the design script (make design) puts the best worst-corner PCE at
    9.1 % (N = 4, W = 40 um, 100 nH) and 8.0 % for N = 6: the power into the rectifier is capped
    by the inductor's loss, at most 4 R_ant R_S/(R_ant + R_L + R_S)^2 ("Maximizing the Power Conversion Efficiency
    of Ultra-Low-Voltage CMOS Multi-Stage Rectifiers", (21)), and
    the step-up that sensitivity needs leaves R_in at -10 dBm (8-16 kohm) far above the few kohm
    where the Q = 10 inductor passes most of the power. pce is out of reach in this architecture by
    the map; it stays in signoff/pending.
38. **The cold corner lost the load once the multiplier was drawn.** With the extracted
    multiplier (pockets that follow the corner) the slow corner's tank sits about 9 fF heavier
    than with the schematic's fixed pocket loads, and at 185 nH the chain lost the load at
    slow_cold (VOUT 0.86 V). Inductor scan at slow_cold on the drawn tile (sense, 1 uA): 165 nH
    lost (0.86 V), 170 nH lost (0.88 V), 175 nH 0.905 V and still falling, 180 nH lost (0.87 V),
    190 nH lost (0.83 V); at 175 nH typ falls to 0.984 V and fast_hot loses the load. The drawn
    tile redrawn with W = 20 um (make layout with the script's variables) lost the load at
    slow_cold at 155 and 162 nH. Kept: 185 nH, where typ gives 1.220 V and fast_hot holds; the
    slow corner stays in signoff/pending with the scan's best figure.

## Measurement code (benches/lib/; second issue)

39. **ngspice's compose read a list as one number.** `compose v values -0.2 -0.5` gave one
    value, -0.7; the worst-of test caught it. Fix: the includes build lists by index.
40. **A threshold read at the switch's own dip.** With VOUT fed through a source resistance the
    closing charges C_L from the store, a dip of about 50 mV at VLOAD = VOUT/2, so a threshold
    read at that crossing gave v_close 0.98 V. Fix: thresh reads VOUT 2 us before the crossing.
41. **The detector chatters at its closing with a real source (found by the repaired thresh).**
    Fed through 100 kohm, the switch closed and reopened 58 to 91 times on the slow ramp at typ
    (2 with an ideal source). Cause: the closing's dip (C_L from the store, about 96 mV, plus
    R I_L) against a hysteresis that acts only once the 36 Mohm divider has moved to its open
    ratio, about 10 us later, while the tap's compensation MIM couples the dip straight into the
    tap. See the detector's notes below for the fix.

## The detector's start-up and decision (robeh_det; second issue)

42. **The detector redesigned for the start-up ramp: a bias from VREF and a bias-ready flag (robeh_det).**
    Attempts on detramp, detdelay, thresh and iq at the three corners (scratch copies; the cell
    kept is the last):
    1. VREF-referenced bias (follower XMF, XRS), stage-2 pull-up starved by a pfet mirror, an
       unstarved stage-2 nfet, 18 fF from VOUT on O1, 32 fF kick to TAP, 0.29 pF compensation
       (the old size): closed at 1.00 V on the 0.3 V/us rise at typ with three closings; delays
       1.7/1.0 us typ, 3.1/2.9 us slow_cold. Cause: the old 0.29 pF XCT over-compensates the new
       16 um2 pair (capacitive ratio 0.74 against 0.476, TAP ahead of VOUT on rises); the
       stage-2 trip lay far from O1's resting levels. Fix: XCT sized to the tap's own capacitance
       (112 fF), the stage-2 pull-up unstarved again with a bias-ready flag instead.
    2. Bias-ready flag BRB (XMPQ/XMNQ) cutting the stage-2 pull-up and holding O2 low: delays
       0.51/1.73 us typ, 1.53/3.80 us slow_cold; the switch stayed closed through the 0.3 V/us
       fall (capacitive ratio at TAP only 0.38-0.43 while closed: TAP lagged the fall).
    3. O1's coupling removed, a 32 fF kick, XMN6 8x, tail 7.5x: 0.30/0.53 us typ, 0.51/1.24 us
       slow_cold; the fall still failed (VOUT - GATE 0.64 V).
    4. A smaller follower (4 x 0.25 um) against NBP's droop on falls: the bias fell to 1.4 nA at
       slow_cold (S at 0.10 V), BRB took 8 us to clear and the first closing came after 12 us.
       Fix: follower 6 x 0.3 um.
    5. Follower 6 x 0.3 um, 44 Mohm: typ closed at 0.80 V on the rise (two closings). Cause: the
       flag cleared when NB was up while the mirror node NA (32 um2 of pfet gate) was still
       settling, so O1 floated at half of VOUT and the unstarved lvt XMP5 lifted O2. Fix: mirror
       9 um2 each, XMP5 weak (0.5 x 2 um) against an lvt XMN5, XMNR lvt.
    6. 12.5 fF from VOUT to O1 (hold it high): rise safe, delays 2.1/2.9 us slow_cold (O1's
       capacitance doubled). Replaced by a MIM from GATE to O1, then removed (attempt 5's fix).
    7. The -14 dBm start-up passed at every corner (first conduction at 1.19/1.20/1.15 V,
       n_close = 1) but snap at slow_cold never reopened (n_open = 0): closed, VOUT sat at
       0.865 V with VLOAD at 0.34 V (the hvt switch at Vsg = 0.86 V, slow_cold, passes 3.4 uA
       at 0.5 V of drop), only 35 mV below the open threshold, and the 50 fF kick held TAP above
       VREF for 9 us (it decays through 12 Mohm). Fix: kick 12.5 fF (n_open 2 at slow_cold).
    8. The driver as a single inverter on O2: slow_cold opening 1.3-1.4 us (O2 carried the
       driver's 1-1.5 um2 of gate and fell at the starved current). Fix: three inverters
       O2 -> X1 -> X2 -> GATE; X2 drives the kick.
    9. Those inverters in lvt at L = 0.35 um and XMPD 4 x 0.35 um: 0.30/0.40 us typ, 0.72/1.04
       slow_cold, but 0.94 uA at fast_hot (closed) and VOUT - GATE 0.16 V on the slow_cold
       rise (O2 floated up with XMNR, standard Vt, off at BRB = 0.5 V). Fix: XMNR lvt, inverters
       at L = 0.5 um, XMPD 6 x 0.5 um (0.16-0.21 uA at fast_hot); standard-Vt inverters instead
       oscillated at slow_cold (15 closings) and slowed the opening to 3.1 us.
    10. With the shared thresh bench now feeding VOUT through 100 kohm with the store, the
        switch chattered at the close threshold (53 closings at fast_hot, nominal): the closing
        draws about 1.7 pC from the store (C_L, XCGV, the switch's gate), VOUT dips by about
        0.17 V, XCT brings that dip into TAP and the 12.5 fF kick (40 mV at TAP) did not cover
        it. Fix: kick 32 fF (about 0.1 V at TAP); two closings and two openings per run at each
        corner.
    11. Still with that bench, fast_hot mismatch samples read v_close as low as 1.009 V (the
        hysteresis row's 3 sigma fell to 0.098 V): near the threshold O2 lingers half-way and
        the first driver inverter's crowbar current (a few uA for lvt at fast_hot) dips VOUT
        through 100 kohm, which the bench's early read catches. Starving that inverter's
        pull-down from NB made it worse (26 closings in one sample, closing delay 1.09 us at
        slow_cold); a weaker first inverter (0.84/1 and 0.42/1 um) helped but slowed the
        opening to 1.24 us at slow_cold. Kept: RM 905 um instead of 871.8 (open threshold
        0.896 V, 154 mV designed), which gives the 3-sigma hysteresis 0.108 V at fast_hot.
        Open: the crowbar dip itself.
    Kept: the cell of attempt 11. Met at every corner: detector_startup (first conduction at
    1.115-1.157 V at -14 dBm, 1.365-1.847 V at 0 dBm), n_close, v_close_fast, n_close_first,
    the snap rows and the thresholds with 30 samples. Open: det_delay_open at slow_cold
    (1.054 us) and vsg_dead_fast at slow_cold on the fall (0.81 V), in signoff/pending.

## Cost (second issue)

43. **The -14 dBm start-up run took 12.9 CPU-min in CI, over the 10 CPU-min budget.** The
    extracted multiplier and the redesigned detector made the 30 us run at 25 ps dearer (CI run
    of commit 83c9a01, doc/cost.md of that run). Fix: 25 us at 31.25 ps (about 8.8 CPU-min; the
    start-up is up after about 6 us, so 10 us past the 15 us limit still show that it stays up).
    At the new step a "find at" the run's last time point fell outside the run by rounding and
    voided the figures; the end-of-run figures are now read 1 ns before the end.

## The Verilog-A model (model/robeh.va, benches/model.py; third issue)

44. **The RF node's block run with an ideal sine overstated the multiplier.** Driven by a pure
    900 MHz sine of the chain's V_A with VOUT held at the chain's output, the drawn multiplier
    gave 1.42 uA where the chain delivers about 1.15 uA at typ (its load, clamp and detector):
    in the chain the diodes' peak currents leave harmonics in the tank that flatten the peaks,
    which a sine of the same fundamental does not have. alpha_P fitted on the sine put the model
    26 mV above the transistors at typ (model bench, working tree, 2026-12-24). Fix: the block
    drives the RF node as the chain does, through the antenna's 50 ohm and the Q = 10 inductor at
    the corner's power, VOUT held; V_A is read there. The same run then gave 15.2 mV at typ and
    14.1 mV at fast_hot.
45. **The model's operating point did not converge (tests/test_model.py).** The L-match's
    implicit equation V_A |1 + Z_s Y(V_A)| = V_ANT, with G growing as I0(z), sent Newton's steps
    to V_A of 1e20 V from a zero start; the fixed-point form V_A = V_ANT/|1 + Z_s Y| oscillated
    between 0 and 2 V at -5 and 0 dBm. Fix: the equation as logarithms with V_A through a 1 mV
    softplus (near linear in V_A, rising for any trial value); the transient from empty was
    unchanged (V_L to 0.1 mV).
46. **The model's switch held itself half-open.** With the switch's conductance in proportion to
    the detector's state, the model's sweep at typ sat at -16 and -15 dBm with VOUT at the close
    threshold and VLOAD at 4-16 mV: the state's tail (s ~ 1e-4, where the positive feedback is
    weak) and the load made a regulator, which the transistors do not do (rows snap_mid,
    snap_open). A conductance centred at s = 0.5 let the dip that C_L makes at the closing
    (about 95 mV) undo the decision: the state rose to 0.4 and fell back, over and over. Fix: the
    switch turns on as the state passes 0.9, when the threshold has moved 90 % of the way to the
    open threshold (the transistor detector decides before its driver moves the gate); the
    model then cycles at -16 and -15 dBm, marked in the sweep.
47. **model_agreement at slow_cold: no steady V_L to agree on.** At slow_cold the chain cannot
    carry the load at -14 dBm (row sensitivity). The transistors' sense run, started with the
    switch closed, ends as the switch opens (VLOAD 0.103 V, VOUT 0.843 V); the model from empty
    closes, sags through the open threshold, opens, recharges and closes again, about every 8 us.
    Attempts (model bench at slow_cold, working tree, 2026-12-24):
    1. the sense bench's rule alone: the model's last 10 us moved by more than 1 mV, so vl_model
       was the word unsettled and the row had no figure;
    2. a cycling switch counted as a lost load, vl_model the mean of VLOAD over the last 10 us
       (what the load gets): 0.316 V against 0.103 V, 213 mV;
    3. the detector's time constant from 0.3 us to 1 us and 3 us (the transistors' opening delay
       at slow_cold is 1.05 us, row det_delay_open): 0.320 V and 0.253 V, 217 and 150 mV; not
       kept, since the time constant is then not a block figure of the corner.
    Kept: attempt 2. Open in signoff/pending with the sensitivity row that causes it; typ and
    fast_hot agree within 16 mV.

## The rectifier against the corners (fourth issue)

48. **The design script did not predict the drawn chain.** Its model (the papers' law diode by
    diode, one I_S and n phi_t fitted to the DC curve, C_D from the small-signal C(V), the RF
    node as a sum of capacitors with the wiring estimated) put the drawn rectifier's V_L at
    1.135 V at typ where the transistors give 1.299 V, and at fast_hot 1.596 against 1.005 V
    (rect bench, transistors only, and `design/robeh_design.py --rect`, working tree of
    2026-12-24, the match still a schematic). Three causes, found in turn:
    1. the RF port's 10 fF wiring estimate, which the benches do not carry (C_in 174.8 fF
       against 162.3 fF at typ);
    2. one Shockley I_S at the DC curve: under a 0.65 V swing the lvt's top is square-law; a
       block run of one diode as drawn, swept over swing and bias, gives its DC current, G and
       C at the swing instead (design/robeh_rect.py). A first cut interpolated G bilinearly
       and overstated the power 20 %: G is now taken from P = kappa I_L a with kappa near 1;
    3. the RF node's harmonics (about 9 mV of third harmonic at typ), which flatten the
       diodes' peaks (note 44 found the same for the model bench): each diode's harmonic
       currents flow in the network at 2 and 3 omega with the RF node behind the antenna and
       inductor, and the DC law is read at the equivalent swing of Laplace's method. A block
       run with those waveforms gave 1.071 uA where the law was solved for 1.068 uA, and the
       same C_D as the sine (10.35 fF).
    Fix: design/robeh_rect.py, the drawn tile as extracted (MIMs at the corner, Magic's
    capacitors where they are, the pockets at the kit's junction) with the store and the
    match, solved at the fundamental. A remaining +1.2 to +2.1 fF of C_in was the drawn match's
    1.43 fF fringe, which the model read and the transistor runs of that hour did not have.
    With the match drawn on both sides the rect bench gave script - transistors -0.6, +8.6 and
    +5.2 mV at typ, slow_cold and fast_hot (signoff sim of the rect bench, commit 1f5f340).
49. **The drawn rectifier is set by its tank, to a millivolt per 0.02 fF.** The rect bench's
    transistors moved by -104 mV at slow_cold and +63 mV at fast_hot when the match's 1.43 fF
    fringe was added (0.556 to 0.452 V, 1.005 to 1.068 V; signoff sim of the rect bench before
    and after commit 1f5f340): C_in spreads from 150 to 179 fF over the corners (+/- 8.9 %),
    so fast_hot sits below the inductor's resonance and slow_cold above it, on the steep sides
    of a tank whose loaded Q is about 6. The row's 30 mV asks the model to know C_in to about
    0.5 fF, and the design to cut the spread and the capacitance that is not diode.

### Design moves for the cold corner (predictions written before each transistor run)

50. **Move 1: the match MIM at the kit's least plate, the inductor retuned.** The match's
    20 fF MIM is RF capacitance that is not diode and moves +/- 17 % over the cap corners.
    Change: robeh_match 3.16 x 3.16 um to 2 x 2 um (9 fF), the inductor from 185 to 196 nH, the
    best worst-corner V_L of the drawn tile in the model (`design/robeh_design.py --predict`).
    Prediction (the drawn tile, before the transistor runs): rectifier V_L after the switch at
    -14 dBm into 1 uA typ 1.254, slow_cold 0.851, fast_hot 0.918 V; at L -2 %/+2 %: typ
    1.126/1.346, slow_cold 0.943/0.677, fast_hot 0.775/1.063 V; C_in 150.5, 162.4, 139.1 fF
    (spread +/- 8.4 %); pce 5.12, 4.65, 5.55 %. So sensitivity is still missed at slow_cold
    and fast_hot (the chain should lose the load at slow_cold, below the 0.9 V open threshold),
    and pce everywhere.
    Transistors (signoff sim of rect, sense and pce at each corner, working tree after commit
    3c0286c): the rect bench gave 1.2551, 0.8576 and 0.9181 V (script - transistors +0.8, -1.8,
    +7.0 mV); sense gave VLOAD 1.204 V at typ, 0.935 V at fast_hot, and at slow_cold VOUT 0.905 V
    still falling by 3.8 mV in the last microsecond (unsettled, on its way through the open
    threshold, as predicted); pce gave 0 % at typ (load lost), 3.93 % at slow_cold (the switch
    half-open, VLOAD 0.627 V with VOUT 0.91 V) and 0 % at fast_hot (the switch cycles: 5.85 %
    over its whole cycles). Error of the prediction: within 8 mV on the rectifier; the chain's
    VLOAD at typ lies 50 mV under the rectifier's figure, its own current at 1.2 V being above
    the 68 nA that iq measures at 1.0 V. Not kept: slow_cold and fast_hot miss.
51. **Move 2: the coupling MIMs at the kit's largest plate (alpha raised), the inductor
    retuned.** With 15.8 um plates alpha was 0.886. Change: 30 x 30 um plates (robeh_mult and
    layout/robeh_mult.tcl), the match as in move 1. The drawn tile's C_in rose from 150.5 to
    203.6 fF at typ (the odd nodes' bottom plates to substrate, 17-21 fF against 7-10 fF, and a
    longer RF rail; the map's estimate from the old tile had 160.7 fF), so the inductor falls
    to 150 nH, the best worst-corner V_L of the drawn tile. Prediction (before the transistor
    runs): V_L after the switch typ 1.252, slow_cold 1.000, fast_hot 1.079 V; at L -2 %/+2 %:
    typ 1.124/1.363, slow_cold 0.980/0.963, fast_hot 0.937/1.224 V; C_in 193.8, 205.4, 181.6 fF
    (spread +/- 6.8 %); pce 7.51, 6.42, 7.36 %. The multiplier passes DRC and LVS as drawn
    (signoff run signoff/multiplier.toml: SIGNOFF PASS).
    Transistors (signoff sim of rect, sense and pce at each corner, working tree after commit
    3c0286c): rect 1.2564, 1.0103, 1.0780 V (script - transistors -2.3, -6.2, +7.6 mV); sense
    VLOAD 1.210 V typ, 1.0086 V slow_cold (settled: the row's 1.0 V met, its 30 mV budget
    not), 1.0715 V fast_hot; pce 0 % typ (load lost, VLOAD 0.49 V), 5.88 % slow_cold, 0 %
    fast_hot (the switch cycles within the run, no whole cycle). Error of the prediction: within
    8 mV on the rectifier. Not kept: slow_cold 21 mV short of the budget, and the inductor's
    -2 % edge would lose it.
52. **Move 3: the diodes narrowed along the map's ridge, the inductor retuned.** The map on the
    move-2 tile (design/robeh_rect.py variants, each with its own best inductor) put the best
    worst-corner V_L at half the width: 1.160 V at 196 nH for W = 7.5 um, 1.116 V at 174 nH for
    10 um, and lower for N = 8. Less diode width means less C on RF, so a larger inductor and a
    higher step-up, while I_S falls by half: at -14 dBm into 1 uA the step-up wins. Change:
    W = 7.5 um as 2 fingers of 3.75 um (robeh_mult, layout/robeh_mult.tcl), the MIMs of move 2,
    the inductor 206 nH (the best worst-corner V_L of the drawn tile). Prediction (before the
    transistor runs): V_L after the switch typ 1.428, slow_cold 1.184, fast_hot 1.214 V; at L
    -2 %/+2 %: typ 1.275/1.542, slow_cold 1.177/1.109, fast_hot 1.042/1.383 V; C_in 142.7,
    150.6, 134.4 fF (spread +/- 6.1 %); pce 5.15, 3.72, 5.20 % (the load lost at -10 dBm into
    100 kohm at every corner: the narrower diodes carry 7 uA worse).
    Transistors (signoff sim of rect, sense and pce at each corner, working tree after commit
    3c0286c): rect 1.4298, 1.1814, 1.2127 V (script - transistors +0.2, +4.5, +2.6 mV; the
    slow_cold run's first try ended 1.3 mV short of settled, and the rect bench's restarts now
    start on the estimate); sense VLOAD 1.277 V typ, 1.164 V slow_cold, 1.147 V fast_hot, all
    settled: sensitivity met at every corner with 116 mV or more over the 1.03 V budget. The
    chain lies 150 mV under the rectifier alone at typ: at 1.28 V the clamp and detector draw
    more than the 68 nA that iq measures at 1.0 V. pce 0 % typ and fast_hot (the switch cycles
    within the run, no whole cycle), 3.89 % slow_cold (VLOAD 0.624 V). Error of the prediction:
    within 5 mV on the rectifier. Kept: the best worst-corner margin of sensitivity; pce is 0 %
    at its worst corner in every move, and its bound is note 53.
53. **The rect bench's slow_cold run ended unsettled.** The sense bench's estimating passes (two
    of 2 us at 20 ps, the run proper starting 8 mV below the estimate) left the rectifier alone
    at slow_cold drifting +1.2 to +1.3 mV in its last microsecond: at -40 C the diodes' pulses
    are about 60 ps wide, so a 20 ps pass ends several mV below the 10 ps run, and the output
    settles in several microseconds (signoff sim of the rect bench, before and after commit
    1f5f340). Fix: lib/settle.spice takes the floor, the number of passes, their step and the
    restart's offset from variables that a deck may set (sense and pce keep 0.92 V, two passes,
    20 ps and 8 mV); rect sets 0.3 V, three passes at 10 ps and no offset.
54. **The multiplier's own row missed once its diodes had two fingers.** The design script's
    RF-node sum (the old capacitive network: a neighbour's capacitor counted to ground, the odd
    nodes' capacitor between them to ground on both) read 3.5 to 3.8 % above the extraction
    with 7.5 um diodes and 30 um plates (signoff run signoff/multiplier.toml, working tree after
    commit 3c0286c); it had been -2.6 to -2.9 % with 15 um diodes and 30 um plates and -1.1 to
    -1.4 % with 15.8 um plates. Fix: the sum is the drawn tile's network of design/robeh_rect.py
    at small signal, every capacitor where it is and each diode the kit's small-signal
    capacitance of its fingers as extracted: -0.016 to -0.025 % at the three corners.
55. **model_agreement compared two different states (V6).** At slow_cold the model ran from
    empty and cycled while the transistors' sense run, started latched closed, opened (note 47).
    Fix: the model runs through the sense bench's own procedure (benches/model/latched.sp: the
    detector's state closed, VOUT and VLOAD at the estimating passes' start, lib/settle.spice,
    the same 4 us run and final window, the same load-lost rule), both sides print whether the
    load is held, and a disagreement is the word state_differs, which fails the row. On the
    design before the moves of notes 50-52: 13.4 mV typ, 10.2 mV fast_hot, and at slow_cold
    both sides lost the load (0.06 mV between two decayed VLOADs; signoff prints that figure
    as it stands with the bench's as_printed).
56. **Move 3's inductor missed the budget at its -2 % edge at fast_hot.** At 206 nH the
    crossings' sense run at fast_hot with 201.9 nH ended with VOUT at 1.043 V, still falling by
    1.7 mV in its last microsecond (crossings/inductor_edges.sh, working tree of commit fca905a);
    the model had 1.042 V there (+2 %: 1.109 V at slow_cold). Fix: the inductor is chosen for the
    best worst-corner V_L over the part's +/- 2 % edges as well (design/robeh_map.py,
    best_inductor with edges): 207 nH. Prediction (before the transistor runs): worst 1.078 V
    over the corners and edges, at slow_cold +2 %; at 207 nH typ 1.462, slow_cold 1.174,
    fast_hot 1.255 V; fast_hot -2 % 1.082 V.
57. **pce: the corrected map's bound.** The map of the design script (variants of the drawn tile,
    each with its own inductor for the worst-corner PCE at -10 dBm into 100 kohm; `make design`,
    working tree of 2026-12-24) gives 6.82 % at best on its grid (N = 4, diodes 2.5 times the
    drawn width, 220 nH), and a wider scan of the same model 8.89 % for N = 4 with 45 um diodes
    at 132 nH (8.52 % at 30 um, 7.15 % at 19 um; N = 2 and N = 6 lower), rising ever more slowly
    with width: at -10 dBm the tank passes about 29 uW into the rectifier (transistor pce runs),
    and 12 uW into 100 kohm asks 41 % of the rectifier at 11 uA, where it converts 13 to 30 %.
    The other designs' wiring is the drawn tile's, scaled, so their error is not known: the N = 4,
    45 um tile drawn in a copy of the project predicted 12.03 % at fast_hot, 7.33 % at slow_cold
    and 3.25 % at typ (outside the calibrated law) at 132 nH, and was not run on transistors
    before the session's end. The three recorded moves (notes 50-52) gave 0 % at the worst corner
    each. The row stays open with this bound; sensitivity, which the moves were made for, is met.
58. **The CI run of commit 4bb7ace ended SIGNOFF FAIL for robeh on two items.** (1) rect at typ
    printed unsettled: with the restarts on the estimate itself, the second pass started near
    the end state, the means' ripple made the decay ratio near 1 and Aitken's step ran to 1.75 V
    (clipped to 1.6 V); the run proper then drifted 1.9 mV. A first fix, every slow decay
    taken at a ratio of 0.8 a step, left typ 4.7 mV short after three passes (signoff sim of
    rect, working tree). Fix: rect sets settle_ratio_max = 0.95: a pass whose decay is slower
    than 0.95 a step is extrapolated at that ratio (at most 19 times its last step), which
    stops the run-away and leaves the first pass's slow decay (about 0.87 a step at typ) as it
    was (sense and pce are unchanged). signoff sim of rect then settled at every corner:
    script - transistors +0.8, +4.8, -2.1 mV at typ, slow_cold and fast_hot. (2) The pending row of startup no longer failed (9.22 us at worst,
    slow_cold): removed. model_agreement gave no value at every corner and stays open (its row,
    signoff/pending).
59. **model_agreement lost its figure on the new design.** In the CI run of 4bb7ace the model
    bench printed state_differs at typ (the model's latched run loses the load, the transistors
    hold 1.287 V) and no value at the other corners; before the moves of notes 50-52 it agreed
    within 13.4 mV at typ and 10.2 mV at fast_hot. Likely cause, not yet checked: the RF block
    (benches/model/rf.sp) is refitted at the VOUT where the model's run from empty ends, and on
    the new design that run cycles near 0.98 V, so alpha_P and C_in are taken far from the
    held point. Not fixed in this issue; open in signoff/pending.

## The clamp's loop, the detector's cold corner and the drawn cells (fifth issue)

60. **model_agreement: the model's tank was not the bench's.** The model card (benches/model.py)
    passed no inductor, so model/robeh.va ran with its default l_m = 185 nH while every chain
    bench has 207 nH: the RF block's C_in and alpha_P were fitted in a 207 nH tank and used in a
    185 nH one, so the model's latched run sat far off resonance (R_in 139 kohm against the
    transistors' 49 kohm at typ) and lost the load (state_differs at every corner). Fix: the card
    takes l_m, q_l and the frequency from the chain's inductor (robeh_cells.read_inductor), and
    the RF block is fitted again where the model's own latched run settles, until its VOUT is
    within 5 mV of the fit's point (at most three refits; the bench prints model_refits).
    signoff sim of model (working tree of 2026-12-25, switch and store drawn): slow_cold 11.3 mV
    after one refit, fast_hot 13.5 mV, both the load held on both sides; typ below (note 61).
61. **sense at typ did not settle with the drawn store.** With the store and the switch
    simulated from their extraction (469 fF more on VOUT), signoff sim of sense at typ printed
    unsettled: the first estimating pass, from 0.95 V, extrapolated to 1.403 V, the second to
    1.304 V, so the run proper started 8 mV above its end state (about 1.288 V) and drifted
    -1.04 mV in its last microsecond (limit 1 mV); the model bench's transistor side gave no
    value for the same reason. A first fix, three estimating passes, settled typ (1.2824 V,
    drift +0.32 mV) and fast_hot (1.1676 V, -0.13 mV), but on the merged design of notes 62 and
    64 slow_cold started 4.9 mV below its end state and drifted +1.28 mV (the model bench's
    transistor side at slow_cold): every corner has a slow mode of several microseconds near
    its end state, and the 8 mV offset below each estimate, set for the 20 ps passes' bias,
    was too large there. Fix: three passes, each restart 5 mV below its estimate, and the
    model's latched run the same, so that both sides keep one procedure. signoff sim of sense,
    working tree of 2026-12-25 after the merge: typ 1.3519 V (drift +0.51 mV), slow_cold
    1.1511 V (+0.86 mV), fast_hot 1.2139 V (-0.32 mV), all settled; slow_cold keeps the least
    margin on the drift rule. Cost: about 1 CPU-min more a sense run.
62. **The clamp's loop closed by a mirror (V3, W3).** Cause of the six earlier misses (note 33)
    and of W3's soft knee: the shunt's gate sat between two current sources at every current,
    so its pole stayed put while the loop's crossing rose with the clamp current; and the
    regular-Vt follower set the PTAT level at only 0.26 V, so the sense pfet was in strong
    inversion at the knee (Vsg 1.4 V). Fix: the sense current goes into a diode-connected nfet
    (0.5/0.15) that the shunt (12.5/0.15) mirrors 25 times, so the gate's impedance is 1/gm and
    falls as the current rises; a threshold sink (2 x 0.5/13, gates on bias) takes the sense
    current below the knee, so nothing is multiplied at 1.0 V; a low-Vt follower (60/0.18)
    raises the level and a high-Vt sense pfet (1/1) keeps the knee sharp; the degeneration
    resistor and the four pull-downs are gone. Thirteen recorded variants (signoff sim of the
    clamp's block benches on a copy of 65f1893, typ / slow_cold / fast_hot): an unmatched
    mirror (v1, v2) held 94-99 degrees but compressed at the top (1.77-1.82 V at 150 uA); a
    matched ratio of 50 (v3) was sharp but gave 20-29 degrees at 1 uA, where the sense carries
    the threshold current and the gate's pole falls under the crossing; ratio 25 with a regular
    sense pfet (v4-v6) traded the top at fast_hot, the knee (2.75 uA at 1.29 V) or the margin
    (30 degrees); the high-Vt sense (v7-v9) held both, and v9 was kept; ratios 20, 32 and 40
    (v10-v13) moved the top by +0.05 to -0.05 V for 37-60 degrees at slow_cold. Kept (c1):
    clampstab 76.5 / 54.4 / 80.5 degrees (32.5 / 35.6 / 35.3 before), at the crossings 68.1
    (ss_hot), 65.2 (ff_cold), 78.9 and 72.5 (tt with passives high and low); clampiv 1.34 /
    0.27 / 3.85 nA at 1.0 V, 283 / 360 / 274 uA at 1.85 V; the current at the -14 dBm
    operating points 25.8 nA at 1.29 V typ (227 before), 2.7 nA at 1.15 V slow_cold (8.3),
    8.7 nA at 1.10 V fast_hot (59.6); the clamp at 0 dBm 1.533 / 1.536 / 1.521 V (1.74 V typ
    before) and at +10 dBm from empty at most 1.711 V in 16 us, still rising about 4 mV in the
    last microsecond, its extrapolated end at most 1.720 V (within the devices' 1.95 V; that
    bench prints unsettled); sense 1.351 / 1.154 / 1.211 V (typ was 1.287 V: the sharper knee
    gives W3's 60 mV back). The planted fault on the sense pfet's width (w=10 for 1/1) is no
    longer seen at 1.0 V, where the threshold sink takes the sense current (1.36 nA), so the own
    row clamp_op (the clamp's current at 1.35 V, typ's operating point, at most the IP's
    100 nA own-current budget) guards the knee: 48.7 nA, and 8.75 uA with the fault.
63. **W1: the load below the open threshold with the switch closed, at slow_cold.** pce at
    slow_cold (-10 dBm into 100 kohm) holds VLOAD at 0.618 V for the whole run with the switch
    closed (vload_closed_min, the new figure of the sense and pce benches), on the landed
    detector and on the redesigned one alike (signoff sim of pce, working tree of 2026-12-25).
    Cause, found with a block copy of that run (a 1.28 V, 60 kohm source, store, clamp,
    detector, switch and 100 kohm, the same latched-closed start): it is not the detector's
    delay. VOUT settles at 0.909 V, 20 mV above the open threshold (0.889 V at slow_cold), so the
    detector rightly holds the switch closed, and the 240 um hvt switch at Vsg = 0.91 V and
    -40 C, near its threshold, drops 0.29 V at the 6.2 uA the load then takes. A scratch
    ngspice run of the switch alone at slow_cold (the sign-off's corner header, 6.2 uA, Vsg =
    0.90 V) gives 497 mV of drop at 240 um, 84 mV at 480 um and 17 mV at 960 um: the drop
    budget (20 mV at 11 uA) is set at VOUT = 1.0 V, where the same device drops 14 mV. Not
    fixed in this issue: a switch four times wider leaks 8 nA at fast_hot (within the 100 nA
    budget) but puts four times the gate on the detector's driver, whose opening at slow_cold
    was the cell being redesigned here (a 0.9 pF gate already halts it at Vsg = 0.6 V). The
    datasheet states what the runs show at each corner; the fault stays in signoff/pending
    (fault-W1).
64. **The detector's opening at the cold corner (V7).** Cause: at -40 C the bias falls to about
    half, so on the 100 mV step the first stage's output slews for 0.9 us on a 14 nA tail and
    the second stage's starved pull-down (XMN6) takes 0.2 us more (det_delay_open 1.103 us at
    slow_cold once the switch's drawn gate was on GATE, 1.054 us before); on the 0.3 V/us fall
    the pair and the mirror lose their headroom below VOUT of about 0.7 V, so the opening must
    be over by 0.75 V, 0.4 us after the tap crosses VREF (vsg_dead_fast 0.811 V). Fix: a fall
    path on the bias, a quarter-size mirror XMPF (0.5 x 8 um) into the NB leg with its source on
    a node Q that follows VOUT through 10 Mohm and 98 fF (1 us): on a fall Q lags above VOUT
    and XMPF's current grows as exp(lag / n phi_t), more at the cold corner, so the tail and
    XMN6 speed up together; on a rise it only loses its quarter, so the closing keeps its
    pace; XMPA (1.5 to 0.75 um) and XMPD (6 to 4.5 um), which leaked 44 and 61 nA closed at
    fast_hot, pay for it there. Thirteen recorded attempts (signoff sim of the detector's block
    benches on a copy of 65f1893, slow_cold unless said): the bias doubled (1, 2: still closed
    through the fall at 0.68 V, +60 nA at fast_hot); ideal fall-proportional sinks (3) showed
    that the path must feed the tail and XMN6 together, about 60 nA each; a MIM from VOUT to the
    tail (4) starved the rise (closing 1.10-1.57 us); XMN6 unstarved (5) opened in 0.66 us but
    failed the ramp; Q on the main bias mirror (6) passed the fall but slowed the closing to
    1.39 us; the quarter mirror with 4 Mohm / 72 fF (7) was too weak, with 10 Mohm / 98 fF (8)
    passed at +11 nA at fast_hot, with the main mirror shrunk (9) closed in 1.17 us; 8 with the
    trim (10) was kept; a wider XMPD, a smaller XCGV and a larger XCT for 1 V/us falls (11-13)
    did not open or made the return chatter. Kept: det_delay_open 0.276 / 0.606 / 0.259 us
    (typ / slow_cold / fast_hot), det_delay_close 0.339 / 0.759 / 0.225 us, vsg_dead_fast 0.024
    / 0.039 / 0.014 V, the close threshold at 3 sigma 1.001-1.095 V over the corners, the
    hysteresis at 3 sigma at least 0.109 V; the own current (iq, open / closed) 73.9 / 72.1 nA
    typ (68.2 / 66.5 before), 41.4 / 38.3 slow_cold (39.3 / 36.3), 164.8 / 219.3 fast_hot
    (153.0 / 221.4); sense at slow_cold 1.1492 V against 1.1531 V before (-3.9 mV), fast_hot
    +0.9 mV. Still open, outside the rows: on falls of 1 V/us or faster at slow_cold the switch
    stays closed to the bottom of the fall (scratch runs: the decision comes at VOUT of about
    0.6 V, where XMPD cannot lift GATE that XCGV has pulled below VSS); falls of 0.05 to
    0.3 V/us open at 0.79 to 0.72 V. The start-up's edge counter (lib/closings.spice) reads
    1.458 for one clean closing at slow_cold (1.171 before) and 2 at the crossings ss_hot and
    ff_cold, each checked by its waveform as one closing: a sharp closing overshoots its
    integral of the rising edge, so a sharper one could read 2.
65. **The CI run of commit 2bcf818 ended SIGNOFF FAIL for robeh on n_close_first, and took
    40 min.** (1) detramp at slow_cold printed n_close_first = 2 for one clean closing: the
    analog closings counter (lib/closings.spice) integrated max(ddt(CLF), 0), and the
    integrator's ddt rang on the sharp closing, so the rectified ringing counted it as 1.683 in
    that run and 1.114 in a run of the same deck by hand (their step sequences differ in the
    last digits; the detector helper had seen 1.458). Fix: detramp counts its closings from the
    waveform with a band (lib/cycles.spice, VLOAD rising through 0.6 VOUT + 0.2 V, falling
    through 0.4 VOUT + 0.1 V): n_close_first 1 and n_close_fast 2 at every corner (signoff sim
    of detramp); and the counter of lib/closings.spice, which the start-up, thresh, brown-out
    and release benches keep, takes CLF's slope from its RC, (CL - CLF)/20 ns, in place of
    ddt(). With it thresh still counts 3 closings in 6 of the 30 mismatch samples at fast_hot
    (the nominal sample, which the row thresh_closings judges, counts 2 at every corner): not
    looked into in this issue. (2) The chain runs took 1.5 to 1.7 times their earlier time (the
    -14 dBm start-up 15 min, against the 10 CPU-min budget): Magic writes the drawn switch as
    48 instances of one finger each, so every transient evaluated 48 devices where the
    schematic has one. Fix: layout/pex_ports.py --merge joins the fingers of one device into one
    instance (w the sum, nf the count, each side's diffusion the sum), as the schematic writes
    it; signoff run of signoff/switch.toml after it: drop 14.2 mV at 11 uA slow_cold, leakage
    1.0 nA fast_hot, as before.
66. **No row worse (V8): the start-up is slower by 0.4 to 0.9 us.** Against the CI run of 4bb7ace
    (the rectifier issue's named run), the CI run of cf67dfd gives: sense 1.352 / 1.152 /
    1.214 V at typ / slow_cold / fast_hot against 1.287 / 1.153 / 1.167 V (slow_cold -1 mV,
    the others higher by the clamp's sharper knee); pce 0 / 3.82 / 0 % against 0 / 3.83 / 0 %;
    the clamp at 0 dBm 1.522-1.536 V against 1.663-1.840 V; detector_startup at least 1.105 V
    against 1.069 V; but startup 7.21 / 10.13 / 6.24 us against 6.83 / 9.23 / 5.86 us, 0.4 to
    0.9 us slower, within the 15 us row. Two causes, each read from the runs and not separated
    by a run of its own: the drawn store carries 469 fF more on VOUT (4.1 to 5.3 % of the store
    over the corners, row store_cap), which slows the charge from empty by as much (about 0.3 to
    0.5 us of 6 to 10 us); and at slow_cold the switch first conducts at 1.105 V where it did at
    1.069 V, so the store charges 36 mV higher before the closing (the redesigned detector's
    closing at slow_cold, 0.760 us against 0.790 us, is not the cause).
67. **The CI run of commit f660801 ended SIGNOFF FAIL on thresh_closings.** Its benches and cells
    were those of cf67dfd, whose CI run ended SIGNOFF OPEN: the thresh bench's nominal run at
    fast_hot counted 3 closings in f660801's run and 2 in cf67dfd's, and the same deck copied out
    of f660801's run folder counts 2 when run by hand, with ngspice's default threads and with
    one thread alike. The decks did not set ngspice's thread count, so each ran its device
    evaluation on several threads, and eight such runs at once under CI's load do not sum in a
    fixed order; a marginal count (6 of the 30 fast_hot mismatch samples count 3, note 65) then
    flips. Fix: every bench deck sets num_threads = 1, as the project's runs were meant to (one
    thread a run); the planted fault sense_short follows the deck. Checked after it: pytest
    (92 passed), detramp at slow_cold and clampiv at typ by signoff sim (the figures as before).
    The full CI run on this commit was started at the session's end and its result was not
    read in this session. Why some fast_hot samples close three times on the slow ramp is not
    traced: thresh_closings judges the nominal sample, which counts 2 in the runs read by hand.
68. **The model's clamp fit refused the redesigned clamp.** The model bench stopped at slow_cold
    and fast_hot with "the turn-on is not resolved within 0.2 V of the knee" (signoff sim of
    model after the merge of note 62): the fit took the degenerated shunt's straight line above
    the knee, and the mirror-fed shunt has no resistor, so its current rises as a square law and
    the line crossed the curve inside the window. Fix: the model's shunt term is k (V - v0)^2
    above v0, fitted as a straight line of sqrt(I) (model/robeh.va, model/robeh_params.py, its
    own-form case in tests/test_model.py); the fit holds the three corners' curves within 4 %
    from 1.45 V up and within a factor of 2 in the first 50 mV of the knee, and model_agreement
    is met at every corner in the CI run of cf67dfd (at most 36.0 mV, fast_hot).
69. **The drawn detector misses its slow_cold delay rows.** On the extraction of
    layout/robeh_det.tcl (one transistor row between two wiring channels; four placements
    recorded by the det-lay helper: links at the row's end, links beside the gates, O1 and NA
    isolated, the bias cluster beside XMF), det_delay_close / det_delay_open are 1.74 / 1.87 us and
    vsg_dead_fast 0.60 V at slow_cold, against 0.76 / 0.58 us and 0.04 V on the schematic with
    its estimated wire loads. Cause, read by removing the extracted capacitors node by node from
    scratch copies of the runs: the wiring on O1 (17 fF against the 2 fF estimate), which the
    first stage slews with half of its 14 nA tail at -40 C, and on NBP (25 fF, 8 fF of it to VSS),
    the pfet bias gate that a 1.5 nA leg must carry down with VOUT on a fall; with both nodes'
    capacitors removed the rows pass (0.76 / 0.84 us, 0.048 V). Not fixed: the first stage and
    the bias are to be made to tolerate some 20 fF there (or the cell drawn in two denser rows).
    The chain keeps the schematic with its estimated wire loads (signoff/pending, layout-det);
    the drawing passes DRC, LVS and its block row (signoff/det.toml). Each placement's figures
    were read after its run; no prediction was written before the runs.
70. **The drawn detector's divider units cost the chain its time-out.** Drawn as 50 units of
    116.25 um (the ratios by count: 22 + 20 + 8, RM 905 -> 930 um, so the open ratio stays 10/21
    and the closed one is 14/25: the open threshold about 3 mV lower, the hysteresis 3 mV more),
    the extraction held 54 resistor instances and their inner nodes, and the start-up chain run
    on it overran signoff's 30-minute time-out. Fix: layout/pex_ports.py --series joins each
    chain of units into one instance, sharing each inner node's capacitors between its ends
    (known-answer test in tests/test_pex_ports.py); the start-up run then took 13 minutes, still
    more than the 10 CPU-min a chain run may cost (one more reason the chain keeps the schematic).
71. **The drawn clamp's wiring cost the loop its margin, and the 0 dBm run its settling.**
    Attempts of the clamp-lay helper: a gate loop round the shunt with XP 16 um from XD put
    9.5 fF on GATE and gave 47.0 degrees at slow_cold (54.4 on the schematic); one gate strap and
    XP beside XD (3.3 fF) give 53.8. The gate wiring of the twelve long nfets on BIAS (94 fF to
    VSS) lowered the share of a fast rise that XCC couples onto BIAS, and the chain from empty at
    0 dBm then still rose by more than the bench's 1 mV in its last microsecond (vout_max
    unsettled: 7.8 mV at typ): a VOUT plane over the nfet column and a BIAS plate over a third of
    it (73 fF BIAS-VOUT in all; the whole plate overshot at fast_hot) settle it at every corner
    (1.531 / 1.535 / 1.524 V). The plate is a wiring capacitance that LVS does not see; XCC's
    comment in the schematic says so. The shunt stays one 12.5 um finger: 25 fingers of 0.5 um
    (a copy of XD each) sank 40-57 % less at 1.85 V, the kit's narrow-device threshold. Each
    attempt's figures were read after its run; no prediction was written before the runs, and the
    plate's third was found by trying the whole, a half and a third.
72. **The loop bench ran on the clamp's schematic with its extraction configured.** clampstab
    instantiated only the two halves robeh_clamp_sense and robeh_clamp_shunt, so signoff kept
    the deck's .include of the schematic (a bench key naming the cell is refused: the deck does
    not instantiate it). Fix: the deck also instantiates the whole cell at the same current (copy
    W, DC only) and prints split_dv_mv, the largest difference of its VOUT from the split copy's
    (row clampstab_split, at most 1 mV); signoff then puts the extraction, which holds the two
    halves beside the whole cell (pex_ports --hier), in place of the schematic.
73. **CI over its 30 minutes, the start-up run over its 10 CPU-min.** The CI run of c67089f took
    2087 s in `make test` (about 35 min in all) and its longest chain run, the -14 dBm start-up,
    11.1 min (doc/cost.md, 208 bench-minutes against 168 in the CI run of cf67dfd). Read from
    runs on this machine after it: the start-up at typ took 649 s of CPU with the clamp as its
    schematic (a scratch configuration without the clamp's [[cell]], build/lead/t/startup_noclamp)
    and 695 s with its extraction (build/lead/t/startup_ext, with one more run sharing the
    machine), so the drawn clamp costs some 7 %; the rest is the decks' one ngspice thread since
    16d7325 (note 67), which the cost table of cf67dfd, run multi-threaded, did not carry, and
    the machine's speed on the day (the rectifier bench, which holds no clamp, took 2.8 min in
    the CI run against 2.0). Not mended in this issue: the chain's run lengths and the
    extraction's smallest capacitors are where a cut would be sought, each checked against the
    rows it serves. The CI run of a2385fa (the same cells) took 1930 s in `make test`, still over
    the aim.
74. **The CI run of 1df6f64 ended SIGNOFF FAIL on clampstab_split.** The new row's figure, some
    microvolts written in mV (0.014 at most), looked to signoff like a figure in the wrong unit,
    and it asks for such a figure to be declared. Fix: the clampstab bench declares split_dv_mv
    as printed (as the model and rect benches do theirs); the row is met at every corner in the
    CI runs of c67089f and a2385fa.
75. **A mismatch sample of the drawn detector jumped to a false solution.** On the extraction with
    the divider's 54 unit resistors unjoined, fast_hot sample 10 of the thresh run put VOUT at
    2.3 V within the run before any closing, which no source in the bench can drive (a false
    solution of the solver; det-lay helper's run). It did not recur on the extraction with the
    units joined (pex_ports --series, note 70), the one the detector's configuration uses; the
    chain does not simulate the drawn detector (note 69).
76. **CI time: what was cut and what could not be.** Read before cutting (scratch runs on this
    machine, decks as signoff wrote them, run by hand): a 0.3 us sense run at 10 ps (typ) takes
    30,008 time points, every one at the 10 ps maximum (the step is set by the maximum, not by the
    error control), 2.7 Newton iterations each, 72 % of its time in loading the devices; the
    same run with the detector emptied took 54 % less, with the clamp emptied 32 % less, and with
    the detector's five res_xhigh_po as plain resistors 23 % less (the kit's body resistor is an
    expression of its voltages). Those are the kit's models and the cells' devices: not changed.
    ngspice's bypass option ran 10 % faster but ended the sense run at typ unsettled at 1.2989 V
    against 1.3499 V settled: refused. KLU was no faster. Run lengths read from waveforms at the
    three corners: the clamp run's highest VOUT comes at 10.7 / 15.0 / 8.1 us (typ / slow_cold /
    fast_hot) of its 16 us, the snap run's one opening at slow_cold at 11.0 us of 15, the release
    run's VLOAD still falls at 8 us, and the sense run proper still moves 0.8 mV in its last
    microsecond at typ and slow_cold (a 2 us run proper would have moved 0.99 mV at slow_cold,
    against the 1 mV rule): none of these can be shortened. Cut in a8bd5ea: the -14 dBm
    start-up to 21 us (t_up at most 10.2 us; 6 us past the 15 us limit, the settled state judged
    by sense); the project's own rows reordered so that the snap, brown-out, release and rect
    runs start before the short block benches (signoff starts the runs in the order of the rows:
    seen in the first run folders of a scratch run); the six block configurations run beside the
    chain's in `make signoff`; the planted sense_short cut to 1.2 us. The CI run of a8bd5ea (8
    cores, empty HOME, one helper's runs on up to three cores beside it): `make test` 1562 s,
    .ci/run 1582 s (26.4 min); 185 bench-minutes; the longest chain run, the model bench at
    fast_hot, 8.6 min; every row as in the CI run of c67089f except the mismatch rows (note 77).
77. **Two builds of the same drawing gave the detector's mismatch rows different figures.** The
    CI run of a8bd5ea read close_threshold at fast_hot as 0.9955-1.0957 V and hysteresis's lower
    end as 0.1076 V (0.124, 0.118, 0.114 V in the three CI runs before, on the same cells). The
    thresh bench at fast_hot, 30 samples, on this checkout's build and on the CI clone's build
    (`signoff sim ... thresh --corner fast_hot --samples 30`, /tmp/th_main and /tmp/th_ci): the
    decks were the same but for the order of the clamp's extracted capacitors, which Magic
    writes in another order on each build, and 18 of 30 samples moved, sample 7 by 50 mV (1.0574
    against 1.0080 V). Sample 7 moved as much with reltol 0.9e-3 or 1.1e-3 in place of the
    default: its closing dwells for some 20 us with O2 mid-way (0.32 V) while the driver's
    first inverter draws current from VOUT, so VOUT jitters by some 35 mV through 100 kohm and
    the bench's reading 2 us before VLOAD's crossing falls on the jitter. The decision is then
    set by numerical noise: the orders of the netlist gave ngspice's matrix different rounding.
    Fix for the sign-off's repeatability: layout/pex_ports.py and layout/robeh_mult_pockets.py
    write each subcircuit's capacitors sorted by nodes and value (two builds now give the same
    files, checked by `cmp` on two scratch builds; pytest case
    test_sort_caps_gives_one_order_for_any_order_of_the_same_capacitors). On the sorted build
    (/tmp/th_sorted): close threshold 1.0216-1.0787 / 1.0327-1.0775 / 0.9988-1.0942 V and
    hysteresis at least 0.142 / 0.163 / 0.108 V (typ / slow_cold / fast_hot), met. Not mended
    in this issue: the dwell itself, a regeneration too weak at fast_hot in some mismatch
    samples, which makes the figure of such a sample uncertain by tens of millivolts.
78. **The detector built from its drawing: what its wiring cost, and what that cost the chain.**
    Note 69's drawing left det_delay_close / det_delay_open at 1.74 / 1.87 us and vsg_dead_fast
    at 0.62 V at slow_cold on its extraction. The det-build helper's branch (commit a993375),
    each step read on the extraction or on the schematic with the extraction's capacitors as
    loads, in scratch runs whose folders were not kept: O1 made local (the second stage's
    inputs XMP5 / XMN5 between the mirror and the pair in place of the inner dummies, 17.4 ->
    11.7 fF) and the tail 10 -> 16 x the NB leg (13 x left the close delay at 1.33 us); XCNV
    (145 fF, NBP to VOUT) so that NBP follows a fall of VOUT, with the start-up pull-down XMSU
    (gate BRB) because XCNV alone held the bias off on the rise (first closing after 12 us);
    XCQ 7 x 7 -> 10 x 10 um (the fall path's lag lasts to the open threshold); XCGV 17 x 17 ->
    20 x 20 um under the driver and XCBR 2 x 2 -> 5 x 5 um (at 0 dBm, slow_cold, GATE lagged
    VOUT by 50 mV from VOUT = 0.69 V); XMPD 4.5 -> 8.5 um (the larger XCGV held GATE on the fall).
    Read again here on the merge with main (sorted capacitors, note 77), `signoff sim` one
    bench at one corner (folders under /work/hw/runs/m, not kept): det_delay_close /
    det_delay_open 0.971 / 0.826 us at slow_cold, vsg_dead_fast 0.025 V, the threshold rows,
    detector_startup and n_close at 0 dBm at the three corners, snap at slow_cold and the
    block configuration det.toml all met. Costs, against the chain on the schematic with
    estimated wire loads (the CI run of a8bd5ea, and `signoff sim` of the iq bench on it at
    slow_cold and fast_hot): (1) the own current, the quiescent row's figure, 91.8 / 52.5 /
    255.6 nA at typ / slow_cold / fast_hot against 71.6 / 41.1 / 210.0 nA (the limit, 100 nA, is
    at typ), by the tail's 16 x and, closed at fast_hot, XMPD's leakage: about 9 mV of V_L at
    fast_hot, which the 0.2 V of margin there pays. (2) The start-up from empty at -14 dBm, 7.27 -> 7.95 us at typ and
    10.23 -> 11.89 us at slow_cold (limit 15 us). Cause, read on the cell's schematic under a
    0.1 V/us ramp from 0 V (scratch decks beside the runs): while BRB is high, XMSU pulls NBP to
    0.16 V and every pfet mirror conducts tens of nA; when BRB clears (VOUT about 0.68 V typ),
    XCNV holds that overdrive on NBP and only XMPB's excess current relaxes it, so the tail
    peaks at 417 nA and the detector draws 229 nA at VOUT = 0.9 V (the schematic before: tail
    67 nA, 123 nA), some 10 % of the charging current at -14 dBm. Tried on the same ramps and not
    taken: XMSU 0.42 x 4 / x 10 um (tail peak 424 / 344 nA; x 10 closed at 1.036 V at
    slow_cold), XMSU's source on NB (the bias came up only at 1.2 V at slow_cold), a capacitive
    replica (a 4 x 4 um MIM into a diode nfet mirrored 4.8 x onto NBP in place of XMSU: up only
    at 1.15 V at slow_cold), XCNV 6 x 6 / 4 x 4 um (tail peak 259 / 188 nA; not read on the
    extraction, where vsg_dead_fast at slow_cold is what XCNV buys). A start-up that overdrives
    the bias less is left open (doc/robeh_det.md). No prediction was written before any of
    these runs, the helper's moves or the start-up variants: each was read from its run. (3) The sense run at fast_hot ended
    unsettled: its third estimating pass, 5 mV below an end state near 1.207 V, rose 0.5 mV a
    step with a ratio of 0.99 between the steps, and Aitken's extrapolation ran away to 1.263 V,
    so the run proper started 50 mV high and drifted 5.4 mV in its last microsecond. The chain's
    approach near its end state is no clean exponential; the sense bench now takes a step whose
    ratio is at least 0.95 at that ratio (settle_ratio_max, as the rect bench already did), and
    settle.spice has a case of its own with known answers (tests/cases/settle.sp). With that
    alone the run proper at fast_hot still drifted 1.053 mV (the rule is 1 mV): it started 5 mV
    below the passes' estimate of 1.2120 V and ended at 1.2006 V, still falling, for its end
    state at 10 ps lies 5 to 10 mV below the passes' at 20 ps. Each restart is now 10 mV below
    its estimate (-14 dBm, 1 uA, scratch runs of the sense bench with 5 / 8 / 10 mV: drift
    -1.053 / -0.889 / -0.717 mV at fast_hot, +0.150 / +0.301 / +0.404 mV at slow_cold,
    +0.005 / -0.084 / -0.244 mV at typ; V_L 1.1985 / 1.1489 / 1.3490 V at fast_hot / slow_cold
    / typ with 10 mV, against 1.2145 V at fast_hot on the chain before, read the same way). The
    model's latched run, which follows the sense bench's procedure, takes the same two settings.
    The figure of a settled run thus depends on the start by up to some 4 mV (slow_cold 1.1527
    V from 5 mV, 1.1489 V from 10 mV); the 1 mV drift rule bounds the end's slope, not that.
    The CI run of 89f4d13 (the detector built, 8 cores, empty HOME): every configuration as
    before (robeh SIGNOFF OPEN on pce alone, the six block configurations PASS, faults 6 of 6),
    `make test` 1529 s, .ci/run 1551 s, 178 bench-minutes, the longest chain run 8.3 min; the
    figures above at typ and the delay, ramp, threshold and start-up rows at every corner
    repeated there to the digit.
79. **The project's own ngspice runs binned multi-finger devices by their whole width.** With the
    detector built, the rect bench stopped at fast_hot: its iq run (benches/rect.py runs ngspice
    itself, with a .spiceinit of its own) refused the extracted pair instance (w=4 l=4 nf=2,
    two 2 um fingers, as layout/pex_ports.py --merge writes fingers) with "Vsat at current
    temperature = -28437.7 is not positive" (nlowvt_model.19). Read on one-device decks at the
    corners' headers (scratch, beside the runs): by default ngspice picks a MOS bin by the
    instance's w and then evaluates that bin's size terms at the finger width w/nf, outside
    the bin (the 4 um bin with 2 um fingers: 76 nA against 91 nA at typ, a negative vsat at 85
    C); with `set ngbehavior=hsa`, which the kit's libs.tech/ngspice/spinit sets ("assert BSIM
    compatibility mode with nf vs. W") and sign-off's runs set, the bin is the finger's and w=4
    nf=2 equals two 2 um devices to the digit. Sign-off's rows were never affected; the runs
    that benches/rect.py and benches/model.py make themselves were: the switch (w=240 nf=48)
    and the clamp's shunt (w=60 nf=12) in their iq and block runs, by some 2 to 120 % in current
    at a bias (the switch at fast_hot, Vgs 0.4 V: 89.6 against 41.1 nA). Both benches now set
    the kit's mode in their .spiceinit. The multiplier's extraction has one instance a finger
    and was never affected. Not changed: the design script's own decks
    (design/robeh_extract.py) write each candidate diode as one instance of nf fingers and run
    without the kit's mode, so its map of candidate diodes is binned by their whole width; the
    drawn design's prediction (design/robeh_rect.py, one instance a drawn finger) is not.
    Listed in signoff/pending (design-binning) until the map is rerun in the kit's mode.

## Fast transistors in the cold

80. **The rated output failed with fast transistors in the cold: a tank tuned for the three
    sign-off corners.** The 207 nH inductor was chosen for the best worst-corner V_L of typ,
    slow_cold and fast_hot with the part's +/- 2 % edges. It resonates at 900 MHz with the slow
    transistors' 151 fF RF node; the fast transistors' node is 134 fF at any temperature, which
    puts the tank near 960 MHz. At fast_hot the hot diodes' current makes up for it; ff in the
    cold has the detuned tank without it, and no sign-off corner paired them. Shown by `signoff
    run signoff/robeh_cold.toml` on 6eabd05's cells (every cell drawn and extracted), 2026-12-26:
    at ff -40 C the sense run ends unsettled and falling (VOUT 0.905 V over its last 1 us, VLOAD
    down to 0.900 V), at ff -20 C VLOAD 0.984 V; startup passed in its 21 us window at both
    (12.2 and 10.7 us). The rect bench at ff -40 C on the same cells: the rectifier alone
    0.874 V into 1 uA plus 59.4 nA, the design script 0.873 V (0.46 mV apart); at ff -20 C
    0.975 V and 0.970 V.
    The cause is the tuning window, not the structure. The design script now judges a design
    at ff -40 C and -20 C beside the sign-off corners (design/robeh_map.py CORNERS, with the own
    current of the rect bench's iq run there). On the drawn tile its best worst-corner V_L is
    1.062 V at 211.5 nH (slow_cold and ff -40 C even); with the part's +/- 2 % edges no inductor
    gives more than 0.861 V. The map over the same five corners (a scratch run of
    design/robeh_map.py's designs near the tile: N 4, 6, 8, diode width 0.67-2.5 x, coupling
    plates 0.6 and 1 x, each with its own inductor; its candidate diodes are binned as note 79
    says) gives at best 1.054 V (N 6, 5 um diodes, 232 nH) nominal and 0.860 V with the edges:
    the RF node's spread over process (+/- 6 %) takes the tank's whole window at Q = 10, and no
    design near the tile widens it. The drawn tile is kept and the inductor retuned.
    Attempt 1, 211.5 nH (the script's best; transistor sense runs, signoff sim of the working
    tree): slow_cold 1.035 V, ff -40 C 1.077 V, ff -20 C 1.166 V, fast_hot 1.312 V; at typ the
    run ended unsettled at 1.364 V (4.9 mV over its last 0.9 us). At typ the higher V_A puts
    VOUT on the clamp's knee, where the clamp's bias, lifted through its capacitor, settles
    over tens of us: a run proper that starts off the end state does not settle in 4 us.
    The script's figures for each attempt were computed before its run (rectifier-only at
    slow_cold / ff -40 C: 1.064 / 1.062 V at 211.5 nH, 1.082 / 1.040 V at 211 nH), but were not
    written into a file before the runs.
    Attempt 2, 211 nH (evens slow_cold and ff -40 C on transistors), and the sense bench runs
    its run proper once more from its last 100 ns where it ends unsettled with the load held,
    every inner node then at its operating point for that VOUT: typ 1.359 V (settled on the
    second run, 0.92 mV), slow_cold 1.053 V, fast_hot 1.302 V, ff -40 C 1.056 V; at ff -40 C
    startup 10.0 us, rect_error 6.9 mV. Both worst corners hold some 53 mV above 1.0 V; the
    price is the part's tolerance: the script's worst V_L is 0.99 V at +/- 0.5 % of 211 nH and
    0.86 V at +/- 2 %, where 207 nH held 1.08 V at the three sign-off corners.
    The CI run of cd8df43 failed: the typ sense run, passes, first run proper and second run,
    did not finish within signoff's 30 min on a machine that ran every bench 2 to 3 times slower
    than the day before (thresh's 93 runs 15.0 against 4.8 min), and the planted fault
    sense_short no longer applied to the changed bench. Fix (534cd79): every chain bench's
    time-out is 60 min, and sense_short's patch, made again from the bench, cuts the second run
    too. The CI run of 534cd79 (8 cores, empty HOME, 55.4 min): robeh SIGNOFF OPEN on pce
    alone, faults 6 of 6, robeh_cold and the six block configurations SIGNOFF PASS; sense 1.359
    / 1.053 / 1.302 V at typ / slow_cold / fast_hot and 1.056 V at ff -40 C, startup 13.22 us at
    worst (slow_cold; 11.89 us on 207 nH), model_agreement 32.8 mV at worst (fast_hot; 26.9 mV on
    207 nH), pce 0 / 3.50 / 0 % (0 / 3.81 / 0 % on 207 nH). The sense run at typ is now the
    longest chain run (28.4 min there).

## The detector's delays on a coarse time step

81. **The detector's closing delay was read 4.5 % short: the bench's 0.2 us largest step.**
    detdelay read GATE's crossing of VOUT/2 with `.meas ... when` on a run whose largest step
    was 0.2 us, so a delay of about 1 us was interpolated over some five points, and
    det_delay_close printed 0.971 us at slow_cold, 3 % inside the project's 1 us budget. Shown
    by signoff sim of detdelay at each sign-off corner on f896a06's tree, with only the .tran
    line changed: closing / opening 0.971 / 0.826 us at 0.2 us, 1.012 / 0.939 at 20 ns, 1.017 /
    0.952 at 5 ns and 1.018 / 0.952 at 2.5 ns (slow_cold); at typ 0.354 / 0.400 against 0.569 /
    0.520 us, at fast_hot 0.354 / 0.250 against 0.377 / 0.369 us. Fix (19feea9): a 5 ns largest
    step, where halving moves neither delay by 0.1 %, and GATE's 20 fF wire to the switch, as in
    robeh_core (under 1 ns). The closing takes 1.017 us at slow_cold, 1.7 % over the budget: it
    is on the pending list as missed; the budget is not eased and no circuit change was tried
    for it. The detector's other delay figures in the project's documents (its page's history,
    doc/crossings.md) were read on the 0.2 us steps and are marked so. The CI run of 8c25dc7
    (8 cores, empty HOME, 60.1 min): det_delay_close 1.017 us, det_delay_open 0.952 us; robeh
    SIGNOFF OPEN on pce and det_delay_close, faults 6 of 6; every other figure as in the CI run
    of 534cd79.

## Fast transistors in the cold with passives low

82. **The rated output failed at ff, -40 C with resistors and capacitors low: the pockets'
    junction swung the tank off tune.** The 211 nH tank evened slow_cold against ff at -40 C
    with passives typical; no configuration ran the fast corner's own passives (low) in the
    cold, where the RF node is least. Shown by signoff sim of signoff/robeh_cold.toml's new
    corner ff_cold_rclow on 3a440c5's cells (5882e11): sense 0.905 V, settled; startup 10.55
    us; the rectifier alone 0.898 V on transistors. The design script, judging the six corners
    (the sign-off three, ff at -40 C with both passive sets, ff at -20 C), gave 0.899 V there
    and a best inductor of 213 nH with a worst corner of 0.976 V: no retune of the tank mends it.
    The cause is the spread of the RF node over the corners (131.3 to 151.4 fF), whose moving
    parts are the pockets' p-well junction (the kit's sw_pw_dnw_cj, +/- 21 % from ss to ff), the
    diodes, and the match's MIM (9.25 fF at typ, 11.24 fF with capacitors high, 7.52 fF low);
    the coupling MIMs, 1.8 pF in series with some 40 fF nodes, move C_in by 0.3 fF. The
    script's map of designs near the tile (a scratch run of design/robeh_map.py on the six
    corners: N 4, 6 and 8; diodes 0.67 to 2 x; plates 0.6 to 2 x; its candidate diodes binned
    as note 79 says) put the drawn tile best, at 0.976 V. Attempt 1's figure was computed
    before its drawing and written in its commit after the match configuration's run (no
    transistor run was made on it); attempt 2's was written in its commit before any of its
    runs.
    Attempt 1 (05de59a, taken back in d604394): the match's shunt as two 2 x 2 um MIMs in
    series, half the capacitance and half its swing; predicted 1.046 V at 222 nH (1.032 V with
    an estimate of Magic's plate parasitics). Drawn, it passed DRC and LVS, but its extraction
    is 12.1 to 18.0 % over the schematic (match_cap, at most 10 %): the plates' metal 4 and the
    inner node's metal 3 weigh twice on a 4.6 fF shunt. Rejected without a transistor run.
    Attempt 2 (a25e9a1): each diode's pocket cut to its diffusion and a p-tap butted to each
    outer anode strip (no guard ring; the gates tied to the anode strips in local
    interconnect): 9.70 um2 and 13.24 um round, against 14.55 um2 and 16.56 um; the tank
    retuned to the script's best for the six corners, 225 nH. Predicted 1.105 V at slow_cold and
    1.072 V at ff_cold_rclow (the rectifier alone), near 1.08 V at both in the chain. signoff
    sim of sense: 1.362 / 1.073 / 1.327 V at typ / slow_cold / fast_hot, 1.225 V at ff -40 C and
    1.089 V at ff -40 C with passives low, all settled; rect there 1.0819 V on transistors
    against the script's 1.0742 V. signoff run signoff/multiplier.toml on the drawing: SIGNOFF
    PASS. The robeh_cold configuration keeps ff_cold_rclow as its second corner.
    The CI run of e7775a4 (8 cores, empty HOME, 26.3 min): robeh SIGNOFF OPEN on pce and
    det_delay_close alone, faults 6 of 6; robeh_cold and the six block configurations SIGNOFF
    PASS. Sense 1.362 / 1.073 / 1.327 V at typ / slow_cold / fast_hot, 1.225 V at ff -40 C and
    1.089 V there with passives low; startup 13.26 us at worst (slow_cold; 13.22 us before) and
    8.87 us at ff -40 C; model_agreement 14.9 mV at worst (32.8 mV before); clamp 1.528 V;
    rect_error 7.6 mV at worst. pce 0 / 0 / 0 %, against 0 / 3.50 / 0 %: at slow_cold VOUT now
    ends at 0.8995 V, 0.5 mV under the 0.9 V below which the bench counts the load lost, with
    VLOAD 0.567 V through the closed switch (fault-W1). The crossings of process and
    temperature (at least 1.167 V), the block crossings, the inductor's tolerance and the clamp
    at +10 dBm were run again on this design (doc/crossings.md).
    Three met rows are worse than in the CI run of 8c25dc7: startup at slow_cold 13.26 against
    13.22 us, the switch's longest half-open stay 25.3 against 24.8 ns (limit 1 us), rect_error
    7.2 against 6.3 mV (limit 30 mV). The start-up was traced: signoff sim of startup at
    slow_cold on the new pockets with the tank at 211 nH (a scratch copy of 5d6ef36's tree) gives
    11.21 us, so the pockets shorten it and the retune, which moves the tank away from
    slow_cold's node, lengthens it by 2 us; 225 nH is kept for the sensitivity at both ends of
    the spread. The other two were not traced.
