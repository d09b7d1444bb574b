<!-- Written by `make ci-time` (src/wingspan/ci_time.py); change the generator, not this file. -->
# CI time on two cores

This report was written by `make ci-time` at commit 49f6588, 2026-12-26. It ran `.ci/run` on a clean clone of that commit under `taskset -c 0,1` with an empty HOME. Stage times come from the lines that `.ci/run` prints as each stage ends, and the times inside the sign-off stage from the seconds of each check in `report.json`. Signoff starts DRC and extraction together, so that part counts the longest of its three checks rather than their sum.

| part | share on 2 cores (min) | measured (min) | within share | notes |
|---|---|---|---|---|
| install, tables, tests, netlists and layouts, proofs at `tt` | 12 | 13.2 | no |  |
| DRC, LVS and RC extraction of every cell | 3 | 0.1 | yes |  |
| `minsel_dc`, its code rows and its fault | 8 | 9.1 | no |  |
| `loop` (ugf, pm at 5 points, dc_gain, iq) and `cc_halved` | 5 | not built | not measured | bench `loop` not built (pending `release:bench:loop`); fault `cc_halved` not built (pending `release:fault:cc_halved`) |
| `gm_cm`, its code rows and `selector_mirror_1to2_gm` | 8 | not built | not measured | bench `gm_cm` not built (pending `release:bench:gm_cm`); fault `selector_mirror_1to2_gm` not built (pending `release:fault:selector_mirror_1to2_gm`) |
| `codes` and `bias_bit_stuck` | 6 | not built | not measured | bench `codes` not built (pending `release:bench:codes`); fault `bias_bit_stuck` not built (pending `release:fault:bias_bit_stuck`) |
| `mc` and `offset`, 40 samples each | 8 | not built | not measured | bench `mc` not built (pending `release:bench:mc`); bench `offset` not built (pending `release:bench:offset`) |
| `psrr_cmrr`, `step`, `swing`, `input_w_cut` | 2 | not built | not measured | bench `psrr_cmrr` not built (pending `release:bench:psrr_cmrr`); bench `step` not built (pending `release:bench:step`); bench `swing` not built (pending `release:bench:swing`); fault `input_w_cut` not built (pending `release:fault:input_w_cut`) |
| SG13G2 rows through `signoff sim` | 3 | not built | not measured | not in CI yet (pending `release:stretch:sg13g2_rows`) |
| rest of the sign-off stage (lock, LEF, rebuilt views, goals, signoff's own start) |  | 0.0 | no share of its own | the parts inside the sign-off stage sum to 5 s more than the stage |
| whole CI run | 55 | 22.2 | yes | limit 60 min |

| CI stage | measured (min) |
|---|---|
| install packages | 0.0 |
| tool versions | 0.0 |
| tables | 8.3 |
| make test | 3.6 |
| netlists and layouts | 0.2 |
| proofs at tt | 1.1 |
| signoff | 9.1 |

The part install, tables, tests, netlists and layouts, proofs at `tt` misses its share by 1.2 minutes.
The part `minsel_dc`, its code rows and its fault misses its share by 1.1 minutes.
The whole run took 22.2 minutes against the limit of 60.

The selector's bench ran 13 times, 666 grid points a run, in the 309 s of the spec check. Counting both cores busy for the whole check, a grid point cost 0.071 core-seconds, against about 0.165 with the ramp bench of commit dd74247 and ngspice's default solver (about 110 s a run).
