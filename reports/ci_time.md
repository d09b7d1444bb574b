<!-- Written by `make ci-time` (src/wingspan/ci_time.py); change the generator, not this file. -->
# CI time on two cores

This report was written by `make ci-time` at commit 9e6ab3c, 2026-12-26. It ran `.ci/run` on a clean clone of that commit under `taskset -c 0,1` with an empty HOME. Stage times come from the lines that `.ci/run` prints as each stage ends, and the times inside the sign-off stage from the seconds of each check in `report.json`. Signoff starts DRC and extraction together, so that part counts the longest of its three checks rather than their sum.

| part | share on 2 cores (min) | measured (min) | within share | notes |
|---|---|---|---|---|
| install, tables, tests, netlists and layouts, proofs at `tt` | 12 | 10.7 | yes |  |
| DRC, LVS and RC extraction of every cell | 3 | 0.1 | yes |  |
| `minsel_dc`, its code rows and its fault | 8 | 7.7 | yes |  |
| `loop` (ugf, pm at 5 points, dc_gain, iq) and `cc_halved` | 5 | not built | not measured | bench `loop` not built (pending `release:bench:loop`); fault `cc_halved` not built (pending `release:fault:cc_halved`) |
| `gm_cm`, its code rows and `selector_mirror_1to2_gm` | 8 | not built | not measured | bench `gm_cm` not built (pending `release:bench:gm_cm`); fault `selector_mirror_1to2_gm` not built (pending `release:fault:selector_mirror_1to2_gm`) |
| `codes` and `bias_bit_stuck` | 6 | not built | not measured | bench `codes` not built (pending `release:bench:codes`); fault `bias_bit_stuck` not built (pending `release:fault:bias_bit_stuck`) |
| `mc` and `offset`, 40 samples each | 8 | not built | not measured | bench `mc` not built (pending `release:bench:mc`); bench `offset` not built (pending `release:bench:offset`) |
| `psrr_cmrr`, `step`, `swing`, `input_w_cut` | 2 | not built | not measured | bench `psrr_cmrr` not built (pending `release:bench:psrr_cmrr`); bench `step` not built (pending `release:bench:step`); bench `swing` not built (pending `release:bench:swing`); fault `input_w_cut` not built (pending `release:fault:input_w_cut`) |
| SG13G2 rows through `signoff sim` | 3 | not built | not measured | not in CI yet (pending `release:stretch:sg13g2_rows`) |
| rest of the sign-off stage (lock, LEF, rebuilt views, goals, signoff's own start) |  | 0.0 | no share of its own | the parts inside the sign-off stage sum to 4 s more than the stage |
| whole CI run | 55 | 18.4 | yes | limit 60 min |

| CI stage | measured (min) |
|---|---|
| install packages | 0.0 |
| tool versions | 0.0 |
| tables | 6.9 |
| make test | 3.1 |
| netlists and layouts | 0.1 |
| proofs at tt | 0.6 |
| signoff | 7.7 |

Every part that is built is inside its share.
The whole run took 18.4 minutes against the limit of 60.

The selector's bench ran 13 times, 666 grid points a run, in its 60 s of the spec check, the check's time shared among the benches by their summed run times. Counting both cores busy for the whole check, a grid point cost 0.014 core-seconds, against about 0.165 with the ramp bench of commit dd74247 and ngspice's default solver (about 110 s a run).
