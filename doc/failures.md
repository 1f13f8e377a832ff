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
   1 V/ms and did not show it. Open: see note 31.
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
    Open, listed in signoff/pending with the detramp rows.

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
