trim bank bench

* BANKS AT CODES 0 TO 3
* One bank per code, each driven from its own 1 V AC source at rf, so Y = -I.
vhigh high 0 dc {vdd}
vlow low 0 dc 0
vrf0 rf0 0 dc 0 ac 1
vrf1 rf1 0 dc 0 ac 1
vrf2 rf2 0 dc 0 ac 1
vrf3 rf3 0 dc 0 ac 1
xbank0 rf0 low low 0 doors_trim
xbank1 rf1 high low 0 doors_trim
xbank2 rf2 low high 0 doors_trim
xbank3 rf3 high high 0 doors_trim

.control
ac lin 1 28e9 28e9
let omega = 2*pi*28e9

* EFFECTIVE CAPACITANCE AND CONDUCTANCE
let y0 = -i(vrf0)
let y1 = -i(vrf1)
let y2 = -i(vrf2)
let y3 = -i(vrf3)
let c0 = imag(y0)/omega*1e15
let c1 = imag(y1)/omega*1e15
let c2 = imag(y2)/omega*1e15
let c3 = imag(y3)/omega*1e15
let g0 = real(y0)*1e3
let g1 = real(y1)*1e3
let g2 = real(y2)*1e3
let g3 = real(y3)*1e3
echo "trim_c0_ff = $&c0"
echo "trim_c1_ff = $&c1"
echo "trim_c2_ff = $&c2"
echo "trim_c3_ff = $&c3"
echo "trim_g0_ms = $&g0"
echo "trim_g1_ms = $&g1"
echo "trim_g2_ms = $&g2"
echo "trim_g3_ms = $&g3"

* STEP AND Q OF EACH BIT
* A bit adds the admittance of its code less that of code 0, which leaves out the
* port DC return and the other branch's off state.
let step = (c3 - c0)/3
let q_lsb = imag(y1 - y0)/real(y1 - y0)
let q_msb = imag(y2 - y0)/real(y2 - y0)
echo "trim_step_ff = $&step"
echo "trim_q_lsb = $&q_lsb"
echo "trim_q_msb = $&q_msb"
.endc
.end
