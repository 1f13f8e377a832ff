model block: the clamp's DC I-V (robeh_clamp alone)
* VOUT forced and swept 0 -> 2.0 V; the clamp's current goes to clamp_iv.txt. The clamp has no
* latch, so its DC solution is unique (benches/clampiv.sp). benches/model.py fits the model's
* leak and shunt terms to it (model/robeh_params.py, fit_clamp).
Vout VOUT 0 0
Xdut VOUT 0 robeh_clamp
.save i(Vout)
.control
set num_threads=1
dc Vout 0 2.0 0.005
let iclamp = -i(Vout)
set wr_singlescale
wrdata clamp_iv.txt iclamp
let npts = length(iclamp)
echo "clamp_points = $&npts"
.endc
.end
