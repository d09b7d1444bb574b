stage_power_up: the rail-to-rail input stage after its supply ramps up from zero, against its operating point
* The bias code sets every current by the converter's law I_U (code + 1/4). A row's `at` overrides code.
.param code=8
.param unit=1.2u
.param tail={unit*(code+0.25)}
* The selector runs at this fraction of the tail, and its bias currents at ibn_ratio and ibc_ratio of that
.param sense_fraction=0.2
.param ibn_ratio=0.2 ibc_ratio=0.2
* The summing stage holds the N pair's drains this far under VDD and the P pair's this far over VSS
.param summing_margin=0.2
* Read the stage this long after the supply starts, stretched below the mid code as the stage's time constants grow
.param timescale={max(1, 8.25/(code+0.25))}
.param read_time={60u*timescale}
* Step the differential input by this much at the read time to measure gm
.param delta=10m
* Pass the run's times to the control section
.csparam read_time={read_time}
.csparam settle={1u*timescale}
.csparam stop_time={62u*timescale}
.csparam step={200n*timescale}
.csparam delta={delta}
.csparam tail_current={tail}
.option itl1=500
* Solve with KLU, which runs this deck several times faster than Sparse on the extracted selector
.options klu
* Tie every node to VSS through 1 TOhm, because the replica's sense diode RN carries almost no current near VSS
* and floats. Without it Newton, gmin stepping and source stepping failed at ss_cold and fs at code 0, and where
* they converged RN's level, and with it the P pair's current, depended on the solver's path. At 1 pA a volt the
* shunts take under 0.05 % of the smallest input current at code 0.
.option rshunt=1e12

* VRAMP multiplies every supply, bias, input and summing level. It rises from 0 to 1 in 1 us in the run that powers
* up, and stays at 1 in the run that starts from the operating point.
VRAMP ramp 0 dc 1 PWL(0 0 1u 1)
EVDD vdd 0 ramp 0 {vdd}

* bias: converter outputs, standard PMOS mirrors from reference diodes
GREFT reft 0 ramp 0 {tail}
XMREFT reft reft vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
XMOT itail_m reft vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
GREFN refn 0 ramp 0 {ibn_ratio*sense_fraction*tail}
XMREFN refn refn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
XMOBN ibn refn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
GREFC refc 0 ramp 0 {ibc_ratio*sense_fraction*tail}
XMREFC refc refc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
XMOBC ibc refc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
* Read the stage's own supply through a 0 V source
VSTAGE vdd vdd_stage 0
VITAIL itail_m itail 0

* summing nodes at their planned DC levels, read through 0 V sources
ENS1 ns1_level 0 ramp 0 {vdd-summing_margin}
VNS1 ns1 ns1_level 0
ENS2 ns2_level 0 ramp 0 {vdd-summing_margin}
VNS2 ns2 ns2_level 0
EPS1 ps1_level 0 ramp 0 {summing_margin}
VPS1 ps1 ps1_level 0
EPS2 ps2_level 0 ramp 0 {summing_margin}
VPS2 ps2 ps2_level 0

* inputs: the common mode, a fraction of the supply set by VFRACTION, and a differential step at the read time
VFRACTION fraction 0 0.02
BCM cm 0 V = V(fraction) * V(vdd)
VDIFF dp 0 dc 0 PWL(0 0 {read_time} 0 {read_time+1n} {delta})
EP inp cm dp 0 0.5
EN inn cm dp 0 -0.5

XDUT inp inn vdd_stage 0 ns1 ns2 ps1 ps2 itail ibn ibc input_stage

.control
set wr_singlescale
set wr_vecnames
* Each common mode in hundredths of the supply. Run the stage twice with the same differential step at the read
* time: once from its operating point, and once powered up from zero.
foreach hundredths 2 10
  let level = $hundredths / 100
  alter VFRACTION dc = level
  echo stage_power_up: common mode $hundredths hundredths of the supply
  alter @VRAMP[pwl] = [ 0 1 1u 1 ]
  tran $&step $&stop_time 0 $&step
  let g = i(VNS2) - i(VNS1) + i(VPS2) - i(VPS1)
  let p_pair = i(VPS1) + i(VPS2)
  let tail = tail_current + 0 * time
  let read = read_time + 0 * time
  let after = read_time + settle + 0 * time
  let step_size = delta + 0 * time
  wrdata operating_cm_{$hundredths}.txt g p_pair tail read after step_size
  destroy
  alter @VRAMP[pwl] = [ 0 0 1u 1 ]
  tran $&step $&stop_time 0 $&step uic
  let g = i(VNS2) - i(VNS1) + i(VPS2) - i(VPS1)
  let p_pair = i(VPS1) + i(VPS2)
  let tail = tail_current + 0 * time
  let read = read_time + 0 * time
  let after = read_time + settle + 0 * time
  let step_size = delta + 0 * time
  wrdata power_up_cm_{$hundredths}.txt g p_pair tail read after step_size
  destroy
end
.endc
.end
