* step: large step of the unity-gain buffer
* The block as a unity-gain buffer with CL on OUT. INP rests at step_low, ramps to step_high at step_hold,
* returns to step_low at twice step_hold, and the run ends at three times step_hold. The deck writes step.txt,
* from which step.py prints slew_rise_vus, slew_fall_vus and slew_vus (bench guide, section "step").
* Every parameter below is a default. ngspice keeps the last .param line of a name in the whole deck, so a
* deck or a row overrides one with a .param line after this text, never before it.
.param step_low={(cm-0.15)*vdd} step_high={(cm+0.15)*vdd}
.param step_hold=5u step_ramp=1n step_max=1n
.csparam step_hold={step_hold}
.csparam step_max={step_max}

* supply and input
VDD vdd 0 {vdd}
VINP inp 0 PWL(0 {step_low} {step_hold} {step_low} {step_hold+step_ramp} {step_high}
+ {2*step_hold} {step_high} {2*step_hold+step_ramp} {step_low})

* buffer
XDUT inp out out vdd 0 dut
CL out 0 {cl}

.control
* step response
let stop = 3*step_hold
tran $&step_max $&stop 0 $&step_max

* write every solved point
* Write the points that ngspice solved, without linearize, so that step.py interpolates between true
* solutions. The PWL corners are breakpoints, so a solved point lies on each edge's start.
set wr_singlescale
set wr_vecnames
let input = v(inp)
let output = v(out)
let hold = 0*time + const.step_hold
wrdata step.txt input output hold
.endc
