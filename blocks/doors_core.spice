.subckt doors_core j a1n1 a1n2 a1n3 a2n1 a2n2 a2n3 rfc esdc esd1 esd2
+ fmidc rmidc fmid1 rmid1 fmid2 rmid2 esdgc esdg1 esdg2 ctl ctl_b t0 t1 vss

* ARMS, MIRRORED ABOUT J
xarm1 j a1n1 a1n2 a1n3 ctl ctl_b vss doors_arm
xarm2 j a2n1 a2n2 a2n3 ctl_b ctl vss doors_arm

* ESD STRINGS, EACH ON ITS OWN GROUND
xesdc esdc fmidc rmidc esdgc doors_esd
xesd1 esd1 fmid1 rmid1 esdg1 doors_esd
xesd2 esd2 fmid2 rmid2 esdg2 doors_esd

* TRIM BANK
xtrim rfc t0 t1 vss doors_trim
.ends doors_core
