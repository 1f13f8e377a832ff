* robeh_bench: what the chain benches share: the antenna source, the
* off-core L-match inductor, the reference and the loads. Included by the decks in benches/.

* Peak antenna voltage for an available power p (dBm) from R_ant = 50 ohm: P_av = V_ant^2/(8 R_ant).
.func vant(p) {sqrt(8*50*1e-3*exp(p/10*log(10)))}

* Series inductor of the L-match: lumped, Q = 10 at 900 MHz (series R = omega L / Q); off-core.
* 225 nH: tuned between the RF node's 142 fF at slow_cold and its 126 fF with fast transistors at
* -40 C and passives low, evening the two (design/robeh_design.py --predict; doc/failures.md
* notes 80 and 82).
.param l_match = 225n
.param f_rf = 900meg

* Antenna: a 900 MHz sine of peak v(ENV) (volts, set by the deck, e.g. {vant(pav_dbm)}) behind
* 50 ohm, then the inductor. ANT is the antenna port (where s11 is read), RF the core's input.
* SRC is the open-circuit source voltage, for the incident wave.
.subckt robeh_antenna ANT RF ENV SRC VSS
Bsrc SRC VSS V = v(ENV)*sin(2*3.141592653589793*f_rf*time)
Rant SRC ANT 50
Lm ANT LR {l_match}
Rlm LR RF {2*3.141592653589793*f_rf*l_match/10}
.ends robeh_antenna

* The 0.5 V bench reference, fed through 10 kohm (present from t = 0).
.subckt robeh_vref VREF VSS
Vref VR VSS {vref}
Rref VR VREF 10k
.ends robeh_vref

* Current load behind the switch with its capacitance C_L = 1 pF. The sink
* is i at any VLOAD above about 50 mV and goes smoothly to zero at 0 V, so an open switch leaves
* VLOAD at ground instead of driving it negative.
.subckt robeh_iload VLOAD VSS i=1u
Bload VLOAD VSS I = {i}*tanh(v(VLOAD)/0.02)
CL VLOAD VSS 1p
.ends robeh_iload

* Resistive load behind the switch with C_L = 1 pF.
.subckt robeh_rload VLOAD VSS r=100k
RL VLOAD VSS {r}
CL VLOAD VSS 1p
.ends robeh_rload
