# Sizing benchmark, written by `make bench-sizing`

This report was written by `make bench-sizing` at commit 48f7719 with uncommitted changes, 2026-12-25, 2 cores, ngspice-45 : Circuit level simulation program. It times one sizing of the Miller amplifier from its block file, judged at every corner of the file, and its proof at tt, for each kit. The plan's budget for one sizing and its tt proof is 30 s. The proof time counts writing the netlist, one ngspice run and reading it back.

| kit | block file | sizing (s) | tt proof (s) | total (s) | of which ngspice (s) | within budget |
|---|---|---|---|---|---|---|
| sky130 | `blocks/miller_sky130.toml` | 25.5 | 0.3 | 25.8 | 0.3 | yes |
| sg13g2 | `blocks/miller_sg13g2.toml` | 18.8 | 0.3 | 19.0 | 0.3 | yes |
