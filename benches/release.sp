release: the chain settled at 0 dBm, stepped to {pav_dbm} dBm, into {iload} A with C_L = 1 pF
* After a strong field the clamp must let go fast enough that the 10 pF store does not empty
* through the load. The switch starts closed with VOUT at
* 1.8 V (the operating point then sets every other node); 0 dBm for 3 us, then the available
* power steps in 10 ns to {pav_dbm} dBm and the run goes on to 8 us. vload_min0: the lowest
* VLOAD at 0 dBm from 1 us to 3 us (no collapse at a constant strong field); vload_min: the
* lowest VLOAD after the step; vload_end: the mean of the last 100 ns. n_close counts closings.
* vout_pk: the highest VOUT at 0 dBm. Step 25 ps (a minimum, not a settled millivolt, is judged).
* Lowest and highest values by lib/worst.spice; a figure whose measure failed is printed as a
* word (lib/figure.spice).
.include lib/robeh_bench.spice
.include ../cells/robeh_core.spice
.param vst = 1.8
Venv ENV 0 PWL(0 {vant(0)} 3u {vant(0)} 3.01u {vant(pav_dbm)} 8u {vant(pav_dbm)})
xant ANT RF ENV SRC 0 robeh_antenna
xcore RF VOUT VLOAD VREF 0 robeh_core
xref VREF 0 robeh_vref
xload VLOAD 0 robeh_iload i={iload}
.include lib/closings.spice
.ic v(VOUT)={vst} v(VLOAD)={vst} v(xcore.gate)=0
+ v(xcore.xmult.n1)={vst/6} v(xcore.xmult.n2)={2*vst/6} v(xcore.xmult.n3)={3*vst/6}
+ v(xcore.xmult.n4)={4*vst/6} v(xcore.xmult.n5)={5*vst/6}
.options reltol=1e-3 abstol=1e-12 vntol=1e-6
.save v(VOUT) v(VLOAD) v(CNT)
.control
* one thread a run, so that a run repeats to the last digit
set num_threads=1
tran 25p 8u 0 25p
* vout_pk: the highest VOUT at 0 dBm (0 to 3 us)
let wn_t1 = 0
let wn_t2 = 3e-6
.include lib/window.spice
let wo_vals = v(VOUT)
let wo_use = wn_use
let wo_ok = wn_ok
let wo_sign = 1
.include lib/worst.spice
set fig_name = vout_pk
let fig_val = wo_pick
let fig_ok = wo_good
.include lib/figure.spice
* vload_min0: the lowest VLOAD at 0 dBm from 1 us to 3 us
let wn_t1 = 1e-6
let wn_t2 = 3e-6
.include lib/window.spice
let wo_vals = v(VLOAD)
let wo_use = wn_use
let wo_ok = wn_ok
let wo_sign = -1
.include lib/worst.spice
set fig_name = vload_min0
let fig_val = wo_pick
let fig_ok = wo_good
.include lib/figure.spice
* vload_min: the lowest VLOAD after the step (3 us to 8 us)
let wn_t1 = 3e-6
let wn_t2 = 8e-6
.include lib/window.spice
let wo_vals = v(VLOAD)
let wo_use = wn_use
let wo_ok = wn_ok
let wo_sign = -1
.include lib/worst.spice
set fig_name = vload_min
let fig_val = wo_pick
let fig_ok = wo_good
.include lib/figure.spice
let mn_v = v(VLOAD)
let mn_t1 = 7.9e-6
let mn_t2 = 8e-6
.include lib/mean.spice
set fig_name = vload_end
let fig_val = mn_val
let fig_ok = mn_ok
.include lib/figure.spice
let mn_v = v(CNT)
let mn_t1 = 8e-6
let mn_t2 = 8e-6
.include lib/mean.spice
set fig_name = n_close
let fig_val = floor(mn_val + 0.5)
let fig_ok = mn_ok
.include lib/figure.spice
.endc
.end
