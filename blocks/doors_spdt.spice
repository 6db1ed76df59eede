.subckt doors_spdt rfc rf1 rf2 sel trim0 trim1 vdd vss
+ lc=200p la=46p lb=49p lo=60p wser=100u wsh=30u
* lc and lo are the L-shaped end inductors; la and lb join the arm's inner nodes

* CONTROL
xdrv sel trim0 trim1 ctl ctl_b t0 t1 vdd vss doors_driver

* COMMON PORT
xesdc esdc fmidc rmidc esdgc doors_esd
xtrim rfc t0 t1 vss doors_trim
xlc rfc j doors_ind l={lc}

* ARM 1, SELECTED BY SEL = 1
xarm1 j1 a1n1 a1n2 a1n3 ctl ctl_b vss doors_arm wser={wser} wsh={wsh}
xla1 a1n1 a1n2 doors_ind l={la}
xlb1 a1n2 a1n3 doors_ind l={lb}
xlo1 a1n3 rf1 doors_ind l={lo}
xesd1 esd1 fmid1 rmid1 esdg1 doors_esd

* ARM 2
xarm2 j2 a2n1 a2n2 a2n3 ctl_b ctl vss doors_arm wser={wser} wsh={wsh}
xla2 a2n1 a2n2 doors_ind l={la}
xlb2 a2n2 a2n3 doors_ind l={lb}
xlo2 a2n3 rf2 doors_ind l={lo}
xesd2 esd2 fmid2 rmid2 esdg2 doors_esd

* N-WELL JUNCTIONS OF THE ESD STRINGS
xwfc fmidc vss doors_nwell w=12.84u l=12.70u
xwrc rmidc vss doors_nwell w=24.74u l=15.64u
xwpc esdc vss doors_nwell w=12.84u l=6.82u
xwf1 fmid1 vss doors_nwell w=12.84u l=12.70u
xwr1 rmid1 vss doors_nwell w=24.74u l=15.64u
xwp1 esd1 vss doors_nwell w=12.84u l=6.82u
xwf2 fmid2 vss doors_nwell w=12.84u l=12.70u
xwr2 rmid2 vss doors_nwell w=24.74u l=15.64u
xwp2 esd2 vss doors_nwell w=12.84u l=6.82u

* WIRE RESISTANCE, ESTIMATED
* kit sheet and cut values: Metal2 to Metal5 88 mohm/sq, TopMetal2 11 mohm/sq, Via1 to Via4 9 ohm,
* diffusion contact 17 ohm; a 100 finger series switch has about 0.4 ohm of straps and via
* stacks on each side, a diode string about 0.3 ohm at the pad and 0.5 ohm in its ground return
xrj1 j j1 rparasitic r=0.8
xrj2 j j2 rparasitic r=0.8
xrpc rfc esdc rparasitic r=0.3
xrgc esdgc vss rparasitic r=0.5
xrp1 rf1 esd1 rparasitic r=0.3
xrg1 esdg1 vss rparasitic r=0.5
xrp2 rf2 esd2 rparasitic r=0.3
xrg2 esdg2 vss rparasitic r=0.5

* WIRE LOADS, ESTIMATED
* j joins two arms and lc; the arm nodes carry a strap from switch to inductor
xcj j vss cparasitic c=8f
xca1 a1n1 vss cparasitic c=3f
xcb1 a1n2 vss cparasitic c=3f
xcc1 a1n3 vss cparasitic c=3f
xca2 a2n1 vss cparasitic c=3f
xcb2 a2n2 vss cparasitic c=3f
xcc2 a2n3 vss cparasitic c=3f
.ends doors_spdt
