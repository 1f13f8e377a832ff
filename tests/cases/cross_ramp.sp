cross_ramp: thresholds on thresh's ramp, closing at 1.05 V rising and opening at 0.90 V falling
* R: 0 -> 1.4 V (1.4 ms) -> 0.3 V (2.5 ms) -> 1.4 V (3.6 ms) -> 0.6 V (4.4 ms) at 1 V/ms. S is the
* switch's state, 0 -> 1 in 1 us from R = 1.050 V rising (1.050 and 3.250 ms), 1 -> 0 in 1 us from
* R = 0.900 V falling (1.900 and 4.100 ms). X = R - 0.08 S stands for VOUT, which the closed
* switch's load pulls down by 80 mV; A = X S for VLOAD; the crossing is A through X/2, at S = 0.5,
* half-way through each 1 us edge.
* Known answers, read at the crossing (lead 0): v_close = 1.0505 - 0.040 = 1.0105 V rising,
* v_open = 0.8995 - 0.040 = 0.8595 V falling; read 2 us before it: v_close_lead = 1.0485 V
* (still open), v_open_lead = 0.9015 - 0.080 = 0.8215 V (still closed); the second cycle alike.
* rise_in_fall, fall_in_rise: a rising crossing looked for in the falling stretch and the other
* way round: words (no value). A swapped edge gives the other threshold or no value.
VR R 0 PWL(0 0 1.4m 1.4 2.5m 0.3 3.6m 1.4 4.4m 0.6)
VS S 0 PWL(0 0 1.05m 0 1.051m 1 1.9m 1 1.901m 0 3.25m 0 3.251m 1 4.1m 1 4.101m 0)
BX X 0 V = v(R) - 0.08*v(S)
BA A 0 V = v(X)*v(S)
.save v(X) v(A)
.control
set num_threads=1
tran 0.1u 4.4m 0 0.1u
let cr_x = v(X)
let cr_a = v(A)
let cr_b = 0.5*v(X)
let cr_dir = 1
let cr_t1 = 0.5e-3
let cr_t2 = 1.4e-3
let cr_lead = 0
.include ../../benches/lib/cross.spice
set fig_name = v_close
let fig_val = cr_val
let fig_ok = cr_ok
.include ../../benches/lib/figure.spice
let cr_x = v(X)
let cr_a = v(A)
let cr_b = 0.5*v(X)
let cr_dir = -1
let cr_t1 = 1.4e-3
let cr_t2 = 2.5e-3
let cr_lead = 0
.include ../../benches/lib/cross.spice
set fig_name = v_open
let fig_val = cr_val
let fig_ok = cr_ok
.include ../../benches/lib/figure.spice
let cr_x = v(X)
let cr_a = v(A)
let cr_b = 0.5*v(X)
let cr_dir = 1
let cr_t1 = 2.5e-3
let cr_t2 = 3.6e-3
let cr_lead = 0
.include ../../benches/lib/cross.spice
set fig_name = v_close2
let fig_val = cr_val
let fig_ok = cr_ok
.include ../../benches/lib/figure.spice
let cr_x = v(X)
let cr_a = v(A)
let cr_b = 0.5*v(X)
let cr_dir = -1
let cr_t1 = 3.6e-3
let cr_t2 = 4.4e-3
let cr_lead = 0
.include ../../benches/lib/cross.spice
set fig_name = v_open2
let fig_val = cr_val
let fig_ok = cr_ok
.include ../../benches/lib/figure.spice
let cr_x = v(X)
let cr_a = v(A)
let cr_b = 0.5*v(X)
let cr_dir = 1
let cr_t1 = 0.5e-3
let cr_t2 = 1.4e-3
let cr_lead = 2e-6
.include ../../benches/lib/cross.spice
set fig_name = v_close_lead
let fig_val = cr_val
let fig_ok = cr_ok
.include ../../benches/lib/figure.spice
let cr_x = v(X)
let cr_a = v(A)
let cr_b = 0.5*v(X)
let cr_dir = -1
let cr_t1 = 1.4e-3
let cr_t2 = 2.5e-3
let cr_lead = 2e-6
.include ../../benches/lib/cross.spice
set fig_name = v_open_lead
let fig_val = cr_val
let fig_ok = cr_ok
.include ../../benches/lib/figure.spice
let cr_x = v(X)
let cr_a = v(A)
let cr_b = 0.5*v(X)
let cr_dir = 1
let cr_t1 = 2.5e-3
let cr_t2 = 3.6e-3
let cr_lead = 2e-6
.include ../../benches/lib/cross.spice
set fig_name = v_close2_lead
let fig_val = cr_val
let fig_ok = cr_ok
.include ../../benches/lib/figure.spice
let cr_x = v(X)
let cr_a = v(A)
let cr_b = 0.5*v(X)
let cr_dir = -1
let cr_t1 = 3.6e-3
let cr_t2 = 4.4e-3
let cr_lead = 2e-6
.include ../../benches/lib/cross.spice
set fig_name = v_open2_lead
let fig_val = cr_val
let fig_ok = cr_ok
.include ../../benches/lib/figure.spice
let cr_x = v(X)
let cr_a = v(A)
let cr_b = 0.5*v(X)
let cr_dir = 1
let cr_t1 = 1.4e-3
let cr_t2 = 2.5e-3
let cr_lead = 0
.include ../../benches/lib/cross.spice
set fig_name = rise_in_fall
let fig_val = cr_val
let fig_ok = cr_ok
.include ../../benches/lib/figure.spice
let cr_x = v(X)
let cr_a = v(A)
let cr_b = 0.5*v(X)
let cr_dir = -1
let cr_t1 = 0.5e-3
let cr_t2 = 1.4e-3
let cr_lead = 0
.include ../../benches/lib/cross.spice
set fig_name = fall_in_rise
let fig_val = cr_val
let fig_ok = cr_ok
.include ../../benches/lib/figure.spice
.endc
.end
