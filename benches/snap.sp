snap: the chain from empty at {pav_dbm} dBm into {rload} ohm behind the switch with C_L = 1 pF
* The load and the level (100 kohm at -12 dBm, 2 dB below the pce point) are chosen so that the
* closed end state lies below the 0.90 V open threshold at every corner: the switch must then
* cycle through full openings, never settle half-open. vout_min_closed, the lowest VOUT while the
* switch is fully closed (GATE below 0.1 V), shows that the closed chain falls below 0.9 V.
* Every node starts at 0 V (uic), RF on from t = 0, 15 us at a 25 ps step.
* t_mid_us: the longest single stay of GATE between 0.1 V and VOUT - 0.1 V (the switch neither
* fully open nor fully closed), counted after the run's first microsecond (from empty, GATE
* follows VOUT up from 0 V there). Node DW integrates time (1 V per us) while GATE is mid-way and
* resets within about 1 ns when it leaves; DM holds DW's running maximum.
* n_open: full openings (VOUT - GATE back below 0.1 V, with VOUT above 0.5 V) after the first
* full closing (GATE below 0.1 V, VOUT above 0.5 V); n_close_full: full closings. Both flags go
* through a 20 ns low-pass before their rising edges are counted, against the 900 MHz ripple.
.include lib/robeh_bench.spice
.include ../cells/robeh_core.spice
Venv ENV 0 {vant(pav_dbm)}
xant ANT RF ENV SRC 0 robeh_antenna
xcore RF VOUT VLOAD VREF 0 robeh_core
xref VREF 0 robeh_vref
xload VLOAD 0 robeh_rload r={rload}
* mid-way flag after the first microsecond, dwell DW and its running maximum DM
Bmid MID 0 V = 0.25*(1 + tanh((v(xcore.gate) - 0.1)/0.005))*(1 + tanh((v(VOUT) - 0.1 - v(xcore.gate))/0.005))*(time > 1e-6 ? 1 : 0)
Bdw 0 DW I = 1e-6*v(MID) - 1e-3*(1 - v(MID))*v(DW)
Cdw DW 0 1p
Bdm 0 DM I = 1e-3*max(v(DW) - v(DM), 0)
Cdm DM 0 1p
* full closing and full opening flags, 20 ns low-pass, rising edges counted into 1 F
Bfc FC 0 V = 0.25*(1 + tanh((0.1 - v(xcore.gate))/0.01))*(1 + tanh((v(VOUT) - 0.5)/0.01))
Rfc FC FCF 1k
Cfc FCF 0 20p
Bfo FO 0 V = 0.25*(1 + tanh((0.1 - v(VOUT) + v(xcore.gate))/0.01))*(1 + tanh((v(VOUT) - 0.5)/0.01))
Rfo FO FOF 1k
Cfo FOF 0 20p
Bnc 0 NC I = max(ddt(v(FCF)), 0)
Cnc NC 0 1
Rnc NC 0 1e15
Bno 0 NO I = max(ddt(v(FOF)), 0)*0.5*(1 + tanh((v(NC) - 0.5)/0.05))
Cno NO 0 1
Rno NO 0 1e15
* VOUT while fully closed, 2 V otherwise, for vout_min_closed
Bvc VCL 0 V = v(VOUT) + (2 - v(VOUT))*0.5*(1 + tanh((v(xcore.gate) - 0.1)/0.01))
.options reltol=1e-3 abstol=1e-12 vntol=1e-6
.save v(VOUT) v(VLOAD) v(xcore.gate) v(DM) v(NC) v(NO) v(VCL)
.control
* one thread a run, so that a run repeats to the last digit
set num_threads=1
tran 25p 15u 0 25p uic
meas tran tmid find v(DM) at=15u
meas tran nc find v(NC) at=15u
meas tran no find v(NO) at=15u
meas tran vomax max v(VOUT) from=1u to=15u
meas tran vend avg v(VLOAD) from=14u to=15u
meas tran vclmin min v(VCL) from=1u to=15u
let t_mid_us = tmid
let n_open = floor(no + 0.5)
let n_close_full = floor(nc + 0.5)
echo "t_mid_us = $&t_mid_us"
echo "n_open = $&n_open"
echo "n_close_full = $&n_close_full"
echo "vout_max = $&vomax"
echo "vload_end = $&vend"
echo "vout_min_closed = $&vclmin"
.endc
.end
