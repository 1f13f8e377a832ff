settle: the estimating passes of lib/settle.spice on an RC approach of known end state
* VOUT = 1.2 - (1.2 - vst) exp(-t/tau) from vst = 1.0 V (R into 10 pF from 1.2 V). One pass of
* 2 us; its three 100 ns means (centres 0.45, 1.15, 1.85 us) give the estimate. Known answers:
*   FAST (tau 1 us, ratio of the steps exp(-0.7) = 0.50): Aitken's extrapolation is exact for an
*        exponential, also on window means: est 1.2 V; next start est - 5 mV = 1.195 V.
*   SLOW (tau 20 us, ratio exp(-0.035) = 0.966, at least settle_ratio_max = 0.95): the step is
*        taken at the ratio 0.95, est = w3 + d2 * 0.95 / 0.05 (tests/test_measure.py computes it
*        from the window means), short of the true 1.2 V.
.param vst = 1.0
.param rser = 100k
Vs S 0 1.2
R1 S VOUT {rser}
C1 VOUT 0 10p
.ic v(VOUT)={vst}
.save v(VOUT)
.control
set num_threads=1
set settle_passes = 1
set settle_offset = 0.005
set settle_step = 1n
set settle_ratio_max = 0.95
.include ../../benches/lib/settle.spice
set fig_name = fast_est
let fig_val = vinf
let fig_ok = w_ok
.include ../../benches/lib/figure.spice
set fig_name = fast_next
let fig_val = vnext
let fig_ok = w_ok
.include ../../benches/lib/figure.spice
alterparam rser = 2meg
alterparam vst = 1.0
reset
.include ../../benches/lib/settle.spice
set fig_name = slow_est
let fig_val = vinf
let fig_ok = w_ok
.include ../../benches/lib/figure.spice
set fig_name = slow_next
let fig_val = vnext
let fig_ok = w_ok
.include ../../benches/lib/figure.spice
.endc
.end
