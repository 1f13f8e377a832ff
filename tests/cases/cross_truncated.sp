cross_truncated: cross_ramp's closing, with the run stopped at 1.2 ms and with a node not in the run
* Expected: v_close_short (the run ends inside the window 0.5-1.4 ms) and v_close_nonode (VLOAD's
* stand-in absent) as words (no value).
VR R 0 PWL(0 0 1.4m 1.4 2.5m 0.3 3.6m 1.4 4.4m 0.6)
VS S 0 PWL(0 0 1.05m 0 1.051m 1 1.9m 1 1.901m 0 3.25m 0 3.251m 1 4.1m 1 4.101m 0)
BX X 0 V = v(R) - 0.08*v(S)
BA A 0 V = v(X)*v(S)
.save v(X) v(A)
.control
set num_threads=1
stop when time > 1.2m
tran 0.1u 4.4m 0 0.1u
let cr_x = v(X)
let cr_a = v(A)
let cr_b = 0.5*v(X)
let cr_dir = 1
let cr_t1 = 0.5e-3
let cr_t2 = 1.4e-3
let cr_lead = 2e-6
.include ../../benches/lib/cross.spice
set fig_name = v_close_short
let fig_val = cr_val
let fig_ok = cr_ok
.include ../../benches/lib/figure.spice
let cr_x = v(X)
let cr_a = v(AX)
let cr_b = 0.5*v(X)
let cr_dir = 1
let cr_t1 = 0.5e-3
let cr_t2 = 1.1e-3
let cr_lead = 2e-6
.include ../../benches/lib/cross.spice
set fig_name = v_close_nonode
let fig_val = cr_val
let fig_ok = cr_ok
.include ../../benches/lib/figure.spice
.endc
.end
