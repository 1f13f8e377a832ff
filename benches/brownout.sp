brownout: the chain at {pav_dbm} dBm into {iload} A, RF off for 40 us, then on again
* Two passes, so that the 40 us without RF need not be stepped at the RF's 25 ps:
* 1. RF off (rf = 0) from the closed, loaded state with VOUT at 1.2 V, 40 us at up to 5 ns a step:
*    the load empties the store, the switch opens and VOUT sinks on the IP's own current.
*    vout_low: VOUT at 40 us; vsg_off: VOUT - GATE at 40 us (the keeper must hold the switch
*    open; the thresh bench judges it on every ramp).
* 2. RF on (rf = 1) for 15 us at a 25 ps step, from the state that pass 1 ended in: VOUT, VLOAD,
*    GATE and the multiplier's stage nodes are carried over by .ic; the operating point then sets
*    the detector's and the clamp's inner nodes from them (neither holds a one-shot or a latch,
*    so their state follows from those nodes).
*    t_up_after_us: the time after the RF's return at which VLOAD rises above 0.9 V for the last
*    time (1000 if it ends below 0.9 V); n_close: the closings in pass 2.
* Values by lib/mean.spice; a pass 1 that stopped short carries nothing over, and then every
* figure of pass 2 is a word (lib/figure.spice), as is one whose measure failed.
.include lib/robeh_bench.spice
.include ../cells/robeh_core.spice
.param rf = 0
.param vst = 1.2 vl0 = 1.2 vg0 = 0
.param vn1 = 0.2 vn2 = 0.4 vn3 = 0.6 vn4 = 0.8 vn5 = 1.0
Venv ENV 0 {rf*vant(pav_dbm)}
xant ANT RF ENV SRC 0 robeh_antenna
xcore RF VOUT VLOAD VREF 0 robeh_core
xref VREF 0 robeh_vref
xload VLOAD 0 robeh_iload i={iload}
.include lib/closings.spice
.ic v(VOUT)={vst} v(VLOAD)={vl0} v(xcore.gate)={vg0}
+ v(xcore.xmult.n1)={vn1} v(xcore.xmult.n2)={vn2} v(xcore.xmult.n3)={vn3}
+ v(xcore.xmult.n4)={vn4} v(xcore.xmult.n5)={vn5}
.options reltol=1e-3 abstol=1e-12 vntol=1e-6
.save v(VOUT) v(VLOAD) v(CNT) v(xcore.gate) v(xcore.xmult.n1) v(xcore.xmult.n2)
+ v(xcore.xmult.n3) v(xcore.xmult.n4) v(xcore.xmult.n5)
.control
* one thread a run, so that a run repeats to the last digit
set num_threads=1
* pass 1: RF off
tran 1n 40u 0 5n
let p1_ok = 1
let mn_v = v(VOUT)
let mn_t1 = 40e-6
let mn_t2 = 40e-6
.include lib/mean.spice
let vlow = mn_val
let p1_ok = p1_ok and mn_ok
let mn_v = v(VLOAD)
let mn_t1 = 40e-6
let mn_t2 = 40e-6
.include lib/mean.spice
let vll = mn_val
let p1_ok = p1_ok and mn_ok
let mn_v = v(xcore.gate)
let mn_t1 = 40e-6
let mn_t2 = 40e-6
.include lib/mean.spice
let vgl = mn_val
let p1_ok = p1_ok and mn_ok
let m = vector(5)
let m_k = 0
while m_k lt 5
  if m_k eq 0
    let mn_v = v(xcore.xmult.n1)
  end
  if m_k eq 1
    let mn_v = v(xcore.xmult.n2)
  end
  if m_k eq 2
    let mn_v = v(xcore.xmult.n3)
  end
  if m_k eq 3
    let mn_v = v(xcore.xmult.n4)
  end
  if m_k eq 4
    let mn_v = v(xcore.xmult.n5)
  end
  let mn_t1 = 40e-6
  let mn_t2 = 40e-6
  .include lib/mean.spice
  let m[m_k] = mn_val
  let p1_ok = p1_ok and mn_ok
  let m_k = m_k + 1
end
let m1 = m[0]
let m2 = m[1]
let m3 = m[2]
let m4 = m[3]
let m5 = m[4]
set fig_name = vout_low
let fig_val = vlow
let fig_ok = p1_ok
.include lib/figure.spice
set fig_name = vsg_off
let fig_val = vlow - vgl
let fig_ok = p1_ok
.include lib/figure.spice
* vectors stay with their run's plot: the flag crosses to pass 2 as a variable
set p1_flag = $&p1_ok
if p1_ok
  alterparam rf = 1
  alterparam vst = $&vlow
  alterparam vl0 = $&vll
  alterparam vg0 = $&vgl
  alterparam vn1 = $&m1
  alterparam vn2 = $&m2
  alterparam vn3 = $&m3
  alterparam vn4 = $&m4
  alterparam vn5 = $&m5
  reset
  * pass 2: RF on again
  tran 25p 15u 0 25p
end
let p1_ok = $p1_flag
let mn_v = v(VLOAD)
let mn_t1 = 14.9e-6
let mn_t2 = 15e-6
.include lib/mean.spice
let vend = mn_val
let p2_ok = p1_ok and mn_ok
let mn_v = v(CNT)
let mn_t1 = 15e-6
let mn_t2 = 15e-6
.include lib/mean.spice
set fig_name = n_close
let fig_val = floor(mn_val + 0.5)
let fig_ok = p2_ok and mn_ok
.include lib/figure.spice
set fig_name = vload_end
let fig_val = vend
let fig_ok = p2_ok
.include lib/figure.spice
* the last rise through 0.9 V; none when VLOAD ends below it (1000)
let tup_us = 1000
let tup_ok = p2_ok
if p2_ok and (vend ge 0.9)
  let tup = 1e99
  meas tran tup when v(VLOAD)=0.9 rise=last
  let tup_ok = (tup ge 0) and (tup le 15e-6)
  let tup_us = tup*1e6
end
set fig_name = t_up_after_us
let fig_val = tup_us
let fig_ok = tup_ok
.include lib/figure.spice
.endc
.end
