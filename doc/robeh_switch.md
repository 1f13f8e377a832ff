# robeh_switch: the load switch

One pfet_01v8_hvt from VOUT (source and bulk) to VLOAD (drain), its gate driven by the detector's
GATE: off when GATE = VOUT, on when GATE = 0. Its two budgets pull against each other: at most
20 mV of drop at 11 uA at slow_cold (the weakest corner, Vsg = 1.0 V), and at most 100 nA of
leakage at Vsg = 50 mV at fast_hot (the keeper's 50 mV, the leakiest corner). The standard pfet
leaks about 9 nA per um there, which would cap the width at 11 um, far too narrow for the drop;
the hvt device leaks about 8 pA per um and has about 37 kohm x um at slow_cold, so 240 um gives
about 17 mV and 2 nA by hand (switchdc: 14 mV and 1 nA).

Drawn by layout/robeh_switch.tcl (`make layout`): 48 fingers of 5 um in one row inside an n-well
tap ring (the bulk, on VOUT); source strips and the ring join a metal-2 VOUT bar over the upper
half of the fingers, drain strips a metal-2 VLOAD bar over the lower half; the gates, contacted
alternately above and below the row, are strapped in metal 1 on both sides and closed round both
ends. Its own configuration, signoff/switch.toml, runs DRC, LVS and the drop and leakage rows on
the extraction; the chain benches simulate the extraction (capacitance only).

![robeh_switch layout](robeh_switch_layout.png)
