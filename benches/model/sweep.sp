model: the Verilog-A model swept from -20 to 0 dBm available and back, into a current load
* model/robeh.va with the parameters of the blocks at this corner (params.spice: the .model card
* and iload; pwl.spice: the power's staircase as the source Vpav, written by benches/model.py).
* From empty at the staircase's first step; each step holds long enough to settle (the store
* behind the multiplier's output resistance settles within about 10 us). VOUT, VLOAD, V_A,
* R_in, P_in, s11 and the detector's state go to sweep_wave.txt on a 50 ns grid; benches/model.py
* reads each step's figures from it (model/robeh_params.py, step_figures).
.include ../lib/robeh_bench.spice
.include params.spice
.include pwl.spice
N1 PAV VOUT VLOAD VA ST RIN PIN S11 0 robeh
xload VLOAD 0 robeh_iload i={iload}
.ic v(VOUT)=0 v(VLOAD)=0 v(ST)=0
.save v(PAV) v(VOUT) v(VLOAD) v(VA) v(ST) v(RIN) v(PIN) v(S11)
.control
pre_osdi robeh.osdi
set num_threads=1
.include ctl.spice
tran 50n $&t_end 0 50n uic
linearize
set wr_singlescale
wrdata sweep_wave.txt v(PAV) v(VOUT) v(VLOAD) v(VA) v(ST) v(RIN) v(PIN) v(S11)
let npts = length(time)
echo "sweep_points = $&npts"
.endc
.end
