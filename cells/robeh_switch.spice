* robeh_switch: PMOS load switch, source and bulk on VOUT, off when GATE = VOUT (doc/robeh_switch.md).
.subckt robeh_switch VOUT GATE VLOAD
* hvt, W = 240 um, L = 0.15 um: the budgets are <= 20 mV drop at 11 uA (slow_cold) and <= 100 nA
* at Vsg = 50 mV (fast_hot). The standard pfet leaks about 9 nA per um there (11 um at most, far
* too narrow for the drop); the hvt leaks about 8 pA per um and has about 37 kohm x um at
* slow_cold (Vsg = 1.0 V), so 240 um gives about 17 mV and 2 nA (switchdc: 14 mV, 1 nA).
* 48 fingers of 5 um in one row; junction areas for shared diffusions 0.29 um long (24 drain
* strips, 25 source strips).
XM1 VLOAD GATE VOUT VOUT sky130_fd_pr__pfet_01v8_hvt w=240 l=0.15 nf=48 ad=34.8 as=36.3 pd=13.9 ps=24.5
.ends robeh_switch
