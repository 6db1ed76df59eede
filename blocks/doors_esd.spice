.subckt doors_esd pad fmid rmid vss
* Gated diodes: sg13_lv_pmos with drain, source and gate on the anode and the n-well as cathode.
* The RF card puts about 1000 ohm um / (finger width) of well resistance behind each parallel
* device whatever its finger count, so every diode is made of parallel single 10 um fingers.
* as, ad, ps and pd are the drawn rfpmos diffusion, 0.35 um on each side of the gate.

* FORWARD STRING, PAD TO VSS
xd1 pad pad pad fmid sg13_lv_pmos w=10u l=0.13u ng=1 m=4 as=3.5p ad=3.5p ps=20.7u pd=20.7u rfmode=1    ; loads the pad directly, carries the positive zap
xd2 fmid fmid fmid vss sg13_lv_pmos w=10u l=0.13u ng=1 m=16 as=3.5p ad=3.5p ps=20.7u pd=20.7u rfmode=1 ; behind d1 with its well on vss, so cheap to widen

* REVERSE STRING, VSS TO PAD
xd3 vss vss vss rmid sg13_lv_pmos w=10u l=0.13u ng=1 m=10 as=3.5p ad=3.5p ps=20.7u pd=20.7u rfmode=1   ; behind d4, so cheap to widen
xd4 rmid rmid rmid pad sg13_lv_pmos w=10u l=0.13u ng=1 m=2 as=3.5p ad=3.5p ps=20.7u pd=20.7u rfmode=1    ; its well sits on the pad, so kept small
.ends doors_esd
