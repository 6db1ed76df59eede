* lumped inductor, Q = 15 at 28 GHz
.subckt doors_ind p n l=250p
l1 p m {l}
r1 m n {2*3.14159265*28e9*l/15}
.ends doors_ind
