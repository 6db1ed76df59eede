.subckt doors_probe_trim rf t0 t1 vss
xtrim rf t0 t1 vss doors_trim   ; the trim bank, as drawn in doors_core
.ends doors_probe_trim
