# Selector margin check

This guide describes `wingspan margin`, the operating-point check of the `minsel` cell. The check makes sure that
each device of the translinear loop keeps enough drain-source voltage to stay in saturation when it has to
conduct, at every corner of the locked limits and at three bias codes.

## The design

The check runs the circuit of `benches/minsel_dc.spice` with the cell `cells/sky130/minsel.spice` included. It
keeps the bench's circuit, drops the bench's `.param code` and control section, and puts in its own. One ngspice
process runs each corner. It steps the bias code with `alterparam` and `reset`, sets the two inputs with
`alter VP1` and `alter VP2`, and runs `op` at each state. The corners run in parallel, one worker a core, and each
worker keeps its decks and logs in its own folder under `build/margin/`.

The check reads the nets of each device from the netlists at run time. It takes the drain, gate and source of
XM1 to XM5 from the `.subckt` lines of the cell, and maps the ports to the bench's nets through the bench's
instance of the cell. Inner nets are probed as `v(<instance>.<net>)`.

| condition | values |
|---|---|
| corners | the `[[corner]]` entries of `signoff/r2r_opamp.limits.toml`: tt, ss_hot, ss_cold, ff_hot, ff_cold, sf, fs, slow_1v62 |
| bias codes | 0, 8 and 15, so a tail current of 0.3 uA, 9.9 uA and 18.3 uA |
| input states, percent of tail (in1, in2) | (10, 12), (10, 120), (25, 100), (100, 120), and each reversed |

| figure | requirement | where it applies |
|---|---|---|
| VDS of M2 and M3 | at least 4 kT/q + 50 mV at the corner's temperature | every state |
| VDS of M1 and M4 | at least 4 kT/q + 50 mV at the corner's temperature | states with in1 < in2 |
| headroom of XMOBC, VDD - V(IBC) - abs(vdsat) | at least 50 mV | code 15 at slow_1v62; reported everywhere |
| VSG of M5 at (10, 120) | none | reported everywhere |

The required VDS is 153.5 mV at 27 C, 187.2 mV at 125 C and 130.4 mV at -40 C. The check reads vdsat of XMOBC
from the vector `@m.xmobc.msky130_fd_pr__pfet_01v8[vdsat]`.

## Normal operation

You run the check with `make margin`, or with `wingspan margin --jobs N` to set the number of parallel ngspice
runs. Without `--jobs` it starts one run for each core that the process may use, so a run under `taskset` stays
on its cores.

The command prints a line for each finished corner, then the table, then one line for each failure. It writes
the table to `reports/studies/minsel_margin.csv`.

| column | meaning |
|---|---|
| corner, temp_c, vdd_v | the corner and its temperature and supply |
| code | the bias code |
| needs_mv | the VDS that a conducting loop device needs |
| M1_vds_mv to M4_vds_mv | the least VDS of the device over the states where it conducts |
| ibc_headroom_mv | the least headroom of XMOBC over all states |
| M5_vsg_mv | the VSG of M5 at in1 = 10% and in2 = 120% |

A failure names the device, corner, code and state of its least margin, for example
`M4 ff_hot code 0 in1=10% in2=12%: VDS 0.121 V, needs 0.186 V, short by 65 mV`. Its key is
`miss:minsel_margin:<device>:<corner>:code<N>`, one key for each device, corner and code whatever the state.
The command exits with 0 only when the failing keys are exactly the `miss:minsel_margin` rows of
`signoff/pending`. It exits with 1 when a failure is not listed or a listed row no longer fails. The test
`tests/test_selector_margin.py` asserts the same equality.

## Special cases

The control section destroys the last plot before each `op`. An `op` that does not converge then prints no
values, and the check stops with an error instead of reading the previous point. The check also stops when a
quantity is missing or is not a finite number, when a point reports another code or input than its line
names, and when ngspice exits with a non-zero code.

Each point prints the code it ran at through a source of its own, `Vmargin_code`, so that a failed
`alterparam` shows up as an error. The bench must hold a `.param code` line for the check to replace.

The progress line of a corner counts ngspice's transient operating points. A point reached that way can sit on
a state of the selector that a DC sweep would not reach, so you should look at its log under `build/margin/`.
