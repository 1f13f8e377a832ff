* iq: quiescent current of detector, clamp and switch at VOUT = 1.0 V, open and closed
* VOUT 0 -> 1.0 V (hold, switch open) -> 1.2 V (the switch closes at about 1.05 V) -> 1.0 V (hold,
* switch closed: the other ratio, the driver holding GATE low against the keeper), fed through
* rsrc, standing in for the multiplier's output resistance, onto the 10 pF store.
* Figures: i_open, i_closed: the mean current from the source over the last 400 us of each hold;
* iq_open_na, iq_closed_na: the same in nA, drawn; iq_na: the larger of the two (lib/worst.spice);
* gate_open, gate_closed: GATE at the end of each hold; vout_open, vout_closed: VOUT there (below
* 1.0 V by rsrc times the current).
* A figure whose measure failed is printed as a word (lib/figure.spice).
.include lib/robeh_bench.spice
.include ../cells/robeh_det.spice
.include ../cells/robeh_switch.spice
.include ../cells/robeh_clamp.spice
.include ../cells/robeh_store.spice

* source resistance: as thresh.sp
.param rsrc = 100k
Vout VSRC 0 PWL(0 0 100u 1.0 1.0m 1.0 1.1m 1.2 1.3m 1.2 1.4m 1.0 2.4m 1.0)
Rsrc VSRC VOUT {rsrc}
xstore VOUT 0 robeh_store
xref VREF 0 robeh_vref
xdet VOUT VREF GATE 0 robeh_det
xsw VOUT GATE VLOAD robeh_switch
xclamp VOUT 0 robeh_clamp
* VLOAD unloaded but for 1 pF
Cl VLOAD 0 1p

.save v(VOUT) v(GATE) i(Vout)
.control
* one thread a run, so that a run repeats to the last digit
set num_threads=1
* all nodes start at 0 V with VOUT (no operating point: the divider's model can find a false one)
tran 1u 2.4m uic
* each hold settles for 500 us (the slowest node, the bias, settles in tens of us), then 400 us of mean
let mn_v = i(Vout)
let mn_t1 = 0.6e-3
let mn_t2 = 1.0e-3
.include lib/mean.spice
let i_open = mn_val
let iop_ok = mn_ok
let mn_v = i(Vout)
let mn_t1 = 2.0e-3
let mn_t2 = 2.4e-3
.include lib/mean.spice
let i_closed = mn_val
let icl_ok = mn_ok
set fig_name = i_open
let fig_val = i_open
let fig_ok = iop_ok
.include lib/figure.spice
set fig_name = i_closed
let fig_val = i_closed
let fig_ok = icl_ok
.include lib/figure.spice
set fig_name = iq_open_na
let fig_val = -1e9*i_open
let fig_ok = iop_ok
.include lib/figure.spice
set fig_name = iq_closed_na
let fig_val = -1e9*i_closed
let fig_ok = icl_ok
.include lib/figure.spice
let wo_vals = vector(2)
let wo_vals[0] = -1e9*i_open
let wo_vals[1] = -1e9*i_closed
let wo_use = 1 + 0*wo_vals
let wo_ok = iop_ok and icl_ok
let wo_sign = 1
.include lib/worst.spice
set fig_name = iq_na
let fig_val = wo_pick
let fig_ok = wo_good
.include lib/figure.spice
* GATE and VOUT at the end of each hold
let mn_v = v(GATE)
let mn_t1 = 1.0e-3
let mn_t2 = 1.0e-3
.include lib/mean.spice
set fig_name = gate_open
let fig_val = mn_val
let fig_ok = mn_ok
.include lib/figure.spice
let mn_v = v(GATE)
let mn_t1 = 2.4e-3
let mn_t2 = 2.4e-3
.include lib/mean.spice
set fig_name = gate_closed
let fig_val = mn_val
let fig_ok = mn_ok
.include lib/figure.spice
let mn_v = v(VOUT)
let mn_t1 = 1.0e-3
let mn_t2 = 1.0e-3
.include lib/mean.spice
set fig_name = vout_open
let fig_val = mn_val
let fig_ok = mn_ok
.include lib/figure.spice
let mn_v = v(VOUT)
let mn_t1 = 2.4e-3
let mn_t2 = 2.4e-3
.include lib/mean.spice
set fig_name = vout_closed
let fig_val = mn_val
let fig_ok = mn_ok
.include lib/figure.spice
.endc
.end
