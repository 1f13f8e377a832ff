* cycles: the switch's closings and openings within a window, and a mean over its whole cycles.
* In:  cy_v (vector): the waveform that shows the switch's state, e.g. let cy_v = v(VLOAD).
*      cy_hi, cy_lo (vectors, waveforms or numbers, cy_lo below cy_hi): a closing is cy_v rising
*        through cy_hi, an opening cy_v falling through cy_lo, e.g. 0.6*v(VOUT) and 0.4*v(VOUT).
*        The band between them keeps the RF ripple at one level from counting many times.
*      cy_p (vector): the waveform averaged over the whole cycles, e.g. v(VLOAD)*v(VLOAD).
*      cy_t1, cy_t2 (vectors, s): the window.
* Out: cy_ok: 1 when counted; 0 when a waveform is absent or not on the run's time, the run does
*        not cover the window, or the switch changed state more than 200 times (chatter).
*      cy_nc, cy_no: the closings and openings inside the window. The state at the window's
*        start (cy_v against the middle of the band) is neither.
*      cy_cycling: 1 when the switch opens and closes again inside the window (an opening, then
*        a closing), else 0.
*      cy_to1, cy_tc1: the first opening and the first closing (count only when cy_no, cy_nc >= 1).
*      cy_n: the whole cycles, closing to closing, or opening to opening where that holds more;
*        cy_ta, cy_tb: their first and last boundary; cy_duty: the closed share of [cy_ta, cy_tb].
*      cy_mean: the mean of cy_p over [cy_ta, cy_tb] (lib/mean.spice).
*      cy_mok: 1 when there is a whole cycle and cy_mean was measured (cy_n, cy_ta, cy_tb,
*        cy_duty and cy_mean count only then).
* Times at the crossings are interpolated between samples. The run's first point may lie a few ps
* after 0: the window may start up to 0.1 % of its length before it.
let cy_ok = 0
let cy_ok = (length(cy_v) eq length(time)) and (length(cy_p) eq length(time)) and ((length(cy_hi) eq 1) or (length(cy_hi) eq length(time))) and ((length(cy_lo) eq 1) or (length(cy_lo) eq length(time))) and (cy_t2 gt cy_t1) and (time[0] le cy_t1 + 1e-3*(cy_t2 - cy_t1)) and (time[length(time)-1] ge cy_t2 - 1e-15)
let cy_nc = 0
let cy_no = 0
let cy_cycling = 0
let cy_n = 0
let cy_ta = 0
let cy_tb = 0
let cy_duty = 0
let cy_mean = 0
let cy_mok = 0
let cy_to1 = 0
let cy_tc1 = 0
if cy_ok
  let cy_len = length(time)
  let cy_i = vector(cy_len)
  let cy_u = cy_v - cy_hi
  let cy_w = cy_v - cy_lo
  let cy_in = (time ge cy_t1) and (time le cy_t2)
  let cy_ok = vecmax(cy_in) gt 0
end
if cy_ok
  * the first sample of the window, and the state there: closed above the band's middle
  let cy_k = vecmin(cy_i + cy_len*(1 - cy_in))
  let cy_s = (cy_u[cy_k] + cy_w[cy_k]) gt 0
  * the closed time since the window's start (cy_cum) at the first and last of each edge
  let cy_tl = time[cy_k]
  let cy_cum = 0
  let cy_tc1 = 0
  let cy_tcn = 0
  let cy_cc1 = 0
  let cy_ccn = 0
  let cy_to1 = 0
  let cy_ton = 0
  let cy_co1 = 0
  let cy_con = 0
  let cy_k0 = 0
  let cy_x0 = 0
  let cy_x1 = 0
  let cy_te = 0
  let cy_go = 1
  while cy_go
    if cy_s
      let cy_x = cy_w
      let cy_m = cy_in and (cy_i gt cy_k) and (cy_w lt 0)
    else
      let cy_x = cy_u
      let cy_m = cy_in and (cy_i gt cy_k) and (cy_u gt 0)
    end
    if vecmax(cy_m) gt 0
      let cy_k = vecmin(cy_i + cy_len*(1 - cy_m))
      let cy_k0 = cy_k - 1
      let cy_x0 = cy_x[cy_k0]
      let cy_x1 = cy_x[cy_k]
      let cy_te = time[cy_k0] + (time[cy_k] - time[cy_k0])*cy_x0/(cy_x0 - cy_x1)
      if cy_s
        * an opening
        let cy_cum = cy_cum + cy_te - cy_tl
        let cy_no = cy_no + 1
        if cy_no eq 1
          let cy_to1 = cy_te
          let cy_co1 = cy_cum
        end
        let cy_ton = cy_te
        let cy_con = cy_cum
        let cy_s = 0
      else
        * a closing; after an opening, the switch cycles
        let cy_nc = cy_nc + 1
        if cy_no ge 1
          let cy_cycling = 1
        end
        if cy_nc eq 1
          let cy_tc1 = cy_te
          let cy_cc1 = cy_cum
        end
        let cy_tcn = cy_te
        let cy_ccn = cy_cum
        let cy_s = 1
      end
      let cy_tl = cy_te
      if cy_nc + cy_no ge 200
        let cy_go = 0
        let cy_ok = 0
        let cy_cycling = 0
      end
    else
      let cy_go = 0
    end
  end
  * whole cycles: closing to closing, or opening to opening where that holds more
  if (cy_nc ge 2) and (cy_nc ge cy_no)
    let cy_n = cy_nc - 1
    let cy_ta = cy_tc1
    let cy_tb = cy_tcn
    let cy_duty = (cy_ccn - cy_cc1)/(cy_tb - cy_ta)
  else
    if cy_no ge 2
      let cy_n = cy_no - 1
      let cy_ta = cy_to1
      let cy_tb = cy_ton
      let cy_duty = (cy_con - cy_co1)/(cy_tb - cy_ta)
    end
  end
  unlet cy_len cy_i cy_u cy_w cy_in cy_k cy_s cy_tl cy_cum cy_go cy_x cy_m cy_k0 cy_x0 cy_x1 cy_te
  unlet cy_tcn cy_cc1 cy_ccn cy_ton cy_co1 cy_con
end
if cy_ok and (cy_n ge 1)
  let mn_v = cy_p
  let mn_t1 = cy_ta
  let mn_t2 = cy_tb
  .include mean.spice
  let cy_mean = mn_val
  let cy_mok = mn_ok
end
unlet cy_v cy_hi cy_lo cy_p cy_t1 cy_t2
