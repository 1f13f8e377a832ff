* robeh_store: 10 pF of output storage on VOUT (doc/robeh_store.md).
.subckt robeh_store VOUT VSS
* six plates of 28.87 x 28.87 um (the kit's largest is 30 x 30), 1.667 pF each, 10 pF in all:
* 10 pF x 150 mV of hysteresis is 1.5 pC of reserve for the load's capacitance at the closing
* (datasheet, Load capacitance); bottom plates on VSS, so their parasitic to substrate is shorted
XC1 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
XC2 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
XC3 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
XC4 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
XC5 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
XC6 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
.ends robeh_store
