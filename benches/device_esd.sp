device bench for the gated ESD diodes and the doors_esd strings

* SINGLE DIODES, WELL ON GROUND
* Drawn rfpmos diffusion: 0.35 um end pieces and 0.39 um between gates, so the eight-finger
* device has 2 end and 3 inner stripes on the source, 4 inner stripes on the drain.
xn1m1 n1m1 n1m1 n1m1 0 sg13_lv_pmos w=10u l=0.13u ng=1 as=3.5p ad=3.5p ps=20.7u pd=20.7u rfmode=1          ; one 10 um finger
xn8m1 n8m1 n8m1 n8m1 0 sg13_lv_pmos w=80u l=0.13u ng=8 as=18.7p ad=15.6p ps=103.74u pd=83.12u rfmode=1      ; eight fingers, one device
xn1m4 n1m4 n1m4 n1m4 0 sg13_lv_pmos w=10u l=0.13u ng=1 m=4 as=3.5p ad=3.5p ps=20.7u pd=20.7u rfmode=1      ; d1 of doors_esd
xn1m16 n1m16 n1m16 n1m16 0 sg13_lv_pmos w=10u l=0.13u ng=1 m=16 as=3.5p ad=3.5p ps=20.7u pd=20.7u rfmode=1     ; d2 of doors_esd
xn1m48 n1m48 n1m48 n1m48 0 sg13_lv_pmos w=10u l=0.13u ng=1 m=48 as=3.5p ad=3.5p ps=20.7u pd=20.7u rfmode=1     ; two in series hold under 4 V at 0.33 A
in1m1 0 n1m1 dc 0 ac 1
in8m1 0 n8m1 dc 0 ac 1
in1m4 0 n1m4 dc 0 ac 1
in1m16 0 n1m16 dc 0 ac 1
in1m48 0 n1m48 dc 0 ac 1

* STRING FOR ADMITTANCE AND SWING
* Well sizes assume rfpmos cells (ng=1, w=10u) abutted on shared guard-ring rails, 11.9 um
* by 2.94 um a cell plus 0.94 um: fmid holds d1 (4 cells), rmid d3 (10 cells in two
* columns), the pad well d4 (2 cells). The well of d2 sits on vss, so its junction is shorted.
xsv pad_ac fmid_ac rmid_ac 0 doors_esd
xwfv fmid_ac 0 ddnwpsub w=12.84u l=12.70u
xwrv rmid_ac 0 ddnwpsub w=24.74u l=15.64u
xwpv pad_ac 0 ddnwpsub w=12.84u l=6.82u
vpv pad_ac 0 dc 0 ac 1

* STRING FOR CLAMP VOLTAGE
xsi pad_dc fmid_dc rmid_dc 0 doors_esd
xwfi fmid_dc 0 ddnwpsub w=12.84u l=12.70u
xwri rmid_dc 0 ddnwpsub w=24.74u l=15.64u
xwpi pad_dc 0 ddnwpsub w=12.84u l=6.82u
ipi 0 pad_dc dc 0

* WELL JUNCTIONS ALONE
xwf well_fmid 0 ddnwpsub w=12.84u l=12.70u
xwr well_rmid 0 ddnwpsub w=24.74u l=15.64u
xwp well_pad 0 ddnwpsub w=12.84u l=6.82u
vwf well_fmid 0 dc 0 ac 1
vwr well_rmid 0 dc 0 ac 1
vwp well_pad 0 dc 0 ac 1

.control
* ADMITTANCE AT 28 GHZ, 0 V
ac lin 1 28e9 28e9
foreach name n1m1 n8m1 n1m4 n1m16 n1m48
  let y = 1/v($name)
  let cff = imag(y)/(2*pi*28e9)*1e15
  let gms = real(y)*1e3
  echo "{$name}_c28_ff = $&cff"
  echo "{$name}_g28_ms = $&gms"
end
let y = -i(vpv)
let cff = imag(y)/(2*pi*28e9)*1e15
let gms = real(y)*1e3
echo "string_c28_ff = $&cff"
echo "string_g28_ms = $&gms"
let cff = imag(-i(vwf))/(2*pi*28e9)*1e15
echo "well_fmid_c28_ff = $&cff"
let cff = imag(-i(vwr))/(2*pi*28e9)*1e15
echo "well_rmid_c28_ff = $&cff"
let cff = imag(-i(vwp))/(2*pi*28e9)*1e15
echo "well_pad_c28_ff = $&cff"

* FORWARD VOLTAGE, STRING CLAMP AND SWING CURRENT PER TEMPERATURE
foreach celsius -40 27 85
  option temp=$celsius
  set tag = "85c"
  if $celsius < 0
    set tag = "m40c"
  end
  if $celsius = 27
    set tag = "27c"
  end
  foreach milliamp 330 670
    let amp = $milliamp/1000
    alter in1m1 dc=$&amp
    alter in8m1 dc=$&amp
    alter in1m4 dc=$&amp
    alter in1m16 dc=$&amp
    alter in1m48 dc=$&amp
    alter ipi dc=$&amp
    op
    let va = v(n1m1)
    let vb = v(n8m1)
    let vc = v(n1m4)
    let vd = v(n1m16)
    let ve = v(n1m48)
    let vp = v(pad_dc)
    echo "n1m1_{$milliamp}ma_{$tag}_v = $&va"
    echo "n8m1_{$milliamp}ma_{$tag}_v = $&vb"
    echo "n1m4_{$milliamp}ma_{$tag}_v = $&vc"
    echo "n1m16_{$milliamp}ma_{$tag}_v = $&vd"
    echo "n1m48_{$milliamp}ma_{$tag}_v = $&ve"
    echo "string_pos_{$milliamp}ma_{$tag}_v = $&vp"
    let amp = -$milliamp/1000
    alter ipi dc=$&amp
    op
    let vp = v(pad_dc)
    echo "string_neg_{$milliamp}ma_{$tag}_v = $&vp"
  end
  alter in1m1 dc=0
  alter in8m1 dc=0
  alter in1m4 dc=0
  alter in1m16 dc=0
  alter in1m48 dc=0
  alter ipi dc=0

  * 3 dBm swing, 0.45 V peak at the pad
  alter vpv dc=0.45
  op
  let ina = -i(vpv)*1e9
  echo "string_swing_pos_{$tag}_na = $&ina"
  alter vpv dc=-0.45
  op
  let ina = -i(vpv)*1e9
  echo "string_swing_neg_{$tag}_na = $&ina"
  alter vpv dc=0
end
.endc
.end
