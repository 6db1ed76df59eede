* The core of hbm_esd.spice as an extraction gives it: flat, devices renumbered, one
* device a finger (d3 kept as one device of two gate fingers), Magic's parasitic
* capacitors, and one resistor per diode finger between its bulk and its well net.
.subckt core in out ctl pad fmid rmid esdg vss
X0 in a_40_12# out vss sg13_lv_nmos ad=2.2p pd=10.9u as=2.2p ps=10.9u w=5u l=0.13u rfmode=1 pre_layout=0
X1 out a_40_12# in vss sg13_lv_nmos ad=2.2p pd=10.9u as=2.2p ps=10.9u w=5u l=0.13u rfmode=1 pre_layout=0
X2 ctl a_40_12# vss rhigh w=0.5u l=3u b=0
X3 pad xesd_gd1 pad b3 sg13_lv_pmos ad=3.5p pd=20.7u as=3.5p ps=20.7u w=10u l=0.13u pre_layout=0
X4 pad xesd_gd1 pad b4 sg13_lv_pmos ad=3.5p pd=20.7u as=3.5p ps=20.7u w=10u l=0.13u pre_layout=0
X5 pad xesd_gd1 fmid rhigh w=0.5u l=6.1u b=0
X6 fmid xesd_gd2 fmid b6 sg13_lv_pmos ad=3.5p pd=20.7u as=3.5p ps=20.7u w=10u l=0.13u pre_layout=0
X7 fmid xesd_gd2 fmid b7 sg13_lv_pmos ad=3.5p pd=20.7u as=3.5p ps=20.7u w=10u l=0.13u pre_layout=0
X8 fmid xesd_gd2 fmid b8 sg13_lv_pmos ad=3.5p pd=20.7u as=3.5p ps=20.7u w=10u l=0.13u pre_layout=0
X9 fmid xesd_gd2 esdg rhigh w=0.5u l=6.1u b=0
X10 esdg xesd_gd3 esdg b10 sg13_lv_pmos ad=5.2p pd=31.1u as=7.0p ps=41.4u w=20u l=0.13u ng=2 pre_layout=0
X11 esdg xesd_gd3 rmid rhigh w=0.5u l=6.1u b=0
X12 rmid xesd_gd4 rmid b12 sg13_lv_pmos ad=3.5p pd=20.7u as=3.5p ps=20.7u w=10u l=0.13u pre_layout=0
X13 rmid xesd_gd4 pad rhigh w=0.5u l=6.1u b=0
C0 pad fmid 1.2f
C1 fmid esdg 0.8f
C2 pad untied_substrate 4.1f $ **FLOATING
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
Rw3 b3 fmid 24
Rw4 b4 fmid 24
Rw6 b6 esdg 24
Rw7 b7 esdg 24
Rw8 b8 esdg 24
Rw10 b10 rmid 12
Rw12 b12 pad 24
.ends core
