* thresh: detector thresholds and keep-off on a slowly ramped output
* robeh_det, robeh_switch, robeh_clamp and robeh_store on VOUT, 1 uA behind the switch. VOUT is fed
* from a ramp 0 -> 1.4 -> 0.3 -> 1.4 -> 0.6 V at 1 V/ms through rsrc, standing in for the
* multiplier's output resistance. The store belongs on VOUT: without it the switch's closing
* would charge C_L straight through rsrc and pull VOUT down through the open threshold.
* Figures (lib/cross.spice, lib/window.spice, lib/worst.spice):
*   v_close: VOUT 2 us before VLOAD first rises through VOUT/2 after 0.5 ms (VOUT rising,
*     0.5-1.4 ms); v_open: VOUT 2 us before VLOAD first falls through VOUT/2 after the peak
*     (VOUT falling, 1.4-2.5 ms). Read 2 us early (2 mV of ramp): in the crossing itself VOUT is
*     in the dip that the switch makes, C_L charged from the store (50 mV at VLOAD = VOUT/2) or
*     the load let go;
*   v_hyst = v_close - v_open; vsg_up, vsg_brown, vsg_end: the largest VOUT - GATE on each
*     stretch with VOUT below 0.85 V; vsg_dead: the largest of the three;
*   n_close: the switch's closings over the run, 2 when it closes once on each rise; more is a
*     detector that chatters at its threshold.
.include lib/robeh_bench.spice
.include ../cells/robeh_det.spice
.include ../cells/robeh_switch.spice
.include ../cells/robeh_clamp.spice
.include ../cells/robeh_store.spice

* source resistance: the multiplier's output resistance near the close threshold at -14 dBm,
* N n phi_t/(I_S + I_L) = 6 x 38 mV/(about 2 uA) with the kit's diode at typ, about 100 kohm
* (the -14 dBm source of clampstep.sp); 215 kohm at 1.07 uA
.param rsrc = 100k
* 0 -> 1.4 V (0 to 1.4 ms), -> 0.3 V (2.5 ms), -> 1.4 V (3.6 ms), -> 0.6 V (4.4 ms)
Vramp VSRC 0 PWL(0 0 1.4m 1.4 2.5m 0.3 3.6m 1.4 4.4m 0.6)
Rsrc VSRC VOUT {rsrc}
xstore VOUT 0 robeh_store
xref VREF 0 robeh_vref
xdet VOUT VREF GATE 0 robeh_det
xsw VOUT GATE VLOAD robeh_switch
xclamp VOUT 0 robeh_clamp

* 1 uA with C_L = 1 pF; the sink goes to zero at VLOAD = 0 V (an ideal sink behind the open switch
* would drive VLOAD to minus kilovolts and pull GATE down through the switch's gate-drain capacitance)
xload VLOAD 0 robeh_iload i=1u
.save v(VOUT) v(GATE) v(VLOAD)
.control
* one thread a run, so that a run repeats to the last digit
set num_threads=1
* all nodes start at 0 V with VOUT (no operating point: the divider's model can find a false one)
tran 1u 4.4m uic
* first closing after 0.5 ms (VOUT = 0.5 V, far below it), on the rise to 1.4 V
let cr_x = v(VOUT)
let cr_a = v(VLOAD)
let cr_b = 0.5*v(VOUT)
let cr_dir = 1
let cr_t1 = 0.5e-3
let cr_t2 = 1.4e-3
let cr_lead = 2e-6
.include lib/cross.spice
let vcl = cr_val
let vcl_ok = cr_ok
set fig_name = v_close
let fig_val = vcl
let fig_ok = vcl_ok
.include lib/figure.spice
* first opening after the peak at 1.4 ms, on the fall to 0.3 V
let cr_x = v(VOUT)
let cr_a = v(VLOAD)
let cr_b = 0.5*v(VOUT)
let cr_dir = -1
let cr_t1 = 1.4e-3
let cr_t2 = 2.5e-3
let cr_lead = 2e-6
.include lib/cross.spice
let vop = cr_val
let vop_ok = cr_ok
set fig_name = v_open
let fig_val = vop
let fig_ok = vop_ok
.include lib/figure.spice
set fig_name = v_hyst
let fig_val = vcl - vop
let fig_ok = vcl_ok and vop_ok
.include lib/figure.spice
* VOUT < 0.85 V: 0 to 0.85 ms, 1.95 to 3.05 ms (down to 0.3 V and up again), 4.15 to 4.4 ms
let vsg = v(VOUT) - v(GATE)
let vsg_all = vector(3)
let vsg_oks = vector(3)
let vsg_k = 0
while vsg_k lt 3
  if vsg_k eq 0
    let wn_t1 = 0
    let wn_t2 = 0.85e-3
    set fig_name = vsg_up
  end
  if vsg_k eq 1
    let wn_t1 = 1.95e-3
    let wn_t2 = 3.05e-3
    set fig_name = vsg_brown
  end
  if vsg_k eq 2
    let wn_t1 = 4.15e-3
    let wn_t2 = 4.4e-3
    set fig_name = vsg_end
  end
  .include lib/window.spice
  let wo_vals = vsg
  let wo_use = wn_use
  let wo_ok = wn_ok
  let wo_sign = 1
  .include lib/worst.spice
  let vsg_all[vsg_k] = wo_pick
  let vsg_oks[vsg_k] = wo_good
  let fig_val = wo_pick
  let fig_ok = wo_good
  .include lib/figure.spice
  let vsg_k = vsg_k + 1
end
let wo_vals = vsg_all
let wo_use = 1 + 0*vsg_all
let wo_ok = vecmin(vsg_oks)
let wo_sign = 1
.include lib/worst.spice
set fig_name = vsg_dead
let fig_val = wo_pick
let fig_ok = wo_good
.include lib/figure.spice
* closings over the run: rising edges of "VLOAD above VOUT/2 and above 0.2 V", counted point by
* point over the simulator's own time points (the 1 us output step is too coarse for the
* low-pass counter of lib/closings.spice, which undercounts here)
let cl_on = (v(VLOAD) gt 0.5*v(VOUT)) * (v(VLOAD) gt 0.2)
let cl_n = length(cl_on)
let cl_rise = (cl_on[1,cl_n-1] - cl_on[0,cl_n-2]) gt 0.5
set fig_name = n_close
let fig_val = mean(cl_rise)*length(cl_rise)
let fig_ok = 1
.include lib/figure.spice
* Waveforms for the datasheet's curves (doc/datasheet_plots.py reads them): VOUT, VLOAD and GATE
* interpolated onto 2201 equal steps (2 us) over the ramp, written as thresh_wave.txt into the run
* folder (about 160 kB). After every measure, in a plot of its own; no figure is printed.
set wplot = $curplot
let wv_out = v(VOUT)
let wv_load = v(VLOAD)
let wv_gate = v(GATE)
let wv_t = vector(2201)*(time[length(time)-1]/2200)
setplot new
let time = {$wplot}.wv_t
setscale time
let vout = interpolate({$wplot}.wv_out)
let vload = interpolate({$wplot}.wv_load)
let gate = interpolate({$wplot}.wv_gate)
set wr_singlescale
set wr_vecnames
wrdata thresh_wave.txt vout vload gate
setplot $wplot
.endc
.end
