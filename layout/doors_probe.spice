.subckt doors_probe d g s b
xm1 d g s b sg13_lv_nmos w=10u l=0.13u ng=1 m=7 rfmode=1   ; one series switch, as drawn in doors_core
.ends doors_probe
