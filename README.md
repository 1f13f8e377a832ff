# ROBEH: RF-to-DC harvester IP for SKY130

ROBEH turns the 900 MHz field at a batteryless sensor tag's 50 ohm antenna into a switched
supply: 1.0 V at 1 uA from -14 dBm available, over -40 to 85 C, on SKY130. A Dickson multiplier
of six diode-connected nfet_01v8_lvt, each in its own deep-n-well pocket, charges 10 pF of MIM
storage behind an L-match that steps the antenna voltage up. The Shockley-Bessel optimum would
ask millimetres of lvt width, so the diodes are capacitance-limited: the design script predicts
the drawn rectifier at every corner (a network of the drawn tile's extraction, with a diode law
from block runs at the swing and the RF node's harmonics), a bench of its own holds that
prediction to the transistors within 30 mV, and its map set the diodes, plates and inductor. A
shunt clamp holds the output below 1.9 V in a strong field; its shunt nfet mirrors the sense
current, so the gate's impedance falls as the clamp current rises and the loop stays stable over
the whole range. A wake-up detector, biased from the reference so that it is up before the
output, keeps a PMOS load switch open until the output is up (closes at 1.05 V, opens at 0.90 V,
by divider ratio), with a keeper that needs no comparator to hold it open, a driver that
regenerates through each transition, and a fall path on its bias that opens the switch in time
at the cold corner.

Every cell is drawn (one short Magic Tcl script a cell, placing the kit's device generators) and
the chain's rows judge their extractions, with each pocket's junction from the kit at the corner
and the detector's resistors at the corner's temperature. Each block's operation is on
its block page in doc/ (robeh_mult.md, robeh_clamp.md, robeh_det.md, robeh_switch.md,
robeh_store.md). An envelope-domain Verilog-A model
(model/robeh.va, OpenVAF), whose parameters come from block runs of the cells at each corner,
follows the transistors and sweeps the available power; the datasheet is doc/datasheet.md.

## Block diagram

```
 bench (off-core)                  |  robeh_core (SKY130)
 V_ant --50 ohm--L 225 nH (Q=10)-- RF -+-- robeh_match (drawn): 9 fF MIM shunt -- VSS
                                       +-- robeh_mult (drawn): 6 lvt diodes of 7.5 um in DNW
                                       |     pockets, 1.8 pF MIM couplings -- VOUT
        VOUT +-- robeh_store (drawn): 10 pF MIM -- VSS
             +-- robeh_clamp (drawn): PTAT level, hvt sense pfet, threshold sink, 25:1 nfet mirror
             |     into the shunt -- VSS
             +-- robeh_det (drawn): 36 Mohm two-ratio divider, VREF-biased comparator with a fall path
             |     on its bias, bias-ready flag, regenerating driver, keeper -- GATE
             |       VREF <-- 10 kohm <-- 0.5 V (bench)
             +-- robeh_switch (drawn): 240 um hvt PMOS, source and bulk on VOUT -- VLOAD --> load, C_L 1 pF
```

![robeh_mult layout](doc/robeh_mult_layout.png)

![robeh_switch layout](doc/robeh_switch_layout.png)

![robeh_store layout](doc/robeh_store_layout.png)

![robeh_clamp layout](doc/robeh_clamp_layout.png)

![robeh_det layout](doc/robeh_det_layout.png)

robeh_mult as drawn by `make layout` (100.2 x 76.1 um; RF-side MIMs above, the six diode tiles with
their pockets, each drawn to its diffusion and a butted body tap, VSS-side MIMs below); robeh_match
(5.0 x 5.6 um, the kit's least MIM) is doc/robeh_match_layout.png.

## Results

The verdicts of this issue's sign-off runs, made by `.ci/run` on a clean clone of commit e7775a4
(2026-12-26, 8 cores, empty HOME; `make test` took 1558 s, .ci/run 26.3 min):
`signoff run signoff/robeh_cold.toml`, `signoff/multiplier.toml`, `signoff/match.toml`,
`signoff/switch.toml`, `signoff/store.toml`, `signoff/clamp.toml` and `signoff/det.toml` each end
**SIGNOFF PASS**, and
`signoff run signoff/robeh.toml` ends **SIGNOFF OPEN** (not signed off: every item it failed is
on the pending list, `signoff/pending`, which `.ci/run` prints; faults 6 of 6 caught). Only
SIGNOFF PASS is signed off. The tables are signoff's spec/table.md of those runs. "Worst" is the
figure at the corner named in "Where"; mismatch rows give mean +/- 3 sigma of 30 samples a corner.

Netlists: every chain row ran on every cell as drawn and extracted (capacitance; each pocket's
junction from the kit at the corner; the detector's res_xhigh_po lengths times the corner's
resistance factor), with GATE's wire between the detector and the switch an estimate (20 fF in
cells/robeh_core.spice); the clamp's block rows (clampiv, clampstep, clampstab) and the
detector's (thresh, detdelay, detramp, iq) on the extractions; model_agreement on the Verilog-A
model against the same chain. Some rows' own descriptions (close_threshold, hysteresis,
quiescent) still say "schematic": they are the specification's words, and those rows too ran on
the extraction. The capacitors of every extraction are written in one sorted order (note 77),
so two builds of the same drawing give the same figures; before that, three CI runs of the same
cells had given close_threshold's lower 3-sigma end at fast_hot between 1.003 and 1.016 V.

signoff/robeh.toml:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output after the switch into 1 uA beyond the IP's own current, -14 dBm available (extracted multiplier) | at least 1 | 1.0727 | V | slow_cold iload=1e-06 pav_dbm=-14 | 1.0727 | 1.3619 | met |
| DC output power over available power into 100 kohm after the switch, -10 dBm (extracted multiplier) | at least 12 | 0 | % | typ pav_dbm=-10 rload=100000.0 | 0 | 0 | missed |
| Output at which the load switch closes, rising (schematic, untrimmed, mean +/- 3 sigma of 30 mismatch samples at each corner) | at least 0.975, at most 1.125 | 1.014 | V | fast_hot, 3sigma of 30 samples | 1.014 | 1.0834 | met |
| Close threshold less open threshold (schematic, untrimmed, mean +/- 3 sigma of 30 mismatch samples at each corner) | at least 0.1 | 0.12294 | V | fast_hot, 3sigma of 30 samples | 0.12294 | 0.17834 | met |
| From empty storage with 1 uA behind the switch: time after which the switched output stays above 0.9 V | at most 15 | 13.259 | us | slow_cold iload=1e-06 pav_dbm=-14 | 6.0885 | 13.259 | met |
| Highest output voltage at 0 dBm available with the load off, from empty storage | at most 1.9 | 1.5284 | V | slow_cold pav_dbm=0 | 1.5142 | 1.5284 | met |
| Detector plus clamp current at an output held at 1.0 V (schematic, taken from a transient) | at most 100 | 91.784 | nA | typ | 91.784 | 91.784 | met |
| Verilog-A model against the transistors: output after the switch at -14 dBm, parameters from block simulations at the same corner | at most 40 | 14.94 | mV | fast_hot iload=1e-06 pav_dbm=-14 | 2.28 | 14.94 | met |
| Output after the switch into 1 uA at -14 dBm, typical corner | at least 1 | 1.3619 | V | typ iload=1e-06 pav_dbm=-14 | 1.3619 | 1.3619 | met |
| Output at which the switch first conducts in the start-up from empty storage with 1 uA behind it: its current above 100 nA or VOUT - GATE above 50 mV, whichever comes first (the output's highest value where neither happens) | at least 0.975 | 1.1439 | V | slow_cold iload=1e-06 pav_dbm=-14 | 1.1439 | 1.3389 | met |
| Phase margin of the clamp's loop with the 10 pF store and the multiplier's output resistance, worst over the clamping range up to the 0 dBm current | at least 45 | 53.839 | deg | slow_cold | 53.839 | 79.583 | met |
| Output after the switch into 1 uA at -17 dBm available, typical corner | at least 1 | 4.4426e-05 | V | typ iload=1e-06 pav_dbm=-17 | 4.4426e-05 | 4.4426e-05 | missed (stretch) |
| Input reflection at the antenna port at -14 dBm, typical corner | at most -10 | -5.2379 | dB | typ iload=1e-06 pav_dbm=-14 | -5.2379 | -5.2379 | missed (stretch) |
| The sense run ends settled: its last microsecond moved by at most 1 mV, or the chain had visibly lost the load | at least 1 | 1 |  | typ iload=1e-06 pav_dbm=-14 | 1 | 1 | met |
| As sense_settled, typical corner | at least 1 | 1 |  | typ iload=1e-06 pav_dbm=-14 | 1 | 1 | met |
| Longest single stay of GATE between 0.1 V and VOUT - 0.1 V after the run's first microsecond: the switch never settles half-open as a linear regulator at a threshold | at most 1 | 0.025264 | us | slow_cold pav_dbm=-12 rload=100000.0 | 0.0074513 | 0.025264 | met |
| Full openings of the switch (VOUT - GATE back below 0.1 V after a full closing) in the same run: the closed state below the open threshold ends in an opening | at least 1 | 2 |  | slow_cold pav_dbm=-12 rload=100000.0 | 2 | 5 | met |
| After 40 us without RF, time from the RF's return after which the switched output stays above 0.9 V (the start-up limit) | at most 15 | 3.8855 | us | typ iload=1e-06 pav_dbm=-14 | 3.8855 | 3.8855 | met |
| Settled at 0 dBm with 1 uA behind the closed switch, then stepped to -14 dBm: the switched output stays above 0.9 V | at least 0.9 | 1.3443 | V | slow_cold iload=1e-06 pav_dbm=-14 | 1.3443 | 1.4123 | met |
| Design script against transistors: rectifier-only V_L (multiplier and match as drawn, behind the antenna and inductor, into a DC sink of 1 uA plus the IP's own current at the corner), \|script - transistors\| | at most 30 | 7.2 | mV | slow_cold iload=1e-06 pav_dbm=-14 | 2.86 | 7.2 | met |
| The switch closes once in the start-up from empty, with C_L = 1 pF beside the 1 uA load | at least 1, at most 1 | 1 |  | typ iload=1e-06 pav_dbm=-14 | 1 | 1 | met |
| Largest VOUT - GATE while VOUT is below 0.85 V, on the ramp up from 0 and on each return through 0.3-0.8 V, every corner and every mismatch sample | at most 0.05 | 0.017393 | V | slow_cold sample 22 | 0.00026573 | 0.017393 | met |
| Largest voltage across any MOS device at 0 dBm, load off, against the 1.8 V devices' limit of 1.95 V (SkyWater SKY130 PDK documentation, Device details, 1.8V low-VT NMOS FET: operating voltages where the SPICE models are valid, V_DS and V_GS 0 to 1.95 V) | at most 1.95 | 1.5284 | V | slow_cold pav_dbm=0 | 1.5142 | 1.5284 | met (stretch) |
| Clamp current at VOUT = 1.85 V, block alone, DC sweep: 1.5 x the multiplier's 0 dBm current | at least 150 | 360.99 | uA | slow_cold | 360.99 | 360.99 | met |
| Clamp current at VOUT = 1.0 V, block alone, DC sweep | at most 10 | 1.3419 | nA | typ | 1.3419 | 1.3419 | met |
| Clamp current at VOUT = 1.2 V, block alone, DC sweep | at most 1000 | 19.578 | nA | fast_hot | 19.578 | 19.578 | met |
| Clamp current at VOUT = 1.35 V, block alone, DC sweep: the chain's -14 dBm operating point at typ, within the IP's own-current budget of 100 nA | at most 100 | 48.935 | nA | typ | 48.935 | 48.935 | met |
| Largest difference of VOUT between the loop bench's split copy (the clamp's sense and shunt instantiated apart, joined at GATE) and the whole clamp at the same current, 1 uA to 150 uA (DC) | at most 1 | 0.01433 | mV | fast_hot | 2.4497e-07 | 0.01433 | met |
| Lowest VOUT when 0 dBm (150 uA, shunt clamping) steps to -14 dBm (1.25 V behind 100 kohm) with 1 uA on VOUT and 10 pF: block-level release | at least 0.9 | 1.1494 | V | fast_hot | 1.1494 | 1.1511 | met |
| As vsg_dead, for the nominal sample at each corner | at most 0.05 | 0.016196 | V | slow_cold | 0.00053531 | 0.016196 | met |
| Closings of the switch on the slow ramp 0 -> 1.4 -> 0.3 -> 1.4 -> 0.6 V fed through 100 kohm with the store: one on each rise, none from chatter at the threshold (nominal sample at each corner) | at least 2, at most 2 | 2 |  | typ | 2 | 2 | met |
| As the hysteresis row, for the nominal sample at each corner | at least 0.1 | 0.1558 | V | fast_hot | 0.1558 | 0.17306 | met |
| VOUT - GATE below 0.85 V on 0.3 V/us ramps from 0 V and on a fast return through 0.3 V | at most 0.05 | 0.024846 | V | slow_cold | 0.007826 | 0.024846 | met |
| VOUT at the first closing on a 0.3 V/us ramp from 0 V: no closing below the close threshold's lower limit | at least 0.975 | 1.0645 | V | typ | 1.0645 | 1.0976 | met |
| One closing in the first rising pass at 0.3 V/us and its hold | at least 1, at most 1 | 1 |  | typ | 1 | 1 | met |
| Load switch drop at 11 uA, VOUT = 1.0 V, GATE = 0 V, block alone | at most 20 | 14.171 | mV | slow_cold | 14.171 | 14.171 | met |
| Load switch leakage into VLOAD = 0 V at Vsg = 50 mV, VOUT = 1.0 V, block alone (the keeper's 50 mV) | at most 100 | 1.0315 | nA | fast_hot | 1.0315 | 1.0315 | met |
| Detector delay, VOUT stepped from 1.0 V to 1.15 V (100 mV past the close threshold) to GATE at VOUT/2 | at most 1 | 1.0172 | us | slow_cold | 1.0172 | 1.0172 | missed |
| Detector delay, VOUT stepped from 1.0 V (closed) to 0.8 V (100 mV past the open threshold) to GATE at VOUT/2 | at most 1 | 0.95247 | us | slow_cold | 0.95247 | 0.95247 | met |

signoff/robeh_cold.toml:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| As the specification's sensitivity row: output after the switch into 1 uA beyond the IP's own current, -14 dBm available, ff at -40 C | at least 1 | 1.0892 | V | ff_cold_rclow iload=1e-06 pav_dbm=-14 | 1.0892 | 1.2247 | met |
| The sense run ends settled: its last microsecond moved by at most 1 mV, or the chain had visibly lost the load | at least 1 | 1 |  | ff_cold iload=1e-06 pav_dbm=-14 | 1 | 1 | met |
| As the specification's startup row: from empty storage with 1 uA behind the switch, time after which the switched output stays above 0.9 V, ff at -40 C | at most 15 | 8.8706 | us | ff_cold iload=1e-06 pav_dbm=-14 | 8.8134 | 8.8706 | met |
| The switch closes once in the start-up from empty, with C_L = 1 pF beside the 1 uA load | at least 1, at most 1 | 1 |  | ff_cold iload=1e-06 pav_dbm=-14 | 1 | 1 | met |
| As rect_error: the design script against transistors, rectifier-only V_L into 1 uA plus the IP's own current, ff at -40 C | at most 30 | 7.62 | mV | ff_cold_rclow iload=1e-06 pav_dbm=-14 | 4.39 | 7.62 | met |

signoff/multiplier.toml:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RF-node capacitance of the extracted multiplier (.ac at 900 MHz, RF at 0 V DC, VOUT held at 1.0 V, VSS and VOUT at AC ground) against the design script's sum for the same condition | at least -3, at most 3 | -0.024 | % | fast_hot | -0.024 | -0.015 | met |

signoff/match.toml:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RF-to-VSS capacitance of the extracted match (.ac at 900 MHz, RF at 0 V DC, VSS ground) against its schematic's. At least 0: the drawn MIM is not smaller than the schematic's. At most 10 %: the top plate's Magic parasitic (1.43 fF, 7.8 % at fast_hot) and some 0.4 fF of RF wiring more; 10 % of the MIM (2.2 fF at typ) is 1.3 % of the 165 fF RF node, 0.7 % in its resonance, within the inductor's +/- 2 % edges (1 % in resonance) | at least 0, at most 10 | 9.22 | % | fast_hot | 6.166 | 9.22 | met |

signoff/switch.toml:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Drop of the extracted switch at 11 uA, VOUT = 1.0 V, GATE = 0 V, block alone | at most 20 | 14.171 | mV | slow_cold | 14.171 | 14.171 | met |
| Leakage of the extracted switch into VLOAD = 0 V at Vsg = 50 mV, VOUT = 1.0 V, block alone (the keeper's 50 mV) | at most 100 | 1.0315 | nA | fast_hot | 1.0315 | 1.0315 | met |

signoff/store.toml:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VOUT-to-VSS capacitance of the extracted store (.ac at 900 MHz, VOUT at 0 V DC, VSS ground) against its schematic's. At least 0: the drawn plates are not smaller than the schematic's. At most 6 %: Magic's 469 fF on the top plates (5.3 % at fast_hot, where the MIM is least), most of it their metal 4 over the bottom plates counted through the MIM's own plate, and some 70 fF of VOUT wiring more; more storage slows the start-up from empty by as much, which the chain's startup rows judge on this extraction | at least 0, at most 6 | 5.251 | % | fast_hot | 4.136 | 5.251 | met |

signoff/clamp.toml:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Current of the extracted clamp at VOUT = 1.85 V, block alone, DC sweep: 1.5 x the multiplier's 0 dBm current | at least 150 | 360.99 | uA | slow_cold | 360.99 | 360.99 | met |

signoff/det.toml:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Close threshold of the extracted detector alone (nominal sample at each corner): VOUT where GATE falls through VOUT/2 on a 1 V/ms ramp from 0 V, ideal source, nothing on GATE; the limits of the IP's close_threshold row | at least 0.975, at most 1.125 | 1.0583 | V | fast_hot | 1.0575 | 1.0583 | met |

In short, on the design of doc/failures.md notes 52, 62, 64, 78, 80 and 82, every cell drawn and
built, with each diode's pocket drawn to its diffusion and a butted body tap and the off-core
inductor at 225 nH (note 82): sensitivity is met at every corner (1.362 / 1.073 / 1.327 V at typ /
slow_cold / fast_hot) and at ff, -40 C with resistors and capacitors typical (1.225 V) and low
(1.089 V; signoff/robeh_cold.toml), and doc/crossings.md has sense at the other crossings of ss, tt
and ff with -40, 27 and 85 C and at ff, -20 C (1.167 V at worst, ss at -40 C with passives typical);
the price of tuning over those corners is the inductor's tolerance (the design script holds 1.049 V
at every corner with the part within +/- 0.25 %, 1.025 V within +/- 0.5 % and 0.892 V within
+/- 2 %; the datasheet's Operating conditions). The least available power holding 1.0 V into 1 uA
(doc/sensitivity.md, `make sensitivity` on this design) is -15 dBm or less at typ and fast_hot and
-14 dBm at slow_cold, where -14.25 dBm gives 0.918 V: the row holds there with under 0.25 dB of
margin. The clamp's loop holds 53.8 degrees at worst on its extraction, the clamp peaks at 1.528 V
at 0 dBm; at slow_cold the drawn detector opens in 0.952 us and closes in 1.017 us, over the
project's 1 us budget (det_delay_close, on the pending list; no circuit change made for it), and
keeps VOUT - GATE at 25 mV on the 0.3 V/us fall; model_agreement is met at every corner (14.9 mV at
worst, fast_hot); the design script predicts the rectifier alone within 7.6 mV (ff, -40 C, passives
low). The start-up from empty takes 13.26 us at slow_cold (limit 15 us; 13.22 us before, the
retune's cost, note 82) and 8.87 us at ff, -40 C.
Own current with the clamp's: 91.8 nA at typ against the 100 nA row. pce is missed (0 % at every
corner: at typ and fast_hot the switch cycles; at slow_cold VOUT ends 0.5 mV under the 0.9 V below
which the bench counts the load lost, with VLOAD at 0.567 V through the closed switch; bound in note
57), and the load's supply below the open threshold at slow_cold (fault-W1, note 63) is open. The
stretch rows at -17 dBm and for the reflection are missed. CI took 26.3 min on 8 cores, the slowest
chain run, the sense run at typ, 14.3 min (doc/cost.md).

## Use

Two commands, from the project's root:

    make         # set up (Python packages), draw the cells, run
                 # the design script on them, and run the chain at the typical corner; prints V_L
                 # after the switch at -14 dBm into 1 uA
    make test    # pytest (the design script's published answers, the drawn-rectifier model's and
                 # the measurement code's cases), the layout, and the sign-off of the eight
                 # configurations

`.ci/run` installs what the tests use and runs `make test` on a clean clone with an empty HOME
(its run on a clean clone of commit e7775a4, 2026-12-26, 8 cores: `make test` 1558 s, .ci/run
26.3 min in all, within the 30-minute aim; doc/cost.md gives each bench's share: 244
bench-minutes in all, the longest chain run 14.3 min. Two scratch runs, four ngspice processes,
ran beside it, so its bench-minutes are wall time on a machine loaded above its 8 cores. The CI
runs of 8c25dc7 and 534cd79 (60.1 and 55.4 min, 480 and 438 bench-minutes) ran on a machine 2 to
3 times slower. On a 2-core machine of this speed expect about two hours from the
bench-minutes, at CI's 120-minute limit; not run).

Other targets: `make model` (model/robeh.va compiled by OpenVAF into build/model/robeh.osdi, which
the model and sweep benches load; `make test` makes it first), `make sweep` (the model from -20 to
0 dBm and back at the three corners, each with its own block runs; doc/sweep.md, made by
benches/sweep_table.py), `make loadcap` (outside CI: the start-up with C_L above 1 pF,
crossings/loadcap.toml), `make design` (the design script on the drawn cells: the optimum, the
drawn design at the sign-off corners and ff at -40 C (passives typical and low) and -20 C, the
model's error, the feasibility map; the map at six corners was not timed through `make design`;
`python3 design/robeh_design.py --predict` gives the drawn design alone in about 10 min),
`make layout`
(each drawn cell by its own script, layout/robeh_mult.tcl, robeh_match.tcl, robeh_switch.tcl,
robeh_store.tcl, robeh_clamp.tcl and robeh_det.tcl, read back and extracted with capacitance only by layout/robeh_mult_pex.tcl (any
cell), each pocket's junction put in from the kit's pw2dn over the drawn area and perimeter by
layout/robeh_mult_pockets.py, the other cells' ports by layout/pex_ports.py, into build/layout/),
`make crossings` (outside CI: each block's shortest bench at ss hot, ff cold and tt with the
passives high and low, sense and pce with the inductor at its +/- 2 % edges at every corner, the
clamp from empty at +10 dBm at the three corners, and sense at the crossings of ss, tt and ff with
-40, 27 and 85 C and at ff, -20 C; doc/crossings.md records them),
`make sensitivity` (outside CI: the sense bench from -14 to -15 dBm by 0.25 dB at every corner,
the least available power that holds 1.0 V into 1 uA; doc/sensitivity.md, made by
doc/sensitivity_table.py). The layout pictures are made by `$PYTHON_EXE layout/robeh_png.py
CELL`, the clamp's I-V by `python3
benches/clamp_iv_plot.py`, the cost table by `python3 doc/cost_table.py BUILD/signoff`, the
datasheet's curves by `python3 doc/datasheet_plots.py RUNDIR SWEEPDIR` and the datasheet itself by
`python3 doc/datasheet_fill.py RUNDIR --run TEXT --sweep TEXT` from its template
doc/datasheet.in.md and a sign-off run.

## What it needs

The project needs `signoff`, the sign-off tool of this machine's set-up, with ngspice 45, Magic,
OpenVAF and the SKY130 kit at `$PDK_ROOT/sky130A`. `signoff run signoff/robeh.toml` judges every row of the
specification at every corner (every cell as extracted); `signoff run signoff/robeh_cold.toml`
the rated output, the start-up and the design script's prediction at fast transistors in the cold
(ff, -40 C, passives typical), with the specification's limits as its own rows;
`signoff run signoff/multiplier.toml` judges the drawn multiplier alone (DRC in
KLayout's deck and Magic's full rules, LVS, its RF-node capacitance against the design script, a
planted layout fault), `signoff run signoff/match.toml` the drawn match (DRC, LVS, its
capacitance against its schematic), `signoff run signoff/switch.toml` the drawn switch (DRC, LVS,
its drop and leakage as extracted), `signoff run signoff/store.toml` the drawn store (DRC,
LVS, its capacitance against its schematic), `signoff run signoff/clamp.toml` the drawn clamp
(DRC, LVS, its sink at 1.85 V as extracted) and `signoff run signoff/det.toml` the drawn
detector (DRC, LVS, its close threshold as extracted). Each prints its verdict on its last line, and only the verdict SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list (`signoff/pending`), which
`.ci/run` prints. While working, one bench at one corner:
`signoff sim signoff/robeh.toml sense --corner typ --at pav_dbm=-14 --at iload=1e-6`.

ROBEH has no digital logic, so it has no RTL, logic bench or OpenROAD flow.

## Files

- `cells/`: one block a file (robeh_match, robeh_mult, robeh_store, robeh_clamp, robeh_det,
  robeh_switch) and robeh_core, the level above, which the chain decks include.
- `layout/`: the layout scripts of the multiplier, the match, the switch, the store, the clamp
  and the detector, the extraction, pocket and port scripts, the pictures' script.
- `benches/`: plain ngspice decks, one a bench; `benches/lib/`: the antenna source, inductor,
  reference and loads (robeh_bench.spice), the settling passes, and the measurement includes
  (input power at RF, crossings, windows, worst-of picks, the drift rule, figure printing) that
  the benches and tests/test_measure.py share; `benches/multcap.py` and `benches/matchcap.py`:
  the multiplier's and the match's own benches; `benches/rect.py` and `benches/rect.sp`: the
  rectifier alone, transistors against the design script (row rect_error); `benches/simrun.py`:
  the run helpers of the command benches.
- `model/`: the Verilog-A model (robeh.va) and the code that takes its parameters from the
  block runs (robeh_params.py); `benches/model.py` and `benches/model/`: the model bench (blocks,
  the model's envelope runs, its own sense run) and the sweep.
- `design/`: the design script (`make design`, robeh_design.py): the steady-state model of the
  two papers (robeh_model.py) and the optimum, the extraction of the kit's diode, pocket and
  MIM from ngspice runs (robeh_extract.py), the drawn-rectifier model (robeh_rect.py: the drawn
  tile's network, the diode law from block runs at the swing, the RF node's harmonics), the
  drawn design's figures and the feasibility map (robeh_map.py), and the cells' reader
  (robeh_cells.py).
- `tests/`: pytest (design script, the drawn-rectifier model's parts on known answers,
  measurement includes on the decks of tests/cases/, the model and its parameter fits) and the
  planted faults (tests/faults/).
- `signoff/`: the eight configurations (robeh, robeh_cold, multiplier, match, switch, store,
  clamp, det), the locked limits' copy, the pending list;
  `crossings/`: the crossings configurations (blocks, and sense at the temperature and process
  crossings), the load-capacitance configuration and the inductor-edge script (not run by CI).
- `doc/`: the datasheet (datasheet.md, made by datasheet_fill.py from datasheet.in.md; its curves
  startup.png, hysteresis.png and vl_pce.png by datasheet_plots.py), the model's sweep (sweep.md),
  the design review table (design_review.rst), the design failures with cause and fix
  (failures.md), the crossings (crossings.md), the cost of the CI run (cost.md, made by
  cost_table.py), the sensitivity in dBm (sensitivity.md, made by sensitivity_table.py), the
  block pages (robeh_mult.md, robeh_clamp.md, robeh_det.md, robeh_switch.md, robeh_store.md),
  the clamp's DC I-V (clamp_iv.png) and the layouts (robeh_mult_layout.png,
  robeh_match_layout.png, robeh_switch_layout.png, robeh_store_layout.png).
