stage_kick: the rail-to-rail input stage after a small kick of its tail current, from its operating point
* The bias code sets every current by the converter's law I_U (code + 1/4). A row's `at` overrides code.
.param code=8
.param unit=1.2u
.param tail={unit*(code+0.25)}
* The selector runs at this fraction of the tail, and its bias currents at ibn_ratio and ibc_ratio of that
.param sense_fraction=0.2
.param ibn_ratio=0.2 ibc_ratio=0.2
* The summing stage holds the N pair's drains this far under VDD and the P pair's this far over VSS
.param summing_margin=0.2
* The kick adds this fraction of the tail current to ITAIL for 200 ns
.param kick=1e-4
* Stretch every time of the run below the mid code, because the stage's time constants grow as its currents fall
.param timescale={max(1, 8.25/(code+0.25))}
.param kick_start={1u*timescale} kick_stop={1.2u*timescale}
* Pass the run's times to the control section
.csparam window_start={2u*timescale}
.csparam window_stop={22u*timescale}
.csparam step={40n*timescale}
.csparam tail_current={tail}
.option itl1=500
* Solve with KLU, which runs this deck about three times faster than Sparse on the extracted selector
.options klu

VDD vdd 0 {vdd}

* bias: converter outputs, standard PMOS mirrors from reference diodes
IREFT reft 0 PWL(0 {tail} {kick_start} {tail} {kick_start+1n} {tail*(1+kick)} {kick_stop} {tail*(1+kick)}
+ {kick_stop+1n} {tail})
XMREFT reft reft vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
XMOT itail_m reft vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
IREFN refn 0 {ibn_ratio*sense_fraction*tail}
XMREFN refn refn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
XMOBN ibn refn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
IREFC refc 0 {ibc_ratio*sense_fraction*tail}
XMREFC refc refc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
XMOBC ibc refc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
* Read the stage's own supply and its tail input through 0 V sources
VSTAGE vdd vdd_stage 0
VITAIL itail_m itail 0

* summing nodes at their planned DC levels, which read the pairs' currents
VNS1 ns1 0 {vdd-summing_margin}
VNS2 ns2 0 {vdd-summing_margin}
VPS1 ps1 0 {summing_margin}
VPS2 ps2 0 {summing_margin}
VCM cm 0 0
EP inp cm 0 0 1
EN inn cm 0 0 1

XDUT inp inn vdd_stage 0 ns1 ns2 ps1 ps2 itail ibn ibc input_stage

.control
set wr_singlescale
set wr_vecnames
* Each common mode starts from its operating point, takes the kick and runs on through the window. Run it at
* the deck's step and at half of it, so that stage_kick.py can refuse a figure that depends on the step.
* Each common mode in tenths of the supply
let vdd_run = @vdd[dc]
foreach tenths 1 5 9
  let level = $tenths * vdd_run / 10
  alter VCM dc = level
  foreach divide 1 2
    let run_step = step / $divide
    echo stage_kick: common mode $tenths tenths of the supply at step $&run_step
    tran $&run_step $&window_stop 0 $&run_step
    let supply = i(VSTAGE)
    let p_pair = i(VPS1) + i(VPS2)
    let tail = tail_current + 0 * time
    let start = window_start + 0 * time
    let stop = window_stop + 0 * time
    wrdata kick_cm_{$tenths}_step_{$divide}.txt supply p_pair tail start stop
    destroy
  end
end
.endc
.end
