* robeh_match: the L-match's shunt capacitor on the RF node (doc/robeh_mult.md, The match).
.subckt robeh_match RF VSS
* 2 x 2 um MIM (the kit's least plate), 9 fF at typ: with the off-core series inductor it steps
* the antenna voltage up; kept least, since a MIM on RF is capacitance that is not diode and
* moves +22 / -19 % over the cap corners (the tank's spread)
XCM RF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends robeh_match
