* drift: the drift rule of the steady-state benches, on the last microsecond of the run.
* In:  dr_v (vector): the waveform judged, e.g. let dr_v = v(VLOAD).
*      dr_t2 (vector, s): the end of the run.
* Out: dr_mean: the mean of the last 1 us; dr_a, dr_b: the means of its first and last 100 ns;
*      dr_drift = dr_b - dr_a (V); dr_settled: 1 when |dr_drift| <= 1 mV, 0 when it moved more;
*      dr_ok: 1 when all of these were measured (none of them counts otherwise).
*      dr_est, dr_conv: the end state by Aitken's extrapolation of three 100 ns means 0.9 us
*      apart (the third ends 1.8 us before the end), and 1 when those means move one way and
*      slow down (dr_est is then meaningful; else dr_est = dr_b and dr_conv = 0).
* Prints drift_mv (a word when not measured). What a bench prints for an unsettled run is its own
* rule; the figure must then be a word (e.g. unsettled), never the mean.
let dr_ok = 0
let dr_conv = 0
let dr_c0 = 0
let mn_v = dr_v
let mn_t1 = dr_t2 - 1e-6
let mn_t2 = dr_t2
.include mean.spice
let dr_mean = mn_val
let dr_ok = mn_ok
let mn_v = dr_v
let mn_t1 = dr_t2 - 1e-6
let mn_t2 = dr_t2 - 0.9e-6
.include mean.spice
let dr_a = mn_val
let dr_ok = dr_ok and mn_ok
let mn_v = dr_v
let mn_t1 = dr_t2 - 0.1e-6
let mn_t2 = dr_t2
.include mean.spice
let dr_b = mn_val
let dr_ok = dr_ok and mn_ok
let mn_v = dr_v
let mn_t1 = dr_t2 - 1.9e-6
let mn_t2 = dr_t2 - 1.8e-6
.include mean.spice
let dr_c0 = mn_val
let dr_cok = dr_ok and mn_ok
let dr_drift = 0
let dr_settled = 0
let dr_est = 0
if dr_ok
  let dr_drift = dr_b - dr_a
  let dr_settled = abs(dr_drift) le 1e-3
  let dr_est = dr_b
  if dr_cok
    let dr_d1 = dr_a - dr_c0
    let dr_d2 = dr_b - dr_a
    if (dr_d1*dr_d2 gt 0) and (abs(dr_d2) lt abs(dr_d1))
      let dr_est = dr_b + dr_d2*dr_d2/(dr_d1 - dr_d2)
      let dr_conv = 1
    end
    unlet dr_d1 dr_d2
  end
end
set fig_name = drift_mv
let fig_val = 1000*dr_drift
let fig_ok = dr_ok
.include figure.spice
unlet dr_v dr_t2 dr_c0 dr_cok
