DOORS SP4T ladder written out in SPICE elements, all-off
* The values are those of tests/test_ladder.py, TWIN4.
.subckt ind p n l=1p
l1 p m {l}
r1 m n {2*3.14159265358979*28e9*l/15}
.ends ind

* LINE
xlc rfc jl ind l=190p
xlj j 0 ind l=0.33n
xla1 a1n1l a1n2 ind l=45p
xlb1 a1n2 a1n3 ind l=73p
xlo1 a1n3 rf1 ind l=75p
xla2 a2n1l a2n2 ind l=45p
xlb2 a2n2 a2n3 ind l=73p
xlo2 a2n3 rf2 ind l=75p
xla3 a3n1l a3n2 ind l=45p
xlb3 a3n2 a3n3 ind l=73p
xlo3 a3n3 rf3 ind l=75p
xla4 a4n1l a4n2 ind l=45p
xlb4 a4n2 a4n3 ind l=73p
xlo4 a4n3 rf4 ind l=75p
xlsh rfc 0 ind l=0.5n
xlp1 rf1 0 ind l=0.6n
xlp2 rf2 0 ind l=0.6n
xlp3 rf3 0 ind l=0.6n
xlp4 rf4 0 ind l=0.6n

* PATH RESISTANCE
rj jl j 0.66
rn1 a1n1 a1n1l 0.75
rn2 a2n1 a2n1l 0.8
rn3 a3n1 a3n1l 0.85
rn4 a4n1 a4n1l 0.9

* SERIES SWITCHES, WIRING ACROSS EACH
cs1 j a1n1 35f
cs2 j a2n1 35.5f
cs3 j a3n1 36f
cs4 j a4n1 36.5f

* COMMON NODE
* 0 drain on, 4 off, wiring 1 fF
gj j 0 j 0 1.88m
cj j 0 85f

* ARM 1
* source off, first shunt on, shunts on, wiring
g11 a1n1 0 a1n1 0 0.5m
r11 a1n1 0 20
c11 a1n1 0 51f
r12 a1n2 0 30
c12 a1n2 0 20f
r13 a1n3 0 30
c13 a1n3 0 21f

* ARM 2
* source off, first shunt on, shunts on, wiring
g21 a2n1 0 a2n1 0 0.5m
r21 a2n1 0 20
c21 a2n1 0 54f
r22 a2n2 0 30
c22 a2n2 0 23f
r23 a2n3 0 30
c23 a2n3 0 24f

* ARM 3
* source off, first shunt on, shunts on, wiring
g31 a3n1 0 a3n1 0 0.5m
r31 a3n1 0 20
c31 a3n1 0 51.5f
r32 a3n2 0 30
c32 a3n2 0 20.5f
r33 a3n3 0 30
c33 a3n3 0 21.5f

* ARM 4
* source off, first shunt on, shunts on, wiring
g41 a4n1 0 a4n1 0 0.5m
r41 a4n1 0 20
c41 a4n1 0 54.5f
r42 a4n2 0 30
c42 a4n2 0 23.5f
r43 a4n3 0 30
c43 a4n3 0 24.5f

* PADS
* ESD cells, trim bank at rfc and wiring
gc rfc 0 rfc 0 0.48m
cc rfc 0 138f
g1 rf1 0 rf1 0 0.13m
c1 rf1 0 101f
g2 rf2 0 rf2 0 0.14m
c2 rf2 0 103f
g3 rf3 0 rf3 0 0.15m
c3 rf3 0 105f
g4 rf4 0 rf4 0 0.16m
c4 rf4 0 107f

* PORTS
vp1 s1 0 dc 0 ac 1
rp1 s1 rfc 50
vp2 s2 0 dc 0 ac 0
rp2 s2 rf1 50
vp3 s3 0 dc 0 ac 0
rp3 s3 rf2 50
vp4 s4 0 dc 0 ac 0
rp4 s4 rf3 50
vp5 s5 0 dc 0 ac 0
rp5 s5 rf4 50
.control
ac lin 8 24.25e9 29.5e9
wrdata out.txt real(v(rf1)) imag(v(rf1)) real(v(rf2)) imag(v(rf2)) real(v(rf3)) imag(v(rf3)) real(v(rf4)) imag(v(rf4))
.endc
.end
