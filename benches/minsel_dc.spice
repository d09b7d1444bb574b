minsel_dc: DC transfer of the minimum-current selector
* The bias code sets every current by the converter's law I_U (code + 1/4). A row's `at` overrides code.
.param code=8
.param unit=1.2u
* The input stage runs the selector at sense_fraction of its tail current, so the deck's tail, the selector's
* full-scale input, is that fraction of I_U (code + 1/4).
.param sense_fraction=0.2
.param tail={sense_fraction*unit*(code+0.25)}
* Bias currents into IBN and IBC per ampere of tail current
.param ibn_ratio=0.2 ibc_ratio=0.2
* Give Newton more iterations at each sweep's starting operating point before ngspice falls back to
* gmin and source stepping, because a fallback that ends in its transient operating point can land on
* a dead selector.
.option itl1=500

VDD vdd 0 {vdd}
* Carry the tail current in VTAIL, so that every sweep file records the current it was judged at
VTAIL tail 0 {tail}

* bias: converter outputs, standard PMOS mirrors from reference diodes
IREFN refn 0 {ibn_ratio*tail}
XMREFN refn refn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
XMOBN ibn refn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
IREFC refc 0 {ibc_ratio*tail}
XMREFC refc refc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
XMOBC ibc refc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2

* input currents
* VP1 and VP2 set each input in percent of tail. ER1 and ER2 add the ramp to the input that a sweep
* moves, so that each sweep is a slow transient from 9 % to 120 %, 1 % a second. A corner at every
* whole second makes ngspice solve each grid point itself, and the held value lands on a point of the grid.
* Start each ramp one step below the grid, because the operating point at its start is converged only to
* reltol, and the grid's first point then comes from the transient like every other.
VP1 p1a 0 25
ER1 p1 p1a ramp 0 0
VP2 p2a 0 25
ER2 p2 p2a ramp 0 0
VRAMP ramp 0 PWL(0 0 1 1 2 2 3 3 4 4 5 5 6 6 7 7 8 8 9 9 10 10 11 11
+ 12 12 13 13 14 14 15 15 16 16 17 17 18 18 19 19 20 20 21 21 22 22 23 23
+ 24 24 25 25 26 26 27 27 28 28 29 29 30 30 31 31 32 32 33 33 34 34 35 35
+ 36 36 37 37 38 38 39 39 40 40 41 41 42 42 43 43 44 44 45 45 46 46 47 47
+ 48 48 49 49 50 50 51 51 52 52 53 53 54 54 55 55 56 56 57 57 58 58 59 59
+ 60 60 61 61 62 62 63 63 64 64 65 65 66 66 67 67 68 68 69 69 70 70 71 71
+ 72 72 73 73 74 74 75 75 76 76 77 77 78 78 79 79 80 80 81 81 82 82 83 83
+ 84 84 85 85 86 86 87 87 88 88 89 89 90 90 91 91 92 92 93 93 94 94 95 95
+ 96 96 97 97 98 98 99 99 100 100 101 101 102 102 103 103 104 104 105 105 106 106 107 107
+ 108 108 109 109 110 110 111 111)
* IN1 is fed through a standard-threshold PMOS sense device, as the input stage feeds it. Its gate sits on a
* diode copy carrying the same current, so its source stays near VDD as a current source's would.
G1D s1 0 p1 0 {tail/100}
XS1D s1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.419 l=4 m=9
G1 vdd f1 p1 0 {tail/100}
* Read the input at its source, before the sense device's junctions take their share
VF1 f1 m1 0
XS1 a1 s1 m1 vdd sky130_fd_pr__pfet_01v8 w=4.419 l=4 m=9
VM1 a1 in1 0
* IN2 is drawn through a low-threshold NMOS sense device in the same way.
G2D vdd s2 p2 0 {tail/100}
XS2D s2 s2 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.662 l=4 m=10
G2 f2 0 p2 0 {tail/100}
VF2 m2 f2 0
XS2 a2 s2 m2 0 sky130_fd_pr__nfet_01v8_lvt w=0.662 l=4 m=10
VM2 in2 a2 0
* The sense devices' source junctions bound each ideal feed about 0.5 V beyond its rail. Their
* current leaves the input at IN1 or IN2 short of its source, and the output's error against the source
* counts that share against the selector.

* output: a standard-threshold PMOS diode, as the input stage's copy of the output presents
XOUT od od vdd vdd sky130_fd_pr__pfet_01v8 w=4.419 l=4 m=10
VOUT od out 0

XDUT in1 in2 out vdd 0 ibn ibc minsel

.control
* write one sweep column and a header
set wr_singlescale
set wr_vecnames
* Sweep each input as a slow transient ramp rather than a .dc sweep. Each point then starts from the
* point before it with the node capacitances in the matrix, which converges where .dc needed gmin
* stepping at most points. The ramp and the .dc form of this bench agree within ngspice's reltol,
* which a test holds at tt.
* Write every solved point without linearize, because linearize fits across two points a few
* nanoseconds apart at some whole seconds and moved a held source by 2.5e-6 of its value in one run.
* minsel_dc.py picks the point that ngspice solved at each whole second.
* I1 swept against I2 held
foreach held 25 50 100
  alter VP1 dc = 9
  alter @ER1[gain] = 1
  alter VP2 dc = $held
  alter @ER2[gain] = 0
  echo minsel_dc: sweep in1 held $held
  tran 1 111 1 1
  let percent = @VP1[dc] + @ER1[gain] * time
  let source1 = i(VF1)
  let source2 = i(VF2)
  let i1 = i(VM1)
  let i2 = i(VM2)
  let iout = i(VOUT)
  let tail = @VTAIL[dc] + 0 * time
  wrdata sweep_in1_held_{$held}.txt percent source1 source2 i1 i2 iout tail
end
* I2 swept against I1 held
foreach held 25 50 100
  alter VP1 dc = $held
  alter @ER1[gain] = 0
  alter VP2 dc = 9
  alter @ER2[gain] = 1
  echo minsel_dc: sweep in2 held $held
  tran 1 111 1 1
  let percent = @VP2[dc] + @ER2[gain] * time
  let source1 = i(VF1)
  let source2 = i(VF2)
  let i1 = i(VM1)
  let i2 = i(VM2)
  let iout = i(VOUT)
  let tail = @VTAIL[dc] + 0 * time
  wrdata sweep_in2_held_{$held}.txt percent source1 source2 i1 i2 iout tail
end
.endc
.end
