* settle: the estimating passes shared by the steady-state benches (sense, pce), inside their
* .control block. The deck defines .param vst (the start of VOUT, in the .ic of VOUT and of the
* multiplier's stage nodes). Each 2 us pass, at a 20 ps step, estimates the end state of VOUT by
* Aitken's extrapolation of three 100 ns means and restarts 8 mV below it (never below 0.92 V,
* never above 1.6 V), so the run proper (at 10 ps, whose end state lies about 5 mV below the
* 20 ps one) starts a few mV below its end state.
* two estimating passes of 2 us, each restarted from its own estimate (means by lib/mean.spice)
repeat 2
  tran 20p 2u 0 20p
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
    let vnext = vinf - 0.008
    if vnext < 0.92
      let vnext = 0.92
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
