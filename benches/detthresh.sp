* detthresh: the detector alone, its close threshold on a slow ramp of VOUT
* VOUT is ramped from an ideal source 0 -> 1.3 V at 1 V/ms with VREF (0.5 V through 10 kohm) on,
* and nothing on GATE but the detector's own XCGV and keeper. The block-alone threshold of the
* cell (signoff/det.toml judges it on the extraction); the chain's thresholds, with the switch,
* the clamp and the store on VOUT behind 100 kohm, are the thresh bench's.
* Figure (lib/cross.spice): v_close: VOUT where GATE first falls through VOUT/2 after 0.5 ms.
.include lib/robeh_bench.spice
.include ../cells/robeh_det.spice

Vout VOUT 0 PWL(0 0 1.3m 1.3)
xref VREF 0 robeh_vref
xdet VOUT VREF GATE 0 robeh_det
.save v(VOUT) v(GATE)
.control
* one thread a run, so that a run repeats to the last digit
set num_threads=1
* all nodes start at 0 V with VOUT (no operating point: the divider's model can find a false one)
tran 1u 1.3m uic
let cr_x = v(VOUT)
let cr_a = v(GATE)
let cr_b = 0.5*v(VOUT)
let cr_dir = -1
let cr_t1 = 0.5e-3
let cr_t2 = 1.3e-3
let cr_lead = 0
.include lib/cross.spice
set fig_name = v_close
let fig_val = cr_val
let fig_ok = cr_ok
.include lib/figure.spice
.endc
.end
