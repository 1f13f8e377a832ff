* robeh_match: the L-match's shunt capacitor on the RF node (doc/robeh_mult.md, The match).
.subckt robeh_match RF VSS
* Two 2 x 2 um MIMs (the kit's least plate) in series, 4.6 fF at typ: with the off-core series
* inductor the rectifier's own capacitance steps the antenna voltage up, so the shunt is kept
* least. A MIM on RF is capacitance that is not diode and moves some +/- 20 % over the cap
* corners, which adds to the tank's spread; in series the pair moves +/- 0.9 fF, a single plate
* +/- 1.9 fF.
XCMA RF MID sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCMB MID VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends robeh_match
