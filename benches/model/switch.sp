model block: the load switch's on-resistance (robeh_switch alone)
* VOUT at vsw (the operating output, from params.spice), GATE at 0 V, 1 uA drawn from VLOAD
* (the load); r_on = (VOUT - VLOAD)/1 uA. A plain source network: a short transient settles.
.include params.spice
Vout VOUT 0 {vsw}
Vg G 0 0
Iload VLOAD 0 1u
xsw VOUT G VLOAD robeh_switch
.save v(VOUT) v(VLOAD)
.control
set num_threads=1
tran 1n 100n
meas tran vl find v(VLOAD) at=100n
meas tran vo find v(VOUT) at=100n
let r_on_ohm = (vo - vl)/1e-6
echo "r_on_ohm = $&r_on_ohm"
.endc
.end
