gm_stage_op: gm of the input stage's pairs from the operating point at five common modes
* Read @m...[gm], which only the schematic has: extracted netlists renumber the devices (design review, R4).
.param code=8
.param unit=1.2u
.param tail={unit*(code+0.25)}
.param sense_fraction=0.2
.param ibn_ratio=0.2 ibc_ratio=0.2
.param summing_margin=0.2
.option itl1=500

VDD vdd 0 {vdd}

* bias and summing nodes as in gm_stage
IREFT reft 0 {tail}
XMREFT reft reft vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
XMOT itail reft vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
IREFN refn 0 {ibn_ratio*sense_fraction*tail}
XMREFN refn refn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
XMOBN ibn refn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
IREFC refc 0 {ibc_ratio*sense_fraction*tail}
XMREFC refc refc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
XMOBC ibc refc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
VNS1 ns1 0 {vdd-summing_margin}
VNS2 ns2 0 {vdd-summing_margin}
VPS1 ps1 0 {summing_margin}
VPS2 ps2 0 {summing_margin}
VCM cm 0 0
VDIFF dp 0 dc 0
EP inp cm dp 0 0.5
EN inn cm dp 0 -0.5

XDUT inp inn vdd 0 ns1 ns2 ps1 ps2 itail ibn ibc input_stage

.control
* The stage's gm is half the sum over the four pair devices, because each sees half the differential input.
let vdd_run = @vdd[dc]
foreach fraction 0.1 0.3 0.5 0.7 0.9
  let level = $fraction * vdd_run
  alter VCM dc = level
  op
  let gn = (@m.xdut.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xmn2.msky130_fd_pr__nfet_01v8_lvt[gm]) / 2
  let gp = (@m.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xmp2.msky130_fd_pr__pfet_01v8_lvt[gm]) / 2
  let gm_op_us = (gn + gp) * 1e6
  echo gm_stage_op: common mode $&level V
  print gm_op_us
  destroy
end
.endc
.end
