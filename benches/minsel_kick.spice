minsel_kick: the minimum-current selector after a small kick from its operating point
* The bias code sets every current by the converter's law I_U (code + 1/4). A row's `at` overrides code.
.param code=8
.param unit=1.2u
* The input stage runs the selector at sense_fraction of its tail current, so the deck's tail, the selector's
* full-scale input, is that fraction of I_U (code + 1/4).
.param sense_fraction=0.2
.param tail={sense_fraction*unit*(code+0.25)}
.param ibn_ratio=0.2 ibc_ratio=0.2
* The kick adds this fraction of the tail to IN1 for 200 ns
.param kick=1e-4
* Stretch every time of the run below the mid code, because the cell's time constants grow as its currents fall
.param timescale={max(1, 8.25/(code+0.25))}
.param kick_start={1u*timescale} kick_stop={1.2u*timescale}
* Pass the run's times to the control section
.csparam window_start={2u*timescale}
.csparam window_stop={22u*timescale}
.csparam step={40n*timescale}
* Solve with KLU, which runs this deck about three times faster than Sparse on the extracted cell
.options klu

VDD vdd 0 {vdd}
VTAIL tail 0 {tail}

* bias: converter outputs, standard PMOS mirrors from reference diodes
IREFN refn 0 {ibn_ratio*tail}
XMREFN refn refn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
XMOBN ibn refn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
IREFC refc 0 {ibc_ratio*tail}
XMREFC refc refc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
XMOBC ibc refc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2

* input currents in percent of tail
* VP1 and VP2 set each case's inputs. EK adds the kick to IN1 while VK is 1.
VP1 p1a 0 10
VP2 p2 0 100
VK k 0 PWL(0 0 {kick_start} 0 {kick_start+1n} 1 {kick_stop} 1 {kick_stop+1n} 0)
EK p1 p1a k 0 {100*kick}
* IN1 is fed through a standard-threshold PMOS sense device of the size of the stage's MSPO, with its gate on a
* diode copy that carries the same current. IN2 is drawn through a low-threshold NMOS sense device of the size of
* MSNO in the same way. Each device's source takes an exact current, which VF1 and VF2 read.
G1D s1 0 p1 0 {tail/100}
XS1D s1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.419 l=4 m=9
G1 vdd f1 p1 0 {tail/100}
VF1 f1 m1 0
XS1 in1 s1 m1 vdd sky130_fd_pr__pfet_01v8 w=4.419 l=4 m=9
G2D vdd s2 p2 0 {tail/100}
XS2D s2 s2 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.662 l=4 m=10
G2 f2 0 p2 0 {tail/100}
VF2 m2 f2 0
XS2 in2 s2 m2 0 sky130_fd_pr__nfet_01v8_lvt w=0.662 l=4 m=10

* output: a standard-threshold PMOS diode, as the input stage's copy of the output presents
XOUT od od vdd vdd sky130_fd_pr__pfet_01v8 w=4.419 l=4 m=10
VOUT od out 0

XDUT in1 in2 out vdd 0 ibn ibc minsel

.control
set wr_singlescale
set wr_vecnames
* Each case starts from its operating point, takes the kick and runs on through the window. Run it at the
* deck's step and at half of it, so that minsel_kick.py can refuse a figure that depends on the step.
* Each case: IN1 in percent of tail, and IN2 at 100 % or at 50 % once IN1 is the larger
foreach in1 10 50 100
  let in1_percent = $in1
  let in2_percent = 100
  if in1_percent > 99
    let in2_percent = 50
  end
  alter VP1 dc = in1_percent
  alter VP2 dc = in2_percent
  foreach divide 1 2
    let run_step = step / $divide
    echo minsel_kick: case in1 $&in1_percent in2 $&in2_percent step $&run_step
    tran $&run_step $&window_stop 0 $&run_step
    let source1 = i(VF1)
    let source2 = i(VF2)
    let iout = i(VOUT)
    let start = window_start + 0 * time
    let stop = window_stop + 0 * time
    wrdata kick_in1_{$in1}_step_{$divide}.txt source1 source2 iout start stop
    destroy
  end
end
.endc
.end
