yin_parallel: 47 kohm in parallel with 150 fF, driven at 900 MHz through 200 ohm from a sine at 37 degrees
* Known answer: yin_g = 1/47 kohm (21.28 uS), yin_c = 150 fF; the test computes yin_va and yin_p
* from the divider. The drive's phase offset (37 degrees, not a multiple of 90) makes a sin taken
* for a cos, or a swapped sign, move both G and C; a factor of 2 moves them by 100 %. G is 2.5 %
* of wC here, so 1 % on 1/G asks for the phase within 0.015 degrees: 1 ps steps (0.32 degrees a
* step, trapezoidal, second order).
Vs SRC 0 SIN(0 1 900meg 0 0 37)
Rs SRC N 200
Rp N 0 47k
Cp N 0 150f
.save v(N) @rs[i]
.control
set num_threads=1
tran 1p 20n 0 1p
* the last 9 cycles, 10 to 20 ns (the source's time constant is 30 ps)
let yin_v = v(N)
let yin_i = @rs[i]
let yin_f = 900e6
let yin_t2 = 20e-9
let yin_n = 9
set yin_fig = par
.include ../../benches/lib/yin.spice
* the outputs as vectors, read without the prefix
set fig_name = g_s
let fig_val = yin_g
let fig_ok = yin_ok
.include ../../benches/lib/figure.spice
set fig_name = ok
let fig_val = yin_ok
let fig_ok = 1
.include ../../benches/lib/figure.spice
.endc
.end
