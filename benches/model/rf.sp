model block: the drawn multiplier's RF node in its tank (robeh_mult with robeh_match)
* The RF node as the chain has it, behind the off-core inductor and the 50 ohm antenna at the
* corner's available power (robeh_antenna of lib/robeh_bench.spice, pav_dbm), with VOUT held at vo
* (params.spice). So the RF node carries the harmonics that the diodes' peak currents leave in
* the tank, which flatten the peaks: the alpha_P taken from this point holds them, where an
* ideal sine of the same fundamental gave 0.27 uA more at typ (doc/failures.md).
* Figures: the multiplier's output current i_out_na, and at the fundamental (lib/yin.spice)
* V_A (rf_va), the node's conductance rf_g_us (the power taken, of which the diodes' share
* follows the Bessel law) and its capacitance rf_c_ff (N C_D, the couplings' share and the match
* capacitor, [P1] Appendix A). The internal nodes start at their share k/N of vo; the tank and
* the nodes settle within 200 ns; the window is the last 200 ns of 400 ns (180 cycles).
.include ../lib/robeh_bench.spice
.include params.spice
Venv ENV 0 {vant(pav_dbm)}
xant ANT RFI ENV SRC 0 robeh_antenna
Vm RFI RF 0
xm RF VOUT 0 robeh_mult
xc RF 0 robeh_match
Vo VOUT 0 {vo}
.ic v(xm.n1)={vo/6} v(xm.n2)={2*vo/6} v(xm.n3)={3*vo/6} v(xm.n4)={4*vo/6} v(xm.n5)={5*vo/6}
.save v(RF) i(Vm) i(Vo)
.options reltol=1e-4 abstol=1e-13 vntol=1e-7
.control
set num_threads=1
tran 5p 400n 0 5p
* current out of VOUT's source is the multiplier's output current
let mn_v = i(Vo)
let mn_t1 = 200e-9
let mn_t2 = 400e-9
.include ../lib/mean.spice
set fig_name = i_out_na
let fig_val = mn_val*1e9
let fig_ok = mn_ok
.include ../lib/figure.spice
let yin_v = v(RF)
let yin_i = i(Vm)
let yin_f = 900e6
let yin_t2 = 400e-9
let yin_n = 180
.include ../lib/yin.spice
set fig_name = rf_g_us
let fig_val = yin_g*1e6
let fig_ok = yin_ok
.include ../lib/figure.spice
set fig_name = rf_c_ff
let fig_val = yin_c*1e15
let fig_ok = yin_ok
.include ../lib/figure.spice
set fig_name = rf_va
let fig_val = yin_va
let fig_ok = yin_ok
.include ../lib/figure.spice
.endc
.end
