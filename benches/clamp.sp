clamp: the chain from empty at {pav_dbm} dBm with the load off (C_L = 1 pF only)
* Every node starts at 0 V (uic); 16 us at 0 dBm (25 ps a step) charge the store; the highest VOUT
* is the overshoot of the first microsecond, after which VOUT creeps up toward the clamp's knee on
* the clamp's slow inner nodes.
* vout_max: the highest VOUT of the run (lib/worst.spice). Where VOUT is still rising (the mean of
* the last 100 ns more than 1 mV above the mean of the first 100 ns of the last microsecond,
* rise_mv; lib/drift.spice), the end state is extrapolated (Aitken, three 100 ns means 0.9 us
* apart, vout_end_est) and vout_max is the word unsettled unless the extrapolation converges and
* its end state lies below the run's highest VOUT. vout_end: the mean of the last 100 ns.
* vdev_max: the largest voltage across any MOS device of the chain (lib/worst.spice): VOUT
* (store, clamp, detector, switch) and each multiplier diode's anode-cathode voltage, either
* sign. The MIMs are not counted (they are no 1.8 V device).
* A figure whose measure failed is printed as a word (lib/figure.spice).
.include lib/robeh_bench.spice
.include ../cells/robeh_core.spice
Venv ENV 0 {vant(pav_dbm)}
xant ANT RF ENV SRC 0 robeh_antenna
xcore RF VOUT VLOAD VREF 0 robeh_core
xref VREF 0 robeh_vref
CLd VLOAD 0 1p
Bdev DEV 0 V = max(max(max(abs(v(VOUT)), abs(v(xcore.xmult.n1))),
+ max(abs(v(xcore.xmult.n1)-v(xcore.xmult.n2)), abs(v(xcore.xmult.n2)-v(xcore.xmult.n3)))),
+ max(max(abs(v(xcore.xmult.n3)-v(xcore.xmult.n4)), abs(v(xcore.xmult.n4)-v(xcore.xmult.n5))),
+ abs(v(xcore.xmult.n5)-v(VOUT))))
.options reltol=1e-3 abstol=1e-12 vntol=1e-6
.save v(VOUT) v(DEV)
.control
* one thread a run, so that a run repeats to the last digit
set num_threads=1
tran 25p 16u 0 25p uic
* the highest VOUT and the largest device voltage over the whole run
let wn_t1 = 0
let wn_t2 = 16e-6
.include lib/window.spice
let wo_vals = v(VOUT)
let wo_use = wn_use
let wo_ok = wn_ok
let wo_sign = 1
.include lib/worst.spice
let vmax = wo_pick
let vmax_ok = wo_good
let wn_t1 = 0
let wn_t2 = 16e-6
.include lib/window.spice
let wo_vals = v(DEV)
let wo_use = wn_use
let wo_ok = wn_ok
let wo_sign = 1
.include lib/worst.spice
let dmax = wo_pick
let dmax_ok = wo_good
* the drift rule on VOUT over the last 1 us, with its extrapolated end state
let dr_v = v(VOUT)
let dr_t2 = 16e-6
.include lib/drift.spice
set fig_name = vout_end
let fig_val = dr_b
let fig_ok = dr_ok
.include lib/figure.spice
set fig_name = rise_mv
let fig_val = 1000*dr_drift
let fig_ok = dr_ok
.include lib/figure.spice
set fig_name = vout_end_est
let fig_val = dr_est
let fig_ok = dr_ok
.include lib/figure.spice
* still rising: a number only if the extrapolated end state lies below the highest VOUT
let vmax_show = vmax_ok and dr_ok
if dr_drift gt 1e-3
  if dr_conv
    if dr_est ge vmax
      let vmax_show = 0
    end
  else
    let vmax_show = 0
  end
end
set fig_name = vout_max
let fig_val = vmax
let fig_ok = vmax_show
if vmax_ok and dr_ok
  set fig_word = unsettled
end
.include lib/figure.spice
set fig_name = vdev_max
let fig_val = dmax
let fig_ok = dmax_ok
.include lib/figure.spice
.endc
.end
