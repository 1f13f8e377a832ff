pin_antenna: the benches' robeh_antenna at -10 dBm into a 2 kohm load at RF
* The input power is read as in sense and pce: v(RF) and the current through robeh_antenna's Rlm.
* Known answer (tests/test_measure.py): the phasor current V_ant/(50 + j w L + R_Lm + 2 kohm).
.param vref = 0.5
.include ../../benches/lib/robeh_bench.spice
Venv ENV 0 {vant(-10)}
xant ANT RF ENV SRC 0 robeh_antenna
Rload RF 0 2k
.save v(RF) @r.xant.rlm[i]
.control
set num_threads=1
tran 10p 30n 0 10p
* the last 18 cycles, 10 to 30 ns (the L/R time constant is under 0.1 ns)
let pin_v = v(RF)
let pin_i = @r.xant.rlm[i]
let pin_f = 900e6
let pin_t2 = 30e-9
let pin_n = 18
.include ../../benches/lib/pin.spice
.endc
.end
