* buffer loop gain, Tian probe
* The amplifier as a unity-gain buffer, its loop broken between OUT and INN by the probe of
* benches/tian_probe.spice. To put the same probe in another loop bench, include that file as here
* and copy the two sweeps below, which the probe file also lists.
* The deck defines the subcircuit dut with the ports INP INN OUT VDD VSS, the block under test with
* its bias inside (bench guide, section "Decks of the amplifier benches").
* Prints gain_db, ugf_mhz, pm_deg and iq_ua, and writes loop.txt (frequency, dB, degrees).
.include benches/tian_probe.spice

* supply and input level
VDD vdd 0 {vdd}
VINP inp 0 {cm*vdd}

* buffer through the probe
XAMP inp inn out vdd 0 dut
XTIAN inn out tian_probe
CL out 0 {cl}

.control
* voltage injection
ac dec 100 0.1 10g
set tian_voltage = $curplot
* current injection
alter @v.xtian.vinject[acmag] = 0
alter @i.xtian.iinject[acmag] = 1
ac dec 100 0.1 10g
strcmp tian_same $curplot $tian_voltage
if $tian_same ne 0
  let loop_gain = tian_loop_gain({$tian_voltage}.i(v.xtian.vinject), {$tian_voltage}.v(inn), i(v.xtian.vinject), v(inn))
end
* restore the probe
alter @v.xtian.vinject[acmag] = 1
alter @i.xtian.iinject[acmag] = 0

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
wrdata loop.txt loop_db loop_deg

* quiescent current
* iq_ua counts all the current that VDD delivers, the bias current that dut takes from VDD included,
* because the supply provides that current too in the real circuit.
op
let iq_ua = -1e6*i(vdd)
print iq_ua
.endc
