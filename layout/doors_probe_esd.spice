.subckt doors_probe_esd pad fmid rmid esdg
xesd pad fmid rmid esdg doors_esd   ; one ESD cell, as drawn in doors_core
.ends doors_probe_esd
