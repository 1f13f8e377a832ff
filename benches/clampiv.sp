* clampiv: DC current-voltage curve of the shunt clamp robeh_clamp alone
* VOUT is forced by an ideal source and swept 0 -> 2.0 V; the clamp's current is the source's.
* Figures: i_1v0_na (at 1.0 V), i_1v2_na (at 1.2 V), i_1v35_na (at 1.35 V, the chain's -14 dBm
* operating point at typ), i_1v85_ua (at 1.85 V); the measures i10, i12, i135, i185 (the same in A) and v_knee_10ua (VOUT at which the clamp sinks 10 uA; no line when it never
* does, and nothing rests on it). The curve goes to clampiv_iv.txt in the run folder for the
* datasheet plot (benches/clamp_iv_plot.py).
* The clamp has no latch or hysteresis, so its DC solution is unique and a DC sweep is its
* static I-V; start-up and release are clampstep's.
.include ../cells/robeh_clamp.spice

Vout VOUT 0 0
Xdut VOUT 0 robeh_clamp

.save i(vout) v(VOUT)
.control
* one thread a run, so that a run repeats to the last digit
set num_threads=1
dc Vout 0 2.0 0.005
let iclamp = -i(vout)
meas dc i10 find iclamp at=1.0
meas dc i12 find iclamp at=1.2
meas dc i135 find iclamp at=1.35
meas dc i185 find iclamp at=1.85
meas dc v_knee_10ua when iclamp=10e-6 cross=1
let i_1v0_na = i10*1e9
let i_1v2_na = i12*1e9
let i_1v35_na = i135*1e9
let i_1v85_ua = i185*1e6
echo "i_1v0_na = $&i_1v0_na"
echo "i_1v2_na = $&i_1v2_na"
echo "i_1v35_na = $&i_1v35_na"
echo "i_1v85_ua = $&i_1v85_ua"
set wr_singlescale
wrdata clampiv_iv.txt iclamp
.endc
.end
