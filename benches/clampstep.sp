* clampstep: release of the shunt clamp when the available power drops from 0 dBm to -14 dBm.
* Block level: robeh_clamp, 10 pF of storage, a
* source standing in for the multiplier, and the 1 uA load on VOUT from t = 0.
*   0 dBm (t < 2 us): an ideal 150 uA whose compliance ends at 1.95 V (tanh roll-off, about
*     150 uA at 1.85 V and 0 at 1.95 V).
*   -14 dBm (t > 2 us, stepped in 1 ns): 1.25 V open circuit behind 100 kohm, about 2 uA at 1.05 V.
* The run starts from VOUT = 1.6 V (.ic, near the clamp's 0 dBm level; the other nodes take their
* DC values there), overshoots once (to 1.73 V at slow_cold, the clamp's turn-on at 15 V/us) and is
* within 10 mV of its 0 dBm level after 0.5 us.
* Figures: vout_pk (highest VOUT from 0.5 us to the step), vout_ripple_mv (peak to peak in the last
* microsecond before the step; a relaxation oscillation shows here), vout_min (lowest VOUT after the
* step, must stay above 0.9 V), vout_end (VOUT at 8 us), vdev_max (largest voltage between any two
* of the clamp's nodes over the run, from VOUT and the saved inner nodes; the others are inner
* nodes of series stacks between these and VSS).
.include ../cells/robeh_clamp.spice

Xdut VOUT 0 robeh_clamp
C1 VOUT 0 10p
Iload VOUT 0 1u
* sel is 1 at 0 dBm and 0 at -14 dBm
Vsel SEL 0 PWL(0 1 2u 1 2.001u 0)
B0dbm 0 VOUT I = 150u*v(SEL)*tanh((1.95-v(VOUT))/0.03)
B14dbm 0 VOUT I = (1-v(SEL))*(1.25-v(VOUT))/100k

.ic v(VOUT)=1.6
.save v(VOUT) v(xdut.gate) v(xdut.xsense.ref) v(xdut.xsense.bias)
.control
* one thread a run, so that a run repeats to the last digit
set num_threads=1
tran 2n 8u
meas tran vpk max v(VOUT) from=0.5u to=2u
meas tran vlo1 min v(VOUT) from=1u to=2u
meas tran vhi1 max v(VOUT) from=1u to=2u
meas tran vmin min v(VOUT) from=2u to=8u
meas tran vend find v(VOUT) at=8u
let vout_pk = vpk
let vout_ripple_mv = (vhi1 - vlo1)*1000
let vout_min = vmin
let vout_end = vend
let nmax = vecmax(v(VOUT))
if vecmax(v(xdut.gate)) > nmax
  let nmax = vecmax(v(xdut.gate))
end
if vecmax(v(xdut.xsense.ref)) > nmax
  let nmax = vecmax(v(xdut.xsense.ref))
end
if vecmax(v(xdut.xsense.bias)) > nmax
  let nmax = vecmax(v(xdut.xsense.bias))
end
let nmin = 0
if vecmin(v(xdut.gate)) < nmin
  let nmin = vecmin(v(xdut.gate))
end
if vecmin(v(xdut.xsense.ref)) < nmin
  let nmin = vecmin(v(xdut.xsense.ref))
end
if vecmin(v(xdut.xsense.bias)) < nmin
  let nmin = vecmin(v(xdut.xsense.bias))
end
let vdev_max = nmax - nmin
echo "vout_pk = $&vout_pk"
echo "vout_ripple_mv = $&vout_ripple_mv"
echo "vout_min = $&vout_min"
echo "vout_end = $&vout_end"
echo "vdev_max = $&vdev_max"
.endc
.end
