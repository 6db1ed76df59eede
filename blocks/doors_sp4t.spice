.subckt doors_sp4t rfc rf1 rf2 rf3 rf4 sel1 sel0 en trim1 trim0 vdd vss
+ lc=190p lj=0.28n la=45p lb=73p lo=75p lsh=0.47n lp=0.6n
* lc and lo are the L-shaped end inductors; la and lb join the arm's inner nodes

* CONTROL
xdrv sel1 sel0 en trim0 trim1 on1 on2 on3 on4 off1 off2 off3 off4 t0 t1 vdd vss doors_sp4t_driver

* SWITCH CORE
xcore j a1n1 a1n2 a1n3 a2n1 a2n2 a2n3 a3n1 a3n2 a3n3 a4n1 a4n2 a4n3
+ rfc esdc esd1 esd2 esd3 esd4 fmidc rmidc fmid1 rmid1 fmid2 rmid2 fmid3 rmid3 fmid4 rmid4
+ esdgc esdg1 esdg2 esdg3 esdg4 on1 on2 on3 on4 off1 off2 off3 off4 t0 t1 vss doors_sp4t_core

* INDUCTORS
xlc rfc jl doors_ind l={lc}
xla1 a1n1l a1n2 doors_ind l={la}
xlb1 a1n2 a1n3 doors_ind l={lb}
xlo1 a1n3 rf1 doors_ind l={lo}
xla2 a2n1l a2n2 doors_ind l={la}
xlb2 a2n2 a2n3 doors_ind l={lb}
xlo2 a2n3 rf2 doors_ind l={lo}
xla3 a3n1l a3n2 doors_ind l={la}
xlb3 a3n2 a3n3 doors_ind l={lb}
xlo3 a3n3 rf3 doors_ind l={lo}
xla4 a4n1l a4n2 doors_ind l={la}
xlb4 a4n2 a4n3 doors_ind l={lb}
xlo4 a4n3 rf4 doors_ind l={lo}

* lsh cancels about 69 fF at 28 GHz and puts the trim search at code 2 at tt on the drawn
* core. lp is held at 0.6 nH by the 1 kV pin-to-pin discharge, as in the SPDT.
xlsh rfc vss doors_ind l={lsh}
xlp1 rf1 vss doors_ind l={lp}
xlp2 rf2 vss doors_ind l={lp}
xlp3 rf3 vss doors_ind l={lp}
xlp4 rf4 vss doors_ind l={lp}

* J holds the junctions of four series switches, and lj cancels about 115 fF of them at 28 GHz.
* Without it (lc 200 to 270 pH, the SPDT's arm) the loss at tt was 4.9 to 5.2 dB with about
* -7 dB of return loss, with the kit's default junctions. The drawn landing and strips put
* more on J than the schematic's estimate, which left every process at code 0 and -17 dB at
* 0.33 nH. lj is also a DC path from J to vss.
xlj j vss doors_ind l={lj}

* N-WELL JUNCTIONS OF THE ESD STRINGS
* drawn sizes of the wells of d1 (fmid), d3 (rmid) and d4 (pad), as in the SPDT
xwfc fmidc vss doors_nwell w=19.96u l=5.62u
xwrc rmidc vss doors_nwell w=13.93u l=5.12u
xwpc esdc vss doors_nwell w=13.93u l=5.12u
xwf1 fmid1 vss doors_nwell w=19.96u l=5.62u
xwr1 rmid1 vss doors_nwell w=13.93u l=5.12u
xwp1 esd1 vss doors_nwell w=13.93u l=5.12u
xwf2 fmid2 vss doors_nwell w=19.96u l=5.62u
xwr2 rmid2 vss doors_nwell w=13.93u l=5.12u
xwp2 esd2 vss doors_nwell w=13.93u l=5.12u
xwf3 fmid3 vss doors_nwell w=19.96u l=5.62u
xwr3 rmid3 vss doors_nwell w=13.93u l=5.12u
xwp3 esd3 vss doors_nwell w=13.93u l=5.12u
xwf4 fmid4 vss doors_nwell w=19.96u l=5.62u
xwr4 rmid4 vss doors_nwell w=13.93u l=5.12u
xwp4 esd4 vss doors_nwell w=13.93u l=5.12u

* WIRE RESISTANCE
* Summed from the drawn core as in the SPDT (make layout prints each path piece by piece). The
* J label sits at the centre of the landing that the four series switches share, so xrj runs
* from there to the selected arm's drains; one arm conducts at a time.
xrj jl j rparasitic r=0.92
xrn1 a1n1 a1n1l rparasitic r=0.75
xrn2 a2n1 a2n1l rparasitic r=0.75
xrn3 a3n1 a3n1l rparasitic r=0.75
xrn4 a4n1 a4n1l rparasitic r=0.75
xrpc rfc esdc rparasitic r=0.21
xrgc esdgc vss rparasitic r=0.47
xrp1 rf1 esd1 rparasitic r=0.21
xrg1 esdg1 vss rparasitic r=0.47
xrp2 rf2 esd2 rparasitic r=0.21
xrg2 esdg2 vss rparasitic r=0.47
xrp3 rf3 esd3 rparasitic r=0.21
xrg3 esdg3 vss rparasitic r=0.47
xrp4 rf4 esd4 rparasitic r=0.21
xrg4 esdg4 vss rparasitic r=0.47

.ends doors_sp4t
