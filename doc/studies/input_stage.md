# Rail-to-rail input stage

This study records how the rail currents of the N and P pairs reach the minimum-current selector in the
`input_stage` cell, which wirings were compared, and what the `gm_stage` bench showed for each. The cell follows
Section III of "A Programmable Rail-to-Rail Constant-gm Input Structure for LV Amplifier". The copy of the paper
has no Fig. 5, so the wiring below is derived here and chosen by simulation.

## The design

The stage has a low-threshold N pair and a low-threshold P pair on the same inputs. Each pair can carry its tail
only where its tail device has room, the N pair above about VGS + VDSAT over VSS and the P pair below about VSG +
VDSAT under VDD. Where both could conduct, gm would double. The stage therefore turns the P pair off wherever the
N pair can carry its whole tail, and lets the P pair take over as the N pair's tail collapses near VSS.

Replica pairs sense the current that each pair could take, its rail current. A replica N pair on its own copy
of the N tail feeds I_RN through a PMOS sense mirror into IN1 of the selector, at 0.9 of its value plus a floor
of 0.03 of the tail. A replica P pair on its own copy of the P tail draws I_RP out of IN2 through an NMOS sense
mirror, and a second output of that mirror draws 0.9 I_RP out of node X. The selector's output, the minimum of
its inputs, is copied into X too. The diode MPD at X therefore carries 0.9 I_RP less the minimum, and the P
tail MTP copies it.

| common mode | N rail current | P rail current | selector output | P pair's tail |
|---|---|---|---|---|
| near VSS | collapsing, x | I | 0.9 x + 0.03 I | 0.9 (I - x) - 0.03 I |
| middle | I | I | 0.93 I | none |
| near VDD | I | collapsing | the P rail current | none |

The factor 0.9 keeps the selector's inputs 7% apart where both pairs could conduct, so the selector works off
its crossing point, where its output lies a few percent under both inputs. The floor keeps IN1 from carrying no
current at all near VSS. With no current into IN1 the selector has a second state, in which M3 carries the
whole of IN2, and a trial run without the floor settled there at one common-mode point.

| port | direction | what it carries |
|---|---|---|
| INP, INN | input | the amplifier's inputs |
| VDD, VSS | supply | 1.8 V |
| NS1, NS2 | current in | the N pair's drain currents, for the summing stage's PMOS cascodes |
| PS1, PS2 | current out | the P pair's drain currents, for the summing stage's NMOS cascodes |
| ITAIL | current in | the tail current I_U (code + 1/4) from the converter |
| IBN, IBC | current in | the selector's bias, 0.2 of the tail current each |

| device | role |
|---|---|
| MN1, MN2 | the N pair, `nfet_01v8_lvt` |
| MP1, MP2 | the P pair, `pfet_01v8_lvt`, as wide as equal gm needs |
| MBT | the diode at ITAIL, the gate of every NMOS tail |
| MTN | the N tail |
| MBTP, MBP | the copy of the tail into a PMOS diode, the gate of the replica P tail and of the floor |
| MRTN, MRN1, MRN2 | the replica N tail and pair |
| MSP, MSPO | the PMOS sense mirror from the replica N pair into IN1, 10 units to 9 |
| MFL | the floor into IN1, 0.03 of the tail |
| MRTP, MRP1, MRP2 | the replica P tail and pair |
| MSN, MSNO, MSNX | the NMOS sense mirror from the replica P pair out of IN2 (10 units) and out of X (9 units) |
| XSEL | the `minsel` cell |
| MOD, MOX | the copy of the selector's output into X |
| MPD, MTP | the diode at X and the P tail |

`wingspan netlist` sizes the devices from the gm/ID tables with `wingspan.sizing.r2r` and renders
`cells/sky130/input_stage.spice` from `templates/input_stage.spice.j2`. The guide "Sizing and proving a block"
does not cover this sizer yet. Its choices are in the section `[input_stage]` of `blocks/r2r_opamp.toml`.

| choice | value | effect |
|---|---|---|
| pairs | L 1 µm, gm/ID 18 for the N pair at tt and the mid code | the P pair's width then follows from equal gm |
| tails and bias diodes | L 4 µm, gm/ID 17 | |
| sense mirrors | L 4 µm, gm/ID 16 | |
| clearance, floor | 0.9, 0.03 | |
| summing nodes | 0.2 V from their rails | the levels the bench holds |

The sizer checks the headroom of finding R1. The N pair's VGS, the P pair's VSG and both tails' VDSAT, with 50
mV to spare, must fit under 1.62 V at slow_1v62 and at sf and fs. The tables hold sf and fs at 27 °C only, so
those two corners are checked at 27 °C. The ss table at -40 °C bounds the sum from above, because there both
kinds of device are slow. The stack leaves 283 mV at slow_1v62, 432 mV at sf and 664 mV at fs.

## The selector's IN2 node

The first runs of the stage showed that the selector's IN2 node sat at 50 to 103 mV at tt, ff_hot and ss_cold
and codes 0, 8 and 15. The NMOS mirror output that draws I_RP out of IN2 then has too little drain voltage. At
tt and code 8 it carried 7.46 µA where its twin at X carried 9.98 µA, so the selector saw the wrong minimum and
the P pair kept a quarter of its tail in the middle of the range. The selector bench `minsel_dc` does not show
this, because it draws IN2 through an ideal current sink under its sense device.

IN2 sits at VBN less the VGS of M3. The fix raises VBN by drawing the bias diodes MVB and MNB of the selector at
W 0.42 µm and L 2 µm instead of W 1.68 µm. Five variants of MVB, MNB and MRL were run once beside the selector as
it was, on the schematic with the selector's bench and the stage's operating point (runs not kept). The table gives the chosen one against the
selector as it was.

| figure | before | after |
|---|---|---|
| IN2 at tt, code 8 | 72 mV | 191 mV |
| IN2 at ff_hot, code 8 | 76 mV | 197 mV |
| IN2 at slow_1v62, code 15 | 85 mV | 245 mV |
| IN2 at ff_hot, code 0 | 52 mV | 98 mV |
| selector err_pct at slow_1v62, code 15, schematic | 2.43 % | 4.38 % |
| selector err_pct at tt, code 8, schematic | 0.76 % | 0.69 % |

Raising VBN further, with MVB at L 4 µm, put IN2 at 0.3 V but left the selector's mirror cascode MC1 no room at
slow_1v62 and code 15, where its error rose to 53%.

## Candidates

Three wirings were sized from the same choices and rendered from the same template, each with the selector as
committed. `wingspan study-input-stage` runs each through `gm_stage` at the seven corners at 1.8 V and at codes
0, 8 and 15 on the schematic, and predicts the same figures from the tables.

| candidate | wiring |
|---|---|
| a | replica rails as above, and the selector's output drawn straight from the P tail's own node TP, under a P tail of 0.9 of the tail current |
| b | replica rails as above, and the P tail copied from a diode that carries 0.9 I_RP less the selector's output |
| c | no P replica: IN2 takes a copy of the P pair's own tail current, and X carries 0.9 of the tail current less the selector's output |

The winner has the least worst gm_dev_pct at ss_cold and ff_hot. It is judged at codes 8 and 15, because at code
0 and ff_hot every candidate reads 95% or more (see Special cases).

| candidate | worst at ss_cold and ff_hot, codes 8 and 15 | worst over every corner at code 8 |
|---|---|---|
| a | 19.02 % | 19.43 % |
| b | 11.22 % | 8.28 % |
| c | 23.78 % | 25.13 % |

Wiring b wins and is the committed cell.

Candidate a loses near VDD. Where the replica P pair's tail collapses, the real P pair carries little current,
so its node TP sits lower than the replica's node TRP and the real tail keeps more of its current. At tt, code 8
and a common mode of 1.5 V, TP sat at 1.746 V against 1.775 V at TRP, 29 mV lower. The real tail gave 7.41 µA
against the replica's 5.15 µA, the selector drew 4.96 µA from TP, and the P pair kept 2.45 µA beside the whole
N pair. gm rose to 123 µS against 85 µS in the middle.

Candidate c loses in the middle. The selector sees the P pair's own tail current, so the loop settles where the
P tail equals 0.9 of the tail current less itself. At tt, code 8 and 0.9 V the P tail carried 4.44 µA, half of
its 8.9 µA, beside the whole N pair, and gm reached 142 µS against 92 µS near VSS.

In wiring b each P device carried 5 nA at 0.9 V and 1 nA at 1.5 V in the same runs. Those single operating
points were run once and not kept.

## Figures of the chosen wiring

Run: `wingspan study-input-stage` on the tree of commit 54ad2e6, which writes
`reports/studies/input_stage_candidates.csv` and, for the committed wiring, `reports/sizing/input_stage_sky130.csv`.
Each cell gives the simulated gm_dev_pct with the table prediction of `wingspan.sizing.r2r` beside it.

| corner | code 0 | code 8 | code 15 |
|---|---|---|---|
| tt | 7.28 (9.80) | 5.82 (7.29) | 9.34 (11.27) |
| ss_hot | 6.94 (10.01) | 7.58 (7.81) | 11.79 (12.81) |
| ss_cold | 6.19 (9.01) | 7.14 (5.85) | 6.54 (8.77) |
| ff_hot | 99.12 (10.86) | 6.89 (7.16) | 11.22 (11.86) |
| ff_cold | 8.80 (10.66) | 8.28 (6.07) | 6.66 (7.45) |
| sf | 6.22 (9.81) | 6.29 (7.91) | 9.88 (12.02) |
| fs | 9.58 (10.66) | 5.49 (6.53) | 8.61 (10.48) |

At the mid code the stage holds gm within 5.5% to 8.3% at every corner, under the 10% of gm_flat but not the ±3%
that the paper reports and that the issue set as its target. Two effects set that figure.

- The takeover bump. In the takeover region near 0.5 V both pairs share the tail, and gm_N(x) + gm_P(I - x)
  exceeds gm at either end because neither pair is in deep weak inversion. At tt and code 8 gm peaks at 98.1 µS
  at 0.49 V.
- The N pair's tilt. gm rises along the N pair's range, for example from 96.7 µS at 0.34 V to 111.5 µS at 1.8 V
  at ss_cold. Trial runs with an earlier sizing of the same wiring at ss_cold and code 8, not kept, separate the
  causes. With its real tail the N pair's gm rose 12.7% from 0.8 to 1.8 V. With an ideal tail it rose 4.4%, and
  with its bulk also tied to its source 1.8%. Most of the tilt is therefore the tail's current rising with its
  drain voltage. A tail of L 8 µm instead of 4 µm left the figure at tt within 0.3 points in another trial run.
  A cascoded N tail is the next thing to try.

The prediction follows the simulation within 2.3 points at codes 8 and 15 at every corner. At code 0 it reads 1.1
to 3.6 points high, and at ff_hot and code 0 it misses the dead P pair. The prediction takes the selector's
output as the exact minimum of its inputs and so leaves out the selector's own error.

## The selector mirror fault

Run: `wingspan study-input-stage --fault` on the tree of commit 54ad2e6. It applies
`signoff/faults/selector_mirror_1to2.patch` to a copy of the block file, renders the selector with M6 at twice
M5, and runs `gm_stage` at tt and code 8 in steps of 10 mV and 50 mV.

| selector | step 10 mV | step 50 mV |
|---|---|---|
| clean | 5.82 % | 5.76 % |
| M6 at twice M5 | 19.02 % | 18.98 % |

Finding R5 expected the 1:2 error to show only across takeover regions 30 to 75 mV wide. In this stage the
selector works at inputs 7% apart over the whole middle of the range, not at their crossing, and the faulty
mirror pulls its output down there. The P pair then gives about half its full gm from 0.5 V to 1.45 V, and gm
reaches 138.6 µS, so both steps catch the fault. The fault entry `selector_mirror_1to2_gm` comes with the gm_flat
row of the whole amplifier.

## Time

Run: `wingspan study-input-stage --time` on the tree of commit 54ad2e6. One `gm_stage` run at tt and code 8 on the
schematic, 181 points, took 8.5 s pinned to two cores.

The `gm_cm` bench of the whole amplifier will run on an extracted netlist, which no run has timed yet. The selector's
ramp bench takes about 1.5 s a run on its schematic (study "Minimum-current selector", section "Convergence") and
about 31.5 s on its RC-extracted layout with the tap contacts in groups (guide "Benches", section "Run time"), a
ratio of about 21. At that ratio one extracted `gm_stage` run would take about 3 minutes. The `gm_cm` share covers
7 corners, the 6 runs of gm_flat_codes and 7 runs of its fault, 20 runs in all, about 30 minutes on two cores
against a share of 8. This estimate borrows another cell's ratio and is not a run, so time the bench on the
extracted stage before it is adopted.

## Special cases

- At ff_hot and code 0 the tail current is 0.3 µA and the P pair carries no current at any common mode, so gm
  falls to 0.02 µS at VSS and gm_dev_pct reads 99.1%. Every candidate fails the same way. The selector's own
  bench reads 10% to 12% at this corner and code, from the leakage of its low-threshold mirror against 30-nA
  inputs, and the stage's 0.9 clearance leaves only 30 nA of margin. The cause inside the stage was not traced
  further. It stands in `signoff/pending` as a miss row.
- At code 15 the stage reads 11.8% at ss_hot and 11.2% at ff_hot, over the 10% of gm_flat. Both are miss rows.
- The bench's summing nodes are held 0.2 V from their rails. At a common mode of 0 V the P pair's VSD is then its
  VSG less 0.2 V, which leaves it little drain voltage at ff_hot, where its VSG is least.
- Besides its two pairs the stage carries two replicas, the bias copies, the selector and the mirrors into X,
  each at about the tail current. Its supply current is not measured yet. It is far above the plan's first
  estimate for the input stage, so the specification's iq row will need the other stages trimmed.
