* settle: the estimating passes shared by the steady-state benches (sense, pce), inside their
* .control block. The deck defines .param vst (the start of VOUT, in the .ic of VOUT and of the
* multiplier's stage nodes). Each 2 us pass, at a 20 ps step, estimates the end state of VOUT by
* Aitken's extrapolation of three 100 ns means and restarts 8 mV below it (never below the floor,
* never above 1.6 V), so the run proper (at 10 ps, whose end state lies some 5 to 10 mV below
* the 20 ps one) starts a few mV below its end state. The floor is the variable settle_floor where
* the deck sets it (set settle_floor = 0.3: a run with no switch, whose end state may lie below
* the open threshold), else 0.92 V; the passes are the variable settle_passes where set, else 2, at the step
* settle_step where set, else 20 ps; each restart lies settle_offset below the estimate where set,
* else 8 mV.
if $?settle_passes
  let st_n = $settle_passes
else
  let st_n = 2
end
if $?settle_step
else
  set settle_step = 20p
end
* the estimating passes of 2 us, each restarted from its own estimate (means by lib/mean.spice)
repeat $&st_n
  tran $settle_step 2u 0 $settle_step
  let mn_v = v(VOUT)
  let mn_t1 = 0.4e-6
  let mn_t2 = 0.5e-6
  .include mean.spice
  let w1 = mn_val
  let w_ok = mn_ok
  let mn_v = v(VOUT)
  let mn_t1 = 1.1e-6
  let mn_t2 = 1.2e-6
  .include mean.spice
  let w2 = mn_val
  let w_ok = w_ok and mn_ok
  let mn_v = v(VOUT)
  let mn_t1 = 1.8e-6
  let mn_t2 = 1.9e-6
  .include mean.spice
  let w3 = mn_val
  let w_ok = w_ok and mn_ok
  * a pass that stopped short estimates nothing: the next run keeps its start
  if w_ok
    let d1 = w2 - w1
    let d2 = w3 - w2
    let vinf = w3
    if abs(d2 - d1) > 1e-6
      if abs(d2) < abs(d1)
        let vinf = w3 - d2*d2/(d2 - d1)
      end
    end
    * where the deck sets settle_ratio_max, a decay slower than that ratio a step is taken at it
    * (near the end state the means' ripple makes d2/d1 near 1 and the extrapolation run away)
    if $?settle_ratio_max
      let st_r = $settle_ratio_max
      if (d1*d2 gt 0) and (abs(d2) ge st_r*abs(d1))
        let vinf = w3 + d2*st_r/(1 - st_r)
      end
    end
    let st_off = 0.008
    if $?settle_offset
      let st_off = $settle_offset
    end
    let vnext = vinf - st_off
    let st_lo = 0.92
    if $?settle_floor
      let st_lo = $settle_floor
    end
    if vnext < st_lo
      let vnext = st_lo
    end
    if vnext > 1.6
      let vnext = 1.6
    end
    echo "end state estimate = $&vinf, next start = $&vnext"
    alterparam vst = $&vnext
  else
    echo "end state estimate: the pass stopped short, the start is kept"
  end
  reset
end
