# Rail-to-rail input stage

This study records how the rail currents of the N and P pairs reach the minimum-current selector in the
`input_stage` cell, which wirings were compared, what the stage draws from its supply, why its P pair died at code
0 and 125 °C and how that was mended, and what the `gm_stage` bench shows. The cell follows Section III of "A
Programmable Rail-to-Rail Constant-gm Input Structure for LV Amplifier". The copy of the paper has no Fig. 5, so
the wiring below is derived here and chosen by simulation.

## The design

The stage has a low-threshold N pair and a low-threshold P pair on the same inputs. Each pair can carry its tail
only where its tail device has room, the N pair above about VGS + VDSAT over VSS and the P pair below about VSG +
VDSAT under VDD. Where both could conduct, gm would double. The stage therefore turns the P pair off wherever the
N pair can carry its whole tail, and lets the P pair take over as the N pair's tail collapses near VSS.

Replica pairs sense the current that each pair could take, its rail current. The replicas, their sense mirrors,
the selector and the copies of the selector's output all run at `sense_fraction` (0.2) of the tail current, so
that the stage stays inside its share of the supply current. A replica N pair on a copy of the N tail at that
fraction feeds I_RN through a PMOS sense mirror into IN1 of the selector, at 0.9 of its value plus a floor of
0.03 of the replica's tail. A replica P pair draws I_RP out of IN2 through an NMOS sense mirror, and a second
output of that mirror draws 0.9 I_RP out of node X. The selector's output, the minimum of its inputs, is copied
into X too. The diode MPD at X therefore carries 0.9 I_RP less the minimum, and the P tail MTP copies it five
times over, back to the scale of the tail.

With I the tail current and f the fraction, the selector sees these currents.

| common mode | N rail current | P rail current | selector output | P pair's tail |
|---|---|---|---|---|
| near VSS | collapsing, x | I | f (0.9 x + 0.03 I) | 0.9 (I - x) - 0.03 I |
| middle | I | I | 0.93 f I | none |
| near VDD | I | collapsing | the P rail current | none |

The factor 0.9 keeps the selector's inputs 7% apart where both pairs could conduct, so the selector works off its
crossing point, where its output lies a few percent under both inputs. The floor keeps IN1 from carrying no
current at all near VSS. With no current into IN1 the selector has a second state, in which M3 carries the whole
of IN2, and a trial run without the floor settled there at one common-mode point. The floor does not keep the
selector out of that state after power-up. The selector's start-up comparator brings it out (study
"Minimum-current selector", section "Start-up"), and 60 us after power-up the stage's gm lies within 0.2 % of its
operating point's with the common mode at 0.02 and 0.1 of the supply.

| port | direction | what it carries |
|---|---|---|
| INP, INN | input | the amplifier's inputs |
| VDD, VSS | supply | 1.8 V |
| NS1, NS2 | current in | the N pair's drain currents, for the summing stage's PMOS cascodes |
| PS1, PS2 | current out | the P pair's drain currents, for the summing stage's NMOS cascodes |
| ITAIL | current in | the tail current I_U (code + 1/4) from the converter |
| IBN, IBC | current in | the selector's bias, 0.2 of the selector's full-scale input each, that is 0.04 of the tail |

| device | role |
|---|---|
| MN1, MN2 | the N pair, `nfet_01v8_lvt` |
| MP1, MP2 | the P pair, `pfet_01v8_lvt`, as wide as equal gm needs |
| MBT | the diode at ITAIL, the gate of every NMOS tail |
| MTN | the N tail |
| MBTP, MBP | the copy of a fifth of the tail into a PMOS diode, the gate of the replica P tail and of the floor |
| MRTN, MRN1, MRN2 | the replica N tail and pair, a fifth of the N tail and pair |
| MSP, MSPO | the PMOS sense mirror from the replica N pair into IN1, 10 units to 9, standard-threshold |
| MFL | the floor into IN1, 0.03 of the replica's tail |
| MRTP, MRP1, MRP2 | the replica P tail and pair, a fifth of the P tail and pair |
| MSN, MSNO, MSNX | the NMOS sense mirror from the replica P pair out of IN2 (10 units) and out of X (9 units), low-threshold |
| XSEL | the `minsel` cell |
| MOD, MOX | the copy of the selector's output into X, standard-threshold |
| MPD, MTP | the diode at X and the P tail, 2 units to 10 |

`wingspan netlist` sizes the devices from the gm/ID tables with `wingspan.sizing.r2r` and renders
`cells/sky130/input_stage.spice` from `templates/input_stage.spice.j2`. The guide "Sizing and proving a block"
does not cover this sizer yet. Its choices are in the section `[input_stage]` of `blocks/r2r_opamp.toml`.

| choice | value | effect |
|---|---|---|
| pairs | L 1 µm, gm/ID 18 for the N pair at tt and the mid code | the P pair's width then follows from equal gm |
| tails and bias diodes | L 4 µm, gm/ID 17 | |
| sense mirrors | L 4 µm, gm/ID 16 at the fraction's current | |
| `sense_fraction` | 0.2 | the replicas, sense mirrors, selector and copies run at a fifth of the tail |
| `sense_n_device`, `copy_device` | `pfet` | MSP, MSPO, MOD and MOX are standard-threshold (see "Code 0 at 125 °C") |
| `sense_p_device` | `nfet_lvt` | MSN, MSNO and MSNX stay low-threshold, for the P replica's drain room near VSS |
| clearance, floor | 0.9, 0.03 | |
| summing nodes | 0.2 V from their rails | the levels the bench holds |

### What the sizer checks

The sizer refuses a sizing that fails either check below, so `wingspan netlist` writes no cell for it and exits
with the message. It prints each check's figures as it sizes the stage.

- Headroom (design review, finding R1). The N pair's VGS, the P pair's VSG and both tails' VDSAT, with the block
  file's `headroom` of 50 mV, must fit under 1.62 V at slow_1v62 and at sf and fs. The tables hold sf and fs at
  27 °C only, so those two corners are checked at 27 °C. The ss table at -40 °C bounds the sum from above,
  because there both kinds of device are slow.
- Leakage (design review, finding V2). Every mirror output, each tail copy, sense mirror output, the floor, the
  copy of the output and the P tail, must leak under 5% of its code-0 current at ff_hot with its gate at its
  source and the supply across it.

Run: `wingspan netlist --cell input_stage` on commit 080d461. It printed these figures.

| check | corner | figure |
|---|---|---|
| headroom | slow_1v62 | N pair VGS 608 mV, P pair VSG 548 mV, tails' VDSAT 77 and 55 mV, 283 mV to spare |
| headroom | sf | N pair VGS 517 mV, P pair VSG 459 mV, tails' VDSAT 96 and 65 mV, 432 mV to spare |
| headroom | fs | N pair VGS 579 mV, P pair VSG 166 mV, tails' VDSAT 96 and 65 mV, 664 mV to spare |
| leakage, worst output | ff_hot | MSNO, 0.19 nA against 60 nA, 0.32% |
| supply current, predicted | tt, code 8, half the supply | 22.82 µA |

The leakage figure comes from the table, which is drawn at W 5 µm. A single `.op` of MSNO at ff_hot in the
tests reads 0.24 nA, a quarter more, because its 0.66 µm units leak more a micrometre than the table's.

### Lookups

Every lookup of the sizer and of its prediction stays on the tables' grids, and a point outside raises with the
device, the axis and the value. The SKY130 tables of the low-threshold devices sweep VSB to 1.8 V for this,
because the N pair's source passes 1.2 V near the top of the common-mode range (guide "gm/ID tables").
Two edges are not grid edges. A tail whose VDS falls under the grid's first point, 50 mV, carries a current
straight between the origin, where a device carries none, and that point. A pair whose gate would need less than
VGS = 0 to match its tail is off, and it carries at most its current at VGS = 0, with the gm/ID it has there.

## Supply current

The design review (finding V1) measured 74 µA for the stage as committed before this change. The stage's own
supply is its VDD pin and its three bias inputs, ITAIL, IBN and IBC. The N pair's current comes from the summing
stage and counts in that stage's share. The bench `stage_op` reads it at half the supply, the iq row's point.

Run: `wingspan study-input-stage --trace` on the cell of commit f10b424 with `--sense-fraction 1 --code 8`, at tt
and half the supply. It read 73.9 µA, 60.1 µA from VDD and 13.8 µA in the bias inputs.

The sizer predicts the supply current from the tables, as the sum of ITAIL, IBN and IBC, the bias diode MBP, the
N replica's sense diode and its copy into IN1 with the floor, the P replica, the selector's mirror M5 and M6, its
bias diode MPB and its start-up comparator's tail MST, the copies of the output, the diode at X and the P tail. It takes the selector's output as
the exact minimum of its inputs.

Run: `wingspan study-input-stage --supply` on the working tree that added the selector's start-up comparator, which writes `reports/studies/input_stage_supply.csv`
and `reports/studies/input_stage_branches.csv`. Each cell gives the simulated current in µA with the prediction
beside it.

| corner | code 0 | code 8 | code 15 |
|---|---|---|---|
| tt | 0.77 (0.69) | 22.96 (22.82) | 41.97 (42.19) |
| ss_hot | 0.79 (0.70) | 23.24 (22.86) | 42.39 (42.22) |
| ss_cold | 0.75 (0.69) | 22.55 (22.76) | 41.32 (42.07) |
| ff_hot | 0.80 (0.70) | 23.44 (22.88) | 42.76 (42.25) |
| ff_cold | 0.76 (0.69) | 22.90 (22.78) | 41.87 (42.16) |
| sf | 0.77 (0.69) | 23.04 (22.83) | 42.10 (42.20) |
| fs | 0.77 (0.69) | 22.98 (22.81) | 42.00 (42.19) |
| slow_1v62 | 0.72 (0.69) | 22.16 (22.71) | 40.71 (41.93) |

At tt and code 8 the stage draws 23.0 µA against the aim of 35 µA, 12.0 µA of it in ITAIL, IBN and IBC. The
prediction is within 3% at codes 8 and 15 at every corner. At code 0 it reads 4% to 13% low, because the P tail
keeps some current in the middle of the range (see "Code 0 at 125 °C") and the prediction, which takes the
selector and the mirrors as exact, gives it none. The test `test_supply_agrees_with_the_operating_point_bench`
holds the two within 3% at tt and code 8.

## Code 0 at 125 °C

At code 0 the tail current is 0.3 µA. On the cell of commit f10b424 the stage read gm_dev_pct 99.1% at ff_hot and
code 0, because its P pair carried no current at any common mode.

### The trace

Run: `wingspan study-input-stage --trace` on the cell of commit f10b424 with `--sense-fraction 1`, at tt and
ff_hot, code 0. The table gives each branch's current in nA.

| corner | cm (V) | MRTN | MSPO | MFL | MRTP | MSNO | MOD | MSNX | MPD | MTP | MTN |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.1 | 0.1 | 0.3 | 10.2 | 321.3 | 308.7 | 10.5 | 327.7 | 315.9 | 317.3 | 0.1 |
| tt | 0.9 | 301.1 | 305.8 | 10.2 | 318.9 | 292.9 | 292.5 | 332.8 | 22.8 | 22.8 | 301.1 |
| tt | 1.7 | 326.4 | 331.0 | 10.2 | 70.8 | 67.6 | 67.6 | 76.8 | 4.6 | 4.4 | 326.5 |
| ff_hot | 0.1 | 11.0 | 324.2 | 10.5 | 329.5 | 313.1 | 296.6 | 373.6 | 0.0 | 0.0 | 10.6 |
| ff_hot | 0.9 | 308.9 | 534.5 | 10.4 | 327.8 | 310.9 | 306.1 | 371.6 | 0.0 | 0.0 | 308.9 |
| ff_hot | 1.7 | 328.8 | 550.0 | 10.4 | 323.6 | 307.1 | 302.6 | 366.9 | 0.0 | 0.0 | 328.8 |

At ff_hot and 0.1 V the replica N tail carries 11 nA, but its sense mirror output MSPO puts 324 nA into IN1. MSPO
(`pfet_01v8_lvt`, 392 µm at L = 4 µm) leaks that much at VSG = 0 with 1.5 V across it, while its diode MSP, with
only its own VSG across it, carries the replica's 11 nA. The selector then takes the P rail's 313 nA at IN2 as the
minimum, the diode at X gets nothing, and the P tail carries none. At 0.9 V and 1.7 V MSPO puts 535 nA and 550 nA
into IN1. At tt the leaks are small, but MSNX already draws 16% more than its 0.9 of MRTP, and MSNO 8% less than
MRTP, so the P tail keeps 23 nA in the middle of the range.

### The mend

A larger floor adds to IN1 and makes it worse, and raising the quarter unit costs ugf_ratio and does not outgrow a
leak that rises steeply with temperature. The gm/ID tables give each device kind's channel current at VGS = 0, L
= 4 µm and VDS = 1.8 V at ff_hot.

| device | leakage at ff_hot (nA/µm) |
|---|---|
| `pfet_01v8_lvt` | 0.95 |
| `nfet_01v8_lvt` | 0.029 |
| `nfet_01v8` | 0.010 |
| `pfet_01v8` | 0.000001 |

The PMOS mirrors are the leaking ones, so MSP, MSPO, MOD and MOX are standard-threshold now. At a fifth of the tail
current their VSG stays small enough: the N replica's drain sits one VSG under VDD, and it needs room only at the
low end of the common mode, where the N pair turns off. The NMOS mirrors MSN, MSNO and MSNX stay low-threshold,
because the P replica's drain sits one VGS over VSS and needs room near VSS. At the fraction's currents they leak
0.32% of their code-0 current, which the leakage check passes. The selector's own mirror M5 and M6 had the same
fault at the lower input currents, and it is standard-threshold now too (study "Minimum-current selector",
section "At a fifth of the tail current").

Run: `wingspan study-input-stage --trace` on the cell of commit 080d461 with `--sense-fraction 0.2`, at tt and ff_hot,
code 0, in nA.

| corner | cm (V) | MRTN | MSPO | MFL | MRTP | MSNO | MOD | MSNX | MPD | MTP | MTN | IN2 (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.1 | 0.0 | 0.0 | 3.9 | 64.3 | 60.7 | 3.9 | 66.1 | 62.2 | 312.4 | 0.1 | 162 |
| tt | 0.9 | 60.1 | 54.3 | 3.9 | 63.8 | 57.6 | 56.6 | 66.8 | 10.3 | 51.4 | 300.8 | 82 |
| tt | 1.7 | 63.8 | 57.7 | 3.9 | 14.1 | 13.3 | 13.3 | 15.4 | 2.2 | 10.1 | 326.1 | 126 |
| ff_hot | 0.1 | 2.1 | 1.9 | 3.8 | 65.9 | 64.7 | 5.6 | 69.8 | 64.2 | 323.6 | 11.0 | 184 |
| ff_hot | 0.9 | 61.7 | 55.9 | 3.8 | 65.6 | 61.5 | 57.9 | 70.4 | 12.5 | 62.9 | 308.8 | 92 |
| ff_hot | 1.7 | 65.2 | 59.1 | 3.8 | 64.7 | 60.7 | 58.8 | 69.6 | 10.9 | 54.1 | 328.6 | 92 |

MSPO now follows its replica at ff_hot, 1.9 nA at 0.1 V against the replica's 2.1 nA, and the P tail carries 324
nA at 0.1 V, its whole share. In the middle of the range the P tail still keeps 51 nA at tt and 63 nA at ff_hot,
a sixth to a fifth of the tail. The NMOS sense mirror causes it, as it did before at tt. Its output MSNO at IN2
sits at 82 to 92 mV, too little for it to follow its diode, and carries 6% to 10% less than MRTP, while MSNX, with
about 1 V across it, carries 16% to 19% more than its 0.9 of MRTP. X then takes more than the selector's output,
and the surplus reaches the P tail five times over. At code 8 the same mirror gives the P tail 0.34 µA at tt and
0.9 V, 3% of the tail (`reports/studies/input_stage_branches.csv`).

## Figures at every corner and code

Runs: `wingspan study-input-stage` on the tree of commit f10b424 (before) and of commit 080d461 (after). Each run
writes `reports/sizing/input_stage_sky130.csv`. Each cell gives the simulated gm_dev_pct with the table prediction
of `wingspan.sizing.r2r` beside it. The predictions before were made by the sizer of that commit, which clipped
its lookups to the grids.

| corner | code 0 before | code 0 after | code 8 before | code 8 after | code 15 before | code 15 after |
|---|---|---|---|---|---|---|
| tt | 7.28 (9.80) | 6.47 (9.61) | 5.82 (7.29) | 6.24 (7.28) | 9.34 (11.27) | 9.92 (11.26) |
| ss_hot | 6.94 (10.01) | 3.83 (9.39) | 7.58 (7.81) | 7.34 (7.81) | 11.79 (12.81) | 12.32 (12.81) |
| ss_cold | 6.19 (9.01) | 9.62 (9.03) | 7.14 (5.85) | 7.45 (5.83) | 6.54 (8.77) | 8.49 (8.77) |
| ff_hot | 99.12 (10.86) | 6.55 (none) | 6.89 (7.16) | 5.71 (7.17) | 11.22 (11.86) | 9.84 (11.87) |
| ff_cold | 8.80 (10.66) | 12.05 (10.43) | 8.28 (6.07) | 8.31 (6.05) | 6.66 (7.45) | 6.16 (7.44) |
| sf | 6.22 (9.81) | 6.33 (9.89) | 6.29 (7.91) | 6.29 (7.91) | 9.88 (12.02) | 9.84 (12.01) |
| fs | 9.58 (10.66) | 7.10 (9.66) | 7.72 (6.53) | 5.82 (6.53) | 6.48 (10.48) | 9.56 (10.47) |

At the mid code the stage holds gm within 5.7% to 8.3% at every corner, as before, under the 10% of gm_flat but
not the ±3% that the paper reports. The P pair now lives at ff_hot and code 0, at 6.55%. Three points stay over
10%, each a miss row in `signoff/pending`: ss_hot at code 15 (12.32%), ff_cold at code 0 (12.05%, 8.80% before)
and, on the prediction's side, ff_hot at code 0, where the prediction refuses (see Special cases). ff_hot at code
15 passes now, at 9.84%.

Two effects set the figure at the mid code, as before the change.

- The takeover bump. In the takeover region near 0.5 V both pairs share the tail, and gm_N(x) + gm_P(I - x)
  exceeds gm at either end because neither pair is in deep weak inversion. At tt and code 8 gm peaks at 101.8 µS
  at 0.52 V.
- The N pair's tilt. gm rises along the N pair's range, for example from 97.6 µS at 0.75 V to 105.8 µS at 1.8 V
  at ss_cold and code 8, because the tail's current rises with its drain voltage. A cascoded N tail is the next
  thing to try. At ss_cold the takeover peak, 108.8 µS at 0.60 V, sets the figure.

The prediction follows the simulation within 2.3 points at codes 8 and 15 at every corner. At code 0 it reads up
to 5.6 points high at ss_hot. It takes the selector's output as the exact minimum of its inputs and the mirrors as
exact, so it leaves out the selector's own error and the P tail's share in the middle of the range.

### ff_cold at code 0

At ff_cold and code 0 the P tail keeps about a fifth of its current from 0.5 V to 1.5 V, for the reason that the
trace above shows at tt and ff_hot, and the N pair's gm rises along its range. gm runs from 4.73 µS at 0.20 V,
where the P pair works alone, to 6.02 µS at 1.47 V. These variants were each run once with a throwaway script on
the working tree on top of commit 080d461, at ff_cold and code 0 and at tt and code 8, and none was kept.

| variant | ff_cold, code 0 | tt, code 8 | P tail at tt, code 0, 0.9 V |
|---|---|---|---|
| the committed stage | 12.05 % | 6.24 % | 51 nA |
| sense mirrors at L 8 µm | 12.17 % | 5.86 % | 49 nA |
| standard-threshold NMOS sense mirror | 12.08 % | 6.44 % | 32 nA |
| X takes 0.8 of the P rail current instead of 0.9 | 8.46 % | 10.71 % | 18 nA |
| MSNX under a wide cascode at RP, so its VDS is near that of MSNO | 18.79 % | 9.15 % | none |

With the P tail off in the middle, the curve is worse, not better, because the P pair's share there had been
filling the takeover and the N pair's low end. The variant at 0.8 mends code 0 and costs the mid code. None was
kept, and the row stays open with these attempts.

## The selector mirror fault

Run: `wingspan study-input-stage --fault` on the tree of commit 080d461. It applies
`signoff/faults/selector_mirror_1to2.patch` to a copy of the block file, renders the selector with M6 at twice
M5, and runs `gm_stage` at tt and code 8 in steps of 10 mV and 50 mV. Both runs read their curve through the post
script's reader, the 50 mV one with its step bound at 50 mV.

| selector | step 10 mV | step 50 mV |
|---|---|---|
| clean | 6.24 % | 6.04 % |
| M6 at twice M5 | 18.82 % | 18.82 % |

Finding R5 expected the 1:2 error to show only across takeover regions 30 to 75 mV wide. In this stage the
selector works at inputs 7% apart over the whole middle of the range, not at their crossing, and the faulty
mirror pulls its output down there, so the P pair conducts beside the N pair and both steps catch the fault. The
fault entry `selector_mirror_1to2_gm` comes with the gm_flat row of the whole amplifier.

## Time

Run: `wingspan study-input-stage --time` on commit 080d461, while three ngspice runs of the selector's bench used
other cores. One `gm_stage` run at tt and code 8 on the schematic, 181 points, took 10.6 s pinned to two cores,
against 8.5 s on the cell of commit 54ad2e6.

The `gm_cm` bench of the whole amplifier will run on an extracted netlist, which no run has timed yet. The selector's
ramp bench takes about 1.5 s a run on its schematic (study "Minimum-current selector", section "Convergence") and
about 31.5 s on its RC-extracted layout with the tap contacts in groups (guide "Benches", section "Run time"), a
ratio of about 21. This estimate borrows another cell's ratio and is not a run, so time the bench on the
extracted stage before it is adopted.

## Wirings compared

Three wirings were sized from the same choices and rendered from the same template, each with the selector of
its commit, before the fraction and the standard-threshold mirrors. The run below compared them on the schematic
at the seven corners at 1.8 V and at codes 0, 8 and 15.

| candidate | wiring |
|---|---|
| a | replica rails as above, and the selector's output drawn straight from the P tail's own node TP, under a P tail of 0.9 of the tail current |
| b | replica rails as above, and the P tail copied from a diode that carries 0.9 I_RP less the selector's output |
| c | no P replica: IN2 takes a copy of the P pair's own tail current, and X carries 0.9 of the tail current less the selector's output |

The winner has the least worst gm_dev_pct at ss_cold and ff_hot, judged at codes 8 and 15, because at code 0 and
ff_hot every candidate then read 95% or more.

Run: `wingspan study-input-stage` on the tree of commit f10b424, which then ran every wiring.

| candidate | worst at ss_cold and ff_hot, codes 8 and 15 | worst over every corner at code 8 |
|---|---|---|
| a | 19.02 % | 19.43 % |
| b | 11.22 % | 8.28 % |
| c | 24.19 % | 25.75 % |

Wiring b won and is the only wiring that the sizer and the template still draw.

Candidate a loses near VDD. Where the replica P pair's tail collapses, the real P pair carries little current,
so its node TP sits lower than the replica's node TRP and the real tail keeps more of its current, and the P pair
conducts beside the whole N pair. Candidate c loses in the middle. The selector sees the P pair's own tail
current, so the loop settles where the P tail equals 0.9 of the tail current less itself, and the P pair keeps
about half its tail beside the whole N pair.

## Special cases

- At ff_hot and code 0 the prediction refuses. At a common mode of 0 V the P pair's drains sit 0.2 V over VSS,
  and its VSG at 0.3 µA and 125 °C is so small that it keeps under 50 mV between source and drain, under the
  table's VDS grid. The simulation reads 6.55% there. The refusal stands as a miss row, because the tool cannot
  predict that point.
- At code 0 the P tail keeps a sixth to a fifth of its current in the middle of the range at every corner (see
  "Code 0 at 125 °C"), which the supply prediction leaves out.
- The selector runs at 60 nA of full-scale input at code 0. Its own bench on the extracted layout reads 27.9% at
  ff_hot and code 0, from junction leakage on its nodes, and its loop devices keep less drain voltage at code 0
  and 125 °C than the margin check asks (study "Minimum-current selector", section "At a fifth of the tail
  current").
- The bench's summing nodes are held 0.2 V from their rails. At a common mode of 0 V the P pair's VSD is then its
  VSG less 0.2 V, which leaves it little drain voltage at ff_hot, where its VSG is least.
