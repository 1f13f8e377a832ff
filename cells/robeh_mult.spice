* robeh_mult: six-diode Dickson multiplier of diode-connected lvt nfets.
* N = 6 counts diodes, as in V_L = N n phi_t ln[I0(V_A/n phi_t)/(1 + I_L/I_S)].
* Node 0 = VSS, node 6 = VOUT. Diode k is a diode-connected nfet_01v8_lvt, drain = gate = bulk
* (its own p-well in a deep n-well tied to VOUT) on node k-1 (anode), source on node k (cathode):
* forward body bias while it conducts, none in reverse. Odd nodes couple to RF (MIM top plate on
* RF, bottom plate on the node), even nodes to VSS (bottom plate on VSS); VOUT's capacitor is
* robeh_store.
*
* Sizing: the diodes are capacitance-limited. The RF node must resonate with the off-core
* inductor, so N C_D + pockets + plates + match stay near 1/(omega^2 L) = 170 fF for L = 185 nH.
* W = 15 um per diode keeps the RF node there while I_S at 85 C stays within a decade of the
* optimum I_L/I_S = V_L/(N n phi_t); L = 0.15 um (the kit's least for the lvt device) gives the
* most current per fF of gate. N = 6 gave the largest cold-corner output of the N, W pairs
* simulated (4 to 10 diodes, 10 to 60 um) at -14 dBm.
*
* Drawn by layout/robeh_mult.tcl (make layout); the pockets, MIM bottom plates and wiring are in
* its extraction (build/layout/robeh_mult.pex.spice), which the chain benches simulate.
.subckt robeh_mult RF VOUT VSS
* diodes: W = 15 um as 3 fingers of 5 um (a compact, near-square pocket); ad/as/pd/ps as drawn
* (an outer and an inner strip on each side), so the junction capacitance is simulated.
XD1 VSS VSS n1   VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=3.2 as=3.2 pd=21.28 ps=21.28
XD2 n1  n1  n2   n1  sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=3.2 as=3.2 pd=21.28 ps=21.28
XD3 n2  n2  n3   n2  sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=3.2 as=3.2 pd=21.28 ps=21.28
XD4 n3  n3  n4   n3  sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=3.2 as=3.2 pd=21.28 ps=21.28
XD5 n4  n4  n5   n4  sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=3.2 as=3.2 pd=21.28 ps=21.28
XD6 n5  n5  VOUT n5  sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=3.2 as=3.2 pd=21.28 ps=21.28
* coupling: 500 fF each (15.8 x 15.8 um): alpha_P = C_c/(C_c + C_node) >= 0.9 with C_node of
* about 45 fF (two diodes' C_D, one pocket, one bottom plate, wiring).
XC1 RF n1  sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC3 RF n3  sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC5 RF n5  sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2 n2 VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC4 n4 VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
.ends robeh_mult
