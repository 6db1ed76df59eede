* A core in the schematic's shape: a switch and one ESD cell whose gated diodes reach
* their wells through ntap1. The reference for hbm_flat.spice and hbm_flat_no_well.spice.
.subckt esd pad fmid rmid vss
xd1 pad gd1 pad wd1 sg13_lv_pmos w=10u l=0.13u ng=1 m=2
xt1 wd1 fmid ntap1 r=12
xg1 pad gd1 fmid rhigh w=0.5u l=6.1u b=0
xd2 fmid gd2 fmid wd2 sg13_lv_pmos w=10u l=0.13u ng=1 m=3
xt2 wd2 vss ntap1 r=8
xg2 fmid gd2 vss rhigh w=0.5u l=6.1u b=0
xd3 vss gd3 vss wd3 sg13_lv_pmos w=20u l=0.13u ng=2
xt3 wd3 rmid ntap1 r=12
xg3 vss gd3 rmid rhigh w=0.5u l=6.1u b=0
xd4 rmid gd4 rmid wd4 sg13_lv_pmos w=10u l=0.13u ng=1
xt4 wd4 pad ntap1 r=24
xg4 rmid gd4 pad rhigh w=0.5u l=6.1u b=0
.ends esd

.subckt core in out ctl pad fmid rmid esdg vss
xsw in g out vss sg13_lv_nmos w=5u l=0.13u ng=1 m=2 rfmode=1
xr1 ctl g vss rhigh w=0.5u l=3u b=0
xesd pad fmid rmid esdg esd
.ends core
