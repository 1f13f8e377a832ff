* detramp: detector keep-off and closings on fast ramps of an output driven through 30 kohm
* robeh_det, robeh_switch, robeh_clamp and the 10 pF store, every node from 0 V (uic). VOUT is
* driven through 30 kohm from a source at the start-up's rate, 0.3 V/us: 0 -> 1.3 V (0 to
* 4.33 us), hold to 12 us, -> 0.3 V (15.33 us), -> 1.3 V at once (18.67 us, a fast brown-out
* return), hold to 24 us. 30 kohm lies in the range of the chain's output resistance near 1 V
* (tens of kohm), so the charge that the detector and the switch draw when they change state
* shows on VOUT as it would on the chain; with the store it delays VOUT by about 0.3 us behind
* the source. The slow ramps are thresh's.
* Figures: vsg_dead_fast = max(VOUT - GATE) while VOUT < 0.85 V on the ramp up from 0 V and on the
* return, the latter from 1 us after VOUT falls through the 0.90 V open threshold (the detector's
* delay budget: before then the switch may still be closed by design) to VOUT = 0.85 V rising,
* each window from VOUT's own crossings;
* v_close_fast = VOUT where VLOAD first crosses VOUT/2 rising; n_close_fast = number of closings
* over the run, 2 when the switch closes once a pass; n_close_first = closings up to 12 us (the
* first pass and its hold), 1 when it closes once. A closing is VLOAD rising through
* 0.6 VOUT + 0.2 V, an opening VLOAD falling through 0.4 VOUT + 0.1 V (lib/cycles.spice: the
* band keeps a slow or ringing edge from counting twice; the offsets keep an output near 0 V from
* counting as a supply).
.include lib/robeh_bench.spice
.include ../cells/robeh_det.spice
.include ../cells/robeh_switch.spice
.include ../cells/robeh_clamp.spice
.include ../cells/robeh_store.spice

Vsrc VS 0 PWL(0 0 4.3333u 1.3 12u 1.3 15.3333u 0.3 18.6667u 1.3 24u 1.3)
Rsrc VS VOUT 30k
xstore VOUT 0 robeh_store
Vref vr 0 {vref}
Rref vr VREF 10k
xdet VOUT VREF GATE 0 robeh_det
xsw VOUT GATE VLOAD robeh_switch
xclamp VOUT 0 robeh_clamp
xload VLOAD 0 robeh_iload i=1u

Ehalf vhalf 0 VOUT 0 0.5
Esg vsg 0 VOUT GATE 1
.save v(VOUT) v(GATE) v(VLOAD) v(vhalf) v(vsg)
.control
* one thread a run, so that a run repeats to the last digit
set num_threads=1
* all nodes start at 0 V with VOUT (no operating point: the divider's model can find a false one)
tran 2n 24u 0 10n uic
* VOUT < 0.85 V: from 0 to its first rise through 0.85 V; from 1 us after its fall through 0.90 V
* to its next rise through 0.85 V (the source crosses these levels, so VOUT does)
meas tran t85a when v(VOUT)=0.85 rise=1
meas tran t90f when v(VOUT)=0.9 fall=1 td=12u
meas tran t85b when v(VOUT)=0.85 rise=1 td=15.3333u
let t_ret = t90f + 1u
meas tran vsg_up max v(vsg) from=0 to=$&t85a
meas tran vsg_ret max v(vsg) from=$&t_ret to=$&t85b
let vsg_dead_fast = vsg_up
if vsg_ret > vsg_up
  let vsg_dead_fast = vsg_ret
end
echo "vsg_dead_fast = $&vsg_dead_fast"
* closings over the whole run, and in the first rising pass and its hold alone
let cy_v = v(VLOAD)
let cy_hi = 0.6*v(VOUT) + 0.2
let cy_lo = 0.4*v(VOUT) + 0.1
let cy_p = v(VLOAD)
let cy_t1 = 0
let cy_t2 = 24e-6
.include lib/cycles.spice
set fig_name = n_close_fast
let fig_val = cy_nc
let fig_ok = cy_ok
.include lib/figure.spice
let nend = cy_nc
let cy_v = v(VLOAD)
let cy_hi = 0.6*v(VOUT) + 0.2
let cy_lo = 0.4*v(VOUT) + 0.1
let cy_p = v(VLOAD)
let cy_t1 = 0
let cy_t2 = 12e-6
.include lib/cycles.spice
set fig_name = n_close_first
let fig_val = cy_nc
let fig_ok = cy_ok
.include lib/figure.spice
* the first closing's VOUT, measured only if the switch closed at all
if nend > 0.5
  meas tran v_close_fast find v(VOUT) when v(VLOAD)=v(vhalf) rise=1
  echo "v_close_fast = $&v_close_fast"
else
  echo "v_close_fast = 0"
end
.endc
.end
