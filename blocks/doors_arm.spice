.subckt doors_arm j n1 n2 n3 on off vss wser=100u wsh=30u
* 1 um fingers: the RF card puts 0.002 ng/w of bulk and well resistance behind each
* junction, so narrow fingers hide the junctions (0.27 mS for 60 um at 28 GHz)
* while Ron and Coff stay within 10 % of wide fingers
xm1 j g1 n1 vss sg13_lv_nmos w={wser} l=0.13u ng={wser/1u} rfmode=1   ; series, 11.8 ohm at 60 um
xm3 n1 g3 vss vss sg13_lv_nmos w={wsh} l=0.13u ng={wsh/1u} rfmode=1   ; shunts, isolation per stage
xm5 n2 g5 vss vss sg13_lv_nmos w={wsh} l=0.13u ng={wsh/1u} rfmode=1
xm7 n3 g7 vss vss sg13_lv_nmos w={wsh} l=0.13u ng={wsh/1u} rfmode=1

* gate resistors, 10 kohm: 100 times the gate reactance at fast_hot
xr1 on g1 vss rhigh w=0.5u l=3u b=0
xr3 off g3 vss rhigh w=0.5u l=3u b=0
xr5 off g5 vss rhigh w=0.5u l=3u b=0
xr7 off g7 vss rhigh w=0.5u l=3u b=0
.ends doors_arm
