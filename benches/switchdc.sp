* switchdc: the load switch's drop and leakage at VOUT = 1.0 V
* drop_mv: VOUT - VLOAD with GATE = 0 V and 11 uA drawn from VLOAD (budget <= 20 mV at slow_cold).
* leak_na: current into VLOAD held at 0 V with GATE = VOUT - 50 mV (budget <= 100 nA at fast_hot).
* Two copies of the switch, one per condition; plain sources, so a short transient settles at once.
.include ../cells/robeh_switch.spice

Vout VOUT 0 {vdd}
Vg0 G0 0 0
Iload VLOAD1 0 11u
xon VOUT G0 VLOAD1 robeh_switch
Vg50 G50 0 {vdd-0.05}
Vl0 VLOAD2 0 0
xoff VOUT G50 VLOAD2 robeh_switch

.save v(VOUT) v(VLOAD1) i(Vl0)
.tran 1n 100n
.meas tran vl1 find v(VLOAD1) at=100n
.meas tran il0 find i(Vl0) at=100n
.meas tran drop_mv param='(vdd-vl1)*1e3'
.meas tran leak_na param='il0*1e9'
.end
