idle bench
.include blocks/doors_spdt.spice

xdut rfc rf1 rf2 sel trim0 trim1 vdd vss doors_spdt

* SUPPLY AND PORTS
vvdd vdd 0 dc {vdd}
vvss vss 0 dc 0
rrfc rfc 0 50
rrf1 rf1 0 50
rrf2 rf2 0 50

* CONTROL PINS
* Nine 100 ns states: sel = 0 with codes 0 to 3, sel = 1 with codes 3 to 0, then sel = 0 at
* code 0, so both sel edges and every trim edge are seen. The states are long because the
* trim gates charge through 60 kohm with a 5 ns time constant at slow_cold, and the last
* 20 ns of each state must be free of that charge. Logic drive is 1 kohm with 100 ps edges.
vsel sel_in 0 pwl(0 0 400n 0 400.1n {vdd} 800n {vdd} 800.1n 0)
vtrim0 trim0_in 0 pwl(0 0 100n 0 100.1n {vdd} 200n {vdd} 200.1n 0 300n 0 300.1n {vdd} 500n {vdd}
+ 500.1n 0 600n 0 600.1n {vdd} 700n {vdd} 700.1n 0)
vtrim1 trim1_in 0 pwl(0 0 200n 0 200.1n {vdd} 600n {vdd} 600.1n 0)
rsel sel_in sel 1k
rtrim0 trim0_in trim0 1k
rtrim1 trim1_in trim1 1k

.tran 0.1n 900n
.save v(vdd) v(sel) v(xdut.ctl) v(xdut.ctl_b) i(vvdd) i(vsel) i(vtrim0) i(vtrim1)

.control
run

* DRIVER DELAY, SEL PIN TO CTL AND CTL_B AT HALF SUPPLY
* Worst of four edges by max(a, b) = (a + b + |a - b|)/2, so a failed meas leaves the
* figure undefined instead of falling back on a stale or default value.
let half = v(vdd)[0]/2
meas tran sel_rise when v(sel)=$&half rise=1 > /dev/null
meas tran sel_fall when v(sel)=$&half fall=1 > /dev/null
meas tran ctl_rise when v(xdut.ctl)=$&half rise=1 > /dev/null
meas tran ctl_fall when v(xdut.ctl)=$&half fall=1 > /dev/null
meas tran ctlb_rise when v(xdut.ctl_b)=$&half rise=1 > /dev/null
meas tran ctlb_fall when v(xdut.ctl_b)=$&half fall=1 > /dev/null
let after_rise = ((ctl_rise - sel_rise) + (ctlb_fall - sel_rise) + abs(ctl_rise - ctlb_fall))/2
let after_fall = ((ctl_fall - sel_fall) + (ctlb_rise - sel_fall) + abs(ctl_fall - ctlb_rise))/2
let delay_ps = 1e12*(after_rise + after_fall + abs(after_rise - after_fall))/2
echo "driver_delay_ps = $&delay_ps"

* CONTROL CURRENT, LAST 20 NS OF EACH STATE
* Supply current plus whatever the logic sources deliver into the pins, so gate leakage
* of the first stages is not lost. Every result is cleared before it is measured, and
* the figure is printed only when all nine states were measured.
let k = 0
let measured = 0
let worst = 0
repeat 9
  let start = (k + 1)*100e-9 - 20e-9
  let stop = (k + 1)*100e-9
  unlet supply pin_sel pin_trim0 pin_trim1 state_ua
  meas tran supply avg i(vvdd) from=$&start to=$&stop > /dev/null
  meas tran pin_sel avg i(vsel) from=$&start to=$&stop > /dev/null
  meas tran pin_trim0 avg i(vtrim0) from=$&start to=$&stop > /dev/null
  meas tran pin_trim1 avg i(vtrim1) from=$&start to=$&stop > /dev/null
  let state_ua = (-supply + abs(pin_sel) + abs(pin_trim0) + abs(pin_trim1))*1e6
  echo "state $&k current $&state_ua uA"
  let worst = (worst + state_ua + abs(worst - state_ua))/2
  let measured = measured + 1 + 0*state_ua
  let k = k + 1
end
if measured = 9
  echo "control_current_ua = $&worst"
else
  echo "Error: only $&measured of 9 idle states were measured"
end
.endc
.end
