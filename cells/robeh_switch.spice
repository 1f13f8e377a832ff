* robeh_switch: PMOS load switch, source and bulk on VOUT; off when GATE = VOUT
* Budgets: <= 20 mV drop at 11 uA, slow_cold; <= 100 nA at Vsg = 50 mV, fast_hot.
* pfet_01v8_hvt: the leakage budget rules out the standard pfet (about 9 nA per um at
* Vsg = 50 mV, fast_hot, so 11 um at most, far too narrow for the drop). The hvt leaks about
* 8 pA per um there; its on-resistance at slow_cold (Vsg = 1.0 V) is about 37 kohm x um, so
* W = 240 um gives about 17 mV at 11 uA and about 2 nA of leakage.
* 48 fingers of 5 um; junction areas for shared diffusions 0.29 um long (24 drain strips,
* 25 source strips).
.subckt robeh_switch VOUT GATE VLOAD
* hvt, W = 240 um, L = 0.15 um: 14 mV at 11 uA slow_cold, 1 nA at Vsg = 50 mV fast_hot (switchdc)
XM1 VLOAD GATE VOUT VOUT sky130_fd_pr__pfet_01v8_hvt w=240 l=0.15 nf=48 ad=34.8 as=36.3 pd=13.9 ps=24.5
.ends robeh_switch
