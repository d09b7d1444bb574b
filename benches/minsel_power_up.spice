minsel_power_up: the minimum-current selector after its supply ramps up from zero
* The bias code sets every current by the converter's law I_U (code + 1/4). A row's `at` overrides code.
.param code=8
.param unit=1.2u
* The input stage runs the selector at sense_fraction of its tail current, so the deck's tail, the selector's
* full-scale input, is that fraction of I_U (code + 1/4).
.param sense_fraction=0.2
.param tail={sense_fraction*unit*(code+0.25)}
.param ibn_ratio=0.2 ibc_ratio=0.2
* Stretch every time of the run below the mid code, because the cell's time constants grow as its currents fall
.param timescale={max(1, 8.25/(code+0.25))}
* Pass the run's times to the control section
.csparam window_start={45u*timescale}
.csparam window_stop={50u*timescale}
.csparam step={50n*timescale}
* Solve with KLU, which runs this deck several times faster than Sparse on the extracted cell
.options klu

* The supply ramps from zero, and every current of the deck rises with it. VRAMP is 0 at the start and 1 once the
* ramp is over, and each case alters its PWL.
VRAMP ramp 0 PWL(0 0 1u 1)
EVDD vdd 0 ramp 0 {vdd}
VTAIL tail 0 {tail}

* bias: converter outputs, standard PMOS mirrors from reference diodes
GREFN refn 0 ramp 0 {ibn_ratio*tail}
XMREFN refn refn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
XMOBN ibn refn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
GREFC refc 0 ramp 0 {ibc_ratio*tail}
XMREFC refc refc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
XMOBC ibc refc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2

* input currents in percent of tail, rising with the supply
VP1 p1a 0 3
VP2 p2a 0 100
BP1 p1 0 V = V(p1a) * V(ramp)
BP2 p2 0 V = V(p2a) * V(ramp)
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
* Each case: IN1 at the input stage's floor of 3 % or at 50 %, against IN2 at 100 %, after a supply ramp of 1 us
* or of 10 us. Every node starts at zero.
foreach in1 3 50
  alter VP1 dc = $in1
  foreach ramp 1 10
    let ramp_time = $ramp * 1e-6
    alter @VRAMP[pwl] = [ 0 0 $&ramp_time 1 ]
    let run_step = step
    echo minsel_power_up: case in1 $in1 in2 100 ramp $ramp us
    tran $&run_step $&window_stop 0 $&run_step uic
    let source1 = i(VF1)
    let source2 = i(VF2)
    let iout = i(VOUT)
    let start = window_start + 0 * time
    let stop = window_stop + 0 * time
    wrdata power_up_in1_{$in1}_ramp_{$ramp}.txt source1 source2 iout start stop
    destroy
  end
end
.endc
.end
