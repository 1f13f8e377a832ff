cycles_truncated: cycles_square's EVEN wave with the run stopped at 3.5 us, and a node not in the run
* Expected: every figure of short (the run ends inside the window 0-4 us) and of nonode (VLOAD's
* stand-in absent) as a word (no value).
VO VO 0 1.25
VA SQA 0 PWL(0u 0 0.2u 0 0.21u 1.2 0.9u 1.2 0.91u 0 1.2u 0 1.21u 1.2 1.9u 1.2 1.91u 0 2.2u 0 2.21u 1.2 2.9u 1.2 2.91u 0 3.2u 0 3.21u 1.2 3.9u 1.2 3.91u 0 4u 0)
.save v(VO) v(SQA)
.control
set num_threads=1
stop when time > 3.5u
tran 20p 4u 0 20p
let cy_v = v(SQA)
let cy_hi = 0.6*v(VO)
let cy_lo = 0.4*v(VO)
let cy_p = v(SQA)*v(SQA)
let cy_t1 = 0
let cy_t2 = 4e-6
.include ../../benches/lib/cycles.spice
set fig_name = short_n_close
let fig_val = cy_nc
let fig_ok = cy_ok
.include ../../benches/lib/figure.spice
set fig_name = short_n_open
let fig_val = cy_no
let fig_ok = cy_ok
.include ../../benches/lib/figure.spice
set fig_name = short_cycling
let fig_val = cy_cycling
let fig_ok = cy_ok
.include ../../benches/lib/figure.spice
set fig_name = short_whole
let fig_val = cy_n
let fig_ok = cy_mok
.include ../../benches/lib/figure.spice
set fig_name = short_duty
let fig_val = cy_duty
let fig_ok = cy_mok
.include ../../benches/lib/figure.spice
set fig_name = short_mean
let fig_val = cy_mean
let fig_ok = cy_mok
.include ../../benches/lib/figure.spice
set fig_name = short_ta_us
let fig_val = 1e6*cy_ta
let fig_ok = cy_mok
.include ../../benches/lib/figure.spice
set fig_name = short_tb_us
let fig_val = 1e6*cy_tb
let fig_ok = cy_mok
.include ../../benches/lib/figure.spice
set fig_name = short_open1_us
let fig_val = 1e6*cy_to1
let fig_ok = cy_ok and (cy_no ge 1)
.include ../../benches/lib/figure.spice
set fig_name = short_close1_us
let fig_val = 1e6*cy_tc1
let fig_ok = cy_ok and (cy_nc ge 1)
.include ../../benches/lib/figure.spice
let cy_v = v(NONE)
let cy_hi = 0.6*v(VO)
let cy_lo = 0.4*v(VO)
let cy_p = v(NONE)*v(NONE)
let cy_t1 = 0
let cy_t2 = 4e-6
.include ../../benches/lib/cycles.spice
set fig_name = nonode_n_close
let fig_val = cy_nc
let fig_ok = cy_ok
.include ../../benches/lib/figure.spice
set fig_name = nonode_n_open
let fig_val = cy_no
let fig_ok = cy_ok
.include ../../benches/lib/figure.spice
set fig_name = nonode_cycling
let fig_val = cy_cycling
let fig_ok = cy_ok
.include ../../benches/lib/figure.spice
set fig_name = nonode_whole
let fig_val = cy_n
let fig_ok = cy_mok
.include ../../benches/lib/figure.spice
set fig_name = nonode_duty
let fig_val = cy_duty
let fig_ok = cy_mok
.include ../../benches/lib/figure.spice
set fig_name = nonode_mean
let fig_val = cy_mean
let fig_ok = cy_mok
.include ../../benches/lib/figure.spice
set fig_name = nonode_ta_us
let fig_val = 1e6*cy_ta
let fig_ok = cy_mok
.include ../../benches/lib/figure.spice
set fig_name = nonode_tb_us
let fig_val = 1e6*cy_tb
let fig_ok = cy_mok
.include ../../benches/lib/figure.spice
set fig_name = nonode_open1_us
let fig_val = 1e6*cy_to1
let fig_ok = cy_ok and (cy_no ge 1)
.include ../../benches/lib/figure.spice
set fig_name = nonode_close1_us
let fig_val = 1e6*cy_tc1
let fig_ok = cy_ok and (cy_nc ge 1)
.include ../../benches/lib/figure.spice

.endc
.end
