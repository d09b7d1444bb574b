# CI time on two cores

This record gives the minutes of the stages of CI on a machine pinned to two cores with `taskset -c 0,1`. The budget of the whole CI run is 50 minutes on two cores, and its limit is 60.

| stage | command | minutes on two cores | budget | run |
|---|---|---|---|---|
| gm/ID tables, both kits, every corner, from no tables, with the operating-point check | `taskset -c 0,1 make tables` | 2.8 (2.5 for the 42 sweeps, 0.3 for the 14 check runs) | 8 | commit ce53e6c, 2026-12-25, ngspice-45 |

The other stages of `.ci/run` have not been timed on two cores yet. `make ci-time`, which would time them all in one run, is not written.
