* robeh_match: the L-match's shunt capacitor on the RF node.
* With the off-core series inductor it makes a resonant step-up of the antenna voltage; this MIM
* is the share of the RF-node capacitance kept for trimming the node to 900 MHz at typ.
.subckt robeh_match RF VSS
* 3.16 x 3.16 um MIM, 20 fF at 2 fF/um2: the trim share (at least 20 fF)
XCM RF VSS sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
.ends robeh_match
