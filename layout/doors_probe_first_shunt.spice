.subckt doors_probe_first_shunt d g b
xm1 d g b b sg13_lv_nmos w=10u l=0.13u ng=1 m=3 rfmode=1   ; the SP4T arm's first shunt, as drawn in doors_sp4t_core
.ends doors_probe_first_shunt
