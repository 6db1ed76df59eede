DOORS SP4T driver: slowest output edge into the gate load of one arm

* GATE LOAD OF ONE ARM
* The arm's gate resistors and switches as the arm is written. The RF nodes sit at 0 V DC
* through the inductors, so every drain and source is on vss.
.subckt arm_gates on off vss
xr1 on g1 vss rhigh w=0.5u l=3.6u b=0
xr3 off g3 vss rhigh w=0.5u l=8.2u b=0
xr5 off g5 vss rhigh w=0.5u l=12.3u b=0
xr7 off g7 vss rhigh w=0.5u l=12.3u b=0
xm1 vss g1 vss vss sg13_lv_nmos w=10u l=0.13u ng=1 m=7 ad=1.95p pd=10.39u as=1.95p ps=10.39u rfmode=1
xm3 vss g3 vss vss sg13_lv_nmos w=10u l=0.13u ng=1 m=3 ad=1.95p pd=10.39u as=3.5p ps=20.7u rfmode=1
xm5 vss g5 vss vss sg13_lv_nmos w=10u l=0.13u ng=1 m=2 ad=1.95p pd=10.39u as=3.5p ps=20.7u rfmode=1
xm7 vss g7 vss vss sg13_lv_nmos w=10u l=0.13u ng=1 m=2 ad=1.95p pd=10.39u as=3.5p ps=20.7u rfmode=1
.ends arm_gates

* DRIVER
vvdd vdd 0 dc {vdd}
xdriver sel1 sel0 en 0 0 on1 on2 on3 on4 off1 off2 off3 off4 t0 t1 vdd 0 doors_sp4t_driver
xarm1 on1 off1 0 arm_gates
xarm2 on2 off2 0 arm_gates
xarm3 on3 off3 0 arm_gates
xarm4 on4 off4 0 arm_gates

* CONTROL PINS
* A new state every 10 ns, each pin driven through 1 kohm with 100 ps edges as the route bench
* drives them. The codes run 0 1 0 2 0 3 1 2 1 3 2 3 0, every change between two arms once,
* and en falls and rises at the first visit of each code.
vsel1 sel1_source 0 pwl(0 0 70n 0 70.1n {vdd} 100n {vdd} 100.1n 0 110n 0 110.1n {vdd}
+ 140n {vdd} 140.1n 0 150n 0 150.1n {vdd} 160n {vdd} 160.1n 0 170n 0 170.1n {vdd} 200n {vdd} 200.1n 0)
vsel0 sel0_source 0 pwl(0 0 30n 0 30.1n {vdd} 60n {vdd} 60.1n 0 110n 0 110.1n {vdd} 150n {vdd} 150.1n 0
+ 160n 0 160.1n {vdd} 180n {vdd} 180.1n 0 190n 0 190.1n {vdd} 200n {vdd} 200.1n 0)
ven en_source 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0 50n 0 50.1n {vdd}
+ 80n {vdd} 80.1n 0 90n 0 90.1n {vdd} 120n {vdd} 120.1n 0 130n 0 130.1n {vdd})
rsel1 sel1_source sel1 1k
rsel0 sel0_source sel0 1k
ren en_source en 1k

.control
save v(vdd) v(sel1) v(sel0) v(en) v(on1) v(on2) v(on3) v(on4) v(off1) v(off2) v(off3) v(off4)
tran 5p 210n 0 50p

* EDGES
* An edge runs from the first changed input pin crossing vdd/2 to its output reaching 90 % of
* vdd (rising) or 10 % (falling). Each state is read 9.5 ns after its edge, and the outputs
* are checked against the decoding there too, so a wrong state gives no figure.
* The largest swing of an output that holds through an edge is printed beside the figure.
let level = v(vdd)[0]
let half = level/2
let worst = 0
let glitch = 0
let glitch_step = 0
set glitch_output = none
let edges = 0
let wrong = 0
let step = 0
while step le 20
  let start = step*10e-9 - 0.5e-9
  let settled = step*10e-9 + 9.5e-9
  meas tran sel1_now find v(sel1) at=$&settled > /dev/null
  meas tran sel0_now find v(sel0) at=$&settled > /dev/null
  meas tran en_now find v(en) at=$&settled > /dev/null
  let code = 2*(sel1_now gt half) + (sel0_now gt half)
  foreach arm 1 2 3 4
    let selected = (en_now gt half) and (code eq ($arm - 1))
    meas tran on_now find v(on$arm) at=$&settled > /dev/null
    meas tran off_now find v(off$arm) at=$&settled > /dev/null
    if (on_now gt half) ne selected
      let wrong = wrong + 1
    end
    if (off_now gt half) eq selected
      let wrong = wrong + 1
    end
  end

  if step gt 0
    let input = 1
    foreach pin sel1 sel0 en
      meas tran was find v($pin) at=$&start > /dev/null
      meas tran now find v($pin) at=$&settled > /dev/null
      if abs(now - was) gt half
        meas tran crossing when v($pin)=$&half cross=1 td=$&start > /dev/null
        if crossing lt input
          let input = crossing
          set moved = $pin
        end
      end
    end
    foreach output on1 on2 on3 on4 off1 off2 off3 off4
      meas tran was find v($output) at=$&start > /dev/null
      meas tran now find v($output) at=$&settled > /dev/null
      if abs(now - was) gt half
        if now gt was
          let target = 0.9*level
          set direction = rising
        else
          let target = 0.1*level
          set direction = falling
        end
        meas tran reached when v($output)=$&target cross=1 td=$&start > /dev/null
        let delay = reached - input
        let delay_ns = delay*1e9
        echo "step $&step, $moved to $output $direction: $&delay_ns ns"
        let edges = edges + 1
        if delay gt worst
          let worst = delay
          let worst_step = step
          set worst_output = $output
          set worst_direction = $direction
          set worst_pin = $moved
        end
      else
        meas tran highest max v($output) from=$&start to=$&settled > /dev/null
        meas tran lowest min v($output) from=$&start to=$&settled > /dev/null
        let excursion = highest - lowest
        if excursion gt glitch
          let glitch = excursion
          let glitch_step = step
          set glitch_output = $output
        end
      end
    end
  end
  let step = step + 1
end

* FIGURE
if wrong gt 0
  echo "error: $&wrong outputs at the wrong level for their state, so no edge figure"
else
  if edges ne 64
    echo "error: $&edges output edges where the schedule makes 64, so no edge figure"
  else
    let worst_ns = worst*1e9
    echo "slowest edge: $worst_output $worst_direction at step $&worst_step, after $worst_pin"
    echo "largest swing of an output that holds: $&glitch V, $glitch_output at step $&glitch_step"
    echo "edge_ns = $&worst_ns"
  end
end
.endc
.end
