startup_cl: the chain from empty at {pav_dbm} dBm into {iload} A behind the switch, C_L = {cload} F
* The start-up bench (startup.sp) with the load capacitance as the parameter cload, for the
* datasheet's largest C_L that the switch closes onto once (crossings/loadcap.toml, make loadcap;
* outside CI). It is startup.sp line for line except this paragraph, the load and its 25 us run
* (startup.sp's length when the datasheet's runs were made; startup.sp now runs 21 us): robeh_iload of
* lib/robeh_bench.spice has C_L = 1 pF fixed, so the same sink is written out here beside C_L =
* {cload}. At cload = 1 pF it is the startup bench. Charge sharing sets the scale: the 10 pF store
* at the first closing (about 1.12-1.16 V) must stay above the open threshold (about 0.9 V) once C_L
* has taken its share, less what the multiplier recharges meanwhile.
* Every node starts at 0 V (uic), the RF source is on from t = 0.
* Run length and step: 25 us at 31.25 ps (35 points a cycle) below -5 dBm, so that the run stays
* within 10 CPU-min with the extracted multiplier (30 us at 25 ps took 12.9 min in CI); the
* -14 dBm start-up is up after about 6 us, and the 10 us past the 15 us limit show it stays up.
* 4 us at 25 ps at -5 dBm and above (at 0 dBm VOUT passes 0.9 V after about 0.2 us and the
* switch first conducts within about 1.2 us at every corner). A first 50 ps run reads pav_dbm
* from the node PAV to choose them. The end-of-run figures are read 1 ns before the end: a
* "find at" the last time point can fall outside the run by rounding.
* t_up_us: the time after which VLOAD stays above 0.9 V to the end of the run (1000 if VLOAD
* ends below it); n_close: the number of times the switch closed (VLOAD rising through half of
* VOUT, lib/closings.spice).
* v_close_first: VOUT where the switch first conducts: its current (the 0 V source Vsw between
* the switch and the load, less the replica's below, through a 2 ns low-pass) above 100 nA, or
* VOUT - GATE above 50 mV, whichever comes first; the highest VOUT of the run if neither
* happens. A latch LAT turns on at the first such instant and the node VH tracks the running
* maximum of VOUT until then, so v(VH) at the end is the figure. v_first_i and v_first_vsg give
* VOUT at each condition's own first instant (the highest VOUT where it never happens).
.include lib/robeh_bench.spice
.include ../cells/robeh_core.spice
Venv ENV 0 {vant(pav_dbm)}
xant ANT RF ENV SRC 0 robeh_antenna
xcore RF VOUT VLOAD VREF 0 robeh_core
xref VREF 0 robeh_vref
Vsw VLOAD VL 0
* the load: robeh_iload's sink (i at VLOAD above about 50 mV, smoothly to zero at 0 V) with C_L =
* {cload} in place of its fixed 1 pF
Bload VL 0 I = {iload}*tanh(v(VL)/0.02)
CL VL 0 {cload}
* closings: lib/closings.spice reads VLOAD, the switch's side of Vsw (the same node within 0 V)
.include lib/closings.spice
Bpav PAV 0 V = {pav_dbm}
* The off switch passes a displacement current (its junction and gate capacitances under the
* rising VOUT, about 200 nA at 0 dBm) that is not conduction: a replica of the switch held off
* (gate on source) between copies of VOUT and VL carries it, and its current is subtracted.
Ecv VC 0 VOUT 0 1
Ecl VR0 0 VL 0 1
Vrep VR VR0 0
xrep VC VC VR robeh_switch
* switch current less the replica's, through a 2 ns low-pass
Bisw ISW 0 V = i(Vsw) - i(Vrep)
Risf ISW ISF 1k
Cisf ISF 0 2p
* the two conduction conditions, each 0 to 1 with a narrow transition
Bci CI 0 V = 0.5*(1 + tanh((v(ISF) - 100n)/2n))
Bcv CV 0 V = 0.5*(1 + tanh((v(VOUT) - v(xcore.gate) - 0.05)/0.002))
* latches (charge to 1 within about 1 ns of a condition, never discharge) and the held maxima
Blat 0 LAT I = 1e-3*max(v(CI), v(CV))*(1 - v(LAT))
Clat LAT 0 1p
Blai 0 LAI I = 1e-3*v(CI)*(1 - v(LAI))
Clai LAI 0 1p
Blav 0 LAV I = 1e-3*v(CV)*(1 - v(LAV))
Clav LAV 0 1p
Bvh 0 VH I = 1e-3*(1 - v(LAT))*max(v(VOUT) - v(VH), 0)
Cvh VH 0 1p
Bvhi 0 VHI I = 1e-3*(1 - v(LAI))*max(v(VOUT) - v(VHI), 0)
Cvhi VHI 0 1p
Bvhv 0 VHV I = 1e-3*(1 - v(LAV))*max(v(VOUT) - v(VHV), 0)
Cvhv VHV 0 1p
.options reltol=1e-3 abstol=1e-12 vntol=1e-6
.save v(VOUT) v(VLOAD) v(CNT) v(PAV) v(VH) v(VHI) v(VHV) v(LAT)
* GATE is saved only for the waveform file written at the end (no measure reads it)
.save v(xcore.gate)
.control
* one thread a run, so that a run repeats to the last digit
set num_threads=1
* the run's length from pav_dbm
tran 25p 50p 0 25p uic
meas tran pav find v(PAV) at=50p
set tstop = 25u
set tend = 24.999u
set tavg = 24.9u
set run_us = 25
set tstep = 31.25p
if pav > -5
  set tstop = 4u
  set tend = 3.999u
  set tavg = 3.9u
  set run_us = 4
  set tstep = 25p
end
echo "run_us = $run_us"
reset
tran $tstep $tstop 0 $tstep uic
meas tran vend avg v(VLOAD) from=$tavg to=$tstop
meas tran nend find v(CNT) at=$tend
meas tran vh_end find v(VH) at=$tend
meas tran vhi_end find v(VHI) at=$tend
meas tran vhv_end find v(VHV) at=$tend
let v_close_first = vh_end
let v_first_i = vhi_end
let v_first_vsg = vhv_end
let n_close = floor(nend + 0.5)
echo "vload_end = $&vend"
echo "n_close = $&n_close"
echo "v_close_first = $&v_close_first"
echo "v_first_i = $&v_first_i"
echo "v_first_vsg = $&v_first_vsg"
if vend < 0.9
  echo "t_up_us = 1000"
else
  meas tran tup when v(VLOAD)=0.9 rise=last
  let t_up_us = tup*1e6
  echo "t_up_us = $&t_up_us"
end
* Waveforms of the run, as in startup.sp (to read a run with more than one closing): VOUT, VLOAD
* and GATE interpolated onto 2001 equal steps over the run, written as startup_cl_wave.txt into
* the run folder (about 150 kB). After every measure, in a plot of its own; no figure is printed.
set wplot = $curplot
let wv_out = v(VOUT)
let wv_load = v(VLOAD)
let wv_gate = v(xcore.gate)
let wv_t = vector(2001)*(time[length(time)-1]/2000)
setplot new
let time = {$wplot}.wv_t
setscale time
let vout = interpolate({$wplot}.wv_out)
let vload = interpolate({$wplot}.wv_load)
let gate = interpolate({$wplot}.wv_gate)
set wr_singlescale
set wr_vecnames
wrdata startup_cl_wave.txt vout vload gate
setplot $wplot
.endc
.end
