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
mirrors it into the NB leg (XMPN, XMNB); XMT mirrors NB into the comparator's tail (10 x),
XMN6 into the second stage's pull-down (32 x). Neither end of XRS moves with VOUT, so once up the
bias holds on fast rises and falls of VOUT alike.

**Comparator and driver.** The pair XM1 (VREF) / XM2 (TAP), lvt, 4 x 4 um each, with the pfet
mirror XM3/XM4: below the threshold the tail goes to XM1 and the mirror pulls O1 to VOUT (open).
The second stage XMP5/XMN5 (weak lvt pfet against a stronger lvt nfet, pull-down through XMN6)
gives O2, high to close. Three inverters O2 -> X1 -> X2 -> GATE grow towards GATE, so that O2
carries two small gates only. GATE carries the switch's gate (about 0.3 pF) and XCGV (0.58 pF to
VOUT), which makes GATE follow a rise of VOUT while no transistor conducts.

**Safe rails while the bias is absent** (VOUT low, or NB still charging after a fast rise). BRB,
the bias-ready flag, rests on VOUT (XCBR, XMPQ) until NB carries about a thirtieth of its
current; while it is high XMPR cuts the second stage's pull-up and XMNR holds O2 on VSS, so the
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

`layout/robeh_det.tcl` (`make layout`; 189.6 x 163.1 um, build/layout/robeh_det.gds) places the
kit's generators in three bands. Below: the MIMs and the resistors side by side, each MIM next to
the resistor it works with (XCT and XCK beside the divider's tap, XCQ beside XRQ), bottom plates
as in the schematic. The divider is one array of 52 units of 116.25 um in one p-tap ring: a dummy,
XRA's 22, XRC's 20, XRM's 8 and a dummy, joined in series at alternate ends, the ratios set by the
counts; XRS and XRQ are the generator's snakes (78 and 12 stripes). Above them the lower channel
(metal-3 tracks), the transistors in one row, and the upper channel (metal-2 tracks) for the
short-channel gates; a net on both channels is joined by one metal-4 link next to its gates. The
pair XM1/XM2 (ABBA, two 2 x 4 um fingers each) and the mirror XM3/XM4 (ABBA, 1.5 x 3 um fingers)
each have a dummy at both ends and a ring of their own; p-taps are on VSS, n-wells on VOUT. The
simulated extraction (capacitance only, `layout/pex_ports.py --merge --series --xhigh-tc`) joins
each segment's units back into one instance, their inner nodes' capacitors shared between the
segment's ends (54 units made the chain's start-up run overrun its 30-minute time-out), and writes
each res_xhigh_po length as {L*xhigh_tc}, as the schematic does. signoff/det.toml: DRC and LVS
pass, and the close threshold of the extracted cell alone (benches/detthresh.sp, 1 V/ms) is 1.0605
/ 1.0616 / 1.0614 V at typ / slow_cold / fast_hot (schematic 1.0567 / 1.0557 / 1.0585 V).

The wiring costs the comparator speed. The first stage's output O1 carries 17 fF of wiring (NA 17
fF, NBP 25 fF, NB 26 fF, TAP 22 fF), against the 2 fF that the schematic's wire loads had assumed,
and the first stage slews O1 with half of a 14 nA tail at slow_cold. From the extraction
(build/det-lay/H_*): detdelay close / open 0.947 / 0.848 us at typ, 1.737 / 1.866 us at slow_cold
(limit 1 us: missed), 0.567 / 0.461 us at fast_hot (schematic without wire loads 0.319 / 0.298,
0.738 / 0.442, 0.216 / 0.182 us); detramp vsg_dead_fast 0.027 / 0.599 / 0.013 V (limit 0.05 V,
missed at slow_cold; schematic 0.011 / 0.016 / 0.006 V): on the 0.3 V/us fall NBP, a pfet gate
held by 1.5 nA that must follow VOUT, lags through its capacitance to VSS. With O1's and NBP's
extracted capacitors removed, both rows pass at slow_cold (0.755 / 0.838 us, 0.048 V, on the
unjoined extraction): the cell needs a first stage and a bias that tolerate some 20 fF on O1 and
NBP, or a denser placement than one row. The slow threshold rows pass on the extraction (thresh,
30 samples, mean +/- 3 sigma: close threshold 1.0295-1.0866 / 1.0389-1.0794 / 1.0262-1.0786 V at
typ / slow_cold / fast_hot, hysteresis at least 0.152 / 0.170 / 0.132 V, vsg_dead at most 0.0095 /
0.0298 / 0.0027 V, two closings; typ and slow_cold on the unjoined extraction), and so does the
start-up at typ (-14 dBm, 1 uA: 7.89 us, closing at 1.181 V, one closing; schematic 7.12 us, 1.152
V). The own current is 71.5 / 69.6 nA open / closed at typ and 154.6 / 209.6 nA at fast_hot.

## The opening path on a fall (design review V7)

The bias falls to about half at -40 C (the follower's Vgs rises), so at slow_cold the tail
carries 14 nA. Before this path the opening at slow_cold took 1.10 us on the 100 mV step
(build/det/base_detdelay_slow_cold): O1 slewed for 0.9 us and O2 fell on the starved XMN6 for
0.2 us. On the 0.3 V/us fall it came too late altogether (vsg_dead_fast 0.81 V,
build/det/base_detramp_slow_cold): the pair and its mirror lose their headroom below VOUT of
about 0.7 V (NA = VOUT - 0.54 V, NT = 0.08 V), and the driver's nfet can no longer hold GATE,
so the decision has to be taken by VOUT of about 0.75 V, some 0.4 us after TAP crosses VREF.

The fall path adds a second, quarter-size mirror XMPF (0.5 x 8 um, gate NBP) into the NB leg,
whose source is not VOUT but a node Q that follows VOUT through XRQ (10 Mohm) with XCQ (98 fF)
to VSS, a time constant of 1 us. At rest Q sits a few mV below VOUT and XMPF adds a quarter to
the NB leg. On a fall Q lags above VOUT while NBP follows VOUT, so XMPF's source-gate voltage grows
by the lag and its current by exp(lag / n phi_t): 0.3 V/us gives about 0.3 V of lag. The NB leg,
and with it the tail and XMN6, grow together, so the pair and the second stage both speed up.
The gain is the larger the colder (phi_t is smaller), and the lag is set by a resistor and a
MIM, not by a threshold. On a rise Q lags below VOUT and XMPF only drops its quarter, so the
closing keeps the bias it had (the ramp's closing and the close delay are as before).

XMPA (X1's pull-up, 1.5 -> 0.75 um) and XMPD (GATE's pull-up, 6 -> 4.5 um) were narrowed at the
same time: closed at fast_hot they leaked 44 and 61 nA, which pays for the fall path's static
quarter there.

## Figures (signoff sim, schematic; run folders under build/det/)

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
