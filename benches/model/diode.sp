model block: one multiplier diode, DC I-V (the diode's I_S and n phi_t)
* The multiplier's diode as robeh_mult draws it: a diode-connected nfet_01v8_lvt, W = 15 um as
* 3 fingers of 5 um, L = 0.15 um, gate, drain and bulk on the anode, with the junction areas of
* cells/robeh_mult.spice. The anode is swept -0.4 .. 0.6 V with the cathode at 0 V; the current
* goes to diode_iv.txt. benches/model.py fits I = I_S exp(V/n phi_t) over the working window
* (model/robeh_params.py, fit_diode).
Va A 0 0
XD A A 0 A sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=3.2 as=3.2 pd=21.28 ps=21.28
.save i(Va)
.control
set num_threads=1
dc Va -0.4 0.6 0.002
let id = -i(Va)
set wr_singlescale
wrdata diode_iv.txt id
let npts = length(id)
echo "diode_points = $&npts"
.endc
.end
