clampstab: phase margin of the shunt clamp's loop, broken at the shunt's gate
* The clamp's loop runs VOUT -> sense -> GATE -> shunt -> VOUT. The cell is two subcircuits
* joined at GATE (robeh_clamp_sense, robeh_clamp_shunt), so the bench breaks the loop there and
* keeps the cell's own devices on both sides: the sense stage drives G1, the shunt's gate is G2.
* Middlebrook's double injection (exact for a single loop, loading included) runs in two copies
* of the same circuit in one .ac: copy V injects a series voltage between G1 and G2, copy I a
* current into G2; T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(G1)/v(G2), Ti = -i(driver)/i(load).
* Around each clamp: the 10 pF store (robeh_store) and the multiplier as a DC current source
* behind its small-signal output resistance (through 1 F, so it sets the AC impedance only and
* the clamp sinks exactly the current chosen). The multiplier's output resistance at a current I
* is N n phi_t / I of the diodes (N = 6, n phi_t = 45 mV; the Shockley-Bessel law's dV_L/dI_L)
* plus N/(f C_c) of the switched couplings (6 / (900 MHz x 0.5 pF) = 13.3 kohm).
* The clamping range runs from 1 uA to 150 uA (the 0 dBm current is about 100 uA; the clamp is
* sized to sink 1.5 times it). pm_deg is the worst phase margin over the range; a point with no
* unity crossing (the loop gain below 1 everywhere) has no margin to judge and counts as 180.
* The word none is printed where a crossing cannot be read.
* Copy W is the whole cell (robeh_clamp) at the same current, DC only: split_dv_mv, the largest
* difference of its VOUT from copy V's over the range, shows that the two subcircuits biased
* apart make up the cell as instantiated in the chain (so that the loop is judged on the cell's
* own netlist, as drawn and extracted once it is).
.include ../cells/robeh_clamp.spice
.include ../cells/robeh_store.spice
.param iclamp = 1u
.param rout = {6*0.045/iclamp + 6/(900meg*0.5p)}

* copy V: series voltage injection between the sense output G1V and the shunt's gate G2V
xsv VOUTV G1V 0 robeh_clamp_sense
xhv VOUTV G2V 0 robeh_clamp_shunt
Vinj G2V G1V DC 0 AC 1
xstv VOUTV 0 robeh_store
Isv 0 VOUTV DC {iclamp}
Rov VOUTV RXV {rout}
Cov RXV 0 1

* copy I: current injection into the shunt's gate; Vd (driver side) and Vl (load side) read
* the two currents
xsi VOUTI G1I 0 robeh_clamp_sense
xhi VOUTI G2I 0 robeh_clamp_shunt
Vd G1I GJ DC 0
Vl GJ G2I DC 0
Iinj 0 GJ DC 0 AC 1
xsti VOUTI 0 robeh_store
Isi 0 VOUTI DC {iclamp}
Roi VOUTI RXI {rout}
Coi RXI 0 1

* copy W: the whole cell at the same current (DC operating point only)
xcw VOUTW 0 robeh_clamp
xstw VOUTW 0 robeh_store
Isw 0 VOUTW DC {iclamp}

.options reltol=1e-4 abstol=1e-15 gmin=1e-15
.control
* one thread a run, so that a run repeats to the last digit
set num_threads=1
let pm_worst = 180
let bad = 0
let dv_worst = 0
foreach ic 1e-6 3e-6 10e-6 30e-6 100e-6 150e-6
  alterparam iclamp = $ic
  reset
  op
  let vdc = v(voutv)
  let vdci = v(vouti)
  let dvw = 1000*abs(v(voutv) - v(voutw))
  if dvw > dv_worst
    let dv_worst = dvw
  end
  set vdcs = "$&vdc"
  set vdcis = "$&vdci"
  ac dec 40 1k 20g
  let tv = -v(g1v)/v(g2v)
  let ti = -i(vd)/i(vl)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tmag = abs(t)
  let tph = 180/pi*cph(t)
  let gain0 = 20*log10(tmag[0])
  * the first fall of |T| through 1, read point by point (no .meas, whose failure would keep an
  * old value)
  let j = 1
  let found = 0
  let fc = 0
  let pm = 180
  while j < length(tmag)
    if found = 0
      if tmag[j-1] > 1
        if tmag[j] <= 1
          let found = 1
          let w = (log(tmag[j-1]))/(log(tmag[j-1]) - log(tmag[j]))
          let fr = real(frequency)
          let fc = fr[j-1]*exp(w*log(fr[j]/fr[j-1]))
          let pm = 180 + tph[j-1] + w*(tph[j] - tph[j-1])
        end
      end
    end
    let j = j + 1
  end
  if tmag[0] > 1
    if found = 0
      let bad = bad + 1
    end
  end
  echo "point I = $ic A: VOUT = $vdcs V (copy I $vdcis V), loop gain $&gain0 dB at 1 kHz, crossing $&fc Hz, margin $&pm deg"
  if pm < pm_worst
    let pm_worst = pm
  end
end
echo "split_dv_mv = $&dv_worst"
if bad > 0
  echo "pm_deg = none"
else
  echo "pm_deg = $&pm_worst"
end
.endc
.end
