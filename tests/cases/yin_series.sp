yin_series: 1 kohm in series with 200 fF seen at the node, driven at 900 MHz through 200 ohm, sine at -61 degrees
* Known answer (tests/test_measure.py): Y = j w C/(1 + j w R C), with w R C = 1.13 at 900 MHz:
* G = w^2 C^2 R/(1 + (w R C)^2) = 0.561 mS and C_eff = C/(1 + (w R C)^2) = 87.7 fF, both depending
* on frequency, so that a measure that reads the network's elements, or the wrong frequency,
* fails.
Vs SRC 0 SIN(0 0.8 900meg 0 0 -61)
Rs SRC N 200
Rser N M 1k
Cser M 0 200f
.save v(N) @rs[i]
.control
set num_threads=1
tran 1p 20n 0 1p
* the last 9 cycles, 10 to 20 ns (the time constant is 1.2 kohm x 200 fF = 0.24 ns)
let yin_v = v(N)
let yin_i = @rs[i]
let yin_f = 900e6
let yin_t2 = 20e-9
let yin_n = 9
set yin_fig = ser
.include ../../benches/lib/yin.spice
.endc
.end
