# robeh_mult and robeh_match: the rectifier and the L-match

## The multiplier (cells/robeh_mult.spice)

Six diodes in a Dickson chain; N = 6 counts diodes, as in
V_L = N n phi_t ln[I0(V_A / n phi_t) / (1 + I_L / I_S)].
Node 0 is VSS, node 6 is VOUT. Diode k is a diode-connected nfet_01v8_lvt, drain = gate = bulk
(its own p-well in a deep n-well tied to VOUT) on node k-1 (anode), source on node k (cathode):
forward body bias while it conducts, none in reverse. Odd nodes couple to RF (MIM top plate on RF,
bottom plate on the node), even nodes to VSS (bottom plate on VSS); VOUT's capacitor is
robeh_store.

Sizing: the diodes are capacitance-limited (the optimum I_S of the first paper's (16) asks
thousands of um). The design script's drawn-rectifier model (design/robeh_rect.py, held to the
transistors by the rect bench) and its map set W, the plates and the inductor for the best
worst-corner V_L at -14 dBm into 1 uA (doc/failures.md, notes 50-52): narrow diodes put less C
on RF, so the inductor is larger and the step-up steeper, which at 1 uA outweighs their smaller
I_S; large plates raise the swing on each diode to 0.97 of V_A. L = 0.15 um (the kit's least for
the lvt device) gives the most current per fF of gate.

Each diode's pocket is drawn to its diffusion: no guard ring, a p-tap butted to each outer anode
strip for the body, the gates tied to the anode strips in local interconnect, and the n-well ring
0.13 um from the taps and 0.34 um from the n+ diffusion (9.70 um2, 13.24 um round). The pocket's
p-well junction moves +/- 21 % from ss to ff and is the RF node's largest moving part, so its
size sets how far the tank's resonance moves over the corners (doc/failures.md note 82).

Drawn by layout/robeh_mult.tcl (`make layout`); the pockets, MIM bottom plates and wiring are in
its extraction (build/layout/robeh_mult.pex.spice, each pocket's junction from the kit's pw2dn
at the corner by layout/robeh_mult_pockets.py), which the chain benches simulate; its own
configuration is signoff/multiplier.toml (DRC, LVS, the RF node's capacitance against the
schematic).

![robeh_mult layout](robeh_mult_layout.png)

## The match (cells/robeh_match.spice)

One MIM from RF to VSS, the kit's least plate (2 x 2 um, 9 fF at typ). With the off-core series
inductor (225 nH, Q = 10) it forms an L-match that steps the antenna voltage up onto the
multiplier's input; the inductor tunes the node between its 142 fF at slow_cold and its 126 fF
with fast transistors at -40 C and resistors and capacitors low (doc/failures.md notes 80 and
82). The MIM is kept least because a MIM on RF is capacitance that is not diode, and it moves
+22 / -19 % over the cap corners, which widens the tank's spread over the corners. Drawn by layout/robeh_match.tcl; configuration
signoff/match.toml (DRC, LVS, its capacitance against the schematic).

![robeh_match layout](robeh_match_layout.png)
