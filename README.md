# wingspan-sizer

wingspan-sizer sizes amplifiers from gm/ID tables of the SKY130 and IHP SG13G2 kits. It proves every sizing in batch ngspice, lays out the SKY130 cells in Magic and leaves the verdict to `signoff`.

## Set-up

On a fresh machine you need only two commands, run from the repository's root.

    make
    make test

`make` installs the package and its Python dependencies into `.venv`, builds and checks the gm/ID tables of both kits, writes the cell netlists, proves the Miller amplifier of both kits at every corner, builds the layout and runs `signoff run signoff/r2r_opamp.toml`. `make test` installs into `.venv` in the same way when `pyproject.toml` has changed, and runs the tests with pytest on two workers (pytest-xdist). CI runs the same `make test`.

## Tools

You need these tools on PATH and these kits under `$PDK_ROOT` (by default `/opt/pdk`).

| tool or kit | used for |
|---|---|
| `signoff` | the verdict on netlists, layouts and benches |
| ngspice 45 | every simulation |
| Magic 8.3 | layout, DRC and extraction |
| netgen | LVS |
| KLayout | DRC and GDS checks |
| Python 3.11 or later | the `wingspan` package and its tests |
| kit `sky130A` under `$PDK_ROOT` | SKY130 models and device generators |
| kit `ihp-sg13g2` under `$PDK_ROOT` | SG13G2 models and the PSP library |

Only a last line `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that everything that failed is listed as open.

## Normal operation

You can run each stage alone, because each one reads only what the stage before it left on disk.

| target | what it does |
|---|---|
| `make tables` | builds the gm/ID tables of both kits at every corner into `build/tables/` and checks each against single ngspice operating points |
| `make bench-tables` | times one kit and corner of the table build and writes `reports/tables/benchmark.md` |
| `make plots` | draws gm/ID against ID/W and gm/gds against gm/ID of every device at `tt` into `build/plots/` |
| `make netlist` | writes `cells/sky130/minsel.spice` from `blocks/r2r_opamp.toml`, sizes the input stage from the tables into `cells/sky130/input_stage.spice` after its headroom and leakage checks, and sizes the Miller amplifier of each kit from `blocks/miller_<kit>.toml` into `cells/<kit>/miller.spice` |
| `make prove` | sizes the Miller amplifier of both kits, simulates it at every corner of its block file and writes `reports/sizing/` |
| `make prove-tt` | the same proof at `tt` only, as CI runs it |
| `make margin` | checks the VDS margins of the selector's loop at every corner and three bias codes and writes `reports/studies/minsel_margin.csv` |
| `make study-input-stage` | runs the input stage through the `gm_stage` bench and its supply and branch currents through the `stage_op` bench at every corner and at codes 0, 8 and 15, predicted beside simulated, runs the selector mirror fault against the stage, times one run on two cores, and writes `reports/studies/input_stage_*.csv` and `reports/sizing/input_stage_sky130.csv` |
| `make bench-sizing` | times one sizing and its `tt` proof for each kit and writes `reports/sizing/benchmark.md` |
| `make relaxed` | sizes both sides of every pair of targets in `tests/cases/relaxed/pairs.toml`, a target and a relaxed one, and writes `reports/sizing/relaxed.csv` |
| `make passives` | records each resistor body's simulated value at -40, 27 and 125 °C beside its model card in `reports/passives/` |
| `make layout` | builds `build/layout/` with Magic |
| `make signoff` | runs `signoff run signoff/r2r_opamp.toml` |
| `make ci-time` | runs `.ci/run` on a clean clone of HEAD pinned to two cores and writes `reports/ci_time.md`, the plan's share table with the measured minutes; it is not part of CI |
| `make test` | runs the tests |
| `make clean` | removes `build/` |

The guide "gm/ID tables" describes the tables, how they are built and checked, and their lookup. The guide "Sizing and proving a block" describes the sizer, `wingspan size`, the parts it draws, the relaxed targets, the proofs and their results. The guide "Selector margin check" describes `wingspan margin` and its report. The study "Rail-to-rail input stage" describes the input stage, its wiring and its figures.

## Package substitutions

No package or tool has been replaced by another so far.

## Open items

Everything that is not built or not met yet is listed in `signoff/pending`, a row for each item. CI prints that file at the end of every run.
