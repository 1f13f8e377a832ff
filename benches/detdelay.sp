* detdelay: detector delay for 100 mV of overdrive
* VOUT rests at 1.0 V (open), steps to 1.15 V (100 mV past the 1.05 V close threshold), rests,
* returns to 1.0 V (closed), then steps to 0.8 V (100 mV past the 0.90 V open threshold).
* dly_close_us, dly_open_us: from each step to GATE crossing VOUT/2 (budget <= 1 us at slow_cold).
.include lib/robeh_bench.spice
.include ../cells/robeh_det.spice
.include ../cells/robeh_switch.spice

Vout VOUT 0 PWL(0 0 100u 1.0 400u 1.0 400.01u 1.15 500u 1.15 510u 1.0 800u 1.0 800.01u 0.8 900u 0.8)
xref VREF 0 robeh_vref
xdet VOUT VREF GATE 0 robeh_det
xsw VOUT GATE VLOAD robeh_switch
xload VLOAD 0 robeh_iload i=1u
* GATE's wire to the switch, as CWG in robeh_core
CWG GATE 0 20f
Ehalf vhalf 0 VOUT 0 0.5
.save v(VOUT) v(GATE) v(vhalf)
* all nodes start at 0 V with VOUT; 5 ns steps at most: halving them moves neither delay by 0.1 %
.tran 0.01u 900u 0 5n uic
.meas tran t_close when v(GATE)=v(vhalf) fall=1 td=400u
.meas tran t_open when v(GATE)=v(vhalf) rise=1 td=800u
.meas tran dly_close_us param='(t_close-400.01u)*1e6'
.meas tran dly_open_us param='(t_open-800.01u)*1e6'
.end
