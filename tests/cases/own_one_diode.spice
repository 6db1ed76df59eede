* cut, extracted by Magic
.subckt cut pad well g vss
X0 pad g pad well sg13_lv_pmos ad=1.36p pd=8.68u as=22.5p ps=0.31m
+ w=4u l=0.13u pre_layout=0
X1 pad g vss vss sg13_lv_nmos ad=0.975p pd=5.39u as=0.975p ps=5.39u w=5u l=0.13u pre_layout=0 rfmode=1
X2 g pad well rhigh l=6.1u w=0.5u b=0
Cw0 pad well 2.1e-15
Cw1 pad vss 1.2e-15
Rfloat0 net_1_2 0 1e15
.ends cut
