* yin: the input admittance of a node at the drive's fundamental, Y = I/V of the phasors.
* In:  yin_v (vector): the voltage of the node, e.g. let yin_v = v(RF).
*      yin_i (vector): the current into the node, e.g. let yin_i = @r.xant.rlm[i] (see pin.spice).
*      yin_f (vector, Hz): the drive frequency.
*      yin_t2 (vector, s): the end of the window; yin_n (vector): its length in whole cycles.
*      yin_fig (variable, optional): a prefix; when set, the figures are printed (below).
* Phasors over the window T = yin_n/yin_f: for x = v or i, C_x = int x cos(w t) dt and
* S_x = int x sin(w t) dt give X = 2/T (C_x - j S_x), whatever the drive's phase, so
* Y = I/V = (C_i C_v + S_i S_v + j (C_i S_v - S_i C_v))/(C_v^2 + S_v^2).
* Out: yin_g (S): Re Y.  yin_c (F): Im Y / w.  yin_va (V): |V|, the peak of v's fundamental,
*        2/T sqrt(C_v^2 + S_v^2) (pin.spice's v_a).  yin_p (W): the cycle-averaged v*i over the
*        window, 1/T int v i dt (pin.spice's p_in; with DC or harmonics it differs from
*        |V|^2 yin_g/2).
*      yin_ok: 1 when measured; 0 (and every output 0) when a vector is missing or not on the
*        run's time, yin_n is not a whole number of at least 1, the run does not cover the
*        window, a measure fails, or V's fundamental is 0.
* Printing: pin.spice prints its figures through figure.spice, each under a name with its unit
* (p_in_uw, r_in_kohm), as a word when not measured. yin follows that choice, but only when the
* caller asks, since a bench may take Y as an input to a figure of its own: with
* set yin_fig = PREFIX it prints PREFIX_g_us (uS), PREFIX_c_ff (fF), PREFIX_va (V) and
* PREFIX_p_uw (uW), and otherwise prints nothing. yin_fig is unset on the way out, with the inputs.
* The run's first point may lie a few ps after 0: the window may start up to 0.1 % of its
* length before it.
let yin_ok = 0
let yin_t1 = yin_t2 - yin_n/yin_f
let yin_ok = (length(yin_v) eq length(time)) and (length(yin_i) eq length(time)) and (yin_n ge 1) and (abs(yin_n - floor(yin_n + 0.5)) lt 1e-9) and (yin_f gt 0) and (time[0] le yin_t1 + 1e-3*(yin_t2 - yin_t1)) and (time[length(time)-1] ge yin_t2 - 1e-15)
* a failed meas keeps the value it had: start each one far out of range
let yin_e = 1e99
let yin_vc = 1e99
let yin_vs = 1e99
let yin_ic = 1e99
let yin_is = 1e99
if yin_ok
  let yin_w = 2*3.141592653589793*yin_f
  let yin_pv = yin_v*yin_i
  let yin_xvc = yin_v*cos(yin_w*time)
  let yin_xvs = yin_v*sin(yin_w*time)
  let yin_xic = yin_i*cos(yin_w*time)
  let yin_xis = yin_i*sin(yin_w*time)
  meas tran yin_e integ yin_pv from=$&yin_t1 to=$&yin_t2
  meas tran yin_vc integ yin_xvc from=$&yin_t1 to=$&yin_t2
  meas tran yin_vs integ yin_xvs from=$&yin_t1 to=$&yin_t2
  meas tran yin_ic integ yin_xic from=$&yin_t1 to=$&yin_t2
  meas tran yin_is integ yin_xis from=$&yin_t1 to=$&yin_t2
  let yin_ok = (abs(yin_e) lt 1e98) and (abs(yin_vc) lt 1e98) and (abs(yin_vs) lt 1e98) and (abs(yin_ic) lt 1e98) and (abs(yin_is) lt 1e98)
  unlet yin_w yin_pv yin_xvc yin_xvs yin_xic yin_xis
end
let yin_g = 0
let yin_c = 0
let yin_va = 0
let yin_p = 0
if yin_ok
  let yin_vv = yin_vc*yin_vc + yin_vs*yin_vs
  if yin_vv gt 0
    let yin_w = 2*3.141592653589793*yin_f
    let yin_t = yin_t2 - yin_t1
    let yin_g = (yin_ic*yin_vc + yin_is*yin_vs)/yin_vv
    let yin_c = (yin_ic*yin_vs - yin_is*yin_vc)/yin_vv/yin_w
    let yin_va = 2/yin_t*sqrt(yin_vv)
    let yin_p = yin_e/yin_t
    unlet yin_w yin_t
  else
    let yin_ok = 0
  end
  unlet yin_vv
end
if $?yin_fig
  set fig_name = {$yin_fig}_g_us
  let fig_val = 1e6*yin_g
  let fig_ok = yin_ok
  .include figure.spice
  set fig_name = {$yin_fig}_c_ff
  let fig_val = 1e15*yin_c
  let fig_ok = yin_ok
  .include figure.spice
  set fig_name = {$yin_fig}_va
  let fig_val = yin_va
  let fig_ok = yin_ok
  .include figure.spice
  set fig_name = {$yin_fig}_p_uw
  let fig_val = 1e6*yin_p
  let fig_ok = yin_ok
  .include figure.spice
end
unset yin_fig
unlet yin_v yin_i yin_f yin_t2 yin_n yin_t1 yin_e yin_vc yin_vs yin_ic yin_is
