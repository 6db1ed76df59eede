.subckt doors_sp4t_driver sel1 sel0 en trim0 trim1 on1 on2 on3 on4 off1 off2 off3 off4 t0 t1 vdd vss

* SELECT AND ENABLE INPUTS
xmn1 sel1_b sel1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1       ; 5 fF load on the logic, as the SPDT's sel
xmp1 sel1_b sel1 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xmn2 sel1_t sel1_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1     ; two decoder inputs, about 16 fF
xmp2 sel1_t sel1_b vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
xmn3 sel0_b sel0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp3 sel0_b sel0 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xmn4 sel0_t sel0_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmp4 sel0_t sel0_b vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
xmn5 en_b en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp5 en_b en vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xmn6 en_t en_b vss vss sg13_lv_nmos w=3u l=0.13u ng=2         ; all four decoder inputs, about 32 fF
xmp6 en_t en_b vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=3

* DECODER
* Each NAND is low on its selected arm. en_t is on the transistor next to the output, so the
* stack below is already discharged when en rises.
* The complement literals switch one stage ahead of the true ones. When both sel bits fall
* together, nand2 and nand3 see two high literals for about one inverter delay and dip to
* about 0.8 V at fast_hot, which the first inverter of each chain rejects.
xmn7 nand1 en_t nand1_x vss sg13_lv_nmos w=3u l=0.13u ng=2   ; three in series, so the pull-down matches a 1 um inverter
xmn8 nand1_x sel1_b nand1_y vss sg13_lv_nmos w=3u l=0.13u ng=2
xmn9 nand1_y sel0_b vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xmp7 nand1 en_t vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xmp8 nand1 sel1_b vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xmp9 nand1 sel0_b vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1

xmn10 nand2 en_t nand2_x vss sg13_lv_nmos w=3u l=0.13u ng=2
xmn11 nand2_x sel1_b nand2_y vss sg13_lv_nmos w=3u l=0.13u ng=2
xmn12 nand2_y sel0_t vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xmp10 nand2 en_t vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xmp11 nand2 sel1_b vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xmp12 nand2 sel0_t vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1

xmn13 nand3 en_t nand3_x vss sg13_lv_nmos w=3u l=0.13u ng=2
xmn14 nand3_x sel1_t nand3_y vss sg13_lv_nmos w=3u l=0.13u ng=2
xmn15 nand3_y sel0_b vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xmp13 nand3 en_t vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xmp14 nand3 sel1_t vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xmp15 nand3 sel0_b vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1

xmn16 nand4 en_t nand4_x vss sg13_lv_nmos w=3u l=0.13u ng=2
xmn17 nand4_x sel1_t nand4_y vss sg13_lv_nmos w=3u l=0.13u ng=2
xmn18 nand4_y sel0_t vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xmp16 nand4 en_t vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xmp17 nand4 sel1_t vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xmp18 nand4 sel0_t vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1

* OFF CHAINS, TWO STAGES
* 4/10 um output stages are about 200 ohm, under 2 % of the gate resistors they drive
* (12 kohm on on_k, three 41 kohm in parallel on off_k).
xmn19 off1_pre nand1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp19 off1_pre nand1 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xmn20 off1 off1_pre vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmp20 off1 off1_pre vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4

xmn21 off2_pre nand2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp21 off2_pre nand2 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xmn22 off2 off2_pre vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmp22 off2 off2_pre vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4

xmn23 off3_pre nand3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp23 off3_pre nand3 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xmn24 off3 off3_pre vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmp24 off3 off3_pre vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4

xmn25 off4_pre nand4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp25 off4_pre nand4 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xmn26 off4 off4_pre vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmp26 off4 off4_pre vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4

* ON CHAINS, THREE STAGES
* Fan-out of two a stage, so on_k crosses close to off_k with one stage more.
xmn27 on1_a nand1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp27 on1_a nand1 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xmn28 on1_b on1_a vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmp28 on1_b on1_a vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
xmn29 on1 on1_b vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmp29 on1 on1_b vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4

xmn30 on2_a nand2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp30 on2_a nand2 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xmn31 on2_b on2_a vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmp31 on2_b on2_a vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
xmn32 on2 on2_b vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmp32 on2 on2_b vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4

xmn33 on3_a nand3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp33 on3_a nand3 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xmn34 on3_b on3_a vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmp34 on3_b on3_a vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
xmn35 on3 on3_b vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmp35 on3 on3_b vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4

xmn36 on4_a nand4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp36 on4_a nand4 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xmn37 on4_b on4_a vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmp37 on4_b on4_a vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
xmn38 on4 on4_b vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmp38 on4 on4_b vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4

* TRIM BUFFERS
xmn39 trim0_b trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static pins behind 60 kohm, so minimum size
xmp39 trim0_b trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmn40 t0 trim0_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp40 t0 trim0_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmn41 trim1_b trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp41 trim1_b trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmn42 t1 trim1_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp42 t1 trim1_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends doors_sp4t_driver
