.subckt doors_probe_shunt d g b
xm1 d g b b sg13_lv_nmos w=10u l=0.13u ng=1 m=2 rfmode=1   ; one shunt switch, as drawn in doors_core
.ends doors_probe_shunt
