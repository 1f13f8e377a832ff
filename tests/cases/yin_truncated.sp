yin_truncated: as yin_parallel, but the run stops at 12 ns of the 20 ns that the window needs
* Expected: yin_ok = 0 and every figure a word (no value).
Vs SRC 0 SIN(0 1 900meg 0 0 37)
Rs SRC N 200
Rp N 0 47k
Cp N 0 150f
.save v(N) @rs[i]
.control
set num_threads=1
stop when time > 12n
tran 1p 20n 0 1p
let yin_v = v(N)
let yin_i = @rs[i]
let yin_f = 900e6
let yin_t2 = 20e-9
let yin_n = 9
set yin_fig = short
.include ../../benches/lib/yin.spice
set fig_name = ok
let fig_val = yin_ok
let fig_ok = 1
.include ../../benches/lib/figure.spice
.endc
.end
