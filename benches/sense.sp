sense: the chain at {pav_dbm} dBm into {iload} A behind the switch with C_L = 1 pF
* The switch starts latched closed with VOUT below the end state and above the 0.9 V open
* threshold. Three 2 us passes at a 20 ps step estimate the end state (lib/settle.spice); the run
* proper starts 10 mV below the third estimate (never below 0.92 V) and lasts 4 us at 10 ps;
* where it ends unsettled with the load held, it runs once more from its last 100 ns, and the
* figures are that second run's.
* vload: the mean of the last 1 us, or the word unsettled when the means of its first and last
* 100 ns differ by more than 1 mV (lib/drift.spice); settled = 1 or 0 says which.
* When the chain has lost the load at the end (VOUT below the 0.9 V open threshold, where the
* detector must open the switch, or the switch already open: VLOAD below half of VOUT, both as
* means of the last 100 ns), load_lost = 1 and vload is the mean of VLOAD over those 100 ns.
* s11_db: the fundamental of the reflected wave b = v(ANT) - v(SRC)/2 over the last 100 ns
* (90 cycles), against the incident wave v(SRC)/2.
* p_in_uw, v_a, r_in_kohm: the power into the core at RF (v(RF) times the current through the
* inductor's series resistor), the amplitude of v(RF)'s fundamental and V_A^2/(2 P_in), over the
* last 1 us (900 cycles; lib/pin.spice).
* vload_closed_min: the lowest VLOAD in the run proper while the switch is closed (GATE below
* half of VOUT), what the load sees before the detector opens (the word never_closed where it
* is never closed; lib/window.spice, lib/worst.spice).
* A figure whose measure failed is printed as a word (lib/figure.spice).
.include lib/robeh_bench.spice
.include ../cells/robeh_core.spice
.param vst = 0.95
Venv ENV 0 {vant(pav_dbm)}
xant ANT RF ENV SRC 0 robeh_antenna
xcore RF VOUT VLOAD VREF 0 robeh_core
xref VREF 0 robeh_vref
xload VLOAD 0 robeh_iload i={iload}
.ic v(VOUT)={vst} v(VLOAD)={vst} v(xcore.gate)=0
+ v(xcore.xmult.n1)={vst/6} v(xcore.xmult.n2)={2*vst/6} v(xcore.xmult.n3)={3*vst/6}
+ v(xcore.xmult.n4)={4*vst/6} v(xcore.xmult.n5)={5*vst/6}
Bbc BC 0 V = (v(ANT)-0.5*v(SRC))*cos(2*3.141592653589793*f_rf*time)
Bbs BS 0 V = (v(ANT)-0.5*v(SRC))*sin(2*3.141592653589793*f_rf*time)
.options reltol=1e-3 abstol=1e-12 vntol=1e-6
.save v(VOUT) v(VLOAD) v(BC) v(BS) v(ENV) v(RF) v(xcore.gate) @r.xant.rlm[i]
.control
* one thread a run, so that a run repeats to the last digit
set num_threads=1
* three estimating passes, each restart 10 mV below its estimate (the 10 ps end state lies 5 to
* 10 mV below the 20 ps one); a slow pass is extrapolated at the step ratio 0.95
set settle_passes = 3
set settle_offset = 0.010
set settle_ratio_max = 0.95
.include lib/settle.spice
tran 10p 4u 0 10p
* the drift rule on VLOAD over the last 1 us
let dr_v = v(VLOAD)
let dr_t2 = 4e-6
.include lib/drift.spice
* unsettled with the load held: once more from the last 100 ns, every inner node then at its
* operating point for that VOUT (the clamp's bias settles over tens of us from a start off it)
let rp_again = 0
let rp_vend = v(VOUT)[length(v(VOUT))-1]
if dr_ok
  if dr_settled lt 0.5
    if dr_b ge 0.5*rp_vend
      if dr_b ge 0.9
        let rp_again = 1
      end
    end
  end
end
if rp_again
  echo "run proper unsettled: once more from VOUT = $&dr_b"
  alterparam vst = $&dr_b
  reset
  tran 10p 4u 0 10p
  let dr_v = v(VLOAD)
  let dr_t2 = 4e-6
  .include lib/drift.spice
end
let mn_v = v(VOUT)
let mn_t1 = 3e-6
let mn_t2 = 4e-6
.include lib/mean.spice
set fig_name = vout
let fig_val = mn_val
let fig_ok = mn_ok
.include lib/figure.spice
let mn_v = v(VOUT)
let mn_t1 = 3.9e-6
let mn_t2 = 4e-6
.include lib/mean.spice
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
set fig_name = load_lost
let fig_val = lost
let fig_ok = lost_ok
.include lib/figure.spice
if lost
  set fig_name = settled
  let fig_val = 1
  let fig_ok = lost_ok
  .include lib/figure.spice
  set fig_name = vload
  let fig_val = dr_b
  let fig_ok = lost_ok
  .include lib/figure.spice
else
  set fig_name = settled
  let fig_val = dr_settled
  let fig_ok = lost_ok
  .include lib/figure.spice
  set fig_name = vload
  let fig_val = dr_mean
  let fig_ok = lost_ok and dr_settled
  if lost_ok
    set fig_word = unsettled
  end
  .include lib/figure.spice
end
* s11 from the fundamental of b over the last 100 ns: |b| = 2 sqrt(mean(BC)^2 + mean(BS)^2)
let mn_v = v(BC)
let mn_t1 = 3.9e-6
let mn_t2 = 4e-6
.include lib/mean.spice
let bc = mn_val
let s11_ok = mn_ok
let mn_v = v(BS)
let mn_t1 = 3.9e-6
let mn_t2 = 4e-6
.include lib/mean.spice
let bs = mn_val
let s11_ok = s11_ok and mn_ok
let mn_v = v(ENV)
let mn_t1 = 3.9e-6
let mn_t2 = 4e-6
.include lib/mean.spice
let ve = mn_val
let s11_ok = s11_ok and mn_ok and (ve gt 0)
let s11 = 0
if s11_ok
  let s11 = 20*log10(2*sqrt(bc*bc + bs*bs)/(0.5*ve))
end
set fig_name = s11_db
let fig_val = s11
let fig_ok = s11_ok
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
