worst_wave: the worst-of pick on waveforms over windows, peaks in both orders, largest and smallest
* P: +0.4 and -0.3 in the first window (0-2 us), +0.9 and -0.1 in the second (4-6 us); Q: the
* same with the windows' contents swapped; both: +1.5 and -1.0 between the windows (3-3.5 us).
* Known answers over the two windows: largest 0.9, smallest -0.3, for P and for Q; over the whole
* run (0-7 us): largest 1.5, smallest -1.0. The run stopped at 5 us (windows to 6 us) or a node
* not in the run: words (no value).
VP P 0 PWL(0 0 1u 0.4 1.2u 0 1.5u -0.3 1.8u 0 3u 1.5 3.2u 0 3.5u -1 3.8u 0 5u 0.9 5.2u 0 5.5u -0.1 5.8u 0 7u 0)
VQ Q 0 PWL(0 0 1u 0.9 1.2u 0 1.5u -0.1 1.8u 0 3u 1.5 3.2u 0 3.5u -1 3.8u 0 5u 0.4 5.2u 0 5.5u -0.3 5.8u 0 7u 0)
.save v(P) v(Q)
.control
set num_threads=1
tran 10n 7u 0 10n
compose wn_t1 values 0 4e-6
compose wn_t2 values 2e-6 6e-6
.include ../../benches/lib/window.spice
let wo_vals = v(P)
let wo_use = wn_use
let wo_ok = wn_ok
let wo_sign = 1
.include ../../benches/lib/worst.spice
set fig_name = max_p
let fig_val = wo_pick
let fig_ok = wo_good
.include ../../benches/lib/figure.spice
compose wn_t1 values 0 4e-6
compose wn_t2 values 2e-6 6e-6
.include ../../benches/lib/window.spice
let wo_vals = v(P)
let wo_use = wn_use
let wo_ok = wn_ok
let wo_sign = -1
.include ../../benches/lib/worst.spice
set fig_name = min_p
let fig_val = wo_pick
let fig_ok = wo_good
.include ../../benches/lib/figure.spice
compose wn_t1 values 0
compose wn_t2 values 7e-6
.include ../../benches/lib/window.spice
let wo_vals = v(P)
let wo_use = wn_use
let wo_ok = wn_ok
let wo_sign = 1
.include ../../benches/lib/worst.spice
set fig_name = max_run_p
let fig_val = wo_pick
let fig_ok = wo_good
.include ../../benches/lib/figure.spice
compose wn_t1 values 0
compose wn_t2 values 7e-6
.include ../../benches/lib/window.spice
let wo_vals = v(P)
let wo_use = wn_use
let wo_ok = wn_ok
let wo_sign = -1
.include ../../benches/lib/worst.spice
set fig_name = min_run_p
let fig_val = wo_pick
let fig_ok = wo_good
.include ../../benches/lib/figure.spice
compose wn_t1 values 0 4e-6
compose wn_t2 values 2e-6 6e-6
.include ../../benches/lib/window.spice
let wo_vals = v(Q)
let wo_use = wn_use
let wo_ok = wn_ok
let wo_sign = 1
.include ../../benches/lib/worst.spice
set fig_name = max_q
let fig_val = wo_pick
let fig_ok = wo_good
.include ../../benches/lib/figure.spice
compose wn_t1 values 0 4e-6
compose wn_t2 values 2e-6 6e-6
.include ../../benches/lib/window.spice
let wo_vals = v(Q)
let wo_use = wn_use
let wo_ok = wn_ok
let wo_sign = -1
.include ../../benches/lib/worst.spice
set fig_name = min_q
let fig_val = wo_pick
let fig_ok = wo_good
.include ../../benches/lib/figure.spice
compose wn_t1 values 0
compose wn_t2 values 7e-6
.include ../../benches/lib/window.spice
let wo_vals = v(Q)
let wo_use = wn_use
let wo_ok = wn_ok
let wo_sign = 1
.include ../../benches/lib/worst.spice
set fig_name = max_run_q
let fig_val = wo_pick
let fig_ok = wo_good
.include ../../benches/lib/figure.spice
compose wn_t1 values 0
compose wn_t2 values 7e-6
.include ../../benches/lib/window.spice
let wo_vals = v(Q)
let wo_use = wn_use
let wo_ok = wn_ok
let wo_sign = -1
.include ../../benches/lib/worst.spice
set fig_name = min_run_q
let fig_val = wo_pick
let fig_ok = wo_good
.include ../../benches/lib/figure.spice
compose wn_t1 values 0 4e-6
compose wn_t2 values 2e-6 6e-6
.include ../../benches/lib/window.spice
let wo_vals = v(R)
let wo_use = wn_use
let wo_ok = wn_ok
let wo_sign = 1
.include ../../benches/lib/worst.spice
set fig_name = max_nonode
let fig_val = wo_pick
let fig_ok = wo_good
.include ../../benches/lib/figure.spice
* the same run stopped at 5 us
stop when time > 5u
tran 10n 7u 0 10n
compose wn_t1 values 0 4e-6
compose wn_t2 values 2e-6 6e-6
.include ../../benches/lib/window.spice
let wo_vals = v(P)
let wo_use = wn_use
let wo_ok = wn_ok
let wo_sign = 1
.include ../../benches/lib/worst.spice
set fig_name = max_short
let fig_val = wo_pick
let fig_ok = wo_good
.include ../../benches/lib/figure.spice
compose wn_t1 values 0 4e-6
compose wn_t2 values 2e-6 6e-6
.include ../../benches/lib/window.spice
let wo_vals = v(Q)
let wo_use = wn_use
let wo_ok = wn_ok
let wo_sign = -1
.include ../../benches/lib/worst.spice
set fig_name = min_short
let fig_val = wo_pick
let fig_ok = wo_good
.include ../../benches/lib/figure.spice
.endc
.end
