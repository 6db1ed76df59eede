DOORS switch device figures at 28 GHz
* on-resistance, off capacitance and terminal admittance of one 10 um sg13_lv_nmos on the RF card,
* for three finger widths and for an isolated p-well behind rhigh

.param wsw=10u freq=28e9

* ON-RESISTANCE AT VDS = 10 mV
vgon gon 0 dc {vdd}
vglow glow 0 dc 1.08
vd2 d2 0 dc 0.01
vd5 d5 0 dc 0.01
vd10 d10 0 dc 0.01
vd5l d5l 0 dc 0.01
xr2 d2 gon 0 0 sg13_lv_nmos w={wsw} l=0.13u ng=2 rfmode=1
xr5 d5 gon 0 0 sg13_lv_nmos w={wsw} l=0.13u ng=5 rfmode=1
xr10 d10 gon 0 0 sg13_lv_nmos w={wsw} l=0.13u ng=10 rfmode=1
xr5l d5l glow 0 0 sg13_lv_nmos w={wsw} l=0.13u ng=5 rfmode=1

* OFF STATE, GATE BEHIND 20 KOHM, BODY ON SUBSTRATE
.subckt offsw d s ng=5
xm d g s 0 sg13_lv_nmos w={wsw} l=0.13u ng={ng} rfmode=1
rg g 0 20k
.ends
va2 a2 0 dc 0 ac 1
va5 a5 0 dc 0 ac 1
va10 a10 0 dc 0 ac 1
vb2 b2 0 dc 0
vb5 b5 0 dc 0
vb10 b10 0 dc 0
xo2 a2 b2 offsw ng=2
xo5 a5 b5 offsw ng=5
xo10 a10 b10 offsw ng=10

* CHOSEN SWITCHES, 1 UM FINGERS
.subckt offbig d s w=100u
xm d g s 0 sg13_lv_nmos w={w} l=0.13u ng={w/1u} rfmode=1
rg g 0 20k
.ends
vas as 0 dc 0 ac 1
vbs bs 0 dc 0
xos as bs offbig w=100u
vah ah 0 dc 0 ac 1
vbh bh 0 dc 0
xoh ah bh offbig w=30u
vds dds 0 dc 0.01
xrs dds gon 0 0 sg13_lv_nmos w=100u l=0.13u ng=100 rfmode=1

* ON STATE, RF
.subckt onsw d s ng=5
xm d g s 0 sg13_lv_nmos w={wsw} l=0.13u ng={ng} rfmode=1
rg g gate 20k
vg gate 0 dc {vdd}
.ends
vc5 c5 0 dc 0 ac 1
vq5 q5 0 dc 0
xn5 c5 q5 onsw ng=5

* OFF STATE IN AN ISOLATED P-WELL
* p-well to ground and n-ring to vdd each through 40 kohm of rhigh
vi5 i5 0 dc 0 ac 1
vj5 j5 0 dc 0
vring ringsup 0 dc {vdd}
xi5 i5 gi j5 pw sg13_lv_nmos w={wsw} l=0.13u ng=10 rfmode=1
rgi gi 0 20k
xrpw pw 0 0 rhigh w=0.5u l=14u b=0
xrring ring ringsup 0 rhigh w=0.5u l=14u b=0
xiso pw ring 0 isolbox w=14u l=6u

* GATE CAPACITANCE, ON, DRAIN AND SOURCE AT 0 V
vgg gg 0 dc {vdd} ac 1
xgc 0 gg 0 0 sg13_lv_nmos w={wsw} l=0.13u ng=5 rfmode=1

.control
op
let w_um = 10
let ron2 = 0.01/(-i(vd2))*w_um
let ron5 = 0.01/(-i(vd5))*w_um
let ron10 = 0.01/(-i(vd10))*w_um
let ron5_108 = 0.01/(-i(vd5l))*w_um
echo "ronw_ng2_ohm_um = $&ron2"
echo "ronw_ng5_ohm_um = $&ron5"
echo "ronw_ng10_ohm_um = $&ron10"
echo "ronw_ng5_vgs108_ohm_um = $&ron5_108"
let ron_series = 0.01/(-i(vds))
echo "ron_series_ohm = $&ron_series"
let igate_on_na = -i(vgon)*1e9
echo "gate_leak_on4_na = $&igate_on_na"

ac lin 1 28e9 28e9
let w_um = 10
let om = 2*pi*28e9
* y11 = current into the drain, y21 = current into the source port
let y11_2 = -i(va2)
let y21_2 = -i(vb2)
let y11_5 = -i(va5)
let y21_5 = -i(vb5)
let y11_10 = -i(va10)
let y21_10 = -i(vb10)
let coff2 = imag(-y21_2)/om*1e15/w_um
let coff5 = imag(-y21_5)/om*1e15/w_um
let coff10 = imag(-y21_10)/om*1e15/w_um
let cgnd2 = imag(y11_2 + y21_2)/om*1e15/w_um
let cgnd5 = imag(y11_5 + y21_5)/om*1e15/w_um
let cgnd10 = imag(y11_10 + y21_10)/om*1e15/w_um
let ggnd2 = real(y11_2 + y21_2)*1e3/w_um
let ggnd5 = real(y11_5 + y21_5)*1e3/w_um
let ggnd10 = real(y11_10 + y21_10)*1e3/w_um
echo "coff_ng2_ff_um = $&coff2"
echo "coff_ng5_ff_um = $&coff5"
echo "coff_ng10_ff_um = $&coff10"
echo "cgnd_ng2_ff_um = $&cgnd2"
echo "cgnd_ng5_ff_um = $&cgnd5"
echo "cgnd_ng10_ff_um = $&cgnd10"
echo "ggnd_ng2_ms_um = $&ggnd2"
echo "ggnd_ng5_ms_um = $&ggnd5"
echo "ggnd_ng10_ms_um = $&ggnd10"
let ys11 = -i(vas)
let ys21 = -i(vbs)
let coff_series = imag(-ys21)/om*1e15
let g_series = real(ys11 + ys21)*1e3
let yh11 = -i(vah)
let yh21 = -i(vbh)
let coff_shunt = imag(-yh21)/om*1e15
let g_shunt = real(yh11 + yh21)*1e3
echo "coff_series_ff = $&coff_series"
echo "gnd_series_ms = $&g_series"
echo "coff_shunt_ff = $&coff_shunt"
echo "gnd_shunt_ms = $&g_shunt"
let y11_i = -i(vi5)
let y21_i = -i(vj5)
let coffi = imag(-y21_i)/om*1e15/w_um
let cgndi = imag(y11_i + y21_i)/om*1e15/w_um
let ggndi = real(y11_i + y21_i)*1e3/w_um
echo "coff_iso_ff_um = $&coffi"
echo "cgnd_iso_ff_um = $&cgndi"
echo "ggnd_iso_ms_um = $&ggndi"
let y11_on = -i(vc5)
let y21_on = -i(vq5)
let ron_rf = real(1/(-y21_on))*w_um
let cgnd_on = imag(y11_on + y21_on)/om*1e15/w_um
let ggnd_on = real(y11_on + y21_on)*1e3/w_um
echo "ronw_rf_ng5_ohm_um = $&ron_rf"
echo "cgnd_on_ng5_ff_um = $&cgnd_on"
echo "ggnd_on_ng5_ms_um = $&ggnd_on"
let cgg = imag(-i(vgg))/om*1e15/w_um
echo "cgate_on_ff_um = $&cgg"
.endc
.end
