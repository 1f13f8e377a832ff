* robeh_core: the leaf cells joined; .included by the chain decks, not a listed cell.
* RF: after the off-core series inductor. VOUT: stored output. VLOAD: switched output.
* VREF: the 0.5 V bench reference (through 10 kohm). VSS: substrate, the only ground.
.subckt robeh_core RF VOUT VLOAD VREF VSS
xmatch RF VSS robeh_match
xmult  RF VOUT VSS robeh_mult
xstore VOUT VSS robeh_store
xclamp VOUT VSS robeh_clamp
xdet   VOUT VREF GATE VSS robeh_det
xsw    VOUT GATE VLOAD robeh_switch
* GATE's wire from the detector to the switch, which neither cell's extraction holds (an
* estimate: some 100 um of metal between the two cells)
CWG GATE VSS 20f
.ends robeh_core
