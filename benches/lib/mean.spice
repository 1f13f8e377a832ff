* mean: the mean of a waveform over a window of the run, or its value at one time.
* In:  mn_v (vector): the waveform, e.g. let mn_v = v(VOUT).
*      mn_t1, mn_t2 (vectors, s): the window; mn_t1 = mn_t2 for the value at that time.
* Out: mn_val: the mean (or the value).
*      mn_ok: 1 when measured; 0 when the waveform is absent or the run does not cover the window.
* A window beyond the run's end is the hazard: ngspice's meas then returns 0 without an error,
* and a failed meas keeps its old value. So the span is checked first and the result is preset.
* The value at the run's last point is that sample: meas's find at= can refuse the end point.
* The run's first point need not be at 0 (a uic run may start a few ps in): the window's start
* may lie up to 0.1 % of its length before it.
let mn_ok = 0
let mn_ok = (length(mn_v) eq length(time)) and (mn_t2 ge mn_t1) and (time[0] le mn_t1 + 1e-3*(mn_t2 - mn_t1)) and (time[length(time)-1] ge mn_t2 - 1e-15)
let mn_val = 1e99
if mn_ok
  if mn_t2 gt mn_t1
    meas tran mn_val avg mn_v from=$&mn_t1 to=$&mn_t2
  else
    if mn_t1 ge time[length(time)-1]
      let mn_val = mn_v[length(mn_v)-1]
    else
      meas tran mn_val find mn_v at=$&mn_t1
    end
  end
  let mn_ok = abs(mn_val) lt 1e98
end
unlet mn_v mn_t1 mn_t2
