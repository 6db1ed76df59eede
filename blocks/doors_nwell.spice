.subckt doors_nwell nwell sub w=10u l=10u
* N-well to substrate junction with the figures of the kit's ddnwpsub (diodes.lib, xd = 0).
* The kit's corner element is a sidewall-only diode (area 1e-10, pj 14.4 um), and ngspice
* stops every transient with "timestep too small" once a pad well is forward biased by
* 0.3 V or more (a negative swing or zap). Here the same junction law, 389.8 aF/um over
* 14.4 um with m = 0.303 and 0.51 V, and the same 1e-25 A/um current, is carried by the
* area terms of the diode, which ngspice handles in forward bias.
douter sub nwell dsub area={w*l*1e12} pj=0
douteredge sub nwell dsubedge area={2*(w+l)*1e6} pj={2*(w+l)*1e6}
dcorner sub nwell dcorner area=14.4
dcaparea sub nwell dcaparea area={w*l*1e12} pj={2*(w+l)*1e6}
.model dsub d tnom=27 level=1 tlevc=0 tlev=2 is=4.052e-18 n=1.01 ik=1.023e-9 xti=2.112
+ bv=94.7 nbv=6 tcv=-422.386e-6 isr=86e-18 rs=5e5
.model dsubedge d tnom=27 level=1 tlevc=0 tlev=2 is=4.052e-18 n=1.01 jsw=17.26e-18
+ ik=1.023e-9 xti=2.112 bv=13.54 tcv=-747.415e-6 isr=10e-18 nbv=0.5 rs=10e3
.model dcorner d tnom=27 level=1 tlevc=0 tlev=2 is=1e-25 cj=389.8354e-18 mj=0.3029153 vj=0.51
+ bv=145 nbv=200
.model dcaparea d tnom=27 level=1 tlevc=0 tlev=2 is=1e-25 cj=70.13e-18 mj=0.3874 vj=0.3357
+ cjsw=471.3008e-18 mjsw=0.2842892 php=0.6372219 bv=154.5533 nbv=200
.ends doors_nwell
