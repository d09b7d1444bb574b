# Minimum-current selector

This study records how the `minsel` cell of the rail-to-rail amplifier was wired and sized, and what the
`minsel_dc` bench showed for each candidate. The cell follows Section II of "A Programmable Rail-to-Rail
Constant-gm Input Structure for LV Amplifier". The copy of the paper holds the equations and the roles of M1 to
M8 but not its figures, so the wiring below is reconstructed from the text.

## The design

The cell sinks at OUT the smaller of two currents. IN1 takes a current fed in from above, IN2 gives a current
drawn out below. IBN and IBC take 2 uA each from the bias generator.

| port | direction | what it carries |
|---|---|---|
| IN1 | current in | I_in1, the drain current of M2 |
| IN2 | current out | I_in2, shared by M1 and M3 |
| OUT | current in | min(I_in1, I_in2), the drain current of M3 |
| VDD, VSS | supply | 1.8 V |
| IBN | current in | bias of VBN, the gate of M2 and M3 |
| IBC | current in | bias of VBC, the gate of every loop cascode |

M1 to M4 are one size and form the translinear loop VGS1 + VGS2 = VGS3 + VGS4. M2 and M3 share their gate at
VBN. M1 and M3 share their source, from which I_in2 is drawn. M4 and M2 have their sources on VB. The mirror M5
and M6 copies the drain current of M1 into M4, whose gate is M1's gate. With I_D1 = I_D4 the loop gives
VGS2 = VGS3, so M3 carries I_in1 while I_in1 < I_in2. Once I_in1 > I_in2 no current in M1 can balance the loop,
M1 turns off and M3 takes all of I_in2.

| device | role |
|---|---|
| M1 to M4 | the loop, nfet_01v8 W 20 L 2, four units each in common centroid |
| M7 | the VB loop: with M2 it forms a flipped follower, so VB is a low-impedance node that sinks I_in1 plus the mirrored current |
| MC1 to MC4 | cascodes at VBC on the four loop drains, so M1 sees the drain voltage of M4 and M3 that of M2 at the balance point |
| M5, M6 | the 1:1 mirror, low-threshold PMOS W 20 L 4 |
| M5C, M6C | cascodes of the mirror at VBP, so M5 and M6 see equal drain voltages |
| M8 | the speed-up device: a weak follower from VBN that keeps the gate of M1 from falling far when M1 and M4 are off |
| MVB, MVC | the VBN and VBC generator of Fig. 3(d): MVB near threshold, MVC long and in strong inversion |
| MNB, MPB | VBP, a copy of the IBN current into a low-threshold PMOS diode |

The cascodes on all four loop drains are what make the loop exact. Each pair of loop devices whose gate-source
voltages must match carries the same current through cascodes with one gate, so their drains sit at the same
voltage at the balance point. The mirror needs its own cascodes for the same reason, because its diode sits near
VDD - 0.6 V while the gate of M4 sits near 1 V.

Sizes live in `blocks/r2r_opamp.toml`, and `wingspan netlist` renders `cells/sky130/minsel.spice` from
`templates/minsel.spice.j2`.

## Figures at every corner

The table gives the worst figure of each row at each corner on the extracted layout. Run: `signoff run
signoff/r2r_opamp.toml` on commit 7faea1b, from its `spec/values.csv`.

| corner | err_pct (at most 5) | cross_pct (at most 15) |
|---|---|---|
| tt | 0.64 | 1.09 |
| ss_hot | 1.46 | 2.46 |
| ss_cold | 2.25 | 0.20 |
| ff_hot | 1.88 | 5.82 |
| ff_cold | 0.52 | 0.60 |
| sf | 1.20 | 0.70 |
| fs | 0.64 | 2.34 |

The same run planted the fault `selector_mirror_1to2` (M6 at twice the width of M5). minsel_err then read
51.3% to 55.8% at the seven corners and the fault was caught.

## Candidates

Each candidate is a subcircuit in `doc/studies/minsel/`, run through the `minsel_dc` bench on its schematic at
the seven corners by `wingspan study-minsel`. The figures below are the worst over the corners, from
`reports/studies/minsel_candidates.csv` as that command wrote it on the tree of commit 7faea1b plus this study.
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

The bench's OUT sits at VDD - 0.6 V, the level of a PMOS diode load. The input sweeps cover 10% to 120% of the
mid-code tail current, 9.9 uA. Other bias codes scale every current of the amplifier, and no row measures the
selector there yet.

Nearly every DC point of this cell needs ngspice's gmin stepping, because the flipped follower and the loop put
high-gain nodes beside nodes that carry nanoamperes. Before the bench raised `itl1` and `itl2`, one point at
ss_cold fell through to ngspice's transient operating point and landed on a state with M1 off, which read an
err_pct of 90.8%. The bench now gives Newton 500 iterations. The study counts transient operating points in its
note column, and the run above had none.

The IN1 feed of the bench is clamped 0.3 V above VDD. Without the clamp a DC sweep could step to a solution with
IN1 hundreds of volts above the rails, which no real current source can reach.
