yin_diode: a diode in parallel with 150 fF, driven hard at 900 MHz from a stiff sine at 23 degrees
* The diode (IS = 1e-14 A, no junction capacitance, transit time or series resistance) is a
* memoryless conductance: driven by a pure sine, its current holds harmonics but its fundamental is
* in phase with v, so the fundamental's capacitive part is the 150 fF alone. Known answer: yin_c
* within 2 % of 150 fF. The drive is 0.2 V + 0.45 V peak, straight onto the node, read through
* the 0 V source Vm (current into N). The diode's peak current, about 0.8 mA, is twice the
* capacitor's (w C x 0.45 V = 0.38 mA); the test checks id_pk_ua and that yin_g is far from 0, so
* the case is nonlinear indeed. Behind 200 ohm in place of Vm, the harmonics that the diode's
* current leaves on v give its fundamental a quadrature part of its own (yin_c read 150.7 fF at
* this drive and 156.0 fF at 0.3 V + 0.45 V): a true figure of that circuit, but no known answer.
.model dnl D(IS=1e-14 N=1 CJO=0 TT=0 RS=0)
Vs SRC 0 SIN(0.2 0.45 900meg 0 0 23)
Vm SRC N 0
D1 N 0 dnl
Cp N 0 150f
.save v(N) i(vm) @d1[id]
.control
set num_threads=1
tran 1p 20n 0 1p
* the last 9 cycles, 10 to 20 ns
let yin_v = v(N)
let yin_i = i(vm)
let yin_f = 900e6
let yin_t2 = 20e-9
let yin_n = 9
set yin_fig = dio
.include ../../benches/lib/yin.spice
* the diode's peak current over the window, to show how hard it conducts
meas tran id_pk max @d1[id] from=10n to=20n
let id_pk_ua = 1e6*id_pk
set fig_name = id_pk_ua
let fig_val = id_pk_ua
let fig_ok = 1
.include ../../benches/lib/figure.spice
.endc
.end
