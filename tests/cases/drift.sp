drift: the drift rule on waveforms of known slope, and the end state of an exponential approach
* The rule reads the means of the first and last 100 ns of the last microsecond (centres 0.9 us
* apart) and calls the run settled when they differ by at most 1 mV. Run 4 us. Known answers:
*   SLOW: +0.8 mV/us: drift 0.72 mV, settled 1; mean of the last 1 us 1.0028 V.
*   UP:   +2.0 mV/us: drift 1.8 mV, settled 0.  DOWN: -2.0 mV/us: drift -1.8 mV, settled 0.
*   EXP:  1 - 0.2 exp(-t/1 us): drift, settled and the extrapolated end state 1.0 V (Aitken's
*         extrapolation is exact for an exponential), conv 1; for SLOW (a ramp) conv 0.
* The run stopped at 3.5 us, or a node not in the run: every figure a word (no value).
BS SLOW 0 V = 1 + 0.8e-3*time/1e-6
BU UP 0 V = 1 + 2e-3*time/1e-6
BD DOWN 0 V = 1 - 2e-3*time/1e-6
BE EXP 0 V = 1 - 0.2*exp(-time/1e-6)
.save v(SLOW) v(UP) v(DOWN) v(EXP)
.control
set num_threads=1
tran 1n 4u 0 1n
let dr_v = v(SLOW)
let dr_t2 = 4e-6
.include ../../benches/lib/drift.spice
set fig_name = slow_drift_mv
let fig_val = 1000*dr_drift
let fig_ok = dr_ok
.include ../../benches/lib/figure.spice
set fig_name = slow_settled
let fig_val = dr_settled
let fig_ok = dr_ok
.include ../../benches/lib/figure.spice
set fig_name = slow_mean
let fig_val = dr_mean
let fig_ok = dr_ok
.include ../../benches/lib/figure.spice
set fig_name = slow_conv
let fig_val = dr_conv
let fig_ok = dr_ok
.include ../../benches/lib/figure.spice
set fig_name = slow_est
let fig_val = dr_est
let fig_ok = dr_ok
.include ../../benches/lib/figure.spice
let dr_v = v(UP)
let dr_t2 = 4e-6
.include ../../benches/lib/drift.spice
set fig_name = up_drift_mv
let fig_val = 1000*dr_drift
let fig_ok = dr_ok
.include ../../benches/lib/figure.spice
set fig_name = up_settled
let fig_val = dr_settled
let fig_ok = dr_ok
.include ../../benches/lib/figure.spice
set fig_name = up_mean
let fig_val = dr_mean
let fig_ok = dr_ok
.include ../../benches/lib/figure.spice
set fig_name = up_conv
let fig_val = dr_conv
let fig_ok = dr_ok
.include ../../benches/lib/figure.spice
set fig_name = up_est
let fig_val = dr_est
let fig_ok = dr_ok
.include ../../benches/lib/figure.spice
let dr_v = v(DOWN)
let dr_t2 = 4e-6
.include ../../benches/lib/drift.spice
set fig_name = down_drift_mv
let fig_val = 1000*dr_drift
let fig_ok = dr_ok
.include ../../benches/lib/figure.spice
set fig_name = down_settled
let fig_val = dr_settled
let fig_ok = dr_ok
.include ../../benches/lib/figure.spice
set fig_name = down_mean
let fig_val = dr_mean
let fig_ok = dr_ok
.include ../../benches/lib/figure.spice
set fig_name = down_conv
let fig_val = dr_conv
let fig_ok = dr_ok
.include ../../benches/lib/figure.spice
set fig_name = down_est
let fig_val = dr_est
let fig_ok = dr_ok
.include ../../benches/lib/figure.spice
let dr_v = v(EXP)
let dr_t2 = 4e-6
.include ../../benches/lib/drift.spice
set fig_name = exp_drift_mv
let fig_val = 1000*dr_drift
let fig_ok = dr_ok
.include ../../benches/lib/figure.spice
set fig_name = exp_settled
let fig_val = dr_settled
let fig_ok = dr_ok
.include ../../benches/lib/figure.spice
set fig_name = exp_mean
let fig_val = dr_mean
let fig_ok = dr_ok
.include ../../benches/lib/figure.spice
set fig_name = exp_conv
let fig_val = dr_conv
let fig_ok = dr_ok
.include ../../benches/lib/figure.spice
set fig_name = exp_est
let fig_val = dr_est
let fig_ok = dr_ok
.include ../../benches/lib/figure.spice
let dr_v = v(NONE)
let dr_t2 = 4e-6
.include ../../benches/lib/drift.spice
set fig_name = nonode_drift_mv
let fig_val = 1000*dr_drift
let fig_ok = dr_ok
.include ../../benches/lib/figure.spice
set fig_name = nonode_settled
let fig_val = dr_settled
let fig_ok = dr_ok
.include ../../benches/lib/figure.spice
set fig_name = nonode_mean
let fig_val = dr_mean
let fig_ok = dr_ok
.include ../../benches/lib/figure.spice
set fig_name = nonode_conv
let fig_val = dr_conv
let fig_ok = dr_ok
.include ../../benches/lib/figure.spice
set fig_name = nonode_est
let fig_val = dr_est
let fig_ok = dr_ok
.include ../../benches/lib/figure.spice
* the same run stopped at 3.5 us
stop when time > 3.5u
tran 1n 4u 0 1n
let dr_v = v(UP)
let dr_t2 = 4e-6
.include ../../benches/lib/drift.spice
set fig_name = short_drift_mv
let fig_val = 1000*dr_drift
let fig_ok = dr_ok
.include ../../benches/lib/figure.spice
set fig_name = short_settled
let fig_val = dr_settled
let fig_ok = dr_ok
.include ../../benches/lib/figure.spice
set fig_name = short_mean
let fig_val = dr_mean
let fig_ok = dr_ok
.include ../../benches/lib/figure.spice
set fig_name = short_conv
let fig_val = dr_conv
let fig_ok = dr_ok
.include ../../benches/lib/figure.spice
set fig_name = short_est
let fig_val = dr_est
let fig_ok = dr_ok
.include ../../benches/lib/figure.spice
.endc
.end
