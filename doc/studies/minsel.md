# Minimum-current selector

This study records how the `minsel` cell of the rail-to-rail amplifier was wired and sized, and what the
`minsel_dc` bench showed for each candidate. The cell follows Section II of "A Programmable Rail-to-Rail
Constant-gm Input Structure for LV Amplifier". The copy of the paper holds the equations and the roles of M1 to
M8 but not its figures, so the wiring below is reconstructed from the text.

## The design

The cell sinks at OUT the smaller of two currents. IN1 takes a current fed in from above, IN2 gives a current
drawn out below. IBN and IBC each take 0.2 times the tail current from the converter, so the whole cell scales
with the bias code. The tail current is I_U (code + 1/4) with I_U = 1.2 uA, which gives 0.3 uA at code 0, 9.9 uA
at the mid code 8 and 18.3 uA at code 15.

| port | direction | what it carries |
|---|---|---|
| IN1 | current in | I_in1, the drain current of M2 |
| IN2 | current out | I_in2, shared by M1 and M3 |
| OUT | current in | min(I_in1, I_in2), the drain current of M3 |
| VDD, VSS | supply | 1.8 V |
| IBN | current in | 0.2 times the tail current, the bias of VBN, the gate of M2 and M3 |
| IBC | current in | 0.2 times the tail current, the bias of VBC, the gate of every loop cascode |

M1 to M4 are one size and form the translinear loop VGS1 + VGS2 = VGS3 + VGS4. M2 and M3 share their gate at
VBN. M1 and M3 share their source, from which I_in2 is drawn. M4 and M2 have their sources on VB. The mirror M5
and M6 copies the drain current of M1 into M4, whose gate is M1's gate. With I_D1 = I_D4 the loop gives
VGS2 = VGS3, so M3 carries I_in1 while I_in1 < I_in2. Once I_in1 > I_in2 no current in M1 can balance the loop,
M1 turns off and M3 takes all of I_in2.

| device | role |
|---|---|
| M1 to M4 | the loop, nfet_01v8 W 40 L 4, four units each in common centroid |
| M7 | the VB loop: with M2 it forms a flipped follower, so VB is a low-impedance node that sinks I_in1 plus the mirrored current |
| MC1 to MC4 | cascodes at VBC on the four loop drains, nfet_01v8_lvt W 20 L 2, so M1 sees the drain voltage of M4 and M3 that of M2 at the balance point |
| M5, M6 | the 1:1 mirror, low-threshold PMOS W 40 L 16 |
| M5C, M6C | cascodes of the mirror at VBP, so M5 and M6 see equal drain voltages |
| M8 | the speed-up device: a weak follower from VBN that keeps the gate of M1 from falling far when M1 and M4 are off |
| MVB | VBN, a diode at IBN |
| MRC, MRL | VBC, a replica stack at IBC: a diode copy of the loop cascodes over a diode copy of M2 |
| MNB, MPB | VBP, a copy of the IBN current into a long low-threshold PMOS diode |

The cascodes on all four loop drains are what make the loop exact. Each pair of loop devices whose gate-source
voltages must match carries the same current through cascodes with one gate, so their drains sit at the same
voltage at the balance point. The mirror needs its own cascodes for the same reason, because its diode sits near
VDD - 0.6 V while the gate of M4 sits near 1 V.

Sizes live in `blocks/r2r_opamp.toml`, and `wingspan netlist` renders `cells/sky130/minsel.spice` from
`templates/minsel.spice.j2`.

## Bias over the codes

The bias currents follow the code, so every node of the cell moves with the loop's own currents. VBN comes from
the diode MVB at IBN. VBC comes from a replica stack at IBC, a diode copy of the loop cascodes over a diode copy
of M2, so the drains D1 to D4 sit about one loop VGS above ground at every code and corner. The mirror cascodes
take VBP from MPB, a long and narrow diode, so that M5 and M6 keep VSD at code 0. Single operating points of
the schematic at in1 = 10% and in2 = 120%, run once and not kept, gave M5 124 mV at ss_cold, 144 mV at tt and
159 mV at ff_hot, at least 4.6 UT.

`wingspan margin` checks at codes 0, 8 and 15 and all eight corners that each of M1 to M4 keeps at least
4 kT/q + 50 mV between drain and source wherever it must conduct, and that the converter output feeding IBC keeps
50 mV above its vdsat. The guide "Selector margin check" describes it. Its report on this design, written by
`make margin` at commit 7ddfff5, had no failure. The table below is from that report. The bias of commit
54ad2e6 has failures at 125 C, listed in the section "Bias diodes raised for the input stage".

| figure | least margin over codes and corners | where |
|---|---|---|
| VDS of M1 less 4 kT/q + 50 mV | 11.4 mV | ff_hot, code 0 |
| VDS of M4 less 4 kT/q + 50 mV | 2.8 mV | ff_hot, code 0 |
| VDS of M2 less 4 kT/q + 50 mV | 10.2 mV | ff_hot, code 0 |
| VDS of M3 less 4 kT/q + 50 mV | 102.3 mV | ff_hot, code 0 |
| VDD - V(IBC) less vdsat of the converter output, at code 15 | 61.2 mV | slow_1v62 |

The VSG of M5 at code 15 and slow_1v62, with the mirror carrying 20 uA, is 1.15 V, not the 0.75 V that the
second review asked for. A mirror that wide leaks too much when it must be off. The low-threshold PMOS leaks about
4 nA a square at VSG = 0 at ff_hot (its gm/ID table, L = 2 um), and while I_in1 > I_in2 M1 must carry that
leakage, so the output falls short of the smaller input by it. For 0.75 V at 20 uA and -40 C the same tables ask
for W/L of about 70, which would leak about 250 nA at ff_hot, a quarter of the smallest input at code 8. The
mirror is W/L 2.5 instead. The margin check holds the requirement behind the 0.75 V, the drain-source voltage of
M1 to M4, and it passes.

## Bias diodes raised for the input stage

The input stage draws IN2 through a real NMOS mirror output, which needs more drain voltage than IN2 had. The
bias diodes MVB and MNB are therefore drawn at W 0.42 µm and L 2 µm instead of W 1.68 µm, which raises VBN and
with it IN2, from 72 mV to 191 mV at tt and code 8 (study "Rail-to-rail input stage", section "The selector's IN2
node"). The sign-off run of commit 54ad2e6 on the extracted layout read the figures below. The section "Figures
at every corner and code" and the run of 120 mismatch samples come from commit 4c25661, after the change. The
other tables of the sections that follow come from commit 6aaba73 or earlier, before it, and were not rerun.

| row | corners | least | greatest |
|---|---|---|---|
| minsel_err, code 8 | tt, ss_hot, ss_cold, ff_hot, ff_cold, sf, fs | 0.57 % at fs | 0.81 % at ss_hot |
| minsel_cross, code 8 | the same | 1.03 % at ss_cold | 3.55 % at ff_hot |
| minsel_err_codes, codes 0 and 15 | ss_cold, ff_hot, slow_1v62 | 0.41 % at ss_cold, code 0 | 9.99 % at ff_hot, code 0 |

At slow_1v62 and code 15 the row reads 4.46 %, against 2.42 % before the change.

The higher VBN lifts the loop's sources, so M1, M2 and M4 keep less drain voltage. `make margin` at commit
54ad2e6 finds 10 points at 125 C, at ss_hot and ff_hot and codes 0 and 15, where one of them keeps 5 to 47 mV
less than 4 kT/q + 50 mV. Each is a miss row in `signoff/pending`. The selector's rows still hold at those
corners on the extracted layout. Raising VBC by as much as VBN, through a narrower replica diode MRL, would give
the margin back. A trial of that with MVB at L 4 µm left no room for the mirror cascode at slow_1v62 and code 15
(study "Rail-to-rail input stage", section "The selector's IN2 node").

## Figures at every corner and code

The table gives the worst figure of each run on the extracted layout with RC parasitics. Run: `signoff sim
signoff/r2r_opamp.toml minsel_dc --at code=0,8,15 -j 4` on commit 4c25661, which also ran slow_1v62 through the
row minsel_err_codes. The figures are judged against the sources of the inputs (guide "Benches", section
"minsel_dc").

| corner | err_pct code 0 | err_pct code 8 | err_pct code 15 | cross_pct code 0 | cross_pct code 8 | cross_pct code 15 |
|---|---|---|---|---|---|---|
| tt | 0.46 | 0.69 | 0.73 | 2.75 | 1.88 | 1.54 |
| ss_hot | 5.62 | 0.81 | 1.67 | 3.47 | 2.15 | 1.56 |
| ss_cold | 0.41 | 0.66 | 0.83 | 2.07 | 1.03 | 0.73 |
| ff_hot | 9.97 | 0.78 | 0.54 | 14.86 | 3.55 | 2.76 |
| ff_cold | 0.53 | 0.66 | 0.67 | 2.34 | 1.67 | 1.44 |
| sf | 0.58 | 0.71 | 0.76 | 2.51 | 1.56 | 1.29 |
| fs | 0.93 | 0.57 | 0.59 | 4.07 | 2.28 | 1.85 |
| slow_1v62 | 0.44 | 1.19 | 4.46 | 2.02 | 1.02 | 0.70 |

The rows minsel_err (at most 5%) and minsel_cross (at most 15%) hold at code 8 at the seven corners. The run of
`make ci-time` on commit 4c25661, which runs `signoff run signoff/r2r_opamp.toml` inside CI, gave the same code-8
figures and planted the fault `selector_mirror_1to2` (M6 at twice the width of M5). minsel_err then read 62.6% to
65.6% at the seven corners, and the fault was caught. The stretch row minsel_err_codes holds at codes 0 and 15 at
ss_cold and slow_1v62, and misses at ff_hot and code 0. Code 0 also misses at ss_hot, which the row does not
name. Both misses come from leakage at 125 C against inputs of 30 nA (see Special cases).

## Mismatch

Run: `signoff sim signoff/r2r_opamp.toml minsel_dc --corner slow_1v62 --at code=8 --samples 40` on the extracted
layout of commit 7ddfff5, whose cell and bench commit 6aaba73 keeps. The post script of 6aaba73 gives the same 40
figures from that run's folders. All 40 samples keep minsel_err at or under 5%. The median is 1.43% and the worst
is 4.72%, with 3.97% and 3.90% next. No sample fell back to a transient operating point.

The spread follows from the loop equation. With I_D4 = (1 + e) I_D1 from the mirror, a threshold error in the
loop moves the output by

    dI_out / I_out = (gm/ID)_M3 (dVT3 + dVT4 - dVT1 - dVT2) + e,   e = (gm/ID)_M5 (dVT6 - dVT5)

because M1 and M4 carry the same current, so their gm terms cancel. The kit's mismatch model gives
sigma(VT) = A / sqrt(W L) for each device, with A = 3.36 mV um for nfet_01v8 and 10.89 mV um for pfet_01v8_lvt.
The layout draws each loop device as four units that draw their mismatch apart. On the schematic `m=4` gives one
draw for all four units, because the kit scales the draw by its own `mult` parameter and not by `m`, so a
mismatch run of the schematic shows these devices with twice the spread of the layout.

| term | device area | sigma(VT) a device | gm/ID at in1 = 10%, in2 = 25%, slow_1v62, code 8 | sigma of the term |
|---|---|---|---|---|
| loop, four devices | 160 um2 | 0.27 mV | 28.6 /V (M3) | 28.6 x 0.53 mV = 1.5% |
| mirror, two devices | 640 um2 | 0.43 mV | 13.0 /V (M5) | 13.0 x 0.61 mV = 0.8% |
| together | | | | 1.7% |

The gm/ID values come from a single ngspice operating point of the schematic of commit 7ddfff5 at that state,
run once and not kept. At that one state, 1.0% of systematic error and a sigma of 1.7% put about 1% of samples
past 5%. The bench takes the worst of all its points, whose sensitivities differ, so the tail of err_pct is wider
than that of one state.

The design got there in two steps, both measured with the same command on the extracted layout. With the loop at
W 20 L 2 and the mirror at W 40 L 6, 31 of 40 samples met 5% (median 3.53%, worst 8.93%). With the loop at W 40
L 4 and the mirror at W 32 L 8, 38 of 40 did (median 1.46%, worst 5.72%). Those runs were made on the working
tree before commit 7ddfff5 and are not kept.

### 120 samples

Run: `signoff sim signoff/r2r_opamp.toml minsel_dc --corner slow_1v62 --samples 120 -j 4` on the working tree
that became commit 4c25661, with the tap contacts in groups and the bench that reads its inputs at their
sources, on the extracted layout with RC parasitics at code 8.

| figure | value |
|---|---|
| samples with minsel_err at or under 5% | 120 of 120 |
| median minsel_err | 1.71% |
| worst minsel_err | 4.67%, sample 76 |
| next worst | 4.03% (sample 48), 3.83% (sample 37) |
| worst minsel_cross | 4.15% |
| samples that fell back to a transient operating point | 0 |

The run that the repair cites, with the default solver on the layout and bench before these changes, found 119
of 120 at or under 5%, the worst 6.02% at sample 95 and the median 1.81%. That run was not repeated here, and
sample 95 reads 0.56% in this one, so no `miss:` row stands for it.

Sample 76 is worst at IN1 = 10% against IN2 = 100%, where the selector without mismatch already reads 1.19% high.
The sample's output sits 3.44% above that. To find which devices drive it, the deck without mismatch was solved
at that point with the sample's threshold shifts (`delvto` of each unit) loaded into chosen devices. These are
single operating points of the extracted netlists of the run above, run once and not kept.

| devices given the sample's shifts | mean `delvto` shift of their four units (mV) | output shift (%) |
|---|---|---|
| M1 | +0.36 | +1.03 |
| M2 | +0.04 | +0.12 |
| M3 | -0.31 | +0.91 |
| M4 | -0.40 | +1.17 |
| M5 | +0.36 | +0.24 |
| M6 | -0.03 | +0.02 |
| M1 to M4, the loop | | +3.26 |
| M5 and M6, the mirror | | +0.26 |
| all six | | +3.53 |

The loop drives the sample. M1, M3 and M4 each moved by 1.1 to 1.5 sigma of a four-unit device (0.27 mV) and all
three pushed the output the same way, about 2 sigma of the loop term. The mirror adds a quarter of a percent. All
six together give 3.53% against the sample's 3.44%, so the devices that the table leaves out and the
nonlinearity of the sum move it by less than 0.1 point.

## Convergence

The bench sweeps each input as a slow transient ramp (the guide "Benches" describes it). Each point starts from
the one before it, with the node capacitances in the matrix, and only the start of each ramp solves an operating
point. The `.dc` form of the same bench needed dynamic gmin stepping at about two thirds of its 666 points.

| run | samples that needed a transient operating point | gmin steps a sample | seconds a sample |
|---|---|---|---|
| ramp bench, this cell, schematic | 0 of 40 | 3 to 5 | about 1.5 |
| `.dc` form of the same bench, this cell, schematic | 0 of 40 | 436 to 492 | about 55 |
| bench and cell of commit 72fb6c0, `.dc` sweeps with ideal neighbours and 2 uA of bias, schematic | 0 of 40 | 530 to 622 | about 70 |

Runs: `wingspan study-minsel --fallbacks` and `wingspan study-minsel --fallbacks --revision 72fb6c0`, both on
the working tree that added this study's command to commit 7ddfff5, at slow_1v62 and code 8. They wrote
`reports/studies/minsel_fallbacks.csv` and `reports/studies/minsel_fallbacks_72fb6c0.csv`. No schematic run
needed a transient operating point, before or after. On the extracted layout the ramp bench needed no transient operating
point in any of the 40 samples of the mismatch run above. The issue that asked for this work reports that sample
2 of 40 on the extracted layout of commit a0e70d1 fell back and read 109.5%. The `.dc` form has not been run on
the extracted layout of this cell, because a trial of it on an earlier extracted layout of this work took about
10 s a point.

The post script refuses a run whose log shows a transient operating point, so such a point gives no figure
instead of a wrong one.

## What was tried at the codes

The first cell, F below, fed IBN and IBC with 2 uA at every code and biased VBC with a long diode. At code 0
(0.3 uA) at ff_hot its extracted layout read 887% and at code 15 at slow_1v62 35%, as the issue that asked for
this work reports. The steps below led to the present cell. Each figure comes from a single exploratory run on
the working tree, either `signoff sim` of the bench or a throwaway script that ran the bench's circuit at a few
operating points, and none of those runs is kept.

| step | what changed | what it showed |
|---|---|---|
| 1 | IBN and IBC at 0.2 times the tail current, VBC still from the long diode | code 0 read over 200% at every corner in the operating-point script, because VBC sat so low that the cascodes left M1 and M4 0.1 mV |
| 2 | VBC from the replica stack, wider low-threshold cascodes | code 0 came within 13% except at ff_hot (65%), and at code 8 and ff_hot the low-threshold mirror leaked 104 nA at a VSG of 54 mV, 10% of the smaller input |
| 3 | a standard-threshold mirror of W/L 40 | code 0 came within 2.4% at every corner, ff_hot included, but at code 15 and slow_1v62 the mirror took 1.2 V of VSG and crushed MC1 and M1 |
| 4 | the low-threshold mirror at W/L 2.5, MPB long and narrow, M7 weaker, MRL narrower | the present cell: 10.2% at ff_hot and code 0, every code and corner else within 5.5% |
| 5 | as 4 with the loop cascodes at W 5 instead of 20, to cut the junction leakage at OUT | ss_hot at code 0 fell from 5.5% to 4.4%, ff_hot rose to 10.7%, and the margin check failed five cases at code 0 and 125 C |

Steps 2, 3 and 4 are the three attempts at the stretch row at ff_hot and code 0. The low-threshold mirror leaks
at 125 C, and the standard-threshold mirror has no room at -40 C and 1.62 V. Step 5 shows that the extracted
layout adds junction leakage at OUT on top of the mirror's.

## Candidates

Each candidate is a subcircuit in `doc/studies/minsel/`, run through the `minsel_dc` bench on its schematic at
the seven corners by `wingspan study-minsel`. The figures below are the worst over the corners, from
`reports/studies/minsel_candidates.csv` as that command wrote it on the tree of commit 7faea1b plus this study.
That was the bench of that commit, with IBN and IBC at 2 uA, ideal input sources, OUT held at VDD - 0.6 V and
`.dc` sweeps. The command now runs today's bench, so a new run would not reproduce these figures.
The node voltages that the last column quotes come from single ngspice operating points of the same subcircuits,
run once and not kept.

| candidate | what changed | worst err_pct | worst cross_pct | what held it back |
|---|---|---|---|---|
| A | the plan's sketch: M2 and M4 diodes on an ideal VB of 0.3 V, W/L 4/2 | 9.64 (ss_cold) | 12.44 (ff_hot) | nothing matches the drains: at tt with 2 uA against 9.9 uA, M3's drain (OUT, 1.2 V) sits 0.2 V above M2's |
| B | M2 common-gate with M7 (the VB loop), cascodes on M2 and M3 only, standard-threshold mirror | 46.66 (ss_cold) | 5.76 (ff_hot) | VB falls to 46 mV at tt with the larger inputs, and at ss_cold with 1 uA against 9.9 uA M1 keeps 20 mV across it, because the mirror diode takes most of the supply |
| C | cascodes on all four loop drains, standard-threshold mirror W/L 8/4 | 213.86 (ss_cold) | 2.04 (ff_hot) | the mirror needs about 1.3 V of VSG, so M1 falls into triode when it must carry most of I_in2 |
| D | as C with a low-threshold mirror W/L 20/2 | 16.77 (ff_cold) | 12.75 (ff_hot) | at tt with 2 uA against 2.475 uA, M5 and M6 see drain voltages 0.42 V apart and the copy is 6.5% off |
| E | as D with mirror cascodes, VBP from a long PMOS diode, M8 gated by VBC | 7.95 (ff_hot) | 12.30 (ff_hot) | at ff_hot with 2.2 uA against 2.475 uA, VBP sits at 0.67 V and M5C keeps under 1 mV across it, so the mirror is not cascoded there |
| F | the committed cell | 2.25 (ss_cold) | 5.84 (ff_hot) | |

F differs from E in four ways. MPB is a short, wide diode so that VBP follows the threshold of the mirror. M8
takes its gate from VBN instead of VBC, so it stays further from conduction while M1 is on. The loop
cascodes are L 2 instead of 1, which halves the drain-voltage error of the cascoded pairs. M7 is half as strong,
which raises IN1 far enough above the cascode of M2 at the hot corners.

An earlier schematic run of F at 1.62 V, with an exploration script that is not kept, gave err_pct at most 3.9%.
The rows ask for 1.8 V only.

## Special cases

At code 0 and 125 C the inputs go down to 30 nA. Two leakages then reach the output. While I_in1 > I_in2 the
mirror diode M5 sits at a VSG near zero and still carries its leakage, which M1 must take, so the output falls
below the smaller input. The drain junctions at OUT leak to the substrate, and the OUT diode supplies that current
too, so the output reads above the smaller input. On the schematic, which has no junction areas, ss_hot at code 0
reads 1.5% (one `signoff sim --schematic` run of this cell, not kept), and on the extracted layout 5.5%. That is why the stretch row stays open at code 0 and 125 C.

The bench's inputs stop at the sense devices' source junctions, about 0.5 V beyond the rails. A selector that
pushes IN1 up to VDD or IN2 down to VSS leaves its input off the grid value, and the post script fails the run.
The earlier bench clamped IN1 with a behavioural source. In a throwaway `.dc` run of one sweep of 111 points on
the schematic at tt, the cell needed gmin stepping at 93 points with the clamps and at 49 without them.
