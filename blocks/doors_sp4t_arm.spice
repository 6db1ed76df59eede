.subckt doors_sp4t_arm j n1 n2 n3 on off vss
* The SPDT's arm with a wider first shunt, written as it will be drawn: one 10 um finger a
* device, with the junction areas and perimeters that the SPDT's drawn arm extracts to. The
* kit's defaults for an ng = 1 finger draw 0.34 um of diffusion on both sides, about 1.7 times
* the drawn area and twice the perimeter, which put the schematic's loss 1.5 dB above this at
* slow_hot.
xm1 j g1 n1 vss sg13_lv_nmos w=10u l=0.13u ng=1 m=7 ad=1.95p pd=10.39u as=1.95p ps=10.39u rfmode=1  ; series, 70 um as in the SPDT
xm3 n1 g3 vss vss sg13_lv_nmos w=10u l=0.13u ng=1 m=3 ad=1.95p pd=10.39u as=3.5p ps=20.7u rfmode=1   ; first shunt, 30 um: 1.3 dB more all-off isolation for 0.02 dB
xm5 n2 g5 vss vss sg13_lv_nmos w=10u l=0.13u ng=1 m=2 ad=1.95p pd=10.39u as=3.5p ps=20.7u rfmode=1   ; 20 um
xm7 n3 g7 vss vss sg13_lv_nmos w=10u l=0.13u ng=1 m=2 ad=1.95p pd=10.39u as=3.5p ps=20.7u rfmode=1

* GATE RESISTORS
* 100 times the gate reactance at fast_hot, where rhigh is 0.57 of nominal
xr1 on g1 vss rhigh w=0.5u l=3.6u b=0    ; 12 kohm, 84 fF of gate
xr3 off g3 vss rhigh w=0.5u l=8.2u b=0   ; 27 kohm, 36 fF of gate
xr5 off g5 vss rhigh w=0.5u l=12.3u b=0  ; 41 kohm, 24 fF of gate
xr7 off g7 vss rhigh w=0.5u l=12.3u b=0
.ends doors_sp4t_arm
