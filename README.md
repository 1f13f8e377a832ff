# ROBEH: RF-to-DC harvester IP for SKY130

ROBEH turns the 900 MHz field at a batteryless sensor tag's 50 ohm antenna into a switched
supply: 1.0 V at 1 uA from -14 dBm available, over -40 to 85 C, on SKY130. A Dickson multiplier of six
diode-connected nfet_01v8_lvt charges 10 pF of MIM storage; the Shockley-Bessel optimum would ask
millimetres of lvt width for its saturation current, so the width is set by the capacitance that
the L-match can resonate, and the design script sets the model's prediction beside the
transistors'. A shunt clamp holds the output below 1.9 V in a strong field; a wake-up detector
keeps a PMOS load switch open until the output is up (closes at 1.05 V, opens at 0.90 V), with a
keeper that needs no comparator to hold it open; on a start-up ramp of 0.3 V/us the detector still
closes the switch early (open, see Results). This is the first cut: the whole chain as hand-written transistor netlists,
simulated at three corners; the multiplier's layout, the Verilog-A model and the datasheet come
next (see signoff/pending).

## Block diagram

```
 bench (off-core)                  |  robeh_core (SKY130)
 V_ant --50 ohm--L 185 nH (Q=10)-- RF -+-- robeh_match: 20 fF MIM shunt -- VSS
                                       +-- robeh_mult: 6 lvt diodes, 500 fF MIMs -- VOUT
        VOUT +-- robeh_store: 10 pF MIM -- VSS
             +-- robeh_clamp: PTAT level, pfet sense, shunt nfet -- VSS
             +-- robeh_det: 36 Mohm two-ratio divider, comparator, keeper -- GATE
             |       VREF <-- 10 kohm <-- 0.5 V (bench)
             +-- robeh_switch: 240 um hvt PMOS, source and bulk on VOUT -- VLOAD --> load, C_L 1 pF
```

## Results

Verdict of the sign-off run: **SIGNOFF OPEN** (everything that failed is on the pending list;
not signed off). The table is signoff's spec/table.md of that run: `signoff run
signoff/robeh.toml -j 8` on the sources of commit 9a1c228, 2026-12-24, 8 cores, 17 min
(rows 787 s, planted faults 236 s, about 100 CPU-min; each bench's share in doc/review.md, DR9).
Every figure is of the schematic: the multiplier's layout is the next issue. "Worst" is the figure
at the corner named in "Where"; mismatch rows give mean +/- 3 sigma of 30 samples a corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output after the switch into 1 uA beyond the IP's own current, -14 dBm available (extracted multiplier) | at least 1 | 0.9537 | V | slow_cold iload=1e-06 pav_dbm=-14 | 0.9537 | 1.1905 | missed on the schematic |
| DC output power over available power into 100 kohm after the switch, -10 dBm (extracted multiplier) | at least 12 | 0 | % | typ pav_dbm=-10 rload=100000.0 | 0 | 4.5415 | missed on the schematic |
| Output at which the load switch closes, rising (schematic, untrimmed, mean +/- 3 sigma of 30 mismatch samples at each corner) | at least 0.975, at most 1.125 | 1.0702 | V | fast_hot, 3sigma of 30 samples | 1.0382 | 1.0702 | met on the schematic |
| Close threshold less open threshold (schematic, untrimmed, mean +/- 3 sigma of 30 mismatch samples at each corner) | at least 0.1 | 0.1566 | V | fast_hot, 3sigma of 30 samples | 0.1566 | 0.16674 | met on the schematic |
| From empty storage with 1 uA behind the switch: time after which the switched output stays above 0.9 V | at most 15 | 1000 | us | slow_cold iload=1e-06 pav_dbm=-14 | 6.2935 | 1000 | missed on the schematic |
| Highest output voltage at 0 dBm available with the load off, from empty storage | at most 1.9 | 1.859 | V | slow_cold pav_dbm=0 | 1.6421 | 1.859 | met on the schematic |
| Detector plus clamp current at an output held at 1.0 V (schematic, taken from a transient) | at most 100 | 67.725 | nA | typ | 67.725 | 67.725 | met on the schematic |
| Verilog-A model against the transistors: output after the switch at -14 dBm, parameters from block simulations at the same corner | at most 40 |  | mV |  |  |  | not measured |
| Output after the switch into 1 uA at -17 dBm available, typical corner | at least 1 | 8.7616e-06 | V | typ iload=1e-06 pav_dbm=-17 | 8.7616e-06 | 8.7616e-06 | missed on the schematic (stretch) |
| Input reflection at the antenna port at -14 dBm, typical corner | at most -10 | -5.5697 | dB | typ iload=1e-06 pav_dbm=-14 | -5.5697 | -5.5697 | missed on the schematic (stretch) |
| Output after the switch into 1 uA at -14 dBm, typical corner (schematic) | at least 1 | 1.1905 | V | typ iload=1e-06 pav_dbm=-14 | 1.1905 | 1.1905 | met on the schematic |
| The sense run ends settled: its last microsecond moved by at most 1 mV, or the chain had visibly lost the load (design review DR4) | at least 1 | 1 |  | typ iload=1e-06 pav_dbm=-14 | 1 | 1 | met on the schematic |
| The switch closes once in the start-up from empty, with C_L = 1 pF beside the 1 uA load (design review DR5) | at least 1, at most 1 | 2 |  | fast_hot iload=1e-06 pav_dbm=-14 | 1 | 2 | missed on the schematic |
| Largest VOUT - GATE while VOUT is below 0.85 V, on the ramp up from 0 and on each return through 0.3-0.8 V, every corner and every mismatch sample (design review DR6) | at most 0.05 | 0.02347 | V | typ sample 17 | 0.011739 | 0.02347 | met on the schematic |
| After 40 us without RF, time from the RF's return after which the switched output stays above 0.9 V (the start-up limit) | at most 15 | 3.0739 | us | typ iload=1e-06 pav_dbm=-14 | 3.0739 | 3.0739 | met on the schematic |
| Settled at 0 dBm with 1 uA behind the closed switch, then stepped to -14 dBm: the switched output stays above 0.9 V (second review, case 1) | at least 0.9 | 1.2263 | V | fast_hot iload=1e-06 pav_dbm=-14 | 1.2263 | 1.2945 | met on the schematic |
| Largest voltage across any MOS device at 0 dBm, load off, against the 1.8 V devices' limit of 1.95 V (SkyWater SKY130 PDK documentation, Device details, 1.8V low-VT NMOS FET: operating voltages where the SPICE models are valid, V_DS and V_GS 0 to 1.95 V) | at most 1.95 | 1.859 | V | slow_cold pav_dbm=0 | 1.6421 | 1.859 | met on the schematic (stretch) |
| Clamp current at VOUT = 1.85 V, block alone, DC sweep: 1.5 x the multiplier's 0 dBm current (design review DR1) | at least 150 | 924.07 | uA | slow_cold | 924.07 | 924.07 | met on the schematic |
| Clamp current at VOUT = 1.0 V, block alone, DC sweep | at most 10 | 2.9243 | nA | typ | 2.9243 | 2.9243 | met on the schematic |
| Clamp current at VOUT = 1.2 V, block alone, DC sweep | at most 1000 | 94.637 | nA | fast_hot | 94.637 | 94.637 | met on the schematic |
| Lowest VOUT when 0 dBm (150 uA, shunt clamping) steps to -14 dBm (1.25 V behind 100 kohm) with 1 uA on VOUT and 10 pF: block-level release (second review, case 1) | at least 0.9 | 1.1475 | V | fast_hot | 1.1475 | 1.1512 | met on the schematic |
| As vsg_dead, for the nominal sample at each corner | at most 0.05 | 0.014838 | V | slow_cold | 0.0022864 | 0.014838 | met on the schematic |
| As the hysteresis row, for the nominal sample at each corner | at least 0.1 | 0.15906 | V | fast_hot | 0.15906 | 0.16428 | met on the schematic |
| VOUT - GATE below 0.85 V on 0.3 V/us ramps from 0 V and on a fast return through 0.3 V (design review DR6) | at most 0.05 | 0.84624 | V | typ | 0.8443 | 0.84624 | missed on the schematic |
| VOUT at the first closing on a 0.3 V/us ramp from 0 V: no closing below the close threshold's lower limit | at least 0.975 | 0.66068 | V | fast_hot | 0.66068 | 1.0863 | missed on the schematic |
| One closing in the first rising pass at 0.3 V/us and its hold | at least 1, at most 1 | 1 |  | typ | 1 | 1 | met on the schematic |
| Load switch drop at 11 uA, VOUT = 1.0 V, GATE = 0 V, block alone | at most 20 | 14.171 | mV | slow_cold | 14.171 | 14.171 | met on the schematic |
| Load switch leakage into VLOAD = 0 V at Vsg = 50 mV, VOUT = 1.0 V, block alone (design review, minor: leakage at the keeper's 50 mV) | at most 100 | 1.0265 | nA | fast_hot | 1.0265 | 1.0265 | met on the schematic |
| Detector delay, VOUT stepped from 1.0 V to 1.15 V (100 mV past the close threshold) to GATE at VOUT/2 | at most 1 | 0.75159 | us | slow_cold | 0.75159 | 0.75159 | met on the schematic |
| Detector delay, VOUT stepped from 1.0 V (closed) to 0.8 V (100 mV past the open threshold) to GATE at VOUT/2 | at most 1 | 0.81931 | us | slow_cold | 0.81931 | 0.81931 | met on the schematic |

In short: at the typical corner the chain delivers 1.19 V after the switch at -14 dBm into 1 uA
(sensitivity_typ), starts in 6.3 us, clamps at 1.74 V at 0 dBm and draws 68 nA. Open: the cold
corner's sensitivity (0.954 V), pce at every corner, the cold start-up, the detector's behaviour
on fast ramps (it closes the switch at 0.66 to 0.86 V on a 0.3 V/us ramp), and the model row;
signoff/pending gives each one's best figure and reason.

## Use

Two commands, from the project's root:

    make         # set up (Python packages), run the design script, run the chain at the typical
                 # corner; prints V_L after the switch at -14 dBm into 1 uA
    make test    # pytest (the design script's published answers) and the whole sign-off

`.ci/run` installs what the tests use and runs `make test` on a clean clone. Its run on a clean
clone of commit f447d1a (2026-12-24, 8 cores, empty HOME) ended SIGNOFF OPEN and exited 0 in
17 min 22 s, with 96 CPU-min of user time; on a 2-core machine expect about 50 min.

The project needs `signoff`, the sign-off tool of this machine's set-up, with ngspice 45 and the
SKY130 kit at `$PDK_ROOT/sky130A`. `signoff run signoff/robeh.toml` judges every row of the
specification at every corner and prints its verdict on its last line; only the verdict
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list
(`signoff/pending`), which `.ci/run` prints. While working, one bench at one corner:
`signoff sim signoff/robeh.toml sense --corner typ`.

## Files

- `cells/`: one block a file (robeh_match, robeh_mult, robeh_store, robeh_clamp, robeh_det,
  robeh_switch) and robeh_core, the level above, which the chain decks include.
- `benches/`: plain ngspice decks, one a bench, and `benches/lib/` (antenna source, inductor,
  reference, loads, the shared settling passes and the closing counter).
- `design/`: the design script (`make design`): the steady-state model of the two papers, the
  extraction of the diode from ngspice runs, and the sizing; `tests/`: pytest and the planted faults.
- `signoff/`: the sign-off configuration, the locked limits' copy, the pending list.
- `doc/`: the review table (review.md), the design failures with cause and fix (failures.md),
  and the clamp's DC I-V at the three corners (clamp_iv.png, made by `python3
  benches/clamp_iv_plot.py`).
