* Lumped differential coil with centre tap. Magic extracts no inductance, so the coils stay this model.
* Each half is l/(2(1+k)) with coupling k, so the differential inductance is l and the common mode sees
* (1-k)/2 of a half. The series loss gives Q at f0, and cw is the winding capacitance across the ends.
.subckt coil a b ct l=1n q=10 f0=24.125e9 k=0.6 cw=8f
.param lhalf={l/(2*(1+k))}
.param rhalf={2*3.14159265*f0*l/q/2}
l1 a ma {lhalf}
r1 ma ct {rhalf}
l2 ct mb {lhalf}
r2 mb b {rhalf}
k12 l1 l2 {k}
c1 a b {cw}
.ends coil
