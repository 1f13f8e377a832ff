* robeh_store: 10 pF of output storage on VOUT.
* 10 pF x 150 mV of hysteresis is 1.5 pC of reserve, so one closing holds for a load capacitance
* up to about 1.5 pF by charge sharing; with the detector's opening delay the start-up runs close
* once up to 2.5 pF at fast_hot (datasheet, Load capacitance). The bottom plates are on VSS, so
* their parasitic to substrate is shorted.
.subckt robeh_store VOUT VSS
* six plates of 28.87 x 28.87 um (the kit's largest is 30 x 30), 1.667 pF each, 10 pF in all
XC1 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
XC2 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
XC3 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
XC4 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
XC5 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
XC6 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
.ends robeh_store
