* robeh_mult: six-diode Dickson multiplier of diode-connected lvt nfets.
* N = 6 counts diodes, as in V_L = N n phi_t ln[I0(V_A/n phi_t)/(1 + I_L/I_S)].
* Node 0 = VSS, node 6 = VOUT. Diode k is a diode-connected nfet_01v8_lvt, drain = gate = bulk
* (its own p-well in a deep n-well tied to VOUT) on node k-1 (anode), source on node k (cathode):
* forward body bias while it conducts, none in reverse. Odd nodes couple to RF (MIM top plate on
* RF, bottom plate on the node), even nodes to VSS (bottom plate on VSS); VOUT's capacitor is
* robeh_store.
*
* Sizing: the diodes are capacitance-limited (the optimum I_S of the first paper's (16) asks
* thousands of um). The design script's drawn-rectifier model (design/robeh_rect.py, held to the
* transistors by the rect bench) and its map set W, the plates and the inductor for the best
* worst-corner V_L at -14 dBm into 1 uA (doc/failures.md, notes 50-52): narrow diodes put less C
* on RF, so the inductor is larger and the step-up steeper, which at 1 uA outweighs their smaller
* I_S; large plates raise the swing on each diode to 0.96 of V_A. L = 0.15 um (the kit's least
* for the lvt device) gives the most current per fF of gate.
*
* Drawn by layout/robeh_mult.tcl (make layout); the pockets, MIM bottom plates and wiring are in
* its extraction (build/layout/robeh_mult.pex.spice), which the chain benches simulate.
.subckt robeh_mult RF VOUT VSS
* diodes: W = 7.5 um as 2 fingers of 3.75 um (the map's ridge: 1.184 V at slow_cold against
* 1.000 V for 15 um); ad/as/pd/ps as drawn (the anode the inner strip, the cathode the two outer
* ones), so the junction capacitance is simulated.
XD1 VSS VSS n1   VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 nf=2 ad=2.325 as=1.2375 pd=16.24 ps=8.16
XD2 n1  n1  n2   n1  sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 nf=2 ad=2.325 as=1.2375 pd=16.24 ps=8.16
XD3 n2  n2  n3   n2  sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 nf=2 ad=2.325 as=1.2375 pd=16.24 ps=8.16
XD4 n3  n3  n4   n3  sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 nf=2 ad=2.325 as=1.2375 pd=16.24 ps=8.16
XD5 n4  n4  n5   n4  sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 nf=2 ad=2.325 as=1.2375 pd=16.24 ps=8.16
XD6 n5  n5  VOUT n5  sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 nf=2 ad=2.325 as=1.2375 pd=16.24 ps=8.16
* coupling: 30 x 30 um, the kit's largest plate (1.8 pF at typ): each diode swings alpha V_A,
* alpha = C_c/(C_c + C_node) = 0.96 with C_node of about 60 fF (two diodes, one pocket, the
* plate's bottom to substrate, wiring); 15.8 um plates gave 0.886.
XC1 RF n1  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC3 RF n3  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5 RF n5  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2 n2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC4 n4 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends robeh_mult
