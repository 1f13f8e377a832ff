pin_truncated: as pin_resistive, but the run stops at 12 ns of the 20 ns that the window needs
* Expected: p_in_uw, v_a and r_in_kohm as words (no value).
Vs SRC 0 SIN(0 2 900meg)
Rs SRC RF 1k
Rload RF 0 4k
.save v(RF) @rs[i]
.control
set num_threads=1
stop when time > 12n
tran 10p 20n 0 10p
let pin_v = v(RF)
let pin_i = @rs[i]
let pin_f = 900e6
let pin_t2 = 20e-9
let pin_n = 9
.include ../../benches/lib/pin.spice
.endc
.end
