* pin: input power, fundamental amplitude and input resistance at the rectifier's input.
* In:  pin_v (vector): the voltage of the input node (the RF node), e.g. let pin_v = v(RF).
*      pin_i (vector): the current into the input, e.g. let pin_i = @r.xant.rlm[i], the current
*        through the inductor's series resistor of robeh_antenna, which flows into RF.
*      pin_f (vector, Hz): the drive frequency.
*      pin_t2 (vector, s): the end of the window; pin_n (vector): its length in whole cycles.
* Out: p_in (W): the cycle-averaged v*i over the window, 1/T int v i dt.
*      v_a (V): the amplitude (peak) of v's fundamental over the same window,
*        2/T |int v exp(-j w t) dt|.
*      r_in (ohm): v_a^2/(2 p_in), the resistance that takes p_in at the peak v_a.
*      pin_ok: 1 when measured. r_in needs p_in > 0.
* Prints p_in_uw, v_a and r_in_kohm (a word when not measured).
* The run's first point may lie a few ps after 0: the window may start up to 0.1 % of its
* length before it.
let pin_ok = 0
let pin_t1 = pin_t2 - pin_n/pin_f
let pin_ok = (length(pin_v) eq length(time)) and (length(pin_i) eq length(time)) and (pin_n ge 1) and (time[0] le pin_t1 + 1e-3*(pin_t2 - pin_t1)) and (time[length(time)-1] ge pin_t2 - 1e-15)
let pin_e = 1e99
let pin_c = 1e99
let pin_s = 1e99
if pin_ok
  let pin_w = 2*3.141592653589793*pin_f
  let pin_pv = pin_v*pin_i
  let pin_vc = pin_v*cos(pin_w*time)
  let pin_vs = pin_v*sin(pin_w*time)
  meas tran pin_e integ pin_pv from=$&pin_t1 to=$&pin_t2
  meas tran pin_c integ pin_vc from=$&pin_t1 to=$&pin_t2
  meas tran pin_s integ pin_vs from=$&pin_t1 to=$&pin_t2
  let pin_ok = (abs(pin_e) lt 1e98) and (abs(pin_c) lt 1e98) and (abs(pin_s) lt 1e98)
  unlet pin_w pin_pv pin_vc pin_vs
end
let p_in = 0
let v_a = 0
let r_in = 0
let pin_rok = 0
if pin_ok
  let pin_t = pin_t2 - pin_t1
  let p_in = pin_e/pin_t
  let v_a = 2/pin_t*sqrt(pin_c*pin_c + pin_s*pin_s)
  if p_in gt 0
    let r_in = v_a*v_a/(2*p_in)
    let pin_rok = 1
  end
end
set fig_name = p_in_uw
let fig_val = 1e6*p_in
let fig_ok = pin_ok
.include figure.spice
set fig_name = v_a
let fig_val = v_a
let fig_ok = pin_ok
.include figure.spice
set fig_name = r_in_kohm
let fig_val = 1e-3*r_in
let fig_ok = pin_rok
.include figure.spice
unlet pin_v pin_i pin_f pin_t2 pin_n
