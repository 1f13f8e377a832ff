* robeh_clamp: shunt clamp on VOUT (operation: doc/robeh_clamp.md).
.subckt robeh_clamp VOUT VSS
xsense VOUT GATE VSS robeh_clamp_sense
xshunt VOUT GATE VSS robeh_clamp_shunt
.ends robeh_clamp

* sense: the reference, the PTAT level, the pfet that compares VOUT with it and the mirror's diode
.subckt robeh_clamp_sense VOUT GATE VSS
* feed: 14 x 0.5/20 pfet in series (one 0.5/280), gate on VSS: 0.8 nA into bias at 1.0 V typ.
* W 0.5, not 0.42: the kit's 0.42/20 bin fails its parameter check at ss.
XF1  F1  VSS VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.5 l=20
XF2  F2  VSS F1   VOUT sky130_fd_pr__pfet_01v8 w=0.5 l=20
XF3  F3  VSS F2   VOUT sky130_fd_pr__pfet_01v8 w=0.5 l=20
XF4  F4  VSS F3   VOUT sky130_fd_pr__pfet_01v8 w=0.5 l=20
XF5  F5  VSS F4   VOUT sky130_fd_pr__pfet_01v8 w=0.5 l=20
XF6  F6  VSS F5   VOUT sky130_fd_pr__pfet_01v8 w=0.5 l=20
XF7  F7  VSS F6   VOUT sky130_fd_pr__pfet_01v8 w=0.5 l=20
XF8  F8  VSS F7   VOUT sky130_fd_pr__pfet_01v8 w=0.5 l=20
XF9  F9  VSS F8   VOUT sky130_fd_pr__pfet_01v8 w=0.5 l=20
XF10 F10 VSS F9   VOUT sky130_fd_pr__pfet_01v8 w=0.5 l=20
XF11 F11 VSS F10  VOUT sky130_fd_pr__pfet_01v8 w=0.5 l=20
XF12 F12 VSS F11  VOUT sky130_fd_pr__pfet_01v8 w=0.5 l=20
XF13 F13 VSS F12  VOUT sky130_fd_pr__pfet_01v8 w=0.5 l=20
XF14 BIAS VSS F13 VOUT sky130_fd_pr__pfet_01v8 w=0.5 l=20
* bias stack 4 x 0.5/20: holds bias at 0.49-0.86 V over 1.0-1.85 V, so XC1 stays in weak inversion
XA1 BIAS BIAS A1  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20
XA2 A1   BIAS A2  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20
XA3 A2   BIAS A3  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20
XA4 A3   BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20
* start-up coupling, 10 x 10 um MIM (200 fF), bottom plate on VOUT: bias starts near VOUT/2 on a
* fast rise (a 100 fF one left it at 0.35 V); as drawn BIAS's wiring adds about 73 fF to VOUT
* (a metal-3 plate over a VOUT plane, layout/robeh_clamp.tcl) against its 94 fF to VSS
XCC BIAS VOUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* follower: low-Vt 60/0.18 against the 0.5/120 sink, about 0.45 V at the knee (typ); its rise with
* temperature (0.21 V from slow_cold to fast_hot) cancels XP's fall: 150 uA within 0.04 V at
* every corner (L 0.15: 0.28 V of rise, too much; L 0.25: 0.17 V)
XC1 VOUT BIAS REF VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.18 ad=17.4 as=17.4 pd=120.6 ps=120.6
XM1 REF BIAS M1  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20
XM2 M1  BIAS M2  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20
XM3 M2  BIAS M3  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20
XM4 M3  BIAS M4  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20
XM5 M4  BIAS M5  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20
XM6 M5  BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20
* ref hold, 6 x 6 um MIM (72 fF): keeps ref from following a fast rise through XC1's drain
* capacitance
XCR REF VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* sense pfet, high-Vt 1/1: the high Vt keeps it near weak inversion at the top of the range (the
* sharper knee); W/L sets the knee (1 uA) at 1.37 V typ
XP GATE REF VOUT VOUT sky130_fd_pr__pfet_01v8_hvt w=1 l=1
* threshold sink 2 x 0.5/13 in series, gates on bias: tens of nA that the sense must exceed before
* the mirror conducts; below it the clamp draws only the sense current (26 nA at 1.29 V typ).
* Longer lowers the knee; shorter costs the loop its margin at 1 uA (2 x 0.5/10: 44 degrees)
XN1 GATE BIAS NB  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=13
XN2 NB   BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=13
* mirror diode 0.5/0.15, same L as the shunt: gate impedance 1/gm falls as the current rises
XD GATE GATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends robeh_clamp_sense

* shunt: the nfet that sinks the excess current
.subckt robeh_clamp_shunt VOUT GATE VSS
* shunt 12.5/0.15, 25 x the diode: 365 uA at 1.85 V slow_cold (>= 150 uA); K x C_gate (25 x about
* 30 fF) well under the 10 pF store keeps the gate's pole above the crossing (40 x: 37 degrees)
XSH VOUT GATE VSS VSS sky130_fd_pr__nfet_01v8 w=12.5 l=0.15 ad=3.625 as=3.625 pd=25.58 ps=25.58
.ends robeh_clamp_shunt
