DOORS switch devices and the extracted doors_probe at 28 GHz

* SIZES
* series must stay equal to the finger count that doors_probe is drawn with.
.param finger=10u series=7 shunt=2
.param rseries=3.6u rshunt=12.3u      ; arm gate rhigh lengths, 0.5 um wide

* Carries the finger width in um into the control block, in the operating point and in ac.
vfinger finger_um 0 dc {finger*1e6} ac {finger*1e6}

* ON-RESISTANCE AT VDS = 10 MV
vgon gon 0 dc {vdd}
vglow glow 0 dc 1.08
vgser gser 0 dc {vdd}
vd1 d1 0 dc 0.01
vd1l d1l 0 dc 0.01
vdser dser 0 dc 0.01
vdsh dsh 0 dc 0.01
xr1 d1 gon 0 0 sg13_lv_nmos w={finger} l=0.13u ng=1 rfmode=1
xr1l d1l glow 0 0 sg13_lv_nmos w={finger} l=0.13u ng=1 rfmode=1
xrser dser gser 0 0 sg13_lv_nmos w={finger} l=0.13u ng=1 m={series} rfmode=1
xrsh dsh gon 0 0 sg13_lv_nmos w={finger} l=0.13u ng=1 m={shunt} rfmode=1

* ONE FINGER, GATE BEHIND 20 KOHM
va1 a1 0 dc 0 ac 1
vb1 b1 0 dc 0
xo1 a1 go1 b1 0 sg13_lv_nmos w={finger} l=0.13u ng=1 rfmode=1
rgo1 go1 0 20k
vc1 c1 0 dc 0 ac 1
vq1 q1 0 dc 0
xn1 c1 gn1 q1 0 sg13_lv_nmos w={finger} l=0.13u ng=1 rfmode=1
rgn1 gn1 gon 20k

* ONE FINGER IN AN ISOLATED P-WELL
* p-well to ground and n-ring to vdd each through 40 kohm of rhigh
vi1 i1 0 dc 0 ac 1
vj1 j1 0 dc 0
vring ringsup 0 dc {vdd}
xi1 i1 gi1 j1 pw sg13_lv_nmos w={finger} l=0.13u ng=1 rfmode=1
rgi1 gi1 0 20k
xrpw pw 0 0 rhigh w=0.5u l=14u b=0
xrring ring ringsup 0 rhigh w=0.5u l=14u b=0
xiso pw ring 0 isolbox w=14u l=6u

* GATE CAPACITANCE OF ONE FINGER, ON, DRAIN AND SOURCE AT 0 V
vgg gg 0 dc {vdd} ac 1
xgc 0 gg 0 0 sg13_lv_nmos w={finger} l=0.13u ng=1 rfmode=1

* SHUNT SWITCH, OFF
vash ash 0 dc 0 ac 1
vbsh bsh 0 dc 0
xosh ash gsh bsh 0 sg13_lv_nmos w={finger} l=0.13u ng=1 m={shunt} rfmode=1
xrgsh gsh 0 0 rhigh w=0.5u l={rshunt} b=0

* SERIES SWITCH, EXTRACTED AGAINST SCHEMATIC
* The same fingers in three forms: the extracted doors_probe, the fingers as the schematic
* writes them, and one device of that many fingers as the first circuit wrote its switches.
* Each form is gated through the arm's series rhigh with its bulk on ground, and is placed
* twice, off and on, with its drain on a driven node a and its source on a node b at 0 V.
.subckt series_extracted d s gate
xdut d g s 0 doors_probe
xrg g gate 0 rhigh w=0.5u l={rseries} b=0
.ends
.subckt series_schematic d s gate
xdut d g s 0 sg13_lv_nmos w={finger} l=0.13u ng=1 m={series} rfmode=1
xrg g gate 0 rhigh w=0.5u l={rseries} b=0
.ends
.subckt series_one_device d s gate
xdut d g s 0 sg13_lv_nmos w={finger*series} l=0.13u ng={series} rfmode=1
xrg g gate 0 rhigh w=0.5u l={rseries} b=0
.ends

vgsw gsw 0 dc {vdd}
xoff_extracted a_off_extracted b_off_extracted 0 series_extracted
xon_extracted a_on_extracted b_on_extracted gsw series_extracted
xoff_schematic a_off_schematic b_off_schematic 0 series_schematic
xon_schematic a_on_schematic b_on_schematic gsw series_schematic
xoff_one_device a_off_one_device b_off_one_device 0 series_one_device
xon_one_device a_on_one_device b_on_one_device gsw series_one_device

va_off_extracted a_off_extracted 0 dc 0 ac 1
vb_off_extracted b_off_extracted 0 dc 0
va_on_extracted a_on_extracted 0 dc 0 ac 1
vb_on_extracted b_on_extracted 0 dc 0
va_off_schematic a_off_schematic 0 dc 0 ac 1
vb_off_schematic b_off_schematic 0 dc 0
va_on_schematic a_on_schematic 0 dc 0 ac 1
vb_on_schematic b_on_schematic 0 dc 0
va_off_one_device a_off_one_device 0 dc 0 ac 1
vb_off_one_device b_off_one_device 0 dc 0
va_on_one_device a_on_one_device 0 dc 0 ac 1
vb_on_one_device b_on_one_device 0 dc 0

.control
* DC
op
let w_um = v(finger_um)
let ronw = 0.01/(-i(vd1))*w_um
let ronw_108 = 0.01/(-i(vd1l))*w_um
let ron_series = 0.01/(-i(vdser))
let ron_shunt = 0.01/(-i(vdsh))
let leak_series = -i(vgser)*1e9
echo "ronw_ohm_um = $&ronw"
echo "ronw_vgs108_ohm_um = $&ronw_108"
echo "ron_series_ohm = $&ron_series"
echo "ron_shunt_ohm = $&ron_shunt"
echo "gate_leak_series_na = $&leak_series"

* 28 GHZ
* y11 is the current into the driven node a, y21 the current into the held node b.
ac lin 1 28e9 28e9
let w_um = real(v(finger_um))
let om = 2*pi*28e9

let y11 = -i(va1)
let y21 = -i(vb1)
let coff = imag(-y21)/om*1e15/w_um
let cgnd = imag(y11 + y21)/om*1e15/w_um
let ggnd = real(y11 + y21)*1e3/w_um
echo "coff_ff_um = $&coff"
echo "cgnd_ff_um = $&cgnd"
echo "ggnd_ms_um = $&ggnd"
let y11 = -i(vc1)
let y21 = -i(vq1)
let ronw_rf = real(1/(-y21))*w_um
let cgnd = imag(y11 + y21)/om*1e15/w_um
let ggnd = real(y11 + y21)*1e3/w_um
echo "ronw_rf_ohm_um = $&ronw_rf"
echo "cgnd_on_ff_um = $&cgnd"
echo "ggnd_on_ms_um = $&ggnd"
let cgate = imag(-i(vgg))/om*1e15/w_um
echo "cgate_on_ff_um = $&cgate"
let y11 = -i(vi1)
let y21 = -i(vj1)
let coff = imag(-y21)/om*1e15/w_um
let cgnd = imag(y11 + y21)/om*1e15/w_um
let ggnd = real(y11 + y21)*1e3/w_um
echo "coff_iso_ff_um = $&coff"
echo "cgnd_iso_ff_um = $&cgnd"
echo "ggnd_iso_ms_um = $&ggnd"
let y11 = -i(vash)
let y21 = -i(vbsh)
let coff = imag(-y21)/om*1e15
let cgnd = imag(y11 + y21)/om*1e15
let ggnd = real(y11 + y21)*1e3
echo "coff_shunt_ff = $&coff"
echo "cgnd_shunt_ff = $&cgnd"
echo "ggnd_shunt_ms = $&ggnd"

* SERIES SWITCH IN THREE FORMS
foreach form extracted schematic one_device
  let y11 = -i(va_off_{$form})
  let y21 = -i(vb_off_{$form})
  let value = imag(-y21)/om*1e15
  echo "coff_{$form}_ff = $&value"
  let coff_{$form} = value
  let value = real(-y21)*1e3
  echo "goff_{$form}_ms = $&value"
  let value = imag(y11 + y21)/om*1e15
  echo "cgnd_off_{$form}_ff = $&value"
  let cgnd_off_{$form} = value
  let value = real(y11 + y21)*1e3
  echo "ggnd_off_{$form}_ms = $&value"
  let ggnd_off_{$form} = value
  let y11 = -i(va_on_{$form})
  let y21 = -i(vb_on_{$form})
  let value = real(1/(-y21))
  echo "ron28_{$form}_ohm = $&value"
  let ron28_{$form} = value
  let value = imag(y11 + y21)/om*1e15
  echo "cgnd_on_{$form}_ff = $&value"
  let cgnd_on_{$form} = value
  let value = real(y11 + y21)*1e3
  echo "ggnd_on_{$form}_ms = $&value"
  let ggnd_on_{$form} = value
end

* EXTRACTED OVER SCHEMATIC
foreach figure coff cgnd_off ggnd_off ron28 cgnd_on ggnd_on
  let ratio = {$figure}_extracted/{$figure}_schematic
  echo "{$figure}_extracted_over_schematic = $&ratio"
end
.endc
.end
