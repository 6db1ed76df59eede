* cut, extracted by Magic
.subckt cut pad g vss
X1 pad g vss vss sg13_lv_nmos ad=0.975p pd=5.39u as=0.975p ps=5.39u w=5u l=0.13u pre_layout=0 rfmode=1
Cw1 pad vss 1.2e-15
.ends cut
