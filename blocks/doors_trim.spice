.subckt doors_trim rf t0 t1 vss

* LSB BRANCH
xc0 rf n0 cap_cmim w=2.6u l=2.6u                                ; 10.6 fF, a 6 fF step at 28 GHz once the off switch is counted
xm0 n0 g0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=8 rfmode=1   ; on branch Q 13 at tt
xrg0 g0 t0 vss rhigh w=0.5u l=18.5u b=0                         ; 60 kohm, 120 times the off gate reactance at fast_hot
xrd0 n0 vss vss rhigh w=0.5u l=18.5u b=0                        ; holds n0 at 0 V while the switch is off

* MSB BRANCH
xc1 rf n1 cap_cmim w=2.6u l=5.2u                                ; twice the LSB plate
xm1 n1 g1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=16 rfmode=1
xrg1 g1 t1 vss rhigh w=0.5u l=18.5u b=0
xrd1 n1 vss vss rhigh w=0.5u l=18.5u b=0

* PORT DC RETURN
xrdc rf vss vss rhigh w=0.5u l=6.1u b=0                         ; 20 kohm, 0.25% of the 50 ohm line admittance
.ends doors_trim
