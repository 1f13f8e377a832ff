model block: the detector's thresholds and supply current (robeh_det with the switch)
* As benches/thresh.sp, shortened: robeh_det, robeh_switch, robeh_clamp and robeh_store on VOUT,
* 1 uA behind the switch, VOUT fed through 100 kohm from a ramp 0 -> 1.4 V (1.4 ms) -> 0.6 V
* (2.2 ms), 1 V/ms. v_close: VOUT 2 us before VLOAD first rises through VOUT/2 (0.5-1.4 ms);
* v_open: VOUT 2 us before VLOAD first falls through VOUT/2 after the peak (1.4-2.2 ms), both by
* lib/cross.spice. i_det_na: the detector's own current (the 0 V source Vm on its VOUT pin),
* mean over 1.55-1.65 ms, where the ramp passes 1.2 V downwards with the switch closed.
.include ../lib/robeh_bench.spice
Vramp VSRC 0 PWL(0 0 1.4m 1.4 2.2m 0.6)
Rsrc VSRC VOUT 100k
xstore VOUT 0 robeh_store
xref VREF 0 robeh_vref
Vm VOUT VDET 0
xdet VDET VREF GATE 0 robeh_det
xsw VOUT GATE VLOAD robeh_switch
xclamp VOUT 0 robeh_clamp
xload VLOAD 0 robeh_iload i=1u
.save v(VOUT) v(GATE) v(VLOAD) i(Vm)
.control
set num_threads=1
* all nodes start at 0 V with VOUT (no operating point: the divider's model can find a false one)
tran 1u 2.2m uic
let cr_x = v(VOUT)
let cr_a = v(VLOAD)
let cr_b = 0.5*v(VOUT)
let cr_dir = 1
let cr_t1 = 0.5e-3
let cr_t2 = 1.4e-3
let cr_lead = 2e-6
.include ../lib/cross.spice
set fig_name = v_close
let fig_val = cr_val
let fig_ok = cr_ok
.include ../lib/figure.spice
let cr_x = v(VOUT)
let cr_a = v(VLOAD)
let cr_b = 0.5*v(VOUT)
let cr_dir = -1
let cr_t1 = 1.4e-3
let cr_t2 = 2.2e-3
let cr_lead = 2e-6
.include ../lib/cross.spice
set fig_name = v_open
let fig_val = cr_val
let fig_ok = cr_ok
.include ../lib/figure.spice
let mn_v = i(Vm)*1e9
let mn_t1 = 1.55e-3
let mn_t2 = 1.65e-3
.include ../lib/mean.spice
set fig_name = i_det_na
let fig_val = mn_val
let fig_ok = mn_ok
.include ../lib/figure.spice
.endc
.end
