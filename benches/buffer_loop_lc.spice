* buffer loop gain, LC break
* The amplifier as a unity-gain buffer, its loop closed at DC by LLOOP from OUT to INN and driven
* through CINJECT, so that T = -v(out)/v(inn). This is the second reading of the loop gain of
* benches/buffer_loop.spice, with the same figures. OUT does not see the load of INN here, which
* the Tian probe keeps, so a large input capacitance shows as a difference between the two.
* The deck defines the subcircuit dut with the ports INP INN OUT VDD VSS, the block under test with
* its bias inside (bench guide, section "Decks of the amplifier benches").
* Prints gain_db, ugf_mhz, pm_deg and iq_ua, and writes loop_lc.txt (frequency, dB, degrees).

* supply and input level
VDD vdd 0 {vdd}
VINP inp 0 {cm*vdd}

* buffer broken for AC
* LLOOP and CINJECT resonate at 1/(2 pi sqrt(1e12 * 1)) = 0.16 uHz, six decades below the sweep's
* 0.1 Hz. At 0.1 Hz LLOOP is 630 Gohm from OUT and CINJECT 1.6 ohm at INN, so that against an
* output resistance of 1 Mohm the break changes T by less than 2e-6.
XAMP inp inn out vdd 0 dut
LLOOP out inn 1e12
CINJECT inject inn 1
VINJECT inject 0 dc 0 ac 1
CL out 0 {cl}

.control
* loop gain
ac dec 100 0.1 10g
let loop_gain = -v(out)/v(inn)

* figures
let loop_db = db(loop_gain)
let loop_deg = 180/pi*cph(loop_gain)
let gain_db = loop_db[0]
print gain_db
* find where |T| first falls through 1
* Set crossing and last before reading the length, so that a run without loop_gain searches nothing.
let crossing = -1
let last = -1
let last = length(loop_db) - 2
let index = 0
while index <= last
  if loop_db[index] >= 0
    if loop_db[index+1] < 0
      let crossing = index
      break
    end
  end
  let index = index + 1
end
* interpolate in log frequency
if crossing >= 0
  let fraction = loop_db[crossing]/(loop_db[crossing]-loop_db[crossing+1])
  let below = ln(real(frequency[crossing]))
  let above = ln(real(frequency[crossing+1]))
  let ugf_mhz = 1e-6*exp(below+fraction*(above-below))
  let pm_deg = 180+loop_deg[crossing]+fraction*(loop_deg[crossing+1]-loop_deg[crossing])
  print ugf_mhz
  print pm_deg
end
set wr_singlescale
set wr_vecnames
wrdata loop_lc.txt loop_db loop_deg

* quiescent current
* iq_ua counts all the current that VDD delivers, the bias current that dut takes from VDD included,
* because the supply provides that current too in the real circuit.
op
let iq_ua = -1e6*i(vdd)
print iq_ua
.endc
