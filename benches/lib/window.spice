* window: a mask on the run's time, 1 inside a list of windows, for worst.spice on a waveform
* In:  wn_t1, wn_t2 (vectors, s, one element a window): e.g. compose wn_t1 values 0 1.95e-3,
*      compose wn_t2 values 0.85e-3 3.05e-3 (times are not negative, so compose is safe here).
* (ngspice refuses to index a one-element vector, hence the branch for a single window.)
* Out: wn_use (a vector over time); wn_ok: 1 when every window lies inside the run and holds
*      samples, 0 when the run stops short of one (its samples would silently be missing).
* The run's first point may lie a few ps after 0: a window may start up to 0.1 % of its length
* before it.
let wn_ok = 0
let wn_ok = (length(wn_t1) eq length(wn_t2)) and (length(wn_t1) ge 1)
let wn_use = 0*time
if wn_ok
  let wn_k = 0
  while wn_k lt length(wn_t1)
    let wn_a = wn_t1
    let wn_b = wn_t2
    if length(wn_t1) gt 1
      let wn_a = wn_t1[wn_k]
      let wn_b = wn_t2[wn_k]
    end
    let wn_m = (time ge wn_a) and (time le wn_b)
    let wn_ok = wn_ok and (wn_b ge wn_a) and (time[0] le wn_a + 1e-3*(wn_b - wn_a)) and (time[length(time)-1] ge wn_b - 1e-15) and (vecmax(wn_m) gt 0)
    let wn_use = wn_use or wn_m
    let wn_k = wn_k + 1
  end
  unlet wn_k wn_a wn_b wn_m
end
unlet wn_t1 wn_t2
