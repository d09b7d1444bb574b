# Minimum-current selector

This study records how the `minsel` cell of the rail-to-rail amplifier was wired and sized, and what the
`minsel_dc` bench showed for each candidate. The cell follows Section II of "A Programmable Rail-to-Rail
Constant-gm Input Structure for LV Amplifier". The copy of the paper holds the equations and the roles of M1 to
M8 but not its figures, so the wiring below is reconstructed from the text.

## The design

The cell sinks at OUT the smaller of two currents. IN1 takes a current fed in from above, IN2 gives a current
drawn out below. The input stage runs the selector at a fifth of its tail current, so the selector's full-scale
input is 0.2 I_U (code + 1/4) with I_U = 1.2 uA, which gives 60 nA at code 0, 1.98 uA at the mid code 8 and 3.66
uA at code 15. IBN and IBC each take 0.2 times that full-scale input from the converter, so the whole cell scales
with the bias code. The sections up to "Special cases" that name a commit before the change to a fifth describe
the selector at the whole tail current, 0.3 uA, 9.9 uA and 18.3 uA.

| port | direction | what it carries |
|---|---|---|
| IN1 | current in | I_in1, the drain current of M2 |
| IN2 | current out | I_in2, shared by M1 and M3 |
| OUT | current in | min(I_in1, I_in2), the drain current of M3 |
| VDD, VSS | supply | 1.8 V |
| IBN | current in | 0.2 times the full-scale input, the bias of VBN, the gate of M2 and M3 |
| IBC | current in | 0.2 times the full-scale input, the bias of VBC, the gate of every loop cascode |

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
| M5, M6 | the 1:1 mirror, standard-threshold PMOS W 80 L 8 (low-threshold W 40 L 16 before the change to a fifth) |
| M5C, M6C | cascodes of the mirror at VBP, so M5 and M6 see equal drain voltages |
| M8 | the speed-up device: a weak follower from VBN that keeps the gate of M1 from falling far when M1 and M4 are off |
| MVB | VBN, a diode at IBN |
| MRC, MRL | VBC, a replica stack at IBC: a diode copy of the loop cascodes over a diode copy of M2 |
| MNB, MPB | VBP, a copy of the IBN current into a long low-threshold PMOS diode |
| CC, RZ | the VB loop's compensation: a 0.98 pF MIM capacitor (22 um by 22 um) from IN1 to VB through a 50.7 kOhm poly resistor (res_high_po_0p35, L 50 um) |
| MST, MSA, MSB, MSD, MSM | the start-up comparator: a low-threshold PMOS pair, W 16 L 4 each, with its gates on VB (MSA) and IN2 (MSB), its tail MST a copy of IBN at 0.21, and an NMOS mirror that sinks 4/3 of MSA's current from MSB's drain N |
| MSI, MSL, MSU | the start-up's output: MSI inverts N onto N2 against the weak pull-up MSL, and the PMOS MSU pulls G1 up while N2 is low |

The cascodes on all four loop drains are what make the loop exact. Each pair of loop devices whose gate-source
voltages must match carries the same current through cascodes with one gate, so their drains sit at the same
voltage at the balance point. The mirror needs its own cascodes for the same reason, because its diode sits near
VDD - 0.6 V while the gate of M4 sits near 1 V.

The VB loop is a two-stage loop. M2, a common-gate stage, turns a change of VB into a current at IN1, and M7 turns
the voltage at IN1 back into a current at VB. The section "Loop stability" explains why CC and RZ close it.

The loop has a second state, in which M1 and M4 are off, G1 sits low and M3 carries the whole of IN2. While I_in1 >
I_in2 that state is the right one. While I_in1 < I_in2 it is wrong, and the cell leaves it only as fast as M8's
trickle into G1 allows, which takes milliseconds. The start-up comparator watches for it. The section "Start-up"
describes it.

Sizes live in `blocks/r2r_opamp.toml`, and `wingspan netlist` renders `cells/sky130/minsel.spice` from
`templates/minsel.spice.j2`.

## Loop stability

The cell holds its operating point only if its loops are stable. Two loops meet at VB. The VB loop runs from VB
through M2 and MC2 to IN1 and through M7 back to VB. The G1 loop runs from G1 through M1, the M5 and M6 mirror and
back to G1, a positive path, and through M4 into VB, the negative path that balances it. IN1 is a high-impedance node
with little capacitance, and VB carries the sources of M2 and M4, so without compensation the VB loop's second pole
sits below its crossover, and VB's impedance rises with frequency until M4's negative path loses to the mirror's.

CC splits the VB loop's poles as a Miller capacitor does in a two-stage amplifier. It slows IN1 and holds VB low in
impedance at high frequency, because across M7's gate and drain it makes M7 act as a diode there. RZ moves the zero
that CC's feedforward would put in the right half-plane. M7's transconductance follows the bias code, so no single
resistor cancels that zero at every code. Single exploratory runs on the schematic, not kept, broke each loop with a
Tian probe, at the gate of M7 and at the gates of M1 and M4, over the seven corners, codes 0, 8 and 15, and IN1 at 10
%, 50 % and 90 % against IN2 at 100 % and at 100 % against 50 %, with the neighbours of the benches below. The VB
loop kept at least 46 degrees of phase margin and the G1 loop at least 66 degrees.

The `minsel_kick` bench (guide "Benches", section "minsel_kick") starts the extracted cell from its operating point
with its neighbours in the input stage and kicks IN1 by 0.01 % of the tail. `stage_kick` gives the input stage the
same kick at three common modes. Run: `signoff sim signoff/r2r_opamp.toml minsel_kick stage_kick -j 6` on the
extracted layout of the working tree that added CC and RZ, at code 8.

| corner | avg_err_pct | peak_err_pct | supply_dev_pct | p_pair_dev_pct |
|---|---|---|---|---|
| tt | 0.14 | 0.15 | 0.0002 | 0.0004 |
| ss_hot | 0.15 | 0.16 | 0.0003 | 0.0005 |
| ss_cold | 0.49 | 0.49 | 0.0002 | 0.0003 |
| ff_hot | 0.14 | 0.15 | 0.0007 | 0.0007 |
| ff_cold | 0.20 | 0.21 | 0.0001 | 0.0003 |
| sf | 0.15 | 0.15 | 0.0003 | 0.0004 |
| fs | 0.14 | 0.14 | 0.0007 | 0.0007 |

The average and the peak errors of `minsel_kick` equal the cell's static error at its operating point, so the kick
has died out before the window starts at 2 us. Every figure is the same at half the time step. The rows
minsel_kick_avg, minsel_kick_peak, stage_kick_supply and stage_kick_p_pair hold them to 5 %, 5 %, 1 % and 1 %.

CC and RZ lie in a band of their own below the NMOS tap ring (the guide to the layouts, section "Design of minsel").
They change no operating point. The runs of `minsel_dc`, `make margin` and `wingspan study-input-stage` on the
working tree that added them read every figure of the sections below to the digits they give.

## Start-up

After the supply ramps up, the selector can come to rest in its second state with OUT carrying the larger input.
M8 is a follower from VBN and can lift G1 only to about VBN less its threshold, where M1 is still off, and M6 copies
M1's current, which is then subthreshold. In the input stage, with the common mode near VSS, the P pair then stays
off for milliseconds. A step of the inputs from I_in1 > I_in2 to I_in1 far below I_in2 leaves the cell in the same
state with the supply up.

The state shows in the loop's own devices. M2 and M3 share their gate at VBN, M2 carries I_in1 and M3 carries
I_in2, so VB - IN2 = n UT ln(I_in2 / I_in1) > 0. At the operating point M3 carries I_in1 too and VB equals IN2, and
while I_in1 > I_in2 VB lies below IN2. The comparator's PMOS pair compares VB with IN2, and its NMOS mirror gives
MSB's drain N 4/3 of MSA's current to beat, so N rises only where I_in2 / I_in1 exceeds 4/3, about 10 mV of VB -
IN2 at 27 C. N then turns MSI on, N2 falls and MSU pulls G1 up until M1 conducts and VB comes back to IN2. At the
operating point N sits near VSS and N2 at VDD, so MSU is off and the comparator adds nothing to the loop's
currents. The input pair's offset is about 1.9 mV at one sigma (10.89 mV um over the root of 64 um2, for each of
two devices), a fifth of the threshold. The comparator draws 0.21 times IBN from VDD, 0.08 uA at code 8.

The `minsel_power_up` bench powers the cell up from zero with IN1 at the stage's floor of 3 % and at 50 % against
IN2 at 100 %, and `stage_power_up` powers the input stage up around the extracted cell (guide "Benches", sections
"minsel_power_up" and "stage_power_up"). Runs: `signoff sim signoff/r2r_opamp.toml minsel_dc stage_power_up
minsel_power_up --at code=0,8,15 -j 7` and, after the bench's shunts were added, `signoff sim signoff/r2r_opamp.toml
stage_power_up -j 7`, on the extracted layout of the working tree that added the comparator.

| corner | floor_err_pct, code 8 | half_err_pct, code 8 | gm_dev_pct, codes 0, 8, 15 | p_pair_dev_pct, codes 0, 8, 15 |
|---|---|---|---|---|
| tt | 0.38 | 0.01 | 0.009, 0.011, 0.006 | 0.010, 0.73, 0.003 |
| ss_hot | 0.44 | 0.01 | 0.009, 0.18, 0.10 | 0.13, 0.17, 1.09 |
| ss_cold | 0.78 | 0.15 | 0.003, 0.000, 0.000 | 0.004, 0.32, 0.09 |
| ff_hot | 0.45 | 0.02 | 0.000, 0.025, 0.014 | 0.000, 0.09, 0.38 |
| ff_cold | 0.49 | 0.04 | 0.017, 0.001, 0.000 | 0.10, 0.007, 1.29 |
| sf | 0.43 | 0.003 | 0.016, 0.029, 0.016 | 0.020, 0.023, 0.64 |
| fs | 0.37 | 0.01 | 0.13, 0.004, 0.002 | 0.14, 0.71, 0.48 |

At codes 0 and 15 the same run read floor_err_pct at most 2.56 %, at ff_hot and code 0, and half_err_pct at most
0.25 %. The cell comes to its operating point at every corner, and the stage's gm is within 0.18 % of its operating point's
60 us after the ramp (2 ms at code 0). The P pair's current at code 15 stays 1.09 % and 1.29 % of the tail off at
ss_hot and ff_cold, over the 1 % of the stretch row stage_power_up_p_pair. The difference lies in the input stage,
not in the selector. The N replica's sense diode RN carries almost no current with the common mode near VSS and
keeps its power-up level near VDD. In one exploratory run of the bench at ff_cold and code 15 with its read moved to
300 us, not kept, RN stayed 0.6 V above its operating point's level for the whole run, while G1 and VB matched
theirs to 0.1 mV. Each of the two is a miss row in `signoff/pending`.

The comparator leaves the wrong state alone where I_in2 / I_in1 stays under 4/3. There M8's trickle still takes
milliseconds. After a ramp of 10 us the cell alone rested at OUT = IN2, 25 %, 11 % and 5.2 % off the smaller input,
with IN1 at 80 %, 90 % and 95 % of IN2 at most corners, and the input stage at 0.35 of the supply read its gm 4.4 %
short at ff_cold and 2.1 % at tt at 0.4 of the supply. These were single runs of exploratory decks on the extracted
layout of the working tree that added the comparator, not kept, and `miss:minsel:power_up:near_equal` lists them.
A lower threshold would bring the comparator's offset close to it.

The comparator makes the cell 106.68 um by 100.61 um (10734 um2), against 61.56 um by 140.53 um (8651 um2) with CC and
RZ alone, as `wingspan layout` and the sign-off's area figure gave them on the two working trees, because its devices join the last row of each region and the generator chose another split of the
matched groups. It changes none of the rows: `minsel_dc` at codes 0, 8 and 15 reads every err_pct within 0.02 points
of the table in "At a fifth of the tail current", cross_pct up to 0.19 points higher at code 0 and within 0.03
points at codes 8 and 15, and `minsel_kick` and `stage_kick` read as in "Loop stability" within 0.01 points. The margin check finds the
same eight points, within 0.1 mV, and 294 of 300 mismatch samples hold minsel_err (section "300 samples"). The stage's supply current at tt and code 8 is 22.96 uA, 0.08 uA more than
before, and `wingspan study-input-stage` predicts the comparator's tail with the rest.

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
with it IN2, from 72 mV to 191 mV at tt and code 8 (single operating points of the stage, run once and not kept). The sign-off run of commit 54ad2e6 on the extracted layout read the figures below. The section "Figures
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
the margin back. A trial of that with MVB at L 4 µm left no room for the mirror cascode at slow_1v62 and code 15,
where the selector's error rose to 53% in a run that was not kept.

## At a fifth of the tail current

The input stage must stay inside its share of the supply current (design review, finding V1), so it runs its
replicas, its sense mirrors and this cell at a fifth of its tail current (study "Rail-to-rail input stage"). The
selector's inputs then reach down to 6 nA at code 0, and its low-threshold mirror M5 and M6 leaked too much for
them. On the schematic at ff_hot and code 0 the cell as it was read minsel_err 35.8%. A standard-threshold mirror
of the old W 40 L 16 cured that but took too much VSG at slow_1v62 and code 15 (5.5%), and the same mirror at W 80
L 8 holds every corner and code. Those three were single `signoff sim --schematic` runs on the working tree, not
kept. At a fifth of the former current the standard-threshold mirror needs the VSG that the low-threshold one
needed before, which is why step 3 of "What was tried at the codes" failed at the whole current and works now.
The `minsel_dc` bench follows the stage: its tail parameter is the selector's full-scale input, and its
neighbours at IN1 and OUT are standard-threshold PMOS of the stage's sizes.

Run: `signoff sim signoff/r2r_opamp.toml minsel_dc --at code=0,8,15 -j 3` on the extracted layout of commit
080d461, with RC parasitics, which also ran slow_1v62. The table gives the worst figure of each run.

| corner | err_pct code 0 | err_pct code 8 | err_pct code 15 | cross_pct code 0 | cross_pct code 8 | cross_pct code 15 |
|---|---|---|---|---|---|---|
| tt | 0.68 | 0.62 | 0.66 | 2.99 | 1.84 | 1.68 |
| ss_hot | 28.36 | 0.84 | 0.79 | 2.02 | 1.91 | 1.73 |
| ss_cold | 0.60 | 0.71 | 0.96 | 2.54 | 1.68 | 1.73 |
| ff_hot | 27.88 | 0.80 | 0.78 | 2.94 | 2.23 | 2.06 |
| ff_cold | 0.59 | 0.63 | 0.73 | 2.73 | 1.85 | 1.77 |
| sf | 0.69 | 0.63 | 0.67 | 3.20 | 1.99 | 1.82 |
| fs | 0.66 | 0.61 | 0.65 | 2.82 | 1.70 | 1.55 |
| slow_1v62 | 0.62 | 1.16 | 1.15 | 2.38 | 2.25 | 2.02 |

The rows minsel_err and minsel_cross hold at code 8 at the seven corners, at most 0.84% and 2.23%. These figures
are those of the operating point. The cell holds that point after a disturbance since CC and RZ close its VB loop
(section "Loop stability"), and the start-up comparator brings it there after power-up (section "Start-up").
The stretch row minsel_err_codes holds at codes 0 and 15 at ss_cold and slow_1v62 and at code 15 at ff_hot, and misses at ff_hot
and code 0 with 27.88%. ss_hot at code 0, which the row does not name, reads 28.36%. Both come from the junctions
of the layout (see below). At slow_1v62 and code 15 the row reads 1.15%, against 4.46% at the whole tail current
with the low-threshold mirror.

### The code-0 error on the layout

On the schematic the cell holds 3.0% at ff_hot and code 0 (one `signoff sim --schematic` run on the working tree
on top of commit f10b424, not kept), but the extracted layout reads 27.88% there. The
extracted netlist carries each diffusion's area and perimeter, and at 125 °C their junctions leak nanoamperes to
the substrate against inputs of 6 nA. The OUT node's junctions, and those of D3 under it, add to the current that
OUT sinks, so the output reads above the smaller input. Two runs of the same extracted netlist of the run above at
ff_hot and code 0, with ngspice and the bench's post script by hand and not kept, separate the share. With every
device's `ad`, `as`, `pd` and `ps` set to zero the cell read 3.03%, as on the schematic. With only the six devices
on OUT and D3 set to zero it read 14.98%. The rest comes from the junctions on the other nodes. At the whole tail
current the same leakage against 30 nA gave 9.97% (see Figures at every corner and code). The stretch row
minsel_err_codes stays open at ff_hot and code 0. Smaller diffusions on OUT and D3, for example units that share
their drains, are the next thing to try.

### Margins at code 0

Run: `make margin` on commit 080d461, which writes `reports/studies/minsel_margin.csv`.

Run: `make margin` on commit 080d461, which writes `reports/studies/minsel_margin.csv`. It finds 8 points, all at
code 0 and 125 °C, where a loop device keeps less than 4 kT/q + 50 mV (187 mV) across it. Each is a miss row in
`signoff/pending`.

| device | ss_hot, code 0 | ff_hot, code 0 |
|---|---|---|
| M1 | 90 mV | 74 mV |
| M2 | 83 mV | 66 mV |
| M3 | 176 mV | 160 mV |
| M4 | 85 mV | 69 mV |

At the whole tail current the same check found 5 to 47 mV short at those corners and codes 0 and 15. At a fifth
of the current the loop devices sit deeper in weak inversion, so every VGS of the loop and of its replica bias
falls by about n UT ln 5, some 70 mV at 125 °C, and the drains D1 to D4 fall with them. Code 15 passes now. A
trial that gave VBN and VBC their former densities back, with MVB and MNB at L 10 µm and MRL at W 2 µm (one
`signoff sim --schematic` and one `make margin` run on the working tree on top of commit 080d461, not kept),
failed minsel_err at ss_hot with 5.48% and 23 margin points, so the bias stays as it was. Drawing the whole
selector at a fifth of its widths, with the bias diodes that cannot narrow drawn five times longer, would keep
every current density of the validated cell. In one `signoff sim --schematic` run on the working tree on top of
commit f10b424, not kept, it read err_pct near 100% at ss_cold and at slow_1v62 and code 15, and ss_hot gave no
operating point. Its cause was not traced.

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

The rows minsel_err (at most 5%) and minsel_cross (at most 15%) hold at code 8 at the seven corners. These figures
are those of the operating point. The cell of that commit had neither CC nor RZ, and no run checked whether its
loop held that point. The run of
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

### 300 samples

The issue that asked for the input stage's repair reports a run of `signoff sim signoff/r2r_opamp.toml minsel_dc
--corner slow_1v62 --samples 300` on the extracted cell of commit e7b5ecd, the cell of the 120 samples above. It
kept minsel_err at or under 5% in 298 of 300 samples. Samples 1 to 120 read as this study records them, worst
4.67%. Sample 133 read 5.08% and sample 185 read 5.26%. That run was not repeated here on that cell, because the
cell changed with the move to a fifth of the tail current.

Run: `signoff sim signoff/r2r_opamp.toml minsel_dc --corner slow_1v62 --samples 300` on the extracted layout of
commit 080d461, at code 8, and the same command on the extracted layouts of the working trees that added CC and
RZ and then the start-up comparator.

| figure | whole tail current, the issue's run on commit e7b5ecd | a fifth of it, commit 080d461 | with CC and RZ | with the start-up comparator |
|---|---|---|---|---|
| samples with minsel_err at or under 5% | 298 of 300 | 291 of 300 | 294 of 300 | 294 of 300 |
| samples 1 to 120 at or under 5% | 120 of 120 | 118 of 120 | 119 of 120 | 119 of 120 |
| median minsel_err | 1.71%, the 120 samples above | 1.86% | 1.87% | 1.72% |
| worst minsel_err | 5.26%, sample 185 | 6.02%, sample 154 | 6.09%, sample 263 | 7.70%, sample 163 |
| samples past 5% | 133 (5.08%), 185 (5.26%) | 240 (5.12%), 135 (5.18%), 95 (5.28%), 213 (5.49%), 74 (5.49%), 292 (5.67%), 277 (5.69%), 230 (5.75%), 154 (6.02%) | 141 (5.002%), 82 (5.36%), 281 (5.40%), 259 (5.43%), 299 (5.66%), 263 (6.09%) | 198 (5.27%), 124 (5.39%), 281 (5.70%), 68 (6.67%), 290 (7.09%), 163 (7.70%) |
| worst minsel_cross | 4.15%, the 120 samples above | 5.84%, sample 98 | 5.64%, sample 197 | 6.77%, sample 281 |
| samples that fell back to a transient operating point | 0, the 120 samples above | 0 | 0 | 0 |

The figures come from each sample's `post.log` in the run's folder. The same seed draws the same samples only on
the same devices. Samples 133 and 185 read 0.69% and 1.74% on the cell of commit 080d461. CC and RZ, and then the
comparator, add devices to the draw, so each of the last two columns draws other samples, although neither change
moves the operating point. Each of the six samples past 5% of the last column is a miss row in `signoff/pending`.
Sample 163, the worst, was run again with its run folder's deck and the comparator's nodes written out: N stayed
within 36 mV of VSS and N2 at VDD through all six sweeps, so the comparator was off and the error is the loop's
own, at IN1 = 10%, where the loop's devices sit deepest in weak inversion. At a fifth of the current the loop and the mirror sit deeper in weak inversion, so
their gm/ID, which multiplies each threshold shift in the equation above, is larger, and the spread widens. This
reasoning was not checked against the sample's devices as sample 76 was.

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
