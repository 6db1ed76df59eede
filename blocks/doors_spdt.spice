.subckt doors_spdt rfc rf1 rf2 sel trim0 trim1 vdd vss
+ lc=270p la=35p lb=73p lo=100p lsh=0.55n lp=0.6n
* lc and lo are the L-shaped end inductors; la and lb join the arm's inner nodes

* CONTROL
xdrv sel trim0 trim1 ctl ctl_b t0 t1 vdd vss doors_driver

* SWITCH CORE
xcore j a1n1 a1n2 a1n3 a2n1 a2n2 a2n3 rfc esdc esd1 esd2
+ fmidc rmidc fmid1 rmid1 fmid2 rmid2 esdgc esdg1 esdg2 ctl ctl_b t0 t1 vss doors_core

* INDUCTORS
xlc rfc jl doors_ind l={lc}
xla1 a1n1l a1n2 doors_ind l={la}
xlb1 a1n2 a1n3 doors_ind l={lb}
xlo1 a1n3 rf1 doors_ind l={lo}
xla2 a2n1l a2n2 doors_ind l={la}
xlb2 a2n2 a2n3 doors_ind l={lb}
xlo2 a2n3 rf2 doors_ind l={lo}

* The shunt inductor cancels about 59 fF of the rfc strings at 28 GHz, which centres the
* trim bank. It is also a DC path from rfc to vss, which takes part of a zap on rfc.
xlsh rfc vss doors_ind l={lsh}

* The port shunts give rf1 and rf2 the same DC path to vss, which takes part of every zap on
* those ports off the strings, and cancel about 54 fF of their pad capacitance at 28 GHz.
* 0.6 nH (7.0 ohm in the lumped model) holds a 1 kV zap from one port to another under 4 V:
* it sets the forward side, since the return from vss is clamped by the pad well junction.
xlp1 rf1 vss doors_ind l={lp}
xlp2 rf2 vss doors_ind l={lp}

* N-WELL JUNCTIONS OF THE ESD STRINGS
* drawn sizes of the wells of d1 (fmid), d3 (rmid) and d4 (pad)
xwfc fmidc vss doors_nwell w=19.96u l=5.62u
xwrc rmidc vss doors_nwell w=13.93u l=5.12u
xwpc esdc vss doors_nwell w=13.93u l=5.12u
xwf1 fmid1 vss doors_nwell w=19.96u l=5.62u
xwr1 rmid1 vss doors_nwell w=13.93u l=5.12u
xwp1 esd1 vss doors_nwell w=13.93u l=5.12u
xwf2 fmid2 vss doors_nwell w=19.96u l=5.62u
xwr2 rmid2 vss doors_nwell w=13.93u l=5.12u
xwp2 esd2 vss doors_nwell w=13.93u l=5.12u

* WIRE RESISTANCE
* Magic extracts no resistance, so the drawn paths of the core are summed here from the kit's
* typical sheet and cut values at 27 C (Magic technology file, extraction section). make layout
* prints each path piece by piece. A piece counts its resistance times the square of the share
* of the path's current that it carries, so a strap feeding many equal fingers counts a third.
* The series switch's path is split at its strips, from the j label to its drains and from its
* sources to the n1 label, so the second resistor sits between a1n1 and the inductor la.
xrj jl j rparasitic r=0.71
xrn1 a1n1 a1n1l rparasitic r=0.80
xrn2 a2n1 a2n1l rparasitic r=0.80

* The two strings of an ESD cell share its pad and ground ports, so each resistor holds the
* larger of its two paths. At the pad that is d4's taps (0.21 ohm, against 0.18 to d1's anodes).
* At the ground it is d2's taps (0.313 ohm, against 0.306 to d3's anodes), whose current passes
* the diodes in the ground plate beside them. The inner paths of the strings (0.29 ohm at fmid,
* 0.37 at rmid) join two parts of one port and are not placed.
* Outside the core each esdg port is assumed to reach the IP's ground pad on a TopMetal2 strap
* 10 um wide and 100 um long, landed on the TopMetal1 of the ground landing with 24 TopVia2
* cuts, 0.16 ohm in all, included below.
xrpc rfc esdc rparasitic r=0.21
xrgc esdgc vss rparasitic r=0.47
xrp1 rf1 esd1 rparasitic r=0.21
xrg1 esdg1 vss rparasitic r=0.47
xrp2 rf2 esd2 rparasitic r=0.21
xrg2 esdg2 vss rparasitic r=0.47

.ends doors_spdt
