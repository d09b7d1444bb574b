# Benches

Each bench is a plain ngspice deck that `signoff` runs at every corner of the specification on the extracted
layout. A deck instantiates its cell by name, reads the supply from `{vdd}`, and prints its figures as
`name = number`, either itself or through a `post` script that reads what the deck wrote in its run folder.

## Benches in use

| bench | cell | prints | rows |
|---|---|---|---|
| `minsel_dc` | `minsel` | `err_pct`, `cross_pct` | minsel_err, minsel_cross |
| `gm_stage` | `input_stage` | `gm_dev_pct` | none; the study "Rail-to-rail input stage" and the stage's sizing record |
| `gm_stage_op` | `input_stage` | `gm_op_us` at five common modes | none; the second reading of `gm_stage` in `tests/test_input_stage.py` |

### minsel_dc

The deck measures the DC transfer of the minimum-current selector with the neighbours it has in the amplifier.
Every current follows the bias code through the converter's law I_U (code + 1/4), with I_U = 1.2 uA. The deck
sets `code=8`, which gives a tail current of 9.9 uA. A specification row that sets `code` in its `at` table runs
the deck at that code instead, as `minsel_err_codes` does at codes 0 and 15.

| node | neighbour in the deck |
|---|---|
| IBN | a standard PMOS mirror from a reference diode, as the converter output presents, carrying `ibn_ratio` times the tail current |
| IBC | a second such mirror, carrying `ibc_ratio` times the tail current |
| IN1 | a low-threshold PMOS sense device that feeds I_in1 from VDD, with its gate on a diode copy of the same current |
| IN2 | a low-threshold NMOS sense device that draws I_in2 to VSS, with its gate on a diode copy of the same current |
| OUT | a low-threshold PMOS diode to VDD, as the summing stage presents |

The deck sweeps each input from 10% to 120% of the tail current in steps of 1%, against the other input held at
25%, 50% and 100% of it, in both orders. Each sweep is a slow transient ramp rather than a `.dc` sweep. The swept
input rises 1% a second from 10% at 0 s to 120% at 110 s, and the ramp has a corner at every whole second, so
ngspice solves each point of the grid itself. The deck then runs `linearize`, which leaves one row a second.

The deck uses a ramp because each point then starts from the point before it with the node capacitances in the
matrix. That converges where `.dc` needed gmin stepping at most points. On the extracted cell at tt the ramp
bench ran in about 90 s, where the `.dc` form took about 10 s for each of its 666 points (single trial runs of
`signoff sim` during this work, not kept). The test `test_ramp_agrees_with_dc_sweeps` runs the same circuit as
ramps and as `.dc` sweeps on the schematic at tt. In its run on the tree of commit 6aaba73 the output currents of the two agreed within 1.7e-4 at every
point, inside ngspice's reltol of 1e-3.

Each of the six sweeps goes to its own file, from `sweep_in1_held_25.txt` to `sweep_in2_held_100.txt`, which
`minsel_dc.py` reads. Each file has a header and 111 rows of six columns.

| column | what it is |
|---|---|
| `time` | the time of the row in seconds, which is the percent less 10 |
| `percent` | the swept input in percent of the tail current |
| `i1` | the current into IN1, in amperes |
| `i2` | the current out of IN2, in amperes |
| `iout` | the current that OUT sinks from its diode, in amperes |
| `tail` | the tail current of the run, in amperes, the same on every row |

`minsel_dc.py` takes the tail current from these files rather than from the deck, so it judges each run at the
code that the run used. It checks each file against the grid before it computes a figure.

| check | tolerance |
|---|---|
| `percent` lies on its grid value | 1e-4 % |
| `time` equals the grid value less 10, in seconds | 1e-4 s |
| every row of the six files carries the tail current of the first row of `sweep_in1_held_25.txt` | one part per million |
| each input lies on its grid value | one part in 10,000 |

The input tolerance allows for ngspice's gmin across the junctions of the sense devices, which takes about 1 pA
from each input, 3e-5 of the smallest input at code 0. The grid tolerances allow for a point that ngspice solves
only loosely: with the planted fault `selector_mirror_1to2` at ff_cold, one row read 29.0000013 % where the grid
has 29 %.

| figure | what it is |
|---|---|
| `err_pct` | the largest error of I_out against the smaller input, in percent of that input, over the points where the larger input is at least 1.2 times the smaller |
| `cross_pct` | the largest error of I_out against the inputs where they are equal |

You can run the script by hand on a run folder, which must hold the six sweep files and `run.log`:

    python3 benches/minsel_dc.py build/signoff/r2r_opamp.sim.minsel_dc/spec/minsel_dc/tt_code_15.0

#### Operating-point fallbacks

Each ramp solves an operating point only at its start, at 10%. When Newton iteration fails there, ngspice falls
back to gmin stepping, then to source stepping, and last to a transient operating point. That last fallback can
settle the point on a dead selector, so `minsel_dc.py` refuses every run that used it.

The deck echoes a line such as `minsel_dc: sweep in1 held 25` before each sweep, which splits `run.log` into six
sections. The script needs each of the six sections exactly once. A line that contains `Transient op started`
inside a section marks a fallback at the start of that sweep. For each such sweep the script prints one line in
the order of the log, prints no figure and exits 1:

    minsel_dc: sweep in2 held 50 at 10 %: ngspice solved this point only through its transient operating point

A sweep with two fallbacks still gets one line. Notes about gmin or source stepping alone do not fail the run. If
you see this message, read the named section of `run.log`, where the notes above `Initial Transient Solution`
show how ngspice reached the starting point.

#### Failures

`minsel_dc.py` prints no figure and exits 1 with a message that starts with `minsel_dc:` in each of these cases.

| case | what the message names |
|---|---|
| a sweep file is missing, empty, cut short or garbled, has the wrong header or row count, or holds a non-finite number | the file, and the line where there is one |
| a file has the five columns of the old `.dc` bench | the file and its header |
| `percent` or `time` is off its grid value | the file and line |
| a row carries a tail current more than one part per million away from the first row of `sweep_in1_held_25.txt` | the file and line |
| an input is off its grid value | the file, line and input |
| a sweep has no point of equal inputs, or more than one | the sweep |
| `run.log` is missing, lacks one of the six sweeps, holds one twice or holds a sweep that the deck does not run | the log, or the sweeps and line |
| a transient operating point comes before the first sweep | the line |
| a sweep started from a transient operating point | each such sweep, at 10 % |

### gm_stage

The deck measures the transconductance of the input stage alone against the input common mode. The stage's
summing nodes are held at their planned DC levels by voltage sources, `summing_margin` (0.2 V) under VDD for the
N pair's drains NS1 and NS2 and over VSS for the P pair's drains PS1 and PS2. ITAIL, IBN and IBC come from
standard PMOS mirrors, as the converter will feed them, at the tail current I_U (code + 1/4) and 0.2 times it.
The deck sets `code=8`, which a row's `at` or `--at code=N` overrides.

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

## Benches still to write

These rules come from the specification and from a second review of the plan. Each bench is a row of
`signoff/pending` until it exists.

| bench | rule |
|---|---|
| `codes` | `wake_us` is the last time at which the supply current lies outside ±10% of the live operating-point current of the same code, after PD is released. The bench prints no figure when the current never enters that band or leaves it again, so a reference that never starts and a current that overshoots both fail. |
| `mc` | A sample prints `pass = 1` only when gm_dev_pct over the whole rail-to-rail sweep, in steps of 10 mV or less, is at most 15 and the phase margin is at least 50° at all five common-mode points of the pm row (0.1, 0.3, 0.5, 0.7 and 0.9 of vdd). |
| `gm_cm` | gm read from `.ac` only, over the common mode from VSS to VDD in steps of 10 mV or less. |
