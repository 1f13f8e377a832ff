* robeh_mult: six-diode Dickson multiplier of diode-connected lvt nfets (doc/robeh_mult.md).
.subckt robeh_mult RF VOUT VSS
* diodes: W = 7.5 um as 2 fingers of 3.75 um, the map's best width near the tile (note 82);
* ad/as/pd/ps as drawn (the anode the two outer strips, the cathode the inner one), so the
* junction capacitance is simulated.
XD1 VSS VSS n1   VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 nf=2 ad=2.325 as=1.2375 pd=16.24 ps=8.16
XD2 n1  n1  n2   n1  sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 nf=2 ad=2.325 as=1.2375 pd=16.24 ps=8.16
XD3 n2  n2  n3   n2  sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 nf=2 ad=2.325 as=1.2375 pd=16.24 ps=8.16
XD4 n3  n3  n4   n3  sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 nf=2 ad=2.325 as=1.2375 pd=16.24 ps=8.16
XD5 n4  n4  n5   n4  sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 nf=2 ad=2.325 as=1.2375 pd=16.24 ps=8.16
XD6 n5  n5  VOUT n5  sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 nf=2 ad=2.325 as=1.2375 pd=16.24 ps=8.16
* coupling: 30 x 30 um, the kit's largest plate (1.8 pF at typ): each diode swings alpha V_A,
* alpha = C_c/(C_c + C_node) = 0.97 to 0.98 (the rect bench's script_alpha), C_node about 45 fF
* (two diodes, one pocket, plate bottom, wiring).
XC1 RF n1  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC3 RF n3  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5 RF n5  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2 n2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC4 n4 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends robeh_mult
