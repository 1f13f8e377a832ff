* robeh_det: wake-up detector (divider, starved comparator, gate driver); operation in doc/robeh_det.md
* xhigh_tc: the corner's res_xhigh_po factor; each run sets it after this file (1 here, for LVS)
.param xhigh_tc = 1
.subckt robeh_det VOUT VREF GATE VSS
* --- divider: each segment its own instance (its own mismatch draw), drawn as 22 + 20 + 8 units
* of 116.25 um in series (ratios 10/21 open, 14/25 closed, set by the counts)
XRA VOUT TAP VSS sky130_fd_pr__res_xhigh_po_0p35 l={22*116.25*xhigh_tc}
XRC TAP NM VSS sky130_fd_pr__res_xhigh_po_0p35 l={20*116.25*xhigh_tc}
XRM NM VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l={8*116.25*xhigh_tc}
* RM short: about 2.4 kohm on at slow_cold against 6.9 Mohm; small gate on GATE
XMS NM GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* divider compensation, 7.5 x 7.5 um MIM (112 fF), bottom plate on VOUT: with the tap's own
* capacitance (mostly XM2's gate) TAP follows a 10 ns step of VOUT within a few percent
XCT TAP VOUT sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
* kick, 4 x 4 um MIM (32 fF) from X2 (bottom plate) to TAP: about 0.1 V at TAP, more than the
* closing's own dip of VOUT (C_L, XCGV and the switch's gate charged from the store, about
* 0.17 V) brings through XCT; with 12.5 fF the switch chattered at the threshold (fast_hot)
XCK TAP X2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* --- bias
* follower: wide and short, so that it runs in weak inversion and leaves most of VREF across XRS
XMF NBP VREF S VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 66 Mohm at 27 C: about 3 nA at typ, 1.5 nA at slow_cold, 6 nA at fast_hot
XRS S VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l={9000*xhigh_tc}
* pfet diode and its mirror into the NB leg, L = 4 um for output resistance
XMPB NBP NBP VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPN NB NBP VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NBP to VOUT, 8.5 x 8.5 um MIM (about 145 fF), bottom plate on VOUT: NBP follows a fall of VOUT
* through it instead of lagging on its wiring to VSS (some 10 fF as drawn), which the 1.5 nA of XMF
* (slow_cold) cannot carry down at 0.3 V/us
XCNV NBP VOUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
* start-up: while BRB is high XMSU pulls NBP down, so that XMPN charges NB at once; off once XMNQ
* pulls BRB to VSS. Least width, L = 1 um: it need only beat XCNV's 22 nA at 0.15 V/us
XMSU NBP BRB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* fall path: a quarter-size mirror into the NB leg whose source Q follows VOUT through XRQ/XCQ
* (tau 2 us); on a fall Q lags above VOUT and this leg grows as exp(lag / n phi_t), so the tail
* and XMN6 grow with it; on a rise it only loses its quarter. 0.5 x 8 um like XMPQ.
XMPF NB NBP Q VOUT sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58
* 10 Mohm at 27 C (1355 um): drops under 10 mV at XMPF's rest current
XRQ VOUT Q VSS sky130_fd_pr__res_xhigh_po_0p35 l={1355*xhigh_tc}
* 10 x 10 um MIM (200 fF), bottom plate on VSS: tau 2 us with XRQ, so that Q still lags some
* 0.3 V when VOUT has fallen to the open threshold at 0.3 V/us (7 x 7 um, tau 1 us, opened too
* late at slow_cold with the drawn wiring on O1)
XCQ Q VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* NB diode and tail: short L keeps NB's gate area (and its charging time at 3 nA) small
XMNB NB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
* tail: 16 x the NB leg, about 48 nA at typ, 22 nA at slow_cold: it slews O1 (some 12 fF of
* wiring as drawn beside about 20 fF of gates and drains), which sets the delay at slow_cold
XMT NT NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* --- bias-ready flag BRB: high (not ready) until NB carries about a thirtieth of its current.
* XMPQ (1/4 of XMPB, about 0.7 nA) pulls it up as soon as XMF conducts; XMNQ (8 x the NB leg)
* pulls it down once NB is up. XCBR (5 x 5 um, 50 fF) holds it near VOUT while nothing conducts,
* against BRB's wiring to VSS (some 10 fF as drawn): 2 x 2 um left it at half VOUT on the 0 dBm rise.
XMPQ BRB NBP VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMNQ BRB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCBR BRB VOUT sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* --- comparator, first stage: pair XM1 (VREF) / XM2 (TAP), lvt so that the tail keeps about
* 100 mV at slow_cold with the gates at 0.5 V; 16 um2 each for about 1.4 mV sigma of Vgs
XM1 NA VREF NT VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 O1 TAP NT VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror load, lvt for headroom at VOUT = 0.9 V, slow_cold; O1 high below the threshold;
* 9 um2 each: small enough that NA settles within a microsecond of the tail
XM3 NA NA VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM4 O1 NA VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
* --- second stage, O2 high = close: XMP5/XMN5 inverter, pull-down starved by XMN6 (32 x the NB
* leg, current only while O2 falls). Not ready: XMPR cuts the pull-up and XMNR holds O2 on VSS.
XMPR N5 BRB VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* XMP5 lvt 0.5 x 2 um: weak, so that O2 stays on VSS while the bias is absent (0.42 x 1 um closed
* the switch at VOUT = 0.76 V on the ramp from 0 V, typ); XMN5 lvt 1 x 0.35 um conducts from O1
* of about 0.4 V, so an opening starts early at slow_cold; both gates small on O1
XMP5 O2 O1 N5 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMN5 O2 O1 N6 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN6 N6 NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNR O2 BRB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- driver: O2 -> X1 -> X2 -> GATE, three inverters growing towards GATE, so that O2 (the
* starved node) carries two small gates only. X2 is high while closed; it also drives XCK and XCKO.
* X1: lvt (it works at VOUT = 0.6 V, slow_cold), L = 0.5 um against leakage at fast_hot; the
* pfet 1.5 x the nfet's width (3 x leaked 44 nA at fast_hot while closed)
XMPA X1 O2 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.5 ad=0.22 as=0.22 pd=2.08 ps=2.08
XMNA X1 O2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
* X2: lvt, 2 x the first
XMPB2 X2 X1 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB2 X2 X1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* GATE carries the switch's gate (about 0.3 pF) and XCGV (0.8 pF): lvt pfet 8.5 x 0.5 um, a few
* uA at slow_cold for the opening, which on the 0.3 V/us fall lifts GATE at VOUT of about 0.7 V
* (4.5 um with the 0.8 pF XCGV left VOUT - GATE at 0.18 V, 7 um at 0.08 V; 8.5 um leaks about
* 17 nA more than 4.5 um did at fast_hot while closed); standard nfet 1 x 0.15 um for the closing
XMPD GATE X2 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=8.5 l=0.5 ad=2.465 as=2.465 pd=17.58 ps=17.58
XMND GATE X2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* X2 to O2, 2 x 2 um MIM (8 fF): once X2 moves, O2 is pushed the same way (regeneration)
XCKO O2 X2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* --- keeper: four hvt pfets of 1 x 8 um in series, gates on VSS: a few nA against the driver
* (closed), 0 A while GATE = VOUT (W >= 0.55 um: narrower hvt bins fail at slow_cold)
XMK1 K1 VSS VOUT VOUT sky130_fd_pr__pfet_01v8_hvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK2 K2 VSS K1 VOUT sky130_fd_pr__pfet_01v8_hvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK3 K3 VSS K2 VOUT sky130_fd_pr__pfet_01v8_hvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK4 GATE VSS K3 VOUT sky130_fd_pr__pfet_01v8_hvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* GATE to VOUT, 20 x 20 um MIM (0.8 pF), bottom plate on VOUT: GATE follows a rise of VOUT
* while no transistor conducts, against GATE's drawn wiring and the wire to the switch (some
* 40 fF to VSS in all); at 0 dBm (slow_cold) 17 x 17 um left VOUT - GATE above 50 mV from
* VOUT = 0.69 V, before the driver wakes
XCGV GATE VOUT sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends robeh_det
