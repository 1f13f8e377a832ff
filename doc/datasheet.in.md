# ROBEH datasheet: RF-to-DC harvester IP for SKY130

{{GENERATED}}

Figures: the sign-off run {{RUN}}. Min and max are over the corners typ, slow_cold and fast_hot
(for the mismatch rows: of mean - 3 sigma and mean + 3 sigma of 30 samples a corner); typ is the
typical corner. The rows marked "ff, -40 C" are the chain at fast transistors in the cold, with
resistors and capacitors typical and low (signoff/robeh_cold.toml, run beside it; min and max over
both). Every other figure names the run that made it.

## What it is

ROBEH turns the 900 MHz field at a batteryless sensor tag's 50 ohm antenna into a switched
supply: 1.0 V at 1 uA from -14 dBm of available power, over -40 to 85 C, on SKY130. An off-core
series inductor and a 9 fF on-core MIM form an L-match that steps the antenna voltage up; a
six-diode Dickson multiplier of nfet_01v8_lvt, each diode in its own deep-n-well pocket, charges
10 pF of MIM storage (VOUT); a shunt clamp, whose shunt nfet mirrors a sense current so that its
loop stays stable over the whole clamping range, holds VOUT below 1.9 V in a strong field; a wake-up
detector, biased from the 0.5 V reference, keeps a PMOS load switch open until VOUT is up (closes
at 1.05 V, opens at 0.90 V, by divider ratio), so that the load on VLOAD sees either nothing or a
supply above the open threshold where the detector opens in time (at each corner the sign-off
run checks it: "The load's supply while the switch is closed"). It has no digital logic and needs
no supply of its own.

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
             +-- robeh_switch (drawn): 240 um hvt PMOS, source and bulk on VOUT -- VLOAD --> load, C_L
```

## Pins (robeh_core)

| Pin | Direction | Description | Range |
|---|---|---|---|
| RF | input | The multiplier's input and the match's shunt MIM; driven from the 50 ohm antenna through the off-core series inductor (see Operating conditions) | 900 MHz; available power at the antenna -20 to 0 dBm (0 dBm is the highest simulated; see Absolute maximum ratings) |
| VOUT | output (stored supply) | The multiplier's output on the 10 pF store; the clamp, detector and switch take their supply from it. The rated load goes on VLOAD; a load on VOUT would bypass the switch | 0 V (empty) to at most 1.9 V (clamp row, 0 dBm, load off) |
| VLOAD | output (switched supply) | The load switch's drain: 0 V while VOUT is below the close threshold, VOUT less the switch's drop once it has closed | 1 uA rated (the switch's drop is budgeted to 20 mV at 11 uA); C_L up to the figure of "Load capacitance" |
| VREF | input | The detector's reference: 0.5 V fed through 10 kohm, present from t = 0, before VOUT rises; it drives gates only (its current is the gate leakage) | 0.5 V (the thresholds scale with it: 1.05 V and 0.90 V at 0.5 V) |
| VSS | ground | The substrate and the only ground | 0 V |

## Absolute maximum ratings

The SkyWater kit's documentation gives, for each device, the terminal voltages over which its
SPICE models are valid; ROBEH takes these as its absolute maximum ratings, as the project's row
vdev_max does. ROBEH uses nfet_01v8_lvt (the multiplier's diodes, the detector), nfet_01v8,
pfet_01v8, pfet_01v8_lvt, pfet_01v8_hvt (the load switch), cap_mim_m3_1, res_xhigh_po and
res_high_po.

| Device | Rating | Source |
|---|---|---|
| nfet_01v8_lvt | V_DS and V_GS 0 to 1.95 V; V_BS +0.3 to -1.95 V | SkyWater SKY130 PDK documentation, Device details, 1.8V low-VT NMOS FET (operating voltages where the SPICE models are valid) |
| nfet_01v8 | V_DS and V_GS 0 to 1.95 V; V_BS +0.3 to -1.95 V | same documentation, Device details, 1.8V NMOS FET |
| pfet_01v8_hvt | V_DS and V_GS 0 to -1.95 V; V_BS -0.1 to +1.95 V | same documentation, Device details, 1.8V high-VT PMOS FET |
| pfet_01v8 | V_DS and V_GS 0 to -1.95 V; V_BS -0.1 to +1.95 V | same documentation, Device details, 1.8V PMOS FET |
| pfet_01v8_lvt | V_DS and V_GS 0 to -1.95 V; V_BS -0.1 to +1.95 V | same documentation, Device details, 1.8V low-VT PMOS FET |
| cap_mim_m3_1 | abs(V_c0 - V_c1) 0 to 5.0 V | same documentation, Device details, MiM Capacitor |

For the IP this gives:

| Quantity | Rating | How it is held |
|---|---|---|
| VOUT and VLOAD to VSS | at most 1.95 V | the clamp; row clamp (at most 1.9 V at 0 dBm, load off) and row vdev_max (largest voltage across any MOS device at 0 dBm, at most 1.95 V): {{vdev_max.greatest}} V at worst |
| Available power at the antenna | 0 dBm | the highest power simulated; above it no run was made and nothing is rated |
| VREF to VSS | 0 to 1.95 V | it drives nfet gates only |
| Ambient temperature, operating | -40 to 85 C | the corners' temperatures; no run outside them |

Not checked by any run: the body bias of the multiplier's diodes. Each diode has its bulk on its
gate, so its V_BS equals its forward V_GS while it conducts; the kit's range for the lvt NMOS ends
at V_BS = +0.3 V, and no row measures the diodes' largest V_GS.
The poly resistors (res_xhigh_po, res_high_po) carry at most VOUT; their own voltage ratings
were not looked up, and none is given here.

## Operating conditions

| Condition | Value |
|---|---|
| Frequency | 900 MHz |
| Source | 50 ohm antenna; available power P_av = V_ant^2 / (8 x 50 ohm) |
| Available power | -14 dBm for the rated output; characterised from -20 to 0 dBm (model sweep) and at -17, -14, -12, -10 and 0 dBm (transistor runs) |
| Temperature | -40 to 85 C (corners slow_cold: ss, -40 C, resistors and capacitors high; typ: tt, 27 C; fast_hot: ff, 85 C, resistors and capacitors low; and ff, -40 C, resistors and capacitors typical and low, for the rated output and start-up; the sense run at the nine crossings of ss, tt and ff with -40, 27 and 85 C and at ff, -20 C is in doc/crossings.md) |
| Load | 1 uA behind the switch (beyond the IP's own current), with C_L = 1 pF; 100 kohm for the efficiency row |
| Reference | 0.5 V through 10 kohm on VREF, present from t = 0 |
| Series inductor (off-core) | effective inductance 225 nH at 900 MHz, Q = 10 at 900 MHz; tolerance: see below |

The tank is tuned over the corners above: at -14 dBm the RF node is 142.6 fF at slow_cold and
125.4 fF with fast transistors at -40 C and resistors and capacitors low, and that spread takes
most of the tuning window of an inductor of Q = 10. The inductor's tolerance therefore counts:
the design script's worst V_L after the switch at -14 dBm into 1 uA over typ, slow_cold,
fast_hot and ff at -40 C (both passive sets) and -20 C is 1.049 V with the part within +/- 0.25 %,
1.025 V within +/- 0.5 %, 0.979 V within +/- 1 % and 0.892 V within +/- 2 %, each at ff, -40 C
with passives low (the drawn cells and design/robeh_rect.py's rectifier on 225 nH, a scratch run
of design/robeh_map.py's worst(); the chain ran 17 mV above the script there, doc/failures.md
note 82). A +/- 2 % part class does not hold the rated output at every corner: the inductor must
be held to about +/- 0.5 % or tuned on the board. No transistor run was made at the inductor's
edges on 225 nH.

## RF input

The RF pin sees the drawn multiplier and match: C_in below is the RF node at the fundamental at
-14 dBm (multiplier and match, harmonics of the diodes' conduction included), from the rect
bench (the rectifier alone behind the antenna and the inductor, into a DC sink of 1 uA plus the
IP's own current) of the sign-off run {{RUN}}, with the design script's prediction beside it.
The tuning assumes no capacitance on RF beyond the drawn cells: a pad, its protection and the
wiring to them add to C_in, and the inductor must then be chosen again (`make design` prints the
inductor for the drawn design); each +1 fF on RF moves V_L at -14 dBm by +14 mV at typ, -70 mV at
slow_cold, +61 mV at fast_hot, +63 mV at ff, -40 C and +77 mV there with passives low
(`python3 design/robeh_design.py --predict`, 225 nH).

{{RECT_TABLE}}

## Electrical characteristics

Over the operating conditions, 900 MHz, -14 dBm, 1 uA and C_L = 1 pF unless stated. Source:
"extracted" is the chain with every cell as drawn and extracted (capacitance; each pocket's
junction from the kit at the corner; the detector's res_xhigh_po lengths times the resistance
factor of the corner, as in its schematic), GATE's wire between the detector
and the switch an estimate (20 fF); "schematic" is a block alone as its hand-written
transistor netlist; "clamp, extracted" and "switch, extracted" are those blocks alone from their
extractions; "blocks, extracted" is the detector with the clamp, switch and store beside it, all
from their extractions; "model" is the Verilog-A model.

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | Source |
|---|---|---|---|---|---|---|---|
| V_L after the switch (sensitivity) | -14 dBm, 1 uA | {{sensitivity.least}} | {{sensitivity.typ}} | {{sensitivity.greatest}} | >= 1.0 | V | extracted |
| V_L after the switch, ff, -40 C (sensitivity_ff) | -14 dBm, 1 uA, passives typical and low | {{sensitivity_ff.least}} | | | >= 1.0 | V | extracted |
| V_L after the switch, -17 dBm (sensitivity_m17, stretch) | typ only | | {{sensitivity_m17.typ}} | | >= 1.0 | V | extracted |
| Power conversion efficiency (pce) | -10 dBm, 100 kohm after the switch | {{pce.least}} | {{pce.typ}} | {{pce.greatest}} | >= 12 | % | extracted |
| Input reflection at the antenna port (reflection, stretch) | typ only | | {{reflection.typ}} | | <= -10 | dB | extracted |
| Close threshold, VOUT rising (close_threshold) | untrimmed, 30 mismatch samples a corner; min, max: mean -/+ 3 sigma; typ: mean - 3 sigma / mean + 3 sigma at typ | {{close_threshold.least}} | {{close_threshold.typ}} | {{close_threshold.greatest}} | 0.975 to 1.125 | V | blocks, extracted |
| Hysteresis, close less open threshold (hysteresis) | as the close threshold | {{hysteresis.least}} | {{hysteresis.typ}} | {{hysteresis.greatest}} | >= 0.1 | V | blocks, extracted |
| Start-up time: VLOAD above 0.9 V for good (startup) | from empty storage | {{startup.least}} | {{startup.typ}} | {{startup.greatest}} | <= 15 | us | extracted |
| Start-up time, ff, -40 C (startup_ff) | from empty storage, passives typical and low | | | {{startup_ff.greatest}} | <= 15 | us | extracted |
| VOUT at the switch's first conduction (detector_startup) | from empty, -14 dBm and 0 dBm | {{detector_startup.least}} | {{detector_startup.typ}} | {{detector_startup.greatest}} | >= 0.975 | V | extracted |
| Closings in the start-up (n_close) | from empty, C_L = 1 pF | {{n_close.least}} | {{n_close.typ}} | {{n_close.greatest}} | 1 | | extracted |
| Highest VOUT (clamp) | 0 dBm, load off, from empty | {{clamp.least}} | {{clamp.typ}} | {{clamp.greatest}} | <= 1.9 | V | extracted |
| Largest voltage across a MOS device (vdev_max, stretch) | 0 dBm, load off | {{vdev_max.least}} | {{vdev_max.typ}} | {{vdev_max.greatest}} | <= 1.95 | V | extracted |
| Detector plus clamp current (quiescent) | VOUT held at 1.0 V, typ only | | {{quiescent.typ}} | | <= 100 | nA | blocks, extracted |
| Clamp loop phase margin (clamp_stability) | 10 pF store, 1 uA to the 0 dBm current | {{clamp_stability.least}} | {{clamp_stability.typ}} | {{clamp_stability.greatest}} | >= 45 | deg | clamp, extracted |
| Clamp current at 1.85 V (clamp_sink) | block alone, slow_cold | {{clamp_sink.least}} | | | >= 150 | uA | clamp, extracted |
| Switch drop (switch_drop) | 11 uA, VOUT 1.0 V, GATE 0 V, slow_cold | | | {{switch_drop.greatest}} | <= 20 | mV | switch, extracted |
| Switch leakage (switch_leak) | Vsg 50 mV, VOUT 1.0 V, fast_hot | | | {{switch_leak.greatest}} | <= 100 | nA | switch, extracted |
| Clamp current at the -14 dBm operating point (clamp_op) | VOUT 1.35 V, block alone, typ | | {{clamp_op.typ}} | | <= 100 | nA | clamp, extracted |
| Detector delay, closing (det_delay_close) | 100 mV past the threshold, slow_cold | | | {{det_delay_close.greatest}} | <= 1 | us | blocks, extracted |
| Detector delay, opening (det_delay_open) | 100 mV past the threshold, slow_cold | | | {{det_delay_open.greatest}} | <= 1 | us | blocks, extracted |
| Recovery after 40 us without RF (brownout) | typ only | | {{brownout.typ}} | | <= 15 | us | extracted |
| Lowest VLOAD on a step from 0 dBm to -14 dBm (clamp_release) | 1 uA behind the closed switch, within 5 us of the step; VLOAD then settles to its -14 dBm level (the sensitivity row) | {{clamp_release.least}} | {{clamp_release.typ}} | {{clamp_release.greatest}} | >= 0.9 | V | extracted |
| Model against transistors, V_L (model_agreement) | -14 dBm, every corner | | | {{model_agreement.greatest}} | <= 40 | mV | model and extracted |
{{SWEEP_ROWS}}

Source of every figure in this table: the sign-off run {{RUN}}; the rows whose source is the
model: the sweep ({{SWEEP}}; doc/sweep.md). Where a typ cell holds two
figures they are the row's two conditions at typ, in the order of the conditions column.

## Sensitivity in dBm

At each corner, the least available power that holds 1.0 V into 1 uA behind the switch, to
0.25 dB: the sense bench from -14 to -15 dBm by 0.25 dB (`make sensitivity`, doc/sensitivity.md,
which names its runs; judged as the sensitivity row judges -14 dBm: settled within 1 mV, the load
held), on the present design (the pockets drawn to their diffusion, 225 nH). At slow_cold the
rated output holds at -14 dBm with under 0.25 dB of margin.

{{SENS_TABLE}}

An unsettled point was still falling by more than 1 mV in its last microsecond (2.2 to 14.5 mV
at the points read: fast_hot at -14.25 dBm, typ and slow_cold at -14.5 dBm), the load on its way
out, so it does not hold; typ at -14.75 dBm settled at 1.073 V below such a point, and the figure
is the lowest power at and above which every point holds. The margin over the -14 dBm of the
specification is 0.25 dB at typ and slow_cold and under 0.25 dB at fast_hot (W4 of the design
review).

## The load's supply while the switch is closed

The sense and pce runs of the sign-off run {{RUN}} print the lowest VLOAD while the switch is
closed (GATE below half of VOUT) in their 4 us run proper, beside their end state: where it lies
below the 0.90 V open threshold, the load saw a supply under the open threshold with the switch
still closed.

{{CLOSED_TABLE}}

Reading, for the sign-off run named above: at -14 dBm into 1 uA the load never sees less than the
settled output less a few mV at any corner. At -10 dBm into 100 kohm the claim of "What it is" fails
at slow_cold: VOUT settles at the open threshold (0.8995 V at the end of the run), the switch stays
closed through the run proper, and the hvt switch, near its threshold at Vsg of about 0.9 V and
-40 C, drops some 0.33 V at the 5.7 uA the load takes, so the load sees about 0.57 V for the whole
run (doc/failures.md note 63; signoff/pending, fault-W1). At typ and fast_hot the switch cycles at
-10 dBm into 100 kohm, and the lowest VLOAD while closed is that of each closing's first instant,
when the switch closes onto the emptied load (about 0 V): the figure does not tell a closing
transient from a low supply there, and was not refined in this issue.

## Start-up and brown-out behaviour

From empty storage the multiplier charges the 10 pF store at about 0.3 V/us at -14 dBm and tens
of V/us at 0 dBm. The detector takes its bias from VREF, which is present before VOUT rises, and
a bias-ready flag holds the comparator's second stage and the driver on their safe rails until
the bias current is up; a keeper holds GATE on VOUT, so the switch stays open with no
comparator decision at all. When VOUT passes the close threshold (VREF over the divider's open
ratio, 1.05 V by design) the comparator and the driver regenerate, the switch closes, and the
divider's ratio changes, so the switch opens again only when VOUT falls through the open
threshold (0.90 V by design). The closing takes {{det_delay_close.greatest}} us at slow_cold
for 100 mV past the threshold (row det_delay_close; over its 1 us budget, see "Rows not met"). The switch first conducts at VOUT = {{detector_startup.least}} to
{{detector_startup.greatest}} V over the corners at -14 and 0 dBm (row detector_startup, limit
>= 0.975 V), and VLOAD stays above 0.9 V after {{startup.typ}} us at typ (row startup).

At the closing the store charges C_L and the switch's gate: VOUT dips (with C_L = 1 pF, from
1.145 V to 0.973 V at typ in the sign-off run's waveform, as in the figure of the start-up under Curves) and recovers. With a larger C_L the dip goes below
the open threshold, and the detector's opening delay rides it out up to a point; the switch
closes once (row n_close) as long as C_L is within the figure of "Load capacitance".

Brown-out: when the field goes, the load empties the store, VOUT falls through the open
threshold, the switch opens, and the keeper holds it open while VOUT sinks on the IP's own
current (row vsg_dead: VOUT - GATE at most 50 mV below 0.85 V, on every return through
0.3-0.8 V, every corner and mismatch sample: {{vsg_dead.greatest}} V at worst). When the field
returns, the multiplier charges the store again from where it sank and the switch closes at
the close threshold as in the start-up; after 40 us without RF, VLOAD is back above 0.9 V
for good after {{brownout.typ}} us at typ (row brownout, typ only).

On a fall of VOUT with the switch closed the detector opens it as VOUT passes the open threshold,
within its opening delay (row det_delay_open, {{det_delay_open.greatest}} us at worst for 100 mV
past the threshold; row vsg_dead_fast, the switch open by 0.3 V/us falls: {{vsg_dead_fast.greatest}}
V at worst). Limits, outside the rows: at slow_cold a fall of 1 V/us or faster keeps the switch
closed to the bottom of the fall (the decision comes at VOUT of about 0.6 V, where the driver can
no longer lift GATE), and falls of 0.05 to 0.3 V/us open at VOUT of 0.79 to 0.72 V (scratch runs
of the detector's ramp bench on its schematic before it was built, not repeated on the
extraction; doc/robeh_det.md). A load that holds VOUT just above the open
threshold keeps the switch closed with VLOAD well below it at slow_cold (see "The load's supply
while the switch is closed").

## Load capacitance

Measured on the design of commit 16ac0fc, before the diodes, plates, inductor, clamp and detector
of doc/failures.md notes 50-64, and not run again since: the figures below are of that design.

The largest C_L beside the 1 uA load with which the switch closes once in the start-up from
empty at -14 dBm is **2.5 pF**: at fast_hot, the lower of the two corners run, the switch closes
once with 2.5 pF and five times with 2.75 pF; typ closes once with 3.5 pF and twice with 5 pF.
slow_cold was not run: on that design the chain could not carry the 1 uA load there at any C_L
(it can since notes 50-52; not rerun). Nominal devices only: no mismatch sample and no crossing corner was run
with C_L above 1 pF.

Runs: `signoff sim crossings/loadcap.toml startup_cl --corner CORNER --at pav_dbm=-14 --at
iload=1e-6 --at cload=VALUES -j N --out build/helperA/lc_...` (benches/startup_cl.sp: the
startup bench with C_L as the parameter cload; the multiplier extracted, the other blocks
schematic), on the working tree of commit 16ac0fc (cells, bench library and configuration as
committed; benches/startup.sp and benches/thresh.sp changed only by the waveform files they now
write), 2026-12-24, 8 runs in all (7 of startup_cl and one of the startup bench at typ, `--out
build/helperA/startup_typ`, whose figures equal those of the sign-off run's typical start-up).
`make loadcap` runs the same values (crossings/loadcap.toml).

| Corner | C_L | n_close | v_close_first (V) | t_up_us | VLOAD at the end (V, mean of the last 0.1 us) | Lowest VOUT after the first closing (V, from the run's waveform file) |
|---|---|---|---|---|---|---|
| typ | 1 pF (startup bench, build/helperA/startup_typ) | 1 | 1.157 | 6.10 | 1.237 | 0.994 |
| typ | 2.5 pF | 1 | 1.157 | 6.18 | 1.231 | 0.892 |
| typ | 3.5 pF | 1 | 1.157 | 7.17 | 1.224 | 0.835 |
| typ | 5 pF | **2** | 1.157 | 10.32 | 1.204 | 0.767 |
| fast_hot | 2 pF | 1 | 1.120 | 6.53 | 1.036 | 0.868 |
| fast_hot | 2.5 pF | 1 | 1.120 | 7.50 | 1.035 | 0.835 |
| fast_hot | 2.75 pF | **5** | 1.120 | 1000 (load lost) | 0.161 | 0.822 |
| fast_hot | 3 pF | **6** | 1.120 | 1000 (load lost) | 0.117 | 0.807 |

(The lowest VOUT is read from the waveform file's 12.5 ns grid, so it is approximate.)

Reading: charge sharing alone (10 pF at 1.12-1.16 V shared with C_L, against the 0.90 V open
threshold) would allow about 2.4 pF at fast_hot and 2.9 pF at typ; the detector's opening delay
lets VOUT dip to about 0.83 V and recover before the switch opens, which gives the figures
above. Past the limit the outcome differs by corner: at typ with 5 pF the switch opens once and
closes again, and VLOAD is still up within 15 us; at fast_hot, where the chain has only a few
mV over the 1 V row at 1 uA (1.006 V in the CI run of 16ac0fc), the switch cycles and the load is
lost.

## Rows not met

From signoff/pending, with the best figures of the sign-off run {{RUN}}.

| Row | Limit | Best figure (worst corner) | Where it misses |
|---|---|---|---|
| pce | >= 12 % at -10 dBm, 100 kohm | {{pce.least}} % | 0 % where the switch cycles within the run (typ, fast_hot) and at slow_cold, where VOUT ends 0.5 mV under the 0.9 V below which the bench counts the load lost (VLOAD 0.567 V, fault-W1); the corrected map's best worst-corner figure is 8.9 % (doc/failures.md, note 57) |
| det_delay_close (the project's budget) | <= 1 us, 100 mV past the close threshold | {{det_delay_close.greatest}} us | slow_cold; no circuit change made for it (doc/failures.md, note 81) |
| sensitivity_m17 (stretch) | V_L >= 1.0 V at -17 dBm | {{sensitivity_m17.typ}} V | typ |
| reflection (stretch) | <= -10 dB | {{reflection.typ}} dB | typ |

Parts and faults still open (signoff/pending): the load's supply below the open threshold with the switch closed at slow_cold
(fault-W1, "The load's supply while the switch is closed").

## Curves

Drawn by `python3 doc/datasheet_plots.py RUNDIR SWEEPDIR` (doc/datasheet_plots.py) from the
sign-off run {{RUN}} and the sweep ({{SWEEP}}); each picture names its runs in its bottom lines.

![Start-up from empty](startup.png)

VOUT, VLOAD and GATE from empty at -14 dBm, 1 uA and 1 pF behind the switch, typ: the startup
bench's typical-corner run in the sign-off run {{RUN}} (its waveform file; rows of that run at
typ: n_close {{n_close.typ}}, the switch's first conduction at {{detector_startup.typ}} V (-14 /
0 dBm), VLOAD above 0.9 V for good after {{startup.typ}} us).

![Hysteresis](hysteresis.png)

VLOAD and VOUT - GATE against VOUT on the thresh bench's ramp (0 -> 1.4 -> 0.3 V at 1 V/ms through
100 kohm, store on VOUT, 1 uA behind the switch), typ, nominal sample: the thresh bench's
typical-corner run in the sign-off run {{RUN}} (its hysteresis, nominal sample:
{{hysteresis_nominal.typ}} V). The 100 mV steps of VOUT at the transitions are the bench's 100 kohm
source carrying the 1 uA load.

![V_L and PCE against available power](vl_pce.png)

V_L and PCE against available power: the model's sweep (`make sweep`: {{SWEEP}}; 1 uA behind
the switch, up and down, three corners, crosses where the switch cycles) as lines, and the
transistor figures of the sign-off run {{RUN}} as markers (V_L at -14 and -17 dBm into 1 uA,
the clamp's highest VOUT at 0 dBm with the load off; pce is 0 % where the switch cycles). The sweep's table is in "The model's power sweep: -20 to 0 dBm and back, three
corners" (the project's sweep record).

![The multiplier's layout](robeh_mult_layout.png)

robeh_mult as drawn by `make layout` (68.4 x 50.3 um; RF-side MIMs above, the six diode tiles
with their pockets, VSS-side MIMs below).

![The match's layout](robeh_match_layout.png)

robeh_match: one 2 x 2 um MIM from RF to VSS (layout/robeh_match.tcl).

![The switch's layout](robeh_switch_layout.png)

robeh_switch: 48 fingers of 5 um in one row inside its n-well tap ring, VOUT and VLOAD bars in
metal 2, the gates strapped on both sides (layout/robeh_switch.tcl; 203.8 um2).

![The store's layout](robeh_store_layout.png)

robeh_store: six 28.87 um MIM plates, bottom plates merged into one VSS plane over a p-tap, the
top plates joined by a metal-4 VOUT bar (layout/robeh_store.tcl; 6038.6 um2).

![The clamp's layout](robeh_clamp_layout.png)

robeh_clamp: the sense (feed and level stacks, follower, ref and start-up MIMs, sense pfet, mirror
diode) and the shunt as two subcells joined at GATE, the diode beside the shunt
(layout/robeh_clamp.tcl; 2705 um2).

![The detector's layout](robeh_det_layout.png)

robeh_det: the divider from one 116.25 um unit resistor repeated, the bias and fall-path snakes
and the MIMs in a band below one transistor row; the mirror and the pair each ABBA, side by side
with the second stage's inputs between them and a dummy at each outer end
(layout/robeh_det.tcl; 33627 um2).

## The model

model/robeh.va is the envelope-domain Verilog-A model of the chain (OpenVAF, loaded by ngspice as
OSDI; `make model`): the available power and the L-match with the chain's inductor (225 nH,
Q = 10, read from the bench library) solved with R_in(V_A) and C_in, the multiplier's DC output
by the Bessel law with alpha_P, the clamp's I-V (the sense path's leak below the knee, the
mirror-fed shunt's square law above it), the store, and a continuous detector whose state has
positive feedback (no event, timer or delay) driving the switch's on-resistance. Its parameters
come from block runs of the cells at each corner, inside the model bench (benches/model.py): one
diode's DC I-V (I_S, n phi_t fitted over 0.5 to 12 times the load current), the drawn
multiplier's RF node in its tank at -14 dBm with VOUT held (alpha_P, C_in and the node's own
loss), the clamp's DC I-V, the store at 1 MHz, the detector on a 1 V/ms ramp (thresholds and its
current) and the switch at 1.0 V. The bench runs the model through the sense bench's own
procedure (the switch latched closed at the start, the same estimating passes and final window),
fits the RF block again where that run settles until the two agree within 5 mV (at most three
refits), and runs its own transistor sense run; both sides print whether the load is held, and
a disagreement on that state fails the row.

{{MODEL_TABLE}}

Limits of the model, stated and not hidden: C_in and alpha_P are taken at the -14 dBm point and
held (the transistors' C_in rises as V_A rises past 0.9 V towards 0 dBm, and alpha_P falls), so
the sweep's R_in, s11 and V_A above about -10 dBm are extrapolated; the detector's time constant
is a fixed 0.3 us, not a block figure; the multiplier's internal nodes are lumped into one output
capacitance (sum of C_c (k/N)^2, 0.76 pF), which sets the start-up's pace but not V_L.
