DOORS ladder written out in SPICE elements, rf1 selected
* The values are those of tests/test_ladder.py, TWIN.
.subckt ind p n l=1p
l1 p m {l}
r1 m n {2*3.14159265358979*28e9*l/15}
.ends ind

* LINE
xlc rfc jl ind l=240p
xla1 a1n1l a1n2 ind l=35p
xlb1 a1n2 a1n3 ind l=73p
xlo1 a1n3 rf1 ind l=84p
xla2 a2n1l a2n2 ind l=35p
xlb2 a2n2 a2n3 ind l=73p
xlo2 a2n3 rf2 ind l=84p
xlsh rfc 0 ind l=1.2n
xlp1 rf1 0 ind l=1.2n
xlp2 rf2 0 ind l=1.2n

* PATH RESISTANCE
rj jl j 0.66
rn1 a1n1 a1n1l 0.75
rn2 a2n1 a2n1l 0.8

* SERIES SWITCHES
rs1 j a1n1 8.5
cs2 j a2n1 30f

* COMMON NODE
* drain on 22 fF and 0.86 mS, drain off 21 fF and 0.47 mS, wiring 1 fF
gj j 0 j 0 1.33m
cj j 0 44f

* SELECTED ARM
* source on 23 fF and 0.9 mS, shunts off 15 fF and 0.1 mS, wiring
g11 a1n1 0 a1n1 0 1m
c11 a1n1 0 40f
g12 a1n2 0 a1n2 0 0.1m
c12 a1n2 0 18f
g13 a1n3 0 a1n3 0 0.1m
c13 a1n3 0 19f

* OTHER ARM
* source off 22 fF and 0.5 mS, shunts on 30 ohm and 17 fF, wiring
g21 a2n1 0 a2n1 0 0.5m
r21 a2n1 0 30
c21 a2n1 0 44f
r22 a2n2 0 30
c22 a2n2 0 23f
r23 a2n3 0 30
c23 a2n3 0 24f

* PADS
* ESD cells, trim bank at rfc and wiring
gc rfc 0 rfc 0 0.48m
cc rfc 0 138f
g1 rf1 0 rf1 0 0.13m
c1 rf1 0 101f
g2 rf2 0 rf2 0 0.14m
c2 rf2 0 103f

* PORTS
vp1 s1 0 dc 0 ac 1
rp1 s1 rfc 50
vp2 s2 0 dc 0 ac 0
rp2 s2 rf1 50
vp3 s3 0 dc 0 ac 0
rp3 s3 rf2 50
.control
ac lin 8 24.25e9 29.5e9
wrdata out.txt real(v(rf1)) imag(v(rf1)) real(v(rf2)) imag(v(rf2))
.endc
.end
