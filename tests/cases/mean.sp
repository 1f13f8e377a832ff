mean: window means and values at one time of a 0 -> 1 V ramp over 10 us
* Known answers: mean over 2-4 us 0.3 V; value at 5 us 0.5 V; value at the run's end (10 us)
* 1.0 V. A window reaching past the run's end (8-12 us), where ngspice's meas returns 0 without
* an error, and a node not in the run: words (no value).
VR R 0 PWL(0 0 10u 1)
.save v(R)
.control
set num_threads=1
tran 10n 10u 0 10n
let mn_v = v(R)
let mn_t1 = 2e-6
let mn_t2 = 4e-6
.include ../../benches/lib/mean.spice
set fig_name = mean_2_4
let fig_val = mn_val
let fig_ok = mn_ok
.include ../../benches/lib/figure.spice
let mn_v = v(R)
let mn_t1 = 5e-6
let mn_t2 = 5e-6
.include ../../benches/lib/mean.spice
set fig_name = at_5
let fig_val = mn_val
let fig_ok = mn_ok
.include ../../benches/lib/figure.spice
let mn_v = v(R)
let mn_t1 = 10e-6
let mn_t2 = 10e-6
.include ../../benches/lib/mean.spice
set fig_name = at_end
let fig_val = mn_val
let fig_ok = mn_ok
.include ../../benches/lib/figure.spice
let mn_v = v(R)
let mn_t1 = 8e-6
let mn_t2 = 12e-6
.include ../../benches/lib/mean.spice
set fig_name = mean_past_end
let fig_val = mn_val
let fig_ok = mn_ok
.include ../../benches/lib/figure.spice
let mn_v = v(R)
let mn_t1 = 12e-6
let mn_t2 = 12e-6
.include ../../benches/lib/mean.spice
set fig_name = at_past_end
let fig_val = mn_val
let fig_ok = mn_ok
.include ../../benches/lib/figure.spice
let mn_v = v(S)
let mn_t1 = 2e-6
let mn_t2 = 4e-6
.include ../../benches/lib/mean.spice
set fig_name = mean_nonode
let fig_val = mn_val
let fig_ok = mn_ok
.include ../../benches/lib/figure.spice
.endc
.end
