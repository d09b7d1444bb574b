# Benches

Each bench is a plain ngspice deck that `signoff` runs at every corner of the specification on the extracted
layout. A deck instantiates its cell by name, reads the supply from `{vdd}`, and prints its figures as
`name = number`, either itself or through a `post` script that reads what the deck wrote in its run folder.

## Benches in use

| bench | cell | prints | rows |
|---|---|---|---|
| `minsel_dc` | `minsel` | `err_pct`, `cross_pct` | minsel_err, minsel_cross |

### minsel_dc

The deck feeds I_in1 into IN1 and draws I_in2 out of IN2, each from 10% to 120% of the mid-code tail current
(9.9 uA) in steps of 1%, against the other input held at 25%, 50% and 100% of it, in both orders. OUT is held at
VDD - 0.6 V. Each of the six sweeps goes to its own file, which `minsel_dc.py` reads.

| figure | what it is |
|---|---|
| `err_pct` | the largest error of I_out against the smaller input, in percent of that input, over the points where the larger input is at least 1.2 times the smaller |
| `cross_pct` | the largest error of I_out against the inputs where they are equal |

`minsel_dc.py` prints no figure and exits 1 when a sweep file is missing, cut short or garbled, when an input is off
its grid value, or when a sweep has no point of equal inputs. You can run it by hand on a run folder:

    python3 benches/minsel_dc.py build/signoff/r2r_opamp/spec/minsel_dc/tt

## Benches still to write

These rules come from the specification and from a second review of the plan. Each bench is a row of
`signoff/pending` until it exists.

| bench | rule |
|---|---|
| `codes` | `wake_us` is the last time at which the supply current lies outside ±10% of the live operating-point current of the same code, after PD is released. The bench prints no figure when the current never enters that band or leaves it again, so a reference that never starts and a current that overshoots both fail. |
| `mc` | A sample prints `pass = 1` only when gm_dev_pct over the whole rail-to-rail sweep, in steps of 10 mV or less, is at most 15 and the phase margin is at least 50° at all five common-mode points of the pm row (0.1, 0.3, 0.5, 0.7 and 0.9 of vdd). |
| `gm_cm` | gm read from `.ac` only, over the common mode from VSS to VDD in steps of 10 mV or less. |
