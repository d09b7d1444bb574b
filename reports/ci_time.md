# CI time on two cores

This record gives the minutes of the stages of CI on a machine pinned to two cores with `taskset -c 0,1`. The budget of the whole CI run is 50 minutes on two cores, and its limit is 60.

| stage | command | minutes on two cores | budget | run |
|---|---|---|---|---|
| gm/ID tables, both kits, every corner, from no tables, with the operating-point check | `taskset -c 0,1 wingspan tables --force` | 4.6 | 8 | commit 8066444, 2026-12-25, ngspice-45 |
| tests | `taskset -c 0,1 make test` | 0.8 | none of its own | commit 8066444, 2026-12-25, ngspice-45 |
| netlists, with both Miller sizings, and layouts | `taskset -c 0,1 make netlist layout` | 0.7 | none of its own | commit 8066444, 2026-12-25, ngspice-45 |
| Miller proofs at tt, both kits, each sized again | `taskset -c 0,1 make prove-tt` | 0.6 | 30 s a sizing and its proof | commit 8066444, 2026-12-25, ngspice-45 |
| tests | `taskset -c 0,1 make test` | 2.0 | none of its own | commit 6aaba73, 2026-12-25, ngspice-45 |
| sign-off: lock, DRC, LVS and RC extraction of the selector | `taskset -c 0,1 signoff run signoff/r2r_opamp.toml` | 0.4 | none of its own | commit 6aaba73, 2026-12-25, ngspice-45 |
| sign-off: the selector's bench, 7 corners at code 8 and codes 0 and 15 at 3 corners, on the RC-extracted layout | same run | 10.6 | none of its own | commit 6aaba73, 2026-12-25, ngspice-45 |
| sign-off: the fault `selector_mirror_1to2`, rebuilt and run at 7 corners | same run | 7.5 | none of its own | commit 6aaba73, 2026-12-25, ngspice-45 |
| sign-off, whole run | same run | 18.1 | none of its own | commit 6aaba73, 2026-12-25, ngspice-45 |
| the input stage's `gm_stage` bench, one run at tt and code 8 on the schematic, 181 common-mode points | `wingspan study-input-stage --time`, which runs ngspice under `taskset -c 0,1` | 0.14 (8.5 s) | `gm_cm`, its code rows and `selector_mirror_1to2_gm`: 8 | the tree of commit 54ad2e6, 2026-12-25, ngspice-45 |

The table stage took 2.8 minutes at commit ce53e6c, before the tables kept the whole capacitance matrix. The sign-off rows come from the seconds of each check in the run's `report.json`. The tests took 2.0 minutes at 6aaba73 against 0.8 at 8066444. The selector's margin check and the test that runs its bench both as ramps and as `.dc` sweeps are new, and the latter took 36 s in a run of its own. The stages timed here add up to 26.0 minutes, inside the budget of 50. The architecture records 10.7 minutes for the selector's bench and fault at a0e70d1, when the cell was extracted with C only. `make ci-time`, which would time every stage in one run, is not written.

The `gm_stage` run times the input stage alone on its schematic, so that the whole amplifier's `gm_cm` bench can be
budgeted (plan review, T2). No run of it on an extracted netlist exists yet. The selector's ramp bench took about 1.5 s
a run on its schematic (study "Minimum-current selector", section "Convergence") and about 110 s a run on its
RC-extracted layout with ngspice's default solver, a ratio of about 73. At that ratio one extracted `gm_stage` run
would take about 10 minutes. The `gm_cm` share covers 7 corners, the 6 runs of gm_flat_codes and 7 runs of its
fault, 20 runs in all, which at that rate would take about 100 minutes on two cores against a share of 8. The
estimate misses the share by about 92 minutes. The selector's one measured run with `.options klu` was 7.3 times
faster, which would still leave about 14 minutes, 6 over the share.
