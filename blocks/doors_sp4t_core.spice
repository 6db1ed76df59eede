.subckt doors_sp4t_core j a1n1 a1n2 a1n3 a2n1 a2n2 a2n3 a3n1 a3n2 a3n3 a4n1 a4n2 a4n3
+ rfc esdc esd1 esd2 esd3 esd4 fmidc rmidc fmid1 rmid1 fmid2 rmid2 fmid3 rmid3 fmid4 rmid4
+ esdgc esdg1 esdg2 esdg3 esdg4 on1 on2 on3 on4 off1 off2 off3 off4 t0 t1 vss

* ARMS AROUND J
xarm1 j a1n1 a1n2 a1n3 on1 off1 vss doors_sp4t_arm
xarm2 j a2n1 a2n2 a2n3 on2 off2 vss doors_sp4t_arm
xarm3 j a3n1 a3n2 a3n3 on3 off3 vss doors_sp4t_arm
xarm4 j a4n1 a4n2 a4n3 on4 off4 vss doors_sp4t_arm

* ESD STRINGS, EACH ON ITS OWN GROUND
xesdc esdc fmidc rmidc esdgc doors_esd
xesd1 esd1 fmid1 rmid1 esdg1 doors_esd
xesd2 esd2 fmid2 rmid2 esdg2 doors_esd
xesd3 esd3 fmid3 rmid3 esdg3 doors_esd
xesd4 esd4 fmid4 rmid4 esdg4 doors_esd

* TRIM BANK
xtrim rfc t0 t1 vss doors_trim
.ends doors_sp4t_core
