# Benches

Each bench is a plain ngspice deck that `signoff` runs at every corner of the specification on the extracted
layout. A deck instantiates its cell by name, reads the supply from `{vdd}`, and prints its figures as
`name = number`, either itself or through a `post` script that reads what the deck wrote in its run folder.

## Benches in use

| bench | cell | prints | rows |
|---|---|---|---|
| `minsel_dc` | `minsel` | `err_pct`, `cross_pct` | minsel_err, minsel_cross |
| `minsel_kick` | `minsel` | `avg_err_pct`, `peak_err_pct`, `step_change_pct` | minsel_kick_avg, minsel_kick_peak, minsel_kick_step, rows of the project's own |
| `stage_kick` | `minsel` in the schematic `input_stage`, through a command | `supply_dev_pct`, `p_pair_dev_pct`, `step_change_pct` | stage_kick_supply, stage_kick_p_pair, stage_kick_step, rows of the project's own |
| `minsel_power_up` | `minsel` | `floor_err_pct`, `half_err_pct` | minsel_power_up_floor, minsel_power_up_half, rows of the project's own |
| `stage_power_up` | `minsel` in the schematic `input_stage`, through a command | `gm_dev_pct`, `p_pair_dev_pct` | stage_power_up_gm, stage_power_up_p_pair, rows of the project's own |
| `gm_stage` | `input_stage` | `gm_dev_pct` | none; the study "Rail-to-rail input stage" and the stage's sizing record |
| `gm_stage_op` | `input_stage` | `gm_op_us` at five common modes | none; the second reading of `gm_stage` in `tests/test_input_stage.py` |
| `stage_op` | `input_stage` | `iq_ua` and the branch currents at three common modes | none; the stage's supply current and its trace in the study "Rail-to-rail input stage" |
| `buffer_loop` | any amplifier block, through the wrapper `dut` | `gain_db`, `ugf_mhz`, `pm_deg`, `iq_ua`, loop gain by the Tian probe | none yet; the Miller and folded-cascode proofs (sizing guide) |
| `buffer_loop_lc` | any amplifier block, through the wrapper `dut` | the same, with the loop broken by a large inductor and capacitor | none; the second reading of `buffer_loop` in the tests |
| `step` | any amplifier block, through the wrapper `dut` | `slew_rise_vus`, `slew_fall_vus`, `slew_vus` | slew, once the lead amplifier exists |
| `swing` | any amplifier block, through the wrapper `dut` | `swing_low_mv`, `swing_high_mv`, `headroom_mv` | swing, once the lead amplifier exists |

### minsel_dc

The deck measures the DC transfer of the minimum-current selector with the neighbours it has in the amplifier.
Every current follows the bias code through the converter's law I_U (code + 1/4), with I_U = 1.2 uA. The input
stage runs the selector at `sense_fraction` (0.2) of its tail current, so the deck's tail, the selector's
full-scale input, is 0.2 I_U (code + 1/4). The deck sets `code=8`, which gives 1.98 uA. A specification row that
sets `code` in its `at` table runs the deck at that code instead, as `minsel_err_codes` does at codes 0 and 15.

| node | neighbour in the deck |
|---|---|
| IBN | a standard PMOS mirror from a reference diode, as the converter output presents, carrying `ibn_ratio` times the tail current |
| IBC | a second such mirror, carrying `ibc_ratio` times the tail current |
| IN1 | a standard-threshold PMOS sense device of the size of the stage's MSPO that feeds I_in1 from VDD, with its gate on a diode copy of the same current |
| IN2 | a low-threshold NMOS sense device of the size of the stage's MSNO that draws I_in2 to VSS, with its gate on a diode copy of the same current |
| OUT | a standard-threshold PMOS diode of the size of the stage's MOD, the copy of the output into node X |

The deck sweeps each input from 10% to 120% of the tail current in steps of 1%, against the other input held at
25%, 50% and 100% of it, in both orders. The six sweeps run one after the other in a single slow transient, so
that ngspice solves one operating point only, at the start of the first sweep. In each sweep the swept input
rises 1% a second from 9% at the sweep's start, so that it reaches the grid's first point, 10%, 1 s later and its
last, 120%, 111 s after the start. The swept input has a corner at every whole second, so ngspice solves each
point of the grid itself. Each sweep starts one step below the grid because ngspice converges the operating point
at the start of the run only to reltol, and the grid's first point then comes from the transient like every other.

Between two sweeps both inputs move in a straight line over 5 s to the start of the next sweep. The cell's time
constants are of microseconds, so the inputs move quasi-statically, and each sweep's first grid point comes 1 s
after its move ends. The sweeps alternate between the inputs, so the larger input stays the larger one through
every move and the selector never switches over in a move. In a trial on the schematic at tt, not kept, the same
transient with the sweeps in the order in1 held at 25%, 50% and 100% and then in2 took 11460 transient Newton
iterations and rejected 48 time points, against 6021 and none in the order of the table. Its moves cut the time
step to under 10 µs where the inputs crossed.

| sweep | file | start (s) | first grid point (s) | last grid point (s) |
|---|---|---|---|---|
| in1, in2 held at 25% | `sweep_in1_held_25.txt` | 0 | 1 | 111 |
| in2, in1 held at 25% | `sweep_in2_held_25.txt` | 116 | 117 | 227 |
| in1, in2 held at 50% | `sweep_in1_held_50.txt` | 232 | 233 | 343 |
| in2, in1 held at 50% | `sweep_in2_held_50.txt` | 348 | 349 | 459 |
| in1, in2 held at 100% | `sweep_in1_held_100.txt` | 464 | 465 | 575 |
| in2, in1 held at 100% | `sweep_in2_held_100.txt` | 580 | 581 | 691 |

The PWL sources VRAMP1 and VRAMP2 carry the two inputs in percent of the tail. ER1 and ER2 add them to VP1 and
VP2 with a gain that the netlist leaves at 0. A tool that runs an operating point or a `.dc` sweep of VP1 and VP2
on the circuit, as `wingspan margin` and the `.dc` form of the test below do, then sees the inputs at VP1 and VP2.
The control section sets VP1 and VP2 to 0 and both gains to 1 before the transient. `minsel_dc.py` holds the
same schedule in `ORDER`, `SWEEP_SECONDS` and `MOVE_SECONDS`, and the test `test_deck_schedule_matches_script`
checks the deck's corners against it.

The deck uses ramps because each point then starts from the point before it with the node capacitances in the
matrix. That converges where `.dc` needed gmin stepping at most points. On the extracted cell at tt the ramp
bench ran in about 90 s, where the `.dc` form took about 10 s for each of its 666 points (single trial runs of
`signoff sim` during this work, not kept). The test `test_ramp_agrees_with_dc_sweeps` in
`tests/test_minsel_study.py` runs the same circuit as ramps and as `.dc` sweeps on the schematic at tt. In its
run on the working tree on top of commit 6b573be the output currents of the two agreed within 2.65e-4 at every
point, inside ngspice's reltol of 1e-3. The largest difference lay at 25% in the sweep of in2 against in1 held at
25%, where the inputs cross. The bench of six transients gave 8.9e-5 in the same comparison on the same cell.

Each input is fed by a voltage-controlled current source with a 0 V source, VF1 or VF2, in series. The deck reads
each input there, where its value is exact, before a sense device's junctions take their share. It reads the
currents that IN1 and IN2 receive through VM1 and VM2 as well, for a reader who wants to see that share.

The deck cuts the run into one file for each sweep, from `sweep_in1_held_25.txt` to `sweep_in2_held_100.txt`,
which `minsel_dc.py` reads. Each file has a header and one row for every point that ngspice solved in its sweep,
from 9% at the start to 120% at the end, about 490 rows, with eight columns. The deck prints 16 digits, because
at 691 s the 11 digits that `signoff` sets would print a point a few nanoseconds before a corner at the corner's
own time. The deck does not run `linearize`. In one run of the planted fault at tt, `linearize` fitted across two
solved points a few nanoseconds apart at 51 s and moved a held source by 2.5e-6 of its value, while both solved
points held it exactly.

| column | what it is |
|---|---|
| `time` | the time of the row in the run in seconds, which is the sweep's start plus the percent less 9 |
| `percent` | the swept input in percent of the tail current, read from VRAMP1 or VRAMP2 through VP1 or VP2 and the gain of ER1 or ER2 |
| `source1` | the current of the source that feeds IN1, in amperes |
| `source2` | the current of the source that draws IN2, in amperes |
| `i1` | the current into IN1, in amperes |
| `i2` | the current out of IN2, in amperes |
| `iout` | the current that OUT sinks from its diode, in amperes |
| `tail` | the tail current of the run, in amperes, the same on every row |

`minsel_dc.py` takes the tail current from these files rather than from the deck, so it judges each run at the
code that the run used. For each point of the grid it picks the solved row whose time lies nearest the grid
point's time in the run, and checks it before it computes a figure.

| check | tolerance |
|---|---|
| no row's time comes before the row above it | equal times pass, because `wrdata` rounds each time to 16 digits |
| a solved row lies at each grid point's time | 1e-6 s |
| `percent` of that row lies on its grid value | 1e-6 % |
| every row of the six files carries the tail current of the first row of `sweep_in1_held_25.txt` | one part in 10^9 |
| the swept and the held source lie on their grid values | one part per million |

| figure | what it is |
|---|---|
| `err_pct` | the largest error of I_out against the smaller source, in percent of it, over the points where the larger source is at least 1.2 times the smaller |
| `cross_pct` | the largest error of I_out against the sources where they are equal |

The figures are judged against the sources, not against the currents that IN1 and IN2 receive. A share that a
junction takes from an input then counts against the selector, and a point where the sources stand exactly 1.2
apart always counts. The ramp bench of commit dd74247 judged against the received currents, which a junction
leaves about one part per million short, so its points at exactly 1.2, such as 30% against 25%, fell in or out
with the sign of that difference. Those points now count, which raises `err_pct` at some corners, as the
section "Run time" shows.

You can run the script by hand on a run folder, which must hold the six sweep files and `run.log`:

    python3 benches/minsel_dc.py build/signoff/r2r_opamp.sim.minsel_dc/spec/minsel_dc/tt_code_15.0

#### Operating-point fallbacks

The transient solves one operating point, at the start of the first sweep, with in1 at 9% and in2 at 25%. When
Newton iteration fails there, ngspice falls back to gmin stepping, then to source stepping, and last to a
transient operating point. That last fallback can settle the point on a dead selector, so `minsel_dc.py` refuses
every run that used it.

The deck echoes `minsel_dc: sweeps started` before the transient and `minsel_dc: sweeps ended` after it. The
script needs each of the two lines exactly once, in that order. A line that contains `Transient op started` after
the first of them marks a fallback at the start of the run. The script then prints this line, prints no figure
and exits 1:

    minsel_dc: sweep in1 held 25 at 9 %: ngspice solved this point only through its transient operating point

Two fallbacks still give one line. Notes about gmin or source stepping alone do not fail the run. If you see this
message, read `run.log` after `minsel_dc: sweeps started`, where the notes above `Initial Transient Solution`
show how ngspice reached the starting point.

#### Failures

`minsel_dc.py` prints no figure and exits 1 with a message that starts with `minsel_dc:` in each of these cases.

| case | what the message names |
|---|---|
| a sweep file is missing, empty, cut short or garbled, has the wrong header or no rows, or holds a non-finite number | the file, and the line where there is one |
| a file has the five columns of the old `.dc` bench, or the six of the ramp bench of commit dd74247 | the file and its header |
| a row's time comes before the row above it | the file and line |
| no solved row lies within 1e-6 s of a grid point's time in the run, as in a file of the bench of six transients, whose times start at 0 s in every sweep | the file, the grid point and the nearest row |
| `percent` of a grid point's row is off its grid value | the file and line |
| a row carries a tail current more than one part in 10^9 away from the first row of `sweep_in1_held_25.txt` | the file and line |
| a source is off its grid value | the file, line and source |
| a sweep has no point of equal sources, or more than one | the sweep |
| `run.log` is missing, lacks `minsel_dc: sweeps started` or `minsel_dc: sweeps ended`, holds one of them twice or the second before the first, or holds another line `minsel_dc: sweeps ...` | the log, and the line where there is one |
| a transient operating point comes before `minsel_dc: sweeps started` | the line |
| the run started from a transient operating point | the first sweep, at 9 % |

The log of the bench of six transients names each sweep in its own line and holds neither of the two lines, so
the script refuses it as a log that was cut short.

#### Run time

The bench runs with KLU (`.options klu`). With the compensation and the start-up comparator the extracted cell
has 1045 circuit equations, and Sparse spent most of each run factoring them: the deck of the CI run of commit
b85b668 at tt took 39.5 s on one idle core, 28.9 s of it in factoring, and 9.5 s with KLU, over the same 2963 time
points and with the same figures. KLU stalled on the planted fault with the deck of six transients on earlier
layouts, as the attempts below record. It was tried again with the deck of one transient on the cell of commit
b85b668, in single runs on the extracted layout, eight at once, not kept. At every corner and at codes 0, 8 and 15,
slow_1v62 included, it read `err_pct` and `cross_pct` equal to Sparse's to the fourth decimal, in 9 to 13 s a run.
On two extractions of the faulted layout whose nodes Magic named in different orders, it ran each of the seven
corners to the end in 13 to 30 s and read 51.8 % to 53.6 %, as Sparse does. A run that stalls still fails the row,
since signoff ends it at its time limit.

Until the change to one transient, the deck ran each sweep as a transient of its own and solved six operating
points. On the extracted cell at tt, five of the six needed dynamic gmin stepping at code 8 and all six at code 0,
and they took about half of each run's Newton iterations. The deck now solves one. The table compares the two forms
on one extraction of the working-tree layout on top of commit 6b573be, which held 3277 wiring resistors, taken with
`signoff extract signoff/r2r_opamp.toml minsel --to DIR`. Each run is the deck as `signoff` writes it at tt and
code 8, with `rusage all` added, in batch ngspice 45 with one thread and the start-up lines that `signoff` writes.
The runs went one at a time, the two forms in turn, on an eight-core machine that other jobs shared at a load
average between 2 and 8. Their run folders were scratch copies and were not kept.

| deck | time of four runs (s) | Newton iterations | of them in the transient | time points | operating points with gmin stepping |
|---|---|---|---|---|---|
| six transients | 27.3, 24.8, 23.2, 21.3 | 12135 | 5962 | 2958 | 5 of 6 |
| one transient | 15.9, 12.5, 14.7, 11.7 | 7363 | 6020 | 2963 | 1 of 1 |

The operating points fell from 6173 Newton iterations to 1343. With its five moves the transient took 58 more
Newton iterations and 5 more time points. `signoff sim signoff/r2r_opamp.toml minsel_dc --corner tt` on the
working tree gave the figures of the one-transient runs at code 8 and within 0.0001 of them at code 0.

The next table gives the figures of both forms on the same extraction, run the same way, three runs at once. The
last column is the largest difference of I_out at a grid point between the two, in parts of I_out. Every
difference lies within ngspice's reltol of 1e-3, and the largest lie where the inputs cross, where I_out is
steepest. The figure at ff_hot and code 0 reads past the row's limit of 5% in both forms, on this extraction of
a layout that was still changing.

| corner | code | `err_pct`, six transients (%) | `err_pct`, one transient (%) | `cross_pct`, six transients (%) | `cross_pct`, one transient (%) | largest difference of I_out |
|---|---|---|---|---|---|---|
| tt | 8 | 0.6225 | 0.6225 | 1.8414 | 1.8422 | 2.4e-4 |
| tt | 0 | 0.6767 | 0.6767 | 2.9889 | 2.9889 | 4.4e-4 |
| ss_cold | 8 | 0.7083 | 0.7083 | 1.6776 | 1.6784 | 1.3e-4 |
| ss_cold | 0 | 0.5987 | 0.5987 | 2.5416 | 2.5416 | 4.8e-4 |
| ff_hot | 8 | 0.8048 | 0.8048 | 2.2349 | 2.2210 | 3.0e-4 |
| ff_hot | 0 | 27.8819 | 27.8819 | 2.9380 | 2.9441 | 6.9e-4 |

The planted fault `selector_mirror_1to2` stays caught. On an extraction of the faulted layout, run the same way
at code 8 with up to three runs at once, the two forms read these figures.

| corner | `err_pct`, six transients (%) | `err_pct`, one transient (%) | time, six transients (s) | time, one transient (s) | Newton iterations, six transients | Newton iterations, one transient |
|---|---|---|---|---|---|---|
| tt | 52.6295 | 52.6291 | 50.8 | 32.9 | 19560 | 13960 |
| sf | 52.9158 | 52.9154 | 60.4 | 31.3 | 20078 | 12640 |

The rest of this section ran the bench of six transients.

Most of the time of the bench of six transients went into the wiring of the supply nets. With tap rings and
bars contacted along their whole length, the extracted selector had 7847 wiring resistors, 7587 of them on VDD
and VSS. The taps are now contacted in short groups (layout guide, section "Design of minsel"), which leaves 2838
resistors and makes each run about three times faster with the same figures.

These attempts were run on the RC-extracted selector, one thread an ngspice run and four runs at once on an
eight-core machine. Their run folders were scratch copies and were not kept.

| attempt | healthy selector | fault `selector_mirror_1to2`, 7 corners | kept |
|---|---|---|---|
| Sparse, continuous tap contacts, the ramp bench of commit dd74247 | about 94 s a run over 24 runs at codes 0, 8 and 15 | 646 s in all with the deck of six transients | reference |
| 1. `.options klu`, the ramp bench of commit dd74247 | at slow_1v62, 13.7 s against 99.8 s with Sparse and equal figures, in the run that the repair cites | tt gave no figure, because a held source read 2.5e-6 off after `linearize`; ff_cold ran over 20 minutes in its first sweep and was stopped | no |
| 2. `.options klu`, every solved point written without `linearize` | not run | tt ran in 18 s with a figure; ff_cold stalled between 95 s and 105 s of its first sweep and was cut at 240 s | no |
| 3. `.options klu pivrel=0.1`, the bench of six transients | 18.6 s a run over the 13 runs of the rows, with the figures of Sparse | 163 s in all and the figures of Sparse to four decimals; on a second extraction of the same faulty layout, whose nodes Magic named in another order, ff_cold stalled again | no |
| 4. Sparse, tap contacts in groups, the bench of six transients | 31.5 s a run over 24 runs | caught at every corner, 204 s in all on two cores in the run below | yes |

KLU was not kept, because whether it stalled on the planted fault depended on the order of the extracted nodes.
On the second extraction at ff_cold, `pivrel` 0.1 and 0.5 stalled, 0.3 took 136 s, and 0.01 and 1 took 20 s and
31 s. ngspice's KLU interface reuses the pivot order of its last full factorization at each Newton step (read in
ngspice's source), so no setting was shown to hold on every extraction. Sparse ran every one of these decks to the end.

In the run of `make ci-time` on commit 4c25661, which pins CI to two cores, the sign-off took 205 s for the spec
check, whose only bench is this one, and 204 s for the fault, 6.8 minutes against the share of 8. The fault read
`err_pct` from 62.6% to 65.6% at the seven corners. The report "CI time on two cores" holds that run.

The table gives each row's figure at every corner and code of the row, on the selector of commit dd74247. The
column dd74247 is `signoff sim signoff/r2r_opamp.toml minsel_dc --at code=0,8,15` on a checkout of that commit.
The column "six transients" is the same command on that checkout with the bench of six transients and the tap
groups, and the last column is that run judged by the rule of commit dd74247, against the currents that IN1 and
IN2 receive.

| row | corner | code | dd74247 (%) | six transients (%) | difference | six transients by the old rule (%) |
|---|---|---|---|---|---|---|
| minsel_err | tt | 8 | 0.7667 | 0.8714 | +0.1047 | 0.7681 (+0.0014) |
| minsel_err | ss_hot | 8 | 1.0414 | 1.2199 | +0.1785 | 1.0446 (+0.0032) |
| minsel_err | ss_cold | 8 | 0.6875 | 0.7605 | +0.0730 | 0.6888 (+0.0013) |
| minsel_err | ff_hot | 8 | 1.6825 | 1.8586 | +0.1761 | 1.6755 (-0.0070) |
| minsel_err | ff_cold | 8 | 0.7430 | 0.8207 | +0.0777 | 0.7443 (+0.0013) |
| minsel_err | sf | 8 | 0.7729 | 0.8341 | +0.0612 | 0.7742 (+0.0013) |
| minsel_err | fs | 8 | 1.0188 | 1.1915 | +0.1727 | 1.0210 (+0.0022) |
| minsel_cross | tt | 8 | 2.9529 | 2.9531 | +0.0002 | same rule |
| minsel_cross | ss_hot | 8 | 3.5045 | 3.5046 | +0.0001 | same rule |
| minsel_cross | ss_cold | 8 | 2.2390 | 2.2389 | -0.0001 | same rule |
| minsel_cross | ff_hot | 8 | 4.5251 | 4.5250 | -0.0001 | same rule |
| minsel_cross | ff_cold | 8 | 2.5577 | 2.5578 | +0.0001 | same rule |
| minsel_cross | sf | 8 | 2.5471 | 2.5469 | -0.0002 | same rule |
| minsel_cross | fs | 8 | 3.4473 | 3.4474 | +0.0001 | same rule |
| minsel_err_codes | ss_cold | 0 | 0.8697 | 0.9293 | +0.0596 | 0.8709 (+0.0012) |
| minsel_err_codes | ss_cold | 15 | 0.5852 | 0.6336 | +0.0484 | 0.5854 (+0.0002) |
| minsel_err_codes | ff_hot | 0 | 10.2260 | 10.2130 | -0.0130 | 10.2128 (-0.0132) |
| minsel_err_codes | ff_hot | 15 | 1.4396 | 1.6076 | +0.1680 | 1.4332 (-0.0064) |
| minsel_err_codes | slow_1v62 | 0 | 0.8431 | 0.9036 | +0.0605 | 0.8443 (+0.0012) |
| minsel_err_codes | slow_1v62 | 15 | 2.4191 | 2.4197 | +0.0006 | 2.4196 (+0.0005) |

Judged by the same rule, every figure agrees with commit dd74247 within 0.014 percentage points. As the rows read
now, `err_pct` is up to 0.18 points higher at tt, ss_hot, ff_hot and fs at code 8 and at ff_hot at code 15, over
the 0.1 points that the repair asked for. At each of these the worst point is 30% against 25%, a ratio of exactly
1.2, which the bench of commit dd74247 left out because the received currents stood just under that ratio. The
rows now count it, as the specification's "differ by 20% or more" reads. The same comparison on the selector of
commit 9cbcc82, with VBN raised, between `signoff sim` on a checkout of 9cbcc82 and a `signoff run` of the working
tree that became commit 4c25661, gave at most +0.132 points as the rows read, at ff_hot and code 8, and at most
0.013 points by the old rule.

### minsel_kick

The deck tests that the selector comes back to its operating point after a small disturbance. `minsel_dc` cannot
show an unstable loop, because its slow ramp makes every point a DC solution. This deck starts the cell from its
operating point with the neighbours of `minsel_dc` (the converter's bias mirrors, the sense devices at IN1 and IN2,
the diode at OUT), adds a kick of 0.01 % of the tail current to IN1 for 200 ns at 1 us, and runs on to 22 us. The
window from 2 us to 22 us is the one judged. Below the mid code every time of the run stretches by 8.25 / (code +
1/4), because the cell's time constants grow as its currents fall.

| case | IN1 | IN2 |
|---|---|---|
| 1 | 10 % | 100 % |
| 2 | 50 % | 100 % |
| 3 | 100 % | 50 % |

Each case runs twice, with a largest time step of 40 ns and of 20 ns. The deck writes one file a run,
`kick_in1_10_step_1.txt` to `kick_in1_100_step_2.txt`, whose columns are `time`, `source1`, `source2`, `iout`,
`start` and `stop`, the last two the window's bounds on every row. Steps of 40 ns and 20 ns read the cell of commit
6b573be, which oscillated, 14 % to 38 % off on average at tt, ss_cold, ff_hot and sf, and the compensated cell of
commit 5dc6763 at the figures of steps of 20 ns and 10 ns to the fourth decimal (single runs on the extracted
layouts, not kept). The trapezoidal rule keeps a growing oscillation growing at any step, and ngspice shortens its
steps where the waveform moves. The deck solves with KLU, which ran it about three times faster than Sparse on the
extracted cell.

`minsel_kick.py` reads the six files and prints these figures. It and the post scripts of `stage_kick`,
`minsel_power_up` and `stage_power_up` share their reading of windows, constant columns and logs in
`transient.py`.

| figure | what it is |
|---|---|
| `avg_err_pct` | the largest, over the cases, of the output's average over the window against the smaller source, in percent of it, from the runs at 20 ns |
| `peak_err_pct` | the largest excursion of the output from the smaller source inside the window, in percent of it, from the same runs |
| `step_change_pct` | the largest change of either figure between the runs at 40 ns and at 20 ns, in points of percent |

The average uses the trapezoid rule over the solved points, with points interpolated at the window's edges. The
script fails the run, and prints no figure, when a file is missing, cut short or garbled, when times run backwards,
when a run ends before its window, when fewer than 200 solved points lie inside the window, when a source moves
inside the window or stands off its case's percent, when the log lacks a run or holds one out of order, and when
ngspice found an operating point only through its transient fallback.

### stage_kick

The bench gives the input stage the same kind of kick. A command, `stage_kick.py --run`, writes the deck into the
run folder from signoff's header, the extracted selector and the stage's schematic `cells/sky130/input_stage.spice`,
because a signoff deck must place the signed-off cell itself, and the stage holds it. It runs ngspice there and then
measures. `stage_command.py` holds the deck's assembly and the run, which `stage_power_up.py` shares. The deck holds the summing nodes 0.2 V from their rails, as `stage_op` does, and adds 0.01 % to ITAIL for
200 ns at 1 us, at common modes of 0.1, 0.5 and 0.9 of the supply. The window, the stretch below the mid code and
the two steps are those of `minsel_kick`. A row's `at` code reaches the deck through `SIGNOFF_CODE`.

| figure | what it is |
|---|---|
| `supply_dev_pct` | the largest excursion of the stage's supply current inside the window from its operating point, in percent of it |
| `p_pair_dev_pct` | the largest excursion of the P pair's current, read at the summing nodes, from its operating point, in percent of the tail current |
| `step_change_pct` | the largest change of either figure between the two steps, in points of percent |

The script refuses the same faults as `minsel_kick.py`, and a run whose first row is not at 0 s, where the
operating point stands.

### minsel_power_up

The deck powers the selector up from zero with the neighbours of `minsel_dc`. Every node starts at 0 V. The
supply, the bias currents and the inputs rise together in a straight line, over 1 us and again over 10 us, and the
deck reads the output's average over a window from 45 us to 50 us after the start. Below the mid code every time
stretches by 8.25 / (code + 1/4). The deck solves with KLU.

| case | IN1 | IN2 | figure |
|---|---|---|---|
| the input stage's floor | 3 % | 100 % | `floor_err_pct` |
| half | 50 % | 100 % | `half_err_pct` |

Each figure is the worse of its two ramps: the output's average over the window against the smaller source, in
percent of it. `minsel_power_up.py` reads the four files `power_up_in1_3_ramp_1.txt` to
`power_up_in1_50_ramp_10.txt`, with the columns of `minsel_kick`, and refuses a run for the same faults as
`minsel_kick.py`, with at least 20 solved points in the window.

### stage_power_up

The bench powers up the input stage around the extracted selector, as a command like `stage_kick`. One source,
VRAMP, scales the supply, the three bias currents, the common mode and the summing nodes' levels. For common modes
of 0.02 and 0.1 of the supply the deck runs the stage twice. The first run starts from the operating point with
VRAMP held at 1. The second starts from zero with every node at 0 V and VRAMP rising from 0 to 1 in 1 us. Both
step the differential input by 10 mV at 60 us (60 us times 8.25 / (code + 1/4) below the mid code), and the script
reads gm from the summing nodes' currents 1 us after the step against those just before it, and the P pair's
current just before it. The rows run it at codes 0, 8 and 15.

| figure | what it is |
|---|---|
| `gm_dev_pct` | the larger, over the two common modes, of gm after power-up against gm from the operating point, in percent of the latter |
| `p_pair_dev_pct` | the larger of the P pair's current after power-up against that from the operating point, in percent of the tail |

Both readings come from the same step in runs of the same length and time step, so the pairs' curvature over the
step and most of the integration error cancel between them. The deck ties every node to VSS through 1 TOhm
(`rshunt`), because the N replica's sense diode RN carries almost no current with the common mode near VSS. Without
the shunts the operating point needed ngspice's transient fallback at ss_cold and fs at code 0, and RN's level, with
it the P pair's current, depended on the solver's path (runs of `signoff sim signoff/r2r_opamp.toml stage_power_up`
on the working tree that added the start-up comparator, not kept). At 1 pA a volt the shunts take under 0.05 % of the
selector's smallest input current at code 0. The deck writes `operating_cm_2.txt`, `power_up_cm_2.txt` and the same
pair for 10. `stage_power_up.py` refuses a run whose constant columns move or differ between its two runs, whose
reads fall outside the run or out of order, whose gm from the operating point or tail is not positive, whose log
lacks a common mode, or whose log shows a transient fallback.

### gm_stage

The deck measures the transconductance of the input stage alone against the input common mode. The stage's
summing nodes are held at their planned DC levels by voltage sources, `summing_margin` (0.2 V) under VDD for the
N pair's drains NS1 and NS2 and over VSS for the P pair's drains PS1 and PS2. ITAIL, IBN and IBC come from
standard PMOS mirrors, as the converter will feed them, at the tail current I_U (code + 1/4) and at 0.2 times
the selector's full-scale input, `sense_fraction` times the tail. The deck sets `code=8`, which a row's `at` or
`--at code=N` overrides. `tests/test_input_stage.py` holds each bench's `sense_fraction` equal to the block file's.

The common mode steps from 0 V to VDD in 10 mV. At each point the deck runs `.ac` at 1 kHz with 1 V of
differential input, half on each input, and reads gm from `.ac` only, as the AC current into the summing-node
sources per volt of differential input. The N pair's part is `i(VNS2) - i(VNS1)` and the P pair's is
`i(VPS2) - i(VPS1)`, and gm is their sum, as the summing stage adds them. The deck reads no `@m` vector, so it
runs on an extracted netlist too (design review, finding R4).

The deck writes `gm_stage.txt` with a header and one row a point.

| column | what it is |
|---|---|
| `cm` | the common mode in volts |
| `gm` | the stage's gm in siemens |
| `gn`, `gp` | the N pair's and the P pair's parts of gm |
| `vdd` | the supply of the run, the same on every row |

`gm_stage.py` checks the file and prints `gm_dev_pct`, 100 (max - min) / (max + min) of the gm column, and a
line that names where the largest and the least gm lie. It prints no figure and exits 1, with a message that
starts with `gm_stage:`, when the file is missing, empty or cut, a column is missing or named twice, a value is
not a finite number, the common mode does not start at 0 V or end at the supply within 1 µV, its steps are
uneven by more than 1 µV or longer than 10 mV, the supply changes between rows, or the least gm is zero or
negative.

### gm_stage_op

The deck holds the same circuit at 0.1, 0.3, 0.5, 0.7 and 0.9 of the supply and reads the pairs' gm from the
operating point, half the sum of the four devices' `@m...[gm]`, because each device sees half the differential
input. It prints `gm_op_us` after a line that names the common mode. It runs on the schematic only, because an
extracted netlist renumbers the devices. `tests/test_input_stage.py` runs both decks through
`signoff sim --schematic` at tt and holds the two readings within 2% at the five common modes.

### stage_op

The deck holds the circuit of `gm_stage` with both inputs at the common mode and reads the stage's own supply
through 0 V sources in its VDD pin and in ITAIL, IBN and IBC. At 0.0556, 0.5 and 0.9444 of the supply (0.1, 0.9
and 1.7 V at 1.8 V) it prints, after a line that names the common mode, the figures below. It runs on the
schematic only, because it reads `@m...[id]`. `wingspan study-input-stage` puts each device's model from the cell
into the `@m` names, so the deck runs on a cell of another commit too.

| figure | what it is |
|---|---|
| `iq_ua` | the stage's supply current, its VDD pin and its three bias inputs, in uA |
| `supply_ua`, `bias_ua` | the VDD pin's share and the bias inputs' share |
| `n_tail_ua`, `p_tail_ua` | the N tail MTN and the P tail MTP |
| `n_replica_tail_ua`, `p_replica_tail_ua` | the replica tails MRTN and MRTP |
| `sense_in1_ua`, `floor_ua` | the N rail's copy into IN1 (MSPO) and the floor (MFL) |
| `sense_in2_ua`, `sense_x_ua` | the P rail's copies out of IN2 (MSNO) and out of X (MSNX) |
| `selector_out_ua`, `x_diode_ua` | the selector's output through MOD and the diode MPD at X |
| `in2_mv` | the voltage of the selector's IN2 node |

The N pair's current comes from the summing nodes' sources, so `iq_ua` leaves it to the summing stage's share.

### Decks of the amplifier benches

`buffer_loop`, `buffer_loop_lc`, `step` and `swing` serve any amplifier block with the ports `INP INN OUT VDD
VSS` and its bias, such as the Miller two-stage amplifier, the folded-cascode OTA and later the lead amplifier.
`wingspan.prove` writes its decks this way. Each bench instantiates
`XDUT ... dut` and supplies `VDD vdd 0 {vdd}`. It reads `vdd`, `cm` and `cl` but never defines them. Your deck
holds these parts in this order.

| part | lines |
|---|---|
| header | the kit's model lines and `.temp` |
| parameters | one `.param` line with `vdd`, `cm` (the input common mode as a fraction of vdd), `cl` in farads, and the block's own parameters such as `ibias` |
| cell | `.include` of the cell file |
| wrapper | the subcircuit `dut`, which feeds the block's bias, as below |
| bench | the text of the bench, such as `benches/step.spice` |
| bench parameters | `.param` lines that set the bench's own parameters, where you want other values than the defaults |
| end | `.end` |

```
.subckt dut INP INN OUT VDD VSS
XBLOCK INP INN OUT VDD VSS IBIAS miller
IBIAS VDD IBIAS {ibias}
.ends dut
```

Each bench defines a default for each of its own parameters with a `.param` line. You set a bench parameter
with a `.param` line after the bench text, never on the parameter line of the header. ngspice 45 keeps the
last definition of a name and uses it everywhere in the deck, in the lines above it too, so a value on the
header's line is replaced by the bench's default without a warning. `signoff` writes its `.param` lines after
the deck, so a row's `at` table sets a bench parameter as it should. The test
`test_step_parameters_set_by_deck` runs the same setting in both places and holds both outcomes.

A second behaviour of ngspice 45 comes with a name defined twice. The last parameter defined in the deck is
then unknown to a line that uses it without braces, and the run stops with `Error on line ...`. Both benches
write every use of a parameter in braces, and you should do the same in a deck that sets one.

Each bench's text begins with a comment line, because it stands inside your deck and not at its top.

`signoff` does not run either bench yet. A row of the lead amplifier needs a deck that defines `dut` around
the cell and then holds the bench text, and a `[[bench]]` entry with the bench's `post` script.

### step

The deck measures the slew rate of the block as a unity-gain buffer. OUT drives INN and CL, and INP steps up
and back down.

| time | INP |
|---|---|
| 0 to `step_hold` | `step_low` |
| `step_hold` to `step_hold + step_ramp` | ramps up to `step_high` |
| to `2 step_hold` | `step_high` |
| `2 step_hold` to `2 step_hold + step_ramp` | ramps down to `step_low` |
| to `3 step_hold`, where the run ends | `step_low` |

| parameter | default | what it sets |
|---|---|---|
| `step_low` | `(cm - 0.15) vdd` | the input's low level in volts |
| `step_high` | `(cm + 0.15) vdd` | the input's high level in volts |
| `step_hold` | 5 µs | the time at each level |
| `step_ramp` | 1 ns | the time of each input edge |
| `step_max` | 1 ns | the largest time step of the transient |

The step of 0.3 vdd, 0.54 V at 1.8 V and 0.36 V at 1.2 V, is more than the differential input that steers a
whole tail current through one device of a pair, about 1.4 times the overdrive, so the pair slews on both
edges. It stays near cm, inside the input range of a block whose input is not rail to rail. For the Miller
block at cm = 0.6 it spans 0.81 V to 1.35 V, which the sky130 cell followed within 0.1 mV in the trial under
"Run time of step and swing".

The hold of 5 µs gives a block of 1 V/µs 0.5 µs to slew 0.5 V and 4.5 µs more to settle. A block too slow for
the hold fails the settling check below rather than giving a false figure. An input edge of 1 ns is 540 V/µs
at 1.8 V, far faster than any block here.

The time step limit sets how well the bench times an edge. On a slewing edge the output is a straight line,
which linear interpolation follows exactly. On an edge that settles as one exponential of time constant tau,
interpolation between points h apart errs by about 0.09 (h/tau)² of the 20% to 80% time. At 1 ns and
tau = 10 ns, a 20% to 80% time of 13.9 ns or 23 V/µs on the default step at 1.8 V, the test
`test_step_exponential_edge` reads 0.09% high. For a faster block, set a smaller `step_max`.

The deck writes every point that ngspice solved to `step.txt`, and `step.py` reads it. The input's corners are
breakpoints, so a solved point lies at the start of each edge.

| column | what it is |
|---|---|
| `time` | the time in seconds |
| `input` | v(inp) in volts |
| `output` | v(out) in volts |
| `hold` | `step_hold` in seconds, the same on every row |

#### Levels and figures

`step.py` takes two settled levels of the output. L is the output at the start of the rising edge, at
`step_hold`, and H is the output at the start of the falling edge, at `2 step_hold`. Both edges are timed
between these two levels. The rising edge is timed from L + 0.2 (H - L) to L + 0.8 (H - L), and the falling
edge from H - 0.2 (H - L) to H - 0.8 (H - L). Because L and H are the output's own levels, an offset of the
buffer moves both and leaves the figures alone. The falling edge is judged toward L, not toward the output's
level at the end of the run, so an output that does not come back fails.

Each crossing is the first time after the edge's start at which the output reaches the level, interpolated
linearly between the two solved points around it. The 80% crossing is searched from the 20% crossing on.

| figure | what it is |
|---|---|
| `slew_rise_vus` | 0.6 (H - L) / (t80 - t20) of the rising edge, in V/µs |
| `slew_fall_vus` | the same of the falling edge |
| `slew_vus` | the smaller of the two, the slower edge |

The script prints a further line that names the input's and the output's levels.

| check before the figures | limit |
|---|---|
| the spread of the output over the last fifth of the hold before each edge | 0.1% of the input step |
| the output's step H - L against the input's step | within 10% |
| the input at the end of the run against its low level | 1 µV |
| the hold on each row against the first row's | one part in 10^9 |

You can run the script by hand on a run folder that holds `step.txt`:

    python3 benches/step.py RUN_FOLDER

#### Failures

`step.py` prints no figure and exits 1 with a message that starts with `step:` in each of these cases.

| case | what the message names |
|---|---|
| `step.txt` is missing, empty, cut mid-line or garbled, has the wrong header or a row of the wrong length, or holds fewer than two rows | the file, and the line where there is one |
| a value is not a finite number | the file, line and column |
| the hold is not positive or differs between rows | the line |
| the run does not start at 0 s, a time comes before the one above it, or the run ends before three holds | the line |
| the input does not step up, or does not return to its low level | the levels and times |
| the output moves more than 0.1% of the input step over the last fifth of the hold before an edge | the edge, the spread and the window |
| the output's step differs from the input's by more than 10% | both steps |
| an edge never reaches 20% or 80% of the way between L and H before the next edge or the end | the edge, the level and the window |
| an edge passes 20% and 80% at the same solved time | the edge |

### swing

The deck measures how far the output reaches toward each rail before the block's open-loop gain falls. The
block runs as an inverting amplifier of gain -1 about its input common mode. INP sits at cm vdd, and
RFEEDBACK from OUT and RSET from the source SET, 1 Gohm each, meet at FEEDBACK, which LSERVO ties to INN at
DC. While the loop holds, OUT sits at 2 cm vdd - v(SET) and both inputs stay at cm vdd. CINJECT opens the loop
for AC as in `buffer_loop_lc.spice`, so that INN carries the 1 V of VINJECT.

The deck holds the inputs still because in a buffer the input common mode follows the output, and the bench
would then read the narrower of the input range and the output swing. In the Miller trial under "Run time of
step and swing", a buffer form of this deck read 45 dB at 1.5 V of output where this deck reads 74 dB, because
the NMOS pair leaves saturation as its common mode rises toward VDD. With the inputs at cm the bench reads the
output stage alone, as the swing row asks.

The deck steps the set level of OUT from 0 V to vdd in N equal steps, where N = ceil(vdd / `swing_step`),
which gives 180 steps of 10 mV at 1.8 V. At each step it reads the output's DC level from `.op` and the gain
|v(out) / (v(inp) - v(inn))| from `.ac` at 0.1 Hz.

| parameter | default | what it sets |
|---|---|---|
| `swing_drop` | 6 dB | the fall of the gain under its peak that marks an edge |
| `swing_step` | 10 mV | the largest step of the set output level, which `swing.py` holds to 10 mV or less |
| `swing_load` | 1e12 ohm | RLOAD from OUT to VMID at vdd/2, in effect no load |

The lead amplifier's swing row sets `swing_load` to 10 kohm in its `at` table.

A drop of 6 dB halves the gain, which doubles the error of the block in its loop. It lies well past the
2 dB by which the Miller cell's gain varies between 0.3 V and 1.3 V of output in the trial below, so the
gentle slope of the middle range does not set the edge. It marks where the output stage still amplifies, where a
much larger drop would mark where it has all but stopped.

The deck writes `swing.txt`, one row a step, and `swing.py` reads it.

| column | what it is |
|---|---|
| `level` | the set output level in volts, from 0 to vdd |
| `output` | the output's DC level from `.op` in volts |
| `gain_db` | the open-loop gain in dB |
| `vdd` | the supply of the run, the same on every row |
| `drop_db` | `swing_drop`, the same on every row |

#### Edges and figures

`swing.py` finds the greatest gain and walks from its point toward VSS and toward VDD. On each side the edge
lies at the first point whose gain falls more than `drop_db` under the peak. The script interpolates the
output level at which the gain crosses peak - `drop_db`, linearly in dB between that point and the one before
it. A dip on the way counts as the edge, even if the gain recovers further out.

| figure | what it is |
|---|---|
| `swing_low_mv` | the low edge's distance above VSS in mV |
| `swing_high_mv` | VDD less the high edge, in mV |
| `headroom_mv` | the larger of the two, the worse side |

The script prints a further line that names the peak gain and the output level where it lies.

You can run the script by hand on a run folder that holds `swing.txt`:

    python3 benches/swing.py RUN_FOLDER

#### Failures

`swing.py` prints no figure and exits 1 with a message that starts with `swing:` in each of these cases.

| case | what the message names |
|---|---|
| `swing.txt` is missing, empty, cut mid-line or garbled, has the wrong header or a row of the wrong length, or holds fewer than three rows | the file, and the line where there is one |
| a value is not a finite number | the file, line and column |
| vdd differs between rows by more than 1 nV, the drop by more than 1e-9 dB, or the drop is not positive | the line |
| the set level does not start at 0 V or end at vdd within 1 µV, does not rise, takes a step over 10 mV, or takes steps that differ by more than 1 µV | the line |
| the gain never falls `drop_db` under its peak on one side | the side, the peak and the last point's gain, and the other side's reading where there is one |

A side without an edge gives no figure for either side, so that no reading stands for a side that was not
found. The other side's distance appears in the message only.

### Run time of step and swing

The tests run each bench on behavioural cells, and a trial ran each twice on the Miller cell of
`cells/sky130/miller.spice` at tt, with the kit's models, `ibias` of 1.8251 µA from the cell's sizing record,
cm = 0.6 and cl = 2 pF. The trial's run folders were scratch copies and were not kept. Each time is one
ngspice run with one thread. The trial read `slew_rise_vus` 9.66, `slew_fall_vus` 3.04, `swing_low_mv` 200.0
and `swing_high_mv` 222.2, the same in both runs.

| bench | cell | time |
|---|---|---|
| `step` | the behavioural cells of `tests/test_step_swing.py` | 0.08 s to 0.11 s |
| `swing` | the behavioural cells of `tests/test_step_swing.py` | 0.12 s to 0.18 s |
| `step` | the Miller cell at tt | 0.7 s to 0.8 s |
| `swing` | the Miller cell at tt | 2.0 s to 2.2 s |
| `swing` | the SG13G2 folded cascode of `cells/sg13g2/folded_cascode.spice` at tt, one run | 8.6 s |

The swing bench on the SG13G2 folded cascode is the slowest proof run. ngspice reached 203 of its 242 operating
points, the `op` and the `.ac` of each of 121 steps, only through dynamic gmin stepping, because each starts from
no initial guess. That run was one scratch copy of the run folder of `make bench-sizing` on the working tree on top of commit ddd7191 and was not kept.

Neither bench has run on an extracted netlist yet.

## Benches still to write

These rules come from the specification and from a second review of the plan. Each bench is a row of
`signoff/pending` until it exists.

| bench | rule |
|---|---|
| `codes` | `wake_us` is the last time at which the supply current lies outside ±10% of the live operating-point current of the same code, after PD is released. The bench prints no figure when the current never enters that band or leaves it again, so a reference that never starts and a current that overshoots both fail. |
| `mc` | A sample prints `pass = 1` only when gm_dev_pct over the whole rail-to-rail sweep, in steps of 10 mV or less, is at most 15 and the phase margin is at least 50° at all five common-mode points of the pm row (0.1, 0.3, 0.5, 0.7 and 0.9 of vdd). |
| `gm_cm` | gm read from `.ac` only, over the common mode from VSS to VDD in steps of 10 mV or less. |
