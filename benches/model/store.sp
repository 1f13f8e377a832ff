model block: the store's capacitance (robeh_store alone)
* VOUT biased at 1.2 V with a 1 mV AC drive at 1 MHz; C = Im(I)/(omega V).
Vout VOUT 0 DC 1.2 AC 1m
Xdut VOUT 0 robeh_store
.control
set num_threads=1
ac lin 1 1meg 1meg
let c_store = -imag(i(Vout))/(2*3.141592653589793*1e6*1m)
let c_store_pf = c_store*1e12
echo "c_store_pf = $&c_store_pf"
.endc
.end
