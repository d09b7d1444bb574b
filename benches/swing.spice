* swing: reach of the output toward each rail
* The block as an inverting amplifier of gain -1 at DC about its input common mode, so that its inputs stay
* at cm*vdd while its output walks from VSS to VDD in equal steps of at most swing_step. LSERVO closes the
* loop at DC and CINJECT breaks it for AC, as in the LC loop bench. At each step the deck reads
* the output's DC level from .op and the open-loop gain |v(out)/(v(inp)-v(inn))| from .ac at 0.1 Hz, and
* writes both to swing.txt, from which swing.py prints swing_low_mv, swing_high_mv and headroom_mv
* (bench guide, section "swing").
* Every parameter below is a default. ngspice keeps the last .param line of a name in the whole deck, so a
* deck or a row overrides one with a .param line after this text, never before it.
.param swing_drop=6 swing_step=10m swing_load=1e12
.csparam swing_drop={swing_drop}
.csparam swing_step={swing_step}

* supply and inputs
VDD vdd 0 {vdd}
VINP inp 0 dc {cm*vdd} ac 0
VSET set 0 dc {cm*vdd} ac 0

* inverting loop closed at DC
* RFEEDBACK and RSET hold FEEDBACK, and with it INN at DC, halfway between OUT and SET, so that OUT sits at
* 2 cm vdd - v(set) while the loop holds. At 0.1 Hz they load OUT with 2 Gohm, which lowers the gain of a
* block with 1 Mohm of output resistance by 0.004 dB.
* LSERVO and CINJECT resonate at 0.16 uHz, six decades under 0.1 Hz. At 0.1 Hz LSERVO is 630 Gohm from
* FEEDBACK and CINJECT 1.6 ohm at INN, so INN carries the 1 V of VINJECT and the loop is open.
XDUT inp inn out vdd 0 dut
RFEEDBACK out feedback 1e9
RSET set feedback 1e9
LSERVO feedback inn 1e12
CINJECT inject inn 1
VINJECT inject 0 dc 0 ac 1
CL out 0 {cl}

* load to mid-supply
VMID mid 0 {vdd/2}
RLOAD out mid {swing_load}

.control
* output levels
let vdd_run = @vdd[dc]
let middle = @vinp[dc]
* Take 1e-6 off before ceil, so that rounding in vdd/swing_step cannot add a step.
let intervals = ceil(vdd_run/swing_step - 1e-6)
let points = intervals + 1
let levels = vector(points) * 0
let outputs = vector(points) * 0
let gains = vector(points) * 0

* output level and open-loop gain at each step
let index = 0
while index < points
  let level = vdd_run * index / intervals
  alter VSET dc = 2*middle - level
  op
  let outputs[index] = v(out)
  destroy
  ac lin 1 0.1 0.1
  let gains[index] = db(v(out)/(v(inp) - v(inn)))
  destroy
  let levels[index] = level
  let index = index + 1
end

* write the curve from a plot of its own, with the set output level as its scale
set wr_singlescale
set wr_vecnames
setplot new
let level = const.levels
let output = const.outputs
let gain_db = const.gains
let vdd = level * 0 + const.vdd_run
let drop_db = level * 0 + const.swing_drop
setscale level
wrdata swing.txt output gain_db vdd drop_db
.endc
