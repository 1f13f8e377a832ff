pce: the chain at {pav_dbm} dBm into {rload} ohm behind the switch with C_L = 1 pF
* As sense, with the resistive load: latched closed, started just below the end state by the
* shared estimating passes (lib/settle.spice), run proper 4 us.
* pce_pct = V^2/R/P_av of the mean of the last 1 us, or the word unsettled when the means of its
* first and last 100 ns differ by more than 1 mV (lib/drift.spice). P_av = V_ant^2/(8 R_ant).
* When the chain has lost the load at the end (VOUT below the 0.9 V open threshold, where the
* detector must open the switch, or the switch already open: VLOAD below half of VOUT, both as
* means of the last 100 ns), no DC output can be held: load_lost = 1 and pce_pct is 0.
* p_in_uw, v_a, r_in_kohm: the power into the core at RF, the amplitude of v(RF)'s fundamental
* and V_A^2/(2 P_in), over the last 1 us (900 cycles; lib/pin.spice).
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
.save v(VOUT) v(VLOAD) v(ENV) v(RV) v(RF) @r.xant.rlm[i]
.control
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
let pce = 0
if pce_ok
  let pav = ve*ve/(8*50)
  let pce = 100*dr_mean*dr_mean/rv/pav
end
set fig_name = pce_pct
if lost
  let fig_val = 0
  let fig_ok = lost_ok
else
  let fig_val = pce
  let fig_ok = lost_ok and pce_ok and dr_settled
  if lost_ok and pce_ok
    set fig_word = unsettled
  end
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
