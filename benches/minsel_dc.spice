minsel_dc: DC transfer of the minimum-current selector
.param tail=9.9u ibn=2u ibc=2u
* Give Newton more iterations before ngspice falls back to gmin and source stepping, because a
* fallback that ends in its transient operating point can land one sweep point on a dead selector.
.option itl1=500 itl2=500

* supply and output level
VDD vdd 0 {vdd}
VOUT out 0 {vdd-0.6}

* input currents
* VP1 and VP2 set each input in percent of tail, so that the control section sweeps and holds whole
* numbers and the held value lands exactly on a point of the swept grid.
VP1 p1 0 25
VP2 p2 0 25
G1 vdd m1 p1 0 {tail/100}
VM1 m1 in1 0
* Clamp the feed of IN1 at the supply, as a real current source would be, because a DC sweep can
* otherwise step to a solution with IN1 hundreds of volts above the rails. The clamp sits ahead of
* VM1, so clamp current shows as an input off its grid value and fails the measurement.
BCLAMP m1 vdd i = {1m}*max(v(m1,vdd)-0.3, 0)
VM2 in2 m2 0
G2 m2 0 p2 0 {tail/100}

* bias currents
IBN vdd ibn {ibn}
IBC vdd ibc {ibc}

XDUT in1 in2 out vdd 0 ibn ibc minsel

.control
* write one sweep column and a header
set wr_singlescale
set wr_vecnames
* OUT sinks current, and ngspice counts a source's current into its positive node, so iout negates it.
* I1 swept against I2 held
foreach held 25 50 100
  alter VP2 dc = $held
  dc VP1 10 120 1
  let i1 = i(VM1)
  let i2 = i(VM2)
  let iout = -i(VOUT)
  wrdata sweep_in1_held_{$held}.txt i1 i2 iout
end
* I2 swept against I1 held
foreach held 25 50 100
  alter VP1 dc = $held
  dc VP2 10 120 1
  let i1 = i(VM1)
  let i2 = i(VM2)
  let iout = -i(VOUT)
  wrdata sweep_in2_held_{$held}.txt i1 i2 iout
end
.endc
.end
