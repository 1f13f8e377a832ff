rect: the rectifier alone, multiplier and match behind the antenna and inductor into a DC sink
* Run by benches/rect.py with the kit's header and the cells' netlist (the multiplier and the
* match as drawn and extracted). params.spice gives pav_dbm, isink (the load current plus the
* IP's own current at the corner) and vst (the start of VOUT). No detector, clamp or switch: the
* figure is the rectifier's own output, steady at every corner, also where the chain would lose
* the load.
* As sense, with three 2 us estimating passes (lib/settle.spice, floor 0.3 V), then 4 us at 10 ps
* from the estimate. The passes run at 10 ps too, so the run starts on the estimate itself (sense
* starts 8 mV below it, since its 20 ps passes end a few mV above the 10 ps run): at slow_cold the
* diodes' conduction pulses are about 60 ps wide, and the output settles in several us. A pass
* whose decay is slower than 0.95 a step is extrapolated at that ratio.
* Figures: vout_rect: the mean of VOUT over the last 1 us, or the word unsettled when its first
* and last 100 ns differ by more than 1 mV (lib/drift.spice); p_in_uw, v_a, r_in_kohm at RF over
* the last 1 us (lib/pin.spice); rf_g_us, rf_c_ff: the admittance into RF (match and multiplier)
* at the fundamental over the same window (lib/yin.spice, with rf_va and rf_p_uw).
.include lib/robeh_bench.spice
.include params.spice
Venv ENV 0 {vant(pav_dbm)}
xant ANT RF ENV SRC 0 robeh_antenna
xmatch RF 0 robeh_match
xmult RF VOUT 0 robeh_mult
xstore VOUT 0 robeh_store
* the DC sink: isink above about 50 mV, falling smoothly to zero at 0 V
Bsink VOUT 0 I = {isink}*tanh(v(VOUT)/0.02)
.ic v(VOUT)={vst}
+ v(xmult.n1)={vst/6} v(xmult.n2)={2*vst/6} v(xmult.n3)={3*vst/6}
+ v(xmult.n4)={4*vst/6} v(xmult.n5)={5*vst/6}
.options reltol=1e-3 abstol=1e-12 vntol=1e-6
.save v(VOUT) v(RF) @r.xant.rlm[i]
.control
set num_threads=1
set settle_floor = 0.3
set settle_passes = 3
set settle_step = 10p
set settle_offset = 0
set settle_ratio_max = 0.95
.include lib/settle.spice
tran 10p 4u 0 10p
let dr_v = v(VOUT)
let dr_t2 = 4e-6
.include lib/drift.spice
set fig_name = vout_rect
let fig_val = dr_mean
let fig_ok = dr_ok and dr_settled
if dr_ok
  set fig_word = unsettled
end
.include lib/figure.spice
let pin_v = v(RF)
let pin_i = @r.xant.rlm[i]
let pin_f = 900e6
let pin_t2 = 4e-6
let pin_n = 900
.include lib/pin.spice
let yin_v = v(RF)
let yin_i = @r.xant.rlm[i]
let yin_f = 900e6
let yin_t2 = 4e-6
let yin_n = 900
set yin_fig = rf
.include lib/yin.spice
.endc
.end
