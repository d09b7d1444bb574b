gm_stage: gm of the rail-to-rail input stage against the common mode
* The bias code sets every current by the converter's law I_U (code + 1/4). A row's `at` overrides code.
.param code=8
.param unit=1.2u
.param tail={unit*(code+0.25)}
* The selector runs at this fraction of the tail, and its bias currents at ibn_ratio and ibc_ratio of that
.param sense_fraction=0.2
.param ibn_ratio=0.2 ibc_ratio=0.2
* The summing stage holds the N pair's drains this far under VDD and the P pair's this far over VSS
.param summing_margin=0.2
.option itl1=500

VDD vdd 0 {vdd}

* bias: converter outputs, standard PMOS mirrors from reference diodes
IREFT reft 0 {tail}
XMREFT reft reft vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
XMOT itail reft vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
IREFN refn 0 {ibn_ratio*sense_fraction*tail}
XMREFN refn refn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
XMOBN ibn refn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
IREFC refc 0 {ibc_ratio*sense_fraction*tail}
XMREFC refc refc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
XMOBC ibc refc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2

* summing nodes at their planned DC levels
VNS1 ns1 0 {vdd-summing_margin}
VNS2 ns2 0 {vdd-summing_margin}
VPS1 ps1 0 {summing_margin}
VPS2 ps2 0 {summing_margin}

* inputs: the common mode with half the differential input on each side
VCM cm 0 0
VDIFF dp 0 dc 0 ac 1
EP inp cm dp 0 0.5
EN inn cm dp 0 -0.5

XDUT inp inn vdd 0 ns1 ns2 ps1 ps2 itail ibn ibc input_stage

.control
* Step the common mode from VSS to VDD in 10 mV and read gm from .ac at each point. gm is the AC current
* that the summing nodes take per volt of differential input, the N pair's and the P pair's parts added as
* the summing stage adds them.
let step = 0.01
let vdd_run = @vdd[dc]
let points = floor(vdd_run/step + 0.5) + 1
let cms = vector(points) * 0
let gms = vector(points) * 0
let gns = vector(points) * 0
let gps = vector(points) * 0
let index = 0
while index < points
  let level = index * step
  alter VCM dc = level
  ac lin 1 1k 1k
  let gn = real(i(vns2) - i(vns1))
  let gp = real(i(vps2) - i(vps1))
  let cms[index] = level
  let gns[index] = gn
  let gps[index] = gp
  let gms[index] = gn + gp
  destroy
  let index = index + 1
end
* write the curve from a plot of its own, with the common mode as its scale
set wr_singlescale
set wr_vecnames
setplot new
let cm = const.cms
let gm = const.gms
let gn = const.gns
let gp = const.gps
let vdd = cm * 0 + const.vdd_run
setscale cm
wrdata gm_stage.txt gm gn gp vdd
.endc
.end
