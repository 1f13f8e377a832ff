worst_list: the worst-of pick on lists of measured values, in both orders, largest and smallest
* Known answers: largest of (0.3, 0.7) and of (0.7, 0.3) = 0.7; smallest = 0.3; of the negative
* (-0.2, -0.5) and (-0.5, -0.2): largest -0.2, smallest -0.5 (a list built with compose reads
* -0.2 -0.5 as one value, -0.7). With a value that failed its measure (wo_ok = 0): a word, in
* either order.
R1 A 0 1k
.op
.control
set num_threads=1
let wo_vals = vector(2)
let wo_vals[0] = 0.3
let wo_vals[1] = 0.7
let wo_use = 1 + 0*wo_vals
let wo_ok = 1
let wo_sign = 1
.include ../../benches/lib/worst.spice
set fig_name = max_ab
let fig_val = wo_pick
let fig_ok = wo_good
.include ../../benches/lib/figure.spice
let wo_vals = vector(2)
let wo_vals[0] = 0.7
let wo_vals[1] = 0.3
let wo_use = 1 + 0*wo_vals
let wo_ok = 1
let wo_sign = 1
.include ../../benches/lib/worst.spice
set fig_name = max_ba
let fig_val = wo_pick
let fig_ok = wo_good
.include ../../benches/lib/figure.spice
let wo_vals = vector(2)
let wo_vals[0] = 0.3
let wo_vals[1] = 0.7
let wo_use = 1 + 0*wo_vals
let wo_ok = 1
let wo_sign = -1
.include ../../benches/lib/worst.spice
set fig_name = min_ab
let fig_val = wo_pick
let fig_ok = wo_good
.include ../../benches/lib/figure.spice
let wo_vals = vector(2)
let wo_vals[0] = 0.7
let wo_vals[1] = 0.3
let wo_use = 1 + 0*wo_vals
let wo_ok = 1
let wo_sign = -1
.include ../../benches/lib/worst.spice
set fig_name = min_ba
let fig_val = wo_pick
let fig_ok = wo_good
.include ../../benches/lib/figure.spice
let wo_vals = vector(2)
let wo_vals[0] = -0.2
let wo_vals[1] = -0.5
let wo_use = 1 + 0*wo_vals
let wo_ok = 1
let wo_sign = 1
.include ../../benches/lib/worst.spice
set fig_name = negmax_ab
let fig_val = wo_pick
let fig_ok = wo_good
.include ../../benches/lib/figure.spice
let wo_vals = vector(2)
let wo_vals[0] = -0.5
let wo_vals[1] = -0.2
let wo_use = 1 + 0*wo_vals
let wo_ok = 1
let wo_sign = 1
.include ../../benches/lib/worst.spice
set fig_name = negmax_ba
let fig_val = wo_pick
let fig_ok = wo_good
.include ../../benches/lib/figure.spice
let wo_vals = vector(2)
let wo_vals[0] = -0.2
let wo_vals[1] = -0.5
let wo_use = 1 + 0*wo_vals
let wo_ok = 1
let wo_sign = -1
.include ../../benches/lib/worst.spice
set fig_name = negmin_ab
let fig_val = wo_pick
let fig_ok = wo_good
.include ../../benches/lib/figure.spice
let wo_vals = vector(2)
let wo_vals[0] = -0.5
let wo_vals[1] = -0.2
let wo_use = 1 + 0*wo_vals
let wo_ok = 1
let wo_sign = -1
.include ../../benches/lib/worst.spice
set fig_name = negmin_ba
let fig_val = wo_pick
let fig_ok = wo_good
.include ../../benches/lib/figure.spice
let wo_vals = vector(2)
let wo_vals[0] = 0.3
let wo_vals[1] = 0.7
let wo_use = 1 + 0*wo_vals
let wo_ok = 0
let wo_sign = 1
.include ../../benches/lib/worst.spice
set fig_name = max_failed_ab
let fig_val = wo_pick
let fig_ok = wo_good
.include ../../benches/lib/figure.spice
let wo_vals = vector(2)
let wo_vals[0] = 0.7
let wo_vals[1] = 0.3
let wo_use = 1 + 0*wo_vals
let wo_ok = 0
let wo_sign = 1
.include ../../benches/lib/worst.spice
set fig_name = max_failed_ba
let fig_val = wo_pick
let fig_ok = wo_good
.include ../../benches/lib/figure.spice
.endc
.end
