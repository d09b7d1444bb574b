# One gm/ID table point through signoff
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[library]
cells = ["nfet_point"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "nfet_point"
ports = "D G S B"

[[bench]]
name = "point"
deck = "benches/point.spice"
cell = ["nfet_point"]

[[spec]]
name = "point_id"
figure = "point.id_ua"
min = 0
unit = "uA"
about = "drain current of one nfet_01v8 at the bias of the table check's moderate-inversion point"
