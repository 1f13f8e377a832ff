* cross: a threshold read from a slow ramp at a rising or at a falling crossing
* The value of one waveform where a second crosses a third (e.g. VOUT where VLOAD crosses VOUT/2).
* In:  cr_x (vector): the waveform read at the crossing, e.g. let cr_x = v(VOUT).
*      cr_a, cr_b (vectors): the crossing is where cr_a - cr_b passes through 0.
*      cr_dir (vector): 1 for a rising crossing (cr_a goes above cr_b), -1 for a falling one.
*      cr_t1, cr_t2 (vectors, s): the first such crossing after cr_t1; it must come by cr_t2.
*      cr_lead (vector, s): cr_x is read this long before the crossing (0: at it). A switch
*        that closes onto a capacitive load pulls its own supply down while it crosses, so a
*        threshold is read just before the transition, not in the dip it makes.
* Out: cr_val: cr_x at the crossing less cr_lead; cr_t: the crossing's time; cr_ok: 1 when found.
* Crossings of the other direction are not counted, so a ramp's rising and falling thresholds
* are told apart; cr_t1 and cr_t2 should bound one monotonic stretch of the ramp.
* The run's first point may lie a few ps after 0: cr_t1 may lie up to 0.1 % of the window before it.
let cr_ok = 0
let cr_ok = (length(cr_x) eq length(time)) and (length(cr_a) eq length(time)) and (length(cr_b) eq length(time)) and (abs(cr_dir) eq 1) and (cr_lead ge 0) and (cr_t2 gt cr_t1) and (time[0] le cr_t1 + 1e-3*(cr_t2 - cr_t1)) and (time[length(time)-1] ge cr_t2 - 1e-15)
let cr_t = 1e99
let cr_val = 1e99
if cr_ok
  let cr_d = cr_a - cr_b
  if cr_dir gt 0
    meas tran cr_t when cr_d=0 rise=1 td=$&cr_t1
  else
    meas tran cr_t when cr_d=0 fall=1 td=$&cr_t1
  end
  let cr_ok = (cr_t ge cr_t1) and (cr_t le cr_t2) and (cr_t - cr_lead ge time[0])
  if cr_ok
    let cr_tr = cr_t - cr_lead
    meas tran cr_val find cr_x at=$&cr_tr
    unlet cr_tr
    let cr_ok = abs(cr_val) lt 1e98
  end
  unlet cr_d
end
unlet cr_x cr_a cr_b cr_dir cr_t1 cr_t2 cr_lead
