model: the Verilog-A model's envelope transient from empty into a current load
* model/robeh.va (build/model/robeh.osdi, copied into the run folder by benches/model.py) with the
* parameters of the blocks at this corner (params.spice: the .model card, pav_dbm and iload;
* ctl.spice: the run's length t_end and the open threshold v_open_v as control vectors). Every
* node starts at 0 V (uic); the available power is on from t = 0. iload behind the switch with
* C_L = 1 pF (robeh_iload). An envelope run: 10 ns steps at most. The model bench takes from it
* the VOUT at which the RF node's block is refitted, and the sweep bench its figures; the row
* model_agreement reads the latched run (benches/model/latched.sp) instead.
* Figures:
*   vl_model: the mean of VLOAD over the last 10 us; when the chain has lost the load at the end
*     (VOUT below the open threshold v_open, or the switch open: VLOAD below half of VOUT, both as
*     means of the last 100 ns), the mean of VLOAD over the last 100 ns, as the sense bench has
*     it; when the switch cycles (model_cycles: closed more than once, and again within the last
*     40 us) the load is lost too, and vl_model is the mean over the last 10 us, what the load
*     gets on average; model_load_lost says whether the load was lost;
*   model_settled: 1 when the means of the last two 10 us windows differ by at most 1 mV;
*   model_vout, model_va, model_rin_kohm, model_pin_uw, model_s11_db: means of the last 10 us;
*   model_n_close: closings of the switch (lib/closings.spice); model_v_close_first: VOUT where
*     the detector's state first passes 0.5.
.include ../lib/robeh_bench.spice
.include params.spice
Vpav PAV 0 {pav_dbm}
N1 PAV VOUT VLOAD VA ST RIN PIN S11 0 robeh
xload VLOAD 0 robeh_iload i={iload}
.include ../lib/closings.spice
.ic v(VOUT)=0 v(VLOAD)=0 v(ST)=0
.save v(VOUT) v(VLOAD) v(VA) v(ST) v(RIN) v(PIN) v(S11) v(CNT) v(PAV)
.control
pre_osdi robeh.osdi
set num_threads=1
.include ctl.spice
tran 10n $&t_end 0 10n uic
let te = time[length(time)-1]
* the last two 10 us windows
let mn_v = v(VLOAD)
let mn_t1 = te - 10e-6
let mn_t2 = te
.include ../lib/mean.spice
let vl_a = mn_val
let ok = mn_ok
let mn_v = v(VLOAD)
let mn_t1 = te - 20e-6
let mn_t2 = te - 10e-6
.include ../lib/mean.spice
let vl_b = mn_val
let ok = ok and mn_ok
let mn_v = v(VLOAD)
let mn_t1 = te - 0.1e-6
let mn_t2 = te
.include ../lib/mean.spice
let vl_e = mn_val
let ok = ok and mn_ok
let mn_v = v(VOUT)
let mn_t1 = te - 0.1e-6
let mn_t2 = te
.include ../lib/mean.spice
let vo_e = mn_val
let ok = ok and mn_ok
* the switch cycles: it closed again within the last 40 us, after a first closing
let mn_v = v(CNT)
let mn_t1 = te - 40e-6
let mn_t2 = te - 40e-6
.include ../lib/mean.spice
let n_40 = mn_val
let ok = ok and mn_ok
let n_end = v(CNT)[length(time)-1]
let cycles = (n_end gt 1.5) and (n_end - n_40 gt 0.5)
let lost = 0
if ok
  if vl_e lt 0.5*vo_e
    let lost = 1
  end
  if vo_e lt v_open_v
    let lost = 1
  end
  if cycles
    let lost = 1
  end
end
set fig_name = model_load_lost
let fig_val = lost
let fig_ok = ok
.include ../lib/figure.spice
set fig_name = model_cycles
let fig_val = cycles
let fig_ok = ok
.include ../lib/figure.spice
let settled = abs(vl_a - vl_b) le 1e-3
set fig_name = model_settled
let fig_val = settled
let fig_ok = ok
.include ../lib/figure.spice
set fig_name = vl_model
if cycles
  let fig_val = vl_a
  let fig_ok = ok
else
  if lost
    let fig_val = vl_e
    let fig_ok = ok
  else
    let fig_val = vl_a
    let fig_ok = ok and settled
    set fig_word = unsettled
  end
end
.include ../lib/figure.spice
let mn_v = v(VOUT)
let mn_t1 = te - 10e-6
let mn_t2 = te
.include ../lib/mean.spice
set fig_name = model_vout
let fig_val = mn_val
let fig_ok = mn_ok
.include ../lib/figure.spice
let mn_v = v(VA)
let mn_t1 = te - 10e-6
let mn_t2 = te
.include ../lib/mean.spice
set fig_name = model_va
let fig_val = mn_val
let fig_ok = mn_ok
.include ../lib/figure.spice
let mn_v = v(RIN)
let mn_t1 = te - 10e-6
let mn_t2 = te
.include ../lib/mean.spice
set fig_name = model_rin_kohm
let fig_val = mn_val
let fig_ok = mn_ok
.include ../lib/figure.spice
let mn_v = v(PIN)
let mn_t1 = te - 10e-6
let mn_t2 = te
.include ../lib/mean.spice
set fig_name = model_pin_uw
let fig_val = mn_val
let fig_ok = mn_ok
.include ../lib/figure.spice
let mn_v = v(S11)
let mn_t1 = te - 10e-6
let mn_t2 = te
.include ../lib/mean.spice
set fig_name = model_s11_db
let fig_val = mn_val
let fig_ok = mn_ok
.include ../lib/figure.spice
set fig_name = model_n_close
let fig_val = v(CNT)[length(time)-1]
let fig_ok = 1
.include ../lib/figure.spice
let cr_x = v(VOUT)
let cr_a = v(ST)
let cr_b = 0.5 + 0*v(ST)
let cr_dir = 1
let cr_t1 = 0
let cr_t2 = te
let cr_lead = 0
.include ../lib/cross.spice
set fig_name = model_v_close_first
let fig_val = cr_val
let fig_ok = cr_ok
set fig_word = never
.include ../lib/figure.spice
.endc
.end
