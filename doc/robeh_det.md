# robeh_det: the wake-up detector

`cells/robeh_det.spice`, ports VOUT VREF GATE VSS. It closes the load switch (GATE to VSS) when
VOUT rises through about 1.05 V and opens it (GATE to VOUT) when VOUT falls through about
0.89 V, with no clock, no latch and no supply but VOUT, which starts at 0 V. VSS is the
substrate. VREF (0.5 V through 10 kohm, present from t = 0) drives gates only. The cell is
drawn (layout/robeh_det.tcl, see Layout); every row runs on its extraction.

## How it works

**Divider and thresholds.** All res_xhigh_po_0p35 (about 7.38 Mohm per mm at 27 C; each length is
multiplied by xhigh_tc, the resistance factor at the corner's temperature, which the kit's model
drops): VOUT -RA- TAP -RC- NM -RM- VSS, RA + RC = 36 Mohm (at least 34 Mohm: 27.8 nA at 1.0 V,
typ). Each segment is its own instance, so each has its own mismatch draw; the three are drawn
as 22, 20 and 8 units of 116.25 um in series, so the ratios are set by the counts.
- Open (GATE = VOUT): XMS shorts RM, TAP = VOUT x 10/21, so TAP reaches VREF at VOUT = 1.05 V.
- Closed (GATE = 0): TAP = VOUT x 14/25, so TAP falls to VREF at VOUT = 0.893 V.
The hysteresis (157 mV) is set by the ratio, 7 mV above 150 mV for the 3-sigma spread at
fast_hot (RM was 905 um, 0.558 and 154 mV, before the divider was drawn in units). XCT (112 fF
from VOUT to TAP) makes the capacitive ratio at TAP about the resistive one,
so TAP follows fast ramps instead of lagging through 10 Mohm.

**Bias from VREF.** The follower XMF (gate VREF) puts VREF - Vgs (0.1 to 0.27 V over the corners)
across XRS, about 3 nA at typ (1.5 nA at slow_cold, 6 nA at fast_hot); XMPB carries it and
mirrors it into the NB leg (XMPN, XMNB); XMT mirrors NB into the comparator's tail (16 x),
XMN6 into the second stage's pull-down (32 x). Neither end of XRS moves with VOUT, so once up the
bias holds on fast rises and falls of VOUT alike. NBP, the pfets' gate, must follow VOUT down on a
fall, and only XMF (1.5 nA at slow_cold) pulls it down: XCNV (145 fF MIM, NBP to VOUT) carries it
with VOUT instead, so that its wiring to VSS (about 10 fF as drawn, 3 nA at 0.3 V/us) no longer
has to be discharged by XMF. XCNV also lifts NBP with VOUT while the bias starts, which would keep
the pfets off; XMSU (gate BRB) pulls NBP down while the bias-ready flag is high, so that XMPN
charges NB at once, and lets go when XMNQ clears the flag.

**Comparator and driver.** The pair XM1 (VREF) / XM2 (TAP), lvt, 4 x 4 um each, with the pfet
mirror XM3/XM4: below the threshold the tail goes to XM1 and the mirror pulls O1 to VOUT (open).
The second stage XMP5/XMN5 (weak lvt pfet against a stronger lvt nfet, pull-down through XMN6)
gives O2, high to close. Three inverters O2 -> X1 -> X2 -> GATE grow towards GATE, so that O2
carries two small gates only. GATE carries the switch's gate (about 0.3 pF) and XCGV (0.8 pF to
VOUT), which makes GATE follow a rise of VOUT while no transistor conducts, against GATE's wiring
to VSS (13 fF in the cell, 20 fF estimated for the wire to the switch).

**Safe rails while the bias is absent** (VOUT low, or NB still charging after a fast rise). BRB,
the bias-ready flag, rests on VOUT (XCBR, 50 fF against its 10 fF of wiring to VSS, and XMPQ)
until NB carries about a thirtieth of its current; while it is high XMPR cuts the second stage's pull-up and XMNR holds O2 on VSS, so the
driver chain holds X2 on VSS and GATE on VOUT (with XCGV and the keeper). NB rests on VSS (tail
off). When the flag clears, the mirror node NA may still be settling and O1 floating half-way:
XMP5 is weak against XMN5 and XMN6, so O2 stays on VSS. With bias, below the threshold the pair
steers the tail to XM1 and the mirror holds O1 at VOUT, so the same rails hold at any VOUT. The
keeper (four hvt pfets of 1 x 8 um in series, gates on VSS) holds GATE at VOUT with a few nA when
no driver conducts, and draws nothing while GATE = VOUT.

**Snap.** X2 is high while closed. XCK (32 fF, X2 to TAP) steps TAP by about 0.1 V when the
switch changes state, in the direction of the new ratio, and XCKO (8 fF, X2 to O2) steps O2 the
same way, so the comparator and the driver regenerate through the transition instead of waiting
for TAP to settle through 10 Mohm (about 2 us); the divider then holds the state. The kick also
covers the closing's own dip of VOUT (about 0.17 V: C_L, XCGV and the switch's gate charged from
the store).

## Layout

![robeh_det layout](robeh_det_layout.png)

`layout/robeh_det.tcl` (`make layout`; 205.6 x 163.6 um, build/layout/robeh_det.gds) places the
kit's generators in three bands. Below: the MIMs and the resistors side by side, each MIM next to
the resistor or the devices it works with (XCK and XCT beside the divider's tap, XCQ beside XRQ,
XCBR, XCKO, XCNV and XCGV under the bias pfets and the driver), bottom plates as in the schematic.
The divider is one array of 52 units of 116.25 um in one p-tap ring: a dummy, XRA's 22, XRC's
20, XRM's 8 and a dummy, joined in series at alternate ends, the ratios set by the counts; XRS
and XRQ are the generator's snakes (78 and 12 stripes). Above them the lower channel (metal-3
tracks), the transistors in one row, and the upper channel (metal-2 tracks) for the
short-channel gates; a net on both channels is joined by one metal-4 link next to its gates. The
mirror XM3/XM4 (ABBA, 1.5 x 3 um fingers) and the pair XM1/XM2 (ABBA, two 2 x 4 um fingers each)
stand side by side with the second stage's inputs between them: XMP5 closes the mirror's ring on
the right and XMN5 opens the pair's on the left, in place of the inner dummies, so that O1 is one
short track and one short link; the outer dummies stay. The keeper's first device XMK4 (on GATE)
stands next to the driver. p-taps are on VSS, n-wells on VOUT. The simulated extraction
(capacitance only, `layout/pex_ports.py --merge --series --xhigh-tc`) joins each segment's units
back into one instance, their inner nodes' capacitors shared between the segment's ends (54 units
made the chain's start-up run overrun its 30-minute time-out), and writes each res_xhigh_po
length as {L*xhigh_tc}, as the schematic does. The schematic holds no wire loads: every row runs
on this extraction; GATE's wire to the switch, outside both cells, is an estimate in
cells/robeh_core.spice (CWG, 20 fF). signoff/det.toml: DRC and LVS (against cells/robeh_det.spice)
pass, and the close threshold of the extracted cell alone (benches/detthresh.sp, 1 V/ms) is
1.0575 / 1.0576 / 1.0584 V at typ / slow_cold / fast_hot (`signoff run signoff/det.toml` on the
merge, scratch folder).

Extracted wiring on the nodes that set the speed (fF): O1 11.7, NA 16.5, NB 25.5, NBP 36.3 (19.9 of
it to VOUT, 9.5 to VSS), BRB 21.7 (9.5 to VSS), TAP 34.7, O2 28.4, GATE 56.1 (39.6 to VOUT, 13.1
to VSS). The first drawing (one row, O1 and the second stage at opposite ends, XCGV at the band's
left end) had O1 17.4, NBP 25.3 (12.6 to VOUT, 8.0 to VSS) and GATE 60.9 fF (21.1 to VSS), and
missed det_delay_close / det_delay_open (1.74 / 1.87 us) and vsg_dead_fast (0.62 V) at slow_cold
(the det-build helper's scratch runs). What it took (each step read by that helper on the
schematic with the extraction's capacitors as loads or on the extraction; the run names in
brackets are its scratch folders, not kept):

- O1. Its wiring is slewed by the tail: the close delay was 1.5 us of O1 falling 0.63 V (from
  VOUT to where XMN5 lets go) at 0.37 V/us. Moving XMP5 and XMN5 between the mirror and the pair
  and dropping the inner dummies took O1 from 17.4 to 11.7 fF (a channel track costs about
  0.1 fF/um, mostly its fringe to the substrate, so the track's length is what counts); the tail
  went from 10 x to 16 x the NB leg (XMT 5 -> 8 um): with 13 x and 13.7 fF on O1 the close delay
  was 1.33 us (L4_blocks), with 16 x and 12.2 fF 0.97 us (L5_blocks).
- NBP. XCNV, 145 fF to VOUT: without it vsg_dead_fast was still 0.25 V with O1's wiring removed
  altogether (S_su_noO1). On its own XCNV delayed the bias at start-up so much that detramp's
  first closing came after 12 us (n_close_first 0, S_nv50); XMSU restores it (S_su_nv50).
- The fall path. With the drawn wiring the opening on the 0.3 V/us fall still came late at
  slow_cold (vsg_dead_fast 0.11 to 0.17 V, L4/L5): XCQ 7 x 7 -> 10 x 10 um (tau 1 -> 2 us) keeps
  Q's lag, and XMPF's boost, up to the open threshold (0.040 V, L6).
- GATE on the 0 dBm rise. With the extracted GATE wiring and the 20 fF wire to the switch, GATE
  lagged VOUT by 50 mV from VOUT = 0.69 V at slow_cold, before the driver woke (detector_startup
  0.686 V, C_startup_0_slow_cold): XCGV 17 x 17 -> 20 x 20 um, XCBR 2 x 2 -> 5 x 5 um (BRB had
  sat at half VOUT on its wiring, so XMNR let O2 float and the driver woke late), and XCGV moved
  under the driver with the keeper's GATE end beside it (GATE's wiring to VSS 16.5 -> 13.1 fF).
  The larger XCGV then held GATE down on the 0.3 V/us fall (vsg_dead_fast 0.18 V, G4): XMPD 4.5 ->
  8.5 um (7 um: 0.08 V, G5; 8.5 um: 0.025 V, G7).
- Tried and dropped: XMP5 0.42 x 1 um (a smaller gate on O1) closed the switch at VOUT = 0.76 V on
  the ramp from 0 V at typ (L3); XMF's bias 2 or 3 x with the mirrors scaled (NBP's fall) slowed the
  bias's start so much that the first closing came after 12 us (S_f2n_pex0, S_f3n_pex0); an nfet
  clamp of O1's high level to NT halved the close delay but closed at VOUT = 0.83 V on the ramp at
  typ (S_cl2_pex0).

## The opening path on a fall (design review V7)

The bias falls to about half at -40 C (the follower's Vgs rises), so at slow_cold the tail
carries 14 nA. Before this path the opening at slow_cold took 1.10 us on the 100 mV step
(build/det/base_detdelay_slow_cold): O1 slewed for 0.9 us and O2 fell on the starved XMN6 for
0.2 us. On the 0.3 V/us fall it came too late altogether (vsg_dead_fast 0.81 V,
build/det/base_detramp_slow_cold): the pair and its mirror lose their headroom below VOUT of
about 0.7 V (NA = VOUT - 0.54 V, NT = 0.08 V), and the driver's nfet can no longer hold GATE,
so the decision has to be taken by VOUT of about 0.75 V, some 0.4 us after TAP crosses VREF.

The fall path adds a second, quarter-size mirror XMPF (0.5 x 8 um, gate NBP) into the NB leg,
whose source is not VOUT but a node Q that follows VOUT through XRQ (10 Mohm) with XCQ (200 fF
since the cell was built; 98 fF before) to VSS, a time constant of 2 us. At rest Q sits a few mV below VOUT and XMPF adds a quarter to
the NB leg. On a fall Q lags above VOUT while NBP follows VOUT, so XMPF's source-gate voltage grows
by the lag and its current by exp(lag / n phi_t): 0.3 V/us gives about 0.3 V of lag. The NB leg,
and with it the tail and XMN6, grow together, so the pair and the second stage both speed up.
The gain is the larger the colder (phi_t is smaller), and the lag is set by a resistor and a
MIM, not by a threshold. On a rise Q lags below VOUT and XMPF only drops its quarter, so the
closing keeps the bias it had (the ramp's closing and the close delay are as before).

XMPA (X1's pull-up, 1.5 -> 0.75 um) and XMPD (GATE's pull-up, 6 -> 4.5 um) were narrowed at the
same time: closed at fast_hot they leaked 44 and 61 nA, which pays for the fall path's static
quarter there.

## Figures (on the extraction)

`signoff sim signoff/robeh.toml BENCH --corner C`, one bench at one corner, on the extraction of
this drawing as merged with the sorted capacitors (doc/failures.md notes 77 and 78; scratch
folders, not kept). The rows that CI runs gave the same figures in the CI run of 89f4d13 (the
README's tables), except the two detector delays: those are from detdelay with 5 ns steps and
GATE's 20 fF wire (signoff sim on the tree of 19feea9).

| Row (bench) | Limit | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| det_delay_close (detdelay), us | <= 1 at slow_cold | 0.569 | 1.017 | 0.377 |
| det_delay_open (detdelay), us | <= 1 at slow_cold | 0.520 | 0.952 | 0.369 |
| vsg_dead_fast (detramp), V | <= 0.05 | 0.017 | 0.025 | 0.008 |
| v_close_fast (detramp), V | >= 0.975 | 1.065 | 1.098 | 1.065 |
| n_close_first (detramp) | 1 | 1 | 1 | 1 |
| close_threshold (thresh, 3 sigma of 30), V | 0.975 to 1.125 | 1.026 to 1.083 | 1.030 to 1.083 | 1.014 to 1.076 |
| hysteresis (thresh, 3 sigma of 30), V | >= 0.1 | 0.148 | 0.168 | 0.123 |
| vsg_dead (thresh, 30 samples), V | <= 0.05 | 0.0068 | 0.0174 | 0.0012 |
| thresh_closings, hysteresis_nominal (thresh) | 2; >= 0.1 V | 2; 0.161 | 2; 0.173 | 2; 0.156 |
| detector_startup at 0 dBm (startup), V | >= 0.975 | 1.253 | 1.354 | 1.312 |
| detector_startup at -14 dBm (startup), V | >= 0.975 | 1.144 | 1.151 | 1.137 |
| startup at -14 dBm, us | <= 15 | 7.95 | 11.89 | 6.78 |
| own current with the clamp, iq bench open / closed, nA | quiescent <= 100 at typ | 91.8 / 90.0 | 52.5 / 49.7 | 184.5 / 255.6 |
| the first drawing (the det-build helper's scratch runs, not kept) | | | | |
| det_delay_close / det_delay_open, us | <= 1 at slow_cold | 0.947 / 0.848 | 1.737 / 1.866 | 0.567 / 0.461 |
| vsg_dead_fast, V | <= 0.05 | 0.027 | 0.621 | 0.013 |
| close_threshold (3 sigma of 30), V | 0.975 to 1.125 | 1.029 to 1.091 | 1.040 to 1.081 | 1.022 to 1.085 |
| hysteresis (3 sigma of 30), V | >= 0.1 | 0.148 | 0.169 | 0.135 |
| vsg_dead (30 samples), V | <= 0.05 | 0.0097 | 0.0300 | 0.0027 |
| own current, open / closed, nA | | 71.5 / 69.6 | 41.0 / 37.9 | 154.6 / 209.6 |

The delays are read with steps of at most 5 ns (halving them moves neither by 0.1 %), GATE loaded
by its wire to the switch as in the core. At slow_cold the closing takes 1.017 us, 1.7 % over the
1 us budget, and is listed as missed (signoff/pending); the opening takes 0.952 us. Every other
delay on this page (the first drawing's, the notes on how the cell got here, and the sections
below) was read on the bench's former 0.2 us steps, which read this drawing's delays short:
closing / opening by 4.5 / 13 % at slow_cold, 38 / 23 % at typ and 6 / 32 % at fast_hot
(doc/failures.md note 81). The own current grew by the tail (16 x against 10 x the NB leg) and,
closed at fast_hot, by XMPD's leakage (8.5 against 4.5 um): the quiescent row 91.8 / 52.5 / 255.6
nA at typ / slow_cold / fast_hot against 71.6 / 41.1 / 210.0 nA on the schematic with its
estimated wire loads.

**The start-up costs current.** While the bias-ready flag BRB is high, XMSU pulls NBP to some
0.16 V, and every pfet mirror conducts tens of nA; when the flag clears, XCNV holds that
overdrive on NBP and only XMPB's excess current relaxes it. Under a 0.1 V/us ramp from 0 V (the
cell's schematic, typ) the tail peaks at 417 nA near VOUT = 0.7 V and the cell draws 229 nA at
0.9 V (the schematic before XCNV and XMSU: 67 and 123 nA). At -14 dBm that is some 10 % of the
charging current: the start-up from empty takes 7.95 / 11.89 us at typ / slow_cold against 7.27
/ 10.23 us before (limit 15 us). A start-up that releases NBP without the overdrive (a weaker or
replica-limited XMSU, a smaller XCNV) was tried on the schematic and not taken
(doc/failures.md note 78).

The close threshold's 3-sigma bounds move by some 10 mV between draws of the same netlist's
mismatch: the threshold rows read VOUT 2 us before the switch's first closing, and on the 100
kohm source the closing does not always go through at the first attempt (O2 rises half-way, the
second stage's and the driver's current pull VOUT down by tens of mV through the source, TAP
follows and the comparator backs off for a few microseconds; doc/failures.md note 77). A second
stage that snaps (positive feedback before X2 moves) would remove the hesitation; it is not in
this cell.

## Figures before the cell was built (signoff sim, schematic with estimated wire loads; run folders under build/det/)

| Row (bench) | Limit | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| det_delay_close (detdelay), us | <= 1 at slow_cold | 0.339 | 0.759 | 0.225 |
| det_delay_open (detdelay), us | <= 1 at slow_cold | 0.276 | 0.606 | 0.259 |
| vsg_dead_fast (detramp), V | <= 0.05 | 0.024 | 0.039 | 0.014 |
| v_close_fast (detramp), V | >= 0.975 | 1.109 | 1.170 | 1.076 |
| n_close_first (detramp) | 1 | 1 | 1 | 1 |
| close_threshold (thresh, 3 sigma of 30), V | 0.975 to 1.125 | 1.027 to 1.076 | 1.035 to 1.077 | 1.001 to 1.095 |
| hysteresis (thresh, 3 sigma of 30), V | >= 0.1 | 0.144 | 0.161 | 0.109 |
| vsg_dead (thresh, 30 samples), V | <= 0.05 | 0.0116 | 0.0250 | 0.0025 |
| thresh_closings, hysteresis_nominal (thresh) | 2; >= 0.1 V | 2; 0.149 | 2; 0.165 | 2; 0.155 |
| own current, iq bench open / closed, nA | iq row <= 100 at typ | 73.9 / 72.1 | 41.4 / 38.3 | 164.8 / 219.3 |
| own current before (65f1893), open / closed, nA | | 68.2 / 66.5 | 39.3 / 36.3 | 153.0 / 221.4 |

Run folders: A_detdelay_<corner>, A_detramp_<corner>, A_thresh_<corner>, A_iq_<corner>; before:
base_<bench>_<corner>. The iq bench counts the detector, the clamp and the switch at VOUT of
1.0 V fed through 100 kohm. At fast_hot the IP's own current that the chain sees (closed) is
2.1 nA lower than before; at slow_cold it is 2.1 nA higher, at typ 5.6 nA higher (the quarter leg
and its share of the tail).

Open threshold and fall rate (scratch runs of detramp with the fall at other rates, slow_cold,
VOUT where VOUT - GATE first falls below 50 mV after VOUT falls through 0.9 V): 0.793 V at
0.05 V/us, 0.771 V at 0.1 V/us, 0.750 V at 0.2 V/us, 0.720 V at 0.3 V/us. At 1 V/us and faster
the decision comes at about 0.6 V and XMPD (Vsg = 0.6 V at slow_cold) cannot lift GATE, which
XCGV has pulled below VSS: the switch stays on to the bottom of the fall. Open.

Chain runs on this cell (signoff sim, schematic detector and clamp, drawn multiplier, match,
switch and store):

| Row (bench) | Limit | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| sensitivity (sense, -14 dBm, 1 uA), V | >= 1.0 | not run | 1.1492 (before 1.1531) | 1.1684 (before 1.1675) |
| detector_startup (startup, -14 / 0 dBm), V | >= 0.975 | 1.152 / 1.678 | 1.105 / 1.839 | 1.128 / 1.232 |
| n_close (startup, -14 dBm) | 1 | 1 | 1 | 1 |
| startup (startup, -14 dBm), us | <= 15 | 7.12 | 10.13 | 6.13 |
| snap_mid (snap), us; snap_open (snap) | <= 1; >= 1 | 0.017; 4 | 0.032; 1 | 0.0095; 5 |
| brownout (brownout, typ), us | <= 15 | 3.32 | | |
| pce (pce, -10 dBm, 100 kohm), %; vload_closed_min, V; n_open | >= 12 | not run | 3.82; 0.618; 0 | not run |

Run folders: A_sense_<corner>, A_startup_<corner>, A_snap_<corner>, A_brownout_typ,
A_pce_slow_cold; before: sense_sc_base (a copy of 65f1893), sense_fh_base.

The pce run at slow_cold (design review W1) still holds VLOAD at 0.618 V with the switch closed,
and this is not a late opening: VOUT stays at 0.910 V, about 20 mV above the open threshold
(0.889 V, thresh nominal at slow_cold), with GATE at 0 V (a block copy of the run, the chain
replaced by 1.28 V behind 60 kohm, settles at VOUT 0.909 V, VLOAD 0.615 V, GATE 0.000 V). The
hvt switch at Vsg = 0.91 V, slow_cold, drops 0.29 V at 6.2 uA, so the detector, reading VOUT
above its open threshold, rightly keeps it closed. Removing that state needs a switch that
passes the load at a Vsg near the open threshold at slow_cold, or an open threshold above the
level where it cannot; neither is in this cell.

Crossings (signoff sim on crossings/robeh_crossings.toml, nominal sample; A_x_<bench>_<corner>):
det_delay_close / det_delay_open 0.273 / 0.259 us at ss_hot, 0.652 / 0.447 us at ff_cold,
0.465 / 0.263 us at tt_rc_high, 0.297 / 0.311 us at tt_rc_low; the thresholds 1.049-1.052 V,
hysteresis 0.152-0.156 V, vsg_dead at most 0.012 V. detramp is not in that configuration; run
with only the temperature moved (the corner's res/cap and xhigh_tc kept): ss at 85 C passes
(vsg_dead_fast 0.019 V) and so does ff at -40 C (0.032 V; the cell before this path failed
there with 0.640 V on the fall, base_detramp_ffm40). At both, n_close_first reads 2 for one
clean closing (scratch: one closing edge in the first 12 us; the edge counter of
lib/closings.spice, an integral of max(ddt(CLF), 0), reads 1.75 at ff -40 C and 2.20 at ss
85 C). The same counter reads 1.458 at slow_cold on this cell (1.171 before), near its rounding
point: a fragile figure, not a second closing.

Junction areas in the cell: ad = as = 0.29 um x W, pd = ps = 2 (W + 0.29 um) (one finger).
