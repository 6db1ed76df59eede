.subckt doors_driver sel trim0 trim1 ctl ctl_b t0 t1 vdd vss

* SELECT INPUT
xmn1 sel_b sel vss vss sg13_lv_nmos w=1u l=0.13u ng=1       ; 5 fF load on the logic that drives sel
xmp1 sel_b sel vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xmn2 sel_buf sel_b vss vss sg13_lv_nmos w=3u l=0.13u ng=2   ; fan-out near 4 into both chains
xmp2 sel_buf sel_b vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=3

* CTL_B, THREE STAGES
xmn3 ctl_b sel_buf vss vss sg13_lv_nmos w=8u l=0.13u ng=4   ; about 100 ohm, small next to the gate resistors
xmp3 ctl_b sel_buf vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8

* CTL, FOUR STAGES
xmn4 ctl_pre sel_buf vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xmp4 ctl_pre sel_buf vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=3
xmn5 ctl ctl_pre vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xmp5 ctl ctl_pre vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8

* TRIM BUFFERS
xmn6 trim0_b trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static pins behind 60 kohm, so minimum size
xmp6 trim0_b trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmn7 t0 trim0_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp7 t0 trim0_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmn8 trim1_b trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp8 trim1_b trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmn9 t1 trim1_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp9 t1 trim1_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends doors_driver
