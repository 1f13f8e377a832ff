pce: the chain at {pav_dbm} dBm into {rload} ohm behind the switch with C_L = 1 pF
* As sense, with the resistive load: latched closed, started just below the end state by the
* shared estimating passes (lib/settle.spice), run proper 4 us.
* pce_pct = V^2/R/P_av of the mean of the last 1 us, or the word unsettled when the means of its
* first and last 100 ns differ by more than 1 mV (lib/drift.spice). P_av = V_ant^2/(8 R_ant).
* When the chain has lost the load at the end (VOUT below the 0.9 V open threshold, where the
* detector must open the switch, or the switch already open: VLOAD below half of VOUT, both as
* means of the last 100 ns), no DC output can be held: load_lost = 1 and pce_pct is 0.
* When the switch cycles within the run proper (it opens and closes again: VLOAD falls through
* 0.4 VOUT, then rises through 0.6 VOUT; lib/cycles.spice), the supply is chopped, not DC:
* cycling = 1 and pce_pct is 0, as for a lost load. pce_cycling_pct is then the mean of
* V(VLOAD)^2/R over the whole cycles inside the run (first to last closing, or opening where
* that holds more) over P_av, for the datasheet; where the switch does not cycle it is the word
* none, and where it cycles without a whole cycle inside the run, the word no_whole_cycle.
* n_close, n_open: the closings and openings inside the run proper; t_open_us, t_close_us: the
* first of each (the word none where there is none).
* p_in_uw, v_a, r_in_kohm: the power into the core at RF, the amplitude of v(RF)'s fundamental
* and V_A^2/(2 P_in), over the last 1 us (900 cycles; lib/pin.spice).
* vload_closed_min: the lowest VLOAD in the run proper while the switch is closed (GATE below
* half of VOUT), what the load sees before the detector opens (the word never_closed where it
* is never closed; lib/window.spice, lib/worst.spice).
* A figure whose measure failed is printed as a word (lib/figure.spice).
.include lib/robeh_bench.spice
.include ../cells/robeh_core.spice
.param vst = 1.1
Venv ENV 0 {vant(pav_dbm)}
xant ANT RF ENV SRC 0 robeh_antenna
xcore RF VOUT VLOAD VREF 0 robeh_core
xref VREF 0 robeh_vref
xload VLOAD 0 robeh_rload r={rload}
* the load value as a node voltage, for the control block
Brv RV 0 V = {rload}
.ic v(VOUT)={vst} v(VLOAD)={vst} v(xcore.gate)=0
+ v(xcore.xmult.n1)={vst/6} v(xcore.xmult.n2)={2*vst/6} v(xcore.xmult.n3)={3*vst/6}
+ v(xcore.xmult.n4)={4*vst/6} v(xcore.xmult.n5)={5*vst/6}
.options reltol=1e-3 abstol=1e-12 vntol=1e-6
.save v(VOUT) v(VLOAD) v(ENV) v(RV) v(RF) v(xcore.gate) @r.xant.rlm[i]
.control
* one thread a run, so that a run repeats to the last digit
set num_threads=1
.include lib/settle.spice
tran 10p 4u 0 10p
* the drift rule on VLOAD over the last 1 us
let dr_v = v(VLOAD)
let dr_t2 = 4e-6
.include lib/drift.spice
set fig_name = vload_pce
let fig_val = dr_mean
let fig_ok = dr_ok
.include lib/figure.spice
let mn_v = v(ENV)
let mn_t1 = 3.9e-6
let mn_t2 = 4e-6
.include lib/mean.spice
let ve = mn_val
let pce_ok = dr_ok and mn_ok and (ve gt 0)
let mn_v = v(RV)
let mn_t1 = 3.9e-6
let mn_t2 = 4e-6
.include lib/mean.spice
let rv = mn_val
let pce_ok = pce_ok and mn_ok and (rv gt 0)
let mn_v = v(VOUT)
let mn_t1 = 3.9e-6
let mn_t2 = 4e-6
.include lib/mean.spice
let voe = mn_val
let lost_ok = dr_ok and mn_ok
* a lost load: the switch open (VLOAD below half of VOUT) or VOUT below the open threshold
let lost = 0
if lost_ok
  if dr_b lt 0.5*voe
    let lost = 1
  end
  if voe lt 0.9
    let lost = 1
  end
end
set fig_name = load_lost
let fig_val = lost
let fig_ok = lost_ok
.include lib/figure.spice
* the switch's closings and openings over the run proper, and the output over its whole cycles
let cy_v = v(VLOAD)
let cy_hi = 0.6*v(VOUT)
let cy_lo = 0.4*v(VOUT)
let cy_p = v(VLOAD)*v(VLOAD)
let cy_t1 = 0
let cy_t2 = 4e-6
.include lib/cycles.spice
set fig_name = n_close
let fig_val = cy_nc
let fig_ok = cy_ok
.include lib/figure.spice
set fig_name = n_open
let fig_val = cy_no
let fig_ok = cy_ok
.include lib/figure.spice
set fig_name = cycling
let fig_val = cy_cycling
let fig_ok = cy_ok
.include lib/figure.spice
set fig_name = t_open_us
let fig_val = 1e6*cy_to1
let fig_ok = cy_ok and (cy_no ge 1)
if cy_ok
  set fig_word = none
end
.include lib/figure.spice
set fig_name = t_close_us
let fig_val = 1e6*cy_tc1
let fig_ok = cy_ok and (cy_nc ge 1)
if cy_ok
  set fig_word = none
end
.include lib/figure.spice
let pav = 1
if pce_ok
  let pav = ve*ve/(8*50)
end
let pce = 0
if pce_ok
  let pce = 100*dr_mean*dr_mean/rv/pav
end
set fig_name = pce_pct
if cy_ok and cy_cycling
  let fig_val = 0
  let fig_ok = 1
else
  if lost
    let fig_val = 0
    let fig_ok = lost_ok and cy_ok
  else
    let fig_val = pce
    let fig_ok = lost_ok and pce_ok and dr_settled and cy_ok
    if lost_ok and pce_ok and cy_ok
      set fig_word = unsettled
    end
  end
end
.include lib/figure.spice
set fig_name = pce_cycling_pct
let fig_val = 0
let fig_ok = 0
if cy_ok
  if cy_cycling
    let fig_val = 100*cy_mean/rv/pav
    let fig_ok = cy_mok and pce_ok
    if pce_ok
      set fig_word = no_whole_cycle
    end
  else
    set fig_word = none
  end
end
.include lib/figure.spice
* the lowest VLOAD while the switch is closed (GATE below half of VOUT) in the run proper: what
* the load sees before the detector opens; the word never_closed where it is never closed
let wn_t1 = 0
let wn_t2 = 4e-6
.include lib/window.spice
let wo_vals = v(VLOAD)
let wo_use = wn_use and (v(xcore.gate) lt 0.5*v(VOUT))
let wo_ok = wn_ok
let wo_sign = -1
.include lib/worst.spice
set fig_name = vload_closed_min
let fig_val = wo_pick
let fig_ok = wo_good
if wn_ok
  set fig_word = never_closed
end
.include lib/figure.spice
* input power at RF over the last 1 us (900 cycles)
let pin_v = v(RF)
let pin_i = @r.xant.rlm[i]
let pin_f = 900e6
let pin_t2 = 4e-6
let pin_n = 900
.include lib/pin.spice
.endc
.end
