stage_op: supply current and branch currents of the rail-to-rail input stage
* Read @m...[id], which only the schematic has: extracted netlists renumber the devices (design review, R4).
* The bias code sets every current by the converter's law I_U (code + 1/4). A row's `at` overrides code.
.param code=8
.param unit=1.2u
.param tail={unit*(code+0.25)}
* The selector runs at this fraction of the tail, and its bias currents at ibn_ratio and ibc_ratio of that
.param sense_fraction=0.2
.param ibn_ratio=0.2 ibc_ratio=0.2
.param summing_margin=0.2
.option itl1=500

VDD vdd 0 {vdd}

* bias: converter outputs, standard PMOS mirrors from reference diodes
IREFT reft 0 {tail}
XMREFT reft reft vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
XMOT itail_m reft vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
IREFN refn 0 {ibn_ratio*sense_fraction*tail}
XMREFN refn refn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
XMOBN ibn_m refn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
IREFC refc 0 {ibc_ratio*sense_fraction*tail}
XMREFC refc refc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
XMOBC ibc_m refc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
* Read the stage's own supply and bias inputs through 0 V sources
VSTAGE vdd vdd_stage 0
VITAIL itail_m itail 0
VIBN ibn_m ibn 0
VIBC ibc_m ibc 0

* summing nodes at their planned DC levels
VNS1 ns1 0 {vdd-summing_margin}
VNS2 ns2 0 {vdd-summing_margin}
VPS1 ps1 0 {summing_margin}
VPS2 ps2 0 {summing_margin}
VCM cm 0 0
EP inp cm 0 0 1
EN inn cm 0 0 1

XDUT inp inn vdd_stage 0 ns1 ns2 ps1 ps2 itail ibn ibc input_stage

.control
* Print the stage's supply current, its bias inputs included, the current of every branch and the voltage of the
* selector's IN2 node at three common modes: the iq row's point at half the supply and one near each rail.
let vdd_run = @vdd[dc]
foreach fraction 0.0556 0.5 0.9444
  let level = $fraction * vdd_run
  alter VCM dc = level
  op
  let iq_ua = (i(vstage) + i(vitail) + i(vibn) + i(vibc)) * 1e6
  let supply_ua = i(vstage) * 1e6
  let bias_ua = (i(vitail) + i(vibn) + i(vibc)) * 1e6
  let n_tail_ua = @m.xdut.xmtn.msky130_fd_pr__nfet_01v8[id] * 1e6
  let p_tail_ua = @m.xdut.xmtp.msky130_fd_pr__pfet_01v8[id] * 1e6
  let n_replica_tail_ua = @m.xdut.xmrtn.msky130_fd_pr__nfet_01v8[id] * 1e6
  let p_replica_tail_ua = @m.xdut.xmrtp.msky130_fd_pr__pfet_01v8[id] * 1e6
  let sense_in1_ua = @m.xdut.xmspo.msky130_fd_pr__pfet_01v8[id] * 1e6
  let floor_ua = @m.xdut.xmfl.msky130_fd_pr__pfet_01v8[id] * 1e6
  let sense_in2_ua = @m.xdut.xmsno.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
  let selector_out_ua = @m.xdut.xmod.msky130_fd_pr__pfet_01v8[id] * 1e6
  let sense_x_ua = @m.xdut.xmsnx.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
  let x_diode_ua = @m.xdut.xmpd.msky130_fd_pr__pfet_01v8[id] * 1e6
  let in2_mv = v(xdut.in2) * 1e3
  echo stage_op: common mode $&level V
  print iq_ua supply_ua bias_ua n_tail_ua p_tail_ua n_replica_tail_ua p_replica_tail_ua sense_in1_ua floor_ua
  print sense_in2_ua selector_out_ua sense_x_ua x_diode_ua in2_mv
  destroy
end
.endc
.end
