cycles_square: the switch's closings, openings and whole cycles on PWL waveforms of known answer
* VLOAD's stand-ins against VOUT = 1.25 V: a closing rises through 0.75 V (0.6 VOUT), an opening
* falls through 0.5 V (0.4 VOUT); 1.2 V closed, 0 V open, edges of 10 ns; window 0-4 us.
*   EVEN (SQA): period 1 us, closed 0.2-0.9 us of each: 4 closings, 4 openings, cycling; whole
*     cycles closing to closing, 0.20625-3.20625 us, duty 0.69958, mean of v^2 1.00320 V^2.
*     First opening 0.90583 us, first closing 0.20625 us.
*   RIPPLE (SQR): EVEN with 30 mV at 900 MHz on it: the same counts (the band holds the ripple).
*   UNEVEN (SQB): closed from 0, open 1.0-2.0, closed 2.0-2.4, open 2.4-3.4, closed 3.4-3.8, open
*     after: 2 closings, 3 openings; whole cycles opening to opening, 1.00583-3.80583 us (2 of
*     1.4 us, not the window's 4 us), duty 0.28542, mean of v^2 0.40800 V^2 (the window's 0.6468).
*   STEADY (CST): closed throughout, 1.2 -> 1.15 V: no edge, not cycling, no whole cycle.
*   LOST (LST): opens at 2 us for good: 1 opening, not cycling.
*   STARTUP (STU): closes at 1 us for good: 1 closing (at 1.00625 us), no opening, not cycling.
*   CLOSEOPEN (COP): closes at 1 us and opens at 3 us: not cycling (it does not close again).
*   OPENCLOSE (OCL): opens at 1 us and closes at 3 us: cycling, but no whole cycle.
VO VO 0 1.25
VA SQA 0 PWL(0u 0 0.2u 0 0.21u 1.2 0.9u 1.2 0.91u 0 1.2u 0 1.21u 1.2 1.9u 1.2 1.91u 0 2.2u 0 2.21u 1.2 2.9u 1.2 2.91u 0 3.2u 0 3.21u 1.2 3.9u 1.2 3.91u 0 4u 0)
BR SQR 0 V = v(SQA) + 0.03*sin(2*3.141592653589793*900e6*time)
VB SQB 0 PWL(0u 1.2 1u 1.2 1.01u 0 2u 0 2.01u 1.2 2.4u 1.2 2.41u 0 3.4u 0 3.41u 1.2 3.8u 1.2 3.81u 0 4u 0)
VC CST 0 PWL(0 1.2 4u 1.15)
VL LST 0 PWL(0u 1.2 2u 1.2 2.01u 0 4u 0)
VU STU 0 PWL(0u 0 1u 0 1.01u 1.2 4u 1.2)
VP COP 0 PWL(0u 0 1u 0 1.01u 1.2 3u 1.2 3.01u 0 4u 0)
VQ OCL 0 PWL(0u 1.2 1u 1.2 1.01u 0 3u 0 3.01u 1.2 4u 1.2)
.save v(VO) v(SQA) v(SQR) v(SQB) v(CST) v(LST) v(STU) v(COP) v(OCL)
.control
set num_threads=1
tran 20p 4u 0 20p
let cy_v = v(SQA)
let cy_hi = 0.6*v(VO)
let cy_lo = 0.4*v(VO)
let cy_p = v(SQA)*v(SQA)
let cy_t1 = 0
let cy_t2 = 4e-6
.include ../../benches/lib/cycles.spice
set fig_name = even_n_close
let fig_val = cy_nc
let fig_ok = cy_ok
.include ../../benches/lib/figure.spice
set fig_name = even_n_open
let fig_val = cy_no
let fig_ok = cy_ok
.include ../../benches/lib/figure.spice
set fig_name = even_cycling
let fig_val = cy_cycling
let fig_ok = cy_ok
.include ../../benches/lib/figure.spice
set fig_name = even_whole
let fig_val = cy_n
let fig_ok = cy_mok
.include ../../benches/lib/figure.spice
set fig_name = even_duty
let fig_val = cy_duty
let fig_ok = cy_mok
.include ../../benches/lib/figure.spice
set fig_name = even_mean
let fig_val = cy_mean
let fig_ok = cy_mok
.include ../../benches/lib/figure.spice
set fig_name = even_ta_us
let fig_val = 1e6*cy_ta
let fig_ok = cy_mok
.include ../../benches/lib/figure.spice
set fig_name = even_tb_us
let fig_val = 1e6*cy_tb
let fig_ok = cy_mok
.include ../../benches/lib/figure.spice
set fig_name = even_open1_us
let fig_val = 1e6*cy_to1
let fig_ok = cy_ok and (cy_no ge 1)
.include ../../benches/lib/figure.spice
set fig_name = even_close1_us
let fig_val = 1e6*cy_tc1
let fig_ok = cy_ok and (cy_nc ge 1)
.include ../../benches/lib/figure.spice
let cy_v = v(SQR)
let cy_hi = 0.6*v(VO)
let cy_lo = 0.4*v(VO)
let cy_p = v(SQR)*v(SQR)
let cy_t1 = 0
let cy_t2 = 4e-6
.include ../../benches/lib/cycles.spice
set fig_name = ripple_n_close
let fig_val = cy_nc
let fig_ok = cy_ok
.include ../../benches/lib/figure.spice
set fig_name = ripple_n_open
let fig_val = cy_no
let fig_ok = cy_ok
.include ../../benches/lib/figure.spice
set fig_name = ripple_cycling
let fig_val = cy_cycling
let fig_ok = cy_ok
.include ../../benches/lib/figure.spice
set fig_name = ripple_whole
let fig_val = cy_n
let fig_ok = cy_mok
.include ../../benches/lib/figure.spice
set fig_name = ripple_duty
let fig_val = cy_duty
let fig_ok = cy_mok
.include ../../benches/lib/figure.spice
set fig_name = ripple_mean
let fig_val = cy_mean
let fig_ok = cy_mok
.include ../../benches/lib/figure.spice
set fig_name = ripple_ta_us
let fig_val = 1e6*cy_ta
let fig_ok = cy_mok
.include ../../benches/lib/figure.spice
set fig_name = ripple_tb_us
let fig_val = 1e6*cy_tb
let fig_ok = cy_mok
.include ../../benches/lib/figure.spice
set fig_name = ripple_open1_us
let fig_val = 1e6*cy_to1
let fig_ok = cy_ok and (cy_no ge 1)
.include ../../benches/lib/figure.spice
set fig_name = ripple_close1_us
let fig_val = 1e6*cy_tc1
let fig_ok = cy_ok and (cy_nc ge 1)
.include ../../benches/lib/figure.spice
let cy_v = v(SQB)
let cy_hi = 0.6*v(VO)
let cy_lo = 0.4*v(VO)
let cy_p = v(SQB)*v(SQB)
let cy_t1 = 0
let cy_t2 = 4e-6
.include ../../benches/lib/cycles.spice
set fig_name = uneven_n_close
let fig_val = cy_nc
let fig_ok = cy_ok
.include ../../benches/lib/figure.spice
set fig_name = uneven_n_open
let fig_val = cy_no
let fig_ok = cy_ok
.include ../../benches/lib/figure.spice
set fig_name = uneven_cycling
let fig_val = cy_cycling
let fig_ok = cy_ok
.include ../../benches/lib/figure.spice
set fig_name = uneven_whole
let fig_val = cy_n
let fig_ok = cy_mok
.include ../../benches/lib/figure.spice
set fig_name = uneven_duty
let fig_val = cy_duty
let fig_ok = cy_mok
.include ../../benches/lib/figure.spice
set fig_name = uneven_mean
let fig_val = cy_mean
let fig_ok = cy_mok
.include ../../benches/lib/figure.spice
set fig_name = uneven_ta_us
let fig_val = 1e6*cy_ta
let fig_ok = cy_mok
.include ../../benches/lib/figure.spice
set fig_name = uneven_tb_us
let fig_val = 1e6*cy_tb
let fig_ok = cy_mok
.include ../../benches/lib/figure.spice
set fig_name = uneven_open1_us
let fig_val = 1e6*cy_to1
let fig_ok = cy_ok and (cy_no ge 1)
.include ../../benches/lib/figure.spice
set fig_name = uneven_close1_us
let fig_val = 1e6*cy_tc1
let fig_ok = cy_ok and (cy_nc ge 1)
.include ../../benches/lib/figure.spice
let cy_v = v(CST)
let cy_hi = 0.6*v(VO)
let cy_lo = 0.4*v(VO)
let cy_p = v(CST)*v(CST)
let cy_t1 = 0
let cy_t2 = 4e-6
.include ../../benches/lib/cycles.spice
set fig_name = steady_n_close
let fig_val = cy_nc
let fig_ok = cy_ok
.include ../../benches/lib/figure.spice
set fig_name = steady_n_open
let fig_val = cy_no
let fig_ok = cy_ok
.include ../../benches/lib/figure.spice
set fig_name = steady_cycling
let fig_val = cy_cycling
let fig_ok = cy_ok
.include ../../benches/lib/figure.spice
set fig_name = steady_whole
let fig_val = cy_n
let fig_ok = cy_mok
.include ../../benches/lib/figure.spice
set fig_name = steady_duty
let fig_val = cy_duty
let fig_ok = cy_mok
.include ../../benches/lib/figure.spice
set fig_name = steady_mean
let fig_val = cy_mean
let fig_ok = cy_mok
.include ../../benches/lib/figure.spice
set fig_name = steady_ta_us
let fig_val = 1e6*cy_ta
let fig_ok = cy_mok
.include ../../benches/lib/figure.spice
set fig_name = steady_tb_us
let fig_val = 1e6*cy_tb
let fig_ok = cy_mok
.include ../../benches/lib/figure.spice
set fig_name = steady_open1_us
let fig_val = 1e6*cy_to1
let fig_ok = cy_ok and (cy_no ge 1)
.include ../../benches/lib/figure.spice
set fig_name = steady_close1_us
let fig_val = 1e6*cy_tc1
let fig_ok = cy_ok and (cy_nc ge 1)
.include ../../benches/lib/figure.spice
let cy_v = v(LST)
let cy_hi = 0.6*v(VO)
let cy_lo = 0.4*v(VO)
let cy_p = v(LST)*v(LST)
let cy_t1 = 0
let cy_t2 = 4e-6
.include ../../benches/lib/cycles.spice
set fig_name = lost_n_close
let fig_val = cy_nc
let fig_ok = cy_ok
.include ../../benches/lib/figure.spice
set fig_name = lost_n_open
let fig_val = cy_no
let fig_ok = cy_ok
.include ../../benches/lib/figure.spice
set fig_name = lost_cycling
let fig_val = cy_cycling
let fig_ok = cy_ok
.include ../../benches/lib/figure.spice
set fig_name = lost_whole
let fig_val = cy_n
let fig_ok = cy_mok
.include ../../benches/lib/figure.spice
set fig_name = lost_duty
let fig_val = cy_duty
let fig_ok = cy_mok
.include ../../benches/lib/figure.spice
set fig_name = lost_mean
let fig_val = cy_mean
let fig_ok = cy_mok
.include ../../benches/lib/figure.spice
set fig_name = lost_ta_us
let fig_val = 1e6*cy_ta
let fig_ok = cy_mok
.include ../../benches/lib/figure.spice
set fig_name = lost_tb_us
let fig_val = 1e6*cy_tb
let fig_ok = cy_mok
.include ../../benches/lib/figure.spice
set fig_name = lost_open1_us
let fig_val = 1e6*cy_to1
let fig_ok = cy_ok and (cy_no ge 1)
.include ../../benches/lib/figure.spice
set fig_name = lost_close1_us
let fig_val = 1e6*cy_tc1
let fig_ok = cy_ok and (cy_nc ge 1)
.include ../../benches/lib/figure.spice
let cy_v = v(STU)
let cy_hi = 0.6*v(VO)
let cy_lo = 0.4*v(VO)
let cy_p = v(STU)*v(STU)
let cy_t1 = 0
let cy_t2 = 4e-6
.include ../../benches/lib/cycles.spice
set fig_name = startup_n_close
let fig_val = cy_nc
let fig_ok = cy_ok
.include ../../benches/lib/figure.spice
set fig_name = startup_n_open
let fig_val = cy_no
let fig_ok = cy_ok
.include ../../benches/lib/figure.spice
set fig_name = startup_cycling
let fig_val = cy_cycling
let fig_ok = cy_ok
.include ../../benches/lib/figure.spice
set fig_name = startup_whole
let fig_val = cy_n
let fig_ok = cy_mok
.include ../../benches/lib/figure.spice
set fig_name = startup_duty
let fig_val = cy_duty
let fig_ok = cy_mok
.include ../../benches/lib/figure.spice
set fig_name = startup_mean
let fig_val = cy_mean
let fig_ok = cy_mok
.include ../../benches/lib/figure.spice
set fig_name = startup_ta_us
let fig_val = 1e6*cy_ta
let fig_ok = cy_mok
.include ../../benches/lib/figure.spice
set fig_name = startup_tb_us
let fig_val = 1e6*cy_tb
let fig_ok = cy_mok
.include ../../benches/lib/figure.spice
set fig_name = startup_open1_us
let fig_val = 1e6*cy_to1
let fig_ok = cy_ok and (cy_no ge 1)
.include ../../benches/lib/figure.spice
set fig_name = startup_close1_us
let fig_val = 1e6*cy_tc1
let fig_ok = cy_ok and (cy_nc ge 1)
.include ../../benches/lib/figure.spice
let cy_v = v(COP)
let cy_hi = 0.6*v(VO)
let cy_lo = 0.4*v(VO)
let cy_p = v(COP)*v(COP)
let cy_t1 = 0
let cy_t2 = 4e-6
.include ../../benches/lib/cycles.spice
set fig_name = closeopen_n_close
let fig_val = cy_nc
let fig_ok = cy_ok
.include ../../benches/lib/figure.spice
set fig_name = closeopen_n_open
let fig_val = cy_no
let fig_ok = cy_ok
.include ../../benches/lib/figure.spice
set fig_name = closeopen_cycling
let fig_val = cy_cycling
let fig_ok = cy_ok
.include ../../benches/lib/figure.spice
set fig_name = closeopen_whole
let fig_val = cy_n
let fig_ok = cy_mok
.include ../../benches/lib/figure.spice
set fig_name = closeopen_duty
let fig_val = cy_duty
let fig_ok = cy_mok
.include ../../benches/lib/figure.spice
set fig_name = closeopen_mean
let fig_val = cy_mean
let fig_ok = cy_mok
.include ../../benches/lib/figure.spice
set fig_name = closeopen_ta_us
let fig_val = 1e6*cy_ta
let fig_ok = cy_mok
.include ../../benches/lib/figure.spice
set fig_name = closeopen_tb_us
let fig_val = 1e6*cy_tb
let fig_ok = cy_mok
.include ../../benches/lib/figure.spice
set fig_name = closeopen_open1_us
let fig_val = 1e6*cy_to1
let fig_ok = cy_ok and (cy_no ge 1)
.include ../../benches/lib/figure.spice
set fig_name = closeopen_close1_us
let fig_val = 1e6*cy_tc1
let fig_ok = cy_ok and (cy_nc ge 1)
.include ../../benches/lib/figure.spice
let cy_v = v(OCL)
let cy_hi = 0.6*v(VO)
let cy_lo = 0.4*v(VO)
let cy_p = v(OCL)*v(OCL)
let cy_t1 = 0
let cy_t2 = 4e-6
.include ../../benches/lib/cycles.spice
set fig_name = openclose_n_close
let fig_val = cy_nc
let fig_ok = cy_ok
.include ../../benches/lib/figure.spice
set fig_name = openclose_n_open
let fig_val = cy_no
let fig_ok = cy_ok
.include ../../benches/lib/figure.spice
set fig_name = openclose_cycling
let fig_val = cy_cycling
let fig_ok = cy_ok
.include ../../benches/lib/figure.spice
set fig_name = openclose_whole
let fig_val = cy_n
let fig_ok = cy_mok
.include ../../benches/lib/figure.spice
set fig_name = openclose_duty
let fig_val = cy_duty
let fig_ok = cy_mok
.include ../../benches/lib/figure.spice
set fig_name = openclose_mean
let fig_val = cy_mean
let fig_ok = cy_mok
.include ../../benches/lib/figure.spice
set fig_name = openclose_ta_us
let fig_val = 1e6*cy_ta
let fig_ok = cy_mok
.include ../../benches/lib/figure.spice
set fig_name = openclose_tb_us
let fig_val = 1e6*cy_tb
let fig_ok = cy_mok
.include ../../benches/lib/figure.spice
set fig_name = openclose_open1_us
let fig_val = 1e6*cy_to1
let fig_ok = cy_ok and (cy_no ge 1)
.include ../../benches/lib/figure.spice
set fig_name = openclose_close1_us
let fig_val = 1e6*cy_tc1
let fig_ok = cy_ok and (cy_nc ge 1)
.include ../../benches/lib/figure.spice

.endc
.end
