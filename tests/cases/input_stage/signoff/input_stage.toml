# The input stage's gm benches through signoff on the schematic
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[library]
cells = ["minsel", "input_stage"]
schematic = "cells/sky130/{cell}.spice"

[[cell]]
name = "minsel"
ports = "IN1 IN2 OUT VDD VSS IBN IBC"

[[cell]]
name = "input_stage"
ports = "INP INN VDD VSS NS1 NS2 PS1 PS2 ITAIL IBN IBC"

[[bench]]
name = "gm_stage"
deck = "benches/gm_stage.spice"
post = "python3 benches/gm_stage.py"
cell = ["input_stage"]

[[bench]]
name = "gm_stage_op"
deck = "benches/gm_stage_op.spice"
cell = ["input_stage"]

[[spec]]
name = "stage_flat"
figure = "gm_stage.gm_dev_pct"
max = 100
unit = "%"
about = "gm of the input stage alone over the common mode, recorded for the input stage study"

[[spec]]
name = "stage_gm_op"
figure = "gm_stage_op.gm_op_us"
min = 0
unit = "uS"
about = "the pairs' operating-point gm at five common modes, the second reading of gm_stage"
