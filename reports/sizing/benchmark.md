# Sizing benchmark, written by `make bench-sizing`

This report was written by `make bench-sizing` at commit b8ff627, 2026-12-26, 2 cores, ngspice-45 : Circuit level simulation program. It times one sizing of each block from its block file, judged at every corner of the file, and its proof at tt. The plan's budget for one sizing and its tt proof is 30 s. The proof time counts writing the netlist, the loop run, the step and swing runs with their post scripts, and reading them back; the ngspice column counts the loop run alone.

| block | kit | block file | sizing (s) | tt proof (s) | total (s) | loop run in ngspice (s) | within budget |
|---|---|---|---|---|---|---|---|
| miller | sky130 | `blocks/miller_sky130.toml` | 21.8 | 3.2 | 25.0 | 0.3 | yes |
| miller | sg13g2 | `blocks/miller_sg13g2.toml` | 21.9 | 2.6 | 24.5 | 0.3 | yes |
| folded_cascode | sky130 | `blocks/folded_cascode_sky130.toml` | 13.8 | 6.3 | 20.1 | 0.4 | yes |
| folded_cascode | sg13g2 | `blocks/folded_cascode_sg13g2.toml` | 12.9 | 10.2 | 23.1 | 0.4 | yes |
