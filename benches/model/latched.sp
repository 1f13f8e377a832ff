model: the Verilog-A model through the sense bench's procedure, into a current load
* model/robeh.va (build/model/robeh.osdi, copied into the run folder by benches/model.py) with the
* parameters of the blocks at this corner (params.spice: the .model card, pav_dbm and iload).
* As benches/sense.sp reads the transistors: the switch starts latched closed (the detector's
* state at 1), VOUT and VLOAD at vst; the three estimating passes of lib/settle.spice (2 us at
* 20 ps) set vst a few mV below the end state; the run proper lasts 4 us at 10 ps. The sense
* bench's second run for an unsettled end is left out: the model's clamp is a static I-V, with
* no slow bias node.
*   vl_model: the mean of VLOAD over the last 1 us, or the word unsettled when the means of its
*     first and last 100 ns differ by more than 1 mV (lib/drift.spice); model_settled says which.
*   model_load_lost: 1 when the chain has lost the load at the end (VOUT below the 0.9 V open
*     threshold, or the switch open: VLOAD below half of VOUT, both as means of the last 100 ns);
*     vl_model is then the mean of VLOAD over those 100 ns.
*   model_vout: the mean of VOUT over the last 1 us; model_va, model_rin_kohm, model_pin_uw: the
*     means of V_A, R_in and P_in over the last 1 us; model_s11_db: that of s11 over the last
*     100 ns (the sense bench's windows).
*   model_n_close, model_n_open, model_cycles: the switch's closings and openings in the run
*     proper, and 1 when it opens and closes again (lib/cycles.spice: VLOAD through 0.6 and
*     0.4 VOUT).
* A figure whose measure failed is printed as a word (lib/figure.spice).
.include ../lib/robeh_bench.spice
.include params.spice
.param vst = 0.95
Vpav PAV 0 {pav_dbm}
N1 PAV VOUT VLOAD VA ST RIN PIN S11 0 robeh
xload VLOAD 0 robeh_iload i={iload}
.ic v(VOUT)={vst} v(VLOAD)={vst} v(ST)=1
.save v(VOUT) v(VLOAD) v(VA) v(ST) v(RIN) v(PIN) v(S11)
.control
pre_osdi robeh.osdi
set num_threads=1
* as benches/sense.sp: each restart 10 mV below its estimate, a slow pass taken at the ratio 0.95
set settle_passes = 3
set settle_offset = 0.010
set settle_ratio_max = 0.95
.include ../lib/settle.spice
tran 10p 4u 0 10p
* the drift rule on VLOAD over the last 1 us
let dr_v = v(VLOAD)
let dr_t2 = 4e-6
.include ../lib/drift.spice
let mn_v = v(VOUT)
let mn_t1 = 3e-6
let mn_t2 = 4e-6
.include ../lib/mean.spice
set fig_name = model_vout
let fig_val = mn_val
let fig_ok = mn_ok
.include ../lib/figure.spice
let mn_v = v(VOUT)
let mn_t1 = 3.9e-6
let mn_t2 = 4e-6
.include ../lib/mean.spice
let voe = mn_val
let voe_ok = mn_ok
* a lost load: the switch open (VLOAD below half of VOUT) or VOUT below the open threshold
let lost = 0
let lost_ok = dr_ok and voe_ok
if lost_ok
  if dr_b lt 0.5*voe
    let lost = 1
  end
  if voe lt 0.9
    let lost = 1
  end
end
set fig_name = model_load_lost
let fig_val = lost
let fig_ok = lost_ok
.include ../lib/figure.spice
if lost
  set fig_name = model_settled
  let fig_val = 1
  let fig_ok = lost_ok
  .include ../lib/figure.spice
  set fig_name = vl_model
  let fig_val = dr_b
  let fig_ok = lost_ok
  .include ../lib/figure.spice
else
  set fig_name = model_settled
  let fig_val = dr_settled
  let fig_ok = lost_ok
  .include ../lib/figure.spice
  set fig_name = vl_model
  let fig_val = dr_mean
  let fig_ok = lost_ok and dr_settled
  if lost_ok
    set fig_word = unsettled
  end
  .include ../lib/figure.spice
end
* the switch's closings and openings over the run proper
let cy_v = v(VLOAD)
let cy_hi = 0.6*v(VOUT)
let cy_lo = 0.4*v(VOUT)
let cy_p = v(VLOAD)
let cy_t1 = 0
let cy_t2 = 4e-6
.include ../lib/cycles.spice
set fig_name = model_n_close
let fig_val = cy_nc
let fig_ok = cy_ok
.include ../lib/figure.spice
set fig_name = model_n_open
let fig_val = cy_no
let fig_ok = cy_ok
.include ../lib/figure.spice
set fig_name = model_cycles
let fig_val = cy_cycling
let fig_ok = cy_ok
.include ../lib/figure.spice
* the RF side, over the sense bench's windows
let mn_v = v(VA)
let mn_t1 = 3e-6
let mn_t2 = 4e-6
.include ../lib/mean.spice
set fig_name = model_va
let fig_val = mn_val
let fig_ok = mn_ok
.include ../lib/figure.spice
let mn_v = v(RIN)
let mn_t1 = 3e-6
let mn_t2 = 4e-6
.include ../lib/mean.spice
set fig_name = model_rin_kohm
let fig_val = mn_val
let fig_ok = mn_ok
.include ../lib/figure.spice
let mn_v = v(PIN)
let mn_t1 = 3e-6
let mn_t2 = 4e-6
.include ../lib/mean.spice
set fig_name = model_pin_uw
let fig_val = mn_val
let fig_ok = mn_ok
.include ../lib/figure.spice
let mn_v = v(S11)
let mn_t1 = 3.9e-6
let mn_t2 = 4e-6
.include ../lib/mean.spice
set fig_name = model_s11_db
let fig_val = mn_val
let fig_ok = mn_ok
.include ../lib/figure.spice
.endc
.end
