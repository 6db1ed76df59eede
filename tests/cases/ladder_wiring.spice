* doors_core, extracted by the project
.subckt doors_core j a1n1 a1n2 a1n3 a2n1 a2n2 a2n3 rfc esdc esd1 esd2 vss
X0 j g1 a1n1 vss sg13_lv_nmos w=10u l=0.13u
Cw0 j a1n1 20f
Cw1 j a2n1 20f
Cw2 j vss 5f
Cw3 a1n1 vss 8f
Cw4 a2n1 vss 8.5f
Cw5 a1n2 vss 7f
Cw6 a1n3 a1n2 0.5f
Cw7 a1n3 vss 6.5f
Cw8 a2n2 vss 6.3f
Cw9 a2n3 vss 6.3f
Cw10 rfc vss 3f
Cw11 rfc esdc 1f
Cw12 esdc vss 2f
Cw13 esd1 vss 2.5f
Cw14 esd2 vss 2.5f
.ends

* doors_probe, extracted by Magic
.subckt doors_probe d g s b
Cw0 b d 0.5f
Cw1 d g 1f
Cw2 d s 20f
Cw3 b s 0.7f
.ends doors_probe

* doors_probe_shunt, extracted by Magic
.subckt doors_probe_shunt d g b
Cw0 b d 6f
Cw1 d g 0.3f
.ends doors_probe_shunt

* doors_probe_esd, extracted by the project
.subckt doors_probe_esd pad fmid rmid esdg
Cw0 pad untied_substrate 2f
.ends

* doors_probe_trim, extracted by Magic
.subckt doors_probe_trim rf t0 t1 vss
Cw0 rf vss 2.5f
.ends doors_probe_trim
