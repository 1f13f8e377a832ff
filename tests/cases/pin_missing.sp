pin_missing: as pin_resistive, but the node read is not in the run
* Expected: p_in_uw, v_a and r_in_kohm as words (no value).
Vs SRC 0 SIN(0 2 900meg)
Rs SRC RF 1k
Rload RF 0 4k
.save v(RF) @rs[i]
.control
set num_threads=1
tran 10p 20n 0 10p
let pin_v = v(RFX)
let pin_i = @rs[i]
let pin_f = 900e6
let pin_t2 = 20e-9
let pin_n = 9
.include ../../benches/lib/pin.spice
.endc
.end
