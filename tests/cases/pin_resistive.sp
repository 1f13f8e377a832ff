pin_resistive: a 4 kohm load behind 1 kohm, driven by a 2 V peak sine at 900 MHz
* Known answer: V_A = 2 x 4/5 = 1.6 V peak, P_in = V_A^2/(2 x 4 kohm) = 320 uW, R_in = 4 kohm.
* A peak-for-rms slip halves P_in or doubles R_in; a current taken the wrong way makes P_in < 0.
Vs SRC 0 SIN(0 2 900meg)
Rs SRC RF 1k
Rload RF 0 4k
.save v(RF) @rs[i]
.control
set num_threads=1
tran 10p 20n 0 10p
* the last 9 cycles, 10 to 20 ns
let pin_v = v(RF)
let pin_i = @rs[i]
let pin_f = 900e6
let pin_t2 = 20e-9
let pin_n = 9
.include ../../benches/lib/pin.spice
.endc
.end
