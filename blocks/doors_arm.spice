.subckt doors_arm j n1 n2 n3 on off vss
* Every switch is written as it is extracted, one 10 um finger a device (ng = 1, m fingers),
* because the RF card's bulk and well resistance is set per device (0.002 ng/w): a single
* many-fingered device hides its junctions behind one large resistance.
xm1 j g1 n1 vss sg13_lv_nmos w=10u l=0.13u ng=1 m=7 rfmode=1   ; series, 70 um: Ron and junction loss balance near 73 um
xm3 n1 g3 vss vss sg13_lv_nmos w=10u l=0.13u ng=1 m=2 rfmode=1  ; shunts, 20 um: 31 dB isolation at slow_hot
xm5 n2 g5 vss vss sg13_lv_nmos w=10u l=0.13u ng=1 m=2 rfmode=1
xm7 n3 g7 vss vss sg13_lv_nmos w=10u l=0.13u ng=1 m=2 rfmode=1

* GATE RESISTORS
* 100 times the gate reactance at fast_hot, where rhigh is 0.57 of nominal
xr1 on g1 vss rhigh w=0.5u l=3.6u b=0    ; 12 kohm, 84 fF of gate
xr3 off g3 vss rhigh w=0.5u l=12.3u b=0  ; 41 kohm, 24 fF of gate
xr5 off g5 vss rhigh w=0.5u l=12.3u b=0
xr7 off g7 vss rhigh w=0.5u l=12.3u b=0
.ends doors_arm
