* closings: counts the switch's closings, for the chain benches (n_close).
* CL is 1 while VLOAD stands above half of VOUT (and above 0.2 V), 0 otherwise; CLF is CL through
* a 20 ns low-pass, so the 900 MHz ripple on VOUT cannot make one slow crossing count many times;
* CNT integrates CLF's rising edges into a 1 F capacitor, so v(CNT) is the number of closings.
* CLF's slope from its RC, (CL - CLF)/20 ns: ddt() rang on a sharp closing and counted it twice.
Bcl CL 0 V = 0.5*(1 + tanh((v(VLOAD) - max(0.5*v(VOUT), 0.2))/0.01))
Rclf CL CLF 1k
Cclf CLF 0 20p
Bcnt 0 CNT I = max((v(CL) - v(CLF))/20e-9, 0)
Ccnt CNT 0 1
Rcnt CNT 0 1e15
